#!/usr/bin/env python3
# Edge extractor counter bench

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import oscillator  # noqa: E402
from oscillator import CORNERS, block_setup, driven_body, say, workers  # noqa: E402

oscillator.BENCH = "counter"

# Supply of the corner; main sets it from the run's set-up
VDD = CORNERS["tt"][1]

# Stimulus timing at the extractor's pins, in ns
# SEL reaches the pin delayed like the mux-to-CK path, so a ring edge that beat
# SEL at the mux reaches CK before SEL reaches the pin.
T_REF = 10.0
SEL_WIDTH = 0.3
T_INJ = 0.15          # injected CK edge after SEL rises: the SEL lead at the mux
D_MUX = 0.0           # ring edges this late after SEL still pass the mux
T_FIRST = 1.0         # first SEL rising edge
EDGE = 0.05           # source ramps
MIN_HIGH = 0.08       # a ring edge cut short by the mux
MIN_LOW = T_INJ - D_MUX
K = 7                 # FCW 8

# Reference cycles a run; the first two settle the flops
CYCLES = 6


class SimulationError(Exception):
    pass


# Clock and select waveforms

def injected_clock(t_ref, period, cycles):
    """Rising edges of CK: an injected edge per cycle, then the ring's own edges."""
    rises = []
    for c in range(cycles):
        t_sel = T_FIRST + c * t_ref
        r = t_sel + T_INJ
        while r < t_sel + t_ref + D_MUX - 1e-9:
            rises.append(r)
            r += period
    return rises


