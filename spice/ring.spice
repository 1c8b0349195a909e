* Ring oscillator core

* One mux and ring stage with their band banks and taps, as they are drawn
* The taps run from VRT, so their current, about a third of the ring's, is not taken from VR.
.subckt ring_slice A AB R RB SEL SELB Y YB PY PYB B0 B1 B2 VR VRT VDD VSS
xmux A AB R RB SEL SELB M MB VR VSS inj_mux
xstage M MB Y YB VR VSS ring_stage
xcapy Y B0 B1 B2 VDD VSS band_cap
xcapyb YB B0 B1 B2 VDD VSS band_cap
xtapy Y PY VRT VSS tap
xtapyb YB PYB VRT VSS tap

* Wire estimate on the mux outputs
cwm M VSS 2f
cwmb MB VSS 2f
.ends ring_slice

.subckt ring VR VRR VRT REF SEL SELB B0 B1 B2 P0 P1 P2 P3 P4 P5 P6 P7 RX SELD VDD VSS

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

* Select strobe, copies of the injected edge's path on VRR
* SELD follows SEL through the replica's output stage, mux 0, stage 0 with its band
* bank and next mux, the taps and a phase buffer into a spine-sized load, so it leads
* the injected edge at OUT0 by about SEL's lead at the mux, at every band and corner.
* The copies run from VRR beside the replica, so the strobe's charge once a cycle stays
* off VRT and the ring's taps; strobe taps on VRT moved SELD by only 8 ps at ff_cold.
* Buffer SEL and SELB for the level stage, so its gates do not slow the select window
xsdbuf SEL SELN VDD VSS tap
xsdbufb SELB SELBN VDD VSS tap
xsdlevel SELN SELBN SR SRB VRR VSS ring_stage
xsdmux VSS VSS SR SRB VDD VSS SA SAB VRR VSS inj_mux
xsdstage SA SAB SY SYB VRR VSS ring_stage
xsdcap SY B0 B1 B2 VDD VSS band_cap
xsdcapb SYB B0 B1 B2 VDD VSS band_cap
xsdnext SY SYB VSS VSS VSS VDD SN SNB VRR VSS inj_mux
xsdtap SY ST VRR VSS tap
xsdtapb SYB STB VRR VSS tap
xsdbuf ST STB SELD VDD VSS phbuf

* Stage 0 takes the replica edge during SEL
xs0 YB3 Y3 RYB RY SEL SELB Y0 YB0 P0 P4 B0 B1 B2 VR VRT VDD VSS ring_slice

* Stages 1 to 3 keep their mux on the ring path for equal loading
xs1 Y0 YB0 VSS VSS VSS VDD Y1 YB1 P5 P1 B0 B1 B2 VR VRT VDD VSS ring_slice
xs2 Y1 YB1 VSS VSS VSS VDD Y2 YB2 P2 P6 B0 B1 B2 VR VRT VDD VSS ring_slice
xs3 Y2 YB2 VSS VSS VSS VDD Y3 YB3 P7 P3 B0 B1 B2 VR VRT VDD VSS ring_slice

* Wire estimate, local nets
cw0 Y0 VSS 2f
cw1 YB1 VSS 2f
cw2 Y2 VSS 2f
cw3 YB3 VSS 2f
cw4 YB0 VSS 2f
cw5 Y1 VSS 2f
cw6 YB2 VSS 2f
cw7 Y3 VSS 2f
cwr RY VSS 2f
cwrb RYB VSS 2f
cwt RT VSS 2f
cwtb RTB VSS 2f
cwax AX VSS 2f
cwaxb AXB VSS 2f
cwxb XB VSS 2f
cwseln SELN VSS 2f
cwselbn SELBN VSS 2f
cwsr SR VSS 2f
cwsrb SRB VSS 2f
cwsa SA VSS 2f
cwsab SAB VSS 2f
cwsy SY VSS 2f
cwsyb SYB VSS 2f
cwsn SN VSS 2f
cwsnb SNB VSS 2f

* Tap and spine loads of the strobe, as on P0 and OUT0
cwst ST VSS 20f
cwstb STB VSS 20f
cwseld SELD VSS 100f

* Wire estimate, nets from other blocks
cwref REF VSS 10f
cwsel SEL VSS 10f
cwselb SELB VSS 10f
cwrx RX VSS 10f

.ends ring
