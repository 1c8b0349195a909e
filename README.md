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
      │      ▲ RX              └─► seldly ─SELD─┐ │          B<2:0>
      └─► replica ──► inj_mux ◄─────────────────┼─┘     ┌──────┴──────┐
          (on VRR) └─► close copies ─RX         │       │             │
 bias ─► dac ─IDAC─► header ─VR─► ring: 4 pseudo-differential stages, 8 taps
             ▲ M, L    │ ├─VRT─► the 8 taps
             │         │ └─VRR─► replica, close copies, seldly
             │         └─VRD─┐        │ P0..P7
             │               │        ▼
             │               │     phbuf ×8 ──► OUT0..OUT7 (100 fF spine each)
             │               │        │ OUT0 = CK
             │               ▼        ▼
             │    bbpd ◄── dcdl ◄─E1─ edgex ◄── SELD, STEP, K
             │      ▲ Q                 │ E2, FAST, SLOW
             │      └───────────────────┘
             └──── botlock_ctrl (SystemVerilog, REF falling edge) ◄── Q, FAST, SLOW
                   STEP, K, band, M, L, DC, DF, EN ──► analog blocks via kit buffers
```

## Results

Every figure names the run that made it and whether it comes from the
schematic (transistors with estimated wire loads), an extracted layout or the
phase-domain model. Nothing is drawn yet, so no figure comes from a layout.

The loop rows below come from the `signoff run signoff/botlock.toml` that
`.ci/run` made on a clean clone of commit 4537a21 (21 December 2026, 69
minutes on 8 cores), after the DAC's dump diode went in; the power figure is
from `signoff sim` of the loop bench on the same netlists. The other rows
come from the `.ci/run` of commit 3bf0eee (20 December 2026, 53 minutes), on
the schematic (transistors with estimated wire loads and junction areas);
the 4537a21 run printed only its open rows, so its other figures are not
quoted here. Corners: tt (1.80 V, 27 C), ss_hot (1.71 V, 125 C), ff_cold
(1.89 V, −40 C).

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| range_low, lowest frequency (MHz) | ≤ 600 | 379.8 | 351.8 | 425.1 | tuning |
| range_high, highest frequency (MHz) | ≥ 800 | 1037.0 | 880.3 | 1206.8 | tuning |
| band_overlap (%) | ≥ 10 | 81.9 | 77.7 | 84.1 | tuning |
| band_span | ≥ 1.4 | 1.694 | 1.505 | 1.807 | tuning |
| dcdl_low, tmin (ps) | ≤ 1200 | 958.2 | 1060.0 | 882.1 | dcdl |
| dcdl_high, tmax (ps) | ≥ 1720 | 3206.8 | 3449.4 | 3363.4 | dcdl |
| dcdl_step, fine step (ps) | ≤ 8 | 6.94 | 6.80 | 5.91 | dcdl |
| dcdl_gapless, fine cover | ≥ 1 | 1.187 | 0.815 (unmet) | 0.924 (unmet) | dcdl |
| bbpd_resolve (ns) | ≤ 0.4 | 0.318 | 0.385 | 0.246 | bbpd |
| counter_speed | ≥ 1 | 1.921 | 1.639 | 2.078 | counter |
| bias_start (ns) | ≤ 1000 | 428.6 | 364.0 | 390.1 | bias |
| lock_typical, locked at tt (1 = locked) | ≥ 1 | 1 | | | loop |
| lock, locked (1 = locked) | ≥ 1 | 1 | 0 (unmet) | 0 (unmet) | loop |
| t1_t0, worst \|T1 − T0\| over the last 8 cycles (ps) | ≤ 15 | 4.79 | 17.54 (unmet) | 48.93 (unmet) | loop |
| power_analog (mW) | ≤ 11 | 6.81 | | | loop |

The project's own rows:

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| counter_flags, wrong flag cases | 0 | 1 (unmet) | 3 (unmet) | 2 (unmet) | counter |
| counter_fcw, FCW 6 and 7 failures | 0 | 0 | 0 | 0 | counter |
| counter_standby, output in standby (V) | ≤ 0.1 | 0.001 | 0.000 | 0.001 | counter |
| dac_monotonic, smallest step (LSB) | ≥ 0.5 | 0.911 | 0.741 | 0.952 | dac |
| dac_seam, seam error (LSB) | ≤ 0.5 | 0.089 | 0.259 | 0.048 | dac |
| inject_settle, cycles to settle (5 = not within the case) | ≤ 2 | 5 (unmet) | 2 | 5 (unmet) | inject |
| inject_pattern, F_REF component (ps) | ≤ 1.25 | 0.263 | 1.237 | 0.440 | inject |
| inject_vr_kick, VR kick (mV) | ≤ 2 | 0.098 | 0.213 | 0.409 | inject |
| inject_sel_open, SEL lead (ps) | ≥ 150 | 236.3 | 298.9 | 185.6 | inject |
| inject_sel_close, SEL close (ps) | ≥ 150 | 368.4 | 437.9 | 306.0 | inject |
| inject_pair_skew (ps) | ≤ 10 | 24.9 (unmet) | 25.3 (unmet) | 24.0 (unmet) | inject |
| ring_start, start from the operating point | ≥ 1 | 0 (unmet) | 1 | 1 | inject |
| ring_fmax, highest frequency (MHz) | ≥ 1000 | | 881.9 (unmet) | | inject |

The injection holds at every corner, with eight ring edges in every
reference cycle, the injected edge 787, 899 and 692 ps after REF and steady
within 0.9 ps. Under injection the current-fed VR settles where the ring's
charge for eight periods meets the header's charge for a reference cycle, so
one DAC LSB moves T1 − T0 by 11.7, 5.7 and 14.1 ps at tt, ss_hot and
ff_cold (open-loop runs of the whole top in the loop bench), several times
the static budget. The logic therefore dithers the DAC with the FTL
integrator's fraction at every REF falling edge, so VR's 16 pF averages it
to 1/8 LSB, and steps with a gear: half an LSB a decision after a start,
halved at each reversal of the BBPD decision and doubled after sixteen
decisions of one sign. EN stays low until TRACK, and the first eight slots are ignored
while VR charges.

In the 4537a21 run the transistor loop locked at tt, within 15 ps from
cycle 21 of the 40 after TRACK and held at 4.79 ps, but not at ss_hot
(17.54 ps) or ff_cold (48.93 ps). Earlier runs had missed at tt because
every DAC code step kicked the bias node IBN, whose gates recover over about
150 ns, and the loop bench's operating point has every code at zero. VR then
sat 6 mV low for hundreds of ns, which the loop read as a lock word 5 LSB
higher. The DAC now dumps its off current into a diode at IDAC's level, so a
switched group's common node holds still (design notes). At ff_cold
T1 − T0 crosses zero and then drifts to −49 ps while the loop's own
decisions balance, so there the BBPD's comparison and the ring's T1 − T0
part by tens of ps (signoff/pending).

The inject bench (REF, `selpulse` and the whole ring with the loop open)
shows the select window open and closed with margins of at least 185 and
306 ps, a VR kick of at most 0.41 mV and an F_REF component of the settled
period pattern of at most 1.24 ps. The replica's complementary inputs are
still about 25 ps apart, the ring does not start by itself from its
operating point at tt, a 1 % step in the reference period takes more than
four cycles to settle at tt and ff_cold, and the schematic ring reaches
881.9 MHz at ss_hot against the 1000 MHz that the drawn ring will need.

The phase buffers' duty, measured by `benches/buffers.py` by hand without
mismatch (schematic, ring at the lowest and highest VR of its 800 MHz band),
was 0.955 % from 50 % at tt on commit 44becbe, before the DAC change; the
0.97 and 1.16 % at ss_hot and ff_cold date from before the injection repair
and were not run again. The phase-domain model (`model/mdll.py`, bench `python3 benches/loop.py
--model`) gave at tt, in `signoff sim`, a spur of −33.9 dBc, an estimated
jitter of 4.49 ps from `.noise` and the ISF, an FTL bandwidth of 6.96 MHz, a
K ratio of 1.51 and a relock of 22 cycles (unmet); at ss_hot it ran past 45
minutes, so it is not yet in sign-off. The logic's sequencer runs in the
Verilator logic bench (24 of 25 cases pass). Phase spacing, the logic's flow
rows and standby on transistors are not built yet.

![Phase noise by source at tt, model](doc/phase_noise_tt.png)

![Tuning curves at tt](doc/tuning_tt.png)

The tuning plot shows the tuning bench at tt with five DAC codes a band
(`make plots`: `signoff sim` on commit 986d0c2, schematic), on the ring with
its taps on VRT. The tt loop plot shows
the loop bench at tt from `signoff sim` of commit 3c46c05, whose loop deck
equals that of the 4537a21 run, where it locked; the ss_hot plot is from the
3bf0eee run, before the DAC change. The ring's start from standby, hundreds
of ps off, is clipped.

![Loop transient at ss_hot](doc/lock_ss_hot.png)

![Loop transient at tt](doc/lock_tt.png)

Rows not met yet, cells not built and faults not planted are listed in
[`signoff/pending`](signoff/pending), with their reasons.

## Getting started

You need the tools listed below on your PATH and the SKY130 PDK under
`$PDK_ROOT`. Two commands cover a fresh machine:

```
make loop      # run the transistor loop at tt (signoff sim, about 40 minutes)
make test      # measurement and logic tests
make logic     # the logic bench in Verilator (about 15 s)
```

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
