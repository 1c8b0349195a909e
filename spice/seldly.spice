* Select strobe replica
* SELD follows SEL through copies of the cells that the injected edge passes
* from the mux to OUT0: mux, ring stage with its band bank and next mux, taps
* and a phase buffer into a spine-sized load. So SELD reaches the extractor
* ahead of the injected edge by the SEL lead at the mux, and every ring edge
* that passed the mux before SEL opened reaches CK before SELD.

.subckt seldly VR SEL SELB B0 B1 B2 SELD VDD VSS

* level to VR, as the replica edge arrives
xlevel SELB R VR VSS tap
xlevelb SEL RB VR VSS tap

* mux held on its injection path, then stage 0
xmux VSS VSS R RB VDD VSS A AB VR VSS inj_mux
xstage A AB Y YB VR VSS ring_stage
xcap Y B0 B1 B2 VDD VSS band_cap
xcapb YB B0 B1 B2 VDD VSS band_cap
xnext Y YB VSS VSS VSS VDD NA NAB VR VSS inj_mux

* taps and phase buffer
xtap Y T VR VSS tap
xtapb YB TB VR VSS tap
xbuf T TB SELD VDD VSS phbuf

* wire estimates and the spine-sized load
cr R VSS 2f
crb RB VSS 2f
ca A VSS 2f
cab AB VSS 2f
cy Y VSS 2f
cyb YB VSS 2f
cna NA VSS 2f
cnab NAB VSS 2f
ct T VSS 20f
ctb TB VSS 20f
cseld SELD VSS 100f
.ends seldly
