v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -800 100 0 0 {name=p2 lab=DC1}
C {ipin.sym} -800 200 0 0 {name=p3 lab=DC2}
C {ipin.sym} -800 300 0 0 {name=p4 lab=DC3}
C {ipin.sym} -800 400 0 0 {name=p5 lab=DC4}
C {iopin.sym} -800 600 0 0 {name=p7 lab=VRD}
C {opin.sym} -800 700 0 0 {name=p8 lab=OUT}
C {iopin.sym} -800 800 0 0 {name=p9 lab=VDD}
C {iopin.sym} -800 900 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M1 L=0.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {long set pull-down slows the overdriven entry edge to the slope of a tap} 40 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 130 0 0 {name=l1 lab=T0}
C {lab_pin.sym} -20 160 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 190 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {latch pull-down, minimum} 240 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 130 0 0 {name=l5 lab=T0}
C {lab_pin.sym} 180 160 0 0 {name=l6 lab=Q}
C {lab_pin.sym} 220 190 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 160 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M3 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nor pmos stack, twice the unit for the series pair} 40 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=VRD}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=T0S}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=VRD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nor pmos stack, twice the unit for the series pair} 40 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=T0S}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=T0}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {clear pull-down, minimum, from H1: the pulse ends three inverters in, so the line is idle before the codes change} 440 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 130 0 0 {name=l17 lab=Q}
C {lab_pin.sym} 380 160 0 0 {name=l18 lab=H1}
C {lab_pin.sym} 420 190 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 160 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {latch pull-down, minimum} 640 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 130 0 0 {name=l21 lab=Q}
C {lab_pin.sym} 580 160 0 0 {name=l22 lab=T0}
C {lab_pin.sym} 620 190 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 160 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nor pmos stack, minimum width: with M5 the only load on H1, whose extra delay lengthens the T1 to T2 pair} 440 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -130 0 0 {name=l25 lab=VRD}
C {lab_pin.sym} 380 -100 0 0 {name=l26 lab=H1}
C {lab_pin.sym} 420 -70 0 0 {name=l27 lab=QS}
C {lab_pin.sym} 420 -100 0 0 {name=l28 lab=VRD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nor pmos stack, minimum pair} 440 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l29 lab=QS}
C {lab_pin.sym} 380 0 0 0 {name=l30 lab=T0}
C {lab_pin.sym} 420 30 0 0 {name=l31 lab=Q}
C {lab_pin.sym} 420 0 0 0 {name=l32 lab=VRD}
C {sky130_fd_pr/pfet_01v8.sym} -400 800 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {static select complement, minimum} -360 810 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 770 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -420 800 0 0 {name=l34 lab=DC1}
C {lab_pin.sym} -380 830 0 0 {name=l35 lab=DC1B}
C {lab_pin.sym} -380 800 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 960 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {static select complement, minimum} -360 970 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 930 0 0 {name=l37 lab=DC1B}
C {lab_pin.sym} -420 960 0 0 {name=l38 lab=DC1}
C {lab_pin.sym} -380 990 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} -380 960 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 1200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {static select complement, minimum} -360 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 1170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -420 1200 0 0 {name=l42 lab=DC2}
C {lab_pin.sym} -380 1230 0 0 {name=l43 lab=DC2B}
C {lab_pin.sym} -380 1200 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 1360 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {static select complement, minimum} -360 1370 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 1330 0 0 {name=l45 lab=DC2B}
C {lab_pin.sym} -420 1360 0 0 {name=l46 lab=DC2}
C {lab_pin.sym} -380 1390 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} -380 1360 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 1600 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {static select complement, minimum} -360 1610 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 1570 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -420 1600 0 0 {name=l50 lab=DC3}
C {lab_pin.sym} -380 1630 0 0 {name=l51 lab=DC3B}
C {lab_pin.sym} -380 1600 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 1760 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {static select complement, minimum} -360 1770 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 1730 0 0 {name=l53 lab=DC3B}
C {lab_pin.sym} -420 1760 0 0 {name=l54 lab=DC3}
C {lab_pin.sym} -380 1790 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} -380 1760 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 2000 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {static select complement, minimum} -360 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 1970 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} -420 2000 0 0 {name=l58 lab=DC4}
C {lab_pin.sym} -380 2030 0 0 {name=l59 lab=DC4B}
C {lab_pin.sym} -380 2000 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 2160 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {static select complement, minimum} -360 2170 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 2130 0 0 {name=l61 lab=DC4B}
C {lab_pin.sym} -420 2160 0 0 {name=l62 lab=DC4}
C {lab_pin.sym} -380 2190 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} -380 2160 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 40 2610 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2570 0 0 {name=l65 lab=VRD}
C {lab_pin.sym} -20 2600 0 0 {name=l66 lab=T0}
C {lab_pin.sym} 20 2630 0 0 {name=l67 lab=H0}
C {lab_pin.sym} 20 2600 0 0 {name=l68 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2760 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 40 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2730 0 0 {name=l69 lab=H0}
C {lab_pin.sym} -20 2760 0 0 {name=l70 lab=T0}
C {lab_pin.sym} 20 2790 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 20 2760 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 2600 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 240 2610 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 2570 0 0 {name=l73 lab=VRD}
C {lab_pin.sym} 180 2600 0 0 {name=l74 lab=H0}
C {lab_pin.sym} 220 2630 0 0 {name=l75 lab=T1}
C {lab_pin.sym} 220 2600 0 0 {name=l76 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 200 2760 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 240 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 2730 0 0 {name=l77 lab=T1}
C {lab_pin.sym} 180 2760 0 0 {name=l78 lab=H0}
C {lab_pin.sym} 220 2790 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 220 2760 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 2600 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 440 2610 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2570 0 0 {name=l81 lab=VRD}
C {lab_pin.sym} 380 2600 0 0 {name=l82 lab=T1}
C {lab_pin.sym} 420 2630 0 0 {name=l83 lab=H1}
C {lab_pin.sym} 420 2600 0 0 {name=l84 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2760 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 440 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2730 0 0 {name=l85 lab=H1}
C {lab_pin.sym} 380 2760 0 0 {name=l86 lab=T1}
C {lab_pin.sym} 420 2790 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 420 2760 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 2600 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 640 2610 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2570 0 0 {name=l89 lab=VRD}
C {lab_pin.sym} 580 2600 0 0 {name=l90 lab=H1}
C {lab_pin.sym} 620 2630 0 0 {name=l91 lab=T2}
C {lab_pin.sym} 620 2600 0 0 {name=l92 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 600 2760 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 640 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2730 0 0 {name=l93 lab=T2}
C {lab_pin.sym} 580 2760 0 0 {name=l94 lab=H1}
C {lab_pin.sym} 620 2790 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 620 2760 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 2600 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 840 2610 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2570 0 0 {name=l97 lab=VRD}
C {lab_pin.sym} 780 2600 0 0 {name=l98 lab=T2}
C {lab_pin.sym} 820 2630 0 0 {name=l99 lab=H2}
C {lab_pin.sym} 820 2600 0 0 {name=l100 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 800 2760 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 840 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2730 0 0 {name=l101 lab=H2}
C {lab_pin.sym} 780 2760 0 0 {name=l102 lab=T2}
C {lab_pin.sym} 820 2790 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 820 2760 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2600 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 1040 2610 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 2570 0 0 {name=l105 lab=VRD}
C {lab_pin.sym} 980 2600 0 0 {name=l106 lab=H2}
C {lab_pin.sym} 1020 2630 0 0 {name=l107 lab=T3}
C {lab_pin.sym} 1020 2600 0 0 {name=l108 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2760 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 1040 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 2730 0 0 {name=l109 lab=T3}
C {lab_pin.sym} 980 2760 0 0 {name=l110 lab=H2}
C {lab_pin.sym} 1020 2790 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1020 2760 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2600 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 1240 2610 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2570 0 0 {name=l113 lab=VRD}
C {lab_pin.sym} 1180 2600 0 0 {name=l114 lab=T3}
C {lab_pin.sym} 1220 2630 0 0 {name=l115 lab=H3}
C {lab_pin.sym} 1220 2600 0 0 {name=l116 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2760 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 1240 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2730 0 0 {name=l117 lab=H3}
C {lab_pin.sym} 1180 2760 0 0 {name=l118 lab=T3}
C {lab_pin.sym} 1220 2790 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1220 2760 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2600 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 1440 2610 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 2570 0 0 {name=l121 lab=VRD}
C {lab_pin.sym} 1380 2600 0 0 {name=l122 lab=H3}
C {lab_pin.sym} 1420 2630 0 0 {name=l123 lab=T4}
C {lab_pin.sym} 1420 2600 0 0 {name=l124 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2760 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 1440 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 2730 0 0 {name=l125 lab=T4}
C {lab_pin.sym} 1380 2760 0 0 {name=l126 lab=H3}
C {lab_pin.sym} 1420 2790 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1420 2760 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2600 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 1640 2610 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2570 0 0 {name=l129 lab=VRD}
C {lab_pin.sym} 1580 2600 0 0 {name=l130 lab=T4}
C {lab_pin.sym} 1620 2630 0 0 {name=l131 lab=H4}
C {lab_pin.sym} 1620 2600 0 0 {name=l132 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2760 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 1640 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2730 0 0 {name=l133 lab=H4}
C {lab_pin.sym} 1580 2760 0 0 {name=l134 lab=T4}
C {lab_pin.sym} 1620 2790 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1620 2760 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2600 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 1840 2610 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2570 0 0 {name=l137 lab=VRD}
C {lab_pin.sym} 1780 2600 0 0 {name=l138 lab=H4}
C {lab_pin.sym} 1820 2630 0 0 {name=l139 lab=T5}
C {lab_pin.sym} 1820 2600 0 0 {name=l140 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2760 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 1840 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2730 0 0 {name=l141 lab=T5}
C {lab_pin.sym} 1780 2760 0 0 {name=l142 lab=H4}
C {lab_pin.sym} 1820 2790 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1820 2760 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2600 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 2040 2610 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2570 0 0 {name=l145 lab=VRD}
C {lab_pin.sym} 1980 2600 0 0 {name=l146 lab=T5}
C {lab_pin.sym} 2020 2630 0 0 {name=l147 lab=H5}
C {lab_pin.sym} 2020 2600 0 0 {name=l148 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2760 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 2040 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2730 0 0 {name=l149 lab=H5}
C {lab_pin.sym} 1980 2760 0 0 {name=l150 lab=T5}
C {lab_pin.sym} 2020 2790 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 2020 2760 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2600 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 2240 2610 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 2570 0 0 {name=l153 lab=VRD}
C {lab_pin.sym} 2180 2600 0 0 {name=l154 lab=H5}
C {lab_pin.sym} 2220 2630 0 0 {name=l155 lab=T6}
C {lab_pin.sym} 2220 2600 0 0 {name=l156 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2760 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 2240 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 2730 0 0 {name=l157 lab=T6}
C {lab_pin.sym} 2180 2760 0 0 {name=l158 lab=H5}
C {lab_pin.sym} 2220 2790 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 2220 2760 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2600 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 2440 2610 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 2570 0 0 {name=l161 lab=VRD}
C {lab_pin.sym} 2380 2600 0 0 {name=l162 lab=T6}
C {lab_pin.sym} 2420 2630 0 0 {name=l163 lab=H6}
C {lab_pin.sym} 2420 2600 0 0 {name=l164 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2760 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 2440 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 2730 0 0 {name=l165 lab=H6}
C {lab_pin.sym} 2380 2760 0 0 {name=l166 lab=T6}
C {lab_pin.sym} 2420 2790 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 2420 2760 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 2600 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 2640 2610 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 2570 0 0 {name=l169 lab=VRD}
C {lab_pin.sym} 2580 2600 0 0 {name=l170 lab=H6}
C {lab_pin.sym} 2620 2630 0 0 {name=l171 lab=T7}
C {lab_pin.sym} 2620 2600 0 0 {name=l172 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2760 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 2640 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 2730 0 0 {name=l173 lab=T7}
C {lab_pin.sym} 2580 2760 0 0 {name=l174 lab=H6}
C {lab_pin.sym} 2620 2790 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 2620 2760 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2600 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 2840 2610 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 2570 0 0 {name=l177 lab=VRD}
C {lab_pin.sym} 2780 2600 0 0 {name=l178 lab=T7}
C {lab_pin.sym} 2820 2630 0 0 {name=l179 lab=H7}
C {lab_pin.sym} 2820 2600 0 0 {name=l180 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2760 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 2840 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 2730 0 0 {name=l181 lab=H7}
C {lab_pin.sym} 2780 2760 0 0 {name=l182 lab=T7}
C {lab_pin.sym} 2820 2790 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 2820 2760 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2600 0 0 {name=M47 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 3040 2610 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 2570 0 0 {name=l185 lab=VRD}
C {lab_pin.sym} 2980 2600 0 0 {name=l186 lab=H7}
C {lab_pin.sym} 3020 2630 0 0 {name=l187 lab=T8}
C {lab_pin.sym} 3020 2600 0 0 {name=l188 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2760 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 3040 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 2730 0 0 {name=l189 lab=T8}
C {lab_pin.sym} 2980 2760 0 0 {name=l190 lab=H7}
C {lab_pin.sym} 3020 2790 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 3020 2760 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=M49 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 40 3210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3170 0 0 {name=l193 lab=VRD}
C {lab_pin.sym} -20 3200 0 0 {name=l194 lab=T8}
C {lab_pin.sym} 20 3230 0 0 {name=l195 lab=H8}
C {lab_pin.sym} 20 3200 0 0 {name=l196 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 0 3360 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 40 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3330 0 0 {name=l197 lab=H8}
C {lab_pin.sym} -20 3360 0 0 {name=l198 lab=T8}
C {lab_pin.sym} 20 3390 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 20 3360 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 3200 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 240 3210 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 3170 0 0 {name=l201 lab=VRD}
C {lab_pin.sym} 180 3200 0 0 {name=l202 lab=H8}
C {lab_pin.sym} 220 3230 0 0 {name=l203 lab=T9}
C {lab_pin.sym} 220 3200 0 0 {name=l204 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 200 3360 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 240 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 3330 0 0 {name=l205 lab=T9}
C {lab_pin.sym} 180 3360 0 0 {name=l206 lab=H8}
C {lab_pin.sym} 220 3390 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 220 3360 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 3200 0 0 {name=M53 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 440 3210 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3170 0 0 {name=l209 lab=VRD}
C {lab_pin.sym} 380 3200 0 0 {name=l210 lab=T9}
C {lab_pin.sym} 420 3230 0 0 {name=l211 lab=H9}
C {lab_pin.sym} 420 3200 0 0 {name=l212 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 400 3360 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 440 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3330 0 0 {name=l213 lab=H9}
C {lab_pin.sym} 380 3360 0 0 {name=l214 lab=T9}
C {lab_pin.sym} 420 3390 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 420 3360 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 3200 0 0 {name=M55 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 640 3210 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 3170 0 0 {name=l217 lab=VRD}
C {lab_pin.sym} 580 3200 0 0 {name=l218 lab=H9}
C {lab_pin.sym} 620 3230 0 0 {name=l219 lab=T10}
C {lab_pin.sym} 620 3200 0 0 {name=l220 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 600 3360 0 0 {name=M56 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 640 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 3330 0 0 {name=l221 lab=T10}
C {lab_pin.sym} 580 3360 0 0 {name=l222 lab=H9}
C {lab_pin.sym} 620 3390 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 620 3360 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 3200 0 0 {name=M57 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 840 3210 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 3170 0 0 {name=l225 lab=VRD}
C {lab_pin.sym} 780 3200 0 0 {name=l226 lab=T10}
C {lab_pin.sym} 820 3230 0 0 {name=l227 lab=H10}
C {lab_pin.sym} 820 3200 0 0 {name=l228 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 800 3360 0 0 {name=M58 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 840 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 3330 0 0 {name=l229 lab=H10}
C {lab_pin.sym} 780 3360 0 0 {name=l230 lab=T10}
C {lab_pin.sym} 820 3390 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 820 3360 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3200 0 0 {name=M59 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 1040 3210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 3170 0 0 {name=l233 lab=VRD}
C {lab_pin.sym} 980 3200 0 0 {name=l234 lab=H10}
C {lab_pin.sym} 1020 3230 0 0 {name=l235 lab=T11}
C {lab_pin.sym} 1020 3200 0 0 {name=l236 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3360 0 0 {name=M60 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 1040 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 3330 0 0 {name=l237 lab=T11}
C {lab_pin.sym} 980 3360 0 0 {name=l238 lab=H10}
C {lab_pin.sym} 1020 3390 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 1020 3360 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3200 0 0 {name=M61 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 1240 3210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3170 0 0 {name=l241 lab=VRD}
C {lab_pin.sym} 1180 3200 0 0 {name=l242 lab=T11}
C {lab_pin.sym} 1220 3230 0 0 {name=l243 lab=H11}
C {lab_pin.sym} 1220 3200 0 0 {name=l244 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3360 0 0 {name=M62 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 1240 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3330 0 0 {name=l245 lab=H11}
C {lab_pin.sym} 1180 3360 0 0 {name=l246 lab=T11}
C {lab_pin.sym} 1220 3390 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 1220 3360 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3200 0 0 {name=M63 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 1440 3210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 3170 0 0 {name=l249 lab=VRD}
C {lab_pin.sym} 1380 3200 0 0 {name=l250 lab=H11}
C {lab_pin.sym} 1420 3230 0 0 {name=l251 lab=T12}
C {lab_pin.sym} 1420 3200 0 0 {name=l252 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3360 0 0 {name=M64 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 1440 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 3330 0 0 {name=l253 lab=T12}
C {lab_pin.sym} 1380 3360 0 0 {name=l254 lab=H11}
C {lab_pin.sym} 1420 3390 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 1420 3360 0 0 {name=l256 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3200 0 0 {name=M65 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 1640 3210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 3170 0 0 {name=l257 lab=VRD}
C {lab_pin.sym} 1580 3200 0 0 {name=l258 lab=T12}
C {lab_pin.sym} 1620 3230 0 0 {name=l259 lab=H12}
C {lab_pin.sym} 1620 3200 0 0 {name=l260 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3360 0 0 {name=M66 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 1640 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 3330 0 0 {name=l261 lab=H12}
C {lab_pin.sym} 1580 3360 0 0 {name=l262 lab=T12}
C {lab_pin.sym} 1620 3390 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 1620 3360 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3200 0 0 {name=M67 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 1840 3210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 3170 0 0 {name=l265 lab=VRD}
C {lab_pin.sym} 1780 3200 0 0 {name=l266 lab=H12}
C {lab_pin.sym} 1820 3230 0 0 {name=l267 lab=T13}
C {lab_pin.sym} 1820 3200 0 0 {name=l268 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3360 0 0 {name=M68 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 1840 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 3330 0 0 {name=l269 lab=T13}
C {lab_pin.sym} 1780 3360 0 0 {name=l270 lab=H12}
C {lab_pin.sym} 1820 3390 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 1820 3360 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3200 0 0 {name=M69 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 2040 3210 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 3170 0 0 {name=l273 lab=VRD}
C {lab_pin.sym} 1980 3200 0 0 {name=l274 lab=T13}
C {lab_pin.sym} 2020 3230 0 0 {name=l275 lab=H13}
C {lab_pin.sym} 2020 3200 0 0 {name=l276 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3360 0 0 {name=M70 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 2040 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 3330 0 0 {name=l277 lab=H13}
C {lab_pin.sym} 1980 3360 0 0 {name=l278 lab=T13}
C {lab_pin.sym} 2020 3390 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 2020 3360 0 0 {name=l280 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 3200 0 0 {name=M71 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 2240 3210 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 3170 0 0 {name=l281 lab=VRD}
C {lab_pin.sym} 2180 3200 0 0 {name=l282 lab=H13}
C {lab_pin.sym} 2220 3230 0 0 {name=l283 lab=T14}
C {lab_pin.sym} 2220 3200 0 0 {name=l284 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3360 0 0 {name=M72 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 2240 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 3330 0 0 {name=l285 lab=T14}
C {lab_pin.sym} 2180 3360 0 0 {name=l286 lab=H13}
C {lab_pin.sym} 2220 3390 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 2220 3360 0 0 {name=l288 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3200 0 0 {name=M73 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 2440 3210 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 3170 0 0 {name=l289 lab=VRD}
C {lab_pin.sym} 2380 3200 0 0 {name=l290 lab=T14}
C {lab_pin.sym} 2420 3230 0 0 {name=l291 lab=H14}
C {lab_pin.sym} 2420 3200 0 0 {name=l292 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 3360 0 0 {name=M74 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 2440 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 3330 0 0 {name=l293 lab=H14}
C {lab_pin.sym} 2380 3360 0 0 {name=l294 lab=T14}
C {lab_pin.sym} 2420 3390 0 0 {name=l295 lab=VSS}
C {lab_pin.sym} 2420 3360 0 0 {name=l296 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 3200 0 0 {name=M75 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pmos, twice the nmos for equal edges} 2640 3210 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 3170 0 0 {name=l297 lab=VRD}
C {lab_pin.sym} 2580 3200 0 0 {name=l298 lab=H14}
C {lab_pin.sym} 2620 3230 0 0 {name=l299 lab=T15}
C {lab_pin.sym} 2620 3200 0 0 {name=l300 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 3360 0 0 {name=M76 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nmos, minimum: a pair of these is two coarse steps} 2640 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 3330 0 0 {name=l301 lab=T15}
C {lab_pin.sym} 2580 3360 0 0 {name=l302 lab=H14}
C {lab_pin.sym} 2620 3390 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 2620 3360 0 0 {name=l304 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 3800 0 0 {name=M77 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {dummy unit pmos, loads the last tap} 3440 3810 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 3770 0 0 {name=l305 lab=VRD}
C {lab_pin.sym} 3380 3800 0 0 {name=l306 lab=T15}
C {lab_pin.sym} 3420 3830 0 0 {name=l307 lab=END}
C {lab_pin.sym} 3420 3800 0 0 {name=l308 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 3960 0 0 {name=M78 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {dummy unit nmos, loads the last tap} 3440 3970 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 3930 0 0 {name=l309 lab=END}
C {lab_pin.sym} 3380 3960 0 0 {name=l310 lab=T15}
C {lab_pin.sym} 3420 3990 0 0 {name=l311 lab=VSS}
C {lab_pin.sym} 3420 3960 0 0 {name=l312 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 0 0 0 {name=M79 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 5840 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 5820 -30 0 0 {name=l313 lab=P1_0}
C {lab_pin.sym} 5780 0 0 0 {name=l314 lab=DC1B}
C {lab_pin.sym} 5820 30 0 0 {name=l315 lab=T0}
C {lab_pin.sym} 5820 0 0 0 {name=l316 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 200 0 0 {name=M80 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 5840 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 5820 170 0 0 {name=l317 lab=P1_0}
C {lab_pin.sym} 5780 200 0 0 {name=l318 lab=DC1}
C {lab_pin.sym} 5820 230 0 0 {name=l319 lab=T1}
C {lab_pin.sym} 5820 200 0 0 {name=l320 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 400 0 0 {name=M81 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 5840 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 5820 370 0 0 {name=l321 lab=P1_1}
C {lab_pin.sym} 5780 400 0 0 {name=l322 lab=DC1B}
C {lab_pin.sym} 5820 430 0 0 {name=l323 lab=T2}
C {lab_pin.sym} 5820 400 0 0 {name=l324 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 600 0 0 {name=M82 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 5840 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 5820 570 0 0 {name=l325 lab=P1_1}
C {lab_pin.sym} 5780 600 0 0 {name=l326 lab=DC1}
C {lab_pin.sym} 5820 630 0 0 {name=l327 lab=T3}
C {lab_pin.sym} 5820 600 0 0 {name=l328 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 800 0 0 {name=M83 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 5840 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 5820 770 0 0 {name=l329 lab=P1_2}
C {lab_pin.sym} 5780 800 0 0 {name=l330 lab=DC1B}
C {lab_pin.sym} 5820 830 0 0 {name=l331 lab=T4}
C {lab_pin.sym} 5820 800 0 0 {name=l332 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 1000 0 0 {name=M84 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 5840 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 5820 970 0 0 {name=l333 lab=P1_2}
C {lab_pin.sym} 5780 1000 0 0 {name=l334 lab=DC1}
C {lab_pin.sym} 5820 1030 0 0 {name=l335 lab=T5}
C {lab_pin.sym} 5820 1000 0 0 {name=l336 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 1200 0 0 {name=M85 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 5840 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 5820 1170 0 0 {name=l337 lab=P1_3}
C {lab_pin.sym} 5780 1200 0 0 {name=l338 lab=DC1B}
C {lab_pin.sym} 5820 1230 0 0 {name=l339 lab=T6}
C {lab_pin.sym} 5820 1200 0 0 {name=l340 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 1400 0 0 {name=M86 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 5840 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 5820 1370 0 0 {name=l341 lab=P1_3}
C {lab_pin.sym} 5780 1400 0 0 {name=l342 lab=DC1}
C {lab_pin.sym} 5820 1430 0 0 {name=l343 lab=T7}
C {lab_pin.sym} 5820 1400 0 0 {name=l344 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 1600 0 0 {name=M87 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 5840 1610 0 0 0.2 0.2 {}
C {lab_pin.sym} 5820 1570 0 0 {name=l345 lab=P1_4}
C {lab_pin.sym} 5780 1600 0 0 {name=l346 lab=DC1B}
C {lab_pin.sym} 5820 1630 0 0 {name=l347 lab=T8}
C {lab_pin.sym} 5820 1600 0 0 {name=l348 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 1800 0 0 {name=M88 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 5840 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 5820 1770 0 0 {name=l349 lab=P1_4}
C {lab_pin.sym} 5780 1800 0 0 {name=l350 lab=DC1}
C {lab_pin.sym} 5820 1830 0 0 {name=l351 lab=T9}
C {lab_pin.sym} 5820 1800 0 0 {name=l352 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 2000 0 0 {name=M89 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 5840 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 5820 1970 0 0 {name=l353 lab=P1_5}
C {lab_pin.sym} 5780 2000 0 0 {name=l354 lab=DC1B}
C {lab_pin.sym} 5820 2030 0 0 {name=l355 lab=T10}
C {lab_pin.sym} 5820 2000 0 0 {name=l356 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 2200 0 0 {name=M90 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 5840 2210 0 0 0.2 0.2 {}
C {lab_pin.sym} 5820 2170 0 0 {name=l357 lab=P1_5}
C {lab_pin.sym} 5780 2200 0 0 {name=l358 lab=DC1}
C {lab_pin.sym} 5820 2230 0 0 {name=l359 lab=T11}
C {lab_pin.sym} 5820 2200 0 0 {name=l360 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 2400 0 0 {name=M91 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 5840 2410 0 0 0.2 0.2 {}
C {lab_pin.sym} 5820 2370 0 0 {name=l361 lab=P1_6}
C {lab_pin.sym} 5780 2400 0 0 {name=l362 lab=DC1B}
C {lab_pin.sym} 5820 2430 0 0 {name=l363 lab=T12}
C {lab_pin.sym} 5820 2400 0 0 {name=l364 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 2600 0 0 {name=M92 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 5840 2610 0 0 0.2 0.2 {}
C {lab_pin.sym} 5820 2570 0 0 {name=l365 lab=P1_6}
C {lab_pin.sym} 5780 2600 0 0 {name=l366 lab=DC1}
C {lab_pin.sym} 5820 2630 0 0 {name=l367 lab=T13}
C {lab_pin.sym} 5820 2600 0 0 {name=l368 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 2800 0 0 {name=M93 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 5840 2810 0 0 0.2 0.2 {}
C {lab_pin.sym} 5820 2770 0 0 {name=l369 lab=P1_7}
C {lab_pin.sym} 5780 2800 0 0 {name=l370 lab=DC1B}
C {lab_pin.sym} 5820 2830 0 0 {name=l371 lab=T14}
C {lab_pin.sym} 5820 2800 0 0 {name=l372 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 3000 0 0 {name=M94 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 5840 3010 0 0 0.2 0.2 {}
C {lab_pin.sym} 5820 2970 0 0 {name=l373 lab=P1_7}
C {lab_pin.sym} 5780 3000 0 0 {name=l374 lab=DC1}
C {lab_pin.sym} 5820 3030 0 0 {name=l375 lab=T15}
C {lab_pin.sym} 5820 3000 0 0 {name=l376 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6200 0 0 0 {name=M95 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 6240 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 6220 -30 0 0 {name=l377 lab=P2_0}
C {lab_pin.sym} 6180 0 0 0 {name=l378 lab=DC2B}
C {lab_pin.sym} 6220 30 0 0 {name=l379 lab=P1_0}
C {lab_pin.sym} 6220 0 0 0 {name=l380 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6200 200 0 0 {name=M96 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 6240 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 6220 170 0 0 {name=l381 lab=P2_0}
C {lab_pin.sym} 6180 200 0 0 {name=l382 lab=DC2}
C {lab_pin.sym} 6220 230 0 0 {name=l383 lab=P1_1}
C {lab_pin.sym} 6220 200 0 0 {name=l384 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6200 400 0 0 {name=M97 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 6240 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 6220 370 0 0 {name=l385 lab=P2_1}
C {lab_pin.sym} 6180 400 0 0 {name=l386 lab=DC2B}
C {lab_pin.sym} 6220 430 0 0 {name=l387 lab=P1_2}
C {lab_pin.sym} 6220 400 0 0 {name=l388 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6200 600 0 0 {name=M98 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 6240 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 6220 570 0 0 {name=l389 lab=P2_1}
C {lab_pin.sym} 6180 600 0 0 {name=l390 lab=DC2}
C {lab_pin.sym} 6220 630 0 0 {name=l391 lab=P1_3}
C {lab_pin.sym} 6220 600 0 0 {name=l392 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6200 800 0 0 {name=M99 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 6240 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 6220 770 0 0 {name=l393 lab=P2_2}
C {lab_pin.sym} 6180 800 0 0 {name=l394 lab=DC2B}
C {lab_pin.sym} 6220 830 0 0 {name=l395 lab=P1_4}
C {lab_pin.sym} 6220 800 0 0 {name=l396 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6200 1000 0 0 {name=M100 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 6240 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 6220 970 0 0 {name=l397 lab=P2_2}
C {lab_pin.sym} 6180 1000 0 0 {name=l398 lab=DC2}
C {lab_pin.sym} 6220 1030 0 0 {name=l399 lab=P1_5}
C {lab_pin.sym} 6220 1000 0 0 {name=l400 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6200 1200 0 0 {name=M101 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 6240 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 6220 1170 0 0 {name=l401 lab=P2_3}
C {lab_pin.sym} 6180 1200 0 0 {name=l402 lab=DC2B}
C {lab_pin.sym} 6220 1230 0 0 {name=l403 lab=P1_6}
C {lab_pin.sym} 6220 1200 0 0 {name=l404 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6200 1400 0 0 {name=M102 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 6240 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 6220 1370 0 0 {name=l405 lab=P2_3}
C {lab_pin.sym} 6180 1400 0 0 {name=l406 lab=DC2}
C {lab_pin.sym} 6220 1430 0 0 {name=l407 lab=P1_7}
C {lab_pin.sym} 6220 1400 0 0 {name=l408 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6600 0 0 0 {name=M103 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 6640 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 6620 -30 0 0 {name=l409 lab=P3_0}
C {lab_pin.sym} 6580 0 0 0 {name=l410 lab=DC3B}
C {lab_pin.sym} 6620 30 0 0 {name=l411 lab=P2_0}
C {lab_pin.sym} 6620 0 0 0 {name=l412 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6600 200 0 0 {name=M104 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 6640 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 6620 170 0 0 {name=l413 lab=P3_0}
C {lab_pin.sym} 6580 200 0 0 {name=l414 lab=DC3}
C {lab_pin.sym} 6620 230 0 0 {name=l415 lab=P2_1}
C {lab_pin.sym} 6620 200 0 0 {name=l416 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6600 400 0 0 {name=M105 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 6640 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 6620 370 0 0 {name=l417 lab=P3_1}
C {lab_pin.sym} 6580 400 0 0 {name=l418 lab=DC3B}
C {lab_pin.sym} 6620 430 0 0 {name=l419 lab=P2_2}
C {lab_pin.sym} 6620 400 0 0 {name=l420 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6600 600 0 0 {name=M106 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 6640 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 6620 570 0 0 {name=l421 lab=P3_1}
C {lab_pin.sym} 6580 600 0 0 {name=l422 lab=DC3}
C {lab_pin.sym} 6620 630 0 0 {name=l423 lab=P2_3}
C {lab_pin.sym} 6620 600 0 0 {name=l424 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7000 0 0 0 {name=M107 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 7040 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 7020 -30 0 0 {name=l425 lab=BUS}
C {lab_pin.sym} 6980 0 0 0 {name=l426 lab=DC4B}
C {lab_pin.sym} 7020 30 0 0 {name=l427 lab=P3_0}
C {lab_pin.sym} 7020 0 0 0 {name=l428 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7000 200 0 0 {name=M108 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass nmos, minimum: the critical edge falls here, which an nmos passes fully} 7040 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 7020 170 0 0 {name=l429 lab=BUS}
C {lab_pin.sym} 6980 200 0 0 {name=l430 lab=DC4}
C {lab_pin.sym} 7020 230 0 0 {name=l431 lab=P3_1}
C {lab_pin.sym} 7020 200 0 0 {name=l432 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 7800 0 0 0 {name=M109 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {bus restore pmos, twice the nmos} 7840 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 7820 -30 0 0 {name=l433 lab=VRD}
C {lab_pin.sym} 7780 0 0 0 {name=l434 lab=BUS}
C {lab_pin.sym} 7820 30 0 0 {name=l435 lab=OUT}
C {lab_pin.sym} 7820 0 0 0 {name=l436 lab=VRD}
C {sky130_fd_pr/nfet_01v8.sym} 7800 160 0 0 {name=M110 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {bus restore nmos} 7840 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 7820 130 0 0 {name=l437 lab=OUT}
C {lab_pin.sym} 7780 160 0 0 {name=l438 lab=BUS}
C {lab_pin.sym} 7820 190 0 0 {name=l439 lab=VSS}
C {lab_pin.sym} 7820 160 0 0 {name=l440 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 7800 400 0 0 {name=M111 L=1.0 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {long keeper lifts the nmos-passed high to VRD and barely slows the fall} 7840 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 7820 370 0 0 {name=l441 lab=VRD}
C {lab_pin.sym} 7780 400 0 0 {name=l442 lab=OUT}
C {lab_pin.sym} 7820 430 0 0 {name=l443 lab=BUS}
C {lab_pin.sym} 7820 400 0 0 {name=l444 lab=VRD}
