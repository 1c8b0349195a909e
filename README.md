# Botlock

Botlock is an 800 MHz, eight-phase multiplying DLL for SKY130 at 1.8 V ±5 %,
−40 to 125 C. A 100 MHz reference edge is injected into a current-starved ring
oscillator once per reference cycle, and a block-sharing frequency-tracking loop
(FTL) trims the ring so that the injected period T1 equals the free-running
period T0. One edge extractor, one digitally controlled delay line (DCDL) and one
bang-bang phase detector (BBPD) alternate between two steps: in CAL the DCDL is
calibrated to T0 on two free-running edges, and in TRACK the BBPD compares T1 with
the calibrated DCDL and steers the ring's tuning DAC. The frequency-control word
(FCW) of 6, 7 or 8 gives 600, 700 or 800 MHz.

The technique follows "A 0.0056 mm² All-Digital MDLL Using Edge Re-Extraction,
Dual-Ring VCOs and a 0.3 mW Block-Sharing Frequency Tracking Loop" (ISSCC 2020,
paper 7.1), moved from varactor tuning to a current-tuned ring and to SKY130.

## Block diagram

```
 REF ─┬─► selpulse ──SEL/SELB──┬──────────────────┐
      │      ▲ RX              └─► strobe ─SELD─┐ │          B<2:0>
      └─► replica ──► inj_mux ◄─────────────────┼─┘     ┌──────┴──────┐
          (on VRR) └─► close copies ─RX         │       │             │
 bias ─► dac ─IDAC─► header ─VR─► ring: 4 pseudo-differential stages, 8 taps
             ▲ M, L    │ ├─VRT─► the 8 taps
             │         │ └─VRR─► replica, close copies, strobe
             │         └─VRD─┐        │ P0..P7
             │               │        ▼
             │               │     phbuf ×8 ──► OUT0..OUT7 (100 fF spine each)
             │               │        │ OUT0 = CK
             │               ▼        ▼
             │    bbpd ◄── dcdl ◄─E1─ edgex ◄── SELD, STEP, K
             │      ▲ E2, Q to edgex    │ E2, FAST, SLOW, QC, TC
             │      └───────────────────┘
             └──── botlock_ctrl (SystemVerilog, REF falling edge) ◄── QC, TC, FAST, SLOW
                   STEP, K, band, M, L, DC, DF, EN ──► analog blocks via kit buffers
```

## Results

Every figure names the run that made it and whether it comes from the
schematic (transistors with estimated wire loads), an extracted layout or the
phase-domain model. Nothing is drawn yet, so no figure comes from a layout.

Every row below comes from the `signoff run signoff/botlock.toml` that
`.ci/run` made on a clean clone of commit ace276e (24 December 2026), on the
schematic (transistors with estimated wire loads and junction areas). It
took 60.3 minutes and 424.6 CPU-minutes on 8 cores, within CI's 120 minutes
but over the plan's 45 minutes and 280 CPU-minutes (`ci_two_cores` in
signoff/pending), and signoff ended OPEN: every failing item is on
signoff/pending. The loop bench took 54.7, 50.6 and 58.6 minutes at tt
(with the FCW 6 loop beside the FCW 8 one), ss_hot and ff_cold, and the
inject bench 26.9, 32.9 and 27.5 minutes, starting 22 to 24 minutes into
the run.
Corners: tt (1.80 V, 27 C), ss_hot (1.71 V, 125 C), ff_cold (1.89 V,
−40 C); the tuning bench also runs each corner's process and supply at −40
and 125 C, and `range_high` gives the lower of the two.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| range_low, lowest frequency (MHz) | ≤ 600 | 431.5 | 394.1 | 467.5 | tuning |
| range_high, highest frequency at −40 and 125 C (MHz) | ≥ 800 | 1184.8 | 993.4 | 1397.5 | tuning |
| band_overlap (%) | ≥ 10 | 77.8 | 75.0 | 81.5 | tuning |
| band_span | ≥ 1.4 | 1.595 | 1.408 | 1.766 | tuning |
| dcdl_low, tmin (ps) | ≤ 1200 | 1082.5 | 1103.1 | 1023.6 | dcdl |
| dcdl_high, tmax (ps) | ≥ 1720 | 3146.2 | 2988.3 | 3318.0 | dcdl |
| dcdl_step, fine step (ps) | ≤ 8 | 7.08 | 4.70 | 6.58 | dcdl |
| dcdl_gapless, fine cover | ≥ 1 | 1.130 | 1.072 | 1.142 | dcdl |
| bbpd_resolve (ns) | ≤ 0.4 | 0.318 | 0.384 | 0.245 | bbpd |
| counter_speed | ≥ 1 | 1.323 | 1.246 | 1.467 | counter |
| bias_start (ns) | ≤ 1000 | 437.97 | 670.02 | 111.78 | bias |
| lock_typical, locked at tt (1 = locked) | ≥ 1 | 1 | | | loop |
| lock, locked (1 = locked) | ≥ 1 | 1 | 1 | 1 | loop |
| t1_t0, worst \|T1 − T0\| over the last 8 cycles (ps) | ≤ 15 | 7.20 | 14.41 | 8.39 | loop |
| power_analog (mW) | ≤ 11 | 7.50 | | | loop |

