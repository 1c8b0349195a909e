Botlock logic in d_cosim, 24 reference cycles

.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supplies
vdd vdd 0 {vdd}

* Reference clock and reset through kit cells
vref ref_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
xrefbuf ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
cref ref 0 10f
vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
xrstbuf rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* Captures and flags, levels moved 1 ns into a cycle
* TC alternates from cycle 7, so cycles 14 to 23 read TRACK and CAL captures in turn.
vqc qc_src 0 pwl(0 0 151n 0 151.1n {vdd} 161n {vdd} 161.1n 0 191n 0 191.1n {vdd} 201n {vdd} 201.1n 0 211n 0
+ 211.1n {vdd} 221n {vdd} 221.1n 0 231n 0 231.1n {vdd})
vtc tc_src 0 pwl(0 0 71n 0 71.1n {vdd} 81n {vdd} 81.1n 0 91n 0 91.1n {vdd} 101n {vdd} 101.1n 0 111n 0
+ 111.1n {vdd} 121n {vdd} 121.1n 0 131n 0 131.1n {vdd} 141n {vdd} 141.1n 0 151n 0 151.1n {vdd} 161n {vdd}
+ 161.1n 0 171n 0 171.1n {vdd} 181n {vdd} 181.1n 0 191n 0 191.1n {vdd} 201n {vdd} 201.1n 0 211n 0
+ 211.1n {vdd} 221n {vdd} 221.1n 0 231n 0 231.1n {vdd})
vslow slow_src 0 pwl(0 0 191n 0 191.1n {vdd} 201n {vdd} 201.1n 0)
vfast fast_src 0 pwl(0 0 211n 0 211.1n {vdd} 221n {vdd} 221.1n 0)
xqcbuf qc_src 0 0 vdd vdd qc sky130_fd_sc_hd__buf_2
xtcbuf tc_src 0 0 vdd vdd tc sky130_fd_sc_hd__buf_2
xslowbuf slow_src 0 0 vdd vdd slow sky130_fd_sc_hd__buf_2
xfastbuf fast_src 0 0 vdd vdd fast sky130_fd_sc_hd__buf_2

* Into the logic
* The bridge thresholds sit at mid-supply with no band between them, because
* a level between in_low and in_high reads as unknown and would clock the logic twice.
ain [ref rst_n qc tc fast slow] [ref_d rst_d qc_d tc_d fast_d slow_d] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Logic
* The output delay stands for the clock-to-output time of the logic's flip-flops.
alogic [ref_d rst_d qc_d tc_d fast_d slow_d]
+ [step_d k0_d k1_d k2_d b0_d b1_d b2_d m0_d m1_d m2_d m3_d m4_d
+ l0_d l1_d l2_d l3_d l4_d l5_d dc0_d dc1_d dc2_d dc3_d dc4_d
+ df0_d df1_d df2_d df3_d df4_d en_d inj_d] ctrl
.model ctrl d_cosim simulation="ivlng" delay=300p
+ sim_args=["build/cosim/loop_cosim.vvp" "+preload:tests/rtl/smoke_preload.txt" "+codes:build/cosim/smoke_codes.txt"]

* Out of the logic
aout [step_d k0_d k1_d k2_d b0_d b1_d b2_d m0_d m1_d m2_d m3_d m4_d
+ l0_d l1_d l2_d l3_d l4_d l5_d dc0_d dc1_d dc2_d dc3_d dc4_d
+ df0_d df1_d df2_d df3_d df4_d en_d inj_d]
+ [step_l k0_l k1_l k2_l b0_l b1_l b2_l m0_l m1_l m2_l m3_l m4_l
+ l0_l l1_l l2_l l3_l l4_l l5_l dc0_l dc1_l dc2_l dc3_l dc4_l
+ df0_l df1_l df2_l df3_l df4_l en_l inj_l] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* Kit buffers to the analog nets, each loaded as a net between blocks
.subckt drive in out vdd
xbuf in 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
cwire out 0 10f
.ends
xstep step_l step vdd drive
xk0 k0_l k0 vdd drive
xk1 k1_l k1 vdd drive
xk2 k2_l k2 vdd drive
xb0 b0_l b0 vdd drive
xb1 b1_l b1 vdd drive
xb2 b2_l b2 vdd drive
xm0 m0_l m0 vdd drive
xm1 m1_l m1 vdd drive
xm2 m2_l m2 vdd drive
xm3 m3_l m3 vdd drive
xm4 m4_l m4 vdd drive
xl0 l0_l l0 vdd drive
xl1 l1_l l1 vdd drive
xl2 l2_l l2 vdd drive
xl3 l3_l l3 vdd drive
xl4 l4_l l4 vdd drive
xl5 l5_l l5 vdd drive
xdc0 dc0_l dc0 vdd drive
xdc1 dc1_l dc1 vdd drive
xdc2 dc2_l dc2 vdd drive
xdc3 dc3_l dc3 vdd drive
xdc4 dc4_l dc4 vdd drive
xdf0 df0_l df0 vdd drive
xdf1 df1_l df1 vdd drive
xdf2 df2_l df2 vdd drive
xdf3 df3_l df3 vdd drive
xdf4 df4_l df4 vdd drive
xen en_l en vdd drive

