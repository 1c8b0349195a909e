#!/usr/bin/env python3
"""Botlock injection bench"""

import argparse
import math
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import oscillator  # noqa: E402
from oscillator import CORNERS, T_ENABLE, Setup, free_running, oscillator_body, say  # noqa: E402

oscillator.BENCH = "inject"

T_REF = 10e-9
FCWS = (8, 6)
EDGE = 100e-12

# Settled window: REF edges from 290 ns, which must be more than five of VR's time
# constants under injection after the enable (checked in every deck)
SETTLED = 290e-9
SETTLED_CYCLES = 2
SAVE_FROM = 20e-9

# VR's time constant: fitted to the decay of the steps of its mean over two reference cycles
# (the DCDL's CAL and TRACK passes alternate), from the first step below TAU_START, when
# the first charge of its decoupling is over, down to the floor
TAU_START = 4e-3
TAU_FLOOR = 50e-6
TAU_SPAN = 5

# Start cases, each a run of REF edges after the settled window
PHASE_STEP = 150e-12
FREQUENCY_STEP = 0.01
PHASE_CYCLES = 4
FREQUENCY_CYCLES = 4
SETTLE_LIMIT = 2e-12
SETTLE_HOLD = 3

# Code search: a band is taken when its mid-code is this close; first word step
BAND_TOLERANCE = 0.03
NOMINAL_SLOPE = 0.4 / (31 * 32 + 63)

# Second tuning word, from the free-running one, for the settled ring at T1 = T0; under
# injection the ring draws a little more from VR, so T1 = T0 sits above the free-running word
LOCK_PROBE = 8

# DCDL codes near T0 at tt; the DCDL runs here only to load VRD as the loop does
DCDL_CODES = {8: (4, 8), 6: (9, 16)}
CAL_E1 = {8: 1.55e-9, 6: 1.97e-9}
TRACK_E1 = {8: 9.05e-9, 6: 8.63e-9}
E1_WIDTH = 0.6e-9

# Ring start from its operating point: edges counted in reference cycles 3 and 4
START_CYCLES = 4
KICK = "1u"

# Highest frequency at which the select window must still close before the ring's next transition
F_WINDOW = 840e6

# Highest tuning word
FASTEST_WORD = 31 * 32 + 63

WAVES = ["v(p0)", "v(p4)", "v(ref)", "v(vr)", "v(vrr)", "v(vrd)", "v(sel)", "v(selb)", "v(e1)",
         "v(xring.ry)", "v(xring.ryb)", "v(xring.xrep.p)", "v(xring.xrep.pb)", "v(xring.y3)", "v(xring.yb3)",
         "v(xring.xs0.m)", "v(xring.xs0.mb)", "v(out0)", "v(seld)"]


class Slots:
    """At most twice BOTLOCK_JOBS ngspice runs at once across the bench's threads.

    The bench starts late in CI and ends it, so both FCWs run their settled
    decks side by side instead of taking turns.
    """

    def __init__(self, setup):
        self.setup = setup
        self.gate = threading.Semaphore(2 * int(os.environ.get("BOTLOCK_JOBS", "2")))

    def run(self, name, body):
        with self.gate:
            return self.setup.run(name, body)

    def free_running(self, settings, name):
        with self.gate:
            return free_running(self.setup, settings, name)


class Probe:
    """Free-running frequency at (band, word), each setting simulated once for both FCWs."""

    def __init__(self, slots):
        self.slots = slots
        self.lock = threading.Lock()
        self.results = {}

    def __call__(self, band, word, _name):
        key = (band, word)
        with self.lock:
            entry = self.results.get(key)
            owner = entry is None
            if owner:
                entry = self.results[key] = [threading.Event(), None]
        if owner:
            try:
                entry[1] = self.slots.free_running([key], f"free_b{band}_w{word}")[0][0]
            finally:
                entry[0].set()
        entry[0].wait()
        if entry[1] is None:
            raise SystemExit(f"inject: the probe of band {band} word {word} failed")
        return entry[1]


