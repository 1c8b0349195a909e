* Select strobe replica
* SELD follows SEL through copies of the cells that the injected edge passes
* from the mux to OUT0: stage 3's injection into a loaded copy of its outputs,
* stage 0 with its band banks and next-stage load, taps and a phase buffer into
* a spine-sized load. So SELD reaches the extractor ahead of the injected edge
* by the SEL lead at the mux, and every ring edge that passed the mux before SEL
* opened reaches CK before SELD.

.subckt seldly VR SEL SELB B0 B1 B2 SELD VDD VSS

* level to VR, as the replica edge arrives
xlevel SELB R VR VSS tap
xlevelb SEL RB VR VSS tap

* stage 3's injection, then stage 0
xinj VSS VSS R RB VSS VDD VDD VSS VSS VDD X XB VR VSS ring_stage
xcapx X B0 B1 B2 VDD VSS band_cap
xcapxb XB B0 B1 B2 VDD VSS band_cap
xtapx X XT VR VSS tap
xtapxb XB XTB VR VSS tap
xstage XB X VSS VSS VDD VSS VSS VDD VSS VDD Y YB VR VSS ring_stage
xcap Y B0 B1 B2 VDD VSS band_cap
xcapb YB B0 B1 B2 VDD VSS band_cap
xnext Y YB VSS VSS VDD VSS VSS VDD VSS VDD NA NAB VR VSS ring_stage

* taps and phase buffer
xtap Y T VR VSS tap
xtapb YB TB VR VSS tap
xbuf T TB SELD VDD VSS phbuf

* wire estimates and the spine-sized load
cr R VSS 2f
crb RB VSS 2f
cx X VSS 2f
cxb XB VSS 2f
cy Y VSS 2f
cyb YB VSS 2f
cxt XT VSS 20f
cxtb XTB VSS 20f
ct T VSS 20f
ctb TB VSS 20f
cseld SELD VSS 100f
.ends seldly
