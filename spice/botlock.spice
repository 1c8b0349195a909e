* Botlock analog top
* Wire loads are estimates until the blocks are drawn: 10 fF between blocks,
* 20 fF on each phase tap, 100 fF of clock spine on each output.

.subckt botlock REF EN INJ STEP K0 K1 K2 B0 B1 B2 M0 M1 M2 M3 M4 L0 L1 L2 L3 L4 L5
+ DC0 DC1 DC2 DC3 DC4 DF0 DF1 DF2 DF3 DF4 QC TC FAST SLOW
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 VDD VSS

* bias and tuning
* The bias stays on in standby, so the DAC is ready when the ring restarts.
xbias VDD ibn VDD VSS bias
xdac ibn M0 M1 M2 M3 M4 L0 L1 L2 L3 L4 L5 INJ idac VDD VSS dac
xheader idac EN vr vrd vrr vrt VDD VSS header
cibn ibn VSS 10f
cidac idac VSS 10f
cvr vr VSS 10f
cvrd vrd VSS 10f
cvrr vrr VSS 10f
cvrt vrt VSS 10f

* oscillator
xsel REF rx sel selb VDD VSS selpulse
xring vr vrr vrt REF sel selb B0 B1 B2 p0 p1 p2 p3 p4 p5 p6 p7 rx seld VDD VSS ring
csel sel VSS 10f
cselb selb VSS 10f
cseld seld VSS 10f
cp0 p0 VSS 20f
cp1 p1 VSS 20f
cp2 p2 VSS 20f
cp3 p3 VSS 20f
cp4 p4 VSS 20f
cp5 p5 VSS 20f
cp6 p6 VSS 20f
cp7 p7 VSS 20f

* phase buffers into the clock spine
xbuf0 p0 p4 OUT0 VDD VSS phbuf
xbuf1 p1 p5 OUT1 VDD VSS phbuf
xbuf2 p2 p6 OUT2 VDD VSS phbuf
xbuf3 p3 p7 OUT3 VDD VSS phbuf
xbuf4 p4 p0 OUT4 VDD VSS phbuf
xbuf5 p5 p1 OUT5 VDD VSS phbuf
xbuf6 p6 p2 OUT6 VDD VSS phbuf
xbuf7 p7 p3 OUT7 VDD VSS phbuf
cout0 OUT0 VSS 100f
cout1 OUT1 VSS 100f
cout2 OUT2 VSS 100f
cout3 OUT3 VSS 100f
cout4 OUT4 VSS 100f
cout5 OUT5 VSS 100f
cout6 OUT6 VSS 100f
cout7 OUT7 VSS 100f

* frequency-tracking path
xedgex OUT0 seld STEP K0 K1 K2 EN q e1 e2 FAST SLOW QC TC VDD VSS edgex
xdcdl e1 DC0 DC1 DC2 DC3 DC4 DF0 DF1 DF2 DF3 DF4 vrd e1d VDD VSS dcdl
xbbpd e2 e1d q qb VDD VSS bbpd
ce1 e1 VSS 10f
.ends botlock