def ref_source(edges, vdd):
    """REF source with a rising edge at each given time and a falling edge half a period later."""
    points = ["0 0"]
    for index, start in enumerate(edges):
        period = edges[index + 1] - start if index + 1 < len(edges) else T_REF
        fall = start + period / 2
        points += [f"{start * 1e9:.5f}n 0", f"{(start + EDGE) * 1e9:.5f}n {vdd}",
                   f"{fall * 1e9:.5f}n {vdd}", f"{(fall + EDGE) * 1e9:.5f}n 0"]
    return "vrefsrc refsrc 0 pwl(" + " ".join(points[1:] if edges[0] == 0 else points) + ")"


def e1_source(fcw, stop, vdd):
    """E1 pulses at the CAL and TRACK slot times of alternate reference cycles."""
    points = []
    for cycle in range(int(stop / T_REF) + 1):
        slot = CAL_E1[fcw] if cycle % 2 == 0 else TRACK_E1[fcw]
        start = cycle * T_REF + slot
        if start + E1_WIDTH + EDGE >= stop:
            break
        points += [f"{start * 1e9:.5f}n 0", f"{(start + EDGE) * 1e9:.5f}n {vdd}",
                   f"{(start + E1_WIDTH) * 1e9:.5f}n {vdd}", f"{(start + E1_WIDTH + EDGE) * 1e9:.5f}n 0"]
    return "ve1src e1src 0 pwl(0 0 " + " ".join(points) + ")"


def replace_line(body, prefix, line):
    """Swap one source of the shared oscillator body for the bench's own."""
    found = [index for index, text in enumerate(body) if text.startswith(prefix)]
    if len(found) != 1:
        raise SystemExit(f"inject: the oscillator body has {len(found)} lines starting {prefix!r}")
    body[found[0]] = line


def inject_body(setup, band, word, fcw, edges, stop, enable_at_start=False):
    """REF, select pulse, whole ring with taps, buffers and select strobe, and the DCDL on VRD."""
    vdd = setup.vdd
    dc, df = DCDL_CODES[fcw]
    extra = ["cvr vr 0 10f", "cvrd vrd 0 10f", "cvrr vrr 0 10f",
             "csel sel 0 10f", "cselb selb 0 10f", "cseld seld 0 10f",
             e1_source(fcw, stop, vdd),
             "xe1buf e1src 0 0 vddi vddi e1 sky130_fd_sc_hd__buf_2",
             "xdcdl e1 DC0 DC1 DC2 DC3 DC4 DF0 DF1 DF2 DF3 DF4 vrd e1d vdd 0 dcdl",
             "xbbpd e2 e1d q qb vdd 0 bbpd", "ve2 e2 0 0", "ce1 e1 0 10f"]
    body = oscillator_body(setup, band, word, dc, df, extra, injected=True)
    replace_line(body, "vrefsrc ", ref_source(edges, vdd) if edges else "vrefsrc refsrc 0 0")
    if enable_at_start:
        replace_line(body, "ven ", f"ven en 0 {vdd}")
    return body


def run_injected(slots, band, word, fcw, edges, stop, name, save_from=SAVE_FROM):
    """Run an injected deck and return its waveforms."""
    setup = slots.setup
    control = [".save " + " ".join(WAVES), ".control", "set num_threads=1", "set wr_singlescale",
               "set wr_vecnames", f"tran 10p {stop * 1e9:.4f}n {save_from * 1e9:.4f}n 10p",
               f"wrdata {name}_waves.txt " + " ".join(WAVES), ".endc"]
    slots.run(name, "\n".join(inject_body(setup, band, word, fcw, edges, stop) + control))
    return measure.read_wrdata(setup.folder / f"{name}_waves.txt")


def ring_edges(wave):
    return measure.crossings(wave["time"], wave["v(p0)"] - wave["v(p4)"], 0.0, "rise")


def ref_edges(wave, vdd):
    t = wave["time"]
    return (measure.crossings(t, wave["v(ref)"], vdd / 2, "rise"),
            measure.crossings(t, wave["v(ref)"], vdd / 2, "fall"))


def first_after(times, start, label):
    later = times[times > start]
    if later.size == 0:
        raise measure.MeasureError(f"no {label} after {start * 1e9:.3f} ns")
    return later[0]


