v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {ring path; a width sweep put the optimum here, wider adds more load than it saves} 50 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=SEL}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VR}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=Y}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {ring path, lvt passes the low half of the swing} 50 260 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 220 0 0 {name=l5 lab=SELB}
C {lab_pin.sym} 20 220 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 20 250 0 1 {name=l8 lab=A}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=2.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matches M1} 450 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=SEL}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=VR}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=AB}
C {lab_pin.sym} 420 30 0 1 {name=l12 lab=YB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 220 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {matches M2} 450 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 220 0 0 {name=l13 lab=SELB}
C {lab_pin.sym} 420 220 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 420 190 0 1 {name=l15 lab=YB}
C {lab_pin.sym} 420 250 0 1 {name=l16 lab=AB}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5 L=0.15 W=2.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {injection path, same as the ring path} 850 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=SELB}
C {lab_pin.sym} 820 0 0 1 {name=l18 lab=VR}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=R}
C {lab_pin.sym} 820 30 0 1 {name=l20 lab=Y}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 220 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {injection path, same as M2} 850 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 220 0 0 {name=l21 lab=SEL}
C {lab_pin.sym} 820 220 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 820 190 0 1 {name=l23 lab=Y}
C {lab_pin.sym} 820 250 0 1 {name=l24 lab=R}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7 L=0.15 W=2.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matches M5} 1250 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=SELB}
C {lab_pin.sym} 1220 0 0 1 {name=l26 lab=VR}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 lab=RB}
C {lab_pin.sym} 1220 30 0 1 {name=l28 lab=YB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 220 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {matches M6} 1250 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 220 0 0 {name=l29 lab=SEL}
C {lab_pin.sym} 1220 220 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1220 190 0 1 {name=l31 lab=YB}
C {lab_pin.sym} 1220 250 0 1 {name=l32 lab=RB}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M9 L=0.15 W=2.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {during SEL, A still charges a copy of Y's load, so the ring takes its usual charge from VR} 1650 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 0 0 0 {name=l33 lab=SELB}
C {lab_pin.sym} 1620 0 0 1 {name=l34 lab=VR}
C {lab_pin.sym} 1620 -30 0 1 {name=l35 lab=A}
C {lab_pin.sym} 1620 30 0 1 {name=l36 lab=DA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 220 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {dummy path, matches M2} 1650 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 220 0 0 {name=l37 lab=SEL}
C {lab_pin.sym} 1620 220 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1620 190 0 1 {name=l39 lab=DA}
C {lab_pin.sym} 1620 250 0 1 {name=l40 lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 2000 220 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {clears the dummy while SEL is low, so it never dumps charge on A} 2050 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 220 0 0 {name=l41 lab=SELB}
C {lab_pin.sym} 2020 220 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 2020 190 0 1 {name=l43 lab=DA}
C {lab_pin.sym} 2020 250 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M12 L=0.15 W=2.52 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {dummy load: a ring stage's pull-up gate} 2450 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 0 0 0 {name=l45 lab=DA}
C {lab_pin.sym} 2420 0 0 1 {name=l46 lab=VR}
C {lab_pin.sym} 2420 -30 0 1 {name=l47 lab=VR}
C {lab_pin.sym} 2420 30 0 1 {name=l48 lab=VR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 220 0 0 {name=M13 L=0.15 W=1.68 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
T {dummy load: a ring stage's pull-down gate} 2450 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 220 0 0 {name=l49 lab=DA}
C {lab_pin.sym} 2420 220 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 2420 190 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2420 250 0 1 {name=l52 lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {ipin.sym} -400 40 0 0 {name=p2 lab=AB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=R}
C {ipin.sym} -400 120 0 0 {name=p4 lab=RB}
C {ipin.sym} -400 160 0 0 {name=p5 lab=SEL}
C {ipin.sym} -400 200 0 0 {name=p6 lab=SELB}
C {opin.sym} -400 240 0 0 {name=p7 lab=Y}
C {opin.sym} -400 280 0 0 {name=p8 lab=YB}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VR}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
