#!/usr/bin/env python3
"""Botlock closed-loop bench"""

import argparse
import copy
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

T_REF = 10e-9
LIMIT = 15e-12
HOLD_CYCLES = 8
BUDGET_MINUTES = 30.0
INJECT_SETTLE = 130
INJECT_PROBES = (2, 10)

# Run length: the loop deck stops once the lock measure has held for
# HELD_STOP reference cycles, checked every CHECK_CYCLES, or at the maximum.
HELD_STOP = 12
CHECK_CYCLES = 2
MAX_CYCLES = 48
FIRST_CHECK = 200e-9

# Slots that the logic ignores after a preload while VR charges
SETTLE_SLOTS = 8

# Held cycles also need the DCDL calibrated: one coarse code and a fine code within this span
DCDL_SPAN = 2

# Free-running search: three bands at mid-code side by side, then two words in the chosen band
SEARCH_BANDS = (1, 4, 7)
MID_WORD = 16 * 32 + 32
FASTEST_WORD = 31 * 32 + 63
NOMINAL_SPAN = 0.45
WORD_SPREAD = 48

# DCDL ladder in the injected top: one code a reference cycle from this cycle on
LADDER_FROM = 5
LADDER_DF = 16
FINE_DC = 4

# The logic's clock net in the deck and the edge it samples on
LOGIC_CLOCK = ("ref", "fall")

import oscillator  # noqa: E402
from oscillator import CORNERS, Setup, oscillator_body, say, split_code  # noqa: E402,F401

oscillator.BENCH = "loop"


def search_parallel(probe, target):
    """Band and free-running word from rounds of side-by-side probes.

    probe takes a list of (band, word) and returns their frequencies. The
    period at mid-code is close to linear in the band's capacitance, so a
    quadratic in 1/f through three bands predicts the rest.
    """
    first = probe([(band, MID_WORD) for band in SEARCH_BANDS], "codes_band")
    measured = {}
    for band, frequency in zip(SEARCH_BANDS, first):
        if np.isfinite(frequency):
            say(f"band {band} mid-code: {frequency / 1e6:.1f} MHz")
            measured[band] = frequency
        else:
            say(f"band {band} mid-code: the ring does not oscillate")
    if len(measured) < 2:
        raise SystemExit("loop: the ring oscillates in fewer than two of the searched bands")
    bands = sorted(measured)
    fit = np.polyfit(bands, [1 / measured[b] for b in bands], min(2, len(bands) - 1))
    predicted = {band: 1 / np.polyval(fit, band) for band in range(8)}
    predicted.update(measured)
    band = min(predicted, key=lambda b: abs(predicted[b] - target))
    say(f"band {band}: {predicted[band] / 1e6:.1f} MHz at mid-code"
        f"{'' if band in measured else ' (predicted)'}")

    # bracket the word from a nominal slope, then interpolate
    points = [(MID_WORD, measured[band])] if band in measured else []
    centre = MID_WORD + (target - predicted[band]) / (NOMINAL_SPAN * predicted[band] / FASTEST_WORD)
    spread = WORD_SPREAD
    for attempt in range(3):
        words = sorted({int(np.clip(round(centre + side * spread), 0, FASTEST_WORD)) for side in (-1, 1)})
        results = probe([(band, word) for word in words], f"codes_word{attempt}_")
        for word, frequency in zip(words, results):
            if not np.isfinite(frequency):
                raise SystemExit(f"loop: the ring does not oscillate in band {band} at word {word}")
            say(f"band {band} word {word}: {frequency / 1e6:.1f} MHz")
        points += list(zip(words, results))
        points.sort()
        below = [p for p in points if p[1] <= target]
        above = [p for p in points if p[1] > target]
        pair = (below[-1], above[0]) if below and above else tuple(sorted(points, key=lambda p: abs(p[1] - target))[:2])
        (w0, f0), (w1, f1) = sorted(pair)
        if w1 == w0 or f1 == f0:
            raise SystemExit(f"loop: band {band} does not tune between words {w0} and {w1}")
        slope = (f1 - f0) / (w1 - w0)
        if slope <= 0:
            raise SystemExit(f"loop: band {band} tunes the wrong way between words {w0} and {w1}")
        word = int(round(w0 + (target - f0) / slope))
        if not 0 <= word <= FASTEST_WORD:
            raise SystemExit(f"loop: band {band} cannot reach {target / 1e6:.0f} MHz")
        if below and above:
            break
        centre, spread = word, WORD_SPREAD // 2
    say(f"band {band}, word {word} ({split_code(word)}), {slope / 1e3:.0f} kHz/LSB")
    return band, word, slope


# Free-running frequencies already simulated in this run, shared by the FCW 8 and FCW 6 loops
PROBED = {}
PROBED_LOCK = threading.Lock()