def vr_time_constant(wave, rises, until):
    """VR's time constant under injection, from the geometric decay of the steps of its mean."""
    t = wave["time"]
    starts = rises[(rises >= SAVE_FROM) & (rises + 2 * T_REF <= until)][::2]
    means = np.array([measure.window_mean(t, wave["v(vr)"], start, start + 2 * T_REF) for start in starts])
    steps = np.diff(means)
    small = np.nonzero(np.abs(steps) < TAU_START)[0]
    if small.size == 0:
        raise measure.MeasureError(f"VR's mean still moves {steps[-1] * 1e3:.2f} mV in two cycles at {until * 1e9:.0f} ns")
    starts, steps = starts[small[0]:-1], steps[small[0]:]

    # VR can overshoot at the end of its first charge: start at the first step of the
    # approach's own sign, and fit until a step changes sign or falls below the floor
    begin = int(np.argmax(np.sign(steps) == np.sign(np.median(steps))))
    starts, steps = starts[begin:], steps[begin:]
    inside = (np.sign(steps) == np.sign(steps[0])) & (np.abs(steps) >= TAU_FLOOR)
    used = steps.size if inside.all() else int(np.argmin(inside))
    if used < 3:
        raise measure.MeasureError(f"VR's mean steps {(steps[:6] * 1e3).round(3).tolist()} mV decay too little to fit")
    slope = np.polyfit(starts[:used], np.log(np.abs(steps[:used])), 1)[0]
    if slope >= 0:
        raise measure.MeasureError("VR's cycle mean steps do not decay")
    return -1 / slope


