v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2.52 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
T {main enable at the rail, so its width loads no ring node; twice the signal device for a small series drop} 50 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VR}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VR}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=NPA}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=2.52 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {main pull-up, 3x the nfet because a pfet at VR is near threshold} 450 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=A}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=VR}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=NPA}
C {lab_pin.sym} 420 30 0 1 {name=l8 lab=Y}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M3 L=0.15 W=1.68 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
T {main enable at the rail, twice the signal device} 850 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=EN}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=NNA}
C {lab_pin.sym} 820 30 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
T {main pull-down, lvt for drive at VR near 1 V} 1250 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=A}
C {lab_pin.sym} 1220 0 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=Y}
C {lab_pin.sym} 1220 30 0 1 {name=l16 lab=NNA}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M5 L=0.15 W=2.52 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
T {main enable, matches M1} 50 260 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 220 0 0 {name=l17 lab=ENB}
C {lab_pin.sym} 20 220 0 1 {name=l18 lab=VR}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=VR}
C {lab_pin.sym} 20 250 0 1 {name=l20 lab=NPB}
C {sky130_fd_pr/pfet_01v8.sym} 400 220 0 0 {name=M6 L=0.15 W=2.52 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {main pull-up, matches M2} 450 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 220 0 0 {name=l21 lab=AB}
C {lab_pin.sym} 420 220 0 1 {name=l22 lab=VR}
C {lab_pin.sym} 420 190 0 1 {name=l23 lab=NPB}
C {lab_pin.sym} 420 250 0 1 {name=l24 lab=YB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 220 0 0 {name=M7 L=0.15 W=1.68 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
T {main enable, matches M3} 850 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 220 0 0 {name=l25 lab=EN}
C {lab_pin.sym} 820 220 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 820 190 0 1 {name=l27 lab=NNB}
C {lab_pin.sym} 820 250 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 220 0 0 {name=M8 L=0.15 W=1.68 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
T {main pull-down, matches M4} 1250 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 220 0 0 {name=l29 lab=AB}
C {lab_pin.sym} 1220 220 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1220 190 0 1 {name=l31 lab=YB}
C {lab_pin.sym} 1220 250 0 1 {name=l32 lab=NNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M9 L=0.15 W=2.52 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
T {injection pull-up at the rail, twice the main signal device: in series with its enable it must still raise YB3 against the coupling pair as fast as Y3 falls} 50 480 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 440 0 0 {name=l33 lab=R}
C {lab_pin.sym} 20 440 0 1 {name=l34 lab=VR}
C {lab_pin.sym} 20 410 0 1 {name=l35 lab=VR}
C {lab_pin.sym} 20 470 0 1 {name=l36 lab=NPR}
C {sky130_fd_pr/pfet_01v8.sym} 400 440 0 0 {name=M10 L=0.15 W=2.52 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {injection enable at the output: off, it isolates the idle injection path from the ring node; 4 units, so the pull-up path drives like the main one} 450 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 440 0 0 {name=l37 lab=INJB}
C {lab_pin.sym} 420 440 0 1 {name=l38 lab=VR}
C {lab_pin.sym} 420 410 0 1 {name=l39 lab=NPR}
C {lab_pin.sym} 420 470 0 1 {name=l40 lab=Y}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 440 0 0 {name=M11 L=0.15 W=1.68 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
T {injection pull-down at the rail, as the main one} 850 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 440 0 0 {name=l41 lab=R}
C {lab_pin.sym} 820 440 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 820 410 0 1 {name=l43 lab=NNR}
C {lab_pin.sym} 820 470 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 440 0 0 {name=M12 L=0.15 W=1.68 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
T {injection enable at the output, as wide as the pull-down} 1250 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 440 0 0 {name=l45 lab=INJ}
C {lab_pin.sym} 1220 440 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1220 410 0 1 {name=l47 lab=Y}
C {lab_pin.sym} 1220 470 0 1 {name=l48 lab=NNR}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M13 L=0.15 W=2.52 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
T {injection pull-up, matches M9} 50 700 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 660 0 0 {name=l49 lab=RB}
C {lab_pin.sym} 20 660 0 1 {name=l50 lab=VR}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=VR}
C {lab_pin.sym} 20 690 0 1 {name=l52 lab=NPRB}
C {sky130_fd_pr/pfet_01v8.sym} 400 660 0 0 {name=M14 L=0.15 W=2.52 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {injection enable, matches M10} 450 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 660 0 0 {name=l53 lab=INJB}
C {lab_pin.sym} 420 660 0 1 {name=l54 lab=VR}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=NPRB}
C {lab_pin.sym} 420 690 0 1 {name=l56 lab=YB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 660 0 0 {name=M15 L=0.15 W=1.68 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
T {injection pull-down, matches M11} 850 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 660 0 0 {name=l57 lab=RB}
C {lab_pin.sym} 820 660 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 820 630 0 1 {name=l59 lab=NNRB}
C {lab_pin.sym} 820 690 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 660 0 0 {name=M16 L=0.15 W=1.68 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
T {injection enable, matches M12} 1250 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 660 0 0 {name=l61 lab=INJ}
C {lab_pin.sym} 1220 660 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1220 630 0 1 {name=l63 lab=YB}
C {lab_pin.sym} 1220 690 0 1 {name=l64 lab=NNRB}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M17 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {coupling, a quarter of the main drive; half of it let the ring latch in its common mode} 50 920 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 880 0 0 {name=l65 lab=YB}
C {lab_pin.sym} 20 880 0 1 {name=l66 lab=VR}
C {lab_pin.sym} 20 850 0 1 {name=l67 lab=VR}
C {lab_pin.sym} 20 910 0 1 {name=l68 lab=Y}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 880 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {coupling pull-down, a quarter of M4} 450 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 880 0 0 {name=l69 lab=YB}
C {lab_pin.sym} 420 880 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 420 850 0 1 {name=l71 lab=Y}
C {lab_pin.sym} 420 910 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 880 0 0 {name=M19 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {coupling pull-up, matches M17} 850 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 880 0 0 {name=l73 lab=Y}
C {lab_pin.sym} 820 880 0 1 {name=l74 lab=VR}
C {lab_pin.sym} 820 850 0 1 {name=l75 lab=VR}
C {lab_pin.sym} 820 910 0 1 {name=l76 lab=YB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 880 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {coupling pull-down, matches M18} 1250 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 880 0 0 {name=l77 lab=Y}
C {lab_pin.sym} 1220 880 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1220 850 0 1 {name=l79 lab=YB}
C {lab_pin.sym} 1220 910 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {start pull-down, minimum: holds Y low while VR ramps up in stage 0 alone} 50 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1200 0 0 {name=l901 lab=KICK}
C {lab_pin.sym} 20 1200 0 1 {name=l902 lab=VSS}
C {lab_pin.sym} 20 1170 0 1 {name=l903 lab=Y}
C {lab_pin.sym} 20 1230 0 1 {name=l904 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matches M21's junction on YB, never on} 450 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1200 0 0 {name=l905 lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l906 lab=VSS}
C {lab_pin.sym} 420 1170 0 1 {name=l907 lab=YB}
C {lab_pin.sym} 420 1230 0 1 {name=l908 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M23 L=0.15 W=2.52 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
T {cancels the main pfet enables' gate charge on VR: equal gate area, driven the other way (SELB in stage 3, held on elsewhere)} 850 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 1200 0 0 {name=l951 lab=ENC}
C {lab_pin.sym} 820 1200 0 1 {name=l952 lab=VR}
C {lab_pin.sym} 820 1170 0 1 {name=l953 lab=VR}
C {lab_pin.sym} 820 1230 0 1 {name=l954 lab=VR}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {ipin.sym} -400 40 0 0 {name=p2 lab=AB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=R}
C {ipin.sym} -400 120 0 0 {name=p4 lab=RB}
C {ipin.sym} -400 160 0 0 {name=p5 lab=EN}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ENB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=INJ}
C {ipin.sym} -400 280 0 0 {name=p8 lab=INJB}
C {ipin.sym} -400 330 0 0 {name=p13 lab=KICK}
C {ipin.sym} -400 335 0 0 {name=p14 lab=ENC}
C {opin.sym} -400 340 0 0 {name=p9 lab=Y}
C {opin.sym} -400 360 0 0 {name=p10 lab=YB}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VR}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VSS}
T {Ring stage: a clocked mux-inverter pair with its coupling} -400 -200 0 0 0.4 0.4 {}