def clock_pwl(rises, period):
    points = [(0.0, 0.0)]
    for i, r in enumerate(rises):
        fall = r + period / 2
        if i + 1 < len(rises):
            fall = max(r + MIN_HIGH, min(fall, rises[i + 1] - MIN_LOW))
            if rises[i + 1] - fall < 2 * EDGE - 1e-9:
                raise SimulationError(f"CK low time before {rises[i + 1]:.3f} ns too short")
        points += [(r, 0.0), (r + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    return points


def select_pwl(t_ref, cycles):
    points = [(0.0, 0.0)]
    for c in range(cycles + 1):
        t = T_FIRST + c * t_ref
        points += [(t, 0.0), (t + EDGE, VDD), (t + SEL_WIDTH, VDD), (t + SEL_WIDTH + EDGE, 0.0)]
    return points


def step_pwl(t_ref):
    """The TRACK enable rises at the REF falling edge of cycle 1, so cycle 2 is the first with both windows."""
    t = T_FIRST + 1.5 * t_ref
    return [(0.0, 0.0), (t, 0.0), (t + EDGE, VDD)]


def decision_pwl(t_ref, cycles, clears, period):
    """BBPD latch output: a CAL decision between edges 2 and 3 of even cycles, a TRACK one after edge 1 of odd ones.

    The decision of cycle c is c % 2, so each capture differs from the one
    before it and from its own slot bit.
    """
    points = [(0.0, 0.0)]
    level = 0.0
    for c in range(cycles):
        t = clears[c] + (2.5 if c % 2 == 0 else 1.5) * period
        new = VDD if c % 2 else 0.0
        points += [(t, level), (t + EDGE, new)]
        level = new
    return points


def pwl_text(points):
    return " ".join(f"{t:.4f}n {v:.4f}" for t, v in points)


# Deck

WAVES = ("v(ck) v(sel) v(step) v(e1) v(e2) v(fast) v(slow) i(vdut) v(q) v(qc) v(tc) v(xdut.s) v(xdut.t) "
         "v(xdut.stb)")
COLUMNS = ["time", "ck", "sel", "step", "e1", "e2", "fast", "slow", "idd", "q", "qc", "tc", "s", "t", "stb"]


def deck(name, ck, sel, step, q, k, t_stop, t_max, enable=True):
    kbits = [(k >> i) & 1 for i in range(3)]
    lines = [
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vdut vdd_dut 0 {vdd}",
        f"vck ck_src 0 pwl({pwl_text(ck)})",
        f"vsel sel_src 0 pwl({pwl_text(sel)})",
        f"vstep step_src 0 pwl({pwl_text(step)})",
        f"vq q_src 0 pwl({pwl_text(q)})",
        "ven en_src 0 " + ("{vdd}" if enable else "0"),
        "xck ck_src vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_4",
        "xsel sel_src vss vss vdd vdd sel sky130_fd_sc_hd__clkbuf_4",
        "xstep step_src vss vss vdd vdd step sky130_fd_sc_hd__buf_2",
        "xen en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_2",
        "xq q_src vss vss vdd vdd q sky130_fd_sc_hd__buf_2",
    ]
    for i, b in enumerate(kbits):
        level = "{vdd}" if b else "0"
        lines += [f"vk{i} k{i}_src 0 {level}",
                  f"xk{i} k{i}_src vss vss vdd vdd k{i} sky130_fd_sc_hd__buf_2"]
    lines += [
        "xdut ck sel step k0 k1 k2 en q e1 e2 fast slow qc tc vdd_dut vss edgex",
        "* wires between blocks and the next stages",
        "cck ck 0 10f",
        "csel sel 0 10f",
        "ce1 e1 0 20f",
        "ce2 e2 0 15f",
        "xfast fast vss vss vdd vdd fast_out sky130_fd_sc_hd__buf_2",
        "xslow slow vss vss vdd vdd slow_out sky130_fd_sc_hd__buf_2",
        "cfast fast 0 10f",
        "cslow slow 0 10f",
        "xqc qc vss vss vdd vdd qc_out sky130_fd_sc_hd__buf_2",
        "xtc tc vss vss vdd vdd tc_out sky130_fd_sc_hd__buf_2",
        "cqc qc 0 10f",
        "ctc tc 0 10f",
        f".save {WAVES}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 1p {t_stop:.3f}n 0 {t_max * 1000:.2f}p",
        f"wrdata {name}.dat {WAVES}",
        "quit",
        ".endc",
    ]
    return "\n".join(lines)


def simulate(setup, name, text):
    data = setup.folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    setup.run(name, text)
    if not data.exists():
        raise SimulationError(f"{name}: no waveform written, see {name}.log")
    columns = {key: [] for key in COLUMNS}
    keys = list(columns)
    with open(data) as f:
        for line in f:
            fields = line.split()
            if len(fields) != len(keys):
                continue
            try:
                values = [float(x) for x in fields]
            except ValueError:
                continue
            for key, v in zip(keys, values):
                columns[key].append(v)
    if len(columns["time"]) < 100:
        raise SimulationError(f"{name}: no waveform in {name}.dat")
    return columns


# Waveform measures

def rising(times, values, level):
    if len(times) != len(values) or len(times) < 2 or not math.isfinite(level):
        raise SimulationError("waveform is not two or more samples against a finite level")
    if not all(map(math.isfinite, times)) or not all(map(math.isfinite, values)):
        raise SimulationError("waveform has a sample that is not finite")
    if any(b < a for a, b in zip(times, times[1:])):
        raise SimulationError("waveform time runs backwards")
    edges = []
    for i in range(1, len(values)):
        if values[i - 1] < level <= values[i]:
            t0, t1 = times[i - 1], times[i]
            v0, v1 = values[i - 1], values[i]
            edges.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0)) * 1e9)
    return edges


def level_at(times, values, t_ns):
    t = t_ns * 1e-9
    if len(times) != len(values):
        raise SimulationError("waveform time and values differ in length")
    for i in range(1, len(times)):
        if times[i] >= t:
            if not math.isfinite(values[i]):
                raise SimulationError(f"no finite sample at {t_ns:.2f} ns")
            return values[i] > VDD / 2
    raise SimulationError(f"no sample at {t_ns:.2f} ns")


