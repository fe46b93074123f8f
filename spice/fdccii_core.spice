* fdccii_core: the FDCCII core of shoal-trim, the follower and the X and Z stages (the drawn core)
* The follower's X-sense gates XSP/XSN are joined to XP/XN here, so that a bench can break the
* follower's loops between ports (bench follower_loop).
.subckt fdccii_core VDD VSS INP INN CAL CALB XP XN ZP ZN VCTL VBN VBNC VBPC EN
XF VDD VSS INP INN CAL CALB XP XN XP XN GXP GXN VBN VBNC VBPC EN fdccii_follower
XZ VDD VSS GXP GXN XP XN ZP ZN VCTL VBN VBNC VBPC z_mirror
.ends fdccii_core
