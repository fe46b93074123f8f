* cmfb_amp: VDD/2 reference error, VCTL current, CM transconductance, linearity, node poles, supply, stand-in loop
* Z driven by ideal sources: ZP = cm + vdp, ZN = cm + vdn; EN low last (idd_off_ua).
VDD vdd 0 {vdd}
* the leaf's own supply, through an ammeter
VAM vdd vddl 0
* VBN as the interface defines it: 10 uA into a W=4 L=2 diode
IBN vdd vbn 10u
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
VEN en 0 {vdd}
VENB enb 0 0
VCM cm 0 {vdd/2}
VDP zp cm 0
VDN zn cm 0
X1 vddl 0 zp zn vctl vbn en enb cmfb_amp
* the z_mirror's two control sinks (nfet W=2 L=2 at VCTL); drains held at VCTL so each carries the diode's current
E1 dd1 0 vctl 0 1
VS1 dd1 d1 0
XS1 d1 vctl 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
E2 dd2 0 vctl 0 1
VS2 dd2 d2 0
XS2 d2 vctl 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
* wire to the z_mirror
CWL vctl 0 20f
* AC current into VCTL for its node pole (0 at DC)
IAC 0 vctl dc 0 ac 0
IACA 0 x1.a dc 0 ac 0
IACB 0 x1.b dc 0 ac 0
* stand-in CMFB loop (a second copy): 2.3 pF a Z side, a VCTL-controlled sink per side against an
* ideal 5 uA source and 5 MOhm; broken at the amplifier's gates by series AC sources (DC closed)
X2 vdd 0 zpa zna vctl2 vbn en enb cmfb_amp
ILP vdd zlp 5u
ILN vdd zln 5u
RLP zlp 0 5meg
RLN zln 0 5meg
CLP zlp 0 2.3p
CLN zln 0 2.3p
XLP zlp vctl2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XLN zln vctl2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
CWL2 vctl2 0 20f
VIP zpa zlp dc 0 ac 0
VIN zna zln dc 0 ac 0
.control
save v(vdd) v(vctl) v(x1.a) v(x1.b) v(zlp) v(zpa) v(x1.vref) i(vs1) i(vam) v(cm)
* results of one analysis are kept in shell variables (each analysis opens a new plot)
op
let vh = v(vdd)/2
let vlo = vh - 0.3
let vhi = vh + 0.3
let vref_err_mv = (v(x1.vref) - vh)*1e3
let idd_ua = i(vam)*1e6
let ictl_ua = i(vs1)*1e6
set svh = "$&vh"
let vdv = v(vdd)
set svdd = "$&vdv"
set svlo = "$&vlo"
set svhi = "$&vhi"
set sref = "$&vref_err_mv"
set sidd = "$&idd_ua"
set sictl = "$&ictl_ua"
* common-mode sweep, no differential
dc vcm $svlo $svhi 0.002
let gcm = deriv(i(vs1))
meas dc gm0 find gcm at=$svh
meas dc i0 find i(vs1) at=$svh
meas dc vbal when i(vs1)=5e-6
let gm_cm_us = gm0*1e6
let vbal_err_mv = (vbal - $svh)*1e3
set sgm = "$&gm_cm_us"
set si0 = "$&i0"
set sbal = "$&vbal_err_mv"
* ZP - ZN = +0.3 V
alter vdp dc = 0.15
alter vdn dc = -0.15
dc vcm $svlo $svhi 0.002
let gcmp = deriv(i(vs1))
meas dc gmp find gcmp at=$svh
meas dc ip find i(vs1) at=$svh
let errp = (ip - $si0)/$si0*100
set serrp = "$&errp"
set sgmp = "$&gmp"
* ZP - ZN = -0.3 V
alter vdp dc = -0.15
alter vdn dc = 0.15
dc vcm $svlo $svhi 0.002
let gcmn = deriv(i(vs1))
meas dc gmn find gcmn at=$svh
meas dc in find i(vs1) at=$svh
let errn = (in - $si0)/$si0*100
let ictl_dm_err_pct = max(abs(errn), abs($serrp))
let gm_cm_dm_us = min(gmn, $sgmp)*1e6
set serr = "$&ictl_dm_err_pct"
set sgmd = "$&gm_cm_dm_us"
alter vdp dc = 0
alter vdn dc = 0
* VCTL node pole: AC current into VCTL
alter @iac[acmag] = 1
ac dec 40 1e5 1e10
let zm = mag(v(vctl))
let z3 = zm[0]/sqrt(2)
meas ac fp when zm=$&z3 fall=1
let f_pole_mhz = fp/1e6
set sfp = "$&f_pole_mhz"
* inner nodes A and B: AC current into each
alter @iac[acmag] = 0
alter @iaca[acmag] = 1
ac dec 40 1e5 1e10
let zm = mag(v(x1.a))
let z3 = zm[0]/sqrt(2)
meas ac fpa when zm=$&z3 fall=1
let f_pole_a_mhz = fpa/1e6
set sfpa = "$&f_pole_a_mhz"
alter @iaca[acmag] = 0
alter @iacb[acmag] = 1
ac dec 40 1e5 1e10
let zm = mag(v(x1.b))
let z3 = zm[0]/sqrt(2)
meas ac fpb when zm=$&z3 fall=1
let f_pole_b_mhz = fpb/1e6
set sfpb = "$&f_pole_b_mhz"
alter @iacb[acmag] = 0
* the whole amplifier: Z CM to VCTL (every pole in the path)
alter @iac[acmag] = 0
alter @vcm[acmag] = 1
ac dec 40 1e5 1e10
let gmag = mag(v(vctl))
let g3 = gmag[0]/sqrt(2)
meas ac fg when gmag=$&g3 fall=1
let f_amp_mhz = fg/1e6
set sfg = "$&f_amp_mhz"
* the stand-in loop
alter @vcm[acmag] = 0
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 40 1e3 1e9
let tl = -v(zlp)/v(zpa)
let tm = mag(tl)
let ph = cph(tl)*180/pi
meas ac ugb when tm=1 fall=1
meas ac phu find ph at=ugb
let pm_deg = 180 + phu
let ugb_mhz = ugb/1e6
let dc_gain_db = db(tm[0])
set spm = "$&pm_deg"
set sugb = "$&ugb_mhz"
set sdcg = "$&dc_gain_db"
* EN low, as bias_gen leaves it: VBN at VSS (its source stopped), EN = 0, ENB = VDD
alter ibn dc = 0
alter ven dc = 0
alter venb dc = $svdd
op
let idd_off_ua = i(vam)*1e6
echo "vref_err_mv = $sref"
echo "ictl_ua = $sictl"
echo "gm_cm_us = $sgm"
echo "ictl_dm_err_pct = $serr"
echo "gm_cm_dm_us = $sgmd"
echo "vbal_err_mv = $sbal"
echo "f_pole_mhz = $sfp"
echo "f_pole_a_mhz = $sfpa"
echo "f_pole_b_mhz = $sfpb"
echo "f_amp_mhz = $sfg"
echo "pm_deg = $spm"
echo "ugb_mhz = $sugb"
echo "dc_gain_db = $sdcg"
echo "idd_ua = $sidd"
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
