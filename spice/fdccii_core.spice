* fdccii_core: the FDCCII core of shoal-trim, the follower and the Z mirrors (the drawn core).
* GXP/GXN are internal: the X-stage gates that the z_mirror copies.
.subckt fdccii_core VDD VSS INP INN CAL CALB XP XN ZP ZN VCTL VBN VBNC VBPC EN
XF VDD VSS INP INN CAL CALB XP XN GXP GXN VBN VBNC VBPC EN fdccii_follower
XZ VDD VSS GXP GXN ZP ZN VCTL VBN VBNC VBPC z_mirror
.ends fdccii_core
