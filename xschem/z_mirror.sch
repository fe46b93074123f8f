v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
T {z_mirror: the class-A X output stages of the FDCCII and their copies into ZP/ZN, in one cell so that each
X stage and its Z copies are drawn in one common-centroid row. MXP/MXN (gates GXP/GXN from the follower) drive XP/XN; MZP/MZN are
the same devices again under the same std-Vt cascode at VBPC, so the copy sees the X stage Vds. The fixed sinks at VBN
(cascoded at VBNC) remove the X-branch common mode, 40 uA + the DAC 9.15 uA less the 5 uA that VCTL sets, and a
control sink a side (W=2 L=2 at VCTL, the cmfb_amp diode size) takes the rest. G20 = 1 (x20) adds a second copy a side
(MZP2/MZN2 under their own cascodes) and a second remover share with its own control sink (MRP4..6 and MQP2, and the N side,
under their own cascodes), so that the
X-to-Z current gain is two and VCTL trims 5 uA in each share. Nothing resistive loads Z but Rz.
MCLP/MCLN, followers from VDD at VBN, hold XP/XN off VSS while EN rises.} -600 -900 0 0 0.30 0.30 {}
C {iopin.sym} -560 -800 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -560 -780 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -560 -760 0 0 {name=p_GXP lab=GXP}
C {ipin.sym} -560 -740 0 0 {name=p_GXN lab=GXN}
C {iopin.sym} -560 -735 0 0 {name=p_XP lab=XP}
C {iopin.sym} -560 -730 0 0 {name=p_XN lab=XN}
C {iopin.sym} -560 -720 0 0 {name=p_ZP lab=ZP}
C {iopin.sym} -560 -700 0 0 {name=p_ZN lab=ZN}
C {ipin.sym} -560 -680 0 0 {name=p_VCTL lab=VCTL}
C {ipin.sym} -560 -675 0 0 {name=p_G20 lab=G20}
C {ipin.sym} -560 -670 0 0 {name=p_G20B lab=G20B}
C {ipin.sym} -560 -660 0 0 {name=p_VBN lab=VBN}
C {ipin.sym} -560 -640 0 0 {name=p_VBNC lab=VBNC}
C {ipin.sym} -560 -620 0 0 {name=p_VBPC lab=VBPC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MZP L=0.9 W=34 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=4.93 as=6.1625 pd=36.32 ps=45.4 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=SZP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GXP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MZP: copy of MXP: same W/L and fingers, placed in common centroid with it and MZP2} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MZPC L=0.5 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=ZP}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=VBPC}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=SZP}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
T {MZPC: as MXPC: the copy main device sees the X stage Vsd; the cascode sets Rout} 300 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MRP1 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=NZP}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
T {MRP1: fixed remover 44.15 uA = 40 + 9.15 - 5 at 0.4 um per uA: W 8+8+1.66} 560 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MRP2 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=NZP}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MRP3 L=2 W=1.66 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.4814 as=0.4814 pd=3.9 ps=3.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=NZP}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MQP L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=NZP}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=VCTL}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VSS}
T {MQP: control sink: the cmfb_amp diode size, so it carries the diode current (5 uA at balance)} 1340 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MRPC L=1 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=ZP}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=VBNC}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=NZP}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=VSS}
T {MRPC: one cascode over the remover and the control sink (49 uA): Rout with the PMOS cascode above 2 MOhm} 1600 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MZN L=0.9 W=34 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=4.93 as=6.1625 pd=36.32 ps=45.4 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 190 0 0 {name=l29 lab=SZN}
C {lab_pin.sym} -20 160 0 0 {name=l30 lab=GXN}
C {lab_pin.sym} 20 130 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 20 160 0 0 {name=l32 lab=VDD}
T {MZN: as MZP} 40 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 160 0 0 {name=MZNC L=0.5 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 190 0 0 {name=l33 lab=ZN}
C {lab_pin.sym} 240 160 0 0 {name=l34 lab=VBPC}
C {lab_pin.sym} 280 130 0 0 {name=l35 lab=SZN}
C {lab_pin.sym} 280 160 0 0 {name=l36 lab=VDD}
T {MZNC: as MZPC} 300 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 160 0 0 {name=MRN1 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 130 0 0 {name=l37 lab=NZN}
C {lab_pin.sym} 500 160 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 540 190 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 540 160 0 0 {name=l40 lab=VSS}
T {MRN1: as MRP1} 560 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 160 0 0 {name=MRN2 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 130 0 0 {name=l41 lab=NZN}
C {lab_pin.sym} 760 160 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 800 190 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 800 160 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 160 0 0 {name=MRN3 L=2 W=1.66 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.4814 as=0.4814 pd=3.9 ps=3.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 130 0 0 {name=l45 lab=NZN}
C {lab_pin.sym} 1020 160 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 1060 190 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1060 160 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 160 0 0 {name=MQN L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 130 0 0 {name=l49 lab=NZN}
C {lab_pin.sym} 1280 160 0 0 {name=l50 lab=VCTL}
C {lab_pin.sym} 1320 190 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1320 160 0 0 {name=l52 lab=VSS}
T {MQN: as MQP} 1340 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 160 0 0 {name=MRNC L=1 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 130 0 0 {name=l53 lab=ZN}
C {lab_pin.sym} 1540 160 0 0 {name=l54 lab=VBNC}
C {lab_pin.sym} 1580 190 0 0 {name=l55 lab=NZN}
C {lab_pin.sym} 1580 160 0 0 {name=l56 lab=VSS}
T {MRNC: as MRPC} 1600 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=MXP L=0.9 W=34 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=4.93 as=6.1625 pd=36.32 ps=45.4 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 510 0 0 {name=l171 lab=SXP}
C {lab_pin.sym} -20 480 0 0 {name=l172 lab=GXP}
C {lab_pin.sym} 20 450 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 20 480 0 0 {name=l174 lab=VDD}
T {MXP: X-stage PMOS, lvt for headroom, 40 uA + DAC 0..18.3 uA + signal (23..76 uA); vdsat about 0.2 V under the 0.3-0.4 V that the std cascode leaves it (Z Rout, copy), gm for the CM second pole; z_mirror copies it. L=0.9: the X stage and its copies load GX, where the follower's loop sets the bandwidth when hot, and their gm over gate capacitance goes as 1/L^2 (x20 at ss, 85 C: 4.35 MHz at L=1, 4.57 MHz at L=0.9 with W=36); W=34 for a Vsg at the least current above the GX load stack at ff hot (rx 12.9 Ohm at W=36 L=1, 14.5 at W=36 L=0.9, 13.3 at W=32 L=0.9); area 31 um2 against 40 before, so the copy sigma is 14 % larger} 40 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 480 0 0 {name=MXPC L=0.5 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 510 0 0 {name=l175 lab=XP}
C {lab_pin.sym} 240 480 0 0 {name=l176 lab=VBPC}
C {lab_pin.sym} 280 450 0 0 {name=l177 lab=SXP}
C {lab_pin.sym} 280 480 0 0 {name=l178 lab=VDD}
T {MXPC: std-Vt cascode at VBPC (VBPC is near VSS at ss): its Vsg keeps both it and the main device saturated with X at 0.8-1.0 V; W=40 for a low Vsg, the main device Vds} 300 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=MSP1 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 450 0 0 {name=l179 lab=NXP}
C {lab_pin.sym} 500 480 0 0 {name=l180 lab=VBN}
C {lab_pin.sym} 540 510 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 540 480 0 0 {name=l182 lab=VSS}
T {MSP1: 40 uA sink, 0.4 um per uA at VBN in two W=8 instances} 560 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 480 0 0 {name=MSP2 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 450 0 0 {name=l183 lab=NXP}
C {lab_pin.sym} 760 480 0 0 {name=l184 lab=VBN}
C {lab_pin.sym} 800 510 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 800 480 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=MSPC L=0.5 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 450 0 0 {name=l187 lab=XP}
C {lab_pin.sym} 1020 480 0 0 {name=l188 lab=VBNC}
C {lab_pin.sym} 1060 510 0 0 {name=l189 lab=NXP}
C {lab_pin.sym} 1060 480 0 0 {name=l190 lab=VSS}
T {MSPC: cascode at VBNC, W/L so the sinks keep about 0.2 V of Vds} 1080 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=MXN L=0.9 W=34 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=4.93 as=6.1625 pd=36.32 ps=45.4 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 670 0 0 {name=l191 lab=SXN}
C {lab_pin.sym} -20 640 0 0 {name=l192 lab=GXN}
C {lab_pin.sym} 20 610 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 20 640 0 0 {name=l194 lab=VDD}
T {MXN: as MXP} 40 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 640 0 0 {name=MXNC L=0.5 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 670 0 0 {name=l195 lab=XN}
C {lab_pin.sym} 240 640 0 0 {name=l196 lab=VBPC}
C {lab_pin.sym} 280 610 0 0 {name=l197 lab=SXN}
C {lab_pin.sym} 280 640 0 0 {name=l198 lab=VDD}
T {MXNC: as MXPC} 300 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 640 0 0 {name=MSN1 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 610 0 0 {name=l199 lab=NXN}
C {lab_pin.sym} 500 640 0 0 {name=l200 lab=VBN}
C {lab_pin.sym} 540 670 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 540 640 0 0 {name=l202 lab=VSS}
T {MSN1: as MSP1} 560 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 640 0 0 {name=MSN2 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 610 0 0 {name=l203 lab=NXN}
C {lab_pin.sym} 760 640 0 0 {name=l204 lab=VBN}
C {lab_pin.sym} 800 670 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 800 640 0 0 {name=l206 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 640 0 0 {name=MSNC L=0.5 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 610 0 0 {name=l207 lab=XN}
C {lab_pin.sym} 1020 640 0 0 {name=l208 lab=VBNC}
C {lab_pin.sym} 1060 670 0 0 {name=l209 lab=NXN}
C {lab_pin.sym} 1060 640 0 0 {name=l210 lab=VSS}
T {MSNC: as MSPC} 1080 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 480 0 0 {name=MCLP L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 450 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 1280 480 0 0 {name=l212 lab=VBN}
C {lab_pin.sym} 1320 510 0 0 {name=l213 lab=XP}
C {lab_pin.sym} 1320 480 0 0 {name=l214 lab=VSS}
T {MCLP: start-up clamp: when EN rises, GX falls through the X stage's dead zone and the Miller capacitor pulls the undriven X below VSS; this follower from VDD sources into X while X is below VBN less a threshold. W/L of the VBN diode: IBIAS at X = 0, several times the Miller current; body effect keeps it off (fA) with X at 0.77 V or above} 1340 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 640 0 0 {name=MCLN L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 610 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} 1280 640 0 0 {name=l216 lab=VBN}
C {lab_pin.sym} 1320 670 0 0 {name=l217 lab=XN}
C {lab_pin.sym} 1320 640 0 0 {name=l218 lab=VSS}
T {MCLN: as MCLP} 1340 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MZP2 L=0.9 W=34 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=4.93 as=6.1625 pd=36.32 ps=45.4 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 830 0 0 {name=l1001 lab=SZP2}
C {lab_pin.sym} -20 800 0 0 {name=l1002 lab=G2P}
C {lab_pin.sym} 20 770 0 0 {name=l1003 lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l1004 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=MTPP L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 830 0 0 {name=l1005 lab=GXP}
C {lab_pin.sym} 240 800 0 0 {name=l1006 lab=G20B}
C {lab_pin.sym} 280 770 0 0 {name=l1007 lab=G2P}
C {lab_pin.sym} 280 800 0 0 {name=l1008 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 800 0 0 {name=MTNP L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 770 0 0 {name=l1009 lab=GXP}
C {lab_pin.sym} 500 800 0 0 {name=l1010 lab=G20}
C {lab_pin.sym} 540 830 0 0 {name=l1011 lab=G2P}
C {lab_pin.sym} 540 800 0 0 {name=l1012 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 800 0 0 {name=MOFP L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 830 0 0 {name=l1013 lab=G2P}
C {lab_pin.sym} 760 800 0 0 {name=l1014 lab=G20}
C {lab_pin.sym} 800 770 0 0 {name=l1015 lab=VDD}
C {lab_pin.sym} 800 800 0 0 {name=l1016 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MRP4 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 770 0 0 {name=l1017 lab=NZP2}
C {lab_pin.sym} 1020 800 0 0 {name=l1018 lab=R2P}
C {lab_pin.sym} 1060 830 0 0 {name=l1019 lab=VSS}
C {lab_pin.sym} 1060 800 0 0 {name=l1020 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=MRTPP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 830 0 0 {name=l1021 lab=VBN}
C {lab_pin.sym} 1280 800 0 0 {name=l1022 lab=G20B}
C {lab_pin.sym} 1320 770 0 0 {name=l1023 lab=R2P}
C {lab_pin.sym} 1320 800 0 0 {name=l1024 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 800 0 0 {name=MRTNP L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 770 0 0 {name=l1025 lab=VBN}
C {lab_pin.sym} 1540 800 0 0 {name=l1026 lab=G20}
C {lab_pin.sym} 1580 830 0 0 {name=l1027 lab=R2P}
C {lab_pin.sym} 1580 800 0 0 {name=l1028 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 800 0 0 {name=MROFP L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 770 0 0 {name=l1029 lab=R2P}
C {lab_pin.sym} 1800 800 0 0 {name=l1030 lab=G20B}
C {lab_pin.sym} 1840 830 0 0 {name=l1031 lab=VSS}
C {lab_pin.sym} 1840 800 0 0 {name=l1032 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=MZN2 L=0.9 W=34 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=4.93 as=6.1625 pd=36.32 ps=45.4 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 990 0 0 {name=l1033 lab=SZN2}
C {lab_pin.sym} -20 960 0 0 {name=l1034 lab=G2N}
C {lab_pin.sym} 20 930 0 0 {name=l1035 lab=VDD}
C {lab_pin.sym} 20 960 0 0 {name=l1036 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 960 0 0 {name=MTPN L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 990 0 0 {name=l1037 lab=GXN}
C {lab_pin.sym} 240 960 0 0 {name=l1038 lab=G20B}
C {lab_pin.sym} 280 930 0 0 {name=l1039 lab=G2N}
C {lab_pin.sym} 280 960 0 0 {name=l1040 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 960 0 0 {name=MTNN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 930 0 0 {name=l1041 lab=GXN}
C {lab_pin.sym} 500 960 0 0 {name=l1042 lab=G20}
C {lab_pin.sym} 540 990 0 0 {name=l1043 lab=G2N}
C {lab_pin.sym} 540 960 0 0 {name=l1044 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 960 0 0 {name=MOFN L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 990 0 0 {name=l1045 lab=G2N}
C {lab_pin.sym} 760 960 0 0 {name=l1046 lab=G20}
C {lab_pin.sym} 800 930 0 0 {name=l1047 lab=VDD}
C {lab_pin.sym} 800 960 0 0 {name=l1048 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 960 0 0 {name=MRN4 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 930 0 0 {name=l1049 lab=NZN2}
C {lab_pin.sym} 1020 960 0 0 {name=l1050 lab=R2N}
C {lab_pin.sym} 1060 990 0 0 {name=l1051 lab=VSS}
C {lab_pin.sym} 1060 960 0 0 {name=l1052 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 960 0 0 {name=MRTPN L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 990 0 0 {name=l1053 lab=VBN}
C {lab_pin.sym} 1280 960 0 0 {name=l1054 lab=G20B}
C {lab_pin.sym} 1320 930 0 0 {name=l1055 lab=R2N}
C {lab_pin.sym} 1320 960 0 0 {name=l1056 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 960 0 0 {name=MRTNN L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 930 0 0 {name=l1057 lab=VBN}
C {lab_pin.sym} 1540 960 0 0 {name=l1058 lab=G20}
C {lab_pin.sym} 1580 990 0 0 {name=l1059 lab=R2N}
C {lab_pin.sym} 1580 960 0 0 {name=l1060 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 960 0 0 {name=MROFN L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 930 0 0 {name=l1061 lab=R2N}
C {lab_pin.sym} 1800 960 0 0 {name=l1062 lab=G20B}
C {lab_pin.sym} 1840 990 0 0 {name=l1063 lab=VSS}
C {lab_pin.sym} 1840 960 0 0 {name=l1064 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2080 800 0 0 {name=MZPC2 L=0.5 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 830 0 0 {name=l1065 lab=ZP}
C {lab_pin.sym} 2060 800 0 0 {name=l1066 lab=VBPC}
C {lab_pin.sym} 2100 770 0 0 {name=l1067 lab=SZP2}
C {lab_pin.sym} 2100 800 0 0 {name=l1068 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2080 960 0 0 {name=MZNC2 L=0.5 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 990 0 0 {name=l1069 lab=ZN}
C {lab_pin.sym} 2060 960 0 0 {name=l1070 lab=VBPC}
C {lab_pin.sym} 2100 930 0 0 {name=l1071 lab=SZN2}
C {lab_pin.sym} 2100 960 0 0 {name=l1072 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2340 800 0 0 {name=MRPC2 L=1 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2360 770 0 0 {name=l1073 lab=ZP}
C {lab_pin.sym} 2320 800 0 0 {name=l1074 lab=VBNC}
C {lab_pin.sym} 2360 830 0 0 {name=l1075 lab=NZP2}
C {lab_pin.sym} 2360 800 0 0 {name=l1076 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 960 0 0 {name=MRNC2 L=1 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2360 930 0 0 {name=l1077 lab=ZN}
C {lab_pin.sym} 2320 960 0 0 {name=l1078 lab=VBNC}
C {lab_pin.sym} 2360 990 0 0 {name=l1079 lab=NZN2}
C {lab_pin.sym} 2360 960 0 0 {name=l1080 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 800 0 0 {name=MRP5 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 770 0 0 {name=l1081 lab=NZP2}
C {lab_pin.sym} 2580 800 0 0 {name=l1082 lab=R2P}
C {lab_pin.sym} 2620 830 0 0 {name=l1083 lab=VSS}
C {lab_pin.sym} 2620 800 0 0 {name=l1084 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2860 800 0 0 {name=MRP6 L=2 W=1.66 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.4814 as=0.4814 pd=3.9 ps=3.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2880 770 0 0 {name=l1085 lab=NZP2}
C {lab_pin.sym} 2840 800 0 0 {name=l1086 lab=R2P}
C {lab_pin.sym} 2880 830 0 0 {name=l1087 lab=VSS}
C {lab_pin.sym} 2880 800 0 0 {name=l1088 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 960 0 0 {name=MRN5 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 930 0 0 {name=l1089 lab=NZN2}
C {lab_pin.sym} 2580 960 0 0 {name=l1090 lab=R2N}
C {lab_pin.sym} 2620 990 0 0 {name=l1091 lab=VSS}
C {lab_pin.sym} 2620 960 0 0 {name=l1092 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2860 960 0 0 {name=MRN6 L=2 W=1.66 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.4814 as=0.4814 pd=3.9 ps=3.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2880 930 0 0 {name=l1093 lab=NZN2}
C {lab_pin.sym} 2840 960 0 0 {name=l1094 lab=R2N}
C {lab_pin.sym} 2880 990 0 0 {name=l1095 lab=VSS}
C {lab_pin.sym} 2880 960 0 0 {name=l1096 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MQP2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1090 0 0 {name=l1097 lab=NZP2}
C {lab_pin.sym} -20 1120 0 0 {name=l1098 lab=Q2P}
C {lab_pin.sym} 20 1150 0 0 {name=l1099 lab=VSS}
C {lab_pin.sym} 20 1120 0 0 {name=l1100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 1120 0 0 {name=MQTPP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1090 0 0 {name=l1101 lab=Q2P}
C {lab_pin.sym} 240 1120 0 0 {name=l1102 lab=G20B}
C {lab_pin.sym} 280 1150 0 0 {name=l1103 lab=VCTL}
C {lab_pin.sym} 280 1120 0 0 {name=l1104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 1120 0 0 {name=MQTNP L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1090 0 0 {name=l1105 lab=VCTL}
C {lab_pin.sym} 500 1120 0 0 {name=l1106 lab=G20}
C {lab_pin.sym} 540 1150 0 0 {name=l1107 lab=Q2P}
C {lab_pin.sym} 540 1120 0 0 {name=l1108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 1120 0 0 {name=MQOFP L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 1090 0 0 {name=l1109 lab=Q2P}
C {lab_pin.sym} 760 1120 0 0 {name=l1110 lab=G20B}
C {lab_pin.sym} 800 1150 0 0 {name=l1111 lab=VSS}
C {lab_pin.sym} 800 1120 0 0 {name=l1112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MQN2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1250 0 0 {name=l1113 lab=NZN2}
C {lab_pin.sym} -20 1280 0 0 {name=l1114 lab=Q2N}
C {lab_pin.sym} 20 1310 0 0 {name=l1115 lab=VSS}
C {lab_pin.sym} 20 1280 0 0 {name=l1116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 1280 0 0 {name=MQTPN L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1250 0 0 {name=l1117 lab=Q2N}
C {lab_pin.sym} 240 1280 0 0 {name=l1118 lab=G20B}
C {lab_pin.sym} 280 1310 0 0 {name=l1119 lab=VCTL}
C {lab_pin.sym} 280 1280 0 0 {name=l1120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 1280 0 0 {name=MQTNN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1250 0 0 {name=l1121 lab=VCTL}
C {lab_pin.sym} 500 1280 0 0 {name=l1122 lab=G20}
C {lab_pin.sym} 540 1310 0 0 {name=l1123 lab=Q2N}
C {lab_pin.sym} 540 1280 0 0 {name=l1124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 1280 0 0 {name=MQOFN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 1250 0 0 {name=l1125 lab=Q2N}
C {lab_pin.sym} 760 1280 0 0 {name=l1126 lab=G20B}
C {lab_pin.sym} 800 1310 0 0 {name=l1127 lab=VSS}
C {lab_pin.sym} 800 1280 0 0 {name=l1128 lab=VSS}
T {MQP2: the x20 share's control sink, MQP again at VCTL (G20 = 1) through the TG MQTPP/MQTNP, or VSS through MQOFP: with MRP4..6 (W 8 + 8 + 1.66, as MRP1..3) the x20 share is the x10 remover again, so Z's common mode in x20 sits where it sits in x10, and the loop's transconductance doubles as Z's common-mode resistance halves (CMFB loop gain 35.1 dB at ss, -40 C in x20 without it; design review Z4); VCTL carries no DC current, so the switches' W 4 only keeps their pole far above the loop's unity gain} 40 1160 0 0 0.15 0.15 {}
T {MQN2, MQTPN, MQTNN, MQOFN: as the P side} 40 1320 0 0 0.15 0.15 {}
T {MZP2: the x20 copy (G20 = 1): MZP again under a cascode of its own (MZPC2), so the X-to-Z current gain is two; its gate is GXP through the TG MTPP/MTNP, or VDD through MOFP (G20 = 0, off)} 40 840 0 0 0.15 0.15 {}
T {MTPP/MTNP: TG to GXP, 0.76 V (ss, -40 C) to 1.48 V (ff, 85 C): lvt NMOS (W 4) for the low end, where a std pair is near off (W 2/1 std: 4.18 MHz at ss, -40 C in x20); std PMOS (W 4) at L 0.25, since at Vgs = 0 in x10 an lvt or L 0.15 PMOS leaks from VDD into GX and rx rises at ff hot; about 1.8 kOhm against the copy's 0.15 pF, a pole near 600 MHz} 300 840 0 0 0.15 0.15 {}
T {MOFP: holds the x20 copy's gate at VDD while G20 = 0; L 0.25 as MTPP, since it leaks into GX in x20. MRTPP/MRTNP/MROFP: the remover share's gate to VBN (G20 = 1) or VSS; no current flows, so their W 2 and 3 (the drawn switches' stripes take their vias) set only the settling after a G20 edge} 820 840 0 0 0.15 0.15 {}
T {MRP4/MRP5/MRP6: the x20 remover share, MRP1..3 again (W 8 + 8 + 1.66 at L 2, 44.15 uA, as the X sinks MSP1/MSP2 and the DAC's share less VCTL's 5 uA), with MQP2 beside them, under a cascode of its own (MRPC2), so that Z's CM in x20 stays where it is in x10 (one W 19.66 device under the shared cascode: 23 to 26 mV high at ff; with its own cascode 22 to 49 mV low); gates VBN through MRTPP/MRTNP (G20 = 1) or VSS through MROFP} 1080 840 0 0 0.15 0.15 {}
T {MZN2, MZNC2, MTPN, MTNN, MOFN, MRN4..6, MRNC2, MRTPN, MRTNN, MROFN: as the P side} 40 1000 0 0 0.15 0.15 {}
T {MZPC2: MZPC again for the x20 copy: a shared cascode at twice the current left the copies 40 mV less Vsd than MXP and split their current against its input resistance: 25.08 dB at ss, -40 C. MRPC2: MRPC again for the x20 remover share} 2120 840 0 0 0.15 0.15 {} 40 1000 0 0 0.15 0.15 {}
