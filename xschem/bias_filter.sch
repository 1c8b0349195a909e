v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias filter of the DAC's gate line} -400 -500 0 0 0.4 0.4 {}
C {ipin.sym} -800 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -800 100 0 0 {name=p2 lab=INJ}
C {opin.sym} -800 200 0 0 {name=p3 lab=OUT}
C {iopin.sym} -800 300 0 0 {name=p4 lab=VDD}
C {iopin.sym} -800 400 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=R1 L=136 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {about 1 Mohm against the units' 17 pF of gate: a corner near 10 kHz keeps the beta multiplier's noise out of the tuning current} 40 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {bypass: shorts the filter until injection is on, so start-up, restarts and searches see the bias at once; wide enough to charge the units' gates within the bias's own start, and no wider, for the least charge when it opens} 440 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l4 lab=OUT}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=INJB}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 420 0 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {bypass drive, minimum} 840 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=INJ}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=INJB}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {bypass drive, minimum} 840 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 170 0 0 {name=l12 lab=INJB}
C {lab_pin.sym} 780 200 0 0 {name=l13 lab=INJ}
C {lab_pin.sym} 820 230 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {dummy: half the bypass with source and drain on OUT, switched the other way, so it takes up the bypass's channel charge when the bypass opens (about 1.7 LSB of tuning current at tt without it)} 440 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 0 {name=l16 lab=OUT}
C {lab_pin.sym} 380 200 0 0 {name=l17 lab=INJ}
C {lab_pin.sym} 420 230 0 0 {name=l18 lab=OUT}
C {lab_pin.sym} 420 200 0 0 {name=l19 lab=VSS}
