#!/usr/bin/env python3
"""Botlock closed-loop bench"""

import argparse
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

T_REF = 10e-9
FCW = 8
LIMIT = 15e-12
HOLD_CYCLES = 8
BUDGET_MINUTES = 30.0
COARSE_BRACKET = 8
INJECT_SETTLE = 130
INJECT_PROBES = (2, 10)

import oscillator  # noqa: E402
from oscillator import (CORNERS, SETTLE, Setup, find_codes, oscillator_body, say, search_codes,  # noqa: E402,F401
                        split_code)

oscillator.BENCH = "loop"


def injected_errors(setup, band, words, dcdl, name="inject"):
    """Settled T1 - T0 of the whole analog top at fixed codes, at each tuning word."""
    stop = (INJECT_SETTLE + 2 * T_REF * 1e9) * 1e-9
    jobs = [(f"{name}_{index}", top_deck(setup, stop, (band, word) + tuple(dcdl), f"{name}_{index}"))
            for index, word in enumerate(words)]
    errors = []
    for (job, _), _output, word in zip(jobs, setup.run_many(jobs), words):
        wave = measure.read_wrdata(setup.folder / f"{job}_waves.txt")
        t = wave["time"]
        ring = measure.crossings(t, wave["v(xtop.p0)"] - wave["v(xtop.p4)"], 0.0, "rise")
        ref = measure.crossings(t, wave["v(ref)"], setup.vdd / 2, "rise")
        table = measure.injection_periods(ring, ref[ref > INJECT_SETTLE * 1e-9], FCW)
        counts = measure.edges_per_cycle(ring, ref[ref > INJECT_SETTLE * 1e-9 - T_REF])
        if table.shape[0] < 2 or np.any(counts != FCW):
            raise SystemExit(f"loop: the injected ring at word {word} does not hold {FCW} edges a cycle")
        error = float(np.mean(table[-2:, 1]))
        say(f"injected ring at word {word}: T1-T0 {error * 1e12:+.1f} ps, T0 {table[-1, 2] * 1e12:.1f} ps")
        errors.append(error)
    return errors


def find_injected_code(setup, band, word, dcdl):
    """Tuning word at which the injected top has T1 = T0, and its slope."""
    # Interpolate between two open-loop runs of the whole top
    # Under injection VR settles where the ring's charge for FCW periods meets
    # the header's for a reference cycle, and the DCDL's passes reach VR
    # through the header's level shifter, so the lock word of the top sits
    # several LSB from the free-running word of the oscillator alone.
    words = [word + INJECT_PROBES[0], word + INJECT_PROBES[1]]
    first, second = injected_errors(setup, band, words, dcdl)
    slope = (second - first) / (words[1] - words[0])
    if slope <= 0:
        raise SystemExit(f"loop: T1-T0 of the injected top does not rise with the word ({slope * 1e12:+.2f} ps/LSB)")
    lock = words[0] - first / slope
    say(f"injected lock word {lock:.1f}, {slope * 1e12:.1f} ps of T1-T0 a LSB")
    return int(round(lock)), slope


def dcdl_delays(setup, band, word, settings, name="dcdl_preset"):
    """DCDL delay at each (DC, DF), with VRD from the header at the given tuning code."""
    vdd = setup.vdd
    jobs = []
    for index, (dc, df) in enumerate(settings):
        extra = [f"vpulse pin 0 pulse(0 {vdd} {SETTLE - 2}n 100p 100p 0.6n 10n)",
                 "xin pin 0 0 vddi vddi e1 sky130_fd_sc_hd__buf_2",
                 "xdcdl e1 DC0 DC1 DC2 DC3 DC4 DF0 DF1 DF2 DF3 DF4 vrd e1d vdd 0 dcdl",
                 "xload e2 e1d q qb vdd 0 bbpd", "ve2 e2 0 0",
                 ".control", "set num_threads=1", f"tran 10p {SETTLE + 15}n 0 10p",
                 f"meas tran d when v(e1d)={vdd / 2} rise=1 from={SETTLE + 8.3}n",
                 f"meas tran s when v(e1)={vdd / 2} rise=1 from={SETTLE + 7}n",
                 "echo \"setting $&d $&s\"", ".endc"]
        jobs.append((f"{name}_{index}", "\n".join(oscillator_body(setup, band, word, dc, df, extra))))
    delays = []
    for (job, _), output in zip(jobs, setup.run_many(jobs)):
        found = re.search(r"^setting (\S+) (\S+)$", output, re.M)
        if not found:
            raise SystemExit(f"loop: {job} gave no result")
        delays.append(float(found.group(1)) - float(found.group(2)))
    return delays


