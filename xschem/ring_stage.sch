v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2.52 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {main pull-up, 3x the nfet because a pfet at VR is near threshold; L=0.3 would double |Vth|} 50 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VR}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VR}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=Y}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=M2 L=0.15 W=1.68 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
T {main pull-down, lvt for drive at VR near 1 V; minimum L since the mux leaves no speed for 2x L} 50 260 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 220 0 0 {name=l5 lab=A}
C {lab_pin.sym} 20 220 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 20 250 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=2.52 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {main pull-up, matches M1} 450 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=AB}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=VR}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=VR}
C {lab_pin.sym} 420 30 0 1 {name=l12 lab=YB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 220 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
T {main pull-down, matches M2} 450 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 220 0 0 {name=l13 lab=AB}
C {lab_pin.sym} 420 220 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 420 190 0 1 {name=l15 lab=YB}
C {lab_pin.sym} 420 250 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {coupling, a quarter of the main drive: holds the pair complementary without slowing its edges} 850 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=YB}
C {lab_pin.sym} 820 0 0 1 {name=l18 lab=VR}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=VR}
C {lab_pin.sym} 820 30 0 1 {name=l20 lab=Y}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 220 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {coupling pull-down, a quarter of M2} 850 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 220 0 0 {name=l21 lab=YB}
C {lab_pin.sym} 820 220 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 820 190 0 1 {name=l23 lab=Y}
C {lab_pin.sym} 820 250 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {coupling pull-up, matches M5} 1250 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=Y}
C {lab_pin.sym} 1220 0 0 1 {name=l26 lab=VR}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 lab=VR}
C {lab_pin.sym} 1220 30 0 1 {name=l28 lab=YB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 220 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {coupling pull-down, matches M6} 1250 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 220 0 0 {name=l29 lab=Y}
C {lab_pin.sym} 1220 220 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1220 190 0 1 {name=l31 lab=YB}
C {lab_pin.sym} 1220 250 0 1 {name=l32 lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {ipin.sym} -400 40 0 0 {name=p2 lab=AB}
C {opin.sym} -400 80 0 0 {name=p3 lab=Y}
C {opin.sym} -400 120 0 0 {name=p4 lab=YB}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VR}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
