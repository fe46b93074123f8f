v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
T {gain_res: Rx = 2.0 kOhm between XP and XN, Rz = 20.0 kOhm between ZP and ZN.
One res_high_po unit, w 5.73 um, L 34 um: 2.0 kOhm with its heads at tt.
Rz is ten units in series; Rx is nine units, three strings of three in parallel,
because one unit alone gave Rz/Rx 0.62 % at 3 sigma over 20 samples (limit 0.3 %):
nine units cut Rx's share by three. All 19 units alike and interleaved in layout,
so gain = Rz/Rx = 10 tracks over corners and temperature.} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -380 -120 0 0 {name=p1 lab=XP}
C {iopin.sym} -380 -100 0 0 {name=p2 lab=XN}
C {iopin.sym} -380 -80 0 0 {name=p3 lab=ZP}
C {iopin.sym} -380 -60 0 0 {name=p4 lab=ZN}
C {iopin.sym} -380 -40 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -200 200 0 0 {name=RX00 L=34.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -200 170 0 0 {name=lx00a lab=XP}
C {lab_pin.sym} -200 230 0 0 {name=lx00b lab=x0a}
C {lab_pin.sym} -220 200 0 0 {name=lx00s lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -140 200 0 0 {name=RX01 L=34.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -140 170 0 0 {name=lx01a lab=x0a}
C {lab_pin.sym} -140 230 0 0 {name=lx01b lab=x0b}
C {lab_pin.sym} -160 200 0 0 {name=lx01s lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -80 200 0 0 {name=RX02 L=34.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -80 170 0 0 {name=lx02a lab=x0b}
C {lab_pin.sym} -80 230 0 0 {name=lx02b lab=XN}
C {lab_pin.sym} -100 200 0 0 {name=lx02s lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -200 300 0 0 {name=RX10 L=34.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -200 270 0 0 {name=lx10a lab=XP}
C {lab_pin.sym} -200 330 0 0 {name=lx10b lab=x1a}
C {lab_pin.sym} -220 300 0 0 {name=lx10s lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -140 300 0 0 {name=RX11 L=34.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -140 270 0 0 {name=lx11a lab=x1a}
C {lab_pin.sym} -140 330 0 0 {name=lx11b lab=x1b}
C {lab_pin.sym} -160 300 0 0 {name=lx11s lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -80 300 0 0 {name=RX12 L=34.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -80 270 0 0 {name=lx12a lab=x1b}
C {lab_pin.sym} -80 330 0 0 {name=lx12b lab=XN}
C {lab_pin.sym} -100 300 0 0 {name=lx12s lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -200 400 0 0 {name=RX20 L=34.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -200 370 0 0 {name=lx20a lab=XP}
C {lab_pin.sym} -200 430 0 0 {name=lx20b lab=x2a}
C {lab_pin.sym} -220 400 0 0 {name=lx20s lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -140 400 0 0 {name=RX21 L=34.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -140 370 0 0 {name=lx21a lab=x2a}
C {lab_pin.sym} -140 430 0 0 {name=lx21b lab=x2b}
C {lab_pin.sym} -160 400 0 0 {name=lx21s lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -80 400 0 0 {name=RX22 L=34.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -80 370 0 0 {name=lx22a lab=x2b}
C {lab_pin.sym} -80 430 0 0 {name=lx22b lab=XN}
C {lab_pin.sym} -100 400 0 0 {name=lx22s lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 100 0 0 0 {name=RZ1 L=34.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=lz0a lab=ZP}
C {lab_pin.sym} 100 30 0 0 {name=lz0b lab=z1}
C {lab_pin.sym} 80 0 0 0 {name=lz0s lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 180 0 0 0 {name=RZ2 L=34.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 180 -30 0 0 {name=lz1a lab=z1}
C {lab_pin.sym} 180 30 0 0 {name=lz1b lab=z2}
C {lab_pin.sym} 160 0 0 0 {name=lz1s lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 260 0 0 0 {name=RZ3 L=34.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 260 -30 0 0 {name=lz2a lab=z2}
C {lab_pin.sym} 260 30 0 0 {name=lz2b lab=z3}
C {lab_pin.sym} 240 0 0 0 {name=lz2s lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 340 0 0 0 {name=RZ4 L=34.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 340 -30 0 0 {name=lz3a lab=z3}
C {lab_pin.sym} 340 30 0 0 {name=lz3b lab=z4}
C {lab_pin.sym} 320 0 0 0 {name=lz3s lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 420 0 0 0 {name=RZ5 L=34.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -30 0 0 {name=lz4a lab=z4}
C {lab_pin.sym} 420 30 0 0 {name=lz4b lab=z5}
C {lab_pin.sym} 400 0 0 0 {name=lz4s lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 0 0 0 {name=RZ6 L=34.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=lz5a lab=z5}
C {lab_pin.sym} 500 30 0 0 {name=lz5b lab=z6}
C {lab_pin.sym} 480 0 0 0 {name=lz5s lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 580 0 0 0 {name=RZ7 L=34.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 580 -30 0 0 {name=lz6a lab=z6}
C {lab_pin.sym} 580 30 0 0 {name=lz6b lab=z7}
C {lab_pin.sym} 560 0 0 0 {name=lz6s lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 660 0 0 0 {name=RZ8 L=34.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 660 -30 0 0 {name=lz7a lab=z7}
C {lab_pin.sym} 660 30 0 0 {name=lz7b lab=z8}
C {lab_pin.sym} 640 0 0 0 {name=lz7s lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 740 0 0 0 {name=RZ9 L=34.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 740 -30 0 0 {name=lz8a lab=z8}
C {lab_pin.sym} 740 30 0 0 {name=lz8b lab=z9}
C {lab_pin.sym} 720 0 0 0 {name=lz8s lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 820 0 0 0 {name=RZ10 L=34.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 820 -30 0 0 {name=lz9a lab=z9}
C {lab_pin.sym} 820 30 0 0 {name=lz9b lab=ZN}
C {lab_pin.sym} 800 0 0 0 {name=lz9s lab=VSS}