.control
set num_threads=1
tran 10p 240n
rusage time

* Decode the codes on the analog nets
let half = 0.9
let step_code = v(step) gt half
let en_code = v(en) gt half
let k_code = (v(k0) gt half) + 2 * (v(k1) gt half) + 4 * (v(k2) gt half)
let band_code = (v(b0) gt half) + 2 * (v(b1) gt half) + 4 * (v(b2) gt half)
let m_code = (v(m0) gt half) + 2 * (v(m1) gt half) + 4 * (v(m2) gt half) + 8 * (v(m3) gt half) + 16 * (v(m4) gt half)
let l_code = (v(l0) gt half) + 2 * (v(l1) gt half) + 4 * (v(l2) gt half) + 8 * (v(l3) gt half) + 16 * (v(l4) gt half) + 32 * (v(l5) gt half)
let dc_code = (v(dc0) gt half) + 2 * (v(dc1) gt half) + 4 * (v(dc2) gt half) + 8 * (v(dc3) gt half) + 16 * (v(dc4) gt half)
let df_code = (v(df0) gt half) + 2 * (v(df1) gt half) + 4 * (v(df2) gt half) + 8 * (v(df3) gt half) + 16 * (v(df4) gt half)

* Expected codes 4 ns after each falling edge
* Cycles 0 to 4 carry the preload writes with EN low. TRACK starts at cycle 5
* with STEP held high, and its first eight captures are ignored while VR
* charges. Then TRACK down, CAL q=1 at DF 0, where the four-step stride
* stops and ends, TRACK down, CAL up by one, TRACK down, a CAL capture with
* SLOW (dropped), TRACK up by SLOW, a CAL capture with FAST (dropped), TRACK
* down by FAST, CAL down by one. The word moves half an LSB a decision, so L
* dithers around it.
compose expect_step values 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose expect_en values 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose expect_band values 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5
compose expect_m values 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20
compose expect_l values 32 63 63 63 63 63 63 63 63 63 63 63 63 63 62 63 62 62 61 62 62 63 61 62
compose expect_dc values 16 16 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10
compose expect_df values 16 16 16 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 0

* Compare each cycle
* Every value is reset first, so a measure that finds nothing cannot pass on a stale one.
let failures = 0
let cycle = 0
dowhile cycle lt 24
  let sample = cycle * 10n + 9n
  let got_step = -1
  let got_en = -1
  let got_k = -1
  let got_band = -1
  let got_m = -1
  let got_l = -1
  let got_dc = -1
  let got_df = -1
  meas tran got_step find step_code at=$&sample
  meas tran got_en find en_code at=$&sample
  meas tran got_k find k_code at=$&sample
  meas tran got_band find band_code at=$&sample
  meas tran got_m find m_code at=$&sample
  meas tran got_l find l_code at=$&sample
  meas tran got_dc find dc_code at=$&sample
  meas tran got_df find df_code at=$&sample
  let index = cycle
  let wrong = (got_step ne expect_step[index]) + (got_band ne expect_band[index])
  let wrong = wrong + (got_m ne expect_m[index]) + (got_l ne expect_l[index])
  let wrong = wrong + (got_dc ne expect_dc[index]) + (got_df ne expect_df[index])
  let wrong = wrong + (got_en ne expect_en[index]) + (got_k ne 7)
  echo "cosim_smoke: cycle $&cycle step $&got_step band $&got_band M $&got_m L $&got_l DC $&got_dc DF $&got_df EN $&got_en K $&got_k mismatches $&wrong"
  let failures = failures + wrong
  let cycle = cycle + 1
end

* Time STEP against the REF falling edge that sets it, and hold it high after
* The delay starts at a sentinel, so a measure that finds no edge fails the check.
let rise_delay = -1
let step_low = -1
meas tran ref_fall_6 when v(ref)=0.9 fall=6
meas tran step_rise_1 when v(step)=0.9 rise=1
meas tran step_low min v(step) from=57n to=240n
let rise_delay = (step_rise_1 - ref_fall_6) * 1e9
if rise_delay lt 0 or rise_delay gt 1 or step_low lt 0.9
  let failures = failures + 1
end
let ref_fall_ns = ref_fall_6 * 1e9
echo "cosim_smoke.ref_fall_ns = $&ref_fall_ns"
echo "cosim_smoke.step_rise_delay_ns = $&rise_delay"
echo "cosim_smoke.step_low_v = $&step_low"
echo "cosim_smoke.failures = $&failures"
if failures gt 0
  echo "cosim_smoke: FAIL"
  quit 1
end
echo "cosim_smoke: pass"
.endc
.end
