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
             ▲ M, L    │ └─VRR─► replica, close copies, seldly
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

All figures below come from `signoff run signoff/botlock.toml` on the
schematic (transistors with estimated wire loads and junction areas), bench
and corner as named. Corners: tt (1.80 V, 27 C), ss_hot (1.71 V, 125 C),
ff_cold (1.89 V, −40 C).

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| range_low, lowest frequency (MHz) | ≤ 600 | 384.3 | 356.7 | 430.1 | tuning |
| range_high, highest frequency (MHz) | ≥ 800 | 1054.0 | 893.8 | 1228.5 | tuning |
| band_overlap (%) | ≥ 10 | 81.4 | 77.1 | 83.7 | tuning |
| band_span | ≥ 1.4 | 1.686 | 1.495 | 1.801 | tuning |
| K_DAC-VCO near 800 MHz (kHz/LSB) | | 357.0 | 215.1 | 463.5 | tuning |
| dcdl_low, tmin (ps) | ≤ 1200 | 978.1 | 1068.7 | no value (3) | dcdl |
| dcdl_high, tmax (ps) | ≥ 1720 | 3254.5 | 3473.7 | no value (3) | dcdl |
| dcdl_step, fine step (ps) | ≤ 8 | 7.25 | 6.14 | no value (3) | dcdl |
| dcdl_gapless, fine cover | ≥ 1 | 1.027 | 0.899 (unmet) | no value (3) | dcdl |
| bbpd_resolve (ns) | ≤ 0.4 | 0.318 | 0.385 | 0.246 | bbpd |
| counter_speed | ≥ 1 | 1.889 | 1.615 | 2.041 | counter |
| bias_start (ns) | ≤ 1000 | 429.7 | 362.6 | 387.8 | bias |
| lock_typical, lock (1 = locked) | ≥ 1 | 0 (unmet) | no value (2) | no value (2) | loop |
| t1_t0, worst \|T1 − T0\| held (ps) | ≤ 15 | 424 (unmet) | no value (2) | no value (2) | loop |
| power_analog (mW) | ≤ 11 | 5.96 | | | loop |

The project's own rows, from the same run:

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| counter_flags, wrong flag cases | 0 | 1 (unmet) | 3 (unmet) | 2 (unmet) | counter |
| counter_fcw, FCW 6 and 7 failures | 0 | 0 | 0 | 0 | counter |
| counter_standby, output in standby (V) | ≤ 0.1 | 0.001 | 0.000 | 0.001 | counter |
| dac_monotonic, smallest step (LSB) | ≥ 0.5 | 0.911 | 0.741 | 0.952 | dac (1) |
| dac_seam, seam error (LSB) | ≤ 0.5 | 0.089 | 0.259 | 0.048 | dac (1) |

The transistor loop does not lock yet. Once injected, the ring runs about
2 % slow (T0 of 1270 to 1280 ps against 1253 ps free-running at the same
code) and its injected edge wanders 400 to 1500 ps after REF, so T1 − T0
swings by ±400 ps. REF and SEL alone, without the FTL, show the same, so the
ring's injection must be mended before the loop can lock. The loop figures
come from the signoff run made before the DCDL acquisition gear and the
DCDL preset bracket were added.

(1) From `signoff sim signoff/botlock.toml dac` after the DAC's fixed share
went back to MSB units; in the signoff run before that change the bench's
settling check refused to print at tt and ss_hot.

(2) At ss_hot the DCDL preset failed in that run (since mended); the ff_cold
run was stopped to free the machine.

(3) At ff_cold a search point of the dcdl bench gave no ring frequency (band 2
near 600 MHz in the signoff run, band 0 near 800 MHz in a later run of the
bench alone), so the bench printed no figure.

The phase buffers' duty, measured by `benches/buffers.py` outside CI without
mismatch, was 0.70, 0.97 and 1.16 % from 50 % at tt, ss_hot and ff_cold
(schematic, ring at the lowest and highest VR of its 800 MHz band). The model
rows (spur, jitter, relock, FTL bandwidth, K match, model agreement), phase
spacing, the logic's flow rows and standby are not built yet.

![Tuning curves at tt](doc/tuning_tt.png)

The tuning plot joins each band's measured ends (DAC code 0 and full). The
loop plot shows the signed-off run at tt, which did not lock.

![Loop transient at tt](doc/lock_tt.png)

Rows not met yet, cells not built and faults not planted are listed in
[`signoff/pending`](signoff/pending), with their reasons.

## Getting started

You need the tools listed below on your PATH and the SKY130 PDK under
`$PDK_ROOT`. Two commands cover a fresh machine:

```
make loop      # run the transistor loop at tt (signoff sim, about an hour)
make test      # measurement and logic tests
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
| Yosys, Verilator | synthesis and lint checks of the logic |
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