def find_dcdl(setup, band, word, period):
    """DCDL code whose delay is closest to the ring period."""
    # Bracket T0 low in the coarse range: the top codes outlast a reference
    # cycle at low VRD.
    ends = [(0, 16), (COARSE_BRACKET, 16)]
    low, high = dcdl_delays(setup, band, word, ends, "dcdl_coarse")
    say(f"DCDL DF 16: {low * 1e12:.0f} ps at DC 0, {high * 1e12:.0f} ps at DC {COARSE_BRACKET}")
    if not low < period < high:
        raise SystemExit(f"loop: the DCDL spans {low * 1e12:.0f}-{high * 1e12:.0f} ps, not T0 {period * 1e12:.0f} ps")
    dc = int(np.clip(round((period - low) / (high - low) * COARSE_BRACKET), 0, 31))
    fine = [(dc, 0), (dc, 16), (dc, 31)]
    delays = dcdl_delays(setup, band, word, fine, "dcdl_fine")
    slope = (delays[2] - delays[0]) / 31
    if slope <= 0:
        raise SystemExit(f"loop: the DCDL fine step at DC {dc} is not positive")
    df = int(np.clip(round(16 + (period - delays[1]) / slope), 0, 31))
    say(f"DCDL preset DC {dc} DF {df} for T0 {period * 1e12:.1f} ps ({slope * 1e12:.2f} ps/LSB)")
    return dc, df


COSIM_INPUTS = ["ref", "rst_n", "qc", "tc", "fast", "slow"]
COSIM_OUTPUTS = (["step", "k0", "k1", "k2"] + [f"b{i}" for i in range(3)] + [f"m{i}" for i in range(5)]
                 + [f"l{i}" for i in range(6)] + [f"dc{i}" for i in range(5)] + [f"df{i}" for i in range(5)]
                 + ["en"])


