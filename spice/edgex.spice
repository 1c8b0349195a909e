* Edge extractor

.subckt edgex CK SEL STEP K0 K1 K2 EN Q E1 E2 FAST SLOW QC TC VDD VSS

* selector and counter logic
xsel CK SEL T K0 K1 K2 EN Q0 Q1 Q2 Q3 QB0 QB1 QB2 QB3 NS S SPB FQ FQB SQ SQB W1R W2R
+ CKI CKB CLRB D0 D1 D2 D3 W1N FD SD E1 E2 FAST SLOW VDD VSS edge_sel

* count, preset to 9-K on the edge after the clear
* Only the count bits keep lvt nmos: they must toggle at the ring's highest rate.
xbit0 D0 CKI Q0 QB0 VDD VSS tspc_dff_lvt
xbit1 D1 CKI Q1 QB1 VDD VSS tspc_dff_lvt
xbit2 D2 CKI Q2 QB2 VDD VSS tspc_dff_lvt
xbit3 D3 CKI Q3 QB3 VDD VSS tspc_dff_lvt

* clear sampler and its one-edge delay
* CLRB is asynchronous to CK. The count and the flags take it only through this
* flop, so they always act on one decision.
xclear CLRB CKI NS S VDD VSS tspc_dff
xfirst S CKI SP SPB VDD VSS tspc_dff

* window 1, one edge ahead, then both windows retimed on the falling edge
* The window flops pass QB to the edge gates: it settles one stage sooner, and
* its clock glitch falls while CK is low.
xahead W1N CKI W1 W1B VDD VSS tspc_dff
xwin1 W1B CKB W1RB W1R VDD VSS tspc_dff
xwin2 W1RB CKB W2RB W2R VDD VSS tspc_dff

* flags, refreshed every edge and loaded once a cycle
xfast FD CKI FQ FQB VDD VSS tspc_dff
xslow SD CKI SQ SQB VDD VSS tspc_dff

* shift the sampled clear to edges 3, 4 and 5
xshift2 CKI SP VSS VSS VDD VDD S2 sky130_fd_sc_hd__dfxtp_1
xshift3 CKI S2 VSS VSS VDD VDD S3 sky130_fd_sc_hd__dfxtp_1
xshift4 CKI S3 VSS VSS VDD VDD S4 sky130_fd_sc_hd__dfxtp_1

* register the TRACK enable on edge 1
* STEP comes from the logic on REF falling, which at FCW 6 can fall near
* edge 3, so the slot flop toggles from this copy and never from STEP itself.
xenable CKI STEP S VSS VSS VDD VDD ENR sky130_fd_sc_hd__edfxtp_1

* slot flop: toggles on edge 3 while enabled, rests at CAL otherwise
* T and the capture below are static, because a dynamic flop loses a stored
* 1 within a microsecond at ss_hot once the ring stops.
xslotx T S2 VSS VSS VDD VDD TX sky130_fd_sc_hd__xor2_1
xslotd TX ENR VSS VSS VDD VDD TD sky130_fd_sc_hd__and2_1
xslot CKI TD VSS VSS VDD VDD T sky130_fd_sc_hd__dfxtp_1

* strobe: set on edge 5 at FCW 8 and edge 4 at FCW 6 and 7, cleared on edge 1
xfcw8 K0 K1 VSS VSS VDD VDD F8 sky130_fd_sc_hd__and2_1
xstrobe_sel S3 S4 F8 VSS VSS VDD VDD SN sky130_fd_sc_hd__mux2_1
xstrobe_d STB NS SN VSS VSS VDD VDD STBD sky130_fd_sc_hd__a21o_1
xstrobe CKI STBD VSS VSS VDD VDD STB sky130_fd_sc_hd__dfxtp_1

* capture the BBPD decision and the slot on the strobe
xcapq STB Q VSS VSS VDD VDD QCI sky130_fd_sc_hd__dfxtp_1
xcapt STB T VSS VSS VDD VDD TCI sky130_fd_sc_hd__dfxtp_1
xqcbuf QCI VSS VSS VDD VDD QC sky130_fd_sc_hd__buf_2
xtcbuf TCI VSS VSS VDD VDD TC sky130_fd_sc_hd__buf_2

* estimated local wiring
c1 CKI VSS 2f
c2 CKB VSS 2f
c3 CLRB VSS 2f
c4 Q0 VSS 2f
c5 Q1 VSS 2f
c6 Q2 VSS 2f
c7 Q3 VSS 2f
c8 QB0 VSS 2f
c9 QB1 VSS 2f
c10 QB2 VSS 2f
c11 QB3 VSS 2f
c12 D0 VSS 2f
c13 D1 VSS 2f
c14 D2 VSS 2f
c15 D3 VSS 2f
c16 NS VSS 2f
c17 S VSS 2f
c18 SPB VSS 2f
c19 W1N VSS 2f
c20 W1B VSS 2f
c21 W1R VSS 2f
c22 W1RB VSS 2f
c23 W2R VSS 2f
c24 FD VSS 2f
c25 SD VSS 2f
c26 FQ VSS 2f
c27 FQB VSS 2f
c28 SQ VSS 2f
c29 SQB VSS 2f
c30 S2 VSS 2f
c31 S3 VSS 2f
c32 S4 VSS 2f
c33 ENR VSS 2f
c34 T VSS 2f
c35 TX VSS 2f
c36 TD VSS 2f
c37 F8 VSS 2f
c38 SN VSS 2f
c39 STBD VSS 2f
c40 STB VSS 2f
c41 QCI VSS 2f
c42 TCI VSS 2f

.ends edgex
