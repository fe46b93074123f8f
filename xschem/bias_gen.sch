v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
T {bias_gen: mirrors the bench IBIAS (10 uA) into VBN, VBNC, VBPC and IREFD as the bias interface defines them;
EN low shunts IBIAS to VSS, clamps VBN and VBNC to VSS and VBPC to VDD, and stops IREFD: no DC path from VDD.
Supply budget 20 uA with IBIAS: the VBNC and VBPC diodes run at 2.5 and 1.25 uA in longer devices of the same W,
lengths set by simulation to the gate voltage of W=1 L=2 and W=2 L=2 at 10 uA; IREFD and the VBNC feed
come from a separate low-overdrive PMOS diode, since the VBPC diode needs 1.6 V of 1.62 V at ss. 18.75 uA in all.
x20 (z_mirror's second cascodes): VBNC runs at 5 uA (MPC2, MND2) and VBPC at 7.5 uA (MNP5,6, MPD5,6) to settle within 2 us, +5 uA at tt.} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -560 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -470 0 0 {name=p2 lab=VSS}
C {iopin.sym} -560 -440 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -560 -410 0 0 {name=p4 lab=EN}
C {opin.sym} -560 -380 0 0 {name=p5 lab=ENB}
C {opin.sym} -560 -350 0 0 {name=p6 lab=VBN}
C {opin.sym} -560 -320 0 0 {name=p7 lab=VBNC}
C {opin.sym} -560 -290 0 0 {name=p8 lab=VBPC}
C {opin.sym} -560 -260 0 0 {name=p9 lab=IREFD}
C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=MREF L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -330 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -220 -300 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} -180 -270 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -180 -300 0 0 {name=l4 lab=VSS}
T {VBN reference of the interface: W=4 L=2 diode at the 10 uA of IBIAS} -260 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MTN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -330 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 80 -300 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 120 -270 0 0 {name=l7 lab=VBN}
C {lab_pin.sym} 120 -300 0 0 {name=l8 lab=VSS}
T {TG IBIAS to VBN, on while EN = 1; VBN carries no DC, so VBN = IBIAS at DC} 40 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MTP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -270 0 0 {name=l9 lab=IBIAS}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 420 -330 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=VDD}
T {TG p side: W=4 keeps the TG on near 0.7 V at ss, 1.62 V} 340 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -40 0 0 {name=MNM L=4.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -70 0 0 {name=l13 lab=PM}
C {lab_pin.sym} -220 -40 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} -180 -10 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -180 -40 0 0 {name=l16 lab=VSS}
T {2.5 uA sink: W=2 L=4.15 gives 2.51 uA at tt ss ff; W=1 L=2 gives 1.85 to 2.41 uA (model width bins)} -260 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -40 0 0 {name=MPM L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -10 0 0 {name=l17 lab=PM}
C {lab_pin.sym} 80 -40 0 0 {name=l18 lab=PM}
C {lab_pin.sym} 120 -70 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 120 -40 0 0 {name=l20 lab=VDD}
T {PMOS mirror diode at 2.5 uA, W/L=1: leaves the sink 0.4 V at ss} 40 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=MPC L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -10 0 0 {name=l21 lab=VBNC}
C {lab_pin.sym} 380 -40 0 0 {name=l22 lab=PM}
C {lab_pin.sym} 420 -70 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 420 -40 0 0 {name=l24 lab=VDD}
T {2.5 uA copy of MPM feeds the VBNC diode} 340 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -40 0 0 {name=MND L=8.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -70 0 0 {name=l25 lab=VBNC}
C {lab_pin.sym} 680 -40 0 0 {name=l26 lab=VBNC}
C {lab_pin.sym} 720 -10 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 720 -40 0 0 {name=l28 lab=VSS}
T {VBNC diode: W=1 L=8.3 at 2.5 uA is within 13 mV of W=1 L=2 at 10 uA (tt ss ff)} 640 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -40 0 0 {name=MPI1 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -10 0 0 {name=l29 lab=IREFD}
C {lab_pin.sym} 980 -40 0 0 {name=l30 lab=PM}
C {lab_pin.sym} 1020 -70 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1020 -40 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -240 0 0 {name=MPI2 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -210 0 0 {name=l29_1 lab=IREFD}
C {lab_pin.sym} 980 -240 0 0 {name=l30_1 lab=PM}
C {lab_pin.sym} 1020 -270 0 0 {name=l31_1 lab=VDD}
C {lab_pin.sym} 1020 -240 0 0 {name=l32_1 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -440 0 0 {name=MPI3 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -410 0 0 {name=l29_2 lab=IREFD}
C {lab_pin.sym} 980 -440 0 0 {name=l30_2 lab=PM}
C {lab_pin.sym} 1020 -470 0 0 {name=l31_2 lab=VDD}
C {lab_pin.sym} 1020 -440 0 0 {name=l32_2 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -640 0 0 {name=MPI4 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -610 0 0 {name=l29_3 lab=IREFD}
C {lab_pin.sym} 980 -640 0 0 {name=l30_3 lab=PM}
C {lab_pin.sym} 1020 -670 0 0 {name=l31_3 lab=VDD}
C {lab_pin.sym} 1020 -640 0 0 {name=l32_3 lab=VDD}
T {MPI1..4: IREFD, 10 uA as four copies of MPM, L=4 for output resistance; 10 uA so that the DAC gates charge within 1 us of EN} 940 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -40 0 0 {name=MNP1 L=8.9 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -70 0 0 {name=l33 lab=VBPC}
C {lab_pin.sym} 1280 -40 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 1320 -10 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1320 -40 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -240 0 0 {name=MNP2 L=8.9 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -270 0 0 {name=l33_1 lab=VBPC}
C {lab_pin.sym} 1280 -240 0 0 {name=l34_1 lab=VBN}
C {lab_pin.sym} 1320 -210 0 0 {name=l35_1 lab=VSS}
C {lab_pin.sym} 1320 -240 0 0 {name=l36_1 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -440 0 0 {name=MNP3 L=8.9 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -470 0 0 {name=l33_2 lab=VBPC}
C {lab_pin.sym} 1280 -440 0 0 {name=l34_2 lab=VBN}
C {lab_pin.sym} 1320 -410 0 0 {name=l35_2 lab=VSS}
C {lab_pin.sym} 1320 -440 0 0 {name=l36_2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -640 0 0 {name=MNP4 L=8.9 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -670 0 0 {name=l33_3 lab=VBPC}
C {lab_pin.sym} 1280 -640 0 0 {name=l34_3 lab=VBN}
C {lab_pin.sym} 1320 -610 0 0 {name=l35_3 lab=VSS}
C {lab_pin.sym} 1320 -640 0 0 {name=l36_3 lab=VSS}
T {MNP1..4: 5 uA sink from VBN as four W=2 L=8.9 (1.25 uA each); in triode at ss, VBPC 0.09 V there. Four, not one: VBPC drives 160 um of cascode gates and settled in 2 us at 1.25 uA (ss, 85 C)} 1240 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -40 0 0 {name=MPD1 L=15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -10 0 0 {name=l37 lab=VBPC}
C {lab_pin.sym} 1580 -40 0 0 {name=l38 lab=VBPC}
C {lab_pin.sym} 1620 -70 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1620 -40 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -240 0 0 {name=MPD2 L=15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -210 0 0 {name=l37_1 lab=VBPC}
C {lab_pin.sym} 1580 -240 0 0 {name=l38_1 lab=VBPC}
C {lab_pin.sym} 1620 -270 0 0 {name=l39_1 lab=VDD}
C {lab_pin.sym} 1620 -240 0 0 {name=l40_1 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -440 0 0 {name=MPD3 L=15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -410 0 0 {name=l37_2 lab=VBPC}
C {lab_pin.sym} 1580 -440 0 0 {name=l38_2 lab=VBPC}
C {lab_pin.sym} 1620 -470 0 0 {name=l39_2 lab=VDD}
C {lab_pin.sym} 1620 -440 0 0 {name=l40_2 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -640 0 0 {name=MPD4 L=15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -610 0 0 {name=l37_3 lab=VBPC}
C {lab_pin.sym} 1580 -640 0 0 {name=l38_3 lab=VBPC}
C {lab_pin.sym} 1620 -670 0 0 {name=l39_3 lab=VDD}
C {lab_pin.sym} 1620 -640 0 0 {name=l40_3 lab=VDD}
T {MPD1..4: VBPC diode, each W=2 L=15 at 1.25 uA is within 4 mV of W=2 L=2 at 10 uA at tt and ff; at ss that diode needs 1.60 of the 1.62 V and MNP runs out of room} 1540 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 220 0 0 {name=MSH L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 190 0 0 {name=l41 lab=IBIAS}
C {lab_pin.sym} -220 220 0 0 {name=l42 lab=ENB}
C {lab_pin.sym} -180 250 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} -180 220 0 0 {name=l44 lab=VSS}
T {EN low: shunts the forced 10 uA to VSS, pin about 10 mV; L=0.5 for low leakage} -260 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=MCN L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 190 0 0 {name=l45 lab=VBN}
C {lab_pin.sym} 80 220 0 0 {name=l46 lab=ENB}
C {lab_pin.sym} 120 250 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 120 220 0 0 {name=l48 lab=VSS}
T {EN low: clamps VBN to VSS} 40 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=MCC L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 190 0 0 {name=l49 lab=VBNC}
C {lab_pin.sym} 380 220 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 420 250 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 420 220 0 0 {name=l52 lab=VSS}
T {EN low: clamps VBNC to VSS} 340 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 220 0 0 {name=MCP L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 250 0 0 {name=l53 lab=VBPC}
C {lab_pin.sym} 680 220 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 720 190 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 720 220 0 0 {name=l56 lab=VDD}
T {EN low: clamps VBPC to VDD} 640 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 220 0 0 {name=MCM L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 250 0 0 {name=l57 lab=PM}
C {lab_pin.sym} 980 220 0 0 {name=l58 lab=EN}
C {lab_pin.sym} 1020 190 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1020 220 0 0 {name=l60 lab=VDD}
T {EN low: clamps PM to VDD, so MPC and MPI are off} 940 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 480 0 0 {name=MIP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 510 0 0 {name=l61 lab=ENB}
C {lab_pin.sym} -220 480 0 0 {name=l62 lab=EN}
C {lab_pin.sym} -180 450 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} -180 480 0 0 {name=l64 lab=VDD}
T {ENB inverter, p twice n for equal edges} -260 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 480 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 450 0 0 {name=l65 lab=ENB}
C {lab_pin.sym} 80 480 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 120 510 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 120 480 0 0 {name=l68 lab=VSS}
T {ENB inverter n} 40 525 0 0 0.2 0.2 {}
C {capa.sym} -200 740 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} -200 710 0 0 {name=l69 lab=IBIAS}
C {lab_pin.sym} -200 770 0 0 {name=l70 lab=VSS}
T {wire load on IBIAS} -260 785 0 0 0.2 0.2 {}
C {capa.sym} 100 740 0 0 {name=CW2 m=1 value=20f}
C {lab_pin.sym} 100 710 0 0 {name=l71 lab=VBN}
C {lab_pin.sym} 100 770 0 0 {name=l72 lab=VSS}
T {wire load on VBN} 40 785 0 0 0.2 0.2 {}
C {capa.sym} 400 740 0 0 {name=CW3 m=1 value=20f}
C {lab_pin.sym} 400 710 0 0 {name=l73 lab=VBNC}
C {lab_pin.sym} 400 770 0 0 {name=l74 lab=VSS}
T {wire load on VBNC} 340 785 0 0 0.2 0.2 {}
C {capa.sym} 700 740 0 0 {name=CW4 m=1 value=20f}
C {lab_pin.sym} 700 710 0 0 {name=l75 lab=VBPC}
C {lab_pin.sym} 700 770 0 0 {name=l76 lab=VSS}
T {wire load on VBPC} 640 785 0 0 0.2 0.2 {}
C {capa.sym} 1000 740 0 0 {name=CW5 m=1 value=20f}
C {lab_pin.sym} 1000 710 0 0 {name=l77 lab=IREFD}
C {lab_pin.sym} 1000 770 0 0 {name=l78 lab=VSS}
T {wire load on IREFD} 940 785 0 0 0.2 0.2 {}
C {capa.sym} 1300 740 0 0 {name=CW6 m=1 value=20f}
C {lab_pin.sym} 1300 710 0 0 {name=l79 lab=ENB}
C {lab_pin.sym} 1300 770 0 0 {name=l80 lab=VSS}
T {wire load on ENB} 1240 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -540 0 0 {name=MPC2 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -510 0 0 {name=l_pc2a lab=VBNC}
C {lab_pin.sym} 380 -540 0 0 {name=l_pc2b lab=PM}
C {lab_pin.sym} 420 -570 0 0 {name=l_pc2c lab=VDD}
C {lab_pin.sym} 420 -540 0 0 {name=l_pc2d lab=VDD}
T {MPC2: second 2.5 uA copy of MPM into VBNC (5 uA in all), for the x20 load; see MND2} 340 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -240 0 0 {name=MND2 L=8.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -270 0 0 {name=l_nd2a lab=VBNC}
C {lab_pin.sym} 680 -240 0 0 {name=l_nd2b lab=VBNC}
C {lab_pin.sym} 720 -210 0 0 {name=l_nd2c lab=VSS}
C {lab_pin.sym} 720 -240 0 0 {name=l_nd2d lab=VSS}
T {MND2: second VBNC diode unit, same W=1 L=8.3, so 5 uA in two units keeps VBNC where it was and doubles its gm:
the x20 z_mirror's four W=40 L=1 remover cascodes kick VBNC as Z starts up; at 2.5 uA it settled in 2.05 us (ss, 85 C)} 640 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -840 0 0 {name=MNP5 L=8.9 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -870 0 0 {name=l_np5a lab=VBPC}
C {lab_pin.sym} 1280 -840 0 0 {name=l_np5b lab=VBN}
C {lab_pin.sym} 1320 -810 0 0 {name=l_np5c lab=VSS}
C {lab_pin.sym} 1320 -840 0 0 {name=l_np5d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -840 0 0 {name=MPD5 L=15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -810 0 0 {name=l_pd5a lab=VBPC}
C {lab_pin.sym} 1580 -840 0 0 {name=l_pd5b lab=VBPC}
C {lab_pin.sym} 1620 -870 0 0 {name=l_pd5c lab=VDD}
C {lab_pin.sym} 1620 -840 0 0 {name=l_pd5d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -1040 0 0 {name=MNP6 L=8.9 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -1070 0 0 {name=l_np6a lab=VBPC}
C {lab_pin.sym} 1280 -1040 0 0 {name=l_np6b lab=VBN}
C {lab_pin.sym} 1320 -1010 0 0 {name=l_np6c lab=VSS}
C {lab_pin.sym} 1320 -1040 0 0 {name=l_np6d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1040 0 0 {name=MPD6 L=15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -1010 0 0 {name=l_pd6a lab=VBPC}
C {lab_pin.sym} 1580 -1040 0 0 {name=l_pd6b lab=VBPC}
C {lab_pin.sym} 1620 -1070 0 0 {name=l_pd6c lab=VDD}
C {lab_pin.sym} 1620 -1040 0 0 {name=l_pd6d lab=VDD}
T {MNP5,6 and MPD5,6: two more units of the VBPC sink and diode (six of each, 7.5 uA), so VBPC keeps its value and
its gm grows by 1.5: the x20 Z cascodes (MZPC2, MZNC2) kick VBPC when the CMFB pulls Z back at start-up (tt, ff)} 1240 -1195 0 0 0.2 0.2 {}