def supply_power(waves, t0_ns, t1_ns):
    """Average power of the extractor's own supply between two times, in mW."""
    t, i = waves["time"], waves["idd"]
    if len(t) != len(i) or not all(map(math.isfinite, t)) or not all(map(math.isfinite, i)):
        raise SimulationError("supply current is not a finite waveform")
    charge, span = 0.0, 0.0
    for k in range(1, len(t)):
        a, b = max(t[k - 1], t0_ns * 1e-9), min(t[k], t1_ns * 1e-9)
        if b > a:
            charge += -0.5 * (i[k - 1] + i[k]) * (b - a)
            span += b - a
    if t1_ns <= t0_ns or span < 0.99 * (t1_ns - t0_ns) * 1e-9:
        raise SimulationError("supply current does not cover the window")
    return charge / span * VDD * 1e3


def owner(edge, ck_rises):
    """The CK edge a pulse came from: the last CK rise before it, within 0.4 ns."""
    if not math.isfinite(edge) or any(b < a for a, b in zip(ck_rises, ck_rises[1:])):
        raise SimulationError("pulse time not finite or CK rises out of order")
    before = [r for r in ck_rises if r <= edge]
    if not before or edge - before[-1] > 0.4:
        return None
    return before[-1]


# Expected behaviour

def expected_pulses(t_ref, cycles, rises, k):
    """CK edges (at the source) that E1 and E2 must pass, from cycle 2 on."""
    if cycles < 3 or not all(map(math.isfinite, rises)) or any(b <= a for a, b in zip(rises, rises[1:])):
        raise SimulationError("no cycle to check, or CK rises not finite and in order")
    e1, e2 = [], []
    for c in range(2, cycles):
        if c % 2:
            continue
        t_sel = T_FIRST + c * t_ref
        t_next = t_sel + t_ref
        own = [r for r in rises if t_sel <= r < t_next + D_MUX]
        after = [r for r in rises if r >= t_next + D_MUX]
        # CAL: edges 1 and 2 after the injected edge
        e1.append(own[1])
        e2.append(own[2])
        # TRACK: edge K, then the next edge
        e1.append(own[k])
        e2.append(own[k + 1] if len(own) > k + 1 else after[0])
    return e1, e2


def check_edges(waves, rises_src, t_ref, cycles, k):
    t, half = waves["time"], VDD / 2
    ck = rising(t, waves["ck"], half)
    e1 = rising(t, waves["e1"], half)
    e2 = rising(t, waves["e2"], half)

    # Match source edges to CK pin edges by order
    if len(ck) != len(rises_src):
        return f"CK has {len(ck)} edges, source has {len(rises_src)}"
    pin_of = dict(zip(rises_src, ck))

    want1, want2 = expected_pulses(t_ref, cycles, rises_src, k)
    start = T_FIRST + 2 * t_ref
    for name, got, want in (("E1", e1, want1), ("E2", e2, want2)):
        got = [g for g in got if g >= start]
        if len(got) != len(want):
            return f"{name} gave {len(got)} pulses, {len(want)} expected"
        for g, w in zip(got, want):
            if owner(g, ck) != pin_of[w]:
                return f"{name} pulse at {g:.3f} ns does not follow CK edge at {pin_of[w]:.3f} ns"
    return None


def flags_after_track(waves, t_ref, cycles):
    """FAST and SLOW read at the REF falling edge after each TRACK slot."""
    read = []
    for c in range(3, cycles, 2):
        t = T_FIRST + c * t_ref + t_ref / 2
        read.append((level_at(waves["time"], waves["fast"], t),
                     level_at(waves["time"], waves["slow"], t)))
    if not read:
        raise SimulationError("no TRACK slot to read the flags after")
    return read


def free_clock(t_ref, period, cycles, phase):
    """Rising edges of CK for a ring that runs on its own, injection off."""
    rises, r = [], T_FIRST + phase
    while r < T_FIRST + cycles * t_ref:
        rises.append(r)
        r += period
    return rises


def clear_edges(rises, t_ref, cycles):
    """The first CK rise at the source after each SEL, which takes the clear."""
    clears = []
    for c in range(cycles):
        after = [r for r in rises if r >= T_FIRST + c * t_ref + 0.1]
        if not after:
            raise SimulationError(f"no CK edge after SEL in cycle {c}")
        clears.append(after[0])
    return clears