def settled(wave, vdd, fcw):
    """Figures of the settled injected ring over the settled window."""
    t = wave["time"]
    ring = ring_edges(wave)
    rises, falls = ref_edges(wave, vdd)
    window = rises[(rises >= SETTLED) & (rises < SETTLED + SETTLED_CYCLES * T_REF)]
    if window.size != SETTLED_CYCLES:
        raise measure.MeasureError(f"{window.size} REF edges in the settled window, not {SETTLED_CYCLES}")
    after = rises[rises > window[-1]][:1]
    if after.size != 1:
        raise measure.MeasureError("no REF edge after the settled window")
    if abs(after[0] - window[-1] - T_REF) > 10e-12:
        raise measure.MeasureError("the REF edge that closes the settled window is not one period after it")
    figures = {"tau": vr_time_constant(wave, rises, window[0])}
    if window[0] < T_ENABLE * 1e-9 + TAU_SPAN * figures["tau"]:
        raise measure.MeasureError(f"the settled window starts at {window[0] * 1e9:.1f} ns, before {TAU_SPAN} of "
                                   f"VR's time constants ({figures['tau'] * 1e9:.1f} ns) after the enable")

    # T1 - T0 at the injections that close the settled cycles
    table = measure.injection_periods(ring, np.concatenate([window[1:], after]), fcw)
    counts = measure.edges_per_cycle(ring, np.concatenate([window, after]))
    if table.shape[0] != SETTLED_CYCLES or np.any(counts != fcw):
        raise measure.MeasureError(f"the settled ring holds {counts.tolist()} edges a cycle, not {fcw}")
    figures["t1t0"] = float(np.mean(table[:, 1]))
    figures["injection"] = float(np.mean(table[:, 3]))

    # F_REF component of the edge-time error, edges from the first injected edge
    first = first_after(ring, window[0], "ring edge")
    last = first_after(ring, after[0], "ring edge")
    edges = ring[(ring >= first) & (ring < last)]
    figures["component"] = measure.reference_component(edges, T_REF, fcw)

    # VR's kick after each REF edge, over one ring period
    spacing = T_REF / fcw
    kicks = measure.supply_kicks(t, wave["v(vr)"], window, falls, T_REF, spacing)
    figures["kick_rise"] = measure.worst_abs(kicks[:, 0])
    figures["kick_fall"] = measure.worst_abs(kicks[:, 1])

    # follower offsets: VRR at the injection, VRD at the DCDL passes
    offset = wave["v(vrr)"] - wave["v(vr)"]
    figures["vrr_vr"] = float(np.mean([measure.window_mean(t, offset, rise, rise + spacing) for rise in window]))
    offset = wave["v(vrd)"] - wave["v(vr)"]
    e1 = measure.crossings(t, wave["v(e1)"], vdd / 2, "rise")
    passes = {"cal": [], "track": []}
    for rise in window:
        for start in e1[(e1 > rise) & (e1 < rise + T_REF)]:
            slot = "cal" if start - rise < T_REF / 2 else "track"
            passes[slot].append(measure.window_mean(t, offset, start, start + spacing))
    for slot, values in passes.items():
        if not values:
            raise measure.MeasureError(f"no {slot} pass of the DCDL in the settled window")
        figures[f"vrd_vr_{slot}"] = float(np.mean(values))

    # select window around the REF edge at the mux
    sel_rise = measure.crossings(t, wave["v(sel)"], vdd / 2, "rise")
    sel_fall = measure.crossings(t, wave["v(sel)"], vdd / 2, "fall")
    selb_rise = measure.crossings(t, wave["v(selb)"], vdd / 2, "rise")
    selb_fall = measure.crossings(t, wave["v(selb)"], vdd / 2, "fall")
    mux = measure.crossings(t, wave["v(xring.ryb)"] - wave["v(xring.ry)"], 0.0, "rise")
    loop_node = wave["v(xring.y3)"] - wave["v(xring.yb3)"]
    own = np.sort(np.concatenate([measure.crossings(t, loop_node, 0.0, "rise"),
                                  measure.crossings(t, loop_node, 0.0, "fall")]))
    opens, closes, nexts = [], [], []
    for rise in window:
        ref_at_mux = first_after(mux, rise, "REF edge at the mux")
        opened = max(first_after(sel_rise, rise, "SEL rise"), first_after(selb_fall, rise, "SELB fall"))
        closed = min(first_after(sel_fall, opened, "SEL fall"), first_after(selb_rise, opened, "SELB rise"))
        if not rise < opened < closed:
            raise measure.MeasureError(f"the select window after {rise * 1e9:.2f} ns is not open then closed")
        opens.append(ref_at_mux - opened)
        closes.append(closed - ref_at_mux)
        nexts.append(first_after(own, ref_at_mux + spacing / 4, "ring transition at the mux") - closed)
    figures["open_margin"] = min(opens)
    figures["close_margin"] = min(closes)
    figures["next_margin"] = min(nexts)

    # The same margin for a ring at its highest locked frequency, whose next transition comes sooner
    figures["next_margin_fast"] = min(nexts) - (spacing / 2 - 1 / (2 * F_WINDOW))

    # complementary pairs
    start, stop = window[0], after[0]
    reach = 200e-12
    figures["sel_skew"] = measure.worst_abs(
        measure.pair_skews(t, wave["v(sel)"], wave["v(selb)"], vdd / 2, start, stop, reach))
    figures["replica_skew"] = measure.worst_abs(
        measure.pair_skews(t, wave["v(xring.xrep.p)"], wave["v(xring.xrep.pb)"], vdd / 2, start, stop, reach))
    vrr = measure.window_mean(t, wave["v(vrr)"], start, stop)
    vr = measure.window_mean(t, wave["v(vr)"], start, stop)
    figures["ry_skew"] = measure.worst_abs(
        measure.pair_skews(t, wave["v(xring.ry)"], wave["v(xring.ryb)"], vrr / 2, start, stop, reach))
    a0 = measure.pair_skews(t, wave["v(xring.xs0.m)"], wave["v(xring.xs0.mb)"], vr / 2, start, stop, 2 * reach)
    figures["a0_skew"] = measure.worst_abs(a0)
    figures["seld_lead"] = seld_lead(wave, vdd, window)
    return figures


def seld_lead(wave, vdd, window):
    """Least lead of SELD's rise over the injected edge at OUT0, over the settled cycles."""
    t = wave["time"]
    ring = ring_edges(wave)
    out0 = measure.crossings(t, wave["v(out0)"], vdd / 2, "rise")
    seld = measure.crossings(t, wave["v(seld)"], vdd / 2, "rise")
    leads = []
    for rise in window:
        injected = first_after(out0, first_after(ring, rise, "injected edge"), "injected edge at OUT0")
        strobe = first_after(seld, rise, "SELD rise")
        if strobe > rise + T_REF / 2:
            raise measure.MeasureError(f"no SELD rise within half a cycle of REF at {rise * 1e9:.2f} ns")
        leads.append(injected - strobe)
    return min(leads)