The project's own rows:

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| counter_flags, wrong flag cases | 0 | 2 (unmet) | 3 (unmet) | 2 (unmet) | counter |
| counter_fcw, FCW 6 and 7 failures | 0 | 0 | 0 | 0 | counter |
| counter_standby, output in standby (V) | ≤ 0.1 | 0.001 | 0.000 | 0.001 | counter |
| dac_monotonic, smallest step (LSB) | ≥ 0.5 | 0.911 | 0.742 | 0.953 | dac |
| dac_seam, seam error (LSB) | ≤ 0.5 | 0.089 | 0.258 | 0.047 | dac |
| inject_settle, cycles to settle (5 = not within the case) | ≤ 2 | 5 (unmet) | 5 (unmet) | 5 (unmet) | inject |
| inject_pattern, F_REF component (ps) | ≤ 1.25 | 0.708 | 0.863 | 0.788 | inject |
| inject_vr_kick, VR kick (mV) | ≤ 2 | 0.190 | 0.370 | 0.137 | inject |
| inject_sel_open, SEL lead (ps) | ≥ 150 | 246.6 | 312.0 | 195.7 | inject |
| inject_sel_close, SEL close (ps) | ≥ 150 | 378.5 | 460.6 | 309.2 | inject |
| inject_sel_next, SEL closed before the next ring transition at 840 MHz (ps) | ≥ 150 | 161.7 | 86.6 (unmet) | 224.7 | inject |
| inject_pair_skew (ps) | ≤ 10 | 4.46 | 2.94 | 3.70 | inject |
| ring_start, start from the operating point | ≥ 1 | 1 | 1 | 1 | inject |
| ring_fmax, highest frequency at −40 and 125 C (MHz) | ≥ 1000 | | 993.4 (unmet), 1007.6 | | tuning |
| seld_lead, SELD ahead of the injected edge at OUT0 (ps) | ≥ 100 | 167.4 | 207.9 | 141.0 | inject |
| counter_strobe, strobe and capture failures | 0 | 0 | 0 | 0 | counter |
| loop_edges, slots that compared the wrong edges | 0 | 0 | 0 | 0 | loop |
| dcdl_pass_split, TRACK minus CAL pass at one code (ps) | ≤ 3 | 1.96 | 0.83 | 4.27 (unmet) | loop |
| lock_fcw6, locked at FCW 6, tt (1 = locked) | ≥ 1 | 1 (12.01 ps) | | | loop |
| dcdl_seam_jump, worst stride-1 seam landing (fine steps) | ≤ 2 | 0.95 | 5.22 (unmet) | 0.97 | dcdl |
| dcdl_overlap, smallest overlap of neighbouring coarse codes (fine steps) | ≥ 3 | 5.51 | −6.29 (unmet) | 5.28 | dcdl |
| dcdl_edges, passes without a line edge at −40 and 125 C | 0 | 0 | 0 | 0 | dcdl |
| noise_exits, exits from TRACK under the tuning noise, all three corners | 0 | 0 | | | logic |
| noise_jitter, jitter under the tuning noise, worst corner (ps) | ≤ 8 | 2.19 | | | logic |

