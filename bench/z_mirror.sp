* z_mirror: X-to-Z copy error and Z output resistance in shoal_analog
.include $ROOT/spice/fdccii_core.spice
.include $ROOT/spice/shoal_analog.spice
.param vcm=0.9 g20=0
.csparam g20={g20}
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VEN en 0 {vdd}
* CAL and code as the logic leaves them after a calibration at mid-code
VCAL cal 0 0
VLCLK lclk 0 0
VD5 d5 0 {vdd}
VD4 d4 0 0
VD3 d3 0 0
VD2 d2 0 0
VD1 d1 0 0
VD0 d0 0 0
* four DC points as plateaus of one transient on a scale of seconds, where every capacitance has
* settled: (vd, vzd) = (0, -0.3) (-10m, 0) (+10m, 0) (0, +0.3), read at 0.9, 2.9, 4.9 and 6.9 s.
* Workaround: ngspice 45's DC sweep re-solved its second and third points from scratch here
* (gmin stepping, about 1500 iterations each); each transient step continues from the last.
VVD vd 0 pwl(0 0 1 0 2 -10m 3 -10m 4 10m 5 10m 6 0 7 0)
VCM cm 0 {vcm}
EIP inps 0 vol='v(cm)+v(vd)/2'
EIN inns 0 vol='v(cm)-v(vd)/2'
RSP inps inp 1k
RSN inns inn 1k
* G20 = 1 turns the x20 copies on (the rows ..._x20); HALFP is the clamp test's, low here
VG20 g20 0 {g20*vdd}
VHALFP halfp 0 0
xa vdd 0 inp inn xp xn xpr xn zpo zno ibias en cal g20 halfp d5 d4 d3 d2 d1 d0 lclk comp vctl vctl shoal_analog
* ammeters: Rx, and each Z output
VAX xp xpr 0
VAZP zpo zp 0
VAZN zno zn 0
xr xpr xn zp zn 0 gain_res
CZP zp 0 2p
CZN zn 0 2p
* ZP - ZN held at vzd with the common mode left to the CMFB loop: the copy reads the Z current
* into a differential short, and ROUT is each side's, with VCTL from the live cmfb_amp
VZD zp zn pwl(0 -0.3 1 -0.3 2 0 5 0 6 0.3 7 0.3)
* Z cascode saturation (row z_cascode_x20): VSD - VSDsat of each Z copy, its PMOS cascode and the
* NMOS remover cascode, with each Z at VDD/2 -+150 mV (the plateaus at 0.9 and 6.9 s). An extracted
* cell's devices are renumbered, so each is read on a replica, the cell's device with the same
* parameters, whose terminals copy the cell's nets through ideal sources: the same voltages give
* the same VSDsat, and the replica loads nothing. The second copy and its cascodes only at x20.
* side P: the nets, then copy 1 and 2, PMOS cascode 1 and 2, NMOS cascode 1 and 2
ERPZ rpz 0 zp 0 1
ERPS1 rps1 0 xa.xcore.xz.szp 0 1
ERPS2 rps2 0 xa.xcore.xz.szp2 0 1
ERPG1 rpg1 0 xa.xcore.gxp 0 1
ERPG2 rpg2 0 xa.xcore.xz.g2p 0 1
ERPN1 rpn1 0 xa.xcore.xz.nzp 0 1
ERPN2 rpn2 0 xa.xcore.xz.nzp2 0 1
XRKP1 rps1 rpg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.9 w=34 nf=8 ad=4.93 as=6.1625 pd=36.32 ps=45.4 nrd=0 nrs=0 sa=0 sb=0 sd=0
XRKP2 rps2 rpg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.9 w=34 nf=8 ad=4.93 as=6.1625 pd=36.32 ps=45.4 nrd=0 nrs=0 sa=0 sb=0 sd=0
XRCP1 rpz rvbpc rps1 vdd sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0
XRCP2 rpz rvbpc rps2 vdd sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0
XRNP1 rpz rvbnc rpn1 0 sky130_fd_pr__nfet_01v8 l=1 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0
XRNP2 rpz rvbnc rpn2 0 sky130_fd_pr__nfet_01v8 l=1 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0
* side N: the nets, then copy 1 and 2, PMOS cascode 1 and 2, NMOS cascode 1 and 2
ERNZ rnz 0 zn 0 1
ERNS1 rns1 0 xa.xcore.xz.szn 0 1
ERNS2 rns2 0 xa.xcore.xz.szn2 0 1
ERNG1 rng1 0 xa.xcore.gxn 0 1
ERNG2 rng2 0 xa.xcore.xz.g2n 0 1
ERNN1 rnn1 0 xa.xcore.xz.nzn 0 1
ERNN2 rnn2 0 xa.xcore.xz.nzn2 0 1
XRKN1 rns1 rng1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.9 w=34 nf=8 ad=4.93 as=6.1625 pd=36.32 ps=45.4 nrd=0 nrs=0 sa=0 sb=0 sd=0
XRKN2 rns2 rng2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.9 w=34 nf=8 ad=4.93 as=6.1625 pd=36.32 ps=45.4 nrd=0 nrs=0 sa=0 sb=0 sd=0
XRCN1 rnz rvbpc rns1 vdd sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0
XRCN2 rnz rvbpc rns2 vdd sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0
XRNN1 rnz rvbnc rnn1 0 sky130_fd_pr__nfet_01v8 l=1 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0
XRNN2 rnz rvbnc rnn2 0 sky130_fd_pr__nfet_01v8 l=1 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0
ERVBPC rvbpc 0 xa.vbpc 0 1
ERVBNC rvbnc 0 xa.vbnc 0 1
.control
set num_threads=1
save i(vax) i(vazp) i(vazn)
save v(vdd) v(rpz) v(rps1) v(rps2) v(rpn1) v(rpn2) v(rnz) v(rns1) v(rns2) v(rnn1) v(rnn2)
save @m.xrkp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xrkp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xrcp1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xrcp2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xrnp1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xrnp2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xrkn1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xrkn2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xrcn1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xrcn2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xrnn1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xrnn2.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.1 7 0 0.25
let izt = (i(vazp)-i(vazn))/2
let ix = vector(4)
let iz = vector(4)
let k = 0
foreach t 0.9 2.9 4.9 6.9
* a failed meas keeps its old value: start from one that spoils both figures
  let ix_plateau = 1
  let iz_plateau = 1
  meas tran ix_plateau find i(vax) at=$t
  meas tran iz_plateau find izt at=$t
  let ix[k] = ix_plateau
  let iz[k] = iz_plateau
  let k = k + 1