def shared_free_running(setup, settings, name):
    """Free-running frequency at each (band, word), each setting simulated once in the bench."""
    owned, entries = [], []
    with PROBED_LOCK:
        for setting in settings:
            if setting not in PROBED:
                PROBED[setting] = [threading.Event(), None]
                owned.append(setting)
            entries.append(PROBED[setting])
    if owned:
        try:
            for setting, (frequency, _) in zip(owned, oscillator.free_running(setup, owned, name)):
                PROBED[setting][1] = frequency
        finally:
            for setting in owned:
                PROBED[setting][0].set()
    for setting, (done, _) in zip(settings, entries):
        done.wait()
        if PROBED[setting][1] is None:
            raise SystemExit(f"loop: the probe of band {setting[0]} word {setting[1]} failed")
    return [PROBED[setting][1] for setting in settings]


def find_codes(setup, target):
    """Band and free-running word of the oscillator, every round side by side."""
    return search_parallel(lambda settings, name: shared_free_running(setup, settings, name), target)


def ladder(deck, cycles):
    """DCDL codes that each injected deck steps through, one a reference cycle from LADDER_FROM.

    The first deck climbs the coarse codes at mid fine code, the second goes on
    climbing and ends with the fine code's two ends for the fine step.
    """
    count = cycles - LADDER_FROM
    if deck == 0:
        return [(dc, LADDER_DF) for dc in range(count)]
    coarse = [(count + dc, LADDER_DF) for dc in range(count - 2)]
    return coarse + [(FINE_DC, 0), (FINE_DC, 31)]


def dcdl_schedule(codes, vdd):
    """PWL levels of DC and DF that hold each ladder code for one reference cycle.

    Each code takes over 6 ns into a cycle, after that cycle's CAL pass and
    before its TRACK pass, so it serves one pass: the TRACK pass at the end of
    an even cycle or the CAL pass early in the next even cycle.
    """
    lines = []
    for name, pick in (("dc", 0), ("df", 1)):
        for bit in range(5):
            levels = [vdd if (code[pick] >> bit) & 1 else 0 for code in codes]
            points = [f"0 {levels[0]}"]
            for index in range(1, len(codes)):
                change = ladder_start(index) * 1e9
                points.append(f"{change:.3f}n {levels[index - 1]} {change + 0.1:.3f}n {levels[index]}")
            lines.append(f"v{name}{bit}_l {name}{bit}_l 0 pwl({' '.join(points)})")
    return lines


def ladder_start(index):
    """Time at which ladder code number index takes over."""
    return (LADDER_FROM - 1 + index) * T_REF + 6e-9


def injected_runs(setup, fcw, band, words, name="inject"):
    """Settled T1 - T0 of the whole analog top at fixed tuning codes, and its DCDL ladder, at each word."""
    cycles = INJECT_SETTLE // int(T_REF * 1e9) + 2
    stop = cycles * T_REF
    jobs = []
    for index, word in enumerate(words):
        codes = ladder(index, cycles)
        jobs.append((f"{name}_{index}", top_deck(setup, fcw, stop, (band, word, codes), f"{name}_{index}"), codes))
    results = []
    for (job, _, codes), _output, word in zip(jobs, setup.run_many([job[:2] for job in jobs]), words):
        wave = measure.read_wrdata(setup.folder / f"{job}_waves.txt")
        t = wave["time"]
        ring = measure.crossings(t, wave["v(xtop.p0)"] - wave["v(xtop.p4)"], 0.0, "rise")
        ref = measure.crossings(t, wave["v(ref)"], setup.vdd / 2, "rise")
        settled = ref[ref > INJECT_SETTLE * 1e-9]
        table = measure.injection_periods(ring, settled, fcw)
        counts = measure.edges_per_cycle(ring, ref[ref > INJECT_SETTLE * 1e-9 - T_REF])
        if table.shape[0] < 2 or np.any(counts != fcw):
            raise SystemExit(f"loop: the injected ring at word {word} does not hold {fcw} edges a cycle")
        error = float(np.mean(table[-2:, 1]))
        say(f"injected ring at word {word}: T1-T0 {error * 1e12:+.1f} ps, T0 {table[-1, 2] * 1e12:.1f} ps")
        results.append((error, dcdl_passes(wave, setup.vdd, fcw, ring, ref, codes)))
    return results


