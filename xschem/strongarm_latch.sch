v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
T {strongarm_latch: StrongARM comparator, inverters and a NOR SR latch. CLK high evaluates (tail MT on);
CLK low resets: tail off, the four PMOS switches pull om, op, pm, pn to VDD, and the
SR latch holds COMP. INP above INN discharges pm, then om, first: om low sets COMP = 1.} -600 -800 0 0 0.30 0.30 {}
C {iopin.sym} -580 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -580 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -580 -560 0 0 {name=p3 lab=INP}
C {ipin.sym} -580 -540 0 0 {name=p4 lab=INN}
C {ipin.sym} -580 -520 0 0 {name=p5 lab=CLK}
C {opin.sym} -580 -500 0 0 {name=p6 lab=COMP}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=MIP L=2 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 200 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -180 200 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -180 170 0 0 {name=l3 lab=pm}
C {lab_pin.sym} -180 230 0 0 {name=l4 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MIN L=2 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 200 0 0 {name=l5 lab=INN}
C {lab_pin.sym} 120 200 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 120 170 0 0 {name=l7 lab=pn}
C {lab_pin.sym} 120 230 0 0 {name=l8 lab=tail}
T {MIP/MIN: W 40 L 2 = 80 um2 each: the pair's own Vth mismatch (0.53 mV sigma) is now almost
all of the offset (0.67 to 0.69 mV sigma); wide for gm/Id; input capacitance in reset 130 to
139 fF (budget 0.15 pF at Z).} 250 180 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -50 350 0 0 {name=MT L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -70 350 0 0 {name=l9 lab=CLK}
C {lab_pin.sym} -30 350 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -30 320 0 0 {name=l11 lab=tail}
C {lab_pin.sym} -30 380 0 0 {name=l12 lab=VSS}
T {MT: W 1 L 0.5, a weak tail: the pair runs near weak inversion (high gm/Id), so the integration
gain that divides the other devices' mismatch is higher (W 8 L 0.15: cross-coupled NMOS 0.23 mV,
now 0.10 mV); 9 ns or less to decide on 1 mV (17 ns before).} 50 350 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 50 0 0 {name=MNM L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 50 0 0 {name=l13 lab=op}
C {lab_pin.sym} -180 50 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -180 20 0 0 {name=l15 lab=om}
C {lab_pin.sym} -180 80 0 0 {name=l16 lab=pm}
C {sky130_fd_pr/nfet_01v8.sym} 100 50 0 0 {name=MNP L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 50 0 0 {name=l17 lab=om}
C {lab_pin.sym} 120 50 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 120 20 0 0 {name=l19 lab=op}
C {lab_pin.sym} 120 80 0 0 {name=l20 lab=pn}
C {sky130_fd_pr/pfet_01v8.sym} -200 -150 0 0 {name=MPM L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 -150 0 0 {name=l21 lab=op}
C {lab_pin.sym} -180 -150 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} -180 -180 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} -180 -120 0 0 {name=l24 lab=om}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=MPP L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 -150 0 0 {name=l25 lab=om}
C {lab_pin.sym} 120 -150 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 120 -180 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 120 -120 0 0 {name=l28 lab=op}
T {Cross-coupled MNM/MNP W 8 L 1 (0.10 mV of offset), MPM/MPP W 4 L 1 (0.01 mV): larger or
longer NMOS slow the decision more than they lower the offset.} 250 -60 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -150 0 0 {name=MRM L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -420 -150 0 0 {name=l29 lab=CLK}
C {lab_pin.sym} -380 -150 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} -380 -180 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} -380 -120 0 0 {name=l32 lab=om}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=MRP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -150 0 0 {name=l33 lab=CLK}
C {lab_pin.sym} 320 -150 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 320 -180 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 320 -120 0 0 {name=l36 lab=op}
C {sky130_fd_pr/pfet_01v8.sym} -400 50 0 0 {name=MRPM L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -420 50 0 0 {name=l37 lab=CLK}
C {lab_pin.sym} -380 50 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} -380 20 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} -380 80 0 0 {name=l40 lab=pm}
C {sky130_fd_pr/pfet_01v8.sym} 300 50 0 0 {name=MRPN L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 50 0 0 {name=l41 lab=CLK}
C {lab_pin.sym} 320 50 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 320 20 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 320 80 0 0 {name=l44 lab=pn}
T {Reset switches on om, op W 1 L 0.15; on pm, pn W 1 L 1: these still conduct on the strobe's
rising edge while the tail is on, and at L 0.15 their mismatch gave 0.53 mV of offset sigma;
L 1 cuts that current (0.004 mV) and still resets pm, pn in 10 ns at ss, -40 C.} -600 -250 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -450 0 0 {name=MPSM L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -420 -450 0 0 {name=l45 lab=om}
C {lab_pin.sym} -380 -450 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} -380 -480 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} -380 -420 0 0 {name=l48 lab=s}
C {sky130_fd_pr/nfet_01v8.sym} -400 -350 0 0 {name=MNSM L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -420 -350 0 0 {name=l49 lab=om}
C {lab_pin.sym} -380 -350 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} -380 -380 0 0 {name=l51 lab=s}
C {lab_pin.sym} -380 -320 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -450 0 0 {name=MPSP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -450 0 0 {name=l53 lab=op}
C {lab_pin.sym} 320 -450 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 320 -480 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 320 -420 0 0 {name=l56 lab=r}
C {sky130_fd_pr/nfet_01v8.sym} 300 -350 0 0 {name=MNSP L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -350 0 0 {name=l57 lab=op}
C {lab_pin.sym} 320 -350 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 320 -380 0 0 {name=l59 lab=r}
C {lab_pin.sym} 320 -320 0 0 {name=l60 lab=VSS}
T {MPSM/MNSM, MPSP/MNSP: inverters on om and op, so both see the same fixed load
(a NAND SR latch on om/op loads them by its state and made 3 mV of offset).} -600 -700 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -560 0 0 {name=MPAQ L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -560 0 0 {name=l61 lab=r}
C {lab_pin.sym} 520 -560 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 520 -590 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 520 -530 0 0 {name=l64 lab=pQ}
C {sky130_fd_pr/pfet_01v8.sym} 500 -480 0 0 {name=MPBQ L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -480 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 520 -480 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 520 -510 0 0 {name=l67 lab=pQ}
C {lab_pin.sym} 520 -450 0 0 {name=l68 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 500 -380 0 0 {name=MNAQ L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -380 0 0 {name=l69 lab=r}
C {lab_pin.sym} 520 -380 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 520 -410 0 0 {name=l71 lab=q}
C {lab_pin.sym} 520 -350 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 -380 0 0 {name=MNBQ L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 -380 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 640 -380 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 640 -410 0 0 {name=l75 lab=q}
C {lab_pin.sym} 640 -350 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -560 0 0 {name=MPAQB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 -560 0 0 {name=l77 lab=s}
C {lab_pin.sym} 820 -560 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 820 -590 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 820 -530 0 0 {name=l80 lab=pQB}
C {sky130_fd_pr/pfet_01v8.sym} 800 -480 0 0 {name=MPBQB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 -480 0 0 {name=l81 lab=q}
C {lab_pin.sym} 820 -480 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 820 -510 0 0 {name=l83 lab=pQB}
C {lab_pin.sym} 820 -450 0 0 {name=l84 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 800 -380 0 0 {name=MNAQB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 -380 0 0 {name=l85 lab=s}
C {lab_pin.sym} 820 -380 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 820 -410 0 0 {name=l87 lab=qb}
C {lab_pin.sym} 820 -350 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 -380 0 0 {name=MNBQB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 -380 0 0 {name=l89 lab=q}
C {lab_pin.sym} 940 -380 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 940 -410 0 0 {name=l91 lab=qb}
C {lab_pin.sym} 940 -350 0 0 {name=l92 lab=VSS}
T {NOR SR latch: s high (om low, INP won) sets q (COMP = 1), r high resets it;
both low (reset phase) holds.} 500 -650 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 0 {name=MPO1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 -500 0 0 {name=l93 lab=q}
C {lab_pin.sym} 1120 -500 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1120 -530 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1120 -470 0 0 {name=l96 lab=cb}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=MNO1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 -400 0 0 {name=l97 lab=q}
C {lab_pin.sym} 1120 -400 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1120 -430 0 0 {name=l99 lab=cb}
C {lab_pin.sym} 1120 -370 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -500 0 0 {name=MPO2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1230 -500 0 0 {name=l101 lab=cb}
C {lab_pin.sym} 1270 -500 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1270 -530 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 1270 -470 0 0 {name=l104 lab=COMP}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -400 0 0 {name=MNO2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1230 -400 0 0 {name=l105 lab=cb}
C {lab_pin.sym} 1270 -400 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1270 -430 0 0 {name=l107 lab=COMP}
C {lab_pin.sym} 1270 -370 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=MPD L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 -500 0 0 {name=l109 lab=qb}
C {lab_pin.sym} 1420 -500 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 1420 -530 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1420 -470 0 0 {name=l112 lab=cbd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=MND L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 -400 0 0 {name=l113 lab=qb}
C {lab_pin.sym} 1420 -400 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1420 -430 0 0 {name=l115 lab=cbd}
C {lab_pin.sym} 1420 -370 0 0 {name=l116 lab=VSS}
T {Two inverters buffer q to COMP; MPD/MND load qb alike (symmetric SR latch).} 1100 -600 0 0 0.20 0.20 {}
C {capa.sym} -300 -350 0 0 {name=CWOM m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 -380 0 0 {name=l117 lab=om}
C {lab_pin.sym} -300 -320 0 0 {name=l118 lab=VSS}
C {capa.sym} 200 -350 0 0 {name=CWOP m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 -380 0 0 {name=l119 lab=op}
C {lab_pin.sym} 200 -320 0 0 {name=l120 lab=VSS}
C {capa.sym} -300 450 0 0 {name=CWPM m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 420 0 0 {name=l121 lab=pm}
C {lab_pin.sym} -300 480 0 0 {name=l122 lab=VSS}
C {capa.sym} 200 450 0 0 {name=CWPN m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 420 0 0 {name=l123 lab=pn}
C {lab_pin.sym} 200 480 0 0 {name=l124 lab=VSS}
T {CW*: wire loads on the internal nodes, kept equal.} -300 520 0 0 0.20 0.20 {}
