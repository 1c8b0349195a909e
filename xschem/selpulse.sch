v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {NAND pull-up: opens the window on the REF rise} 50 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=REF}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M3 L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {REF on top of the stack, so the window opens fast} 50 260 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 220 0 0 {name=l5 lab=REF}
C {lab_pin.sym} 20 220 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=X}
C {lab_pin.sym} 20 250 0 1 {name=l8 lab=MID}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {NAND pull-up: the injected edge's copy closes the window; nearly off at RX = VRR} 450 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=RX}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l12 lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=M4 L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stacked pull-down, RX high until the injected edge has passed} 450 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 220 0 0 {name=l13 lab=RX}
C {lab_pin.sym} 420 220 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 420 190 0 1 {name=l15 lab=MID}
C {lab_pin.sym} 420 250 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M6 L=0.15 W=2.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pass gate stands in for one inverter delay; its pfet passes the closing edge} 850 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=X}
C {lab_pin.sym} 820 30 0 1 {name=l20 lab=XT}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=M5 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass gate nfet passes the opening edge, sized against M9} 850 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 220 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 820 220 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 820 190 0 1 {name=l23 lab=XT}
C {lab_pin.sym} 820 250 0 1 {name=l24 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7 L=0.15 W=3.0 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
T {SEL driver: mux gates, strobe replica and 20 fF of wire, 3 to 1 so SEL and SELB cross together} 1250 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=XT}
C {lab_pin.sym} 1220 0 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l28 lab=SEL}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=M8 L=0.15 W=1.0 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
T {SEL driver pull-down} 1250 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 220 0 0 {name=l29 lab=XT}
C {lab_pin.sym} 1220 220 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1220 190 0 1 {name=l31 lab=SEL}
C {lab_pin.sym} 1220 250 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M9 L=0.15 W=3.45 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {splitter, SELB path: its pfet matches the pass gate's nfet on the opening edge} 1650 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 0 0 0 {name=l33 lab=X}
C {lab_pin.sym} 1620 0 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1620 -30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1620 30 0 1 {name=l36 lab=XB}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=M10 L=0.15 W=0.95 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {splitter, SELB path: matches the pass gate's pfet on the closing edge} 1650 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 220 0 0 {name=l37 lab=X}
C {lab_pin.sym} 1620 220 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1620 190 0 1 {name=l39 lab=XB}
C {lab_pin.sym} 1620 250 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M11 L=0.15 W=3.0 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
T {SELB driver, matches M7} 2050 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 0 0 0 {name=l41 lab=XB}
C {lab_pin.sym} 2020 0 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 2020 -30 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 2020 30 0 1 {name=l44 lab=SELB}
C {sky130_fd_pr/nfet_01v8.sym} 2000 220 0 0 {name=M12 L=0.15 W=1.0 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
T {SELB driver, matches M8} 2050 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 220 0 0 {name=l45 lab=XB}
C {lab_pin.sym} 2020 220 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 2020 190 0 1 {name=l47 lab=SELB}
C {lab_pin.sym} 2020 250 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak keeper pulls the SEL and SELB crossings together} 2450 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 0 0 0 {name=l49 lab=SEL}
C {lab_pin.sym} 2420 0 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 2420 -30 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 2420 30 0 1 {name=l52 lab=SELB}
C {sky130_fd_pr/nfet_01v8.sym} 2400 220 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak keeper} 2450 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 220 0 0 {name=l53 lab=SEL}
C {lab_pin.sym} 2420 220 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 2420 190 0 1 {name=l55 lab=SELB}
C {lab_pin.sym} 2420 250 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak keeper} 2850 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2780 0 0 0 {name=l57 lab=SELB}
C {lab_pin.sym} 2820 0 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 2820 -30 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2820 30 0 1 {name=l60 lab=SEL}
C {sky130_fd_pr/nfet_01v8.sym} 2800 220 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak keeper} 2850 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2780 220 0 0 {name=l61 lab=SELB}
C {lab_pin.sym} 2820 220 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 2820 190 0 1 {name=l63 lab=SEL}
C {lab_pin.sym} 2820 250 0 1 {name=l64 lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p1 lab=REF}
C {ipin.sym} -400 40 0 0 {name=p2 lab=RX}
C {opin.sym} -400 80 0 0 {name=p3 lab=SEL}
C {opin.sym} -400 120 0 0 {name=p4 lab=SELB}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
