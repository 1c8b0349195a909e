* Ring oscillator core

* One ring stage with its band banks and taps, as it is drawn
.subckt ring_slice A AB R RB EN ENB INJ INJB KICK ENC Y YB PY PYB B0 B1 B2 VR VRT VDD VSS
xstage A AB R RB EN ENB INJ INJB KICK ENC Y YB VR VSS ring_stage
xcapy Y B0 B1 B2 VDD VSS band_cap
xcapyb YB B0 B1 B2 VDD VSS band_cap
xtapy Y PY VRT VSS tap
xtapyb YB PYB VRT VSS tap
.ends ring_slice

.subckt ring VR VRR VRT REF SEL SELB B0 B1 B2 P0 P1 P2 P3 P4 P5 P6 P7 RX VDD VSS

* Reference path
* The replica runs from VRR, so the REF path takes no charge from the ring's supply. It
* carries no band bank; the injection devices of stage 3 give the injected edge the
* band's slope.
xrep REF RY RYB VRR VDD VSS replica
xreptap RY RT VRR VSS tap
xreptapb RYB RTB VRR VSS tap

* Window close, a copy of stage 3's injection into a copy of its outputs' stage load on VRR
* RX falls with the injected edge, so SEL closes a VDD-logic delay after it, whatever the
* VDD gates ahead of the replica do. The copy carries no band bank: in the heaviest bands at
* ss_hot it held SEL open past the ring's next transition at stage 3's input.
xrxinj VSS VSS RYB RY VSS VDD VDD VSS VSS VDD RX XB VRR VSS ring_stage
xrxtap RX XT VRR VSS tap
xrxtapb XB XTB VRR VSS tap
xrxnext XB RX VSS VSS VDD VSS VSS VDD VSS VDD NX NXB VRR VSS ring_stage

* Start in the differential mode
* A ring that leaves standby with every node equal settles into its common-mode latch, so
* stage 0 holds Y0 low until VR passes about 0.6 V. The other stages carry the same device, off.
xstart VR KICK VDD VSS ring_start

* Stages 0 to 2 keep their ring path on and their injection path off
xs0 YB3 Y3 VSS VSS VDD VSS VSS VDD KICK VDD Y0 YB0 P0 P4 B0 B1 B2 VR VRT VDD VSS ring_slice
xs1 Y0 YB0 VSS VSS VDD VSS VSS VDD VSS VDD Y1 YB1 P5 P1 B0 B1 B2 VR VRT VDD VSS ring_slice
xs2 Y1 YB1 VSS VSS VDD VSS VSS VDD VSS VDD Y2 YB2 P2 P6 B0 B1 B2 VR VRT VDD VSS ring_slice

* Stage 3 is the injection mux: SEL turns its ring path off and the replica's on, and SELB
* drives the canceller that takes back the charge its enables couple into VR
xs3 Y2 YB2 RYB RY SELB SEL SEL SELB VSS SELB Y3 YB3 P7 P3 B0 B1 B2 VR VRT VDD VSS ring_slice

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
cwxb XB VSS 2f

* Wire estimate, nets from other blocks
cwref REF VSS 10f
cwsel SEL VSS 10f
cwselb SELB VSS 10f
cwrx RX VSS 10f

.ends ring
