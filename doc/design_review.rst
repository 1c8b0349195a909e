Design review
=============

The plan was reviewed before circuit work by reviewers who had only the
specification, its limits and the plan. They worked concrete cases through it
and reported faults with a failing case each. The plan was then fixed. Later
changes to the architecture were reviewed the same way, by a reviewer who saw
only the specification and the changed plan.

A case marked *pending* names a part that is not built yet. Its row or case is
listed in ``signoff/pending`` until it is.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Standby exit through DCDL calibration and DAC search throws the held
       codes away: at tt, FCW 8, relock takes 40 to 84 reference cycles
       against 16.
     - high
     - Standby exit goes straight to TRACK with the held band, M, L, DC and DF.
     - logic bench case ``standby_exit``; pending: rows ``relock`` (model) and
       ``wake`` (transistor loop).
   * - R2
     - A DAC that moves a third of the ring current cannot give a 1.4:1 band,
       because VR rises with current.
     - high
     - The code-controlled DAC current exceeds the fixed share at full scale
       (105.5 uA against 80 uA, a current ratio of 2.3).
     - row ``band_span`` (tuning bench).
   * - R3
     - A tap on P0 alone slows stage 0 and gives 12 to 26 ps of spacing error.
     - high
     - Every ring node carries an identical tap, and each tap drives one phase
       buffer input. The extractor clock is OUT0.
     - pending: row ``phase_spacing`` (extracted ring).
   * - R4
     - Buffers on VDD switch at 0.9 V while the ring swings 0 to VR, which
       gives 5 to 10 % of duty error.
     - high
     - Each phase buffer restores from its complementary pair and switches at
       their crossing.
     - row ``duty`` (buffers bench).
   * - R5
     - With a DCDL range equal to the T0 range, a 30 ps path offset leaves
       calibration at the end of the range at ss_hot.
     - high
     - The DCDL covers 1.20 to 1.72 ns. A DCDL code at either end blocks lock
       and sets a status bit.
     - rows ``dcdl_low`` and ``dcdl_high``; logic bench case
       ``calibration_fails``.
   * - R6
     - A fast ring passes edge K before the TRACK window opens and is read as
       too slow; a 3-bit counter aliases edge K+8.
     - high
     - A 4-bit saturating counter, cleared by every injection, and the FAST
       and SLOW flags that override the BBPD in TRACK.
     - row ``counter_speed``; own row ``counter_flags``; logic bench cases
       ``ring_2x_fast``, ``ring_2x_slow``, ``preload_2x_fast`` and
       ``preload_2x_slow``.
   * - R7
     - The transistor loop cannot start from preset codes, so it would need
       about 530 reference cycles from reset.
     - high
     - Code registers can be written as a preload that starts the logic in
       TRACK. The loop bench runs its loop deck until the lock measure has
       held for 12 reference cycles, or for 48 cycles at most.
     - row ``lock_typical`` (loop bench), unmet and listed: the injected ring
       is disturbed (see the design notes).
   * - R8
     - At FCW 6 the logic samples the CAL decision before the BBPD has
       resolved.
     - medium
     - The BBPD resolves 1 ps within 0.4 ns at every corner.
     - row ``bbpd_resolve``.
   * - R9
     - Band search keeps a band that cannot reach the target, and band hops
       re-centre the DAC.
     - medium
     - DSAR verifies the band and hops without re-centring. An FCW write
       restarts at BAND.
     - logic bench cases ``ring_2x_fast``, ``no_band`` and
       ``fcw_change_locked``.
   * - R10
     - The DCDL step scales with gate delay but the DAC step does not, so
       ``k_match`` leaves 0.5 to 2 at ss_hot.
     - medium
     - The DCDL runs from VRD, a copy of the ring supply.
     - pending: row ``k_match`` (model).

Second review of the plan
-------------------------

A second set of cases C1 to C5 was found by reading the plan and the
specification. Each was worked through the first loop's design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A ring 2 to 12 % fast passes its own edge FCW before SEL opens. The
       second window passes that edge instead of the injected one, the BBPD
       sees a tie and FAST stays low, so lock can be reported at 830 MHz.
     - high
     - The extractor counts in CK's time frame from SELD (see D1) and sets
       FAST when the ring's own edge FCW was counted before the injection.
     - own row ``counter_flags`` (ring 2, 5, 8 and 12 % fast, 10 % slow):
       still unmet at the edges of the injection window and listed.
   * - C2
     - A current mirrored into the mostly idle DCDL does not make VRD follow
       VR, and the 7.5 and 12.5 ns spacing of the DCDL pulses gives a 30 ps
       difference between CAL and TRACK.
     - high
     - VRD is a flipped-voltage follower of VR with 3.4 pF of decoupling and
       a bleed. The dcdl bench drives the DCDL with the loop's pulse pattern.
     - dcdl bench; the equality of VRD 7.5 and 12.5 ns after a pulse has no
       bench yet and is listed, as is the VRD offset at the lowest DAC code.
   * - C3
     - The DCDL range rows can pass although FCW 6 cannot be calibrated at
       the VRD that the band search gives.
     - high
     - The dcdl bench reports the worst tmin of the bands that put the ring
       at 800 MHz (the highest, where VRD is lowest) and the worst tmax of
       those at 600 MHz (the lowest), and the fine step at the lowest VRD.
     - rows ``dcdl_low``, ``dcdl_high``, ``dcdl_step``, ``dcdl_gapless``.
   * - C4
     - The sequencer raises the no-band flag when DSAR ends at M = 31 in band
       7 although the word reaches the target.
     - high
     - DSAR goes to TRACK at M = 0 or 31. A band hop happens only when the
       whole word reaches its end, and the flag only below band 0 or above
       band 7.
     - logic bench cases ``ring_2x_fast`` and ``no_band``; ``botlock_ctrl_tb``.
   * - C5
     - An FCW write and a standby exit in the same CTRL write give the
       sequencer conflicting orders.
     - medium
     - Restart only when the FCW value changes. A change during standby or in
       the write that leaves it is held, and standby is then left through
       BAND.
     - logic bench case ``fcw_write_in_standby``.

Review of the changes for the first loop
----------------------------------------

The changes made for C1 to C5 and for the first loop (flags latched at SEL,
VRD follower, fixed DAC share, OUT0 as the extractor clock, DCDL seam rule,
FTL steps) were reviewed in two rounds. The first round found D1 to D14, the
plan was changed, and the second round found E1 to E6 in the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The counter was cleared while SEL was high, but CK arrives one stage,
       one tap and one phase buffer after the mux, 0.35 to 0.6 ns later. The
       injected edge was counted, FAST was set on frequency and CAL never saw
       edge 1. The loop could not lock at any corner.
     - high
     - A new block ``seldly`` delays SEL through copies of the mux, stage 0
       with its band bank and next mux, the taps and a phase buffer into a
       spine load. The extractor clears on the first CK edge after SELD.
     - loop bench; row ``lock_typical`` is unmet and listed.
   * - D2
     - With the clear at SEL, a ring 1 to 2.4 % slow loses its second window
       and is read as fast, which pulls it into a false lock near the SLOW
       threshold.
     - high
     - As D1: the count holds K until the injected edge.
     - counter bench (``counter_fcw``); loop bench.
   * - D3
     - Flags latched at SEL in the mux's time frame from a count in CK's time
       frame leave a dead zone 0.5 to 6 % fast in which FAST stays low.
     - high
     - Flags are loaded on the edge after the clear from the count before it.
     - own row ``counter_flags``, unmet at 2 % fast and listed.
   * - D4
     - At FCW 6 the CAL decision is ready at 4.56 to 4.80 ns against a sample
       at 4.5 ns with 45 % REF duty.
     - medium
     - The logic will sample on REF falling delayed by about 1 ns.
     - pending: the first loop runs at FCW 8, where the decision is ready
       0.5 ns early at ss_hot. The delayed sample clock is not part of the
       logic.
   * - D5
     - The extractor's clock load on OUT0 delays phase 0 by 14 to 19 ps.
     - medium
     - The extractor's CK input is about 6 to 8 fF of gate.
     - pending: row ``phase_spacing`` needs the drawn ring.
   * - D6
     - With the fixed share in the DAC, K_DAC-VCO varies 2.3:1 across a band
       and ``k_match`` can exceed 2 at code 0.
     - medium
     - None yet.
     - pending: row ``k_match`` (model) at code 0 and full scale.
   * - D7
     - At the default gain the FTL bandwidth reaches 10.6 to 17.4 MHz low in
       a band at ff_cold.
     - medium
     - A gain of 3 low in a band, decided by the model.
     - pending: row ``ftl_bandwidth`` (model).
   * - D8
     - The DCDL seam jumps by (r - 15) fine steps when a coarse step is r
       fine steps.
     - medium
     - The DCDL's coarse step is half an inverter pair, within its fine range.
     - Rows ``dcdl_seam_jump`` and ``dcdl_overlap`` (dcdl bench), pending
       at ss_hot.
   * - D9
     - The VRD follower had no standing load, so an overshoot was held for
       microseconds.
     - medium
     - A bleed on VRD.
     - pending: the VRD equality check of C2.
   * - D10
     - An FCW-change restart overrode the preload start.
     - medium
     - A start command wins and adopts the written FCW. A code write returns
       the logic to IDLE until the next start.
     - logic unit bench (``make test``).
   * - D11, D12
     - Standby exit with codes from before the first lock, and a band hop at
       the word end without hysteresis.
     - low
     - A "codes valid" bit, and a hop only after eight pushes past the end.
     - logic bench cases ``standby_before_lock`` and ``ring_2x_fast``;
       ``botlock_ctrl_tb`` (eight pushes).
   * - D13
     - FAST and SLOW cleared the fraction to 0, which biased the integrator.
     - low
     - The fraction clears to mid-scale.
     - logic unit bench.
   * - D14
     - The dcdl bench does not check the 50 ps margin at FCW 7 or at the
       other frequency end.
     - low
     - Print the margins at every operating point.
     - pending.
   * - E1
     - The ring is re-phased only when its own edge falls in the SEL window,
       from about 0.8 % fast to 2.4 % slow. Outside it the count starts from
       the wrong edge, and band search and DSAR can converge on a false
       frequency.
     - high
     - Acquire frequency by counting ring edges with injection off, and turn
       injection and the BBPD on only once the count is right.
     - logic bench cases ``cold_start_fcw6`` to ``cold_start_fcw8``,
       ``ring_2x_fast``, ``ring_2x_slow`` and ``no_band``. The analog top
       does not yet give the count or take the injection enable. The loop
       bench starts within 0.3 % of lock, inside the window.
   * - E2
     - The clear sampler gets only the SEL lead before the injected edge
       reaches CK, and a TSPC flop needs 120 to 220 ps.
     - high
     - The extractor holds the clear until a CK edge samples it, so a missed
       injected edge is still taken as edge 0.
     - the SELD lead at the extractor is not yet a row and is listed.
   * - E3
     - SELD has no band bank or next-stage load and comes early.
     - medium
     - ``seldly`` carries a band bank on both outputs and the next stage's
       mux. Its input edge is still sharper than the replica's.
     - loop bench.
   * - E4
     - Flags decoded from a binary count sampled at an arbitrary moment can
       read a transient code.
     - low
     - Each flag is one flop on CK.
     - counter bench.
   * - E5
     - The VRD bleed alone gives a 5.6 to 9.6 ns time constant.
     - low
     - A faster follower.
     - pending: the VRD equality check of C2.
   * - E6
     - The acquisition gear never shifted back after FAST or SLOW.
     - low
     - FAST and SLOW return the logic to the acquisition gear.
     - logic unit bench.