def start_schedule():
    """REF edges: nominal to the settled window's end, then the four start cases."""
    edges = [n * T_REF for n in range(round(SETTLED / T_REF) + SETTLED_CYCLES + 1)]
    cases = []

    # ring early: REF late by the phase step, then ring late: REF back
    for name, shift in (("early", PHASE_STEP), ("late", -PHASE_STEP)):
        base = edges[-1] + T_REF + shift
        case = [base + k * T_REF for k in range(PHASE_CYCLES)]
        cases.append((name, case))
        edges += case

    # ring fast: REF period longer by the step, then ring slow: shorter
    for name, scale in (("fast", 1 + FREQUENCY_STEP), ("slow", 1 - FREQUENCY_STEP)):
        period = T_REF * scale
        base = edges[-1] + period
        case = [base + k * period for k in range(FREQUENCY_CYCLES)]
        cases.append((name, case))
        edges += case
    return edges, cases


def start_cases(wave, vdd, fcw, schedule, cases, t1t0_settled):
    """Cycles until the injected edge and T1 - T0 are within the limit of their settled values, each case.

    After a phase step T1 - T0 must come back to the settled window's value; after a
    period step its settled value is the mean of its last cycles in the case.
    """
    ring = ring_edges(wave)
    rises, _ = ref_edges(wave, vdd)
    expected = [edge for edge in schedule if edge >= SAVE_FROM]
    if rises.size != len(expected):
        raise measure.MeasureError(f"{rises.size} REF edges found, {len(expected)} driven")
    offset = rises - np.array(expected)
    results = {}
    for name, case in cases:
        chosen = rises[np.isin(np.round(np.array(expected) * 1e13), np.round(np.array(case) * 1e13))]
        if chosen.size != len(case):
            raise measure.MeasureError(f"case {name}: {chosen.size} REF edges, {len(case)} driven")
        delays = np.array([first_after(ring, rise, "injected edge") - rise for rise in chosen])
        counts = measure.edges_per_cycle(ring, chosen)
        cycles = measure.settle_cycles(delays, SETTLE_LIMIT, SETTLE_HOLD)
        text = " ".join(f"{delay * 1e12:.1f}" for delay in delays)
        say(f"FCW {fcw} ring {name}: injected edge {text} ps after REF, {counts.tolist()} edges a cycle")
        if cycles is None:
            say(f"FCW {fcw} ring {name}: injected edge not settled within {len(case)} cycles; counted as {len(case) + 1}")
            cycles = len(case) + 1

        # T1 - T0 of each cycle of the case
        table = measure.injection_periods(ring, chosen, fcw)
        if table.shape[0] != len(case):
            raise measure.MeasureError(f"case {name}: T1 - T0 found for {table.shape[0]} of {len(case)} cycles")
        t1t0 = table[:, 1]
        if name in ("early", "late"):
            first = measure.lock_cycle(t1t0 - t1t0_settled, SETTLE_LIMIT, SETTLE_HOLD)
            t1t0_cycles = None if first is None else first + 1
            say(f"FCW {fcw} ring {name}: T1-T0 {' '.join(f'{v * 1e12:+.1f}' for v in t1t0)} ps, "
                f"{t1t0_settled * 1e12:+.1f} ps settled")
        else:
            t1t0_cycles = measure.settle_cycles(t1t0, SETTLE_LIMIT, SETTLE_HOLD)
            say(f"FCW {fcw} ring {name}: T1-T0 {' '.join(f'{v * 1e12:+.1f}' for v in t1t0)} ps")
        if t1t0_cycles is None:
            say(f"FCW {fcw} ring {name}: T1-T0 not settled within {len(case)} cycles; counted as {len(case) + 1}")
            t1t0_cycles = len(case) + 1
        results[name] = (cycles, t1t0_cycles, float(t1t0[-1] - t1t0[-2]))
    if np.ptp(offset) > 20e-12:
        raise measure.MeasureError("the REF buffer's delay varies by more than 20 ps")
    return results