def run_case(setup, name, period, t_ref, check_pulses, k=K, enable=True):
    t_stop = T_FIRST + (CYCLES - 0.5) * t_ref + 0.3
    rises = [r for r in injected_clock(t_ref, period, CYCLES) if r < t_stop - 0.3]
    ck = clock_pwl(rises, period)
    q = decision_pwl(t_ref, CYCLES, clear_edges(rises, t_ref, CYCLES), period)
    text = deck(name, ck, select_pwl(t_ref, CYCLES), step_pwl(t_ref), q, k, t_stop, period / 50, enable)
    waves = simulate(setup, name, text)
    if not enable:
        highest = max(max(waves[n]) for n in ("e1", "e2", "fast", "slow"))
        power = supply_power(waves, T_FIRST + 2 * t_ref, T_FIRST + 4 * t_ref)
        return highest, power
    problem = check_edges(waves, rises, t_ref, CYCLES, k) if check_pulses else None
    power = supply_power(waves, T_FIRST + 2 * t_ref, T_FIRST + 4 * t_ref)
    return problem, flags_after_track(waves, t_ref, CYCLES), power


# Strobe, slot and capture

STROBE_CYCLES = 8


def strobe_edge(fcw):
    return fcw // 2 + 1


def check_strobe(waves, t_ref, cycles, fcw):
    """Problems with the strobe, the slot flop and the capture, from cycle 2 on.

    Each clear must be followed by exactly one strobe, on CK edge
    floor(FCW/2) + 1 after the clearing edge; the slot flop must toggle on
    edge 3 and alternate; and the capture read at each REF falling edge
    must hold the slot bit and the decision of the cycle before.
    """
    t, half = waves["time"], VDD / 2
    ck = rising(t, waves["ck"], half)
    clears = [before(edge, ck) for edge in rising(t, waves["s"], half)]
    strobes = rising(t, waves["stb"], half)
    slot_rises = rising(t, waves["t"], half)
    slot_falls = rising(t, [VDD - v for v in waves["t"]], half)
    problems = []
    start = T_FIRST + 2 * t_ref
    clears = [c for c in clears if c >= start - 0.5]
    if len(clears) != cycles - 2:
        return [f"{len(clears)} clears seen from cycle 2 on, {cycles - 2} expected"]
    edge_n = strobe_edge(fcw)

    # judge each whole cycle
    for clear, end in zip(clears, clears[1:]):
        own = [r for r in ck if clear <= r < end]
        if len(own) <= edge_n:
            problems.append(f"cycle from {clear:.2f} ns has no edge {edge_n}")
            continue
        mine = [s for s in strobes if own[1] <= s < end]
        if len(mine) != 1:
            problems.append(f"{len(mine)} strobes in the cycle from {clear:.2f} ns")
        elif before(mine[0], ck) != own[edge_n]:
            problems.append(f"strobe at {mine[0]:.2f} ns is not on edge {edge_n} ({own[edge_n]:.2f} ns)")
        toggles = [x for x in slot_rises + slot_falls if clear <= x < end]
        if len(toggles) != 1:
            problems.append(f"slot flop moved {len(toggles)} times in the cycle from {clear:.2f} ns")
        elif before(toggles[0], ck) != own[3]:
            problems.append(f"slot flop moved at {toggles[0]:.2f} ns, not on edge 3 ({own[3]:.2f} ns)")

    # read the capture at each REF falling edge
    for c in range(3, cycles):
        read = T_FIRST + c * t_ref + t_ref / 2
        slot = level_at(t, waves["tc"], read)
        decision = level_at(t, waves["qc"], read)
        want_slot = (c - 1) % 2 == 0
        want_decision = (c - 1) % 2 == 1
        if slot != want_slot or decision != want_decision:
            problems.append(f"capture read at {read:.1f} ns is QC {int(decision)} TC {int(slot)}, "
                            f"want QC {int(want_decision)} TC {int(want_slot)}")
    return problems


