v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -800 100 0 0 {name=p2 lab=DF0}
C {ipin.sym} -800 200 0 0 {name=p3 lab=DF1}
C {ipin.sym} -800 300 0 0 {name=p4 lab=DF2}
C {ipin.sym} -800 400 0 0 {name=p5 lab=DF3}
C {ipin.sym} -800 500 0 0 {name=p6 lab=DF4}
C {ipin.sym} -800 600 0 0 {name=p7 lab=HALF}
C {iopin.sym} -800 700 0 0 {name=p8 lab=VRD}
C {opin.sym} -800 800 0 0 {name=p9 lab=OUT}
C {iopin.sym} -800 900 0 0 {name=p10 lab=VDD}
C {iopin.sym} -800 1000 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {load driver pull-up, non-critical edge} 40 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VRD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=N}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M2 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {load driver: its pull-down and the unit load set the fine step} 40 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=N}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit load: a minimum switch, seen by its gate and floating source} 440 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=N}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=DF0}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=C0}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
T {2 unit loads in parallel for bit 1} 840 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=N}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=DF1}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=C1}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {4 unit loads in parallel for bit 2} 1240 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=N}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=DF2}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=C2}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
T {8 unit loads in parallel for bit 3} 1640 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=N}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=DF3}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=C3}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
T {16 unit loads in parallel for bit 4} 2040 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l25 lab=N}
C {lab_pin.sym} 1980 0 0 0 {name=l26 lab=DF4}
C {lab_pin.sym} 2020 30 0 0 {name=l27 lab=C4}
C {lab_pin.sym} 2020 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=26 model=nfet_01v8 spiceprefix=X}
T {half coarse step: 26 unit loads, half a tap pair at ss_hot, where a unit is lightest against an inverter, and under the fine range at tt and ff_cold} 2440 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -30 0 0 {name=l29 lab=N}
C {lab_pin.sym} 2380 0 0 0 {name=l30 lab=HALF}
C {lab_pin.sym} 2420 30 0 0 {name=l31 lab=CH}
C {lab_pin.sym} 2420 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {squares up the loaded node} 2640 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 -30 0 0 {name=l33 lab=VRD}
C {lab_pin.sym} 2580 0 0 0 {name=l34 lab=N}
C {lab_pin.sym} 2620 30 0 0 {name=l35 lab=A}
C {lab_pin.sym} 2620 0 0 0 {name=l36 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 160 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {squares up the loaded node} 2640 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 130 0 0 {name=l37 lab=A}
C {lab_pin.sym} 2580 160 0 0 {name=l38 lab=N}
C {lab_pin.sym} 2620 190 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 2620 160 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=M11 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {wide: must beat the keeper from a 1 V gate} 3040 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 170 0 0 {name=l41 lab=X}
C {lab_pin.sym} 2980 200 0 0 {name=l42 lab=A}
C {lab_pin.sym} 3020 230 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 3020 200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=M12 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matches the other side} 3440 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 170 0 0 {name=l45 lab=XB}
C {lab_pin.sym} 3380 200 0 0 {name=l46 lab=N}
C {lab_pin.sym} 3420 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 3420 200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M13 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak long keeper so a VRD-level gate wins} 3040 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 -30 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l50 lab=XB}
C {lab_pin.sym} 3020 30 0 0 {name=l51 lab=X}
C {lab_pin.sym} 3020 0 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak long keeper, matches the other side} 3440 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 -30 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 3380 0 0 0 {name=l54 lab=X}
C {lab_pin.sym} 3420 30 0 0 {name=l55 lab=XB}
C {lab_pin.sym} 3420 0 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3800 0 0 0 {name=M15 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {output driver, pmos twice the nmos} 3840 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 3820 -30 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 3780 0 0 0 {name=l58 lab=X}
C {lab_pin.sym} 3820 30 0 0 {name=l59 lab=OUT}
C {lab_pin.sym} 3820 0 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3800 160 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {output driver for about 20 fF} 3840 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 3820 130 0 0 {name=l61 lab=OUT}
C {lab_pin.sym} 3780 160 0 0 {name=l62 lab=X}
C {lab_pin.sym} 3820 190 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 3820 160 0 0 {name=l64 lab=VSS}
