* gain_res: Rx, Rz and their ratio
VDD vdd 0 {vdd}
xr xp xn zp zn 0 gain_res
vx xp 0 1
vxn xn 0 0
vz zp 0 1
vzn zn 0 0
.control
op
let rx = 1/(-i(vx))
let rz = 1/(-i(vz))
let ratio = rz/rx
let ratio_err_pct = 100*(ratio/10 - 1)
echo "rx_ohm = $&rx"
echo "rz_ohm = $&rz"
echo "ratio = $&ratio"
echo "ratio_err_pct = $&ratio_err_pct"
.endc
.end
