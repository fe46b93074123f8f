v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
T {fdccii_follower: the FDCCII voltage follower of shoal-trim. Vx follows Vy differentially (Y pair M1/M2 and X pair M3/M4
cross-coupled on GXP/GXN) and in common mode (CMFF pairs MC1..MC4 compare CM(X) with CM(Y) and set the
shared PMOS loads gate PL). GXP/GXN drive the class-A X stages in z_mirror. XSP/XSN are the X-sense gates (X pair,
CMFF X side), joined to XP/XN in fdccii_core; XP/XN here carry only the Miller networks.
Input TGs: TG1 INP->YP always on; TG2 INN->YN while CAL=0; TG3 INP->YN while CAL=1 (zero input at the real CM).
EN low: every bias is at its off rail; MPU1/MPU2 pull GXP/GXN to VDD so the X and Z PMOS carry nothing.} -600 -900 0 0 0.30 0.30 {}
C {iopin.sym} -560 -800 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -560 -780 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -560 -760 0 0 {name=p_INP lab=INP}
C {ipin.sym} -560 -740 0 0 {name=p_INN lab=INN}
C {ipin.sym} -560 -720 0 0 {name=p_CAL lab=CAL}
C {ipin.sym} -560 -700 0 0 {name=p_CALB lab=CALB}
C {iopin.sym} -560 -680 0 0 {name=p_XP lab=XP}
C {iopin.sym} -560 -660 0 0 {name=p_XN lab=XN}
C {ipin.sym} -560 -650 0 0 {name=p_XSP lab=XSP}
C {ipin.sym} -560 -645 0 0 {name=p_XSN lab=XSN}
C {opin.sym} -560 -640 0 0 {name=p_GXP lab=GXP}
C {opin.sym} -560 -620 0 0 {name=p_GXN lab=GXN}
C {ipin.sym} -560 -600 0 0 {name=p_VBN lab=VBN}
C {ipin.sym} -560 -580 0 0 {name=p_VBNC lab=VBNC}
C {ipin.sym} -560 -560 0 0 {name=p_VBPC lab=VBPC}
C {ipin.sym} -560 -540 0 0 {name=p_EN lab=EN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MTN1 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=YP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MTN1: TG1, always on: the same R and charge on YP as TG2 on YN. lvt: std thresholds with body effect sum to about 2 V at ss; W for Ron <= 5k at ss, CM 0.8-1.0 V} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MTP1 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=YP}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
T {MTP1: lvt, body at VDD; twice the n width for the weaker hole mobility} 300 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MTN2 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=YN}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=CALB}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
T {MTN2: TG2 INN->YN, on while CAL=0} 560 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MTP2 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=YN}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=CAL}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=INN}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VDD}
T {MTP2: lvt, body at VDD; twice the n width for the weaker hole mobility} 820 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MTN3 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=YN}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=CAL}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=INP}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
T {MTN3: TG3 INP->YN, on while CAL=1} 1080 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MTP3 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=YN}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=CALB}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=INP}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDD}
T {MTP3: lvt, body at VDD; twice the n width for the weaker hole mobility} 1340 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=M1 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 130 0 0 {name=l25 lab=DYP}
C {lab_pin.sym} -20 160 0 0 {name=l26 lab=YP}
C {lab_pin.sym} 20 190 0 0 {name=l27 lab=TY}
C {lab_pin.sym} 20 160 0 0 {name=l28 lab=VSS}
T {M1: Y pair. lvt pair at 4.5 uA a side, weak inversion for gm/I; large W*L for offset and flicker noise} 40 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 160 0 0 {name=M2 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 130 0 0 {name=l29 lab=DYN}
C {lab_pin.sym} 240 160 0 0 {name=l30 lab=YN}
C {lab_pin.sym} 280 190 0 0 {name=l31 lab=TY}
C {lab_pin.sym} 280 160 0 0 {name=l32 lab=VSS}
T {M2: Y pair, matched to M1} 300 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 160 0 0 {name=M3 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 130 0 0 {name=l33 lab=DXN}
C {lab_pin.sym} 500 160 0 0 {name=l34 lab=XSP}
C {lab_pin.sym} 540 190 0 0 {name=l35 lab=TX}
C {lab_pin.sym} 540 160 0 0 {name=l36 lab=VSS}
T {M3: X pair, as M1: Vx > Vy pulls GXN down, the negative feedback} 560 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 160 0 0 {name=M4 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 130 0 0 {name=l37 lab=DXP}
C {lab_pin.sym} 760 160 0 0 {name=l38 lab=XSN}
C {lab_pin.sym} 800 190 0 0 {name=l39 lab=TX}
C {lab_pin.sym} 800 160 0 0 {name=l40 lab=VSS}
T {M4: X pair, matched to M3} 820 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 160 0 0 {name=MK1 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 130 0 0 {name=l41 lab=GXP}
C {lab_pin.sym} 1020 160 0 0 {name=l42 lab=VCY}
C {lab_pin.sym} 1060 190 0 0 {name=l43 lab=DYP}
C {lab_pin.sym} 1060 160 0 0 {name=l44 lab=VSS}
T {MK1: lvt cascode at VCY/VCX: the two pair drains on each GX node would halve its resistance; weak inversion, short L for a pole far above 30 MHz} 1080 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 160 0 0 {name=MK2 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 130 0 0 {name=l45 lab=GXN}
C {lab_pin.sym} 1280 160 0 0 {name=l46 lab=VCY}
C {lab_pin.sym} 1320 190 0 0 {name=l47 lab=DYN}
C {lab_pin.sym} 1320 160 0 0 {name=l48 lab=VSS}
T {MK2: as MK1} 1340 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 160 0 0 {name=MK3 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 130 0 0 {name=l49 lab=GXN}
C {lab_pin.sym} 1540 160 0 0 {name=l50 lab=VCX}
C {lab_pin.sym} 1580 190 0 0 {name=l51 lab=DXN}
C {lab_pin.sym} 1580 160 0 0 {name=l52 lab=VSS}
T {MK3: as MK1} 1600 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 160 0 0 {name=MK4 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 130 0 0 {name=l53 lab=GXP}
C {lab_pin.sym} 1800 160 0 0 {name=l54 lab=VCX}
C {lab_pin.sym} 1840 190 0 0 {name=l55 lab=DXP}
C {lab_pin.sym} 1840 160 0 0 {name=l56 lab=VSS}
T {MK4: as MK1} 1860 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MB1 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 0 {name=l57 lab=VCY}
C {lab_pin.sym} -20 320 0 0 {name=l58 lab=VCY}
C {lab_pin.sym} 20 350 0 0 {name=l59 lab=TY}
C {lab_pin.sym} 20 320 0 0 {name=l60 lab=VSS}
T {MB1: cascode bias riding on the tail: narrow long lvt diode at 1 uA, its Vgs above the wide cascode Vgs leaves the pair about 0.2 V of Vds at every input CM; its 1 uA is part of the 10 uA tail} 40 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 320 0 0 {name=MB2 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 290 0 0 {name=l61 lab=VCX}
C {lab_pin.sym} 240 320 0 0 {name=l62 lab=VCX}
C {lab_pin.sym} 280 350 0 0 {name=l63 lab=TX}
C {lab_pin.sym} 280 320 0 0 {name=l64 lab=VSS}
T {MB2: as MB1 for the X pair} 300 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MT1A1 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 450 0 0 {name=l65 lab=TY}
C {lab_pin.sym} -20 480 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 20 510 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 20 480 0 0 {name=l68 lab=VSS}
T {MT1A1-4: one tail unit of 5 uA as four W=2 L=8 devices (MT1A1..MT1A4; the Y tail is units A and B). W=2 for every tail and CMFF tail, so the narrow-width effect scales them alike and holds X CM on Y; L=8 and four devices because the pairs run in weak inversion, where their gm follows the tail current: the Y/X tail ratio is the follower gain Vx/Vy, and W=2 L=2 units gave 2 % gain sigma} 40 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 480 0 0 {name=MT1B1 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 450 0 0 {name=l69 lab=TY}
C {lab_pin.sym} 240 480 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} 280 510 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 280 480 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=MT2A1 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 450 0 0 {name=l73 lab=TX}
C {lab_pin.sym} 500 480 0 0 {name=l74 lab=VBN}
C {lab_pin.sym} 540 510 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 540 480 0 0 {name=l76 lab=VSS}
T {MT2A1-4: X tail unit, as MT1A1-4} 560 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 480 0 0 {name=MT2B1 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 450 0 0 {name=l77 lab=TX}
C {lab_pin.sym} 760 480 0 0 {name=l78 lab=VBN}
C {lab_pin.sym} 800 510 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 800 480 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MC1 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 610 0 0 {name=l81 lab=PL}
C {lab_pin.sym} -20 640 0 0 {name=l82 lab=XSP}
C {lab_pin.sym} 20 670 0 0 {name=l83 lab=TA1}
C {lab_pin.sym} 20 640 0 0 {name=l84 lab=VSS}
T {MC1: CMFF pair, 5 uA a side, weak inversion for a low Vgs (tail headroom); RDA sets its gm: X side into the loads diode} 40 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 640 0 0 {name=MC2 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 610 0 0 {name=l85 lab=PC}
C {lab_pin.sym} 240 640 0 0 {name=l86 lab=YP}
C {lab_pin.sym} 280 670 0 0 {name=l87 lab=TA2}
C {lab_pin.sym} 280 640 0 0 {name=l88 lab=VSS}
T {MC2: Y side: its 5 uA biases the load cascodes (MPC)} 300 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 640 0 0 {name=MC3 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 610 0 0 {name=l89 lab=PL}
C {lab_pin.sym} 500 640 0 0 {name=l90 lab=XSN}
C {lab_pin.sym} 540 670 0 0 {name=l91 lab=TB1}
C {lab_pin.sym} 540 640 0 0 {name=l92 lab=VSS}
T {MC3: as MC1 for XN} 560 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 640 0 0 {name=MC4 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 610 0 0 {name=l93 lab=PC}
C {lab_pin.sym} 760 640 0 0 {name=l94 lab=YN}
C {lab_pin.sym} 800 670 0 0 {name=l95 lab=TB2}
C {lab_pin.sym} 800 640 0 0 {name=l96 lab=VSS}
T {MC4: as MC2 for YN} 820 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 640 0 0 {name=MT31 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 610 0 0 {name=l97 lab=TA1}
C {lab_pin.sym} 1020 640 0 0 {name=l98 lab=VBN}
C {lab_pin.sym} 1060 670 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1060 640 0 0 {name=l100 lab=VSS}
T {MT3x: CMFF tail unit (as MT1A1-4), split 5+5 uA around the degeneration RDA} 1080 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 640 0 0 {name=MT51 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 610 0 0 {name=l101 lab=TA2}
C {lab_pin.sym} 1280 640 0 0 {name=l102 lab=VBN}
C {lab_pin.sym} 1320 670 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1320 640 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 640 0 0 {name=MT41 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 610 0 0 {name=l105 lab=TB1}
C {lab_pin.sym} 1540 640 0 0 {name=l106 lab=VBN}
C {lab_pin.sym} 1580 670 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1580 640 0 0 {name=l108 lab=VSS}
T {MT4: as MT3} 1600 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 640 0 0 {name=MT61 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 610 0 0 {name=l109 lab=TB2}
C {lab_pin.sym} 1800 640 0 0 {name=l110 lab=VBN}
C {lab_pin.sym} 1840 670 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1840 640 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 800 0 0 {name=RDA L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l113 lab=TA1}
C {lab_pin.sym} 0 830 0 0 {name=l114 lab=TA2}
C {lab_pin.sym} -20 800 0 0 {name=l115 lab=VSS}
T {RDA: degeneration, about 170 kOhm: the CM loop gm, and so its unity gain (3 to 5 MHz), drops well below the X-node CM pole with 1 pF of wiring; carries no DC} 40 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 800 0 0 {name=RDB L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 770 0 0 {name=l116 lab=TB1}
C {lab_pin.sym} 260 830 0 0 {name=l117 lab=TB2}
C {lab_pin.sym} 240 800 0 0 {name=l118 lab=VSS}
T {RDB: as RDA} 300 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=MD1 L=1 W=40 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 990 0 0 {name=l119 lab=DD1}
C {lab_pin.sym} -20 960 0 0 {name=l120 lab=PL}
C {lab_pin.sym} 20 930 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 20 960 0 0 {name=l122 lab=VDD}
T {MD1: loads diode: MC1+MC3 = 10 uA in 10 fingers of W=4 (vdsat about 0.13 V at ff, so the loads need little Vds), small W*L so that PL stays a fast node. lvt PMOS (std |Vt| near 1 V leaves no headroom at 1.62 V)} 40 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 960 0 0 {name=MDC1 L=2 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 990 0 0 {name=l123 lab=PL}
C {lab_pin.sym} 240 960 0 0 {name=l124 lab=PC}
C {lab_pin.sym} 280 930 0 0 {name=l125 lab=DD1}
C {lab_pin.sym} 280 960 0 0 {name=l126 lab=VDD}
T {MDC1: cascode as MLC1: MD1 sees the loads Vds (gate PL at the cascode drain)} 300 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 960 0 0 {name=ML1 L=1 W=36 nf=9 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=5.8 as=5.8 pd=42.9 ps=42.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 990 0 0 {name=l127 lab=DL1}
C {lab_pin.sym} 500 960 0 0 {name=l128 lab=PL}
C {lab_pin.sym} 540 930 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 540 960 0 0 {name=l130 lab=VDD}
T {ML1: GXP load: 9 fingers of MD1, 9 uA = M1+M4 (each tail gives 1 uA to its cascode bias)} 560 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 960 0 0 {name=MLC1 L=2 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 990 0 0 {name=l131 lab=GXP}
C {lab_pin.sym} 760 960 0 0 {name=l132 lab=PC}
C {lab_pin.sym} 800 930 0 0 {name=l133 lab=DL1}
C {lab_pin.sym} 800 960 0 0 {name=l134 lab=VDD}
T {MLC1: load cascode: wide lvt in weak inversion at PC; L=2 keeps its gain at the 0.2 V of Vds left on the weak branch at ff (X-stage Vsg 0.41 V at 23 uA), which holds rx <= 15 Ohm there} 820 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 960 0 0 {name=ML2 L=1 W=36 nf=9 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=5.8 as=5.8 pd=42.9 ps=42.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 990 0 0 {name=l135 lab=DL2}
C {lab_pin.sym} 1020 960 0 0 {name=l136 lab=PL}
C {lab_pin.sym} 1060 930 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1060 960 0 0 {name=l138 lab=VDD}
T {ML2: GXN load, as ML1} 1080 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 960 0 0 {name=MLC2 L=2 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 990 0 0 {name=l139 lab=GXN}
C {lab_pin.sym} 1280 960 0 0 {name=l140 lab=PC}
C {lab_pin.sym} 1320 930 0 0 {name=l141 lab=DL2}
C {lab_pin.sym} 1320 960 0 0 {name=l142 lab=VDD}
T {MLC2: as MLC1} 1340 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 960 0 0 {name=MPB1 L=8 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 990 0 0 {name=l143 lab=DB1}
C {lab_pin.sym} 1540 960 0 0 {name=l144 lab=PC}
C {lab_pin.sym} 1580 930 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 1580 960 0 0 {name=l146 lab=VDD}
T {MPB1: one finger of MD1: 1 uA into the cascode bias diode MB1} 1600 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 960 0 0 {name=MPBC1 L=2 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 990 0 0 {name=l147 lab=VCY}
C {lab_pin.sym} 1800 960 0 0 {name=l148 lab=PC}
C {lab_pin.sym} 1840 930 0 0 {name=l149 lab=DB1}
C {lab_pin.sym} 1840 960 0 0 {name=l150 lab=VDD}
T {MPBC1: cascode at PC (one finger of MLC1 per uA): MPB1 sees the loads Vds, so its 1 uA matches the loads and the X common mode sits on Y} 1860 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1120 0 0 {name=MPB2 L=8 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1150 0 0 {name=l151 lab=DB2}
C {lab_pin.sym} -20 1120 0 0 {name=l152 lab=PC}
C {lab_pin.sym} 20 1090 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 20 1120 0 0 {name=l154 lab=VDD}
T {MPB2: as MPB1 for MB2} 40 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1120 0 0 {name=MPBC2 L=2 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1150 0 0 {name=l155 lab=VCX}
C {lab_pin.sym} 240 1120 0 0 {name=l156 lab=PC}
C {lab_pin.sym} 280 1090 0 0 {name=l157 lab=DB2}
C {lab_pin.sym} 280 1120 0 0 {name=l158 lab=VDD}
T {MPBC2: as MPBC1} 300 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1280 0 0 {name=MPC L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1310 0 0 {name=l159 lab=PC}
C {lab_pin.sym} -20 1280 0 0 {name=l160 lab=PC}
C {lab_pin.sym} 20 1250 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 20 1280 0 0 {name=l162 lab=VDD}
T {MPC: load-cascode bias: the CMFF Y-side 10 uA (MC2+MC4) in a narrow lvt diode; its Vsg less the cascode Vsg is the loads Vds, 0.2 to 0.25 V over the corners; W=4 leaves the loads cascode the most Vds at ff} 40 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1280 0 0 {name=MPU1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1310 0 0 {name=l163 lab=GXP}
C {lab_pin.sym} 240 1280 0 0 {name=l164 lab=EN}
C {lab_pin.sym} 280 1250 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 280 1280 0 0 {name=l166 lab=VDD}
T {MPU1: EN low: GXP to VDD, X and Z PMOS off; minimum size, off when EN high} 300 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1280 0 0 {name=MPU2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1310 0 0 {name=l167 lab=GXN}
C {lab_pin.sym} 500 1280 0 0 {name=l168 lab=EN}
C {lab_pin.sym} 540 1250 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 540 1280 0 0 {name=l170 lab=VDD}
T {MPU2: as MPU1 for GXN} 560 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1760 0 0 {name=CC1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=l211 lab=GXP}
C {lab_pin.sym} 0 1790 0 0 {name=l212 lab=RCP}
T {CC1: Miller capacitor GXP->XN, cross-coupled (GXN->XP for CC2), MIM 12x12 um: 14x14 left the DM loop at 89 deg and the bandwidth 5 % above its limit with 80 fF more on GX; 10x10 took the CM loop to 48 deg at ff hot. In common mode X and GX move apart, so it is a Miller capacitor and sets the CM loop unity gain and splits its poles; differentially XN moves with GXP (X-stage gain about 0.4 into Rx/2), so GXP sees only C(1 - A) and a left-half-plane zero: the DM loop stays fast} 40 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 260 1760 0 0 {name=RC1 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 260 1730 0 0 {name=l213 lab=RCP}
C {lab_pin.sym} 260 1790 0 0 {name=l214 lab=XN}
C {lab_pin.sym} 240 1760 0 0 {name=l215 lab=VSS}
T {RC1: nulling resistor in series (CM loop), about 9 kOhm: its zero sits near the X-node CM pole with 1 pF of wiring} 300 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1760 0 0 {name=CC2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1730 0 0 {name=l216 lab=GXN}
C {lab_pin.sym} 520 1790 0 0 {name=l217 lab=RCN}
T {CC2: as CC1} 560 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 780 1760 0 0 {name=RC2 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 780 1730 0 0 {name=l218 lab=RCN}
C {lab_pin.sym} 780 1790 0 0 {name=l219 lab=XP}
C {lab_pin.sym} 760 1760 0 0 {name=l220 lab=VSS}
T {RC2: as RC1} 820 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MT1A2 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2370 0 0 {name=l65_MT1A2 lab=TY}
C {lab_pin.sym} -20 2400 0 0 {name=l66_MT1A2 lab=VBN}
C {lab_pin.sym} 20 2430 0 0 {name=l67_MT1A2 lab=VSS}
C {lab_pin.sym} 20 2400 0 0 {name=l68_MT1A2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=MT1A3 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2530 0 0 {name=l65_MT1A3 lab=TY}
C {lab_pin.sym} -20 2560 0 0 {name=l66_MT1A3 lab=VBN}
C {lab_pin.sym} 20 2590 0 0 {name=l67_MT1A3 lab=VSS}
C {lab_pin.sym} 20 2560 0 0 {name=l68_MT1A3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2720 0 0 {name=MT1A4 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2690 0 0 {name=l65_MT1A4 lab=TY}
C {lab_pin.sym} -20 2720 0 0 {name=l66_MT1A4 lab=VBN}
C {lab_pin.sym} 20 2750 0 0 {name=l67_MT1A4 lab=VSS}
C {lab_pin.sym} 20 2720 0 0 {name=l68_MT1A4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 2400 0 0 {name=MT1B2 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 2370 0 0 {name=l69_MT1B2 lab=TY}
C {lab_pin.sym} 240 2400 0 0 {name=l70_MT1B2 lab=VBN}
C {lab_pin.sym} 280 2430 0 0 {name=l71_MT1B2 lab=VSS}
C {lab_pin.sym} 280 2400 0 0 {name=l72_MT1B2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 2560 0 0 {name=MT1B3 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 2530 0 0 {name=l69_MT1B3 lab=TY}
C {lab_pin.sym} 240 2560 0 0 {name=l70_MT1B3 lab=VBN}
C {lab_pin.sym} 280 2590 0 0 {name=l71_MT1B3 lab=VSS}
C {lab_pin.sym} 280 2560 0 0 {name=l72_MT1B3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 2720 0 0 {name=MT1B4 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 2690 0 0 {name=l69_MT1B4 lab=TY}
C {lab_pin.sym} 240 2720 0 0 {name=l70_MT1B4 lab=VBN}
C {lab_pin.sym} 280 2750 0 0 {name=l71_MT1B4 lab=VSS}
C {lab_pin.sym} 280 2720 0 0 {name=l72_MT1B4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 2400 0 0 {name=MT2A2 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 2370 0 0 {name=l73_MT2A2 lab=TX}
C {lab_pin.sym} 500 2400 0 0 {name=l74_MT2A2 lab=VBN}
C {lab_pin.sym} 540 2430 0 0 {name=l75_MT2A2 lab=VSS}
C {lab_pin.sym} 540 2400 0 0 {name=l76_MT2A2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 2560 0 0 {name=MT2A3 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 2530 0 0 {name=l73_MT2A3 lab=TX}
C {lab_pin.sym} 500 2560 0 0 {name=l74_MT2A3 lab=VBN}
C {lab_pin.sym} 540 2590 0 0 {name=l75_MT2A3 lab=VSS}
C {lab_pin.sym} 540 2560 0 0 {name=l76_MT2A3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 2720 0 0 {name=MT2A4 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 2690 0 0 {name=l73_MT2A4 lab=TX}
C {lab_pin.sym} 500 2720 0 0 {name=l74_MT2A4 lab=VBN}
C {lab_pin.sym} 540 2750 0 0 {name=l75_MT2A4 lab=VSS}
C {lab_pin.sym} 540 2720 0 0 {name=l76_MT2A4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 2400 0 0 {name=MT2B2 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 2370 0 0 {name=l77_MT2B2 lab=TX}
C {lab_pin.sym} 760 2400 0 0 {name=l78_MT2B2 lab=VBN}
C {lab_pin.sym} 800 2430 0 0 {name=l79_MT2B2 lab=VSS}
C {lab_pin.sym} 800 2400 0 0 {name=l80_MT2B2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 2560 0 0 {name=MT2B3 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 2530 0 0 {name=l77_MT2B3 lab=TX}
C {lab_pin.sym} 760 2560 0 0 {name=l78_MT2B3 lab=VBN}
C {lab_pin.sym} 800 2590 0 0 {name=l79_MT2B3 lab=VSS}
C {lab_pin.sym} 800 2560 0 0 {name=l80_MT2B3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 2720 0 0 {name=MT2B4 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 2690 0 0 {name=l77_MT2B4 lab=TX}
C {lab_pin.sym} 760 2720 0 0 {name=l78_MT2B4 lab=VBN}
C {lab_pin.sym} 800 2750 0 0 {name=l79_MT2B4 lab=VSS}
C {lab_pin.sym} 800 2720 0 0 {name=l80_MT2B4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2400 0 0 {name=MT32 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 2370 0 0 {name=l97_MT32 lab=TA1}
C {lab_pin.sym} 1020 2400 0 0 {name=l98_MT32 lab=VBN}
C {lab_pin.sym} 1060 2430 0 0 {name=l99_MT32 lab=VSS}
C {lab_pin.sym} 1060 2400 0 0 {name=l100_MT32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2560 0 0 {name=MT33 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 2530 0 0 {name=l97_MT33 lab=TA1}
C {lab_pin.sym} 1020 2560 0 0 {name=l98_MT33 lab=VBN}
C {lab_pin.sym} 1060 2590 0 0 {name=l99_MT33 lab=VSS}
C {lab_pin.sym} 1060 2560 0 0 {name=l100_MT33 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2720 0 0 {name=MT34 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 2690 0 0 {name=l97_MT34 lab=TA1}
C {lab_pin.sym} 1020 2720 0 0 {name=l98_MT34 lab=VBN}
C {lab_pin.sym} 1060 2750 0 0 {name=l99_MT34 lab=VSS}
C {lab_pin.sym} 1060 2720 0 0 {name=l100_MT34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2400 0 0 {name=MT52 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 2370 0 0 {name=l101_MT52 lab=TA2}
C {lab_pin.sym} 1280 2400 0 0 {name=l102_MT52 lab=VBN}
C {lab_pin.sym} 1320 2430 0 0 {name=l103_MT52 lab=VSS}
C {lab_pin.sym} 1320 2400 0 0 {name=l104_MT52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2560 0 0 {name=MT53 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 2530 0 0 {name=l101_MT53 lab=TA2}
C {lab_pin.sym} 1280 2560 0 0 {name=l102_MT53 lab=VBN}
C {lab_pin.sym} 1320 2590 0 0 {name=l103_MT53 lab=VSS}
C {lab_pin.sym} 1320 2560 0 0 {name=l104_MT53 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2720 0 0 {name=MT54 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 2690 0 0 {name=l101_MT54 lab=TA2}
C {lab_pin.sym} 1280 2720 0 0 {name=l102_MT54 lab=VBN}
C {lab_pin.sym} 1320 2750 0 0 {name=l103_MT54 lab=VSS}
C {lab_pin.sym} 1320 2720 0 0 {name=l104_MT54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2400 0 0 {name=MT42 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 2370 0 0 {name=l105_MT42 lab=TB1}
C {lab_pin.sym} 1540 2400 0 0 {name=l106_MT42 lab=VBN}
C {lab_pin.sym} 1580 2430 0 0 {name=l107_MT42 lab=VSS}
C {lab_pin.sym} 1580 2400 0 0 {name=l108_MT42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2560 0 0 {name=MT43 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 2530 0 0 {name=l105_MT43 lab=TB1}
C {lab_pin.sym} 1540 2560 0 0 {name=l106_MT43 lab=VBN}
C {lab_pin.sym} 1580 2590 0 0 {name=l107_MT43 lab=VSS}
C {lab_pin.sym} 1580 2560 0 0 {name=l108_MT43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2720 0 0 {name=MT44 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 2690 0 0 {name=l105_MT44 lab=TB1}
C {lab_pin.sym} 1540 2720 0 0 {name=l106_MT44 lab=VBN}
C {lab_pin.sym} 1580 2750 0 0 {name=l107_MT44 lab=VSS}
C {lab_pin.sym} 1580 2720 0 0 {name=l108_MT44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2400 0 0 {name=MT62 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 2370 0 0 {name=l109_MT62 lab=TB2}
C {lab_pin.sym} 1800 2400 0 0 {name=l110_MT62 lab=VBN}
C {lab_pin.sym} 1840 2430 0 0 {name=l111_MT62 lab=VSS}
C {lab_pin.sym} 1840 2400 0 0 {name=l112_MT62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2560 0 0 {name=MT63 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 2530 0 0 {name=l109_MT63 lab=TB2}
C {lab_pin.sym} 1800 2560 0 0 {name=l110_MT63 lab=VBN}
C {lab_pin.sym} 1840 2590 0 0 {name=l111_MT63 lab=VSS}
C {lab_pin.sym} 1840 2560 0 0 {name=l112_MT63 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2720 0 0 {name=MT64 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 2690 0 0 {name=l109_MT64 lab=TB2}
C {lab_pin.sym} 1800 2720 0 0 {name=l110_MT64 lab=VBN}
C {lab_pin.sym} 1840 2750 0 0 {name=l111_MT64 lab=VSS}
C {lab_pin.sym} 1840 2720 0 0 {name=l112_MT64 lab=VSS}