def find_codes(probe, target):
    """Band and free-running word for a target frequency, in few probes.

    The band search stops at the first band whose mid-code is within the band
    tolerance, and the first word step uses a nominal slope, since every probe
    costs about a minute.
    """
    mid = 16 * 32 + 32
    band, step, visited = 4, 2, {}
    while True:
        frequency = probe(band, mid, None)
        if not np.isfinite(frequency):
            raise SystemExit(f"inject: the ring does not oscillate in band {band} at mid-code")
        say(f"band {band} mid-code: {frequency / 1e6:.1f} MHz")
        visited[band] = frequency
        if step == 0 or abs(frequency / target - 1) < BAND_TOLERANCE:
            break
        band = band + step if frequency < target else band - step
        step //= 2
    band = min(visited, key=lambda b: abs(visited[b] - target))

    # secant on the word from a nominal slope
    points = [(mid, visited[band])]
    word = mid + int(round((target - visited[band]) / (NOMINAL_SLOPE * visited[band])))
    for _ in range(3):
        if not 0 <= word <= FASTEST_WORD:
            raise SystemExit(f"inject: band {band} cannot reach {target / 1e6:.0f} MHz")
        points.append((word, probe(band, word, None)))
        (w0, f0), (w1, f1) = points[-2], points[-1]
        if not np.isfinite(f1) or f1 == f0 or w1 == w0:
            raise SystemExit(f"inject: band {band} does not tune between words {w0} and {w1}")
        slope = (f1 - f0) / (w1 - w0)
        if slope <= 0:
            raise SystemExit(f"inject: band {band} tunes the wrong way between words {w0} and {w1}")
        word = int(round(w1 + (target - f1) / slope))
        if abs(word - w1) <= 2:
            break
    return band, word, slope


def interpolate(a, b, share):
    return a + share * (b - a)


def lock_search(slots, probe, fcw):
    """Codes for the FCW, its start cases, and the settled ring at T1 = T0.

    The deck at the free-running word and the deck at an estimated lock
    word run the whole start schedule: the settled window comes before the
    first step, so the settled figures do not depend on the cases after it.
    The deck at the second word, which only gives the gain, stops after the
    settled window. The cases are read from the simulated word nearest
    T1 = T0, which is run again with them if it was the second word.
    """
    setup = slots.setup
    band, word, slope = find_codes(probe, fcw / T_REF)
    say(f"FCW {fcw}: band {band}, free-running word {word}, {slope / 1e3:.0f} kHz/LSB")

    # settled ring at the free-running word and at a second word, for T1 = T0
    schedule, cases = start_schedule()
    stop = schedule[-1] + 3e-9
    settled_stop = SETTLED + SETTLED_CYCLES * T_REF + 3e-9
    settled_edges = [n * T_REF for n in range(int(settled_stop / T_REF) + 1)]
    other = word + LOCK_PROBE
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_injected, slots, band, word, fcw, schedule, stop, f"fcw{fcw}_w{word}"),
                pool.submit(run_injected, slots, band, other, fcw, settled_edges, settled_stop, f"fcw{fcw}_w{other}")]
        waves = {w: job.result() for w, job in zip((word, other), jobs)}
    with_cases = {word}
    here, there = (settled(waves[w], setup.vdd, fcw) for w in (word, other))
    for w, point in ((word, here), (other, there)):
        say(f"FCW {fcw} word {w}: T1-T0 {point['t1t0'] * 1e12:+.1f} ps, "
            f"F_REF component {abs(point['component']) * 1e12:.2f} ps")

    # settled figures at T1 = T0, between the two words
    gain = (there["t1t0"] - here["t1t0"]) / (other - word)
    if gain <= 0:
        raise SystemExit(f"inject: T1-T0 of the injected ring does not rise with the word at FCW {fcw}")
    share = -here["t1t0"] / (there["t1t0"] - here["t1t0"])
    say(f"FCW {fcw}: T1 = T0 at word {word + share * (other - word):.2f}, {gain * 1e12:.1f} ps a LSB")

    # Under injection the lock word can sit several LSB from the free-running one: run the
    # estimate and take it with the nearer of the first two words
    points = {word: here, other: there}
    if not -0.5 <= share <= 1.5:
        estimate = int(round(word + share * (other - word)))
        if not 0 <= estimate <= FASTEST_WORD:
            raise SystemExit(f"inject: T1 = T0 lies outside the word range at FCW {fcw}")
        waves[estimate] = run_injected(slots, band, estimate, fcw, schedule, stop, f"fcw{fcw}_w{estimate}")
        with_cases.add(estimate)
        third = points[estimate] = settled(waves[estimate], setup.vdd, fcw)
        say(f"FCW {fcw} word {estimate}: T1-T0 {third['t1t0'] * 1e12:+.1f} ps, "
            f"F_REF component {abs(third['component']) * 1e12:.2f} ps")
        near, near_word = (there, other) if abs(here["t1t0"]) > abs(there["t1t0"]) else (here, word)
        if estimate == near_word or (third["t1t0"] - near["t1t0"]) / (estimate - near_word) <= 0:
            raise SystemExit(f"inject: T1-T0 of the injected ring does not rise with the word at FCW {fcw}")
        lower, upper, lower_word, upper_word = near, third, near_word, estimate
    else:
        lower, upper, lower_word, upper_word = here, there, word, other
    share = -lower["t1t0"] / (upper["t1t0"] - lower["t1t0"])
    lock_word = lower_word + share * (upper_word - lower_word)
    if not -1 <= share <= 2:
        raise SystemExit(f"inject: T1 = T0 lies too far beyond words {lower_word} and {upper_word} at FCW {fcw}")
    say(f"FCW {fcw}: T1 = T0 at word {lock_word:.2f} from words {lower_word} and {upper_word}")
    figures = {name: interpolate(lower[name], upper[name], share) for name in lower if name != "component"}
    figures["fref"] = abs(interpolate(lower["component"], upper["component"], share))

    # Start cases from the simulated word nearest T1 = T0, since a case begins with
    # that word's settled error on top of its step
    start_word = min(points, key=lambda w: abs(points[w]["t1t0"]))
    if start_word not in with_cases:
        waves[start_word] = run_injected(slots, band, start_word, fcw, schedule, stop, f"fcw{fcw}_w{start_word}_cases")
    before = points[start_word]
    figures["t1t0_start"], figures["tau"] = before["t1t0"], before["tau"]
    say(f"FCW {fcw}: start cases at word {start_word}, T1-T0 {figures['t1t0_start'] * 1e12:+.1f} ps before the steps, "
        f"VR's time constant {figures['tau'] * 1e9:.1f} ns")
    figures["cases"] = start_cases(waves[start_word], setup.vdd, fcw, schedule, cases, figures["t1t0_start"])
    figures["band"], figures["word"], figures["lock_word"] = band, word, lock_word
    figures["start_word"] = start_word
    return figures