Review of the injection repair
------------------------------

The first transistor loop did not lock because the REF path kicked VR and the
select window missed the ring's own edge. The repair moves the replica onto a
third follower output of the header (VRR), decouples VR, VRD and VRR, delays
REF ahead of a balanced splitter in the replica, and closes SEL from the
injected edge through copies of the mux and stage 0 on VRR (a new ring output,
RX, into ``selpulse``). One reviewer, given the specification, its limits, the
plan and this change with its first figures at tt, worked cases through it.
No simulation was run for the review. Figures in the fix column come from
scratch decks of the oscillator with REF, ``selpulse`` and the ring at band 6,
M = 15, L = 39 at tt, with no frequency loop.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The VR kick is not repaired. While SEL is high, mux 0 cuts stage 3
       off from stage 0's input, so that input's charge comes from VRR, and
       the current-fed VR keeps the surplus. VR stepped up 15 to 30 mV at
       each injection and decayed in 2 to 3 ns. The periods after injection
       read 1220 1234 1242 1246 1248 1248 1249 ps, an F_REF edge error of
       about 15 ps, which alone gives about -28 dBc of spur.
     - high
     - Each ``inj_mux`` carries a dummy path: during SEL, the ring input A
       charges a copy of a stage's input gates on VR, and the copy is
       cleared to ground while SEL is low. Every stage carries the same mux.
       In the oscillator deck VR then stayed within 1.3 mV of its value
       before REF. In the whole analog top a second cause showed: under
       injection a long T1 leaves charge on VR, which shortens the next
       periods and lengthens T1 again, a loop whose gain was near 2 with
       2.7 pF. VR now carries about 16 pF, and the top at a fixed code
       settled to periods within 5 ps of each other with 3 mV of VR ripple.
     - tt deck run only; the ``inject`` bench and its VR kick row are
       pending.
   * - G2
     - The injected pair is skewed: P and PB 10 to 15 ps apart, and AB0
       falls about 74 ps before A0 rises, because the replica's pull-down sees
       a 1.8 V input and its pull-up only VRR. With VR held ideal the periods
       read 1258 1250 1250 1250 1250 1250 1250 ps, a 2 ps F_REF component
       against 1.25 ps.
     - medium
     - None yet. The reviewer proposes driving the replica from VRR-swing
       inputs with a ring stage's own sizes.
     - pending: ``inject`` bench rows for pair skew and the period pattern.
   * - G3
     - The VRD and VRR followers share one level shifter, so VRR's 50 mV dip
       at each REF edge reaches VRD by about 1 to 2 mV (1 to 3 ps of static
       T1 - T0), an estimate.
     - low
     - None yet: a level shifter for each follower, or the VRD rows measured
       with the REF path switching.
     - pending: the VRD and VRR rows of the ``inject`` bench.

