* Ring oscillator core

.subckt ring VR VRR REF SEL SELB B0 B1 B2 P0 P1 P2 P3 P4 P5 P6 P7 RX VDD VSS

* Reference path
* The replica runs from VRR, so the REF path takes no charge from the ring's supply. It
* carries no band bank; stage 0 gives the injected edge the band's own slope.
xrep REF RY RYB VRR VDD VSS replica
xreptap RY RT VRR VSS tap
xreptapb RYB RTB VRR VSS tap

* Window close, copies of mux 0, stage 0 and the next mux on VRR
* RX falls one stage delay after the injected edge, so SEL closes a stage delay of the
* band and corner after the REF edge at the mux, whatever the VDD gates do.
xrxmux VSS VSS RYB RY VDD VSS AX AXB VRR VSS inj_mux
xrxstage AX AXB RX XB VRR VSS ring_stage
xrxcap RX B0 B1 B2 VDD VSS band_cap
xrxcapb XB B0 B1 B2 VDD VSS band_cap
xrxnext RX XB VSS VSS VSS VDD NX NXB VRR VSS inj_mux
xrxtapb XB XT VRR VSS tap

* Stage 0 takes the replica edge during SEL
xmux0 YB3 Y3 RYB RY SEL SELB A0 AB0 VR VSS inj_mux
xst0 A0 AB0 Y0 YB0 VR VSS ring_stage

* Stages 1 to 3 keep their mux on the ring path for equal loading
xmux1 Y0 YB0 VSS VSS VSS VDD A1 AB1 VR VSS inj_mux
xst1 A1 AB1 Y1 YB1 VR VSS ring_stage
xmux2 Y1 YB1 VSS VSS VSS VDD A2 AB2 VR VSS inj_mux
xst2 A2 AB2 Y2 YB2 VR VSS ring_stage
xmux3 Y2 YB2 VSS VSS VSS VDD A3 AB3 VR VSS inj_mux
xst3 A3 AB3 Y3 YB3 VR VSS ring_stage

* Band banks
xcap0 Y0 B0 B1 B2 VDD VSS band_cap
xcap1 YB1 B0 B1 B2 VDD VSS band_cap
xcap2 Y2 B0 B1 B2 VDD VSS band_cap
xcap3 YB3 B0 B1 B2 VDD VSS band_cap
xcap4 YB0 B0 B1 B2 VDD VSS band_cap
xcap5 Y1 B0 B1 B2 VDD VSS band_cap
xcap6 YB2 B0 B1 B2 VDD VSS band_cap
xcap7 Y3 B0 B1 B2 VDD VSS band_cap

* Phase taps, inverting: P_k rises when its node falls
xtap0 Y0 P0 VR VSS tap
xtap1 YB1 P1 VR VSS tap
xtap2 Y2 P2 VR VSS tap
xtap3 YB3 P3 VR VSS tap
xtap4 YB0 P4 VR VSS tap
xtap5 Y1 P5 VR VSS tap
xtap6 YB2 P6 VR VSS tap
xtap7 Y3 P7 VR VSS tap

* Wire estimate, local nets
cw0 Y0 VSS 2f
cw1 YB1 VSS 2f
cw2 Y2 VSS 2f
cw3 YB3 VSS 2f
cw4 YB0 VSS 2f
cw5 Y1 VSS 2f
cw6 YB2 VSS 2f
cw7 Y3 VSS 2f
cwa0 A0 VSS 2f
cwa1 A1 VSS 2f
cwa2 A2 VSS 2f
cwa3 A3 VSS 2f
cwb0 AB0 VSS 2f
cwb1 AB1 VSS 2f
cwb2 AB2 VSS 2f
cwb3 AB3 VSS 2f
cwr RY VSS 2f
cwrb RYB VSS 2f
cwt RT VSS 2f
cwtb RTB VSS 2f
cwax AX VSS 2f
cwaxb AXB VSS 2f
cwxb XB VSS 2f

* Wire estimate, nets from other blocks
cwref REF VSS 10f
cwsel SEL VSS 10f
cwselb SELB VSS 10f
cwrx RX VSS 10f

.ends ring
