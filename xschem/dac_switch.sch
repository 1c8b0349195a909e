v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC MSB switch} -400 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {steers to IDAC, short for a small drop} 40 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=IDAC}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=D}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=X}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {dumps to DUMP at IDAC's level, so X holds still when steered} 240 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -330 0 0 {name=l9 lab=DUMP}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=DB}
C {lab_pin.sym} 220 -270 0 0 {name=l11 lab=X}
C {lab_pin.sym} 220 -300 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {complement inverter, minimum} 440 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -330 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=D}
C {lab_pin.sym} 420 -270 0 0 {name=l15 lab=DB}
C {lab_pin.sym} 420 -300 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {complement inverter, minimum} 440 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=DB}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=D}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p1 lab=X}
C {ipin.sym} -400 50 0 0 {name=p2 lab=D}
C {iopin.sym} -400 100 0 0 {name=p3 lab=IDAC}
C {iopin.sym} -400 150 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VSS}
C {iopin.sym} -400 250 0 0 {name=p6 lab=DUMP}
