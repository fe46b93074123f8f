v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
T {fdccii_follower: the FDCCII voltage follower of shoal-trim. Vx follows Vy differentially (Y pair M1/M2 and X pair M3/M4
cross-coupled on GXP/GXN) and in common mode (CMFF pairs MC1..MC4 compare CM(X) with CM(Y) and set the
shared PMOS loads gate PL). GXP/GXN drive the class-A X stages and are the gates the z_mirror copies.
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
C {lab_pin.sym} 20 130 0 0 {name=l25 lab=GXP}
C {lab_pin.sym} -20 160 0 0 {name=l26 lab=YP}
C {lab_pin.sym} 20 190 0 0 {name=l27 lab=TY}
C {lab_pin.sym} 20 160 0 0 {name=l28 lab=VSS}
T {M1: Y pair. lvt pair at 5 uA a side, weak inversion for gm/I; large W*L for offset and flicker noise} 40 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 160 0 0 {name=M2 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 130 0 0 {name=l29 lab=GXN}
C {lab_pin.sym} 240 160 0 0 {name=l30 lab=YN}
C {lab_pin.sym} 280 190 0 0 {name=l31 lab=TY}
C {lab_pin.sym} 280 160 0 0 {name=l32 lab=VSS}
T {M2: Y pair, matched to M1} 300 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 160 0 0 {name=M3 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 130 0 0 {name=l33 lab=GXN}
C {lab_pin.sym} 500 160 0 0 {name=l34 lab=XP}
C {lab_pin.sym} 540 190 0 0 {name=l35 lab=TX}
C {lab_pin.sym} 540 160 0 0 {name=l36 lab=VSS}
T {M3: X pair, as M1: Vx > Vy pulls GXN down, the negative feedback} 560 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 160 0 0 {name=M4 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 130 0 0 {name=l37 lab=GXP}
C {lab_pin.sym} 760 160 0 0 {name=l38 lab=XN}
C {lab_pin.sym} 800 190 0 0 {name=l39 lab=TX}
C {lab_pin.sym} 800 160 0 0 {name=l40 lab=VSS}
T {M4: X pair, matched to M3} 820 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 160 0 0 {name=MT1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 130 0 0 {name=l41 lab=TY}
C {lab_pin.sym} 1020 160 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 1060 190 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1060 160 0 0 {name=l44 lab=VSS}
T {MT1: Y tail 10 uA: the VBN reference size} 1080 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 160 0 0 {name=MT2 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 130 0 0 {name=l45 lab=TX}
C {lab_pin.sym} 1280 160 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 1320 190 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1320 160 0 0 {name=l48 lab=VSS}
T {MT2: X tail 10 uA, as MT1} 1340 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MC1 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 0 {name=l49 lab=PL}
C {lab_pin.sym} -20 320 0 0 {name=l50 lab=XP}
C {lab_pin.sym} 20 350 0 0 {name=l51 lab=TA}
C {lab_pin.sym} 20 320 0 0 {name=l52 lab=VSS}
T {MC1: CMFF pair, 5 uA a side, as the main pairs so the CM loop has the DM loop gm: X side into the loads diode} 40 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 320 0 0 {name=MC2 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 290 0 0 {name=l53 lab=PY}
C {lab_pin.sym} 240 320 0 0 {name=l54 lab=YP}
C {lab_pin.sym} 280 350 0 0 {name=l55 lab=TA}
C {lab_pin.sym} 280 320 0 0 {name=l56 lab=VSS}
T {MC2: Y side into the dummy diode MD2} 300 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 320 0 0 {name=MC3 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 290 0 0 {name=l57 lab=PL}
C {lab_pin.sym} 500 320 0 0 {name=l58 lab=XN}
C {lab_pin.sym} 540 350 0 0 {name=l59 lab=TB}
C {lab_pin.sym} 540 320 0 0 {name=l60 lab=VSS}
T {MC3: as MC1 for XN} 560 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 320 0 0 {name=MC4 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 290 0 0 {name=l61 lab=PY}
C {lab_pin.sym} 760 320 0 0 {name=l62 lab=YN}
C {lab_pin.sym} 800 350 0 0 {name=l63 lab=TB}
C {lab_pin.sym} 800 320 0 0 {name=l64 lab=VSS}
T {MC4: as MC2 for YN} 820 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 320 0 0 {name=MT3 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 290 0 0 {name=l65 lab=TA}
C {lab_pin.sym} 1020 320 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 1060 350 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1060 320 0 0 {name=l68 lab=VSS}
T {MT3: CMFF tail 10 uA} 1080 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 320 0 0 {name=MT4 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 290 0 0 {name=l69 lab=TB}
C {lab_pin.sym} 1280 320 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} 1320 350 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1320 320 0 0 {name=l72 lab=VSS}
T {MT4: CMFF tail 10 uA} 1340 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=MD1 L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 510 0 0 {name=l73 lab=PL}
C {lab_pin.sym} -20 480 0 0 {name=l74 lab=PL}
C {lab_pin.sym} 20 450 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 20 480 0 0 {name=l76 lab=VDD}
T {MD1: loads diode: carries MC1+MC3 = 10 uA. lvt PMOS (std |Vt| near 1 V leaves no headroom at 1.62 V), L=2 for output resistance; 10 uA} 40 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 480 0 0 {name=MD2 L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 510 0 0 {name=l77 lab=PY}
C {lab_pin.sym} 240 480 0 0 {name=l78 lab=PY}
C {lab_pin.sym} 280 450 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 280 480 0 0 {name=l80 lab=VDD}
T {MD2: dummy diode: the Y-side drains see the X-side Vds} 300 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 480 0 0 {name=ML1 L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 510 0 0 {name=l81 lab=GXP}
C {lab_pin.sym} 500 480 0 0 {name=l82 lab=PL}
C {lab_pin.sym} 540 450 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 540 480 0 0 {name=l84 lab=VDD}
T {ML1: GXP load 10 uA = M1+M4 at balance, 1:1 with MD1} 560 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 480 0 0 {name=ML2 L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 510 0 0 {name=l85 lab=GXN}
C {lab_pin.sym} 760 480 0 0 {name=l86 lab=PL}
C {lab_pin.sym} 800 450 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 800 480 0 0 {name=l88 lab=VDD}
T {ML2: GXN load, as ML1} 820 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 480 0 0 {name=MPU1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 510 0 0 {name=l89 lab=GXP}
C {lab_pin.sym} 1020 480 0 0 {name=l90 lab=EN}
C {lab_pin.sym} 1060 450 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1060 480 0 0 {name=l92 lab=VDD}
T {MPU1: EN low: GXP to VDD, X and Z PMOS off; minimum size, off when EN high} 1080 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 480 0 0 {name=MPU2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 510 0 0 {name=l93 lab=GXN}
C {lab_pin.sym} 1280 480 0 0 {name=l94 lab=EN}
C {lab_pin.sym} 1320 450 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1320 480 0 0 {name=l96 lab=VDD}
T {MPU2: as MPU1 for GXN} 1340 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=MXP L=1 W=40 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 670 0 0 {name=l97 lab=SXP}
C {lab_pin.sym} -20 640 0 0 {name=l98 lab=GXP}
C {lab_pin.sym} 20 610 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 20 640 0 0 {name=l100 lab=VDD}
T {MXP: X-stage PMOS, lvt for headroom, 40 uA + DAC 0..18.3 uA + signal; wide for gm (rx) at the least branch current; z_mirror copies it} 40 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 640 0 0 {name=MXPC L=0.5 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 670 0 0 {name=l101 lab=XP}
C {lab_pin.sym} 240 640 0 0 {name=l102 lab=VBPC}
C {lab_pin.sym} 280 610 0 0 {name=l103 lab=SXP}
C {lab_pin.sym} 280 640 0 0 {name=l104 lab=VDD}
T {MXPC: std-Vt cascode at VBPC (VBPC is near VSS at ss): its Vsg keeps both it and the main device saturated with X at 0.8-1.0 V} 300 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 640 0 0 {name=MSP1 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 610 0 0 {name=l105 lab=NXP}
C {lab_pin.sym} 500 640 0 0 {name=l106 lab=VBN}
C {lab_pin.sym} 540 670 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 540 640 0 0 {name=l108 lab=VSS}
T {MSP1: 40 uA sink, 0.4 um per uA at VBN in two W=8 instances} 560 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 640 0 0 {name=MSP2 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 610 0 0 {name=l109 lab=NXP}
C {lab_pin.sym} 760 640 0 0 {name=l110 lab=VBN}
C {lab_pin.sym} 800 670 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 800 640 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 640 0 0 {name=MSPC L=0.5 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 610 0 0 {name=l113 lab=XP}
C {lab_pin.sym} 1020 640 0 0 {name=l114 lab=VBNC}
C {lab_pin.sym} 1060 670 0 0 {name=l115 lab=NXP}
C {lab_pin.sym} 1060 640 0 0 {name=l116 lab=VSS}
T {MSPC: cascode at VBNC, W/L so the sinks keep about 0.2 V of Vds} 1080 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MXN L=1 W=40 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 830 0 0 {name=l117 lab=SXN}
C {lab_pin.sym} -20 800 0 0 {name=l118 lab=GXN}
C {lab_pin.sym} 20 770 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l120 lab=VDD}
T {MXN: as MXP} 40 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=MXNC L=0.5 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 830 0 0 {name=l121 lab=XN}
C {lab_pin.sym} 240 800 0 0 {name=l122 lab=VBPC}
C {lab_pin.sym} 280 770 0 0 {name=l123 lab=SXN}
C {lab_pin.sym} 280 800 0 0 {name=l124 lab=VDD}
T {MXNC: as MXPC} 300 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MSN1 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 770 0 0 {name=l125 lab=NXN}
C {lab_pin.sym} 500 800 0 0 {name=l126 lab=VBN}
C {lab_pin.sym} 540 830 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 540 800 0 0 {name=l128 lab=VSS}
T {MSN1: as MSP1} 560 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=MSN2 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 770 0 0 {name=l129 lab=NXN}
C {lab_pin.sym} 760 800 0 0 {name=l130 lab=VBN}
C {lab_pin.sym} 800 830 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 800 800 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MSNC L=0.5 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 770 0 0 {name=l133 lab=XN}
C {lab_pin.sym} 1020 800 0 0 {name=l134 lab=VBNC}
C {lab_pin.sym} 1060 830 0 0 {name=l135 lab=NXN}
C {lab_pin.sym} 1060 800 0 0 {name=l136 lab=VSS}
T {MSNC: as MSPC} 1080 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 960 0 0 {name=CC1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l137 lab=GXP}
C {lab_pin.sym} 0 990 0 0 {name=l138 lab=RCP}
T {CC1: Miller capacitor GX->X: sets the DM and CM loops unity gain; MIM 14x14 um} 40 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 260 960 0 0 {name=RC1 L=6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 260 930 0 0 {name=l139 lab=RCP}
C {lab_pin.sym} 260 990 0 0 {name=l140 lab=XP}
C {lab_pin.sym} 240 960 0 0 {name=l141 lab=VSS}
T {RC1: nulling resistor, about 1/gm of the X stage: moves the Miller zero into the left half plane} 300 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 960 0 0 {name=CC2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 930 0 0 {name=l142 lab=GXN}
C {lab_pin.sym} 520 990 0 0 {name=l143 lab=RCN}
T {CC2: as CC1} 560 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 780 960 0 0 {name=RC2 L=6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 780 930 0 0 {name=l144 lab=RCN}
C {lab_pin.sym} 780 990 0 0 {name=l145 lab=XN}
C {lab_pin.sym} 760 960 0 0 {name=l146 lab=VSS}
T {RC2: as RC1} 820 1000 0 0 0.15 0.15 {}
C {capa.sym} 0 1120 0 0 {name=CWGXP m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1090 0 0 {name=l147 lab=GXP}
C {lab_pin.sym} 0 1150 0 0 {name=l148 lab=VSS}
T {CWGXP: wire load, leaves when drawn (route to the z_mirror)} 40 1160 0 0 0.15 0.15 {}
C {capa.sym} 260 1120 0 0 {name=CWGXN m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 1090 0 0 {name=l149 lab=GXN}
C {lab_pin.sym} 260 1150 0 0 {name=l150 lab=VSS}
T {CWGXN: wire load, leaves when drawn (route to the z_mirror)} 300 1160 0 0 0.15 0.15 {}
C {capa.sym} 520 1120 0 0 {name=CWPL m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 1090 0 0 {name=l151 lab=PL}
C {lab_pin.sym} 520 1150 0 0 {name=l152 lab=VSS}
T {CWPL: wire load, leaves when drawn} 560 1160 0 0 0.15 0.15 {}
C {capa.sym} 780 1120 0 0 {name=CWYP m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 1090 0 0 {name=l153 lab=YP}
C {lab_pin.sym} 780 1150 0 0 {name=l154 lab=VSS}
T {CWYP: wire load, leaves when drawn} 820 1160 0 0 0.15 0.15 {}
C {capa.sym} 1040 1120 0 0 {name=CWYN m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 1090 0 0 {name=l155 lab=YN}
C {lab_pin.sym} 1040 1150 0 0 {name=l156 lab=VSS}
T {CWYN: wire load, leaves when drawn} 1080 1160 0 0 0.15 0.15 {}
