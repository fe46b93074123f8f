* z_mirror: copy error, Z output resistance, core gain and bandwidth (fdccii_core)
* Two cores share the bias stand-ins (10 uA into each reference device of the bias interface).
* Core A (xa): ZP/ZN held by sources at VDD/2, VCTL from a diode nfet W=2 L=2 carrying 5 uA:
*   copy_err_pct  1 - (Z signal current)/(X-branch signal current through Rx), +-10 mV input
*   rout_mohm     Z output resistance, ZP swept over VDD/2 +-0.15 V
* Core B (xb): Rz from gain_res, 2 pF on each Z output, an ideal CMFB stand-in (the same diode,
*   fed 5 uA + 45 uS x (Z common mode - VDD/2), the cmfb_amp's transconductance):
*   gain_db at 1 kHz (AC) and f3db_mhz; zcm_err_mv (Z common mode less VDD/2 at DC)
* Both: gain_res Rx between XP and XN, the trim_dac as ideal 9.15 uA sinks (mid-code) with 50 fF.
* Power-down (both cores, last): EN low, the bias stand-ins stopped and every bias at its off
*   rail (VBN = VBNC = VSS, VBPC = VDD, through 1 Ohm clamps as bias_gen's switches), DAC and
*   VCTL stand-ins off, CAL = 1 (the logic's reset state):
*   idd_off_na    VDD current of the two cores; gx_off_mv  VDD less the lowest of the four GX nodes
.include $ROOT/spice/fdccii_core.spice
.param vcm=0.9
VDD vdd 0 {vdd}
IBN vdd vbn 10u
XRN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
IBNC vdd vbnc 10u
XRNC vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
IBPC vbpc 0 10u
XRPC vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1
* off-rail clamps for the power-down case (open, 1 TOhm, until then)
RBNOFF vbn 0 1e12
RBNCOFF vbnc 0 1e12
RBPCOFF vbpc vdd 1e12
VEN en 0 {vdd}
VCAL cal 0 0
VCALB calb 0 {vdd}
VCM cm 0 {vcm}
VD vd 0 dc 0 ac 1
EIP inps 0 vol='v(cm)+v(vd)/2'
EIN inns 0 vol='v(cm)-v(vd)/2'
RSP inps inp 1k
RSN inns inn 1k
* core A
XA vdd 0 inp inn cal calb xpa xna zpa zna vctla vbn vbnc vbpc en fdccii_core
VAMA xpa xpar 0
XRA xpar xna 0 0 0 gain_res
IDPA xpa 0 9.15u
IDNA xna 0 9.15u
CDPA xpa 0 50f
CDNA xna 0 50f
IQA vdd vctla 5u
XQA vctla vctla 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
VZC zc 0 {vdd/2}
VZPA zpa zc 0
VZNA zna zc 0
* core B
XB vdd 0 inp inn cal calb xpb xnb zpb znb vctlb vbn vbnc vbpc en fdccii_core
XRB xpb xnb zpb znb 0 gain_res
IDPB xpb 0 9.15u
IDNB xnb 0 9.15u
CDPB xpb 0 50f
CDNB xnb 0 50f
CLP zpb 0 2p
CLN znb 0 2p
EZCM zcm 0 vol='(v(zpb)+v(znb))/2'
IQB vdd vctlb 5u
GQB vdd vctlb zcm zc 45u
XQB vctlb vctlb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
.control
set num_threads=1
dc vd -0.01 0.01 0.01
let ix = i(vama)
let iz = (i(vzpa)-i(vzna))/2
let ratio = (iz[2]-iz[0])/(ix[2]-ix[0])
let ce = (1-ratio)*100
echo "copy_err_pct = $&ce"
let zer = (v(zcm)[1]-v(zc)[1])*1000
echo "zcm_err_mv = $&zer"
dc vzpa -0.15 0.15 0.15
let ro = -0.3/(i(vzpa)[2]-i(vzpa)[0])/1e6
echo "rout_mohm = $&ro"
ac dec 40 100 1e9
let h = v(zpb)-v(znb)
let hm = mag(h)
let g0 = hm[0]
let hdb = db(h)
meas ac g1k find hdb at=1e3
meas ac f3 when hm='g0/sqrt(2)' fall=1
echo "gain_db = $&g1k"
let f3m = f3/1e6
echo "f3db_mhz = $&f3m"
* power-down
alter @ven[dc] = 0
alter @vcal[dc] = $&v(vdd)
alter @vcalb[dc] = 0
alter @ibn[dc] = 0
alter @ibnc[dc] = 0
alter @ibpc[dc] = 0
alter rbnoff 1
alter rbncoff 1
alter rbpcoff 1
alter @idpa[dc] = 0
alter @idna[dc] = 0
alter @idpb[dc] = 0
alter @idnb[dc] = 0
alter @iqa[dc] = 0
alter @iqb[dc] = 0
alter @gqb[gain] = 0
op
let idd = -i(vdd)*1e9
echo "idd_off_na = $&idd"
let g1 = v(vdd) - v(xa.gxp)
let g2 = v(vdd) - v(xa.gxn)
let g3 = v(vdd) - v(xb.gxp)
let g4 = v(vdd) - v(xb.gxn)
let gmax = g1
if g2 > gmax
  let gmax = g2
end
if g3 > gmax
  let gmax = g3
end
if g4 > gmax
  let gmax = g4
end
let gmv = gmax*1000
echo "gx_off_mv = $&gmv"
.endc
.end