end
* against one copy at x10, two at x20
let ratio = (iz[2]-iz[1])/(ix[2]-ix[1])/(1 + g20)
let ce = (1-ratio)*100
echo "copy_err_pct = $&ce"
* each side moves 0.3 V in antiphase, so the CMFB (common-mode only) leaves VCTL where it was
let ro = -0.3/(iz[3]-iz[0])/1e6
echo "rout_mohm = $&ro"
* VSD - VSDsat at the two plateaus where one Z is VDD/2 + 150 mV and the other VDD/2 - 150 mV
let marg = 1
foreach t 0.9 6.9
  foreach k p n
    let zc_vdd = 1
    let zc_z = 1
    let zc_s1 = 1
    let zc_s2 = 1
    let zc_n1 = 1
    let zc_n2 = 1
    let zc_k1 = 1
    let zc_k2 = 1
    let zc_c1 = 1
    let zc_c2 = 1
    let zc_r1 = 1
    let zc_r2 = 1
    meas tran zc_vdd find v(vdd) at=$t
    meas tran zc_z find v(r{$k}z) at=$t
    meas tran zc_s1 find v(r{$k}s1) at=$t
    meas tran zc_s2 find v(r{$k}s2) at=$t
    meas tran zc_n1 find v(r{$k}n1) at=$t
    meas tran zc_n2 find v(r{$k}n2) at=$t
    meas tran zc_k1 find @m.xrk{$k}1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$t
    meas tran zc_k2 find @m.xrk{$k}2.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$t
    meas tran zc_c1 find @m.xrc{$k}1.msky130_fd_pr__pfet_01v8[vdsat] at=$t
    meas tran zc_c2 find @m.xrc{$k}2.msky130_fd_pr__pfet_01v8[vdsat] at=$t
    meas tran zc_r1 find @m.xrn{$k}1.msky130_fd_pr__nfet_01v8[vdsat] at=$t
    meas tran zc_r2 find @m.xrn{$k}2.msky130_fd_pr__nfet_01v8[vdsat] at=$t
    let mk1 = zc_vdd - zc_s1 - abs(zc_k1)
    let mc1 = zc_s1 - zc_z - abs(zc_c1)
    let mr1 = zc_z - zc_n1 - abs(zc_r1)
    let mk2 = zc_vdd - zc_s2 - abs(zc_k2)
    let mc2 = zc_s2 - zc_z - abs(zc_c2)
    let mr2 = zc_z - zc_n2 - abs(zc_r2)
    let ms = vector(6)
    let ms[0] = mk1
    let ms[1] = mc1
    let ms[2] = mr1
    let ms[3] = mk2
    let ms[4] = mc2
    let ms[5] = mr2
    if g20 < 0.5
      let ms[3] = 1
      let ms[4] = 1
      let ms[5] = 1
    end
    let mnow = minimum(ms)
    if mnow < marg
      let marg = mnow
    end
    echo "z_cascode: at $t s, side $k: copy $&mk1 $&mk2, PMOS cascode $&mc1 $&mc2, NMOS cascode $&mr1 $&mr2 (V)"
  end
end
let casc_mv = marg*1000
echo "z_cascode_margin_mv = $&casc_mv"
.endc
.end