def dcdl_passes(wave, vdd, fcw, ring, ref, codes):
    """DCDL delay in ring periods at each ladder code, one pass a code.

    Each delay is divided by the ring period of its own cycle, because the
    early codes run while VR still charges and the DCDL on VRD tracks the
    ring's stage delay.
    """
    t = wave["time"]
    e1 = measure.crossings(t, wave["v(xtop.e1)"], vdd / 2, "rise")
    e1d = measure.crossings(t, wave["v(xtop.e1d)"], vdd / 2, "rise")
    table = measure.injection_periods(ring, ref, fcw)
    rows = []
    for index, code in enumerate(codes):
        passes = between(e1, ladder_start(index), ladder_start(index) + T_REF)
        out = between(e1d, passes[0], passes[0] + T_REF) if passes.size == 1 else passes[:0]
        if passes.size != 1 or out.size == 0:
            say(f"no single DCDL pass with DC {code[0]} DF {code[1]} ({passes.size} E1 edges)")
            continue
        near = table[np.argmin(np.abs(table[:, 0] - passes[0]))]
        rows.append((code[0], code[1], (out[0] - passes[0]) / near[2]))
    return rows


def dcdl_preset(rows):
    """DC and DF whose delay equals the ring period, from the ladder's delays in ring periods."""
    coarse = {dc: ratio for dc, df, ratio in rows if df == LADDER_DF}
    ends = {df: ratio for dc, df, ratio in rows if dc == FINE_DC and df in (0, 31)}
    if len(coarse) < 2 or len(ends) != 2 or ends[31] <= ends[0]:
        raise SystemExit("loop: the DCDL's fine step is not positive")
    fine = (ends[31] - ends[0]) / 31
    codes = sorted(coarse)
    if not coarse[codes[0]] < 1 < coarse[codes[-1]]:
        raise SystemExit(f"loop: the DCDL spans {coarse[codes[0]]:.3f} to {coarse[codes[-1]]:.3f} ring periods, not 1")
    dc = min(codes, key=lambda code: abs(coarse[code] - 1))
    df = int(np.clip(round(LADDER_DF + (1 - coarse[dc]) / fine), 0, 31))
    say(f"DCDL preset DC {dc} DF {df}: DC {dc} DF {LADDER_DF} is {coarse[dc]:.4f} ring periods, "
        f"a fine step {fine * 1e3:.2f} thousandths")
    return dc, df


def find_injected_code(setup, fcw, band, word):
    """Tuning word at which the injected top has T1 = T0, its slope, and the DCDL preset."""
    # Interpolate between two open-loop runs of the whole top
    # Under injection VR settles where the ring's charge for FCW periods meets
    # the header's for a reference cycle, and the DCDL's passes reach VR
    # through the header's level shifter, so the lock word of the top sits
    # several LSB from the free-running word of the oscillator alone.
    words = [word + INJECT_PROBES[0], word + INJECT_PROBES[1]]
    (first, rows_first), (second, rows_second) = injected_runs(setup, fcw, band, words)
    slope = (second - first) / (words[1] - words[0])
    if slope <= 0:
        raise SystemExit(f"loop: T1-T0 of the injected top does not rise with the word ({slope * 1e12:+.2f} ps/LSB)")
    lock = words[0] - first / slope
    say(f"injected lock word {lock:.1f}, {slope * 1e12:.1f} ps of T1-T0 a LSB")
    return int(round(lock)), slope, dcdl_preset(rows_first + rows_second)


COSIM_INPUTS = ["ref", "rst_n", "qc", "tc", "fast", "slow"]

# Code lines held at the preload from the operating point until the logic drives the same codes
PRESET_HOLD = 100e-9
COSIM_OUTPUTS = (["step", "k0", "k1", "k2"] + [f"b{i}" for i in range(3)] + [f"m{i}" for i in range(5)]
                 + [f"l{i}" for i in range(6)] + [f"dc{i}" for i in range(5)] + [f"df{i}" for i in range(5)]
                 + ["en", "inj"])

# Vectors that the loop's analysis reads
LOOP_WAVES = ["v(xtop.p0)", "v(xtop.p4)", "v(ref)", "v(out0)", "i(vdd)", "v(xtop.xedgex.t)", "v(xtop.xedgex.stb)",
              "v(xtop.q)", "v(xtop.seld)",
              "v(xtop.e1)", "v(xtop.e2)", "v(xtop.e1d)", "v(xtop.xbbpd.s)", "v(xtop.xbbpd.r)"]
CHECK_WAVES = ["v(xtop.p0)", "v(xtop.p4)", "v(ref)"]


