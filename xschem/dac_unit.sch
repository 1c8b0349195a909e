v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC unit source} -400 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {one 0.1 uA unit, same as the bias diode} 40 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IBN}
C {iopin.sym} -400 50 0 0 {name=p2 lab=X}
C {iopin.sym} -400 100 0 0 {name=p3 lab=VSS}
