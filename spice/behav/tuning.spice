* Bias, DAC and header, behavioural views
* The DAC sinks I_fixed + I_LSB*code from the header diode; the header turns
* the mirrored current into VR along a straight line fitted by hand to a
* starved ring, and VRD, VRR and VRT copy VR.
.subckt bias EN IBN VDD VSS
Bibn IBN VSS V = v(EN) > 0.9 ? 0.6 : 0
.ends bias

.subckt dac IBN M0 M1 M2 M3 M4 L0 L1 L2 L3 L4 L5 INJ IDAC VDD VSS
.func bit(x) {x > 0.9 ? 1 : 0}
Bcode IDAC VSS I = (v(IBN) > 0.3 ? 1 : 0) * (80u + 0.1u*(32*(bit(v(M0)) + 2*bit(v(M1)) + 4*bit(v(M2)) + 8*bit(v(M3)) + 16*bit(v(M4))) + bit(v(L0)) + 2*bit(v(L1)) + 4*bit(v(L2)) + 8*bit(v(L3)) + 16*bit(v(L4)) + 32*bit(v(L5))))
.ends dac

.subckt header IDAC EN VR VRD VRR VRT VDD VSS
Vdiode VDD IDAC 0.8
* The source adds back the ring's current times Rvr, so VR does not sag with load.
Bvr vrx VSS V = v(EN) > 0.9 ? 0.85 + 2000*i(Vdiode) + 100*i(Vload) : 0
Rvr vrx vrs 100
Cvr vrs VSS 20p
Vload vrs VR 0
Evrd VRD VSS VR VSS 1
Evrr VRR VSS VR VSS 1
Evrt VRT VSS VR VSS 1
.ends header
