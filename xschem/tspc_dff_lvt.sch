v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC flip-flop, rising edge, lvt nmos for the count bits} -600 -200 0 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=D}
C {ipin.sym} -600 40 0 0 {name=p2 lab=CK}
C {opin.sym} -400 80 0 0 {name=p3 lab=Q}
C {opin.sym} -400 120 0 0 {name=p4 lab=QB}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {input stage} 0 -120 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {series pair, sized to charge X in half a cycle} 40 10 0 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=D}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=A1}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {same as its series partner} 40 210 0 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=CK}
C {lab_pin.sym} 20 200 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=A1}
C {lab_pin.sym} 20 230 0 0 {name=l8 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {single nmos, lvt minimum width} 40 410 0 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=D}
C {lab_pin.sym} 20 400 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 20 370 0 0 {name=l11 lab=X}
C {lab_pin.sym} 20 430 0 0 {name=l12 lab=VSS}
T {precharge stage} 500 -120 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {precharge only, twice the minimum nmos} 540 10 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 0 0 0 {name=l13 lab=CK}
C {lab_pin.sym} 520 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 520 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 520 30 0 0 {name=l16 lab=Y}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {wide stack discharges Y before stage three settles} 540 210 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 200 0 0 {name=l17 lab=X}
C {lab_pin.sym} 520 200 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 520 170 0 0 {name=l19 lab=Y}
C {lab_pin.sym} 520 230 0 0 {name=l20 lab=A2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 400 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {same as its series partner} 540 410 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 400 0 0 {name=l21 lab=CK}
C {lab_pin.sym} 520 400 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 520 370 0 0 {name=l23 lab=A2}
C {lab_pin.sym} 520 430 0 0 {name=l24 lab=VSS}
T {output stage} 1000 -120 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M7 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {restores QB after the precharge glitch} 1040 10 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 0 0 0 {name=l25 lab=Y}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1020 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1020 30 0 0 {name=l28 lab=QB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=M8 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {series pair, lighter than stage two to limit the glitch} 1040 210 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 200 0 0 {name=l29 lab=CK}
C {lab_pin.sym} 1020 200 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1020 170 0 0 {name=l31 lab=QB}
C {lab_pin.sym} 1020 230 0 0 {name=l32 lab=A3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 400 0 0 {name=M9 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {same as its series partner} 1040 410 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 400 0 0 {name=l33 lab=Y}
C {lab_pin.sym} 1020 400 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1020 370 0 0 {name=l35 lab=A3}
C {lab_pin.sym} 1020 430 0 0 {name=l36 lab=VSS}
T {output inverter} 1500 -120 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M10 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives up to five logic gates} 1540 10 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 0 0 0 {name=l37 lab=QB}
C {lab_pin.sym} 1520 0 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1520 -30 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1520 30 0 0 {name=l40 lab=Q}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=M11 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {half the pmos for equal edges} 1540 210 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 200 0 0 {name=l41 lab=QB}
C {lab_pin.sym} 1520 200 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1520 170 0 0 {name=l43 lab=Q}
C {lab_pin.sym} 1520 230 0 0 {name=l44 lab=VSS}