Checked and found sound by the same reviewer, by hand from the tt figures and
the kit's gate delays at its slow and fast corners: the select window at every
corner (lead about 245 to 330 ps, close 250 to 390 ps after the injected edge,
at least 200 ps before the ring's next transition at 840 MHz), SEL and SELB
skew (5 ps), no window at the REF fall for 45 to 55 % duty, the NAND driven at
VRR swing, the SELD lead at the extractor, standby with VRR low, and the VRR
follower's balance. Not checked: the kick and pattern at ss_hot, ff_cold and
FCW 6, a ring started a half period out of phase at FCW 6 (the window is
shorter than T/2 there), VRR - VR at the lowest DAC code, and the layout.

Review of the dithered tuning word
----------------------------------

The loop after the injection repair overshot, because under injection the
current-fed VR settles where the ring's charge for eight periods meets the
header's charge for a reference cycle. A DAC LSB then moves T0 about 2.7 ps at
tt against 0.54 ps free-running, about 21 ps of T1 - T0, seven times the
static budget's 3 ps. The change under review: the FTL integrator's 3-bit
fraction drives a first-order sigma-delta that adds 0 or 1 LSB to the DAC word
at every REF falling edge, so VR's decoupling averages the dither; a gear
starts at one LSB a decision and halves the step at each BBPD reversal down to
the programmed gain (default 1/8 LSB); the loop bench starts VR at its
free-running value with ``.ic`` and runs 40 reference cycles. What was taken
is in the fix column. Blocks, ports
and slot timing were unchanged. One reviewer, given the specification, its
limits, the plan, the earlier reviews, the design notes and the logic, worked
the cases below. No transistor simulation was run for the review. Its figures
come from a sub-cycle scratch model of the FTL with VR as a lag, by hand, and
from fits of K and VR's time constant to the logs of the loop bench in the
last ``.ci/run``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The preset starts 7 to 9 LSB from lock, not 2 to 3: fitted to the tt
       log, the lock word under injection is 556 to 558 against 551
       free-running, so the -2 LSB preset starts 170 to 190 ps off. Presetting
       VR does not help, because VR relaxes to the preset word's own injected
       level during the preload. In the model 60 to 75 % of 40-cycle runs pass
       at tt and 2 to 17 % at ff_cold.
     - high
     - Taken in part. The loop bench finds the lock word of the whole top at
       fixed codes from two open-loop runs and presets 2 LSB below it. At tt
       that word was 550, while the loop crossed zero near 558, because the
       band caps' floating bottom plates remember the start (design notes).
       The ``.ic`` start was dropped: started that way, a free-running deck
       at tt settled 6 MHz away from the same deck started from zero (806.5
       against 800.1 MHz).
     - ``loop`` bench, ``kinjected_ps`` figure.
   * - H2
     - Early TRACK decisions can be wrong. In the last ``.ci/run``, ff_cold's
       first five TRACK decisions alternated while T1 - T0 was -294 to
       -205 ps, and at ss_hot four downs came at -62 to -45 ps while the DCDL
       recalibrated in four-step strides across its DC 2 to DC 1 seam. The
       halving gear would drop to 1/8 LSB with 205 ps left at ff_cold.
     - high
     - Taken in part. Reversals are not counted while the DCDL takes its
       four-step strides, and four decisions of one sign double the step.
       Why ff_cold's decisions were wrong is not yet known.
     - pending: ``lock`` and ``t1_t0`` at ff_cold.
   * - H3
     - At ff_cold K is 24 to 33 ps of T1 - T0 a LSB, so 1/8 LSB is 3 to 4 ps;
       with 1.5 ps of BBPD noise the linearised loop has 12 to 14 MHz of
       bandwidth with 11 to 22 dB of peaking, against 10 MHz. K also varies
       about 2.3 to 1 across a band.
     - medium
     - Not taken yet: a 5-bit fraction and sigma-delta (1/32 LSB) with the
       gain set per corner from the model.
     - pending: ``ftl_bandwidth`` (model).
   * - H4
     - Wake loses the held codes if the first TRACK slots after standby read
       SLOW while VR recharges: each steps a whole LSB, and relock takes 18 to
       33 cycles against 16 in the model.
     - medium
     - Taken: the logic ignores the decisions of its first eight slots after
       a start or a standby exit while STEP runs, and resumes at the
       programmed gain after a standby exit. EN stays low until TRACK.
     - ``botlock_ctrl_tb`` (Icarus); pending: ``wake``, ``standby``.
   * - H5
     - The dither ripple grows with K and VR's time constant: 2.2 to 5.5 ps
       peak to peak at tt, 8.3 ps at K = 32 ps a LSB, 17 ps at K = 42 ps with
       15 ns. A fraction of 4/8 always meets TRACK at the same phase, a mean
       offset of 1.1 to 1.9 ps. Across the M/L seam the step is 1.26 LSB.
     - medium
     - Budget line written per corner (2.6 + 3.5 ps at tt, about 4 + 5.4 ps
       at ff_cold) once K and the time constant are measured at each corner;
       a second-order modulator to be weighed.
     - pending: ``spur``, ``t1_t0`` at the corners.
   * - H6
     - None. The settled model's F_REF component is 0.5 to 2.1 ps, the
       largest F_REF/N tone -51 dBc at tt, and the dither lowers the in-band
       tone jitter.
     - low
     - The jitter budget's dither line rises from 1.0 to 1.2 to 2.8 ps.
     - pending: ``spur``, ``jitter`` (model).
   * - H7
     - The dithered M and L are decoded from registers without a register of
       their own, so they can glitch just after the falling edge; one
       spurious FAST or SLOW while locked reset the gear to one LSB.
     - low
     - Taken in part: the gear returns to one LSB only after two flagged
       slots in a row. The decoded outputs stay unregistered, because a
       register would add a reference cycle of loop delay, and they settle
       just after the falling edge, when no edge is in the DCDL.
     - ``botlock_ctrl_tb`` (Icarus).

Checked and found sound by the same reviewer in the scratch model: the lock
detector once settled, tracking of temperature drift, and the DCDL's CAL
slot under dither (T0 moves 0.7 ps or less). Not checked: any transistor
simulation, FCW 6 and 7, DAC mismatch at the seam and glitch charge, and the
cause of the wrong decisions at ff_cold.

Review of the count-first acquisition
-------------------------------------

The change for E1 moved frequency acquisition to a free-running edge count.
BAND, then DSAR on M and L, sum the extractor's count over 32 windows after
8 windows for VR, injection turns on only once the last trial's count lies in
a window around 32 FCW, and DCAL follows DSAR. It added two ports to the
logic (COUNT<3:0> in, INJ out) and changed the restart, hop and standby rules.
A review read the specification, the limits, the plan, the earlier reviews,
the design notes, the logic and its bench, and the analog netlists of the
extractor and the ring, and found J1 to J13. It ran no simulation apart from
a short Python repeat of the DCAL binary search on the bench model's DCDL.
Only tt figures existed, so every ss_hot and ff_cold statement in it is a
condition to be shown. Review E1's lock range is taken as about 0.8 % fast
to 2.4 % slow.

The last column says what was taken and where. Every change was judged in
the logic bench, the Icarus benches and the lint, and none on transistors.
The logic mends J1, J4, J5, J6, J9 and J13. The others need the analog top,
which must meet the port table after this one.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 22 33

   * - #
     - Failing case
     - Severity
     - Fix proposed
     - Taken, where, and what stays open
   * - J1
     - Two count conventions. TRACK took K = FCW - 1 as a full window, while
       the searches compared the 32-window sum with 32 FCW, and the model's
       free-running branch counted every edge in 10 ns. At tt and FCW 8 a
       ring at 800 MHz sums 224 against 256, so DSAR lands at 900 MHz
       (+12.5 %), and at FCW 7 and 6 at +14.3 and +16.7 %, 16 to 21 times
       past the lock range's fast edge. DCAL then ends at DC = DF = 0.
     - high
     - Define COUNT as the edges after the clearing edge and compare the sum
       with 32 K. Count the same way in the model.
     - Taken. COUNT is defined in the port table below, the goal is 32 K
       (``rtl/botlock_sequencer.sv``), and the model counts edges after each
       clear, free-running and injected (``tests/logic/analog_model.h``).
       Case ``count_convention`` checks K in every window at exactly
       100 FCW MHz and injection at the first verify at FCW 6, 7 and 8. With
       the earlier logic it fails at +17.1, +14.4 and +12.7 %. The ties in
       ``botlock_ctrl_tb``, ``botlock_loop_tb`` and ``loop_cosim`` give K,
       which is what an injected ring on frequency reads.
   * - J2
     - The extractor has no COUNT. Its counter is preset to 9 - K and keeps
       counting through the sample. Wired raw it reads 9 on frequency, and
       DSAR would aim at 700 MHz at FCW 8 and at 300 MHz at FCW 6, below
       band 0's tt bottom of 379.8 MHz.
     - high
     - A 4-bit capture register in ``edgex``, loaded at the clear with the
       count less the preset, saturating at 15.
     - Not taken here: analog. The port table states what COUNT must be.
       Open, with a counter bench row for COUNT at FCW 6 and 8, locked and
       free-running, every corner.
   * - J3
     - F14 cannot fire on a stopped ring. With no CK edge there is no clear,
       so COUNT and SLOW keep the last live window's values and the output
       stays dead with EN high. The model gave 0 and SLOW.
     - high
     - Reset the capture register from SELD so that a window without an edge
       reads 0, or add a "CK seen" bit. The model keeps the last count.
     - Not taken here: analog. The port table requires a window without a
       clear to read 0, and the model follows it, holding FAST, SLOW and the
       BBPD latch at their last values. Case ``ring_stops_count_held`` runs
       the extractor as drawn (last count held) and fails with any logic. It
       stays as a listed miss until the extractor meets the table.
   * - J4
     - DCAL ran with injection off, so the clear was the first free-running
       edge after SELD, 0 to T0 late. At FCW 6 the CAL decision is then
       ready at 4.28 to 5.95 ns, and the 4.5 ns sample reads the previous
       decision for 87 % of phases (16 % at FCW 8). Each bit then acts on
       the trial before it, and DCAL ends up to 128 fine steps off.
     - high
     - Turn INJ on at DCAL entry, wait 8 cycles for VR, then run DCAL on the
       injected ring.
     - Taken in ``rtl/botlock_sequencer.sv``: INJ is high in DCAL and TRACK,
       and DCAL drops its first eight decisions. The model resolves a CAL
       slot after the 4.5 ns sample when its clear is late. Case
       ``dcal_late_phase`` (FCW 6 and 8, three starts each) ends within
       2.2 ps of T0 with no late decision. The earlier logic with only J1
       mended ends 12.3 ps off with 20 late decisions and fails it. D4's
       delayed sample is still needed at FCW 6 at ss_hot.
   * - J5
     - The count window is one edge wider in frequency than stated. Counts
       32 FCW - 4 to 32 FCW + 1 pass rings from -2.60 to +1.04 % at FCW 6
       and -2.23 to +0.89 % at FCW 7, past the lock range. A word at its top
       with the ring 2.5 % slow at FCW 6 can be injected.
     - medium
     - Accept 32 FCW - 3 to 32 FCW (all edges), so that rings pass from
       -2.08 to +0.52 % at FCW 6 and -1.56 to +0.39 % at FCW 8.
     - Taken: the sum of counts is accepted from 32 K - 3 to 32 K, the same
       window. ``botlock_ctrl_tb`` checks 32 K - 4, - 3, 0 and + 1. Case
       ``window_edges_fcw6`` (word at its top 2.5 % slow, at its bottom
       0.9 % fast) keeps injection off. The earlier logic with only J1
       mended injects both and fails it. The percentages in the logic
       coverage below are corrected.
   * - J6
     - The search lands 0 to +0.39 % fast at FCW 8, 0.41 % from the fast
       edge of the lock range, and a verify that misses repeats the
       480-cycle search without limit or status bit.
     - medium
     - Aim at ``total > goal - 2``. Allow two verify retries, then set a
       status bit.
     - Taken. The search aims 2 edges below the goal. After a third missed
       verify the logic stops in IDLE with EN low and sets COMMAND bit 3,
       which a restart or a start clears. A hop counts as a miss. Cases
       ``verify_drift`` (one edge of drift before the verify, FCW 6 and 8,
       first verify passes) and ``verify_keeps_missing``. The cold starts
       inject 0.73 to 0.75 % slow, and after the drift 0.18 to 0.21 % slow.
       The earlier logic with only J1 mended passes the drift case at
       0.45 and 0.72 % fast, near the 0.8 % edge, and repeats its search
       without end when every verify misses.
   * - J7
     - INJ has no place in the analog top. A gate at ``selpulse`` would stop
       the clears, or hold SEL high and read 0 or 1 every window. A gate at
       mux 0 adds a delay that ``seldly`` does not copy.
     - medium
     - INJ as a ``ring`` port gating SEL and SELB at mux 0 through a
       balanced pair, the same gate tied on in ``seldly``.
     - Not taken here: analog. The port table states where INJ gates. Open,
       with the inject bench rows that the review names.
   * - J8
     - Injection now starts at a random phase, up to T0/2 from REF (625 ps
       at FCW 8, 833 ps at FCW 6). The inject bench starts only 150 ps off,
       and the model locks at once.
     - medium
     - Show capture from the worst phase, or turn INJ on only in a cycle
       whose clear falls in the SEL window.
     - Partly taken: DCAL ignores eight cycles after INJ rises, which the
       port table turns into a capture requirement. The capture itself and
       a model that captures over cycles are open.
   * - J9
     - The restart can repeat itself. The first trial's dropped windows
       still counted as quiet, so a ring whose first edge comes after 80 ns
       is restarted for ever. The model charged VR in one cycle.
     - medium
     - Do not count quiet windows until the first trial's settle windows
       have passed. Stop after 3 restarts with a status bit.
     - Taken. Quiet windows count only after the eight settle windows of a
       trial or of DCAL. After three restarts in a row a fourth stop leaves
       the logic in IDLE with EN low and COMMAND bit 4 set. The model
       charges VR within about 1 % in 70 ns and can delay the ring's start.
       Cases ``ring_starts_late`` (100 ns) and ``ring_never_starts``. The
       ring start and VR charge at ss_hot and ff_cold stay open.
   * - J10
     - VR's discharge within 160 ns is not shown. M4 alone (W 0.84 um,
       L 0.15 um) must remove 18.9 pC, 118 uA on average over 16 cycles.
     - medium
     - A row, and a wider M4 if it fails at ss_hot.
     - Not taken here: analog. The port table states the requirement. Open.
   * - J11
     - The count's capture time has no margin with injection off. The
       slowest trial ring puts it at about 3.4 ns at tt, and a binary bus
       changing at the sample can read 0 or 15.
     - medium
     - Gray-code the capture or add a valid bit. A capture-time row.
     - Not taken here: analog. The port table gives COUNT a stable interval
       around the sample. Open.
   * - J12
     - The transistor loop ties the count to K. Any exit from TRACK there
       sums exactly 32 K, and no search runs on transistors.
     - low
     - Drive the count from ``edgex`` after J1 and J2. Until then fail the
       loop run if the logic leaves TRACK.
     - Partly taken: ``cosim/loop_cosim.sv`` prints that the logic left
       TRACK and that the run is void, and ``benches/loop.py`` then stops
       the run and exits with an error, so no figure is printed (test
       ``test_a_run_that_left_track_is_void``). The count from ``edgex`` is
       open.
   * - J13
     - A restart written in standby entered BAND for one cycle, so EN rose
       for 10 ns with standby set.
     - low
     - Hold the restart until the exit.
     - Taken: the exit then goes through BAND. ``botlock_ctrl_tb`` (EN low
       throughout) and case ``restart_in_standby``.