def top_deck(setup, stop, codes=None, name="top"):
    """The analog top with REF, driven by the logic in d_cosim, or by fixed codes with STEP alternating."""
    vdd = setup.vdd
    body = [f"vdd vdd 0 {vdd}", f"vddi vddi 0 {vdd}",
            f"vrefsrc refsrc 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)",
            "xrefbuf refsrc 0 0 vddi vddi ref sky130_fd_sc_hd__clkbuf_4", "cref ref 0 10f"]
    if codes is None:
        body += logic_lines(setup)
    else:
        # Hold the codes and alternate STEP at each REF falling edge, as the logic does
        band, word, dc, df = codes
        m, l = split_code(word)
        levels = {f"b{i}": (band >> i) & 1 for i in range(3)}
        levels.update({f"m{i}": (m >> i) & 1 for i in range(5)})
        levels.update({f"l{i}": (l >> i) & 1 for i in range(6)})
        levels.update({f"dc{i}": (dc >> i) & 1 for i in range(5)})
        levels.update({f"df{i}": (df >> i) & 1 for i in range(5)})
        levels.update({f"k{i}": ((FCW - 1) >> i) & 1 for i in range(3)})
        for port, level in levels.items():
            body.append(f"v{port}_l {port}_l 0 {vdd if level else 0}")
        body.append(f"ven_l en_l 0 pwl(0 0 1n 0 1.1n {vdd})")
        body.append(f"vstep_l step_l 0 pwl(0 0 5n 0 5.05n {vdd})")

    # logic outputs through kit buffers
    for port in COSIM_OUTPUTS:
        body.append(f"x{port}drv {port}_l 0 0 vddi vddi {port}_a sky130_fd_sc_hd__buf_2")
    ports = ["ref", "en_a", "step_a", "k0_a", "k1_a", "k2_a"]
    ports += [f"b{i}_a" for i in range(3)] + [f"m{i}_a" for i in range(5)] + [f"l{i}_a" for i in range(6)]
    ports += [f"dc{i}_a" for i in range(5)] + [f"df{i}_a" for i in range(5)]
    ports += ["qc_a", "tc_a", "fast_a", "slow_a"] + [f"out{k}" for k in range(8)] + ["vdd", "0"]
    body.append("xtop " + " ".join(ports) + " botlock")
    body.append(".include top.spice")
    (setup.folder / "top.spice").write_text((ROOT / "spice/botlock.spice").read_text())
    if codes is not None:
        for port in ["qc", "tc", "fast", "slow"]:
            body.append(f"c{port}_a {port}_a 0 5f")

    # Keep only the vectors written out: the whole deck's vectors took 2.2 GB.
    waves = ("v(xtop.p0) v(xtop.p4) v(ref) v(out0) i(vdd) v(step_a) v(qc_a) v(tc_a) v(fast_a) v(slow_a) "
             "v(xtop.sel) v(xtop.seld) v(xtop.e1) v(xtop.e2) v(xtop.e1d) v(xtop.q)")
    if codes is None:
        codes_saved = " ".join(f"v({port}_a)" for port in COSIM_OUTPUTS if port != "ref")
        control = [f".save {waves} {codes_saved}", ".control", "set num_threads=1", "set wr_singlescale",
                   "set wr_vecnames", f"tran 10p {stop:.4g} 0 10p", f"wrdata loop.txt {waves}",
                   f"wrdata codes.txt {codes_saved}", ".endc"]
    else:
        waves = "v(xtop.p0) v(xtop.p4) v(ref) v(xtop.vr)"
        control = [f".save {waves}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                   f"tran 10p {stop:.4g} 0 10p", f"wrdata {name}_waves.txt {waves}", ".endc"]
    return "\n".join(body + control)


def logic_lines(setup):
    """Reset, the logic in d_cosim and its bridges; inputs through kit buffers."""
    vdd = setup.vdd
    vvp = ROOT / "build/cosim/loop_cosim.vvp"
    if not vvp.exists():
        raise SystemExit(f"loop: {vvp} is missing; run make rtl")
    body = [f"vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})",
            "xrstbuf rst_src 0 0 vddi vddi rst_n sky130_fd_sc_hd__buf_2"]
    for name in ["qc", "tc", "fast", "slow"]:
        body.append(f"x{name}buf {name}_a 0 0 vddi vddi {name}_b sky130_fd_sc_hd__buf_2")
    body.append("ain [ref rst_n qc_b tc_b fast_b slow_b] [dref drst dqc dtc dfast dslow] tologic")
    body.append(f".model tologic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)")
    outputs = " ".join(f"d_{name}" for name in COSIM_OUTPUTS)
    body.append(f"alogic [dref drst dqc dtc dfast dslow] [{outputs}] ctrl")
    # Copy the logic beside the deck: ngspice lowercases a .model's strings,
    # which breaks an absolute path with capitals in it.
    shutil.copy(vvp, setup.folder / "loop_cosim.vvp")
    body.append(".model ctrl d_cosim simulation=\"ivlng\" delay=300p sim_args=[\"loop_cosim.vvp\"]")
    analog = " ".join(f"{name}_l" for name in COSIM_OUTPUTS)
    body.append(f"aout [{outputs}] [{analog}] fromlogic")
    body.append(f".model fromlogic dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)")
    return body


def loop_deck(setup, cycles):
    """The whole loop: analog top, logic in d_cosim, kit cells between them."""
    return top_deck(setup, cycles * T_REF)


def read_codes(path):
    """Per-cycle codes that the logic wrapper logs at each REF falling edge."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 7:
            raise measure.MeasureError(f"{path}:{number}: expected 7 fields")
        rows.append([int(field) for field in fields[1:]] + [float(fields[0])])
    if not rows:
        raise measure.MeasureError(f"{path}: no codes logged")
    return rows


def run_loop(setup, band, word, dcdl, offset, cycles):
    """Run the whole loop from preset codes; return its per-cycle T1 - T0 and power."""
    m, l = split_code(word + offset)
    dc, df = dcdl
    (setup.folder / "preload.txt").write_text(f"{band:x}\n{m:x}\n{l:x}\n{dc:x}\n{df:x}\n{FCW:x}\n")
    say(f"preload band {band} M {m} L {l} DC {dc} DF {df} ({offset:+d} LSB from the injected lock word)")

    # time a short run first
    # The estimate is reported, never used to cut the run short: the run's
    # length is set by its count of reference cycles.
    start = time.time()
    setup.run("loop_short", loop_deck(setup, 2))
    seconds = (time.time() - start) / 2
    estimate = seconds * cycles / 60
    say(f"{seconds:.0f} s a reference cycle; the whole run needs about {estimate:.0f} minutes")
    if estimate > BUDGET_MINUTES:
        say(f"the whole run needs more than {BUDGET_MINUTES:.0f} minutes; the two-run fallback is not built")

    output = setup.run("loop", loop_deck(setup, cycles))
    # Void a run whose logic left TRACK: its edge count is tied to K
    if "the logic left TRACK" in output:
        raise SystemExit("loop: the logic left TRACK during the run, so the run is void")
    return analyse(setup) + (estimate,)


def analyse(setup):
    """Per-cycle T1 - T0, edge counts and power of a finished loop run."""
    wave = measure.read_wrdata(setup.folder / "loop.txt")
    codes = read_codes(setup.folder / "logic_codes.txt")
    steps = np.array([row[0] for row in codes])
    toggles = np.nonzero(np.diff(steps) != 0)[0]
    if toggles.size == 0:
        raise SystemExit("loop: the logic never entered TRACK")
    track_start = codes[toggles[0] + 1][-1]
    t = wave["time"]
    ring = measure.crossings(t, wave["v(xtop.p0)"] - wave["v(xtop.p4)"], 0.0, "rise")
    ref = measure.crossings(t, wave["v(ref)"], setup.vdd / 2, "rise")
    ref = ref[ref > track_start]
    table = measure.injection_periods(ring, ref, FCW)
    counts = measure.edges_per_cycle(ring, np.concatenate([[ref[0] - T_REF], ref]))[-len(table):]
    last = ref[-1]
    power = measure.mean_power(t, -wave["i(vdd)"], setup.vdd, last - HOLD_CYCLES * T_REF, last)
    return table, counts, power, codes, track_start


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to run behavioural")
    parser.add_argument("--cycles", type=int, default=48)
    parser.add_argument("--offset", type=int, default=-2, help="tuning-code error at the start, in LSB")
    parser.add_argument("--codes", help="band,word to skip the free-running search (swap runs only)")
    parser.add_argument("--model", action="store_true", help="run the model bench (bench model) and stop")
    args = parser.parse_args()
    started = time.time()
    setup = Setup(args)
    if args.model:
        import model_bench
        model_bench.main(setup)
        return

    # find the codes near lock
    if args.codes:
        if setup.signoff:
            raise SystemExit("loop: a signed-off run finds its own codes")
        band, word = (int(value) for value in args.codes.split(","))
        slope = float("nan")
    else:
        band, word, slope = find_codes(setup, FCW / T_REF)
        say(f"K_DAC-VCO {slope / 1e3:.0f} kHz/LSB")
    dcdl = find_dcdl(setup, band, word, T_REF / FCW)
    lock_word, k_injected = find_injected_code(setup, band, word, dcdl)

    # close the loop from a tuning-code error
    table, counts, power, codes, track_start, estimate = run_loop(setup, band, lock_word, dcdl, args.offset,
                                                                   args.cycles)
    say(f"TRACK from {track_start * 1e9:.1f} ns")
    errors = table[:, 1]
    for (ref, error, t0, delay), count in zip(table, counts):
        say(f"cycle at {ref * 1e9:6.1f} ns: T1-T0 {error * 1e12:+7.2f} ps, T0 {t0 * 1e12:.2f} ps, "
            f"injected {delay * 1e12:.0f} ps after REF, {count} edges")
    lock = measure.lock_cycle(errors, LIMIT, HOLD_CYCLES)
    held = counts[-HOLD_CYCLES:]
    # Lock also needs the injected edge held at a fixed delay from REF
    injected = table[-HOLD_CYCLES:, 3]
    steady = float(np.ptp(injected)) <= LIMIT
    locked = lock is not None and bool(np.all(held == FCW)) and steady
    print(f"locked = {1 if locked else 0}")
    print(f"t1t0_ps = {measure.worst_abs(errors[-HOLD_CYCLES:]) * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    if np.isfinite(slope):
        print(f"kdac_khz = {slope / 1e3:.1f}")
    print(f"kinjected_ps = {k_injected * 1e12:.2f}")
    if locked:
        print(f"lock_cycles = {lock + 1}")
    print(f"injection_ps = {np.mean(injected) * 1e12:.1f}")
    print(f"injection_spread_ps = {np.ptp(injected) * 1e12:.2f}")
    print(f"minutes_estimate = {estimate:.1f}")
    print(f"minutes = {(time.time() - started) / 60:.1f}")
    np.savetxt(setup.folder / "t1t0.txt", table, header="ref_s t1_minus_t0_s t0_s injection_s")


if __name__ == "__main__":
    main()
