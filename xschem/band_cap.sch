v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=1.6 L=1.6 MF=1 spiceprefix=X}
T {1 x 6 fF; a unit moves the band by about 6 %} 50 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=N}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=BOT0}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum width: an open switch still hangs its junction on the node} 50 260 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 220 0 0 {name=l3 lab=ON0}
C {lab_pin.sym} 20 220 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=BOT0}
C {lab_pin.sym} 20 250 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {inverts the band bit so band 0 has every cap on} 50 480 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 440 0 0 {name=l7 lab=B0}
C {lab_pin.sym} 20 440 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 20 410 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 20 470 0 1 {name=l10 lab=ON0}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {static inverter, minimum size} 50 700 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 660 0 0 {name=l11 lab=B0}
C {lab_pin.sym} 20 660 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 20 630 0 1 {name=l13 lab=ON0}
C {lab_pin.sym} 20 690 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=1.6 L=1.6 MF=2 spiceprefix=X}
T {2 x 6 fF; a unit moves the band by about 6 %} 450 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 1 {name=l15 lab=N}
C {lab_pin.sym} 400 30 0 1 {name=l16 lab=BOT1}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
T {minimum width: an open switch still hangs its junction on the node} 450 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 220 0 0 {name=l17 lab=ON1}
C {lab_pin.sym} 420 220 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 420 190 0 1 {name=l19 lab=BOT1}
C {lab_pin.sym} 420 250 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 440 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {inverts the band bit so band 0 has every cap on} 450 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 440 0 0 {name=l21 lab=B1}
C {lab_pin.sym} 420 440 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 420 410 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 420 470 0 1 {name=l24 lab=ON1}
C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {static inverter, minimum size} 450 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 660 0 0 {name=l25 lab=B1}
C {lab_pin.sym} 420 660 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 420 630 0 1 {name=l27 lab=ON1}
C {lab_pin.sym} 420 690 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C3 model=cap_mim_m3_1 W=1.6 L=1.6 MF=4 spiceprefix=X}
T {4 x 6 fF; a unit moves the band by about 6 %} 850 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 1 {name=l29 lab=N}
C {lab_pin.sym} 800 30 0 1 {name=l30 lab=BOT2}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {minimum width: an open switch still hangs its junction on the node} 850 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 220 0 0 {name=l31 lab=ON2}
C {lab_pin.sym} 820 220 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 820 190 0 1 {name=l33 lab=BOT2}
C {lab_pin.sym} 820 250 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 440 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {inverts the band bit so band 0 has every cap on} 850 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 440 0 0 {name=l35 lab=B2}
C {lab_pin.sym} 820 440 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 820 410 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 820 470 0 1 {name=l38 lab=ON2}
C {sky130_fd_pr/nfet_01v8.sym} 800 660 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {static inverter, minimum size} 850 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 660 0 0 {name=l39 lab=B2}
C {lab_pin.sym} 820 660 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 820 630 0 1 {name=l41 lab=ON2}
C {lab_pin.sym} 820 690 0 1 {name=l42 lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p1 lab=N}
C {ipin.sym} -400 40 0 0 {name=p2 lab=B0}
C {ipin.sym} -400 80 0 0 {name=p3 lab=B1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=B2}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
