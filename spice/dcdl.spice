* Digitally controlled delay line

.subckt dcdl IN DC0 DC1 DC2 DC3 DC4 DF0 DF1 DF2 DF3 DF4 VRD OUT VDD VSS

* coarse taps on DC<4:1>, fine stage with the half coarse step on DC0
xcoarse IN DC1 DC2 DC3 DC4 VRD MID VDD VSS dcdl_coarse
xfine MID DF0 DF1 DF2 DF3 DF4 DC0 VRD OUT VDD VSS dcdl_fine

* estimated wiring between the leaves
cmid MID VSS 2f

.ends