The DCDL's coarse tap select is a one-hot two-level transmission-gate tree,
which gives an output edge on every pass at ss, 1.71 V, −40 C (row
`dcdl_edges` in the dcdl bench's temperature ends of the ace276e run, and
`make crossings` on commit c54fc71, both schematic). The DAC's units take their gates from the bias through
`bias_filter`, about 1 Mohm of high-sheet poly against their 17 pF, shorted
while INJ is low and with a half-size dummy that takes up the bypass's
charge when it opens. The tuning current's noise is then 0.66, 0.73 and 0.67
LSB rms from 10 kHz (`make tuning-noise` on commit 3a244d9, `.noise` of the
schematic, table `tests/cases/tuning_noise.txt`), and the logic bench's noise
runs (the logic in lock under that noise for 2^22 cycles a corner) leave TRACK
0 times with 1.52, 0.97 and 2.19 ps of jitter at tt, ss_hot and ff_cold (rows
`noise_exits` and `noise_jitter`, which judge all three corners in one run,
in the ace276e run).

The ring's taps run from their own follower VRT, the bias resistor is n+
diffusion, so the DAC's current no longer falls by a third when cold, and the
header's mirror is three times its first width at 5 times its diode. Band 7
at full code then reaches 993.4 MHz at ss, −40 C and 1007.6 MHz at 125 C. One
ring stage is drawn in Magic (`layout/ring.tcl`, `make layout-factor` on
commit 783b86d, extracted layout against schematic): its extracted wiring
slows the stage to 0.869 of the schematic in band 7 at −40 C and 0.891 at
125 C, so the schematic needs 967 and 943 MHz for the
drawn ring to reach 800 MHz with 5 % to spare, which it has; the row
`ring_fmax` asks 1000 MHz and is still listed. The DCDL's entry latch now
clears from its third inverter, so a pulse has left the line before the codes
change, and its half coarse step is 26 fine units (design notes).

The injection holds at every corner, with eight ring edges in every
reference cycle and the injected edge 755, 871 and 667 ps after REF in the
loop runs. Under injection the current-fed VR settles where the ring's
charge for eight periods meets the header's charge for a reference cycle, so
one DAC LSB moves T1 − T0 by 10.17, 5.06 and 13.50 ps at tt, ss_hot and
ff_cold (open-loop runs of the whole top in the loop bench, in the ace276e
run), several times
the static budget. The logic therefore dithers the DAC with the FTL
integrator's fraction at every REF falling edge, so VR's 16 pF averages it
to 1/8 LSB, and steps with a gear: half an LSB a decision after a start,
halved at each reversal of the BBPD decision and doubled after sixteen
decisions of one sign. EN stays low until TRACK, and the first eight slots
are ignored while VR charges.

The extractor now alternates the CAL and TRACK slots itself and captures the
BBPD's decision on a strobe at ring edge floor(FCW/2) + 1 after the clear,
and the logic reads the capture at its next REF falling edge, so the CAL
decision is taken 3.7 to 3.8 ns after it is valid at every corner (loop
bench in the ace276e run, schematic). A DCDL seam crossing searches DF again
at the new coarse code instead of re-entering at mid-code. In the ace276e run
the transistor loop locked at tt (from cycle 28, 7.20 ps), ss_hot (from
cycle 35, 14.41 ps) and ff_cold (from cycle 29, 8.39 ps), with CAL taking
ring edges 1 and 2 and TRACK edge 7 and the injected edge in every held
slot, and at FCW 6, tt (from cycle 25, 12.01 ps). The dcdl bench still finds
a gap where FCW 8 needs the line at ss_hot: at its 800 MHz point with the
lowest VRD, D(1, 31) ends short of D(2, 0), so a borrow lands 5.22 fine
steps from the delay asked for (rows `dcdl_overlap` and `dcdl_seam_jump`),
against 0.97 or less at tt and ff_cold. VRD still moves 16 to 37 mV between
the CAL and TRACK passes in the inject bench, and the TRACK pass reads 1.96,
0.83 and 4.27 ps away from the CAL pass at one code in the loop.

