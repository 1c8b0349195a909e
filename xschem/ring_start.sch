v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak and long: with the strong M2 it trips near 0.6 V, well below any running VR} 50 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=VR}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=KICK}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.5 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds KICK low once VR passes about 0.6 V; the long pfet leaves a leakage-level current} 450 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=VR}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=KICK}
C {lab_pin.sym} 420 30 0 1 {name=l8 lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VR}
C {opin.sym} -400 40 0 0 {name=p2 lab=KICK}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
T {Ring start: KICK is high while VR is low} -400 -200 0 0 0.4 0.4 {}