def before(edge, ck_rises):
    """The last CK rise before an output edge, whatever the flop's delay."""
    earlier = [r for r in ck_rises if r <= edge]
    if not earlier:
        raise SimulationError(f"no CK edge before {edge:.3f} ns")
    return earlier[-1]


def strobe_case(setup, case):
    fcw, locked = case
    t_ref = T_REF
    name = f"strobe_fcw{fcw}_{'locked' if locked else 'free'}"
    if locked:
        period = t_ref / fcw
        rises = injected_clock(t_ref, period, STROBE_CYCLES)
        waves = strobe_run(setup, name, rises, period, t_ref, fcw)
    else:
        # A ring 1 % slow drifts about a tenth of a period a cycle against SEL
        period = 1.01 * t_ref / fcw
        rises = free_clock(t_ref, period, STROBE_CYCLES, 0.45 * period)
        waves = strobe_run(setup, name, rises, period, t_ref, fcw)
    problems = check_strobe(waves, t_ref, STROBE_CYCLES, fcw)
    say(f"{name}: " + ("strobe, slot and capture right" if not problems else "; ".join(problems)))
    return 1 if problems else 0


def strobe_run(setup, name, rises, period, t_ref, fcw):
    t_stop = T_FIRST + (STROBE_CYCLES - 0.5) * t_ref + 0.3
    rises = [r for r in rises if r < t_stop - 0.3]
    q = decision_pwl(t_ref, STROBE_CYCLES, clear_edges(rises, t_ref, STROBE_CYCLES), period)
    text = deck(name, clock_pwl(rises, period), select_pwl(t_ref, STROBE_CYCLES), step_pwl(t_ref), q, fcw - 1,
                t_stop, period / 50)
    return simulate(setup, name, text)


STROBE_CASES = [(fcw, locked) for fcw in (6, 8) for locked in (True, False)]


# Highest counting frequency

def works_at(setup, f_ghz):
    period = 1.0 / f_ghz
    name = f"speed_{int(round(f_ghz * 1000))}"
    problem, flags, _ = run_case(setup, name, period, 8 * period, True)
    if problem is None and any(fast or slow for fast, slow in flags):
        problem = f"flags set on frequency: {flags}"
    say(f"{f_ghz * 1000:.0f} MHz " + ("counts right" if problem is None else f"fails, {problem}"))
    return problem is None


def highest_frequency(setup):
    low, high = 0.8, None
    if not works_at(setup, low):
        raise SimulationError("the extractor fails at 800 MHz")
    f = 1.2
    while f <= 4.0:
        if works_at(setup, f):
            low = f
            f *= 1.25
        else:
            high = f
            break
    if high is None:
        return low, False
    while high - low > 0.025:
        mid = (low + high) / 2
        if works_at(setup, mid):
            low = mid
        else:
            high = mid
    return low, True


# Ring a few percent off frequency

def flag_case(setup, case):
    name, scale, want = case
    period = 1.0 / (0.8 * scale)
    _, flags, power = run_case(setup, name, period, T_REF, False)
    wrong = [f for f in flags if f != want]
    say(f"{name}: FAST, SLOW after each TRACK slot {flags}, want {want}"
        + (", wrong" if wrong else ""))
    return (1 if wrong else 0), power


FLAG_CASES = [(f"fast_{p}", 1.0 + p / 100, (True, False)) for p in (2, 5, 8, 12)]
FLAG_CASES += [("slow_10", 0.90, (False, True)), ("on_frequency", 1.0, (False, False))]


# Standby with CK still running

def standby_case(setup):
    highest, power = run_case(setup, "standby", 1.25, T_REF, False, enable=False)
    say(f"standby: outputs reach {highest:.3f} V at most, supply {power * 1e3:.2f} uW")
    return highest, power


# Other FCW values on frequency

def fcw_case(setup, fcw):
    period = T_REF / fcw
    problem, flags, _ = run_case(setup, f"fcw_{fcw}", period, T_REF, True, k=fcw - 1)
    if problem is None and any(fast or slow for fast, slow in flags):
        problem = f"flags set on frequency: {flags}"
    say(f"FCW {fcw} at {1e3 / period:.0f} MHz " + ("right" if problem is None else f"fails, {problem}"))
    return 0 if problem is None else 1


