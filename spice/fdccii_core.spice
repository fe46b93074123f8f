* fdccii_core: the follower and the X and Z stages (the drawn core)
.subckt fdccii_core VDD VSS INP INN CAL CALB XP XN XSP XSN ZP ZN VCTL G20 G20B VBN VBNC VBPC EN
XF VDD VSS INP INN CAL CALB XP XN XSP XSN GXP GXN VBN VBNC VBPC EN fdccii_follower
XZ VDD VSS GXP GXN XP XN ZP ZN VCTL G20 G20B VBN VBNC VBPC z_mirror
.ends fdccii_core
