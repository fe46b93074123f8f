v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
T {trim_dac: 6-bit offset trim, 63 unit NMOS sinks of 0.29 uA in binary groups
(D0: 1 .. D5: 32). A group steers to XP when its bit is 1, to XN when 0, so 18.3 uA
always flows. Each side has one shared cascode (MCP, MCN) for output resistance.
IREFD (2.5 uA from bias_gen) ends in MREF; unit = 2.5 uA x W_unit/W_ref.
Half-step cell MH: one unit, sunk from XN only while CAL = 1. A step moves one unit
from XN to XP (2 units of differential current), so one unit on XN alone is
half a step: it shifts the search by -s/2 and centres the residual to +-s/2.} -600 -900 0 0 0.30 0.30 {}
C {iopin.sym} -580 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -580 -540 0 0 {name=p2 lab=VSS}
C {ipin.sym} -580 -520 0 0 {name=p3 lab=D5}
C {ipin.sym} -580 -500 0 0 {name=p4 lab=D4}
C {ipin.sym} -580 -480 0 0 {name=p5 lab=D3}
C {ipin.sym} -580 -460 0 0 {name=p6 lab=D2}
C {ipin.sym} -580 -440 0 0 {name=p7 lab=D1}
C {ipin.sym} -580 -420 0 0 {name=p8 lab=D0}
C {ipin.sym} -580 -400 0 0 {name=p9 lab=CAL}
C {iopin.sym} -580 -380 0 0 {name=p10 lab=XP}
C {iopin.sym} -580 -360 0 0 {name=p11 lab=XN}
C {iopin.sym} -580 -340 0 0 {name=p12 lab=IREFD}
T {MREF1..8: the diode, eight unit-wide devices (W 1.2, L 18.8) in parallel, so the
narrow-width effect is the units' own; ratio set by length: unit =
2.5 uA x (1/20)/(8/18.8) = 0.29 uA (long channel: current goes as W/L).} -600 -760 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -560 -640 0 0 {name=MREF1 L=18.8 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 -640 0 0 {name=l1 lab=vg}
C {lab_pin.sym} -540 -640 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -540 -670 0 0 {name=l3 lab=vg}
C {lab_pin.sym} -540 -610 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -500 -640 0 0 {name=MREF2 L=18.8 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -520 -640 0 0 {name=l5 lab=vg}
C {lab_pin.sym} -480 -640 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -480 -670 0 0 {name=l7 lab=vg}
C {lab_pin.sym} -480 -610 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -440 -640 0 0 {name=MREF3 L=18.8 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -460 -640 0 0 {name=l9 lab=vg}
C {lab_pin.sym} -420 -640 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -420 -670 0 0 {name=l11 lab=vg}
C {lab_pin.sym} -420 -610 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -380 -640 0 0 {name=MREF4 L=18.8 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -400 -640 0 0 {name=l13 lab=vg}
C {lab_pin.sym} -360 -640 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -360 -670 0 0 {name=l15 lab=vg}
C {lab_pin.sym} -360 -610 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -320 -640 0 0 {name=MREF5 L=18.8 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -340 -640 0 0 {name=l17 lab=vg}
C {lab_pin.sym} -300 -640 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -300 -670 0 0 {name=l19 lab=vg}
C {lab_pin.sym} -300 -610 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -260 -640 0 0 {name=MREF6 L=18.8 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 -640 0 0 {name=l21 lab=vg}
C {lab_pin.sym} -240 -640 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} -240 -670 0 0 {name=l23 lab=vg}
C {lab_pin.sym} -240 -610 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -640 0 0 {name=MREF7 L=18.8 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 -640 0 0 {name=l25 lab=vg}
C {lab_pin.sym} -180 -640 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -180 -670 0 0 {name=l27 lab=vg}
C {lab_pin.sym} -180 -610 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -140 -640 0 0 {name=MREF8 L=18.8 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -160 -640 0 0 {name=l29 lab=vg}
C {lab_pin.sym} -120 -640 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} -120 -670 0 0 {name=l31 lab=vg}
C {lab_pin.sym} -120 -610 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -150 -500 0 0 {name=RCB L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -150 -530 0 0 {name=l33 lab=IREFD}
C {lab_pin.sym} -150 -470 0 0 {name=l34 lab=vg}
C {lab_pin.sym} -170 -500 0 0 {name=l35 lab=VSS}
T {RCB: W 0.35 L 160, about 150 kOhm: 2.5 uA x R = 0.37 V, cascode gate VCAS = VG + 0.37 V,
so the sinks sit near 0.35 to 0.45 V (saturated) and the cascodes
stay saturated with X down to about 0.6 V (X is 0.8 to 1.0 V).} -150 -620 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -500 0 0 {name=MCP L=0.5 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 -500 0 0 {name=l36 lab=IREFD}
C {lab_pin.sym} 120 -500 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 120 -530 0 0 {name=l38 lab=XP}
C {lab_pin.sym} 120 -470 0 0 {name=l39 lab=sp}
C {sky130_fd_pr/nfet_01v8.sym} 250 -500 0 0 {name=MCN L=0.5 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 230 -500 0 0 {name=l40 lab=IREFD}
C {lab_pin.sym} 270 -500 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 270 -530 0 0 {name=l42 lab=XN}
C {lab_pin.sym} 270 -470 0 0 {name=l43 lab=sn}
T {MCP/MCN: W 8 L 0.5, 0 to 18.6 uA: near weak inversion, low Vgs;
L 0.5 for gm ro about 100 over the sinks' resistance.} 100 -620 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -540 0 0 {name=MPID0 L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 430 -540 0 0 {name=l44 lab=D0}
C {lab_pin.sym} 470 -540 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 470 -570 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 470 -510 0 0 {name=l47 lab=d0b}
C {sky130_fd_pr/nfet_01v8.sym} 450 -460 0 0 {name=MNID0 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 430 -460 0 0 {name=l48 lab=D0}
C {lab_pin.sym} 470 -460 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 470 -490 0 0 {name=l50 lab=d0b}
C {lab_pin.sym} 470 -430 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 -340 0 0 {name=MPTD0 L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 430 -340 0 0 {name=l52 lab=d0b}
C {lab_pin.sym} 470 -340 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 470 -370 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 470 -310 0 0 {name=l55 lab=d0t}
C {sky130_fd_pr/nfet_01v8.sym} 450 -260 0 0 {name=MNTD0 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 430 -260 0 0 {name=l56 lab=d0b}
C {lab_pin.sym} 470 -260 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 470 -290 0 0 {name=l58 lab=d0t}
C {lab_pin.sym} 470 -230 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 610 -540 0 0 {name=MPID1 L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 590 -540 0 0 {name=l60 lab=D1}
C {lab_pin.sym} 630 -540 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 630 -570 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 630 -510 0 0 {name=l63 lab=d1b}
C {sky130_fd_pr/nfet_01v8.sym} 610 -460 0 0 {name=MNID1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 590 -460 0 0 {name=l64 lab=D1}
C {lab_pin.sym} 630 -460 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 630 -490 0 0 {name=l66 lab=d1b}
C {lab_pin.sym} 630 -430 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 610 -340 0 0 {name=MPTD1 L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 590 -340 0 0 {name=l68 lab=d1b}
C {lab_pin.sym} 630 -340 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 630 -370 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 630 -310 0 0 {name=l71 lab=d1t}
C {sky130_fd_pr/nfet_01v8.sym} 610 -260 0 0 {name=MNTD1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 590 -260 0 0 {name=l72 lab=d1b}
C {lab_pin.sym} 630 -260 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 630 -290 0 0 {name=l74 lab=d1t}
C {lab_pin.sym} 630 -230 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 770 -540 0 0 {name=MPID2 L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 750 -540 0 0 {name=l76 lab=D2}
C {lab_pin.sym} 790 -540 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 790 -570 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 790 -510 0 0 {name=l79 lab=d2b}
C {sky130_fd_pr/nfet_01v8.sym} 770 -460 0 0 {name=MNID2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 750 -460 0 0 {name=l80 lab=D2}
C {lab_pin.sym} 790 -460 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 790 -490 0 0 {name=l82 lab=d2b}
C {lab_pin.sym} 790 -430 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 770 -340 0 0 {name=MPTD2 L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 750 -340 0 0 {name=l84 lab=d2b}
C {lab_pin.sym} 790 -340 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 790 -370 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 790 -310 0 0 {name=l87 lab=d2t}
C {sky130_fd_pr/nfet_01v8.sym} 770 -260 0 0 {name=MNTD2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 750 -260 0 0 {name=l88 lab=d2b}
C {lab_pin.sym} 790 -260 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 790 -290 0 0 {name=l90 lab=d2t}
C {lab_pin.sym} 790 -230 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 930 -540 0 0 {name=MPID3 L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 910 -540 0 0 {name=l92 lab=D3}
C {lab_pin.sym} 950 -540 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 950 -570 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 950 -510 0 0 {name=l95 lab=d3b}
C {sky130_fd_pr/nfet_01v8.sym} 930 -460 0 0 {name=MNID3 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 910 -460 0 0 {name=l96 lab=D3}
C {lab_pin.sym} 950 -460 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 950 -490 0 0 {name=l98 lab=d3b}
C {lab_pin.sym} 950 -430 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 930 -340 0 0 {name=MPTD3 L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 910 -340 0 0 {name=l100 lab=d3b}
C {lab_pin.sym} 950 -340 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 950 -370 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 950 -310 0 0 {name=l103 lab=d3t}
C {sky130_fd_pr/nfet_01v8.sym} 930 -260 0 0 {name=MNTD3 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 910 -260 0 0 {name=l104 lab=d3b}
C {lab_pin.sym} 950 -260 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 950 -290 0 0 {name=l106 lab=d3t}
C {lab_pin.sym} 950 -230 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1090 -540 0 0 {name=MPID4 L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1070 -540 0 0 {name=l108 lab=D4}
C {lab_pin.sym} 1110 -540 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1110 -570 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 1110 -510 0 0 {name=l111 lab=d4b}
C {sky130_fd_pr/nfet_01v8.sym} 1090 -460 0 0 {name=MNID4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1070 -460 0 0 {name=l112 lab=D4}
C {lab_pin.sym} 1110 -460 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 1110 -490 0 0 {name=l114 lab=d4b}
C {lab_pin.sym} 1110 -430 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1090 -340 0 0 {name=MPTD4 L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1070 -340 0 0 {name=l116 lab=d4b}
C {lab_pin.sym} 1110 -340 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1110 -370 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 1110 -310 0 0 {name=l119 lab=d4t}
C {sky130_fd_pr/nfet_01v8.sym} 1090 -260 0 0 {name=MNTD4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1070 -260 0 0 {name=l120 lab=d4b}
C {lab_pin.sym} 1110 -260 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 1110 -290 0 0 {name=l122 lab=d4t}
C {lab_pin.sym} 1110 -230 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -540 0 0 {name=MPID5 L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1230 -540 0 0 {name=l124 lab=D5}
C {lab_pin.sym} 1270 -540 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 1270 -570 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 1270 -510 0 0 {name=l127 lab=d5b}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -460 0 0 {name=MNID5 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1230 -460 0 0 {name=l128 lab=D5}
C {lab_pin.sym} 1270 -460 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 1270 -490 0 0 {name=l130 lab=d5b}
C {lab_pin.sym} 1270 -430 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -340 0 0 {name=MPTD5 L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1230 -340 0 0 {name=l132 lab=d5b}
C {lab_pin.sym} 1270 -340 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 1270 -370 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} 1270 -310 0 0 {name=l135 lab=d5t}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -260 0 0 {name=MNTD5 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1230 -260 0 0 {name=l136 lab=d5b}
C {lab_pin.sym} 1270 -260 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 1270 -290 0 0 {name=l138 lab=d5t}
C {lab_pin.sym} 1270 -230 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1410 -540 0 0 {name=MPICAL L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1390 -540 0 0 {name=l140 lab=CAL}
C {lab_pin.sym} 1430 -540 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 1430 -570 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 1430 -510 0 0 {name=l143 lab=calb}
C {sky130_fd_pr/nfet_01v8.sym} 1410 -460 0 0 {name=MNICAL L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1390 -460 0 0 {name=l144 lab=CAL}
C {lab_pin.sym} 1430 -460 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 1430 -490 0 0 {name=l146 lab=calb}
C {lab_pin.sym} 1430 -430 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1410 -340 0 0 {name=MPTCAL L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1390 -340 0 0 {name=l148 lab=calb}
C {lab_pin.sym} 1430 -340 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 1430 -370 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 1430 -310 0 0 {name=l151 lab=calt}
C {sky130_fd_pr/nfet_01v8.sym} 1410 -260 0 0 {name=MNTCAL L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1390 -260 0 0 {name=l152 lab=calb}
C {lab_pin.sym} 1430 -260 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 1430 -290 0 0 {name=l154 lab=calt}
C {lab_pin.sym} 1430 -230 0 0 {name=l155 lab=VSS}
T {Inverters: VDD logic, L 0.5 (not 0.15) for low leakage at ff 85 C with EN low, complements of D and CAL inside the leaf;
the switches see the second inverter (t) and the first (b) of one chain.} 450 -640 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=MSP0 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 -100 0 0 {name=l156 lab=d0t}
C {lab_pin.sym} -280 -100 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} -280 -130 0 0 {name=l158 lab=sp}
C {lab_pin.sym} -280 -70 0 0 {name=l159 lab=g0}
C {sky130_fd_pr/nfet_01v8.sym} -150 -100 0 0 {name=MSN0 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -170 -100 0 0 {name=l160 lab=d0b}
C {lab_pin.sym} -130 -100 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} -130 -130 0 0 {name=l162 lab=sn}
C {lab_pin.sym} -130 -70 0 0 {name=l163 lab=g0}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MU1 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -100 0 0 {name=l164 lab=vg}
C {lab_pin.sym} 20 -100 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 20 -130 0 0 {name=l166 lab=g0}
C {lab_pin.sym} 20 -70 0 0 {name=l167 lab=VSS}
T {group 0: 1 unit(s) MU, own instances (separate mismatch draws);
switches W 1 L 0.5: triode, drop < 30 mV at 9.3 uA, no off leakage at Vds ~ 0.} 1700 -100 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=MSP1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 100 0 0 {name=l168 lab=d1t}
C {lab_pin.sym} -280 100 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} -280 70 0 0 {name=l170 lab=sp}
C {lab_pin.sym} -280 130 0 0 {name=l171 lab=g1}
C {sky130_fd_pr/nfet_01v8.sym} -150 100 0 0 {name=MSN1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -170 100 0 0 {name=l172 lab=d1b}
C {lab_pin.sym} -130 100 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} -130 70 0 0 {name=l174 lab=sn}
C {lab_pin.sym} -130 130 0 0 {name=l175 lab=g1}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MU2 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 100 0 0 {name=l176 lab=vg}
C {lab_pin.sym} 20 100 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 20 70 0 0 {name=l178 lab=g1}
C {lab_pin.sym} 20 130 0 0 {name=l179 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MU3 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 100 0 0 {name=l180 lab=vg}
C {lab_pin.sym} 120 100 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 120 70 0 0 {name=l182 lab=g1}
C {lab_pin.sym} 120 130 0 0 {name=l183 lab=VSS}
T {group 1: 2 unit(s) MU, own instances (separate mismatch draws);
switches W 1 L 0.5: triode, drop < 30 mV at 9.3 uA, no off leakage at Vds ~ 0.} 1700 100 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=MSP2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 300 0 0 {name=l184 lab=d2t}
C {lab_pin.sym} -280 300 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} -280 270 0 0 {name=l186 lab=sp}
C {lab_pin.sym} -280 330 0 0 {name=l187 lab=g2}
C {sky130_fd_pr/nfet_01v8.sym} -150 300 0 0 {name=MSN2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -170 300 0 0 {name=l188 lab=d2b}
C {lab_pin.sym} -130 300 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} -130 270 0 0 {name=l190 lab=sn}
C {lab_pin.sym} -130 330 0 0 {name=l191 lab=g2}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MU4 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 300 0 0 {name=l192 lab=vg}
C {lab_pin.sym} 20 300 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 20 270 0 0 {name=l194 lab=g2}
C {lab_pin.sym} 20 330 0 0 {name=l195 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MU5 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 300 0 0 {name=l196 lab=vg}
C {lab_pin.sym} 120 300 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 120 270 0 0 {name=l198 lab=g2}
C {lab_pin.sym} 120 330 0 0 {name=l199 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MU6 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 300 0 0 {name=l200 lab=vg}
C {lab_pin.sym} 220 300 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 220 270 0 0 {name=l202 lab=g2}
C {lab_pin.sym} 220 330 0 0 {name=l203 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MU7 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 300 0 0 {name=l204 lab=vg}
C {lab_pin.sym} 320 300 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 320 270 0 0 {name=l206 lab=g2}
C {lab_pin.sym} 320 330 0 0 {name=l207 lab=VSS}
T {group 2: 4 unit(s) MU, own instances (separate mismatch draws);
switches W 1 L 0.5: triode, drop < 30 mV at 9.3 uA, no off leakage at Vds ~ 0.} 1700 300 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 500 0 0 {name=MSP3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 500 0 0 {name=l208 lab=d3t}
C {lab_pin.sym} -280 500 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} -280 470 0 0 {name=l210 lab=sp}
C {lab_pin.sym} -280 530 0 0 {name=l211 lab=g3}
C {sky130_fd_pr/nfet_01v8.sym} -150 500 0 0 {name=MSN3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -170 500 0 0 {name=l212 lab=d3b}
C {lab_pin.sym} -130 500 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} -130 470 0 0 {name=l214 lab=sn}
C {lab_pin.sym} -130 530 0 0 {name=l215 lab=g3}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MU8 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 500 0 0 {name=l216 lab=vg}
C {lab_pin.sym} 20 500 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 20 470 0 0 {name=l218 lab=g3}
C {lab_pin.sym} 20 530 0 0 {name=l219 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MU9 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 500 0 0 {name=l220 lab=vg}
C {lab_pin.sym} 120 500 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 120 470 0 0 {name=l222 lab=g3}
C {lab_pin.sym} 120 530 0 0 {name=l223 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MU10 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 500 0 0 {name=l224 lab=vg}
C {lab_pin.sym} 220 500 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 220 470 0 0 {name=l226 lab=g3}
C {lab_pin.sym} 220 530 0 0 {name=l227 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MU11 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 500 0 0 {name=l228 lab=vg}
C {lab_pin.sym} 320 500 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 320 470 0 0 {name=l230 lab=g3}
C {lab_pin.sym} 320 530 0 0 {name=l231 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MU12 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 500 0 0 {name=l232 lab=vg}
C {lab_pin.sym} 420 500 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 420 470 0 0 {name=l234 lab=g3}
C {lab_pin.sym} 420 530 0 0 {name=l235 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MU13 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 500 0 0 {name=l236 lab=vg}
C {lab_pin.sym} 520 500 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 520 470 0 0 {name=l238 lab=g3}
C {lab_pin.sym} 520 530 0 0 {name=l239 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MU14 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 500 0 0 {name=l240 lab=vg}
C {lab_pin.sym} 620 500 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 620 470 0 0 {name=l242 lab=g3}
C {lab_pin.sym} 620 530 0 0 {name=l243 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=MU15 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 500 0 0 {name=l244 lab=vg}
C {lab_pin.sym} 720 500 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 720 470 0 0 {name=l246 lab=g3}
C {lab_pin.sym} 720 530 0 0 {name=l247 lab=VSS}
T {group 3: 8 unit(s) MU, own instances (separate mismatch draws);
switches W 1 L 0.5: triode, drop < 30 mV at 9.3 uA, no off leakage at Vds ~ 0.} 1700 500 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 700 0 0 {name=MSP4 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 700 0 0 {name=l248 lab=d4t}
C {lab_pin.sym} -280 700 0 0 {name=l249 lab=VSS}
C {lab_pin.sym} -280 670 0 0 {name=l250 lab=sp}
C {lab_pin.sym} -280 730 0 0 {name=l251 lab=g4}
C {sky130_fd_pr/nfet_01v8.sym} -150 700 0 0 {name=MSN4 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -170 700 0 0 {name=l252 lab=d4b}
C {lab_pin.sym} -130 700 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} -130 670 0 0 {name=l254 lab=sn}
C {lab_pin.sym} -130 730 0 0 {name=l255 lab=g4}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MU16 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 700 0 0 {name=l256 lab=vg}
C {lab_pin.sym} 20 700 0 0 {name=l257 lab=VSS}
C {lab_pin.sym} 20 670 0 0 {name=l258 lab=g4}
C {lab_pin.sym} 20 730 0 0 {name=l259 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MU17 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 700 0 0 {name=l260 lab=vg}
C {lab_pin.sym} 120 700 0 0 {name=l261 lab=VSS}
C {lab_pin.sym} 120 670 0 0 {name=l262 lab=g4}
C {lab_pin.sym} 120 730 0 0 {name=l263 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MU18 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 700 0 0 {name=l264 lab=vg}
C {lab_pin.sym} 220 700 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} 220 670 0 0 {name=l266 lab=g4}
C {lab_pin.sym} 220 730 0 0 {name=l267 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MU19 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 700 0 0 {name=l268 lab=vg}
C {lab_pin.sym} 320 700 0 0 {name=l269 lab=VSS}
C {lab_pin.sym} 320 670 0 0 {name=l270 lab=g4}
C {lab_pin.sym} 320 730 0 0 {name=l271 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MU20 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 700 0 0 {name=l272 lab=vg}
C {lab_pin.sym} 420 700 0 0 {name=l273 lab=VSS}
C {lab_pin.sym} 420 670 0 0 {name=l274 lab=g4}
C {lab_pin.sym} 420 730 0 0 {name=l275 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MU21 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 700 0 0 {name=l276 lab=vg}
C {lab_pin.sym} 520 700 0 0 {name=l277 lab=VSS}
C {lab_pin.sym} 520 670 0 0 {name=l278 lab=g4}
C {lab_pin.sym} 520 730 0 0 {name=l279 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MU22 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 700 0 0 {name=l280 lab=vg}
C {lab_pin.sym} 620 700 0 0 {name=l281 lab=VSS}
C {lab_pin.sym} 620 670 0 0 {name=l282 lab=g4}
C {lab_pin.sym} 620 730 0 0 {name=l283 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MU23 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 700 0 0 {name=l284 lab=vg}
C {lab_pin.sym} 720 700 0 0 {name=l285 lab=VSS}
C {lab_pin.sym} 720 670 0 0 {name=l286 lab=g4}
C {lab_pin.sym} 720 730 0 0 {name=l287 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MU24 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 700 0 0 {name=l288 lab=vg}
C {lab_pin.sym} 820 700 0 0 {name=l289 lab=VSS}
C {lab_pin.sym} 820 670 0 0 {name=l290 lab=g4}
C {lab_pin.sym} 820 730 0 0 {name=l291 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MU25 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 700 0 0 {name=l292 lab=vg}
C {lab_pin.sym} 920 700 0 0 {name=l293 lab=VSS}
C {lab_pin.sym} 920 670 0 0 {name=l294 lab=g4}
C {lab_pin.sym} 920 730 0 0 {name=l295 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MU26 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 700 0 0 {name=l296 lab=vg}
C {lab_pin.sym} 1020 700 0 0 {name=l297 lab=VSS}
C {lab_pin.sym} 1020 670 0 0 {name=l298 lab=g4}
C {lab_pin.sym} 1020 730 0 0 {name=l299 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=MU27 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 700 0 0 {name=l300 lab=vg}
C {lab_pin.sym} 1120 700 0 0 {name=l301 lab=VSS}
C {lab_pin.sym} 1120 670 0 0 {name=l302 lab=g4}
C {lab_pin.sym} 1120 730 0 0 {name=l303 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MU28 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 700 0 0 {name=l304 lab=vg}
C {lab_pin.sym} 1220 700 0 0 {name=l305 lab=VSS}
C {lab_pin.sym} 1220 670 0 0 {name=l306 lab=g4}
C {lab_pin.sym} 1220 730 0 0 {name=l307 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=MU29 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 700 0 0 {name=l308 lab=vg}
C {lab_pin.sym} 1320 700 0 0 {name=l309 lab=VSS}
C {lab_pin.sym} 1320 670 0 0 {name=l310 lab=g4}
C {lab_pin.sym} 1320 730 0 0 {name=l311 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MU30 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 700 0 0 {name=l312 lab=vg}
C {lab_pin.sym} 1420 700 0 0 {name=l313 lab=VSS}
C {lab_pin.sym} 1420 670 0 0 {name=l314 lab=g4}
C {lab_pin.sym} 1420 730 0 0 {name=l315 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=MU31 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 700 0 0 {name=l316 lab=vg}
C {lab_pin.sym} 1520 700 0 0 {name=l317 lab=VSS}
C {lab_pin.sym} 1520 670 0 0 {name=l318 lab=g4}
C {lab_pin.sym} 1520 730 0 0 {name=l319 lab=VSS}
T {group 4: 16 unit(s) MU, own instances (separate mismatch draws);
switches W 1 L 0.5: triode, drop < 30 mV at 9.3 uA, no off leakage at Vds ~ 0.} 1700 700 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 900 0 0 {name=MSP5 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 900 0 0 {name=l320 lab=d5t}
C {lab_pin.sym} -280 900 0 0 {name=l321 lab=VSS}
C {lab_pin.sym} -280 870 0 0 {name=l322 lab=sp}
C {lab_pin.sym} -280 930 0 0 {name=l323 lab=g5}
C {sky130_fd_pr/nfet_01v8.sym} -150 900 0 0 {name=MSN5 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -170 900 0 0 {name=l324 lab=d5b}
C {lab_pin.sym} -130 900 0 0 {name=l325 lab=VSS}
C {lab_pin.sym} -130 870 0 0 {name=l326 lab=sn}
C {lab_pin.sym} -130 930 0 0 {name=l327 lab=g5}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MU32 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 900 0 0 {name=l328 lab=vg}
C {lab_pin.sym} 20 900 0 0 {name=l329 lab=VSS}
C {lab_pin.sym} 20 870 0 0 {name=l330 lab=g5}
C {lab_pin.sym} 20 930 0 0 {name=l331 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=MU33 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 900 0 0 {name=l332 lab=vg}
C {lab_pin.sym} 120 900 0 0 {name=l333 lab=VSS}
C {lab_pin.sym} 120 870 0 0 {name=l334 lab=g5}
C {lab_pin.sym} 120 930 0 0 {name=l335 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MU34 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 900 0 0 {name=l336 lab=vg}
C {lab_pin.sym} 220 900 0 0 {name=l337 lab=VSS}
C {lab_pin.sym} 220 870 0 0 {name=l338 lab=g5}
C {lab_pin.sym} 220 930 0 0 {name=l339 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MU35 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 900 0 0 {name=l340 lab=vg}
C {lab_pin.sym} 320 900 0 0 {name=l341 lab=VSS}
C {lab_pin.sym} 320 870 0 0 {name=l342 lab=g5}
C {lab_pin.sym} 320 930 0 0 {name=l343 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MU36 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 900 0 0 {name=l344 lab=vg}
C {lab_pin.sym} 420 900 0 0 {name=l345 lab=VSS}
C {lab_pin.sym} 420 870 0 0 {name=l346 lab=g5}
C {lab_pin.sym} 420 930 0 0 {name=l347 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=MU37 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 900 0 0 {name=l348 lab=vg}
C {lab_pin.sym} 520 900 0 0 {name=l349 lab=VSS}
C {lab_pin.sym} 520 870 0 0 {name=l350 lab=g5}
C {lab_pin.sym} 520 930 0 0 {name=l351 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MU38 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 900 0 0 {name=l352 lab=vg}
C {lab_pin.sym} 620 900 0 0 {name=l353 lab=VSS}
C {lab_pin.sym} 620 870 0 0 {name=l354 lab=g5}
C {lab_pin.sym} 620 930 0 0 {name=l355 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=MU39 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 900 0 0 {name=l356 lab=vg}
C {lab_pin.sym} 720 900 0 0 {name=l357 lab=VSS}
C {lab_pin.sym} 720 870 0 0 {name=l358 lab=g5}
C {lab_pin.sym} 720 930 0 0 {name=l359 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MU40 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 900 0 0 {name=l360 lab=vg}
C {lab_pin.sym} 820 900 0 0 {name=l361 lab=VSS}
C {lab_pin.sym} 820 870 0 0 {name=l362 lab=g5}
C {lab_pin.sym} 820 930 0 0 {name=l363 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MU41 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 900 0 0 {name=l364 lab=vg}
C {lab_pin.sym} 920 900 0 0 {name=l365 lab=VSS}
C {lab_pin.sym} 920 870 0 0 {name=l366 lab=g5}
C {lab_pin.sym} 920 930 0 0 {name=l367 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=MU42 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 900 0 0 {name=l368 lab=vg}
C {lab_pin.sym} 1020 900 0 0 {name=l369 lab=VSS}
C {lab_pin.sym} 1020 870 0 0 {name=l370 lab=g5}
C {lab_pin.sym} 1020 930 0 0 {name=l371 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 900 0 0 {name=MU43 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 900 0 0 {name=l372 lab=vg}
C {lab_pin.sym} 1120 900 0 0 {name=l373 lab=VSS}
C {lab_pin.sym} 1120 870 0 0 {name=l374 lab=g5}
C {lab_pin.sym} 1120 930 0 0 {name=l375 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MU44 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 900 0 0 {name=l376 lab=vg}
C {lab_pin.sym} 1220 900 0 0 {name=l377 lab=VSS}
C {lab_pin.sym} 1220 870 0 0 {name=l378 lab=g5}
C {lab_pin.sym} 1220 930 0 0 {name=l379 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 900 0 0 {name=MU45 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 900 0 0 {name=l380 lab=vg}
C {lab_pin.sym} 1320 900 0 0 {name=l381 lab=VSS}
C {lab_pin.sym} 1320 870 0 0 {name=l382 lab=g5}
C {lab_pin.sym} 1320 930 0 0 {name=l383 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=MU46 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 900 0 0 {name=l384 lab=vg}
C {lab_pin.sym} 1420 900 0 0 {name=l385 lab=VSS}
C {lab_pin.sym} 1420 870 0 0 {name=l386 lab=g5}
C {lab_pin.sym} 1420 930 0 0 {name=l387 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MU47 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 900 0 0 {name=l388 lab=vg}
C {lab_pin.sym} 1520 900 0 0 {name=l389 lab=VSS}
C {lab_pin.sym} 1520 870 0 0 {name=l390 lab=g5}
C {lab_pin.sym} 1520 930 0 0 {name=l391 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MU48 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 1000 0 0 {name=l392 lab=vg}
C {lab_pin.sym} 20 1000 0 0 {name=l393 lab=VSS}
C {lab_pin.sym} 20 970 0 0 {name=l394 lab=g5}
C {lab_pin.sym} 20 1030 0 0 {name=l395 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=MU49 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 1000 0 0 {name=l396 lab=vg}
C {lab_pin.sym} 120 1000 0 0 {name=l397 lab=VSS}
C {lab_pin.sym} 120 970 0 0 {name=l398 lab=g5}
C {lab_pin.sym} 120 1030 0 0 {name=l399 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MU50 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 1000 0 0 {name=l400 lab=vg}
C {lab_pin.sym} 220 1000 0 0 {name=l401 lab=VSS}
C {lab_pin.sym} 220 970 0 0 {name=l402 lab=g5}
C {lab_pin.sym} 220 1030 0 0 {name=l403 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MU51 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1000 0 0 {name=l404 lab=vg}
C {lab_pin.sym} 320 1000 0 0 {name=l405 lab=VSS}
C {lab_pin.sym} 320 970 0 0 {name=l406 lab=g5}
C {lab_pin.sym} 320 1030 0 0 {name=l407 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MU52 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1000 0 0 {name=l408 lab=vg}
C {lab_pin.sym} 420 1000 0 0 {name=l409 lab=VSS}
C {lab_pin.sym} 420 970 0 0 {name=l410 lab=g5}
C {lab_pin.sym} 420 1030 0 0 {name=l411 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=MU53 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 1000 0 0 {name=l412 lab=vg}
C {lab_pin.sym} 520 1000 0 0 {name=l413 lab=VSS}
C {lab_pin.sym} 520 970 0 0 {name=l414 lab=g5}
C {lab_pin.sym} 520 1030 0 0 {name=l415 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MU54 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 1000 0 0 {name=l416 lab=vg}
C {lab_pin.sym} 620 1000 0 0 {name=l417 lab=VSS}
C {lab_pin.sym} 620 970 0 0 {name=l418 lab=g5}
C {lab_pin.sym} 620 1030 0 0 {name=l419 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=MU55 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 1000 0 0 {name=l420 lab=vg}
C {lab_pin.sym} 720 1000 0 0 {name=l421 lab=VSS}
C {lab_pin.sym} 720 970 0 0 {name=l422 lab=g5}
C {lab_pin.sym} 720 1030 0 0 {name=l423 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MU56 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 1000 0 0 {name=l424 lab=vg}
C {lab_pin.sym} 820 1000 0 0 {name=l425 lab=VSS}
C {lab_pin.sym} 820 970 0 0 {name=l426 lab=g5}
C {lab_pin.sym} 820 1030 0 0 {name=l427 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MU57 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 1000 0 0 {name=l428 lab=vg}
C {lab_pin.sym} 920 1000 0 0 {name=l429 lab=VSS}
C {lab_pin.sym} 920 970 0 0 {name=l430 lab=g5}
C {lab_pin.sym} 920 1030 0 0 {name=l431 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MU58 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 1000 0 0 {name=l432 lab=vg}
C {lab_pin.sym} 1020 1000 0 0 {name=l433 lab=VSS}
C {lab_pin.sym} 1020 970 0 0 {name=l434 lab=g5}
C {lab_pin.sym} 1020 1030 0 0 {name=l435 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=MU59 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 1000 0 0 {name=l436 lab=vg}
C {lab_pin.sym} 1120 1000 0 0 {name=l437 lab=VSS}
C {lab_pin.sym} 1120 970 0 0 {name=l438 lab=g5}
C {lab_pin.sym} 1120 1030 0 0 {name=l439 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MU60 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 1000 0 0 {name=l440 lab=vg}
C {lab_pin.sym} 1220 1000 0 0 {name=l441 lab=VSS}
C {lab_pin.sym} 1220 970 0 0 {name=l442 lab=g5}
C {lab_pin.sym} 1220 1030 0 0 {name=l443 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=MU61 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 1000 0 0 {name=l444 lab=vg}
C {lab_pin.sym} 1320 1000 0 0 {name=l445 lab=VSS}
C {lab_pin.sym} 1320 970 0 0 {name=l446 lab=g5}
C {lab_pin.sym} 1320 1030 0 0 {name=l447 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MU62 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 1000 0 0 {name=l448 lab=vg}
C {lab_pin.sym} 1420 1000 0 0 {name=l449 lab=VSS}
C {lab_pin.sym} 1420 970 0 0 {name=l450 lab=g5}
C {lab_pin.sym} 1420 1030 0 0 {name=l451 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MU63 L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 1000 0 0 {name=l452 lab=vg}
C {lab_pin.sym} 1520 1000 0 0 {name=l453 lab=VSS}
C {lab_pin.sym} 1520 970 0 0 {name=l454 lab=g5}
C {lab_pin.sym} 1520 1030 0 0 {name=l455 lab=VSS}
T {group 5: 32 unit(s) MU, own instances (separate mismatch draws);
switches W 1 L 0.5: triode, drop < 30 mV at 9.3 uA, no off leakage at Vds ~ 0.} 1700 900 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MH L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 1200 0 0 {name=l456 lab=vg}
C {lab_pin.sym} 20 1200 0 0 {name=l457 lab=VSS}
C {lab_pin.sym} 20 1170 0 0 {name=l458 lab=gh}
C {lab_pin.sym} 20 1230 0 0 {name=l459 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -150 1200 0 0 {name=MSH L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -170 1200 0 0 {name=l460 lab=calt}
C {lab_pin.sym} -130 1200 0 0 {name=l461 lab=VSS}
C {lab_pin.sym} -130 1170 0 0 {name=l462 lab=sn}
C {lab_pin.sym} -130 1230 0 0 {name=l463 lab=gh}
C {sky130_fd_pr/nfet_01v8.sym} -300 1200 0 0 {name=MSHC L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 1200 0 0 {name=l464 lab=calb}
C {lab_pin.sym} -280 1200 0 0 {name=l465 lab=VSS}
C {lab_pin.sym} -280 1170 0 0 {name=l466 lab=gh}
C {lab_pin.sym} -280 1230 0 0 {name=l467 lab=VSS}
T {MH: one unit (0.29 uA) to XN only while CAL = 1 (MSH, gate CAL via the buffer);
MSHC clamps its drain to VSS while CAL = 0: no current, a defined node.} 150 1200 0 0 0.20 0.20 {}
C {capa.sym} 0 1400 0 0 {name=CWXP m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1370 0 0 {name=l468 lab=XP}
C {lab_pin.sym} 0 1430 0 0 {name=l469 lab=VSS}
C {capa.sym} 100 1400 0 0 {name=CWXN m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 1370 0 0 {name=l470 lab=XN}
C {lab_pin.sym} 100 1430 0 0 {name=l471 lab=VSS}
C {capa.sym} 200 1400 0 0 {name=CWSP m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1370 0 0 {name=l472 lab=sp}
C {lab_pin.sym} 200 1430 0 0 {name=l473 lab=VSS}
C {capa.sym} 300 1400 0 0 {name=CWSN m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 1370 0 0 {name=l474 lab=sn}
C {lab_pin.sym} 300 1430 0 0 {name=l475 lab=VSS}
C {capa.sym} 400 1400 0 0 {name=CWVG m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1370 0 0 {name=l476 lab=vg}
C {lab_pin.sym} 400 1430 0 0 {name=l477 lab=VSS}
T {CW*: wire loads that layout will add (X lines, cascode sources, the unit gate line).} 500 1400 0 0 0.20 0.20 {}