# Ring highest frequency: band 7, DAC full, free-running

RING_CONTROL = """.save v(vr) v(p0)
.control
set num_threads=1
tran 10p 80n 0 10p
meas tran vr_avg avg v(vr) from=61n to=80n
let half = vr_avg / 2
meas tran t_first when v(p0)=half rise=1 from=61n
meas tran t_last when v(p0)=half rise=11 from=61n
if t_last > t_first
  let f_mhz = 10 / (t_last - t_first) / 1e6
  echo "ring_f_mhz = $&f_mhz"
  echo "ring_vr_v = $&vr_avg"
end
{swings}
.endc"""


def ring_fmax(setup):
    cells = setup.cells.lower()
    missing = [c for c in ("ring", "dac", "bias", "header", "ring_stage", "inj_mux", "replica", "band_cap", "tap",
                           "dac_unit", "dac_switch", "dac_lsb") if f".subckt {c} " not in cells]
    if missing:
        say("ring path not available (" + ", ".join(missing) + "), no fmax")
        return None
    control = RING_CONTROL.replace("{swings}", "\n".join(oscillator.swing_measures(("p0",), 61, 80)))
    output = setup.run("ring_fmax", "\n".join(driven_body(setup, 7, 31 * 32 + 63) + [control]))
    found = re.findall(r"^ring_f_mhz = ([-+0-9.eE]+)\s*$", output, re.M)
    supply = re.findall(r"^ring_vr_v = ([-+0-9.eE]+)\s*$", output, re.M)
    if not found or not supply:
        raise SimulationError("ring: no oscillation measured, see ring_fmax.log")
    try:
        oscillator.check_swings(output, ("p0",), float(supply[-1]), "ring band 7, DAC full")
    except measure.MeasureError as error:
        raise SimulationError(str(error)) from None
    f_ghz = float(found[-1]) / 1e3
    say(f"ring band 7, DAC full: {f_ghz * 1e3:.0f} MHz")
    return f_ghz


def main():
    global VDD
    setup = block_setup("Edge extractor counter bench")
    VDD = setup.vdd

    # Run the serial speed search on one worker and every other deck on the rest
    try:
        with ThreadPoolExecutor(workers()) as pool:
            speed = pool.submit(highest_frequency, setup)
            ring = pool.submit(ring_fmax, setup)
            flags = [pool.submit(flag_case, setup, case) for case in FLAG_CASES]
            fcws = [pool.submit(fcw_case, setup, fcw) for fcw in (6, 7)]
            strobes = [pool.submit(strobe_case, setup, case) for case in STROBE_CASES]
            standby = pool.submit(standby_case, setup)
            f_top, bounded = speed.result()
            flagged = dict(zip([c[0] for c in FLAG_CASES], [case.result() for case in flags]))
            fcw_failed = sum(case.result() for case in fcws)
            strobe_failed = sum(case.result() for case in strobes)
            highest, standby_power = standby.result()
            f_ring = ring.result()
    except SimulationError as error:
        say(str(error))
        return 1
    print(f"f_count_max_mhz = {f_top * 1000:.0f}")
    if not bounded:
        say("no failure up to the sweep's end, so this is a lower bound")
    print(f"fast_cases_missed = {sum(miss for miss, _ in flagged.values())}")
    print(f"power_800_mw = {flagged['on_frequency'][1]:.3f}")
    print(f"fcw_cases_failed = {fcw_failed}")
    print(f"strobe_cases_failed = {strobe_failed}")
    print(f"standby_out_max_v = {highest:.3f}")
    print(f"standby_uw = {standby_power * 1e3:.3f}")
    if f_ring is None:
        return 1
    print(f"ring_fmax_mhz = {f_ring * 1000:.0f}")
    print(f"speed_ratio = {f_top / f_ring:.3f}")
    setup.report_minutes()
    return 0


if __name__ == "__main__":
    sys.exit(main())
