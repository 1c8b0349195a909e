v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=1.0 W=4.0 nf=1 mult=96 model=pfet_01v8 spiceprefix=X}
T {diode of the DAC current, long L for matching and low flicker; six times the first cut, so the IDAC node sits higher at ss -40 C} 50 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IDAC}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=IDAC}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=1.0 W=4.0 nf=1 mult=480 model=pfet_01v8 spiceprefix=X}
T {ring mirror, 5 times the diode and three times the first cut's width, so it leaves saturation late at the top of band 7: with the taps on VRT, 5.5 times compressed band 7 to a span of 1.36 at ss 125 C} 450 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=IDAC}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l8 lab=VM}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=2.52 nf=1 mult=96 model=pfet_01v8 spiceprefix=X}
T {enable switch, three times the first cut: it took 61 mV at full code at ss -40 C} 850 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=ENB}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=VM}
C {lab_pin.sym} 820 30 0 1 {name=l12 lab=VR}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds VR low in standby} 850 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 220 0 0 {name=l13 lab=ENB}
C {lab_pin.sym} 820 220 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 820 190 0 1 {name=l15 lab=VR}
C {lab_pin.sym} 820 250 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {enable inverter} 1250 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=EN}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l20 lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {enable inverter} 1250 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 220 0 0 {name=l21 lab=EN}
C {lab_pin.sym} 1220 220 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1220 190 0 1 {name=l23 lab=ENB}
C {lab_pin.sym} 1220 250 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M7 L=1.0 W=4.0 nf=1 mult=24 model=pfet_01v8 spiceprefix=X}
T {follower bias, IDAC/4, scaled with M1} 1650 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 0 0 0 {name=l25 lab=IDAC}
C {lab_pin.sym} 1620 0 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1620 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1620 30 0 1 {name=l28 lab=NBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=M8 L=0.5 W=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
T {bias diode, wide for low Vdsat} 1650 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 220 0 0 {name=l29 lab=NBIAS}
C {lab_pin.sym} 1620 220 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1620 190 0 1 {name=l31 lab=NBIAS}
C {lab_pin.sym} 1620 250 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 220 0 0 {name=M9 L=0.5 W=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
T {level-shift sink, one bias unit} 2050 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 220 0 0 {name=l33 lab=NBIAS}
C {lab_pin.sym} 2020 220 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 2020 190 0 1 {name=l35 lab=SHIFT}
C {lab_pin.sym} 2020 250 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 220 0 0 {name=M10 L=0.5 W=5.6 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
T {1.4 units: the excess sets the pass current for the bleed and an average DCDL load} 2450 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 220 0 0 {name=l37 lab=NBIAS}
C {lab_pin.sym} 2420 220 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 2420 190 0 1 {name=l39 lab=X}
C {lab_pin.sym} 2420 250 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 220 0 0 {name=M11 L=0.5 W=4.0 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {bleed, two bias units} 2850 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2780 220 0 0 {name=l41 lab=NBIAS}
C {lab_pin.sym} 2820 220 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 2820 190 0 1 {name=l43 lab=VRD}
C {lab_pin.sym} 2820 250 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M12 L=0.18 W=4.0 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
T {VR less one Vsg; short L because a long pfet has 1 V of Vth, wide to keep SHIFT off the sink's knee} 2050 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 0 0 0 {name=l45 lab=SHIFT}
C {lab_pin.sym} 2020 0 0 1 {name=l46 lab=VR}
C {lab_pin.sym} 2020 -30 0 1 {name=l47 lab=VR}
C {lab_pin.sym} 2020 30 0 1 {name=l48 lab=SHIFT}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M13 L=0.18 W=4.0 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
T {matches M12 so VRD sits at VR} 2450 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 0 0 0 {name=l49 lab=SHIFT}
C {lab_pin.sym} 2420 0 0 1 {name=l50 lab=VRD}
C {lab_pin.sym} 2420 -30 0 1 {name=l51 lab=VRD}
C {lab_pin.sym} 2420 30 0 1 {name=l52 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M14 L=0.3 W=1.0 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
T {pass device, 8 times M15; L=0.3 raises Vth so X stays below VRD} 2850 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2780 0 0 0 {name=l53 lab=X}
C {lab_pin.sym} 2820 0 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 2820 -30 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 2820 30 0 1 {name=l56 lab=VRD}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=M15 L=0.3 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {diode load keeps X low-impedance, so the VRD node is the dominant pole} 3250 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 3180 0 0 0 {name=l57 lab=X}
C {lab_pin.sym} 3220 0 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 3220 -30 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 3220 30 0 1 {name=l60 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=M16 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {turns the pass device off in standby} 3650 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 3580 0 0 0 {name=l61 lab=EN}
C {lab_pin.sym} 3620 0 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 3620 -30 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 3620 30 0 1 {name=l64 lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 220 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds VRD low in standby} 3650 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 3580 220 0 0 {name=l65 lab=ENB}
C {lab_pin.sym} 3620 220 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 3620 190 0 1 {name=l67 lab=VRD}
C {lab_pin.sym} 3620 250 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 220 0 0 {name=M18 L=10.0 W=10.0 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {MOS decoupling, about 0.85 pF each} 4050 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 3980 220 0 0 {name=l69 lab=VRD}
C {lab_pin.sym} 4020 220 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 4020 190 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 4020 250 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 220 0 0 {name=M19 L=0.5 W=5.6 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
T {matches M10: sets the VRR pass current} 4450 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 4380 220 0 0 {name=l73 lab=NBIAS}
C {lab_pin.sym} 4420 220 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 4420 190 0 1 {name=l75 lab=XR}
C {lab_pin.sym} 4420 250 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 220 0 0 {name=M20 L=0.5 W=4.0 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {bleed, matches M11, so VRR sits at VR with no load} 4850 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 220 0 0 {name=l77 lab=NBIAS}
C {lab_pin.sym} 4820 220 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 4820 190 0 1 {name=l79 lab=VRR}
C {lab_pin.sym} 4820 250 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=M21 L=0.18 W=4.0 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
T {matches M12, so VRR follows VR; shares the level shift with VRD} 4850 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 0 0 0 {name=l81 lab=SHIFT}
C {lab_pin.sym} 4820 0 0 1 {name=l82 lab=VRR}
C {lab_pin.sym} 4820 -30 0 1 {name=l83 lab=VRR}
C {lab_pin.sym} 4820 30 0 1 {name=l84 lab=XR}
C {sky130_fd_pr/pfet_01v8.sym} 5200 0 0 0 {name=M22 L=0.3 W=1.0 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
T {VRR pass device, twice M14, so the replica's edges move VRR less} 5250 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 5180 0 0 0 {name=l85 lab=XR}
C {lab_pin.sym} 5220 0 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 5220 -30 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 5220 30 0 1 {name=l88 lab=VRR}
C {sky130_fd_pr/pfet_01v8.sym} 5600 0 0 0 {name=M23 L=0.3 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {diode load, as M15} 5650 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 5580 0 0 0 {name=l89 lab=XR}
C {lab_pin.sym} 5620 0 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 5620 -30 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 5620 30 0 1 {name=l92 lab=XR}
C {sky130_fd_pr/pfet_01v8.sym} 6000 0 0 0 {name=M24 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {turns the VRR pass device off in standby} 6050 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 5980 0 0 0 {name=l93 lab=EN}
C {lab_pin.sym} 6020 0 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 6020 -30 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 6020 30 0 1 {name=l96 lab=XR}
C {sky130_fd_pr/nfet_01v8.sym} 6000 220 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds VRR low in standby} 6050 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 5980 220 0 0 {name=l97 lab=ENB}
C {lab_pin.sym} 6020 220 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 6020 190 0 1 {name=l99 lab=VRR}
C {lab_pin.sym} 6020 250 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6400 220 0 0 {name=M26 L=4.0 W=10.0 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
T {VRR decoupling, about 5.4 pF: the replica takes about 0.2 pC an edge, and VRR sat 40 to 84 mV low with half of it} 6450 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 6380 220 0 0 {name=l101 lab=VRR}
C {lab_pin.sym} 6420 220 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 6420 190 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 6420 250 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6800 220 0 0 {name=M27 L=4.0 W=10.0 nf=1 mult=48 model=nfet_01v8 spiceprefix=X}
T {VR decoupling, about 16 pF: under injection VR integrates the period error, and below about 10 pF the period pattern grows} 6850 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 6780 220 0 0 {name=l105 lab=VR}
C {lab_pin.sym} 6820 220 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 6820 190 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 6820 250 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 7200 0 0 0 {name=M28 L=0.18 W=4.0 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
T {matches M12, so VRT follows VR; shares the level shift with VRD and VRR} 7250 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 7180 0 0 0 {name=l201 lab=SHIFT}
C {lab_pin.sym} 7220 0 0 1 {name=l202 lab=VRT}
C {lab_pin.sym} 7220 -30 0 1 {name=l203 lab=VRT}
C {lab_pin.sym} 7220 30 0 1 {name=l204 lab=XT}
C {sky130_fd_pr/nfet_01v8.sym} 7600 220 0 0 {name=M29 L=0.5 W=4.4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
T {1.1 units: the small excess keeps the idle pass current near the bleed's} 7650 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 7580 220 0 0 {name=l205 lab=NBIAS}
C {lab_pin.sym} 7620 220 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 7620 190 0 1 {name=l207 lab=XT}
C {lab_pin.sym} 7620 250 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 8000 0 0 0 {name=M30 L=0.3 W=1.0 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
T {tap supply pass device, 32 times M31: the eight taps draw up to 0.6 mA at the top of band 7} 8050 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 7980 0 0 0 {name=l209 lab=XT}
C {lab_pin.sym} 8020 0 0 1 {name=l210 lab=VDD}
C {lab_pin.sym} 8020 -30 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 8020 30 0 1 {name=l212 lab=VRT}
C {sky130_fd_pr/pfet_01v8.sym} 8400 0 0 0 {name=M31 L=0.3 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {diode load, as M15} 8450 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 8380 0 0 0 {name=l213 lab=XT}
C {lab_pin.sym} 8420 0 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 8420 -30 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 8420 30 0 1 {name=l216 lab=XT}
C {sky130_fd_pr/pfet_01v8.sym} 8800 0 0 0 {name=M32 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {turns the VRT pass device off in standby} 8850 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 8780 0 0 0 {name=l217 lab=EN}
C {lab_pin.sym} 8820 0 0 1 {name=l218 lab=VDD}
C {lab_pin.sym} 8820 -30 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 8820 30 0 1 {name=l220 lab=XT}
C {sky130_fd_pr/nfet_01v8.sym} 9200 220 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
T {holds VRT low in standby} 9250 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 9180 220 0 0 {name=l221 lab=ENB}
C {lab_pin.sym} 9220 220 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 9220 190 0 1 {name=l223 lab=VRT}
C {lab_pin.sym} 9220 250 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 9600 220 0 0 {name=M34 L=0.5 W=4.0 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {bleed, two bias units, as M11} 9650 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 9580 220 0 0 {name=l225 lab=NBIAS}
C {lab_pin.sym} 9620 220 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 9620 190 0 1 {name=l227 lab=VRT}
C {lab_pin.sym} 9620 250 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 10000 220 0 0 {name=M35 L=4.0 W=10.0 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
T {VRT decoupling, about 4 pF: each tap edge takes about 40 fC} 10050 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 9980 220 0 0 {name=l229 lab=VRT}
C {lab_pin.sym} 10020 220 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 10020 190 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 10020 250 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 10400 220 0 0 {name=M36 L=4.0 W=10.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
T {SHIFT decoupling, about 0.7 pF: VRR's dip at each REF edge reached VRD and VRT through the followers' gates} 10450 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 10380 220 0 0 {name=l301 lab=SHIFT}
C {lab_pin.sym} 10420 220 0 1 {name=l302 lab=VSS}
C {lab_pin.sym} 10420 190 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 10420 250 0 1 {name=l304 lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p1 lab=IDAC}
C {ipin.sym} -400 40 0 0 {name=p2 lab=EN}
C {opin.sym} -400 80 0 0 {name=p3 lab=VR}
C {opin.sym} -400 120 0 0 {name=p4 lab=VRD}
C {opin.sym} -400 140 0 0 {name=p7 lab=VRR}
C {opin.sym} -400 150 0 0 {name=p8 lab=VRT}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