def ring_start(slots, band, word):
    """Whether the ring runs from its DC operating point with EN high, and its edges a cycle."""
    setup = slots.setup
    stop = START_CYCLES * T_REF
    waves = ["v(p0)", "v(p4)", "v(vr)"]
    control = [".save " + " ".join(waves), ".control", "set num_threads=1", "set wr_singlescale",
               "set wr_vecnames", f"tran 10p {stop * 1e9:.1f}n 0 10p",
               "wrdata start_waves.txt " + " ".join(waves), ".endc"]
    body = inject_body(setup, band, word, 8, [], stop, enable_at_start=True)

    # Nudge one ring node by 0.1 fC, as device noise would, so that a ring resting
    # at a symmetric but unstable point starts in a noiseless run.
    body.append(f"ikick 0 xring.y0 pulse(0 {KICK} 2n 20p 20p 100p 1)")
    slots.run("start", "\n".join(body + control))
    wave = measure.read_wrdata(setup.folder / "start_waves.txt")
    t, swing = wave["time"], wave["v(p0)"] - wave["v(p4)"]
    ring = measure.crossings(t, swing, 0.0, "rise")
    bounds = np.arange(START_CYCLES + 1) * T_REF
    counts = measure.edges_per_cycle(ring, bounds)
    late = t >= (START_CYCLES - 1) * T_REF
    amplitude = float(np.ptp(swing[late]))
    say(f"ring from its operating point: {counts.tolist()} edges a cycle, {amplitude:.2f} V p-p in the last")
    vr = float(np.mean(wave["v(vr)"][late]))
    running = bool(np.all(counts[2:] >= 7)) and amplitude > vr / 2
    return running, counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to run behavioural")
    args = parser.parse_args()
    setup = Setup(args)
    if setup.behavioural:
        raise SystemExit("inject: the injection bench runs on transistors only")
    began = time.time()
    slots = Slots(setup)
    probe = Probe(slots)

    # both FCWs side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {fcw: pool.submit(lock_search, slots, probe, fcw) for fcw in FCWS}
        results = {fcw: job.result() for fcw, job in jobs.items()}
    running, counts = ring_start(slots, results[8]["band"], results[8]["word"])

    # figures for each FCW
    for fcw in FCWS:
        figures = results[fcw]
        f_ring = fcw / T_REF
        cases = figures["cases"]
        print(f"fcw{fcw}_word = {figures['word']}")
        print(f"fcw{fcw}_band = {figures['band']}")
        print(f"fcw{fcw}_lock_word = {figures['lock_word']:.2f}")
        print(f"fcw{fcw}_start_word = {figures['start_word']}")
        print(f"fcw{fcw}_t1t0_ps = {figures['t1t0_start'] * 1e12:.2f}")
        print(f"fcw{fcw}_injection_ps = {figures['injection'] * 1e12:.1f}")
        print(f"fcw{fcw}_vr_tau_ns = {figures['tau'] * 1e9:.1f}")
        for name in ("early", "late", "fast", "slow"):
            edge, t1t0, last_step = cases[name]
            print(f"fcw{fcw}_settle_{name}_cycles = {max(edge, t1t0)}")
            print(f"fcw{fcw}_settle_{name}_edge_cycles = {edge}")
            print(f"fcw{fcw}_settle_{name}_t1t0_cycles = {t1t0}")
            print(f"fcw{fcw}_settle_{name}_t1t0_last_step_ps = {last_step * 1e12:.1f}")
        print(f"fcw{fcw}_fref_ps = {figures['fref'] * 1e12:.3f}")
        print(f"fcw{fcw}_fref_dbc = {20 * math.log10(math.pi * f_ring * figures['fref']):.1f}")
        print(f"fcw{fcw}_vr_kick_rise_mv = {figures['kick_rise'] * 1e3:.3f}")
        print(f"fcw{fcw}_vr_kick_fall_mv = {figures['kick_fall'] * 1e3:.3f}")
        print(f"fcw{fcw}_vrr_vr_mv = {figures['vrr_vr'] * 1e3:.2f}")
        print(f"fcw{fcw}_vrd_vr_cal_mv = {figures['vrd_vr_cal'] * 1e3:.2f}")
        print(f"fcw{fcw}_vrd_vr_track_mv = {figures['vrd_vr_track'] * 1e3:.2f}")
        print(f"fcw{fcw}_sel_open_margin_ps = {figures['open_margin'] * 1e12:.1f}")
        print(f"fcw{fcw}_sel_close_margin_ps = {figures['close_margin'] * 1e12:.1f}")
        print(f"fcw{fcw}_sel_next_margin_ps = {figures['next_margin'] * 1e12:.1f}")
        print(f"fcw{fcw}_sel_next_840_margin_ps = {figures['next_margin_fast'] * 1e12:.1f}")
        print(f"fcw{fcw}_sel_skew_ps = {figures['sel_skew'] * 1e12:.2f}")
        print(f"fcw{fcw}_replica_skew_ps = {figures['replica_skew'] * 1e12:.2f}")
        print(f"fcw{fcw}_ry_skew_ps = {figures['ry_skew'] * 1e12:.2f}")
        print(f"fcw{fcw}_a0_skew_ps = {figures['a0_skew'] * 1e12:.2f}")
        print(f"fcw{fcw}_seld_lead_ps = {figures['seld_lead'] * 1e12:.1f}")

    # worst of both FCWs, for the rows
    every = list(results.values())
    print(f"settle_cycles = {max(max(max(case[:2]) for case in f['cases'].values()) for f in every)}")
    print(f"fref_ps = {max(f['fref'] for f in every) * 1e12:.3f}")
    print(f"vr_kick_mv = {max(max(f['kick_rise'], f['kick_fall']) for f in every) * 1e3:.3f}")
    print(f"sel_open_margin_ps = {min(f['open_margin'] for f in every) * 1e12:.1f}")
    print(f"sel_close_margin_ps = {min(f['close_margin'] for f in every) * 1e12:.1f}")
    print(f"sel_next_margin_ps = {min(f['next_margin_fast'] for f in every) * 1e12:.1f}")
    print(f"pair_skew_ps = {max(max(f['sel_skew'], f['replica_skew']) for f in every) * 1e12:.2f}")
    print(f"ring_start = {1 if running else 0}")
    print(f"seld_lead_ps = {min(f['seld_lead'] for f in every) * 1e12:.1f}")
    print(f"minutes = {(time.time() - began) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"inject: {error}")
