* Edge extractor, behavioural view
* XSPICE digital primitives: a thermometer count (t_i is count >= i), cleared
* while SEL is high, windows retimed on the falling CK edge, flags latched at
* SEL rising before the clear reaches the count, and the slot flop, strobe and
* capture of the transistor view.
.subckt edgex CK SEL STEP K0 K1 K2 EN Q E1 E2 FAST SLOW QC TC VDD VSS
aadc [CK SEL STEP K0 K1 K2 EN Q] [dck dsel denable dk0 dk1 dk2 den dq] adc
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model and d_and(rise_delay=5p fall_delay=5p)
.model or d_or(rise_delay=5p fall_delay=5p)
.model inv d_inverter(rise_delay=5p fall_delay=5p)
.model xor d_xor(rise_delay=5p fall_delay=5p)
.model buf d_buffer(rise_delay=40p fall_delay=40p)
* clear slightly after SEL so the flags see the old count
aclr dsel clr buf
ahigh one one0 inv
.model zero d_pulldown
azero one zero
aone0 one0 t0 buf
ackb dck ckb inv
at1 t0 dck nul1 clr t1 tb1 dff
anul1 nul1 zero
at2 t1 dck nul2 clr t2 tb2 dff
anul2 nul2 zero
at3 t2 dck nul3 clr t3 tb3 dff
anul3 nul3 zero
at4 t3 dck nul4 clr t4 tb4 dff
anul4 nul4 zero
at5 t4 dck nul5 clr t5 tb5 dff
anul5 nul5 zero
at6 t5 dck nul6 clr t6 tb6 dff
anul6 nul6 zero
at7 t6 dck nul7 clr t7 tb7 dff
anul7 nul7 zero
at8 t7 dck nul8 clr t8 tb8 dff
anul8 nul8 zero
at9 t8 dck nul9 clr t9 tb9 dff
anul9 nul9 zero
at10 t9 dck nul10 clr t10 tb10 dff
anul10 nul10 zero
at11 t10 dck nul11 clr t11 tb11 dff
anul11 nul11 zero
at12 t11 dck nul12 clr t12 tb12 dff
anul12 nul12 zero
at13 t12 dck nul13 clr t13 tb13 dff
anul13 nul13 zero
at14 t13 dck nul14 clr t14 tb14 dff
anul14 nul14 zero
at15 t14 dck nul15 clr t15 tb15 dff
anul15 nul15 zero
* count equals n
aeq0 t1 eq0 inv
aeq1 [t1 tb2] eq1 and
aeq2 [t2 tb3] eq2 and
aeq3 [t3 tb4] eq3 and
aeq4 [t4 tb5] eq4 and
aeq5 [t5 tb6] eq5 and
aeq6 [t6 tb7] eq6 and
aeq7 [t7 tb8] eq7 and
aeq8 [t8 tb9] eq8 and
* K decode
ak0b dk0 k0b inv
ak1b dk1 k1b inv
ak5 [dk0 k1b dk2] k5 and
ak6 [k0b dk1 dk2] k6 and
ak7 [dk0 dk1 dk2] k7 and
aeqkm15 [k5 eq4] eqkm15 and
aeqkm16 [k6 eq5] eqkm16 and
aeqkm17 [k7 eq6] eqkm17 and
aeqkm1 [eqkm15 eqkm16 eqkm17] eqkm1 or
aeqk5 [k5 eq5] eqk5 and
aeqk6 [k6 eq6] eqk6 and
aeqk7 [k7 eq7] eqk7 and
aeqk [eqk5 eqk6 eqk7] eqk or
atk5 [k5 t5] tk5 and
atk6 [k6 t6] tk6 and
atk7 [k7 t7] tk7 and
atk [tk5 tk6 tk7] tk or
atk15 [k5 t6] tk15 and
atk16 [k6 t7] tk16 and
atk17 [k7 t8] tk17 and
atk1 [tk15 tk16 tk17] tk1 or
* slot flop: the enable taken on edge 1, a toggle on edge 3
aenhold [enr eq0b] enkeep and
aentake [denable eq0] entake and
aend [enkeep entake] end or
aeq0b eq0 eq0b inv
aenr end dck nul30 nul31 enr enrb dff
aslotx [dstep eq2] slotx xor
aslotd [slotx enr] slotd and
aslot slotd dck nul32 nul33 dstep dstepb dff
* strobe on edge 5 at FCW 8 and edge 4 at FCW 6 and 7, cleared on edge 1
astb8 [k7 eq4] stb8 and
ak7b k7 k7b inv
astb6 [k7b eq3] stb6 and
astbhold [stb eq0b] stbkeep and
astbd [stb8 stb6 stbkeep] stbd or
astb stbd dck nul34 nul35 stb stbb dff
* capture of the decision and the slot
acapq dq stb nul36 nul37 dqc dqcb dff
acapt dstep stb nul38 nul39 dtc dtcb dff
anul30 nul30 zero
anul31 nul31 zero
anul32 nul32 zero
anul33 nul33 zero
anul34 nul34 zero
anul35 nul35 zero
anul36 nul36 zero
anul37 nul37 zero
anul38 nul38 zero
anul39 nul39 zero
* windows
astepb dstep stepb inv
aw1t [dstep eqkm1] w1t and
aw1c [stepb eq0] w1c and
aw1n [w1t w1c] w1n or
aw2t [dstep eqk] w2t and
aw2c [stepb eq1] w2c and
aw2n [w2t w2c] w2n or
aw1 w1n ckb nul20 nul21 w1 w1b dff
aw2 w2n ckb nul22 nul23 w2 w2b dff
anul20 nul20 zero
anul21 nul21 zero
anul22 nul22 zero
anul23 nul23 zero
anul24 nul24 zero
anul25 nul25 zero
ae1 [dck w1 den] de1 and
ae2 [dck w2 den] de2 and
* flags at SEL rising
atkb tk slown inv
afast tk1 dsel nul24 nul25 dfast fastb dff
aslow slown dsel nul26 nul27 dslow slowb dff
anul26 nul26 zero
anul27 nul27 zero
aout [de1 de2 dfast dslow dqc dtc] [E1 E2 FAST SLOW QC TC] dac
.ends edgex