In the same run the inject bench (REF, `selpulse` and the whole ring with
the loop open, schematic) shows the select window open and closed with margins of at least 196 and
309 ps, a VR kick of at most 0.37 mV, an F_REF component of the settled
period pattern of at most 0.86 ps, and complementary pairs within 4.5 ps
from the balanced splitters. SELD, now made inside the ring block, leads the
injected edge at OUT0 by at least 141 ps. SEL closes only 86.6 ps before the
ring's next transition at ss_hot, FCW 6, referred to 840 MHz. The ring
starts by itself from its operating point at every corner, and after a 150 ps phase
step or a 1 % period step (run at the simulated word nearest T1 = T0, 0.2
to 4.0 LSB from it) T1 − T0 takes more than four cycles to return
within 2 ps, although the injected edge settles in one or two.

The phase buffers' duty fails row 6 under mismatch at tt: a fixed-seed
mismatch sample of the free-running ring puts a phase output more than 3 %
from 50 %. Without mismatch `benches/buffers.py`, run by hand (schematic,
ring at the lowest and highest VR of its 800 MHz band), gave 0.955 % at tt
on commit 44becbe, before the DAC change. The phase-domain model (`model/mdll.py`, bench `python3 benches/loop.py
--model`, run outside `signoff sim` at tt on commit 446bb90) gives a spur of
−34.0 dBc, an estimated jitter of 1.67 ps from `.noise`, the ISF and a
time-domain run of its FTL under the tuning noise, an FTL bandwidth of
6.09 MHz, a K ratio of 2.101 (unmet) and a relock of 24 cycles (unmet); at
ss_hot and ff_cold it has not been run with the bias filter, so it is not
yet in sign-off. The logic's sequencer runs in the
Verilator logic bench (31 of 31 cases pass in the ace276e run). Phase spacing fails on the ring and
phase buffers as built under fixed-seed mismatch at ss_hot, and without
mismatch the extractor's clock input on OUT0 already takes most of its
12 ps. The logic's flow rows and standby on transistors are not built yet.

![Phase noise by source at tt, model](doc/phase_noise_tt.png)

![Tuning curves at tt](doc/tuning_tt.png)

The tuning plot shows the tuning bench at tt with five DAC codes a band
(`make plots`: `signoff sim` on commit 986d0c2, schematic), on the ring with
its taps on VRT. The loop plots show the loop bench at tt and ss_hot from
the `.ci/run` of commit 9ada03c (schematic). The ring's start from standby,
hundreds of ps off, is clipped.

![Loop transient at ss_hot](doc/lock_ss_hot.png)

![Loop transient at tt](doc/lock_tt.png)

Rows not met yet, cells not built and faults not planted are listed in
[`signoff/pending`](signoff/pending), with their reasons.

## Getting started

You need the tools listed below on your PATH and the SKY130 PDK under
`$PDK_ROOT`. Two commands cover a fresh machine:

```
make loop      # run the transistor loop at tt (signoff sim)
make test      # measurement and logic tests
```

The loop bench, which at tt closes the FCW 8 and FCW 6 loops side by side,
took 54.7 minutes at tt inside the clean-clone `.ci/run` of commit ace276e,
beside the other benches. `make logic` runs the logic bench in Verilator on its own.

`bash .ci/run` builds everything from source, runs the tests, runs
`signoff run` on each configuration in `signoff/` and prints
`signoff/pending`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only a run ending `SIGNOFF PASS` is signed off |
| ngspice 45 | every bench, and the loop with the logic in `d_cosim` |
| xschem | leaf-cell schematics, netlisted by `make netlist` |
| Icarus Verilog 13 | the logic in the loop (`d_cosim`, `ivlng`) and its unit benches |
| Yosys, Verilator | synthesis and lint checks of the logic; Verilator also runs the logic bench |
| Python 3 with NumPy, pytest, Matplotlib | benches, measurement code and plots |

`signoff run signoff/botlock.toml` judges every row of the specification. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows
stay in `signoff/pending` the verdict is at best `SIGNOFF OPEN`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, one a file |
| `spice/` | joining netlists; `spice/botlock.spice` is the analog top |
| `spice/behav/` | behavioural views, used only by `make loop-behav` |
| `rtl/` | the controller, one module a file |
| `cosim/` | the `d_cosim` wrapper with its bench-side preload |
| `benches/` | ngspice decks and command benches |
| `tests/` | pytest cases, logic benches and planted faults |
| `signoff/` | sign-off configuration, the specification's limits, pending list |
| `doc/` | design review, design notes, datasheet |
