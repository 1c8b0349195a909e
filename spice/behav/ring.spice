* Ring, behavioural view
* Each node is an RC whose conductance grows with VR, so the stage delay falls
* as the header current rises. The band code scales the conductance as the
* switched capacitors would.
.subckt ring VR VRR VRT REF SEL SELB B0 B1 B2 P0 P1 P2 P3 P4 P5 P6 P7 RX SELD VDD VSS
.param cnode=40f gstage=0.475m vt=0.45 coupling=0.4
* The floor on VR keeps the operating point finite in standby, where VR is 0.
.func inv(x) {v(VR)*(0.5 - 0.5*tanh(8*(x - v(VR)/2)/max(v(VR), 0.1)))}

* band scaling, band 0 slowest
Bg g VSS V = max(v(VR) - vt, 0.01)**1.5 / (1 + 0.09*(7 - (v(B0)>0.9 ? 1 : 0) - 2*(v(B1)>0.9 ? 1 : 0) - 4*(v(B2)>0.9 ? 1 : 0)))

* supply current from VR
* The switched charge a period is VR times 559 fF and the band's share, about
* 710 fF in band 4 as the transistor ring's 850 fC at 1.2 V, so a current-fed
* header finds its VR. The band cancels from the current, as it does in the
* ring, and sets the frequency at that current.
Bload VR VSS I = 1.05m*v(VR)*max(v(VR) - vt, 0.01)**1.5

* replica and mux at stage 0
* The replica edge reaches the mux about 470 ps after REF, as the transistor
* replica's six inverters and splitter bring it at tt, so SEL opens well ahead.
Brd rd0 VSS V = v(REF) > v(VDD)/2 ? 0 : 1
Rrd rd0 rd 1k
Crd rd VSS 620f
Bri refi VSS V = v(VR) * (v(rd) > 0.5 ? 1 : 0)
Rri refi refis 1k
Cri refis VSS 60f

* window close: a copy of stage 0 on the replica edge
* RX falls one stage delay after the injected edge reaches the mux.
Bxa VSS xa I = gstage*v(g)*(inv(v(VR) - v(refis)) - v(xa) + coupling*(inv(v(xb)) - v(xa)))
Bxb VSS xb I = gstage*v(g)*(inv(v(refis)) - v(xb) + coupling*(inv(v(xa)) - v(xb)))
Cxa xa VSS {cnode}
Cxb xb VSS {cnode}
Erx RX VSS xa VSS 1
Bsel s VSS V = 1/(1 + exp(-(v(SEL) - 0.9)/0.05))
Bm3 m3 VSS V = v(s)*v(refis) + (1 - v(s))*v(n3)
Bm7 m7 VSS V = v(s)*(v(VR) - v(refis)) + (1 - v(s))*v(n7)

* main and coupling inverters
Bn0 VSS n0 I = gstage*v(g)*(inv(v(m3)) - v(n0) + coupling*(inv(v(n4)) - v(n0)))
Bn4 VSS n4 I = gstage*v(g)*(inv(v(m7)) - v(n4) + coupling*(inv(v(n0)) - v(n4)))
Bn1 VSS n1 I = gstage*v(g)*(inv(v(n4)) - v(n1) + coupling*(inv(v(n5)) - v(n1)))
Bn5 VSS n5 I = gstage*v(g)*(inv(v(n0)) - v(n5) + coupling*(inv(v(n1)) - v(n5)))
Bn2 VSS n2 I = gstage*v(g)*(inv(v(n5)) - v(n2) + coupling*(inv(v(n6)) - v(n2)))
Bn6 VSS n6 I = gstage*v(g)*(inv(v(n1)) - v(n6) + coupling*(inv(v(n2)) - v(n6)))
Bn3 VSS n3 I = gstage*v(g)*(inv(v(n6)) - v(n3) + coupling*(inv(v(n7)) - v(n3)))
Bn7 VSS n7 I = gstage*v(g)*(inv(v(n2)) - v(n7) + coupling*(inv(v(n3)) - v(n7)))
* a short kick on one node, because a behavioural ring started from a
* balanced operating point has nothing to break its symmetry
Ikick VSS n0 pulse(0 20u 1.5n 10p 10p 100p 1)
C0 n0 VSS {cnode}
C1 n1 VSS {cnode}
C2 n2 VSS {cnode}
C3 n3 VSS {cnode}
C4 n4 VSS {cnode}
C5 n5 VSS {cnode}
C6 n6 VSS {cnode}
C7 n7 VSS {cnode}

* taps
E0 P0 VSS n0 VSS 1
E1 P1 VSS n1 VSS 1
E2 P2 VSS n2 VSS 1
E3 P3 VSS n3 VSS 1
E4 P4 VSS n4 VSS 1
E5 P5 VSS n5 VSS 1
E6 P6 VSS n6 VSS 1
E7 P7 VSS n7 VSS 1

* select strobe
* SEL at the VR level through a copy of stage 0, taps and the phase buffer in
* whichever view the run uses. A stage copy keeps the width of SEL, where an
* RC of a stage swallowed the short pulse.
Bsl sl VSS V = v(VR)*min(max(v(SEL)/v(VDD), 0), 1)
Bsa VSS sa I = gstage*v(g)*(inv(v(VR) - v(sl)) - v(sa) + coupling*(inv(v(sb)) - v(sa)))
Bsb VSS sb I = gstage*v(g)*(inv(v(sl)) - v(sb) + coupling*(inv(v(sa)) - v(sb)))
Csa sa VSS {cnode}
Csb sb VSS {cnode}
Est st VSS sa VSS 1
Estb stb VSS sb VSS 1
Cst st VSS 20f
Cstb stb VSS 20f
xsdbuf st stb SELD VDD VSS phbuf
Cseld SELD VSS 100f
.ends ring