The earlier ``loss_of_lock`` case passed only on the model's old count. With
the count defined as above, a ring stepped 1.5 % fast while locked reads K in
about seven windows of eight, because it lies in the extractor's dead zone
(D3), and the model's BBPD out of the lock range is a coin, so the flag
stayed high with 87 ps of T1 - T0. The logic now also drops lock on a second
count other than K (and other than 0) within one window of 32 decisions,
because an injected ring inside the lock range reads exactly K. A window
without any edge is left to the restart of a stopped ring.

The review also found these sound: the 9-bit tally cannot overflow, a 4-bit
saturating count cannot alias, the windows tile from clear to clear, and the
SAR order always ends and reaches both word ends. After this change a cold
start locks 817 cycles after BIAS in the bench, against 745 before it,
because DCAL now waits 8 cycles under injection. The review did not examine
the Icarus reset test, the OpenROAD slack or the standby relock rows under
the new order.

Ports that the analog top must provide
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic samples every input at REF falling, which comes 4.5 to 5.5 ns
after REF rising (45 to 55 % duty), and changes every output there. It never
reads the BBPD's latch itself. The extractor captures the latch's Q and its
own slot flop on a strobe timed from the ring, and the logic reads that
capture at its next REF falling edge, so a decision that resolves late in
the cycle is still read whole (F18, F24). A window runs from one clear to the
next. With INJ high the clear is the injected edge at the extractor's clock,
and with INJ low it is the first CK edge after SELD. Edges are counted from
the clearing edge, which is edge 0.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Requirement
   * - COUNT<3:0>
     - to logic
     - The number of CK edges after a window's clearing edge and before the
       clear that ends it, saturating at 15. It reads K = FCW - 1 for an
       injected ring on frequency and for a free-running ring at exactly
       FCW x 100 MHz. It comes from a capture register loaded on the CK edge
       that takes the clear, with the counter's 9 - K preset removed (J2).
       The register is reset from SELD every cycle, so a window without a
       clear reads 0 (J3). It must not change from 4.3 to 5.7 ns after REF
       rising at any corner. A clear later than 4.3 ns still clears the
       counter but is not captured, so that window reads 0 (J11). A stopped
       ring is also seen without it, through a repeated TC.
   * - INJ
     - from logic
     - High in DCAL and TRACK, low in reset, BIAS, BAND, DSAR, IDLE and
       STANDBY. It gates SEL and SELB at mux 0 alone, through a balanced
       pair, and ``seldly`` carries the same gate tied on, so SELD keeps its
       lead (J7). ``selpulse`` is not gated, so the clears go on with INJ
       low. After INJ rises the injected edge must settle within 8 reference
       cycles from any phase, FCW 6 and 8, every corner (J8).
   * - EN
     - from logic
     - Unchanged. After EN rises the ring must give CK edges within 80 ns.
       A ring that gives none within about 150 ns is restarted (J9). After
       EN falls, VR must be discharged and the ring stopped within 16
       reference cycles, ring latched, ss_hot and ff_cold (J10). EN low
       also stops the extractor's clock, so the slot flop and the capture
       hold their values through standby.
   * - STEP
     - from logic
     - The TRACK enable, a level: high in DCAL and TRACK, low in every other
       state. The extractor registers it on CK edge 1 after each clear and
       the slot flop toggles from that copy, because at FCW 6 a change at
       REF falling can reach the extractor near edge 3.
   * - T
     - in ``edgex``
     - Slot flop, static. It toggles on CK edge 3 after each clear while
       the registered enable is high and rests low (CAL) while it is low. A
       cycle that starts with T low takes CAL on edges 1 and 2, and T then
       rises, so the same cycle takes TRACK from edge K to the next
       injected edge. The cycle after it starts with T high, opens no
       window, and T falls again on its edge 3. The selector uses T where
       it used STEP.
   * - STB
     - in ``edgex``
     - Strobe flop, set on CK edge floor(FCW / 2) + 1 after the clear (edge
       4 at FCW 6 and 7, edge 5 at FCW 8) and cleared on edge 1 of the next
       cycle. It is a flop output, never a decode of the count, whose bits
       change together. Its rising edge clocks the capture. By the estimate
       of F24 it comes 7.63 ns after REF rising at FCW 6, ss_hot, 2.5 ns
       after the CAL decision and 1.7 ns before edge K.
   * - Q
     - in ``edgex``
     - The BBPD latch's output, loaded only by the capture flop's D input
       and its wire. Row ``bbpd_resolve`` is run with that load.
   * - QC
     - to logic
     - Q captured on the rise of STB, in a static flop, through a kit
       buffer. The capture of a cycle with both windows holds its CAL
       decision. The capture of the next cycle holds the TRACK decision,
       which has been stable since about 1.9 ns into that cycle.
   * - TC
     - to logic
     - T captured with QC, through a kit buffer. High means that QC holds a
       CAL decision, because T has already toggled to TRACK when the strobe
       of a CAL cycle comes, and low means a TRACK decision. The logic
       accepts a capture only when TC differs from the one it read last. A
       repeated TC counts as a slot without edge K, as for the restart of a
       stopped ring. With STEP low TC stays low. QC and TC change only on
       STB, which by estimate comes no earlier than 6.4 ns after REF rising
       (edge 4 at FCW 7, ff_cold, with the injected edge at 0.69 ns), so
       they do not move near either REF falling edge around a change.
   * - FAST, SLOW
     - to logic
     - Loaded on edge 1 after each clear from the count of the cycle
       before, and held for a cycle. A CAL capture that comes with FAST or
       SLOW set moves neither DC nor DF. A TRACK capture takes the flags
       read with the CAL capture of its own cycle, which describe the cycle
       of its window.

The CAL capture moves DC and DF at the REF falling edge of the cycle
without windows, when the DCDL is idle, and the TRACK capture moves the
tuning word one cycle later. DCAL uses the CAL captures alone, one every
second cycle.

Two status bits were added to the read-back of COMMAND: bit 3 is set when a
search has missed its verify three times, and bit 4 when the ring has stayed
stopped after three restarts. In either case the logic waits in IDLE with EN
low. A restart or a start clears both.

Logic coverage
--------------

The logic bench (``benches/logic.py``, row ``logic_bench``) runs the
controller in Verilator around a behavioural model of the ring, DAC, DCDL,
BBPD and extractor, and closes every loop of the sequencer. It covers R1,
R9, C4, C5, D11, D12, E1, the plan's F14, the logic's share of J1 to J13
and of F17 and F26, with the cases below. D4 is not covered: the later sample that it needs
comes from a delayed clock outside the logic, and FCW 6 is not run in the
transistor loop.

