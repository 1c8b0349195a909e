* DCDL, behavioural view
* Sixteen RC buffer stages whose conductance follows VRD and the code, so the
* delay at VRD 1.155 V is about 1130 ps plus 93 ps a coarse step and 5.0 ps a
* fine step, as the transistor line gives at tt (dcdl bench, signoff sim on
* commit eba59f5). Each stage's conductance
* carries ln 2 and a few percent for the buffer's slope, so the stages' delays
* add up to the set delay.
.subckt dcdl IN DC0 DC1 DC2 DC3 DC4 DF0 DF1 DF2 DF3 DF4 VRD OUT VDD VSS
.func bit(x) {x > 0.9 ? 1 : 0}
.func buf(x) {0.5 + 0.5*tanh(12*(x - 0.5))}
Bdelay dl VSS V = (1130p + 93p*(bit(v(DC0)) + 2*bit(v(DC1)) + 4*bit(v(DC2)) + 8*bit(v(DC3)) + 16*bit(v(DC4))) + 5.0p*(bit(v(DF0)) + 2*bit(v(DF1)) + 4*bit(v(DF2)) + 8*bit(v(DF3)) + 16*bit(v(DF4)))) * 1.155 / max(v(VRD), 0.5)
Bin s0 VSS V = v(IN) > v(VDD)/2 ? 1 : 0
B1 VSS s1 I = 1.145e-12/v(dl)*(buf(v(s0)) - v(s1))
B2 VSS s2 I = 1.145e-12/v(dl)*(buf(v(s1)) - v(s2))
B3 VSS s3 I = 1.145e-12/v(dl)*(buf(v(s2)) - v(s3))
B4 VSS s4 I = 1.145e-12/v(dl)*(buf(v(s3)) - v(s4))
B5 VSS s5 I = 1.145e-12/v(dl)*(buf(v(s4)) - v(s5))
B6 VSS s6 I = 1.145e-12/v(dl)*(buf(v(s5)) - v(s6))
B7 VSS s7 I = 1.145e-12/v(dl)*(buf(v(s6)) - v(s7))
B8 VSS s8 I = 1.145e-12/v(dl)*(buf(v(s7)) - v(s8))
B9 VSS s9 I = 1.145e-12/v(dl)*(buf(v(s8)) - v(s9))
B10 VSS s10 I = 1.145e-12/v(dl)*(buf(v(s9)) - v(s10))
B11 VSS s11 I = 1.145e-12/v(dl)*(buf(v(s10)) - v(s11))
B12 VSS s12 I = 1.145e-12/v(dl)*(buf(v(s11)) - v(s12))
B13 VSS s13 I = 1.145e-12/v(dl)*(buf(v(s12)) - v(s13))
B14 VSS s14 I = 1.145e-12/v(dl)*(buf(v(s13)) - v(s14))
B15 VSS s15 I = 1.145e-12/v(dl)*(buf(v(s14)) - v(s15))
B16 VSS s16 I = 1.145e-12/v(dl)*(buf(v(s15)) - v(s16))
C1 s1 VSS 0.1p
C2 s2 VSS 0.1p
C3 s3 VSS 0.1p
C4 s4 VSS 0.1p
C5 s5 VSS 0.1p
C6 s6 VSS 0.1p
C7 s7 VSS 0.1p
C8 s8 VSS 0.1p
C9 s9 VSS 0.1p
C10 s10 VSS 0.1p
C11 s11 VSS 0.1p
C12 s12 VSS 0.1p
C13 s13 VSS 0.1p
C14 s14 VSS 0.1p
C15 s15 VSS 0.1p
C16 s16 VSS 0.1p
Bout OUT VSS V = v(VDD)*buf(v(s16))
.ends dcdl