def top_deck(setup, fcw, stop, codes=None, name="top"):
    """The analog top with REF, driven by the logic in d_cosim, or by fixed codes with STEP alternating.

    The fixed codes are band, word and a DCDL ladder; a deck driven by the
    logic has no .control block, because the bench runs it in pieces.
    """
    vdd = setup.vdd
    body = [f"vdd vdd 0 {vdd}", f"vddi vddi 0 {vdd}",
            f"vrefsrc refsrc 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)",
            "xrefbuf refsrc 0 0 vddi vddi ref sky130_fd_sc_hd__clkbuf_4", "cref ref 0 10f"]
    if codes is None:
        body += logic_lines(setup)
    else:
        # Hold the codes and alternate STEP at each REF falling edge, as the logic does
        band, word, steps = codes
        m, l = split_code(word)
        levels = {f"b{i}": (band >> i) & 1 for i in range(3)}
        levels.update({f"m{i}": (m >> i) & 1 for i in range(5)})
        levels.update({f"l{i}": (l >> i) & 1 for i in range(6)})
        levels.update({f"k{i}": ((fcw - 1) >> i) & 1 for i in range(3)})
        for port, level in levels.items():
            body.append(f"v{port}_l {port}_l 0 {vdd if level else 0}")
        body += dcdl_schedule(steps, vdd)
        body.append(f"ven_l en_l 0 pwl(0 0 1n 0 1.1n {vdd})")
        body.append(f"vinj_l inj_l 0 {vdd}")
        body.append(f"vstep_l step_l 0 pwl(0 0 5n 0 5.05n {vdd})")

    # logic outputs through kit buffers
    # With the logic, the code lines carry the preload from the operating
    # point on, so that no code step at the start kicks the DAC's filtered gate
    # line; the logic's own codes equal the preload from its last write until
    # its first decision after the ignored slots.
    presets = preset_levels(setup) if codes is None else {}
    for port in COSIM_OUTPUTS:
        source = f"{port}_l"
        if port in presets:
            source = f"{port}_p"
            body.append(f"b{port}_p {source} 0 v = time < {PRESET_HOLD * 1e9:.0f}n ? "
                        f"{vdd if presets[port] else 0} : v({port}_l)")
        body.append(f"x{port}drv {source} 0 0 vddi vddi {port}_a sky130_fd_sc_hd__buf_2")
    ports = ["ref", "en_a", "inj_a", "step_a", "k0_a", "k1_a", "k2_a"]
    ports += [f"b{i}_a" for i in range(3)] + [f"m{i}_a" for i in range(5)] + [f"l{i}_a" for i in range(6)]
    ports += [f"dc{i}_a" for i in range(5)] + [f"df{i}_a" for i in range(5)]
    ports += ["qc_a", "tc_a", "fast_a", "slow_a"] + [f"out{k}" for k in range(8)] + ["vdd", "0"]
    body.append("xtop " + " ".join(ports) + " botlock")
    body.append(".include top.spice")
    (setup.folder / "top.spice").write_text((ROOT / "spice/botlock.spice").read_text())
    if codes is not None:
        for port in ["qc", "tc", "fast", "slow"]:
            body.append(f"c{port}_a {port}_a 0 5f")

    if codes is None:
        return "\n".join(body + [f".save {' '.join(LOOP_WAVES)}"])
    waves = "v(xtop.p0) v(xtop.p4) v(ref) v(xtop.e1) v(xtop.e1d)"
    control = [f".save {waves}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"tran 10p {stop:.4g} 0 10p", f"wrdata {name}_waves.txt {waves}", ".endc"]
    return "\n".join(body + control)


def preset_levels(setup):
    """Levels of the code lines that the preload file beside the deck sets: K, band, M, L, DC and DF."""
    try:
        band, m, l, dc, df, fcw = (int(value, 16) for value in
                                   (setup.folder / "preload.txt").read_text().split()[:6])
    except (OSError, ValueError) as error:
        raise SystemExit(f"loop: no preload to hold the codes at: {error}") from None
    levels = {f"k{i}": ((fcw - 1) >> i) & 1 for i in range(3)}
    for prefix, value, width in (("b", band, 3), ("m", m, 5), ("l", l, 6), ("dc", dc, 5), ("df", df, 5)):
        levels.update({f"{prefix}{i}": (value >> i) & 1 for i in range(width)})
    return levels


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
    clock = LOGIC_CLOCK[0]
    body.append(f"ain [{clock} rst_n qc_b tc_b fast_b slow_b] [dref drst dqc dtc dfast dslow] tologic")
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


class Session:
    """ngspice in pipe mode, so the bench can pause a transient, read it and resume it."""

    def __init__(self, setup, name, body):
        self.setup = setup
        self.name = name
        folder = setup.folder
        (folder / f"{name}.sp").write_text(f"* {name}\n{setup.header}\n.include {name}.cells.spice\n"
                                           f"{setup.options}\n{body}\n.end\n")
        (folder / f"{name}.cells.spice").write_text(setup.cells + "\n")
        self.log = open(folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.count = 0
        self.output = []
        for line in ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"source {name}.sp"]:
            self.command(line)

    def command(self, line):
        """Send one command and return what ngspice printed until it was done."""
        self.count += 1
        marker = f"@@ {self.name} {self.count}"
        self.process.stdin.write(f"{line}\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        for text in self.process.stdout:
            if text.strip() == marker:
                break
            lines.append(text)
        else:
            self.log.write("".join(lines))
            self.log.close()
            raise SystemExit(f"loop: ngspice ended during '{line}', see {self.setup.folder / (self.name + '.log')}")
        text = "".join(lines)
        self.log.write(f"> {line}\n{text}")
        self.log.flush()
        self.output.append(text)
        if "FATAL" in text or "aborted" in text:
            self.close()
            raise SystemExit(f"loop: ngspice failed on '{line}', see {self.setup.folder / (self.name + '.log')}")
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()


def preload(setup, fcw, band, word, dcdl):
    """Write the logic's preload file beside the deck."""
    m, l = split_code(word)
    dc, df = dcdl
    (setup.folder / "preload.txt").write_text(f"{band:x}\n{m:x}\n{l:x}\n{dc:x}\n{df:x}\n{fcw:x}\n")
    say(f"preload band {band} M {m} L {l} DC {dc} DF {df} FCW {fcw}")


def left_track(text):
    """Void a run whose logic left TRACK: its edge count is tied to K."""
    if "the logic left TRACK" in text:
        raise SystemExit("loop: the logic left TRACK during the run, so the run is void")


def run_loop(setup, fcw, held_stop, max_cycles):
    """Run the whole loop until the lock measure has held for held_stop cycles, or max_cycles."""
    stop = max_cycles * T_REF
    session = Session(setup, "loop", top_deck(setup, fcw, stop))
    start = time.time()
    try:
        check = FIRST_CHECK
        session.command(f"stop when time > {check:.4g}")
        left_track(session.command(f"tran 10p {stop:.4g} 0 10p"))
        while True:
            session.command(f"wrdata check.txt {' '.join(CHECK_WAVES)}")
            wave = measure.read_wrdata(setup.folder / "check.txt")
            now = wave["time"][-1]
            held = held_cycles(setup, fcw, wave)
            say(f"{now * 1e9:.0f} ns, {(time.time() - start) / (now / T_REF):.0f} s a reference cycle: "
                f"held {held} of {held_stop} cycles")
            if held >= held_stop or now >= stop * (1 - 1e-6):
                break
            check = now + CHECK_CYCLES * T_REF
            session.command("delete all")
            session.command(f"stop when time > {check:.4g}")
            left_track(session.command("resume"))
        session.command(f"wrdata loop.txt {' '.join(LOOP_WAVES)}")
    finally:
        session.close()
    left_track("".join(session.output))
    seconds = (time.time() - start) / (now / T_REF)
    return now, held, seconds


def track_start(setup):
    """Time of the first REF falling edge in TRACK, from the logic's code log."""
    codes = read_codes(setup.folder / "logic_codes.txt")
    steps = np.array([row[0] for row in codes])
    toggles = np.nonzero(np.diff(steps) != 0)[0]
    if toggles.size == 0:
        return None, codes
    return codes[toggles[0] + 1][-1], codes


def cycle_table(setup, fcw, wave, start):
    """Per-cycle T1 - T0 and edge counts after a time."""
    t = wave["time"]
    ring = measure.crossings(t, wave["v(xtop.p0)"] - wave["v(xtop.p4)"], 0.0, "rise")
    ref = measure.crossings(t, wave["v(ref)"], setup.vdd / 2, "rise")
    ref = ref[ref > start]
    # Leave out a last cycle whose injected edge the data does not reach
    ref = ref[ref < ring[-1]] if ring.size else ref
    table = measure.injection_periods(ring, ref, fcw)
    counts = measure.edges_per_cycle(ring, np.concatenate([[table[0, 0] - T_REF], table[:, 0]]))
    return table, counts, ring


def held_cycles(setup, fcw, wave):
    """Trailing cycles within the lock measure, counted after the logic's settling slots."""
    start, codes = track_start(setup)
    if start is None:
        return 0
    try:
        table, counts, _ = cycle_table(setup, fcw, wave, start + SETTLE_SLOTS * T_REF)
    except measure.MeasureError:
        return 0
    return trailing_held(table, counts, codes, fcw)


def dcdl_steady(codes, times):
    """Whether the DCDL code stayed at one coarse code and within DCDL_SPAN fine codes over these times."""
    settings = np.array([code_at(codes, when) for when in times])
    return np.ptp(settings[:, 0]) == 0 and np.ptp(settings[:, 1]) <= DCDL_SPAN


def trailing_held(table, counts, codes, fcw):
    """Trailing cycles with |T1 - T0| and the injected edge's spread within the limit, FCW edges and a steady DCDL."""
    inside = (np.abs(table[:, 1]) <= LIMIT) & (counts == fcw)
    held = 0
    for index in range(len(inside) - 1, -1, -1):
        if not inside[index] or np.ptp(table[index:, 3]) > LIMIT or not dcdl_steady(codes, table[index:, 0]):
            break
        held += 1
    return held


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


def code_at(codes, when):
    """DC and DF in force at a time, from the logic's code log."""
    earlier = [row for row in codes if row[-1] < when]
    if not earlier:
        raise measure.MeasureError(f"no code logged before {when * 1e9:.2f} ns")
    return earlier[-1][4], earlier[-1][5]


def between(times, start, stop):
    return times[(times > start) & (times < stop)]


def edge_number(clock, injected, when):
    """Ring edges at the extractor's clock from the injected edge to the last one before a time."""
    before = np.nonzero(clock < when)[0]
    if before.size == 0:
        raise measure.MeasureError(f"no clock edge before {when * 1e9:.2f} ns")
    return int(before[-1] - injected)


def slots(setup, fcw, wave, table):
    """Both passes of each CAL cycle in the table: edges, DCDL delays, SELD lead and the sample's margins."""
    vdd = setup.vdd
    t = wave["time"]
    clock = measure.crossings(t, wave["v(out0)"], vdd / 2, "rise")
    e1 = measure.crossings(t, wave["v(xtop.e1)"], vdd / 2, "rise")
    e2 = measure.crossings(t, wave["v(xtop.e2)"], vdd / 2, "rise")
    e1d = measure.crossings(t, wave["v(xtop.e1d)"], vdd / 2, "rise")
    seld = measure.crossings(t, wave["v(xtop.seld)"], vdd / 2, "rise")
    # The CAL decision is captured on the extractor's strobe, so the strobe is the sample
    samples = measure.crossings(t, wave["v(xtop.xedgex.stb)"], vdd / 2, "rise")
    fired = measure.crossings(t, np.maximum(wave["v(xtop.xbbpd.s)"], wave["v(xtop.xbbpd.r)"]), vdd / 2, "rise")
    q = np.sort(np.concatenate([measure.crossings(t, wave["v(xtop.q)"], vdd / 2, edge) for edge in ("rise", "fall")]))
    slot_flop = wave["v(xtop.xedgex.t)"]

    rows = []
    for ref, _error, _t0, delay in table:
        after = np.nonzero(clock > ref + delay)[0]
        sample = between(samples, ref, ref + T_REF)
        if after.size == 0 or sample.size == 0:
            continue
        injected = after[0]
        row = {"ref": ref, "injected": clock[injected], "sample": sample[0]}
        strobe = between(seld, ref, ref + T_REF / 2)
        row["seld_lead"] = clock[injected] - strobe[0] if strobe.size else np.nan
        rows.append(row)

        # A cycle that starts with the slot flop low is a CAL cycle: its CAL pass, then the TRACK pass
        if np.interp(ref + 1e-9, t, slot_flop) > vdd / 2:
            continue
        later = between(samples, row["sample"], row["sample"] + 1.5 * T_REF)
        windows = {"cal": (ref, row["sample"]), "track": (row["sample"], later[0] if later.size else np.nan)}
        for slot, (begin, end) in windows.items():
            if not np.isfinite(end):
                continue
            first, second = between(e1, begin, end), between(e2, begin, end)
            if first.size != 1 or second.size != 1:
                row[slot] = (first.size, second.size, None, None)
                continue
            out = between(e1d, first[0], first[0] + T_REF)
            row[slot] = (edge_number(clock, injected, first[0]), edge_number(clock, injected, second[0]),
                         out[0] - first[0] if out.size else np.nan, first[0])
        if "cal" in row and row["cal"][3] is not None:
            clocked = between(e1d, row["cal"][3], row["sample"])
            if clocked.size:
                row["fired"] = between(fired, clocked[0], clocked[0] + 2e-9)
                row["toggled"] = between(q, clocked[0], clocked[0] + 2e-9)
        if injected + fcw - 1 < clock.size:
            row["edge_k"] = clock[injected + fcw - 1]
    return rows


def edge_check(rows, fcw):
    """Print the edges each held slot compared and count the slots that compared the wrong ones."""
    wrong = 0
    expected = {"cal": (1, 2), "track": (fcw - 1, fcw)}
    for row in rows:
        for slot in ("cal", "track"):
            if slot not in row:
                continue
            first, second = row[slot][:2]
            fine = row[slot][2] is not None and (first, second) == expected[slot]
            wrong += not fine
            if row[slot][2] is None:
                say(f"{slot.upper()} slot of {row['ref'] * 1e9:.0f} ns: {first} E1 and {second} E2 edges, expected one each")
            else:
                say(f"{slot.upper()} slot of {row['ref'] * 1e9:.0f} ns: E1 edge {first}, E2 edge {second}"
                    f"{'' if fine else f', expected {expected[slot][0]} and {expected[slot][1]}'}")
    return wrong


def pass_split(rows, codes):
    """TRACK-pass minus CAL-pass DCDL delay over neighbouring passes that ran at the same DC and DF."""
    passes = []
    for row in rows:
        for slot in ("cal", "track"):
            if slot in row and row[slot][2] is not None and np.isfinite(row[slot][2]):
                        passes.append((row[slot][3], slot, row[slot][2], code_at(codes, row[slot][3])))
    passes.sort()
    splits = []
    for (_, slot, delay, code), (_, other, later, next_code) in zip(passes, passes[1:]):
        if slot != other and code == next_code:
            splits.append(later - delay if other == "track" else delay - later)
    return np.array(splits)


def sample_margins(rows, every):
    """Sample after the CAL decision at Q, and edge K at the extractor after the sample, worst of the cycles.

    The latch's delay is taken from every CAL pass of the run that toggled Q,
    because the held cycles may repeat one decision throughout.
    """
    latch = [row["toggled"][0] - row["fired"][0] for row in every
             if row.get("fired") is not None and row["fired"].size and row["toggled"].size]
    # Q holds its level when a decision repeats, so such a decision counts as
    # valid at the sense amplifier's output plus the slowest latch delay seen.
    slowest = max(latch) if latch else 0.0
    decision, edge = [], []
    for row in rows:
        if row.get("fired") is None or row["fired"].size == 0:
            continue
        valid = row["toggled"][0] if row["toggled"].size else row["fired"][0] + slowest
        decision.append(row["sample"] - valid)
        if "edge_k" in row:
            edge.append(row["edge_k"] - row["sample"])
    return np.array(decision), np.array(edge), slowest, len(latch)


def analyse(setup, fcw, window):
    """Per-cycle T1 - T0, edge counts and power of a finished loop run, and the checks of its held cycles."""
    wave = measure.read_wrdata(setup.folder / "loop.txt")
    start, codes = track_start(setup)
    if start is None:
        raise SystemExit("loop: the logic never entered TRACK")
    table, counts, _ = cycle_table(setup, fcw, wave, start)
    last = table[-1, 0]
    power = measure.mean_power(wave["time"], -wave["i(vdd)"], setup.vdd, last - HOLD_CYCLES * T_REF, last)
    every = slots(setup, fcw, wave, table)
    held = [row for row in every if row["ref"] >= table[-window, 0]]
    return table, counts, power, codes, start, held, every


def close_loop(setup, args, fcw, started):
    """Searches, the loop run and its checks at one FCW; the figures as printed lines."""
    lines = []
    period = T_REF / fcw

    # find the codes near lock
    if args.codes:
        if setup.signoff:
            raise SystemExit("loop: a signed-off run finds its own codes")
        band, word = (int(value) for value in args.codes.split(","))
        slope = float("nan")
    else:
        band, word, slope = find_codes(setup, fcw / T_REF)
        say(f"K_DAC-VCO {slope / 1e3:.0f} kHz/LSB")
    lock_word, k_injected, dcdl = find_injected_code(setup, fcw, band, word)
    searched = time.time()
    say(f"searches took {(searched - started) / 60:.1f} minutes")

    # close the loop from a tuning-code error
    preload(setup, fcw, band, lock_word + args.offset, dcdl)
    say(f"start {args.offset:+d} LSB from the injected lock word, T0 {period * 1e12:.1f} ps")
    end, held_at_end, seconds = run_loop(setup, fcw, args.held, args.cycles)
    window = max(HOLD_CYCLES, held_at_end)
    table, counts, power, codes, start, rows, every = analyse(setup, fcw, window)
    say(f"TRACK from {start * 1e9:.1f} ns; the run stopped at {end * 1e9:.0f} ns with {held_at_end} held cycles")
    errors = table[:, 1]
    for (ref, error, t0, delay), count in zip(table, counts):
        say(f"cycle at {ref * 1e9:6.1f} ns: T1-T0 {error * 1e12:+7.2f} ps, T0 {t0 * 1e12:.2f} ps, "
            f"injected {delay * 1e12:.0f} ps after REF, {count} edges")

    # check the edges that each held slot compared
    wrong = edge_check(rows, fcw)
    slots_seen = sum(slot in row for row in rows for slot in ("cal", "track"))
    leads = np.array([row["seld_lead"] for row in rows])
    say(f"SELD leads the injected edge at OUT0 by {np.nanmin(leads) * 1e12:.1f} to {np.nanmax(leads) * 1e12:.1f} ps")

    # lock needs the injected edge held and the right edges compared
    lock = measure.lock_cycle(errors, LIMIT, HOLD_CYCLES)
    held = counts[-HOLD_CYCLES:]
    injected = table[-HOLD_CYCLES:, 3]
    steady = float(np.ptp(injected)) <= LIMIT
    calibrated = dcdl_steady(codes, table[-HOLD_CYCLES:, 0])
    settings = sorted({code_at(codes, when) for when in table[-HOLD_CYCLES:, 0]})
    say(f"DCDL codes over the last {HOLD_CYCLES} cycles: {', '.join(f'DC {dc} DF {df}' for dc, df in settings)}"
        f"{'' if calibrated else ', still calibrating'}")
    locked = (lock is not None and bool(np.all(held == fcw)) and steady and calibrated and wrong == 0
              and slots_seen > 0)
    lines.append(f"locked = {1 if locked else 0}")
    lines.append(f"t1t0_ps = {measure.worst_abs(errors[-HOLD_CYCLES:]) * 1e12:.2f}")
    lines.append(f"power_mw = {power * 1e3:.3f}")
    if np.isfinite(slope):
        lines.append(f"kdac_khz = {slope / 1e3:.1f}")
    lines.append(f"kinjected_ps = {k_injected * 1e12:.2f}")
    if locked:
        lines.append(f"lock_cycles = {lock + 1}")
    lines.append(f"injection_ps = {np.mean(injected) * 1e12:.1f}")
    lines.append(f"injection_spread_ps = {np.ptp(injected) * 1e12:.2f}")
    lines.append(f"cycles = {int(round(end / T_REF))}")
    lines.append(f"held_cycles = {held_at_end}")
    lines.append(f"wrong_edges = {wrong if slots_seen else -1}")
    if np.all(np.isnan(leads)):
        say("no SELD edge found before the injected edge at OUT0")
    else:
        lines.append(f"seld_lead_ps = {np.nanmin(leads) * 1e12:.1f}")

    # DCDL split between the passes, at one code
    splits = pass_split(rows, codes)
    if splits.size:
        say(f"DCDL TRACK minus CAL pass over {splits.size} pairs at one code: "
            f"mean {np.mean(splits) * 1e12:+.2f} ps, worst {splits[np.argmax(np.abs(splits))] * 1e12:+.2f} ps")
        lines.append(f"dcdl_pass_split_ps = {np.max(np.abs(splits)) * 1e12:.2f}")
        lines.append(f"dcdl_pass_split_mean_ps = {np.mean(splits) * 1e12:+.2f}")
    else:
        say("no CAL pass and TRACK pass next to it ran at the same DC and DF, so the split is not measured")

    # margins of the logic's sample
    decision, edge, slowest, toggles = sample_margins(rows, every)
    say(f"sample margins over {decision.size} CAL cycles (latch delay {slowest * 1e12:.0f} ps, slowest of "
        f"{toggles} toggles of Q in the run)")
    if toggles == 0:
        say("Q never toggled after a CAL pass, so each decision counts as valid when the sense amplifier fired")
    if decision.size:
        lines.append(f"sample_after_decision_ns = {np.min(decision) * 1e9:.3f}")
    if edge.size:
        lines.append(f"edge_k_after_sample_ns = {np.min(edge) * 1e9:.3f}")
    say(f"{seconds:.0f} s a reference cycle in the loop deck")
    np.savetxt(setup.folder / "t1t0.txt", table, header="ref_s t1_minus_t0_s t0_s injection_s")
    return lines


def second_fcw(setup, fcw):
    """The same set-up in a run folder of its own for a second FCW's loop."""
    other = copy.copy(setup)
    other.folder = setup.folder / f"fcw{fcw}"
    other.folder.mkdir(parents=True, exist_ok=True)
    other.keep_signoff_start_up()
    return other


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to run behavioural")
    parser.add_argument("--fcw", type=int, default=8, choices=(6, 7, 8))
    parser.add_argument("--fcw6-corners", default="",
                        help="comma-separated corners at which the FCW 6 loop also runs, beside the first, "
                             "its figures prefixed fcw6_")
    parser.add_argument("--cycles", type=int, default=MAX_CYCLES, help="most reference cycles of the loop run")
    parser.add_argument("--held", type=int, default=HELD_STOP, help="held cycles that end the loop run")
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
    runs = {args.fcw: setup}
    if setup.corner in [corner for corner in args.fcw6_corners.split(",") if corner]:
        if args.fcw == 6 or args.codes:
            raise SystemExit("loop: a second FCW 6 loop runs beside an FCW 7 or 8 loop that finds its own codes")
        runs[6] = second_fcw(setup, 6)

    # Each FCW's loop in a thread of its own, its messages marked with its FCW
    def run(fcw):
        if len(runs) > 1:
            oscillator.tag(f"FCW {fcw}: ")
        return close_loop(runs[fcw], args, fcw, started)

    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        results = dict(zip(runs, pool.map(run, runs)))
    for fcw, lines in results.items():
        prefix = "" if fcw == args.fcw else f"fcw{fcw}_"
        for line in lines:
            print(prefix + line)

    minutes = (time.time() - started) / 60
    children = os.times()
    cpu = (children.children_user + children.children_system + children.user + children.system) / 60
    if minutes > BUDGET_MINUTES:
        say(f"the bench took more than {BUDGET_MINUTES:.0f} minutes; the two-run form is not built")
    print(f"minutes = {minutes:.1f}")
    print(f"cpu_minutes = {cpu:.1f}")


if __name__ == "__main__":
    main()