For E1 the band search and DSAR count ring edges with injection off, over
32 reference cycles a trial after 8 cycles for VR, and the word search runs
on M and then on L. COUNT gives the edges after each window's clear, so a
ring on frequency sums 32 K. The search aims 2 edges below 32 K, and
injection is turned on only when the last trial's sum lies from 3 edges
below 32 K to 32 K. A ring can then pass from 2.08 % slow to 0.52 % fast at
FCW 6, 1.79 % slow to 0.45 % fast at FCW 7 and 1.56 % slow to 0.39 % fast at
FCW 8, and the search lands 0.39 to 0.78 % slow at FCW 8. DCAL then runs
with injection on after 8 cycles for VR, so the DCDL is calibrated at the
injected ring's final period. The analog top gives neither COUNT nor takes
INJ yet, so the ``d_cosim`` wrapper ties the count to K.

The model follows the port table of the last review: a window without a
clear reads 0, a stopped ring holds FAST, SLOW and the BBPD latch, and with
injection off the clear is the first ring edge after SELD, so a late clear
can put a CAL decision after the 4.5 ns sample. Case
``ring_stops_count_held`` fails, and is listed as a miss until the
extractor gives 0 for a window without a clear (J3).

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - #
     - Behaviour in the logic
     - Logic bench case
   * - R1
     - Standby exit enters TRACK at the next edge with the held band, M, L,
       DC and DF.
     - ``standby_exit`` (100 us of standby)
   * - R9
     - A word at its end hops one band and searches the word again, never
       re-centring. An FCW write restarts at BAND.
     - ``ring_2x_fast``, ``preload_2x_fast``, ``fcw_change_locked``
   * - C4
     - A verify that misses with the word at its end hops one band. The
       no-band flag is raised only where a hop would leave band 0 or 7.
     - ``no_band``, ``ring_2x_fast``
   * - C5
     - An FCW changed during standby, or in the write that leaves it, is
       held, and standby is then left through BAND.
     - ``fcw_write_in_standby``
   * - D11
     - Standby exit goes straight to TRACK only with codes from a lock or a
       preload start, otherwise through BAND.
     - ``standby_before_lock``
   * - D12
     - A hop or the no-band flag waits for eight pushes past the word's end.
     - ``ring_2x_fast``, ``preload_2x_fast``; ``botlock_ctrl_tb``
   * - E1
     - Injection stays off until the count lies in the lock window.
     - ``cold_start_fcw6``, ``cold_start_fcw7``, ``cold_start_fcw8``,
       ``ring_2x_fast``, ``ring_2x_slow``, ``no_band``
   * - F14
     - EN is low through reset and BIAS. After eight slots without edge K
       (in the searches and DCAL, eight windows without an edge after the
       settle windows) EN falls for 16 cycles, BAND follows, and STATUS
       counts the restart.
     - ``ring_stops``, ``preload_2x_slow``; every cold start checks EN
       through BIAS
   * - J1
     - COUNT reads K on frequency, and the searches aim at 32 K.
     - ``count_convention``
   * - J3
     - A window without a clear reads 0 (the analog top's part).
     - ``ring_stops_count_held``, a listed miss
   * - J4
     - DCAL runs on the injected ring after 8 cycles for VR.
     - ``dcal_late_phase``
   * - J5, J6
     - The verify accepts 32 K - 3 to 32 K. Two retries, then IDLE with
       COMMAND bit 3.
     - ``window_edges_fcw6``, ``verify_drift``, ``verify_keeps_missing``;
       ``botlock_ctrl_tb``
   * - J9
     - Quiet windows count only after the settle windows. Three restarts,
       then IDLE with COMMAND bit 4.
     - ``ring_starts_late``, ``ring_never_starts``
   * - J13
     - A restart written in standby is held until the exit.
     - ``restart_in_standby``; ``botlock_ctrl_tb``
   * - Lock
     - Lock is lost on a wild window, a code at an end, or a second count
       other than K and 0 within a window of decisions.
     - ``loss_of_lock``; ``botlock_ctrl_tb``
   * - F17, F26
     - A single CAL step past an end of DF moves DC and searches DF on the
       next five CAL decisions (COMMAND bit 5), with TRACK's BBPD decisions
       ignored and lock kept. DCAL searches DC with DF at 0. The bench's
       coarse steps are 12 to 35 fine steps.
     - ``seam_track_tt``, ``seam_track_ss_hot``, ``seam_track_ff_cold``,
       ``seam_track_widest_step``, ``seam_search_locked``,
       ``standby_exit_df30``; ``botlock_ctrl_tb``

Review of the faster ring
-------------------------

Band 7 at full code missed 800 MHz at ss, 1.71 V, -40 C (716.5 MHz) and
ran 880.7 MHz at 125 C, against 1000 MHz that the drawn ring needs. The
change proposed to merge the injection mux into stage 3 as clocked
inverters, to remove the transmission-gate muxes of every stage, to feed the
taps from a new follower output VRT and to widen the header. One reviewer,
given the specification, its limits, the plan and the change with its first
figures, worked cases through it with scratch decks of its own (schematic,
signoff's corner headers, fixed seed). The candidate it read gave its stage
devices junction areas with a micro suffix, so its junctions were nearly nil
and its speeds were high by about a quarter (design notes); its findings do
not depend on that. K1 to K4 are its findings. A second reviewer read the
clocked stage as built after K1 to K4 and found L1 to L6. A third reviewer
read the ring as landed (transmission-gate muxes, taps on VRT, n+ diffusion
bias resistor, header mirror three times the first cut's width at 5 times
its diode) in its own decks (schematic, signoff's corner headers) and found
M1 and M2.

The clocked stage reached 1165 and 1292 MHz at ss, -40 and 125 C but was not
landed, because its settled injected ring kept an F_REF component of 2.1 to
3.1 ps against the 1.25 ps row (design notes). The ring as landed keeps the
transmission-gate muxes and the replica of the first loop, and takes from
this change the taps on VRT, the wider header, the decoupled level shift and
the larger VRR follower. The Fix column says what was tried on the clocked
stage; the last column says where the landed ring stands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Stage 3 differs from stages 0 to 2. Its injection inputs sit at the
       replica's two levels, while the others tie theirs low, so the idle
       injection path hangs a different internal node on Y3 and on YB3. At
       ss_hot, band 4, word 527, free-running, P3 sat 9.0 ps early and P7
       4.3 ps late, 12.9 ps of spacing error against the 12 ps row.
     - high
     - The injection enables moved to the output; the phases then sat
       within 0.2 ps of their places in the free-running deck.
     - Not landed. The landed ring's stages 1 to 3 carry the same mux as
       stage 0; row ``phase_spacing`` on the drawn ring is pending.
   * - K2
     - With SEL closed, RY and RYB swap at REF's falling edge and kick Y3
       through the idle injection path: 33 ps peak to peak of period and a
       3.78 ps F_REF component free-running with REF toggling at ss_hot,
       3.9 ps injected, against the 1.25 ps row.
     - high
     - As K1.
     - Not landed. Row ``inject_pattern`` on the landed ring.
   * - K3
     - The window closed too late for stage 3's ring input at ss_hot: from
       the injected Y3 edge to SEL falling took 367 ps with the first
       drivers, so SEL fell only 101 ps before Y2's next transition at
       800 MHz (about 79 ps at 840 MHz).
     - high
     - RX from one stage copy and stronger ``selpulse`` drivers gave 105 to
       124 ps at ss_hot, still short.
     - Not landed. New row ``inject_sel_next`` holds the landed window's
       close before the ring's next transition at the mux, referred to
       840 MHz.
   * - K4
     - The inject bench read the window at the wrong nodes after the merge:
       its next-transition margin came from Y3, which the injection drives.
     - medium
     - The margin was read at Y2 and YB2, stage 3's ring input.
     - Not landed. On the landed ring the mux's ring input is Y3 and YB3
       again, and the bench reads the margin there.
   * - L1
     - With the stronger drivers the window still closed late at ss_hot:
       ``inject_sel_next`` read 102.9 ps at FCW 6 and 147.9 ps at FCW 8; VRR
       had sagged 55 to 75 mV when RX fell, because ``seldly`` switches on
       VRR at SEL's rise.
     - high
     - Not taken with the clocked stage.
     - Row ``inject_sel_next`` at every corner.
   * - L2
     - The settled injected ring missed the pattern row at every corner:
       2.31 ps at tt, 1.67 and 2.22 ps at ss_hot, 3.57 ps at ff_cold. VR
       stepped +3 mV at SEL's rise and -5 mV at its fall through stage 3's
       40 um of pfet enables.
     - high
     - A pfet of equal gate area driven by SELB cancelled most of the gate
       charge, but the pattern stayed at 2.1 to 3.1 ps (design notes).
     - The reason the clocked stage was not landed. Row ``inject_pattern``.
   * - L3
     - VRR fell 234 mV at each REF edge and, through the shared level shift
       SHIFT, moved VRD by 35 mV and VRT by 15 mV; VRD differed by about
       30 mV between the CAL and TRACK passes, worth about 34 ps of DCDL
       delay.
     - high
     - SHIFT carries about 0.7 pF of MOS decoupling, and VRR's pass device
       and decoupling are twice as large. Taken in the landed ring.
     - ``signoff/pending`` row ``vrd_follower``; the inject bench's VRD
       offsets at the two passes.
   * - L4
     - SEL fell 18.5 to 19.9 ps after SELB rose at ss_hot, against 10 ps.
     - medium
     - A wider pass gate ahead of the SEL driver. Not carried over: the
       landed ring keeps the first loop's ``selpulse``.
     - Row ``inject_pair_skew`` (pending).
   * - L5
     - The start cell could not start a ring already latched with VR up:
       ``ring_start`` read 0 at ss_hot from the DC operating point.
     - high
     - None; the start cell went with the clocked stage.
     - Row ``ring_start`` (pending).
   * - L6
     - A 1 % slow REF did not settle within four cycles at ss_hot.
     - medium
     - None with the clocked stage.
     - Row ``inject_settle`` (pending).
   * - M1
     - Band 7 spans 1.264 across the DAC at ss, 1.71 V, 125 C with low
       resistors and capacitors, a crossing outside the three sign-off
       corners, against the 1.4 row; at ss_hot it spans 1.411. Near full
       code VR comes within about 0.13 V of the supply, the header's mirror
       leaves saturation and the top of the band compresses.
     - high
     - None yet. A mirror at a lower ratio widens the span but lowers
       ``ring_fmax`` (design notes: 6.3 times gave 1.27, 5.5 times 1.36).
     - Row ``band_span`` at every corner (1.408 at ss_hot, 125 C, in the
       ``.ci/run`` of commit 9ada03c, schematic); ``crossings`` in
       ``signoff/pending``.
   * - M2
     - At ss_hot, band 7, full code, VRT sits 92 mV below VR, because its
       follower runs out of headroom with VR near the supply, so the taps
       run from a lower supply than the ring there.
     - medium
     - None yet; the taps restore full swing after their own stage.
     - The swing checks of every counted tap node (F31); row
       ``phase_spacing`` on the drawn ring (pending).

Checked and found sound by the reviewers in their decks: the VRT follower's
ripple (under 1 mV) and offset (14 to 64 mV below VR), VR's kick under
injection, the window's open and close margins after the first repairs, the
start from an EN ramp, the band plan's overlap at ss, -40 C, and the deck
cost. Not checked by them: standby and restart, ``k_match``, supply dips and
mismatch.

Review findings on the ring's speed
-----------------------------------

Three findings of the corner review (``F19``, ``F27``, ``F31``) concern the
ring's speed and what measures it. Each is listed with what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - #
     - Fix
     - Covered by
   * - F19
     - Row ``range_high`` holds at -40 and 125 C at every corner; the taps
       run from VRT, the bias resistor is n+ diffusion and the header is
       wider, so band 7 reaches 993.4 and 1007.7 MHz at ss, -40 and 125 C on
       the schematic (tuning bench in the ``.ci/run`` of commit 9ada03c). One
       drawn ring stage (``layout/ring.tcl``) measures the extraction factor,
       0.869 at -40 C and 0.891 at 125 C in band 7 (extracted layout against
       schematic, ``make layout-factor`` on commit 783b86d), which asks for
       967 and 943 MHz on the schematic (design notes).
     - Rows ``range_high`` (tuning bench, both temperatures, every corner)
       and ``ring_fmax`` (ss_hot, both temperatures, pending: 993.4 MHz at
       -40 C against 1000); ``make layout-factor``; ``ring_layout`` in
       ``signoff/pending``. seldly's ring copies are not
       yet in the ring block.
   * - F27
     - The DCDL runs from VRD = VR at the lock code; with the taps on VRT
       and the header wider, the dcdl rows were run again at the three
       corners. The faster ring put the bench's full scan at a lower VRD,
       where a pulse outlasted the code change; the entry latch now clears
       from H1 and the half coarse step is 26 fine units (design notes).
       ``dcdl_step`` reads 5.80, 4.60 and 5.95 ps at tt, ss_hot and ff_cold,
       and ``dcdl_gapless`` 1.121, 0.842 (pending, 0.815 on the first ring)
       and 1.142 (``.ci/run`` of commit 9ada03c, schematic).
     - Rows ``dcdl_low``, ``dcdl_high``, ``dcdl_step``, ``dcdl_gapless``
       (dcdl bench, every corner).
   * - F31
     - Every frequency measurement checks the swing of each node it counts
       and fails when it is short.
     - ``tests/test_measure.py`` (a latched pair with a small ripple must
       fail), ``tests/test_tuning.py`` and ``tests/test_dcdl.py`` (a latched
       ring fails the bench).

Review of the FTL's edges, strobe and seams
-------------------------------------------

The corner review found that the extractor's clear could miss the injected
edge (F16), that the DCDL's seam rule assumed 16 fine steps a coarse step
(F17, F26), and that FCW 6 sampled its CAL decision before it existed (F18,
F24). The change proposed to clock the logic from a strobe STB of the
extractor (CK edge floor(FCW/2) + 1 after the clear) while injection is on,
to search DF again at a seam, and to move seldly's ring copies into the ring
block with lvt left only in the ring and the counter. One reviewer, given
the specification, its limits, the plan and the change, worked cases through
it by reading, with the kit's Liberty tables for the logic's delays and one
DC deck a corner for the drive of regular against lvt nfets. No transient
was run for the review.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix proposed
     - Taken
   * - N1
     - The TRACK window is decoded on CK edge K - 1 from STEP. At FCW 6 that
       is the strobe's own edge, and at FCW 7 and 8 STEP has one ring period
       against a routed path of 1.3 to 1.6 ns at tt and 2.0 to 2.6 ns at
       ss. The window opens a cycle late and every TRACK sample reads the
       last CAL decision.
     - high
     - Alternate the slots inside the extractor on CK edge 3 after the clear
       and capture the slot with Q at the strobe.
     - Taken in the second form below.
   * - N2
     - At FCW 6, ss_hot, DC and DF settle at the DCDL 9.5 to 10.1 ns after
       REF while E1 of edge K enters it at 9.86 ns.
     - medium
     - State the margins at the block pins and change DC and DF at the
       sample that reads the TRACK decision, one cycle later.
     - Taken in the second form below.
   * - N3
     - A stopped ring, or one slower than about N times F_REF, gives no
       strobe, so the logic has no clock and the restart of F14 never
       counts; the logic bench's ring at half speed deadlocks.
     - high
     - Keep REF falling as the logic's only clock and let the strobe clock
       a capture register read at the next REF falling edge.
     - Taken in the second form below.
   * - N4
     - The clock select gives a 0.8 ns cycle at ff_cold, FCW 7, 55 % duty,
       when INJ rises, and a short cycle when it falls with a fast ring.
     - medium
     - Remove the clock select.
     - Taken: there is no clock select.
   * - N5
     - With the ring kept injected in standby (F25) the strobe stops, so
       the write that ends standby is never clocked.
     - medium
     - As N3.
     - Taken with N3.
   * - N6
     - With the fine range short of a coarse step (ss_hot, 113.6 against
       134.9 ps) a T0 in the gap starts a seam search every six CAL
       decisions, and TRACK balances up to 10.7 ps from T0.
     - medium
     - A row for fine range minus coarse step of at least 3 fine steps; a
       stride-4 step stops at the end and only a stride-1 step starts a
       search; FAST and SLOW keep acting during a search.
     - Taken in the logic (``rtl/botlock_delay_code.sv``). Rows
       ``dcdl_overlap`` (at least 3 fine steps) and ``dcdl_seam_jump``
       read 5.51 and 0.96 at tt, 5.25 and 1.01 at ff_cold, and -10.17 and
       8.92 at ss_hot (``.ci/run`` of commit 5cdae65, schematic), where the fine range
       still misses a coarse step.
   * - N7
     - DCAL searched DC with DF at 16, so T0 lay beyond D(DC, 31) for 43 to
       58 % of T0 values, and most acquisitions began with a seam search.
     - low
     - Search DC with DF at 0.
     - Taken in the logic (``rtl/botlock_sequencer.sv``).
   * - N8
     - A standby exit cleared the CAL reversals, so the DCDL stepped 4 fine
       steps and a held DF near an end crossed a seam after about 10 cycles,
       against 16 cycles for relock.
     - low
     - Keep the 1-step stride after a standby exit.
     - Taken in the logic.
   * - N9
     - Copies on VRT run slower than stage 0 on VR, costing an estimated 10
       to 30 ps of SELD's lead, and their switching lands on the taps'
       supply as the injected edge passes tap 0.
     - medium
     - Give the copies their own followers at VR's and VRT's level and run
       ``seld_lead`` and ``inject_pattern`` at ff_cold before landing.
     - Taken in part. The copies stay on VRR beside the replica, behind a
       copy of the replica's output stage that VDD buffers drive, so SEL and
       SELB carry only the buffers' gates. Rows ``seld_lead`` and
       ``inject_pattern`` at every corner.
   * - N10
     - Moving all of edge_sel to regular devices also takes lvt from the
       counter's next-state gates, which the specification allows in the
       counter.
     - low
     - Keep the next-state gates lvt in the counter cell and run
       ``counter_speed`` once at ss, 1.71 V, -40 C.
     - Not taken. The regular next-state gates still count at the ring's
       highest frequency at every corner (row ``counter_speed``).

Checked and found sound by the same reviewer: the strobe's margin after the
CAL decision (2.46, 1.99 and 2.88 ns at FCW 6, 7 and 8 at ss_hot), the
inputs' stability at the strobe, one strobe a cycle during capture (F29),
the seam search's landing with an ideal comparator, and the drive of regular
devices in the clear sampler and window flops (0.87 to 0.88 of lvt). Not
checked: any transient, the logic's routed delays, SELD's present lead and
the copies' kick on VRT, the clock select's pulse widths, BBPD noise in the
search, FCW 7 in the loop, and standby power.

The change was then recast as the reviewer proposed: the logic keeps REF
falling as its only clock, the extractor alternates the slots itself with a
slot flop T toggled on CK edge 3 after the clear, and a strobe flop set on
edge floor(FCW/2) + 1 clocks a capture register that holds Q and T for the
logic's next REF falling edge. DC and DF change one cycle after their CAL
decision, while the line is idle. A second reviewer, given the same papers
and the recast change, found P1 to P7. It ran one deck, a ``tspc_dff`` held
without a clock at ss_hot, for P6.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 48

   * - #
     - Failing case
     - Severity
     - Fix proposed
   * - P1
     - A stride-4 CAL step clipped at a fine end never reverses, so the
       stride stays at 4, DC never moves and the DCDL-at-end bit holds the
       lock flag low. At ss_hot, FCW 8, a preload with DF 29 and T0 three
       fine steps above D(DC, 31) leaves T1 - T0 near 20 ps.
     - high
     - A clipped stride-4 step ends the acquisition, so the next decision
       past the end moves DC and starts the DF search; logic bench cases
       with a preload near each fine end.
   * - P2
     - A capture that is stale cannot be told from a fresh one. A ring that
       stops after a CAL cycle's strobe leaves T at its CAL value, and the
       logic steps DC and DF on the frozen decision every cycle; SLOW is
       loaded on edge 1 and never set by a stopped ring.
     - medium
     - Accept a capture only when T differs from the last read, and count a
       repeated T as a slot without edge K.
   * - P3
     - With the ring 1.41 times fast at FCW 6, ss_hot, the strobe comes
       less than 1 ns after the CAL decision, and at 1.97 times before it.
     - low
     - Leave DC and DF unchanged in a slot whose FAST or SLOW flag is set.
   * - P4
     - At FCW 6 the TRACK enable from the logic can arrive at CK edge 3,
       where T toggles (tt, 45 % duty: 5.8 against 5.85 ns).
     - low
     - Register the enable on edge 1 and toggle T from that copy.
   * - P5
     - Reading the live latch Q at REF falling meets the CAL decision
       switching at 4.7 to 5.2 ns in every CAL cycle.
     - low
     - Capture Q again at the strobe of the cycle without windows, where
       the TRACK decision has been stable since about 1.9 ns, and read only
       captured values.
   * - P6
     - A capture flop built like ``tspc_dff`` loses a stored 1 within about
       0.5 to 1 us at ss_hot without a clock.
     - low
     - Build the capture register and T from static flops.
   * - P7
     - The loop deck's logic has a fixed 300 ps output delay, against a
       routed 0.9 to 2.6 ns, so printed margins are optimistic.
     - low
     - Add the routed path's range at the corner to every printed margin.

Taken from these findings: P1 (a stride-4 step that stops at an end ends
the acquisition's stride, ``rtl/botlock_delay_code.sv``), P2 (a capture is
taken only when TC has changed, and a repeated TC counts as a slot without
edge K), P3 (a CAL capture read with FAST or SLOW moves neither DC nor DF),
P4 (the TRACK enable is registered on CK edge 1), P5 (the logic reads only
the captured QC and TC) and P6 (T, the strobe and the capture are kit static
flops), all in ``spice/edgex.spice`` and ``rtl/botlock_ctrl.sv``. P7 is not
taken: the loop deck still gives the logic a fixed 300 ps output delay, so
its printed margins leave out the routed path.

Checked and found sound by the second reviewer: T against the TRACK decode
(1.47 ns at FCW 6, ss_hot) and the CAL decode, no stray window in the cycle
after TRACK, the strobe after the CAL decision (2.0 ns at FCW 7, ss_hot, the
least), the captured values at REF falling (hold margin 0.9 ns before clock
insertion at FCW 7, ff_cold, 55 % duty), code changes against the DCDL's
passes (3.3 ns clear), FAST and SLOW, K changes, capture from any phase,
and the seam's hysteresis with 3 fine steps of overlap. Not checked: the
capture flop's load on the BBPD latch, the extra flops on CKI, TRACK
decisions during DCAL and a search, standby, metastability rates, the
OpenROAD constraints, FCW 7 in the loop, and any extracted netlist.

Review findings on the decision's sample
----------------------------------------

Two findings of the corner reviews (``F18``, ``F24``) concern the time at
which the logic takes the BBPD's decision. Both are fixed by one change: the
extractor alternates the slots and captures the decision on a strobe from
the ring, and the logic reads the capture (port table above).

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - #
     - Fix
     - Covered by
   * - F18
     - The logic reads QC and TC, captured on CK edge floor(FCW / 2) + 1,
       at its next REF falling edge, and never the live latch. The CAL
       decision of a cycle is read one cycle later, the TRACK decision two,
       and a repeated TC counts as a slot without edge K.
     - Row ``counter_strobe`` (counter bench, every corner, FCW 6 and 8,
       injected and free-running); logic bench (31 cases, the capture
       modelled one cycle later with TC); ``tests/rtl``; row ``lock_fcw6``
       (the loop bench's FCW 6 run at tt). FCW 6 at ss_hot and ff_cold is not run
       (``fcw6_sample`` in ``signoff/pending``).
   * - F24
     - The strobe is a flop clocked by the ring's own CK, so its time moves
       with the ring's period and not with VDD gate delay. REF falling stays
       the logic's only clock.
     - Row ``counter_strobe``. The loop bench prints the capture's margin
       after the CAL decision and before edge K at 50 % REF duty; both duty
       ends are not run (``fcw6_sample``).

Findings F1 to F31 and what covers them
---------------------------------------

The reviews of the first transistor loop (F1 to F10), of the plan's repairs
(F11 to F15), of the loop at the corners (F16 to F23, F29, F30) and of the
repairs for the corners (F24 to F28, F31) are part of the plan. Each finding
is listed below with the row, test or run that covers it, or the issue that
will. Figures are from the clean-clone ``.ci/run`` named in each table, on
the schematic.

First loop and the plan's repairs (F1 to F15)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - #
     - Fix in the design
     - Covered by, and where it stands
   * - F1
     - The replica runs from VRR, a third follower of VR, and VR carries
       kit decoupling.
     - Rows ``inject_vr_kick`` and ``inject_pattern`` (inject bench, every
       corner): 0.138 to 0.372 mV of kick and 0.71 to 0.86 ps of pattern at the three corners (``.ci/run`` of commit 833f379).
   * - F2
     - A delay ahead of the replica centres the REF edge in the select
       window.
     - Rows ``inject_sel_open``, ``inject_sel_close`` and ``inject_settle``:
       open margins 195.7 to 312.0 ps and close margins 309.2 to 460.6 ps (``.ci/run`` of commit 833f379); ``inject_settle`` reads 5 at every corner since it also counts T1 - T0 (F30, pending).
   * - F3
     - Each complementary pair comes from a balanced splitter.
     - Row ``inject_pair_skew``: 4.46, 2.94 and 3.70 ps at tt, ss_hot and ff_cold (``.ci/run`` of commit 833f379), met.
   * - F4
     - The ring's start from its DC operating point is shown at every
       corner.
     - Row ``ring_start``: running at tt, ss_hot and ff_cold (``.ci/run`` of commits 67a4c73 and ace276e), met, with no start cell, so which corner starts still follows the DC solution.
   * - F5
     - Switched groups are one device with a multiplier, KLU in transients,
       and the loop bench prints its minutes.
     - The README's run times: the loop bench took 54.7 (with the FCW 6
       loop beside the FCW 8 loop), 50.6 and 58.6 minutes at tt, ss_hot and
       ff_cold, and ``.ci/run`` 60.3 minutes and 424.6 CPU-minutes
       (``.ci/run`` of commit ace276e, schematic), against 30 and 45;
       ``ci_two_cores`` in ``signoff/pending``.
   * - F6
     - The schematic reaches 1000 MHz at ss_hot before the ring is drawn.
     - Row ``ring_fmax``: 993.4 MHz at ss, -40 C and 1007.7 MHz at 125 C (``.ci/run`` of commit 833f379); pending at -40 C with three recorded attempts.
   * - F7
     - The dcdl bench finds its settings at every corner, and a stopped ring
       fails it.
     - Rows ``dcdl_low``, ``dcdl_high`` and ``dcdl_step`` at ff_cold: 878.6 ps, 3447.7 ps and 5.94 ps at ff_cold (``.ci/run`` of commit 833f379), met.
   * - F8
     - The model adds the settled period pattern to its spur.
     - Row ``spur`` (model bench, issue "The model in sign-off"; pending).
   * - F9
     - Each duty sample simulates a few nanoseconds.
     - Row ``duty`` (pending; issue "The flow, duty and the datasheet").
   * - F10
     - The tuning plot shows the measured points, at least five codes a
       band.
     - ``doc/tuning_tt.png`` from ``doc/plots.py``.
   * - F11
     - The injected edge closes SEL through ring-stage copies on VRR.
     - Row ``inject_sel_next``: 86.6 ps at ss_hot, FCW 6, against 150 (``.ci/run`` of commit 833f379); pending.
   * - F12
     - A CK edge after SEL closes and well before edge 1 sets SLOW.
     - Row ``counter_flags``: 2, 3 and 2 wrong cases at tt, ss_hot and ff_cold (``.ci/run`` of commit 833f379); pending.
   * - F13
     - VRR and VRD are voltage followers of VR with their own decoupling.
     - Row ``dcdl_pass_split`` and the inject bench's VRD and VRR offsets:
       ``dcdl_pass_split`` 2.56, 6.79 and 1.97 ps (``.ci/run`` of commit 833f379), pending at ss_hot; VRD moves 17 to 29 mV between the passes (``vrd_follower``).
   * - F14
     - EN is low through reset and BIAS; after 8 slots without edge K the
       logic restarts the ring.
     - Logic bench cases ``ring_stops`` and ``preload_2x_slow`` (row
       ``logic_bench``); the transistor restart needs COUNT (issue "COUNT
       and INJ ports, standby, ring start, crossings").
   * - F15
     - The pattern row limits the F_REF component of the edge-time error to
       1.25 ps.
     - Row ``inject_pattern``: as F1; row ``spur`` waits for the model bench.

The loop at the corners and its repairs (F16 to F31)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - #
     - Fix in the design
     - Covered by, and where it stands
   * - F16
     - SELD leads the injected edge at the extractor's clock by at least
       100 ps; the loop bench checks that CAL takes edges 1 to 2 and TRACK
       edge K to the injected edge.
     - Row ``seld_lead`` (inject bench) and the loop bench's edge check:
       ``seld_lead`` 167.4, 207.9 and 141.0 ps at tt, ss_hot and ff_cold, and no slot with wrong edges (row ``loop_edges``) at any corner (``.ci/run`` of commit 833f379).
   * - F17
     - A seam crossing searches DF again at the new DC.
     - Rows ``dcdl_gapless``, ``dcdl_seam_jump`` and ``dcdl_overlap`` (dcdl
       bench); logic bench seam cases: the seam cases pass with the measured
       ratios (row ``logic_bench``, 31 of 31); ``dcdl_seam_jump`` reads 0.96,
       8.92 and 1.01 fine steps and ``dcdl_overlap`` 5.51, -10.17 and 5.25
       at tt, ss_hot and ff_cold, and ``dcdl_gapless`` 0.850 at ss_hot
       (``.ci/run`` of commit 5cdae65, schematic), all three pending at ss_hot.
   * - F18
     - The CAL decision is captured at a strobe timed from the ring and read
       at the next REF falling edge.
     - Row ``counter_strobe`` and row ``lock_fcw6``: ``counter_strobe`` 0 at every corner (``.ci/run`` of commit 833f379); ``lock_fcw6`` did not run in that ``.ci/run``; ``signoff sim`` of bench ``loop_fcw6`` at tt on commit 15515a0 locked at 4.30 ps.
   * - F19
     - Row ``range_high`` holds at -40 and 125 C; one drawn stage measures
       the extraction factor.
     - Rows ``range_high`` and ``ring_fmax``; ``make layout-factor``: as F6; the band 7 factor of the drawn stage is 0.869 and 0.891 at -40 and 125 C.
   * - F20
     - lvt only in the ring and the counter; wire loads in every schematic;
       kit drivers for every bench input; the dcdl bench loads its line
       with the BBPD.
     - ``tests/test_lvt.py``; the benches as read: the test passes; the
       dcdl bench loads its line with the BBPD (``.ci/run`` of commit
       5cdae65, schematic); the DCDL's coarse chain still carries no wire load (the
       wired attempt lost ``dcdl_step``), and the shared oscillator body's
       inputs are still ideal sources, because kit buffers there cost
       ``lock_fcw6`` and ``ring_start`` at ss_hot in the ``.ci/run`` of
       commit 227d024, schematic (design notes; ``wire_and_drivers`` in
       ``signoff/pending``).
   * - F21
     - Each pending reason says what its named run showed; the splitters
       are rebuilt on main.
     - ``signoff/pending`` as printed by ``.ci/run``; row
       ``inject_pair_skew``.
   * - F22
     - The loop bench runs its searches side by side and stops at a stated
       count of held cycles.
     - The loop bench's printed minutes: as F5.
   * - F23
     - Every block's standby current is limited.
     - Row ``counter_standby`` bounds the extractor's outputs; a standby
       current row is not built (issue "COUNT and INJ ports, standby, ring
       start, crossings").
   * - F24
     - The sample is timed from the ring, not from VDD gates.
     - As F18.
   * - F25
     - Standby keeps VR at its running level.
     - Rows ``relock`` and ``wake`` (pending; issue "COUNT and INJ ports,
       standby, ring start, crossings").
   * - F26
     - A stride-4 step stops at a fine end and only a stride-1 step starts a
       seam search.
     - As F17.
   * - F27
     - The DCDL's rows were run again on the faster ring.
     - Rows ``dcdl_low``, ``dcdl_high``, ``dcdl_step``, ``dcdl_gapless``:
       948.0, 1059.9 and 869.5 ps low, 4.80 to 6.15 ps step (``.ci/run`` of
       commit 5cdae65, schematic); ``dcdl_gapless`` pending at ss_hot.
   * - F28
     - Searches start from zero.
     - The loop bench as read.
   * - F29
     - Capture from any phase with counts shown harmless.
     - Inject bench cases at half a period (pending; issue "COUNT and INJ
       ports, standby, ring start, crossings").
   * - F30
     - The settle row also counts cycles until T1 - T0 is back within 2 ps,
       and the settled window starts after five of VR's time constants.
     - Row ``inject_settle``: 5 at every corner (``.ci/run`` of commit 833f379); pending.
   * - F31
     - Every frequency measurement checks the swing of what it counts.
     - ``tests/test_measure.py``, ``tests/test_tuning.py``,
       ``tests/test_dcdl.py``.

Review of the tuning-noise repair
---------------------------------

The tuning current's own noise (1.37 to 1.48 LSB rms from 10 kHz) made the
locked logic leave TRACK, because it holds T1 - T0 one-sided for longer
than the lock detector's window. The beta multiplier carries about 63 % of
that noise power at tt. The change proposed a kit high-sheet resistor of
about 500 kohm between the bias and the DAC units' gates, a BIAS state of
100 us for the filter to settle, noise runs of the logic in the logic
bench, and the model's supply term from its own FTL run. One reviewer,
given the specification, its limits, the plan with its earlier findings and
the change, worked cases through it with scratch decks of bias, DAC and
header at all three corners and with the logic bench's binary; it did not
run the transistor loop.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix proposed
     - Taken
   * - S1
     - The bias bench measures the bias through the DAC, so with the filter
       the row ``bias_start`` read no figure in 1 us (the DAC within 5 %
       after 34 to 38 us).
     - high
     - A bypass across the resistor while injection is off.
     - Yes: ``bias_filter`` shorts the filter while INJ is low, and the
       BIAS state keeps its 200 cycles. ``bias_start`` reads 437.97, 670.02
       and 111.78 ns (``signoff sim`` on commit 3a244d9, schematic).
   * - S2
     - After a 5 us supply loss the gate line came back 65 mV low, and the
       restart's search found no band; 20 us gave a dead ring.
     - high
     - The same bypass, closed through every search.
     - Yes: INJ is low in BIAS, BAND, DSAR and the restart. The supply-loss
       case itself is not run (``supply_loss`` in ``signoff/pending``).
   * - S3
     - The loop bench's code step at its start (zero to the preload) kicked
       the filtered line by about 4 LSB for the whole run.
     - high
     - Hold the code lines at the preload from the operating point.
     - Yes: the loop deck holds them until 100 ns, by which time the logic
       drives the same codes.
   * - S4
     - Two runs of 65536 cycles could not show zero exits: at half the
       noise, longer runs left TRACK about once in 21 ms.
     - medium
     - Runs of 2^22 cycles a corner at the noise and at twice it.
     - Yes.
   * - S5
     - The kit's high-sheet resistor body is noiseless in ngspice, so the
       table would read about 1.3 times low.
     - low
     - Add the resistor's 4kT/R in the noise deck.
     - Yes: the noise deck gives the filter a plain resistor of the kit
       resistor's value at the corner.
   * - S6
     - The committed noise table is not rebuilt in CI, so a later change to
       the tuning path would still be judged on the old table.
     - low
     - Check what the table was made from.
     - Yes: the table holds a digest of its sources, and the logic bench
       fails when they differ.

Later findings
--------------

Faults found after the loop at the corners, each with its fix and the row
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Failing case
     - Fix
     - Covered by
   * - At ss, 1.71 V, -40 C the DCDL's NMOS tap tree left BUS a threshold
       below VRD, and 59 of 64 passes gave no edge.
     - One-hot transmission-gate tap select, taps T1 to T16.
     - Row ``dcdl_edges``; ``make crossings``.
   * - Under the tuning current's own noise the locked logic left TRACK 37
       times in 65536-cycle runs, and jitter held at 7.6 ps at ff_cold.
     - 1 Mohm filter on the DAC's gate line, bypassed while injection is
       off.
     - Rows ``noise_exits``, ``noise_jitter``.
   * - Rows 5 and 6 stood listed as not built, with only passing figures,
       though both fail on the built ring and buffers under mismatch.
     - The pending reasons and README say they fail.
     - ``botlock:spec:phase_spacing``, ``botlock:spec:duty``.
