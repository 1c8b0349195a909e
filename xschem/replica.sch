v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M11 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {REF delay: puts the REF edge at the mux inside the select window} 50 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=REF}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=D1}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half of the pfet for equal edges} 50 260 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 220 0 0 {name=l5 lab=REF}
C {lab_pin.sym} 20 220 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=D1}
C {lab_pin.sym} 20 250 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M13 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {REF delay} 450 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=D1}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l12 lab=D2}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {REF delay} 450 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 220 0 0 {name=l13 lab=D1}
C {lab_pin.sym} 420 220 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 420 190 0 1 {name=l15 lab=D2}
C {lab_pin.sym} 420 250 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M15 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {REF delay} 850 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=D2}
C {lab_pin.sym} 820 0 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l20 lab=D3}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {REF delay} 850 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 220 0 0 {name=l21 lab=D2}
C {lab_pin.sym} 820 220 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 820 190 0 1 {name=l23 lab=D3}
C {lab_pin.sym} 820 250 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M17 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {REF delay} 1250 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=D3}
C {lab_pin.sym} 1220 0 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l28 lab=D4}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {REF delay} 1250 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 220 0 0 {name=l29 lab=D3}
C {lab_pin.sym} 1220 220 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1220 190 0 1 {name=l31 lab=D4}
C {lab_pin.sym} 1220 250 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M19 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {REF delay} 1650 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 0 0 0 {name=l33 lab=D4}
C {lab_pin.sym} 1620 0 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1620 -30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1620 30 0 1 {name=l36 lab=D5}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {REF delay} 1650 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 220 0 0 {name=l37 lab=D4}
C {lab_pin.sym} 1620 220 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1620 190 0 1 {name=l39 lab=D5}
C {lab_pin.sym} 1620 250 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M21 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {REF delay} 2050 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 0 0 0 {name=l41 lab=D5}
C {lab_pin.sym} 2020 0 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 2020 -30 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 2020 30 0 1 {name=l44 lab=D6}
C {sky130_fd_pr/nfet_01v8.sym} 2000 220 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {REF delay} 2050 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 220 0 0 {name=l45 lab=D5}
C {lab_pin.sym} 2020 220 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 2020 190 0 1 {name=l47 lab=D6}
C {lab_pin.sym} 2020 250 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M23 L=0.15 W=1.98 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {splitter, true path: its nfet sets the skew of the rising REF edge} 2450 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 0 0 0 {name=l49 lab=D6}
C {lab_pin.sym} 2420 0 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 2420 -30 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 2420 30 0 1 {name=l52 lab=SX}
C {sky130_fd_pr/nfet_01v8.sym} 2400 220 0 0 {name=M24 L=0.15 W=0.69 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {splitter, true path} 2450 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 220 0 0 {name=l53 lab=D6}
C {lab_pin.sym} 2420 220 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 2420 190 0 1 {name=l55 lab=SX}
C {lab_pin.sym} 2420 250 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M25 L=0.15 W=2.55 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {P driver, about 3 to 1 so P rises with PB falling into the 6-finger replica gates} 2850 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2780 0 0 0 {name=l57 lab=SX}
C {lab_pin.sym} 2820 0 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 2820 -30 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2820 30 0 1 {name=l60 lab=P}
C {sky130_fd_pr/nfet_01v8.sym} 2800 220 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
T {splitter, true path} 2850 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2780 220 0 0 {name=l61 lab=SX}
C {lab_pin.sym} 2820 220 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 2820 190 0 1 {name=l63 lab=P}
C {lab_pin.sym} 2820 250 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=M27 L=0.15 W=2.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pass gate stands in for one inverter delay; its pfet passes the rising edge} 3250 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 3180 0 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 3220 0 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 3220 -30 0 1 {name=l67 lab=D6}
C {lab_pin.sym} 3220 30 0 1 {name=l68 lab=SY}
C {sky130_fd_pr/nfet_01v8.sym} 3200 220 0 0 {name=M28 L=0.15 W=0.54 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass gate nfet, small: it sets the skew of the falling REF edge} 3250 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 3180 220 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 3220 220 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 3220 190 0 1 {name=l71 lab=SY}
C {lab_pin.sym} 3220 250 0 1 {name=l72 lab=D6}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=M29 L=0.15 W=2.55 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {PB driver, matches the P driver} 3650 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 3580 0 0 0 {name=l73 lab=SY}
C {lab_pin.sym} 3620 0 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 3620 -30 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 3620 30 0 1 {name=l76 lab=PB}
C {sky130_fd_pr/nfet_01v8.sym} 3600 220 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
T {splitter, complement path} 3650 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 3580 220 0 0 {name=l77 lab=SY}
C {lab_pin.sym} 3620 220 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 3620 190 0 1 {name=l79 lab=PB}
C {lab_pin.sym} 3620 250 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=M31 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {cross-coupled pair, two fifths of each driver, holds P and PB crossings within 5 ps at every corner} 4050 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 3980 0 0 0 {name=l81 lab=P}
C {lab_pin.sym} 4020 0 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 4020 -30 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 4020 30 0 1 {name=l84 lab=PB}
C {sky130_fd_pr/nfet_01v8.sym} 4000 220 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak keeper} 4050 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 3980 220 0 0 {name=l85 lab=P}
C {lab_pin.sym} 4020 220 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 4020 190 0 1 {name=l87 lab=PB}
C {lab_pin.sym} 4020 250 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4400 0 0 0 {name=M33 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak keeper} 4450 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 4380 0 0 0 {name=l89 lab=PB}
C {lab_pin.sym} 4420 0 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 4420 -30 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 4420 30 0 1 {name=l92 lab=P}
C {sky130_fd_pr/nfet_01v8.sym} 4400 220 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak keeper} 4450 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 4380 220 0 0 {name=l93 lab=PB}
C {lab_pin.sym} 4420 220 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 4420 190 0 1 {name=l95 lab=P}
C {lab_pin.sym} 4420 250 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=M1 L=0.15 W=2.52 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
T {replica pull-up, 1.5 times a ring stage's so Y and YB cross together at VRR} 4850 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 0 0 0 {name=l97 lab=P}
C {lab_pin.sym} 4820 0 0 1 {name=l98 lab=VR}
C {lab_pin.sym} 4820 -30 0 1 {name=l99 lab=VR}
C {lab_pin.sym} 4820 30 0 1 {name=l100 lab=Y}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 220 0 0 {name=M2 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {replica pull-down, half a ring stage's: the VDD-swing input overdrives it} 4850 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 220 0 0 {name=l101 lab=P}
C {lab_pin.sym} 4820 220 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 4820 190 0 1 {name=l103 lab=Y}
C {lab_pin.sym} 4820 250 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5200 0 0 0 {name=M3 L=0.15 W=2.52 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
T {matches M1} 5250 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 5180 0 0 0 {name=l105 lab=PB}
C {lab_pin.sym} 5220 0 0 1 {name=l106 lab=VR}
C {lab_pin.sym} 5220 -30 0 1 {name=l107 lab=VR}
C {lab_pin.sym} 5220 30 0 1 {name=l108 lab=YB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5200 220 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {matches M2} 5250 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 5180 220 0 0 {name=l109 lab=PB}
C {lab_pin.sym} 5220 220 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 5220 190 0 1 {name=l111 lab=YB}
C {lab_pin.sym} 5220 250 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5600 0 0 0 {name=M5 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {coupling holds the pair complementary} 5650 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 5580 0 0 0 {name=l113 lab=YB}
C {lab_pin.sym} 5620 0 0 1 {name=l114 lab=VR}
C {lab_pin.sym} 5620 -30 0 1 {name=l115 lab=VR}
C {lab_pin.sym} 5620 30 0 1 {name=l116 lab=Y}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 220 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {coupling pull-down} 5650 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 5580 220 0 0 {name=l117 lab=YB}
C {lab_pin.sym} 5620 220 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 5620 190 0 1 {name=l119 lab=Y}
C {lab_pin.sym} 5620 250 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6000 0 0 0 {name=M7 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matches M5} 6050 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 5980 0 0 0 {name=l121 lab=Y}
C {lab_pin.sym} 6020 0 0 1 {name=l122 lab=VR}
C {lab_pin.sym} 6020 -30 0 1 {name=l123 lab=VR}
C {lab_pin.sym} 6020 30 0 1 {name=l124 lab=YB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6000 220 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {matches M6} 6050 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 5980 220 0 0 {name=l125 lab=Y}
C {lab_pin.sym} 6020 220 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 6020 190 0 1 {name=l127 lab=YB}
C {lab_pin.sym} 6020 250 0 1 {name=l128 lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p1 lab=REF}
C {opin.sym} -400 40 0 0 {name=p2 lab=Y}
C {opin.sym} -400 80 0 0 {name=p3 lab=YB}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VR}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
