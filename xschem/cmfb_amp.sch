v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
T {cmfb_amp: Z common-mode sense for the CMFB loop. Two source-degenerated nfet_01v8_lvt pairs compare ZP and ZN
with a VDD/2 res_high_po divider; the Z-side drains (node A) and reference-side drains (node B) load pfet_01v8_lvt diodes
(standard-Vt loads leave node A at 0.4 V at ss, and the input pairs in triode).
Half of the node-B current is mirrored into node A, so A carries 1.25 uA + 1.5 Gm dVcm; A is copied x4 into the
VCTL diode (nfet_01v8 W=2 L=2): 5 uA at Vcm = VDD/2, gm_cm = 6 Gm = 45 uS with Gm = 7.5 uS a pair.
Odd pair nonlinearity cancels between the pairs, and degeneration keeps each pair linear over +-0.15 V.
Tails mirror TB, a moderate-inversion diode, so they stay saturated with Z at 0.66 V (ss); a cascode at VG holds the
x4 copy near node A voltage. Supply at tt: pairs 5 + VCTL 5 + TB 1.25 + VG 0.4 = 11.6 uA (amplifier budget 10 uA:
over by 1.6), divider 3.0 uA (budget 5): 14.6 uA of the 15. EN low: divider off, TB and VCTL clamped.} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -560 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -440 0 0 {name=p3 lab=ZP}
C {ipin.sym} -560 -410 0 0 {name=p4 lab=ZN}
C {opin.sym} -560 -380 0 0 {name=p5 lab=VCTL}
C {ipin.sym} -560 -350 0 0 {name=p6 lab=VBN}
C {ipin.sym} -560 -320 0 0 {name=p7 lab=EN}
C {ipin.sym} -560 -290 0 0 {name=p8 lab=ENB}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 -300 0 0 {name=RD1 L=74 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -200 -270 0 0 {name=l2 lab=d1}
C {lab_pin.sym} -220 -300 0 0 {name=l3 lab=VSS}
T {divider unit, w 0.35 L 74: 75 kOhm; 8 units 600 kOhm, 3 uA at tt} -260 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -300 0 0 {name=RD2 L=74 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -330 0 0 {name=l4 lab=d1}
C {lab_pin.sym} 100 -270 0 0 {name=l5 lab=d2}
C {lab_pin.sym} 80 -300 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -300 0 0 {name=RD3 L=74 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -330 0 0 {name=l7 lab=d2}
C {lab_pin.sym} 400 -270 0 0 {name=l8 lab=d3}
C {lab_pin.sym} 380 -300 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -300 0 0 {name=RD4 L=74 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -330 0 0 {name=l10 lab=d3}
C {lab_pin.sym} 700 -270 0 0 {name=l11 lab=VREF}
C {lab_pin.sym} 680 -300 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -300 0 0 {name=RD5 L=74 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -330 0 0 {name=l13 lab=VREF}
C {lab_pin.sym} 1000 -270 0 0 {name=l14 lab=d5}
C {lab_pin.sym} 980 -300 0 0 {name=l15 lab=VSS}
T {identical unit: VREF is at VDD/2 by unit ratio} 940 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -300 0 0 {name=RD6 L=74 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -330 0 0 {name=l16 lab=d5}
C {lab_pin.sym} 1300 -270 0 0 {name=l17 lab=d6}
C {lab_pin.sym} 1280 -300 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -300 0 0 {name=RD7 L=74 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -330 0 0 {name=l19 lab=d6}
C {lab_pin.sym} 1600 -270 0 0 {name=l20 lab=d7}
C {lab_pin.sym} 1580 -300 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -300 0 0 {name=RD8 L=74 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -330 0 0 {name=l22 lab=d7}
C {lab_pin.sym} 1900 -270 0 0 {name=l23 lab=DB}
C {lab_pin.sym} 1880 -300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -300 0 0 {name=MSW L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 -330 0 0 {name=l25 lab=DB}
C {lab_pin.sym} 2180 -300 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 2220 -270 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 2220 -300 0 0 {name=l28 lab=VSS}
T {divider switch, about 200 Ohm: 0.4 mV of VREF error} 2140 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -40 0 0 {name=M1Z L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -70 0 0 {name=l29 lab=A}
C {lab_pin.sym} -220 -40 0 0 {name=l30 lab=ZP}
C {lab_pin.sym} -180 -10 0 0 {name=l31 lab=S1Z}
C {lab_pin.sym} -180 -40 0 0 {name=l32 lab=VSS}
T {lvt W=10 L=0.5: weak inversion, Vgs about 0.55 V at ss with Z down to 0.66 V} -260 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -40 0 0 {name=M1R L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -70 0 0 {name=l33 lab=B}
C {lab_pin.sym} 80 -40 0 0 {name=l34 lab=VREF}
C {lab_pin.sym} 120 -10 0 0 {name=l35 lab=S1R}
C {lab_pin.sym} 120 -40 0 0 {name=l36 lab=VSS}
T {reference side of the ZP pair} 40 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -40 0 0 {name=RS1 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -70 0 0 {name=l37 lab=S1Z}
C {lab_pin.sym} 400 -10 0 0 {name=l38 lab=S1R}
C {lab_pin.sym} 380 -40 0 0 {name=l39 lab=VSS}
T {degeneration, 140 kOhm: Gm = 1/(R/2 + 1/gm) = 7.7 uS, linear over +-0.15 V} 340 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -40 0 0 {name=MT1Za L=4 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -70 0 0 {name=l40 lab=S1Z}
C {lab_pin.sym} 680 -40 0 0 {name=l41 lab=TB}
C {lab_pin.sym} 720 -10 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 720 -40 0 0 {name=l43 lab=VSS}
T {split tail, 2 units of 0.625 uA at TB: low Vdsat; L=4 for low CLM error} 640 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 -40 0 0 {name=MT1Zb L=4 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 870 -70 0 0 {name=l44 lab=S1Z}
C {lab_pin.sym} 830 -40 0 0 {name=l45 lab=TB}
C {lab_pin.sym} 870 -10 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 870 -40 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -40 0 0 {name=MT1Ra L=4 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -70 0 0 {name=l48 lab=S1R}
C {lab_pin.sym} 980 -40 0 0 {name=l49 lab=TB}
C {lab_pin.sym} 1020 -10 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1020 -40 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -40 0 0 {name=MT1Rb L=4 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1170 -70 0 0 {name=l52 lab=S1R}
C {lab_pin.sym} 1130 -40 0 0 {name=l53 lab=TB}
C {lab_pin.sym} 1170 -10 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1170 -40 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 220 0 0 {name=M2Z L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 190 0 0 {name=l56 lab=A}
C {lab_pin.sym} -220 220 0 0 {name=l57 lab=ZN}
C {lab_pin.sym} -180 250 0 0 {name=l58 lab=S2Z}
C {lab_pin.sym} -180 220 0 0 {name=l59 lab=VSS}
T {ZN pair, same as the ZP pair} -260 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 220 0 0 {name=M2R L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 190 0 0 {name=l60 lab=B}
C {lab_pin.sym} 80 220 0 0 {name=l61 lab=VREF}
C {lab_pin.sym} 120 250 0 0 {name=l62 lab=S2R}
C {lab_pin.sym} 120 220 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 220 0 0 {name=RS2 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 190 0 0 {name=l64 lab=S2Z}
C {lab_pin.sym} 400 250 0 0 {name=l65 lab=S2R}
C {lab_pin.sym} 380 220 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 220 0 0 {name=MT2Za L=4 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 190 0 0 {name=l67 lab=S2Z}
C {lab_pin.sym} 680 220 0 0 {name=l68 lab=TB}
C {lab_pin.sym} 720 250 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 720 220 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 220 0 0 {name=MT2Zb L=4 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 870 190 0 0 {name=l71 lab=S2Z}
C {lab_pin.sym} 830 220 0 0 {name=l72 lab=TB}
C {lab_pin.sym} 870 250 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 870 220 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 220 0 0 {name=MT2Ra L=4 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 190 0 0 {name=l75 lab=S2R}
C {lab_pin.sym} 980 220 0 0 {name=l76 lab=TB}
C {lab_pin.sym} 1020 250 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1020 220 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 220 0 0 {name=MT2Rb L=4 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1170 190 0 0 {name=l79 lab=S2R}
C {lab_pin.sym} 1130 220 0 0 {name=l80 lab=TB}
C {lab_pin.sym} 1170 250 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1170 220 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=MNB L=18 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 190 0 0 {name=l83 lab=PB}
C {lab_pin.sym} 1580 220 0 0 {name=l84 lab=VBN}
C {lab_pin.sym} 1620 250 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1620 220 0 0 {name=l86 lab=VSS}
T {0.625 uA from VBN: W=2 L=18, set by simulation} 1540 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 220 0 0 {name=MPBB L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 250 0 0 {name=l87 lab=PB}
C {lab_pin.sym} 1880 220 0 0 {name=l88 lab=PB}
C {lab_pin.sym} 1920 190 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1920 220 0 0 {name=l90 lab=VDD}
T {PMOS diode of the tail bias; standard Vt, W=4 L=4: little CLM and mismatch error in the copy} 1840 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 220 0 0 {name=MPBC L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 250 0 0 {name=l91 lab=TB}
C {lab_pin.sym} 2180 220 0 0 {name=l92 lab=PB}
C {lab_pin.sym} 2220 190 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2220 220 0 0 {name=l94 lab=VDD}
T {copy into the TB diode; standard Vt for low CLM error} 2140 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 220 0 0 {name=MNW L=4 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 190 0 0 {name=l95 lab=TB}
C {lab_pin.sym} 2480 220 0 0 {name=l96 lab=TB}
C {lab_pin.sym} 2520 250 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 2520 220 0 0 {name=l98 lab=VSS}
T {TB diode, one tail unit at 0.625 uA (W=12 L=4, moderate inversion): tails need about 0.1 V} 2440 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 220 0 0 {name=MCT L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 190 0 0 {name=l99 lab=TB}
C {lab_pin.sym} 2780 220 0 0 {name=l100 lab=ENB}
C {lab_pin.sym} 2820 250 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 2820 220 0 0 {name=l102 lab=VSS}
T {EN low: clamps TB to VSS} 2740 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 480 0 0 {name=MNS L=8 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 450 0 0 {name=l103 lab=VG}
C {lab_pin.sym} 1580 480 0 0 {name=l104 lab=TB}
C {lab_pin.sym} 1620 510 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 1620 480 0 0 {name=l106 lab=VSS}
T {about 0.4 uA for the VG stack: a tail unit at twice L} 1540 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 480 0 0 {name=MPS1 L=4 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 510 0 0 {name=l107 lab=G1}
C {lab_pin.sym} 1880 480 0 0 {name=l108 lab=G1}
C {lab_pin.sym} 1920 450 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1920 480 0 0 {name=l110 lab=VDD}
T {lvt diode like MPA, L x4} 1840 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 480 0 0 {name=MPS2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 510 0 0 {name=l111 lab=VG}
C {lab_pin.sym} 2180 480 0 0 {name=l112 lab=VG}
C {lab_pin.sym} 2220 450 0 0 {name=l113 lab=G1}
C {lab_pin.sym} 2220 480 0 0 {name=l114 lab=VDD}
T {W=4 L=1, set by simulation: MPO drains within 0.06 V of node A at tt and ff} 2140 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 480 0 0 {name=MPA L=1 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 510 0 0 {name=l115 lab=A}
C {lab_pin.sym} -220 480 0 0 {name=l116 lab=A}
C {lab_pin.sym} -180 450 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} -180 480 0 0 {name=l118 lab=VDD}
T {node A diode, 1.25 uA; unit W=0.5 L=1: small enough for node A above 30 MHz, its mismatch sets most of the VCTL spread} -260 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 480 0 0 {name=MPX L=1 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 510 0 0 {name=l119 lab=A}
C {lab_pin.sym} 80 480 0 0 {name=l120 lab=B}
C {lab_pin.sym} 120 450 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 120 480 0 0 {name=l122 lab=VDD}
T {half of node B into node A: A diode carries IA - IB/2} 40 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 480 0 0 {name=MPB1 L=1 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 510 0 0 {name=l123 lab=B}
C {lab_pin.sym} 380 480 0 0 {name=l124 lab=B}
C {lab_pin.sym} 420 450 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 420 480 0 0 {name=l126 lab=VDD}
T {node B diode, two units at 2.5 uA} 340 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 480 0 0 {name=MPB2 L=1 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 510 0 0 {name=l127 lab=B}
C {lab_pin.sym} 680 480 0 0 {name=l128 lab=B}
C {lab_pin.sym} 720 450 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 720 480 0 0 {name=l130 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 740 0 0 {name=MCO L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 770 0 0 {name=l131 lab=VCTL}
C {lab_pin.sym} 1580 740 0 0 {name=l132 lab=VG}
C {lab_pin.sym} 1620 710 0 0 {name=l133 lab=O}
C {lab_pin.sym} 1620 740 0 0 {name=l134 lab=VDD}
T {cascode at VG: holds the MPO drains near node A, so the x4 copy has little CLM error} 1540 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 740 0 0 {name=MPO1 L=1 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 770 0 0 {name=l135 lab=O}
C {lab_pin.sym} -220 740 0 0 {name=l136 lab=A}
C {lab_pin.sym} -180 710 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} -180 740 0 0 {name=l138 lab=VDD}
T {x4 copy of node A, 4 units, into the VCTL diode through MCO} -260 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 740 0 0 {name=MPO2 L=1 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 770 0 0 {name=l139 lab=O}
C {lab_pin.sym} 80 740 0 0 {name=l140 lab=A}
C {lab_pin.sym} 120 710 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 120 740 0 0 {name=l142 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 740 0 0 {name=MPO3 L=1 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 770 0 0 {name=l143 lab=O}
C {lab_pin.sym} 380 740 0 0 {name=l144 lab=A}
C {lab_pin.sym} 420 710 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 420 740 0 0 {name=l146 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 740 0 0 {name=MPO4 L=1 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 770 0 0 {name=l147 lab=O}
C {lab_pin.sym} 680 740 0 0 {name=l148 lab=A}
C {lab_pin.sym} 720 710 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 720 740 0 0 {name=l150 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 740 0 0 {name=MNV L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 710 0 0 {name=l151 lab=VCTL}
C {lab_pin.sym} 980 740 0 0 {name=l152 lab=VCTL}
C {lab_pin.sym} 1020 770 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 1020 740 0 0 {name=l154 lab=VSS}
T {VCTL diode of the interface: W=2 L=2, 5 uA at balance} 940 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 740 0 0 {name=MCV L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 710 0 0 {name=l155 lab=VCTL}
C {lab_pin.sym} 1280 740 0 0 {name=l156 lab=ENB}
C {lab_pin.sym} 1320 770 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 1320 740 0 0 {name=l158 lab=VSS}
T {EN low: clamps VCTL to VSS} 1240 785 0 0 0.2 0.2 {}
C {capa.sym} -200 1000 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} -200 970 0 0 {name=l159 lab=VCTL}
C {lab_pin.sym} -200 1030 0 0 {name=l160 lab=VSS}
T {wire load on VCTL} -260 1045 0 0 0.2 0.2 {}
C {capa.sym} 100 1000 0 0 {name=CW2 m=1 value=20f}
C {lab_pin.sym} 100 970 0 0 {name=l161 lab=VREF}
C {lab_pin.sym} 100 1030 0 0 {name=l162 lab=VSS}
T {wire load on VREF} 40 1045 0 0 0.2 0.2 {}
C {capa.sym} 400 1000 0 0 {name=CW3 m=1 value=10f}
C {lab_pin.sym} 400 970 0 0 {name=l163 lab=A}
C {lab_pin.sym} 400 1030 0 0 {name=l164 lab=VSS}
T {wire load on A} 340 1045 0 0 0.2 0.2 {}
C {capa.sym} 700 1000 0 0 {name=CW4 m=1 value=10f}
C {lab_pin.sym} 700 970 0 0 {name=l165 lab=B}
C {lab_pin.sym} 700 1030 0 0 {name=l166 lab=VSS}
T {wire load on B} 640 1045 0 0 0.2 0.2 {}
C {capa.sym} 1000 1000 0 0 {name=CW5 m=1 value=10f}
C {lab_pin.sym} 1000 970 0 0 {name=l167 lab=VG}
C {lab_pin.sym} 1000 1030 0 0 {name=l168 lab=VSS}
T {wire load on VG} 940 1045 0 0 0.2 0.2 {}
