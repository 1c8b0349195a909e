* Tuning DAC

* Each group is one set of unit devices under an instance m=, and every device in the
* leaves has m=1. ngspice's default mode replaces a device's own m with the instance m= in
* every instance of the leaf, and only ngbehavior=hsa multiplies the two. An MSB group has
* 32 sources to a switch pair, so its sources (dac_unit) and its switch pair (dac_switch)
* are placed as two instances. The fixed share stays in MSB units, because as 800 LSB
* units its switches slowed the DAC's settling to 0.1 LSB.
.subckt dac IBN M0 M1 M2 M3 M4 L0 L1 L2 L3 L4 L5 INJ IDAC VDD VSS

* Bias filter before every unit's gate, shorted until injection is on
xfilter IBN INJ IBNF VDD VSS bias_filter

* Fixed share, 25 MSB units always steered to IDAC
xfixed_source IBNF XFIXED VSS dac_unit m=800
xfixed XFIXED VDD IDAC VDD VSS DUMP dac_switch m=25

* MSB field, 32 unit sources a switch pair
xm0_source IBNF XM0 VSS dac_unit m=32
xm0 XM0 M0 IDAC VDD VSS DUMP dac_switch
xm1_source IBNF XM1 VSS dac_unit m=64
xm1 XM1 M1 IDAC VDD VSS DUMP dac_switch m=2
xm2_source IBNF XM2 VSS dac_unit m=128
xm2 XM2 M2 IDAC VDD VSS DUMP dac_switch m=4
xm3_source IBNF XM3 VSS dac_unit m=256
xm3 XM3 M3 IDAC VDD VSS DUMP dac_switch m=8
xm4_source IBNF XM4 VSS dac_unit m=512
xm4 XM4 M4 IDAC VDD VSS DUMP dac_switch m=16

* LSB field
xl0 IBNF L0 IDAC VDD VSS DUMP dac_lsb
xl1 IBNF L1 IDAC VDD VSS DUMP dac_lsb m=2
xl2 IBNF L2 IDAC VDD VSS DUMP dac_lsb m=4
xl3 IBNF L3 IDAC VDD VSS DUMP dac_lsb m=8
xl4 IBNF L4 IDAC VDD VSS DUMP dac_lsb m=16
xl5 IBNF L5 IDAC VDD VSS DUMP dac_lsb m=32

* Dump load, a copy of the header's diode
* The steered-off current goes into a diode at IDAC's level instead of VDD, so a
* switched group's X node holds still and no code step kicks the gate line; each kick had
* held the DAC low by 0.5 % for 150 ns. Thirty-six of the header's 96 W 4 L 1
* devices match the dump current at the FCW 8 lock code.
xdump DUMP DUMP VDD VDD sky130_fd_pr__pfet_01v8 L=1.0 W=4.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=36 m=36

* Wire load on the code inputs and the filtered gate line, IBN and IDAC carry theirs in the top
cibnf IBNF VSS 10f
cinj INJ VSS 10f
cm0 M0 VSS 10f
cm1 M1 VSS 10f
cm2 M2 VSS 10f
cm3 M3 VSS 10f
cm4 M4 VSS 10f
cl0 L0 VSS 10f
cl1 L1 VSS 10f
cl2 L2 VSS 10f
cl3 L3 VSS 10f
cl4 L4 VSS 10f
cl5 L5 VSS 10f

.ends dac
