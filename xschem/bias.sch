v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: beta multiplier with start-up} -400 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=0.42 nf=1 mult=200 model=nfet_01v8 spiceprefix=X}
T {200 DAC LSB units at 20 uA so the DAC mirrors by count} 40 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=4 W=0.42 nf=1 mult=200 model=nfet_01v8 spiceprefix=X}
T {same unit as M1 at a quarter of its current density} 240 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=IBN}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=NR}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/res_generic_nd.sym} 200 200 0 0 {name=R1 W=0.5 L=52 model=res_generic_nd spiceprefix=X mult=1}
T {sets 5 uA from the 4:1 density step of M1 and M2; n+ diffusion, whose rising resistance with temperature flattens the current: with high-resistance poly the DAC gave two thirds of its 125 C current at -40 C} 240 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 170 0 0 {name=l9 lab=NR}
C {lab_pin.sym} 200 230 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M3 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {long pmos diode at 5 uA, low flicker} 40 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l13 lab=PB}
C {lab_pin.sym} 20 -270 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 20 -300 0 0 {name=l15 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M4 L=2 W=8 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {four M3 units give the 20 uA reference} 240 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -330 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l17 lab=PB}
C {lab_pin.sym} 220 -270 0 0 {name=l18 lab=IBN}
C {lab_pin.sym} 220 -300 0 0 {name=l19 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {enable inverter, minimum} 440 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -330 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l21 lab=EN}
C {lab_pin.sym} 420 -270 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 420 -300 0 0 {name=l23 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {enable inverter, minimum} 440 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l24 lab=ENB}
C {lab_pin.sym} 380 0 0 0 {name=l25 lab=EN}
C {lab_pin.sym} 420 30 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds IBN at ground when disabled} 640 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l28 lab=IBN}
C {lab_pin.sym} 580 0 0 0 {name=l29 lab=ENB}
C {lab_pin.sym} 620 30 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {holds PB at VDD when disabled} 640 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -330 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l33 lab=EN}
C {lab_pin.sym} 620 -270 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 620 -300 0 0 {name=l35 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M9 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak pull-up under 1 uA so M10 wins, longer L has no valid ss model at -40 C} 840 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -330 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l37 lab=ENB}
C {lab_pin.sym} 820 -270 0 0 {name=l38 lab=ST}
C {lab_pin.sym} 820 -300 0 0 {name=l39 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M10 L=4 W=0.42 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
T {20 mirror units sink 2 uA, well above M9, once biased} 840 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l40 lab=ST}
C {lab_pin.sym} 780 0 0 0 {name=l41 lab=IBN}
C {lab_pin.sym} 820 30 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {keeps ST low when disabled} 1040 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l44 lab=ST}
C {lab_pin.sym} 980 0 0 0 {name=l45 lab=ENB}
C {lab_pin.sym} 1020 30 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pulls PB to ground while ST is high, never to IBN because PB sits below IBN at ss -40 C} 1040 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -330 0 0 {name=l48 lab=PB}
C {lab_pin.sym} 980 -300 0 0 {name=l49 lab=ST}
C {lab_pin.sym} 1020 -270 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1020 -300 0 0 {name=l51 lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p1 lab=EN}
C {opin.sym} -400 50 0 0 {name=p2 lab=IBN}
C {iopin.sym} -400 100 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 150 0 0 {name=p4 lab=VSS}
