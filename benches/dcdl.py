#!/usr/bin/env python3
# DCDL bench

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import numpy as np  # noqa: E402
import oscillator  # noqa: E402
from oscillator import REF_DRIVER, T_ENABLE, block_setup, driven_body, say, temperature_end  # noqa: E402

oscillator.BENCH = "dcdl"

BANDS = range(8)
CODE_FULL = 32 * 31 + 63
TARGETS_MHZ = (800.0, 600.0)
TOLERANCE = 0.015
SEARCH_STEPS = 3

# Timing in ns: the header is enabled at T_EN; VR settles in T_RING, VRD in T_SETTLE, then the slots
T_EN = T_ENABLE
T_RING = 70.0
T_SETTLE = 80.0
T_SLOTS = T_EN + T_SETTLE
SLOT = 10.0
E1_AT = 0.5
E1_WIDTH = 0.6
CODE_AT = 5.0
EDGE = 0.1
F_STEP_MHZ = 800.0
STEPS_PER_CYCLE = 50
ENDS_PERIODS = 3
F_SLOWEST_MHZ = 250.0

# Bands searched at each target: tmin reads the slowest line at 800 MHz (the highest band that
# reaches it), tmax the fastest at 600 MHz (the lowest), the scans and seams the slowest at each
SEARCHED = {800.0: (True,), 600.0: (True, False)}

# Slots as (DC, DF): all codes minimum at 800 MHz, all maximum at 600 MHz, and the full scans
TARGET_SLOTS = {800.0: [(0, 0)], 600.0: [(31, 31)]}
FINE_SLOTS = [(0, f) for f in range(32)] + [(31, 31)]
COARSE_SLOTS = [(c, 0) for c in range(32)]

# Seams: both ends of the lower coarse codes at the 800 and 600 MHz points, for T0 at FCW 8 and 6.
# T_DCDL matches T0 within a few fine steps at lock, so a coarse code is needed where its fine
# range comes within SEAM_MARGIN_PS of T0.
SEAM_DC = 12
SEAM_SLOTS = [(c, f) for c in range(SEAM_DC) for f in (0, 31)]
SEAM_T0_PS = {800.0: 1250.0, 600.0: 1666.7}
SEAM_MARGIN_PS = 50.0

# Edge count: VR held near the low and high ends of the 600 to 800 MHz points, DAC at mid-code, and
# every tap once with the half step and DF moved between passes, so the tap select changes on each pass
EDGE_VR_SHARES = (0.67, 0.91)
EDGE_WORD = 16 * 32 + 32
EDGE_SLOTS = [(2 * tap + tap % 2, (7 * tap) % 32) for tap in range(16)]

LINE = """
* E1 pulses, one a reference cycle, through a kit clock buffer
ve1 e1src 0 pwl({e1_pwl})
xe1 e1src 0 0 vdd vdd e1 {driver}

* codes change at the reference falling edge, through kit buffers
{code_sources}

* line under test into the BBPD's clock input, as in the top; the BBPD carries its own wire on CK,
* and a kit cell holds its D input low
xdcdl e1 dc0 dc1 dc2 dc3 dc4 df0 df1 df2 df3 df4 vrd e1d vdd 0 dcdl
ce1 e1 0 10f
xe2 0 0 0 vdd vdd e2 sky130_fd_sc_hd__buf_2
xbbpd e2 e1d q qb vdd 0 bbpd
"""

CONTROL = """
.save {saved}
.control
set num_threads=1
tran {tstep}p {tstop}n 0 {tstep}p
meas tran vr_avg avg v(vr) from={t_from}n to={tstop}n
meas tran vrd_avg avg v(vrd) from={t_from}n to={tstop}n
let half = vr_avg / 2
meas tran t_first when v(p0)=half rise=1 from={t_from}n
meas tran t_last when v(p0)=half rise={last} from={t_from}n
if t_last > t_first
  let f_mhz = {periods} / (t_last - t_first) / 1e6
  echo "f_mhz = $&f_mhz"
  echo "vr_v = $&vr_avg"
  echo "vrd_v = $&vrd_avg"
end
{edge_measures}
{swing_measures}
.endc"""


class SimulationError(Exception):
    pass


def code_fields(code):
    """Split a DAC code (current in LSB) into M and L with L kept in 0..63."""
    if not isinstance(code, int) or not 0 <= code <= CODE_FULL:
        raise SimulationError(f"DAC code {code!r} outside 0 to {CODE_FULL}")
    m = min(31, max(0, (code - 32) // 32))
    return m, code - 32 * m


def pwl(points):
    return " ".join(f"{t:.3f}n {v:g}" for t, v in points)


def line_text(slots, vdd):
    """E1 pulses and code waveforms for a list of (DC, DF) slots."""
    e1 = [(0.0, 0.0)]
    for n in range(len(slots)):
        start = T_SLOTS + n * SLOT + E1_AT
        e1 += [(start, 0.0), (start + EDGE, vdd), (start + E1_WIDTH, vdd), (start + E1_WIDTH + EDGE, 0.0)]
    sources = []
    for name, index in [(f"dc{k}", (0, k)) for k in range(5)] + [(f"df{k}", (1, k)) for k in range(5)]:
        field, k = index
        level = [vdd if (slot[field] >> k) & 1 else 0.0 for slot in slots]
        points = [(0.0, level[0])]
        for n in range(1, len(slots)):
            if level[n] != level[n - 1]:
                change = T_SLOTS + (n - 1) * SLOT + CODE_AT
                points += [(change, level[n - 1]), (change + EDGE, level[n])]
        sources.append(f"v{name} {name}src 0 pwl({pwl(points)})\n"
                       f"x{name} {name}src 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    return LINE.format(e1_pwl=pwl(e1), driver=REF_DRIVER, code_sources="\n".join(sources))


def edge_measures(count, vdd):
    """E1 rise and the next line-output rise in every slot, each searched from the slot's own pulse."""
    lines = []
    for n in range(count):
        start = T_SLOTS + n * SLOT
        lines.append(f"meas tran tin{n} when v(e1)={vdd / 2} rise=1 from={start:.3f}n")
        lines.append(f"meas tran tout{n} when v(e1d)={vdd / 2} rise=1 from={start + E1_AT:.3f}n")
        lines.append(f"echo \"tin{n} = $&tin{n}\"")
        lines.append(f"echo \"tout{n} = $&tout{n}\"")

        # Print the difference too: the absolute times lose the picoseconds in six digits
        lines.append(f"let delay{n} = tout{n} - tin{n}")
        lines.append(f"echo \"delay{n} = $&delay{n}\"")
    return "\n".join(lines)


def count_edges(inputs, outputs, starts, slot):
    """Input edges without a line edge, and line edges beyond one an input, over slots of a given length.

    Every slot must hold exactly one input edge; times and slot length in seconds.
    """
    inputs, outputs, starts = (np.asarray(values, dtype=float) for values in (inputs, outputs, starts))
    spaced = np.all(np.diff(starts) >= slot * (1 - 1e-9))
    if starts.size == 0 or not slot > 0 or not np.all(np.isfinite(starts)) or not spaced:
        raise SimulationError("slot starts must be finite, ordered and at least one slot apart")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise SimulationError("an edge time is not finite")
    bins = np.append(starts, starts[-1] + slot)
    given = np.histogram(inputs, bins=bins)[0]
    if np.any(given != 1):
        raise SimulationError(f"input edges a slot {given.tolist()}, one each expected")
    taken = np.histogram(outputs, bins=bins)[0]
    return int(np.sum(np.maximum(given - taken, 0))), int(np.sum(np.maximum(taken - given, 0)))


def edge_deck(setup, vr):
    """Bias, DAC, header with VR held, and the line into the BBPD, one pulse a slot, codes moved between passes."""
    vdd = setup.vdd
    m, l = code_fields(EDGE_WORD)
    body = [f"vdd vdd 0 {vdd}", f"vhi hisrc 0 {vdd}", "xhi hisrc 0 0 vdd vdd hi sky130_fd_sc_hd__buf_2",
            "xlo 0 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2",
            f"ven ensrc 0 pwl(0 0 {T_EN}n 0 {T_EN + 0.1}n {vdd})", "xen ensrc 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
            "xbias hi ibn vdd 0 bias",
            f"xdac ibn {' '.join('hi' if b else 'lo' for b in oscillator.bits(m, 5))} "
            f"{' '.join('hi' if b else 'lo' for b in oscillator.bits(l, 6))} lo idac vdd 0 dac",
            "xheader idac en vr vrd vrr vrt vdd 0 header",
            "cibn ibn 0 10f", "cidac idac 0 10f", "cvrd vrd 0 10f", "cvrr vrr 0 10f", "cvrt vrt 0 10f",
            "* VR held where the ring would set it",
            f"vvr vr 0 {vr:.4f}"]
    body.append(line_text(EDGE_SLOTS, vdd))
    tstop = T_SLOTS + len(EDGE_SLOTS) * SLOT
    table = f"edges_{vr * 1000:.0f}mv.txt"
    body += [".save v(e1) v(e1d) v(vrd)", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran {round(1e6 / F_STEP_MHZ / STEPS_PER_CYCLE)}p {tstop:.1f}n {T_SLOTS - 1:.1f}n",
             f"wrdata {table} v(e1) v(e1d) v(vrd)", ".endc"]
    return f"dcdl_edges_{vr * 1000:.0f}mv", "\n".join(body), table


def edge_count(setup):
    """Missing and extra line edges over the edge slots at each held VR."""
    missing = extra = 0
    decks = [edge_deck(setup, share * setup.vdd) for share in EDGE_VR_SHARES]
    setup.run_many([(name, body) for name, body, _ in decks])
    level = setup.vdd / 2
    starts = [(T_SLOTS + n * SLOT) * 1e-9 for n in range(len(EDGE_SLOTS))]
    for share, (name, _, table) in zip(EDGE_VR_SHARES, decks):
        try:
            wave = measure.read_wrdata(setup.folder / table)
        except measure.MeasureError as error:
            raise SimulationError(str(error)) from None
        time = wave["time"]
        inputs = measure.crossings(time, wave["v(e1)"], level)
        outputs = measure.crossings(time, wave["v(e1d)"], level)
        lost, more = count_edges(inputs, outputs, starts, SLOT * 1e-9)
        say(f"{name}: VR {share * setup.vdd:.3f} V, VRD {wave['v(vrd)'][-1]:.3f} V: {len(inputs)} passes, "
            f"{lost} without an output edge, {more} extra")
        missing += lost
        extra += more
    return missing, extra


def deck(setup, name, band, code, slots=None, periods=None):
    """The chain at one band and DAC code; with slots, also the line, one pulse a slot."""
    code_fields(code)
    body = "\n".join(driven_body(setup, band, code))
    saved = "v(vr) v(vrd) v(p0)"
    if slots:
        body += line_text(slots, setup.vdd)
        saved += " v(e1) v(e1d)"
        t_from = T_SLOTS
        tstop = T_SLOTS + len(slots) * SLOT
        # Count periods at 400 MHz, so a 600 MHz ring that starts late in the
        # window still gives them all.
        periods = int((tstop - T_SLOTS) * 0.4)
    else:
        t_from = T_EN + T_RING
        tstop = t_from + (periods + 1.5) * 1e3 / F_SLOWEST_MHZ
    body += CONTROL.format(
        saved=saved, tstep=round(1e6 / F_STEP_MHZ / STEPS_PER_CYCLE), tstop=round(tstop, 1), t_from=t_from,
        last=periods + 1, periods=periods, edge_measures=edge_measures(len(slots), setup.vdd) if slots else "",
        swing_measures="\n".join(oscillator.swing_measures(("p0",), t_from, round(tstop, 1))))
    return f"dcdl_{name}", body


def simulate(setup, jobs):
    """Run (name, band, code, slots, periods) jobs side by side; return each ring's figures and line delays."""
    outputs = setup.run_many([deck(setup, *job) for job in jobs])
    results = []
    for (name, band, code, slots, _), output in zip(jobs, outputs):
        m, l = code_fields(code)
        found = {k: float(v) for k, v in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", output, re.M)}
        if "f_mhz" not in found:
            raise SimulationError(f"{name}: ring frequency not measured (see dcdl_{name}.log)")
        try:
            oscillator.check_swings(output, ("p0",), found["vr_v"], name)
        except measure.MeasureError as error:
            raise SimulationError(str(error)) from None
        result = {"f_mhz": found["f_mhz"], "vr_v": found["vr_v"], "vrd_v": found["vrd_v"], "band": band,
                  "code": code}
        if slots:
            result["delays"] = pair_edges(name, slots, found)
        say(f"{name}: band {band} M={m} L={l}: {result['f_mhz']:.1f} MHz, VRD {result['vrd_v']:.3f} V")
        results.append(result)
    return results


def pair_edges(name, slots, found):
    """Delay of each slot, from E1 to the line output, which must rise within the slot.

    An edge that comes after the code change at CODE_AT is no measurement of either code, so its
    slot gets None; only the last slot, which no change follows, may run to the end of its cycle.
    """
    delays = {}
    for n, slot in enumerate(slots):
        tin, tout, delay = (found.get(f"{key}{n}") for key in ("tin", "tout", "delay"))
        start = T_SLOTS + n * SLOT
        if None in (tin, tout, delay) or not tin < tout < (start + SLOT) * 1e-9 or not 0 < delay < SLOT * 1e-9:
            raise SimulationError(f"{name}: no output edge for DC={slot[0]} DF={slot[1]} within its slot")
        late = n < len(slots) - 1 and tout > (start + CODE_AT) * 1e-9
        delays[slot] = None if late else delay * 1e12
    return delays


def search(setup, cases):
    """Regula falsi on the DAC code of each (band, target) between its ends, every search a step at once.

    Each trial also drives the line. The code is interpolated on the square of
    the frequency: VR rises with the current, so the ring's frequency grows
    more slowly than its current, and this lands the first trial closer.
    """
    brackets = {(band, target): (lower, upper) for band, target, lower, upper in cases}
    best = dict.fromkeys(brackets)
    active = list(brackets)
    for step in range(SEARCH_STEPS):
        if not active:
            break
        jobs = []
        for band, target in active:
            lower, upper = brackets[(band, target)]
            share = (target ** 2 - lower["f_mhz"] ** 2) / (upper["f_mhz"] ** 2 - lower["f_mhz"] ** 2)
            code = lower["code"] + share * (upper["code"] - lower["code"])
            code = min(upper["code"] - 1, max(lower["code"] + 1, round(code)))
            jobs.append((f"b{band}_{target:.0f}_s{step}", band, code, TARGET_SLOTS[target], None))
        still = []
        for case, trial in zip(active, simulate(setup, jobs)):
            target = case[1]
            lower, upper = brackets[case]
            if best[case] is None or abs(trial["f_mhz"] - target) < abs(best[case]["f_mhz"] - target):
                best[case] = trial
            if abs(trial["f_mhz"] - target) <= TOLERANCE * target or upper["code"] - lower["code"] <= 2:
                continue
            brackets[case] = (trial, upper) if trial["f_mhz"] < target else (lower, trial)
            still.append(case)
        active = still
    for (band, target), found in best.items():
        if abs(found["f_mhz"] - target) > 2 * TOLERANCE * target:
            raise SimulationError(f"band {band}: {target:.0f} MHz not found, closest {found['f_mhz']:.1f} MHz")
    return best


def band_ends(setup, ends, points):
    """Ring frequency and VRD at each (band, code) end, simulating those not yet in ends side by side."""
    missing = [point for point in dict.fromkeys(points) if point not in ends]
    if missing:
        jobs = [(f"b{band}_c{code}", band, code, None, ENDS_PERIODS) for band, code in missing]
        ends.update(zip(missing, simulate(setup, jobs)))
    return ends


def reaching_band(setup, ends, target, highest):
    """Highest (or lowest) band whose code range holds the target frequency.

    At one frequency a higher band has less capacitance, so it runs on less
    current at a lower VR and VRD, and the line is slowest there. The slowest
    and fastest line at a target are therefore in the highest and lowest bands
    that reach it, and only those are searched. Both ends rise with the band,
    so the next band out reaches the target when its one nearer end does.
    The highest band's search starts where the period at code 0, close to
    linear in the band, puts it.
    """
    low, high = BANDS[0], BANDS[-1]
    band_ends(setup, ends, [(low, 0), (low, CODE_FULL), (high, 0), (high, CODE_FULL)])
    if highest:
        first, last = (1e3 / ends[(b, 0)]["f_mhz"] for b in (low, high))
        band = int(min(high, max(low, math.floor((1e3 / target - first) / (last - first) * (high - low)) + low)))
    else:
        band = low
    outward = 1 if highest else -1
    tried = set()
    while band in BANDS and band not in tried:
        tried.add(band)
        band_ends(setup, ends, [(band, 0), (band, CODE_FULL)])

        # step towards the target from a band that misses it
        if ends[(band, 0)]["f_mhz"] >= target:
            band -= 1
            continue
        if ends[(band, CODE_FULL)]["f_mhz"] <= target:
            band += 1
            continue

        # then out while the next band also reaches it
        beyond = band + outward
        if beyond not in BANDS:
            return band
        near = (beyond, 0) if highest else (beyond, CODE_FULL)
        band_ends(setup, ends, [near])
        if (ends[near]["f_mhz"] < target) if highest else (ends[near]["f_mhz"] > target):
            band = beyond
            continue
        return band
    raise SimulationError(f"no band reaches {target:.0f} MHz")


def differences(values):
    if len(values) < 2 or not all(map(math.isfinite, values)):
        raise SimulationError("fewer than two finite delays to take steps from")
    return [b - a for a, b in zip(values, values[1:])]


def seam_table(lows, highs, fine_delays):
    """Delay of every (DC, DF) from each DC's measured ends and the shape of the full fine scan, in ps.

    Between the ends a DC's fine codes keep the shape of the full scan at DC 0,
    scaled to that DC's own range.
    """
    shape = [(d - fine_delays[0]) / (fine_delays[31] - fine_delays[0]) for d in fine_delays]
    return [[low + share * (high - low) for share in shape] for low, high in zip(lows, highs)]


def binary_search(delays, asked):
    """DF that the logic's 5-bit search finds with an ideal BBPD: a bit stays set while the line is not long."""
    code = 0
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        if delays[trial] <= asked:
            code = trial
    return code


def seams(table, t0):
    """Worst stride-1 seam landing and smallest overlap, in fine steps, over the DC codes that T0 needs.

    A CAL step that would take DF past 31 (0) moves DC one up (down) and the
    logic searches DF again at the new DC for the delay that the step asked
    for, the end code's delay plus (minus) one fine step there. A clipped
    stride-4 step stops at the end (rtl/botlock_delay_code.sv), so only the
    stride-1 step crosses a seam.
    """
    steps = [(row[31] - row[0]) / 31 for row in table]
    needed = [dc for dc, row in enumerate(table)
              if row[0] - SEAM_MARGIN_PS <= t0 <= row[31] + SEAM_MARGIN_PS]
    if not needed or needed[-1] == len(table) - 1:
        raise SimulationError(f"the seam scan's {len(table)} coarse codes do not bracket T0 {t0:.1f} ps")
    jump, where = 0.0, None
    for dc in needed:
        for new, asked in ((dc + 1, table[dc][31] + steps[dc]), (dc - 1, table[dc][0] - steps[dc])):
            if new < 0:
                continue
            landed = binary_search(table[new], asked)
            error = abs(table[new][landed] - asked) / steps[new]
            if error > jump:
                jump, where = error, (dc, new, landed)
    overlap = min((table[dc][31] - table[dc + 1][0]) / steps[dc] for dc in needed)
    return jump, where, overlap, needed, steps


def main():
    setup = block_setup("DCDL bench", [("edges", "count the line's edges alone, as at the ends of the temperature range")])

    # Count the line's edges alone at the ends of the temperature range
    if temperature_end(setup) or setup.flags["edges"]:
        say(f"edge count at {setup.corner}, VDD {setup.vdd} V")
        try:
            missing, extra = edge_count(setup)
        except SimulationError as error:
            say(str(error))
            return 1
        print(f"missing_edges = {missing}")
        print(f"extra_edges = {extra}")
        setup.report_minutes()
        return 0

    say(f"ring ends of the bands that bound each target, VDD {setup.vdd} V")
    ends = {}
    try:
        cases = []
        for target in TARGETS_MHZ:
            bands = sorted({reaching_band(setup, ends, target, highest) for highest in SEARCHED[target]})
            say(f"{target:.0f} MHz: searched in band {' and '.join(map(str, bands))}")
            cases += [(b, target, ends[(b, 0)], ends[(b, CODE_FULL)]) for b in bands]
        found = search(setup, cases)
    except SimulationError as error:
        say(str(error))
        return 1
    points = {target: {b: found[(b, t)] for b, t, _, _ in cases if t == target} for target in TARGETS_MHZ}

    # Characterise the line fully where VRD is lowest, which gives its longest steps
    everything = [p for per_band in points.values() for p in per_band.values()]
    slowest = min(everything, key=lambda p: p["vrd_v"])
    band, code = slowest["band"], slowest["code"]
    say(f"full scan at band {band} code {code}, VRD {slowest['vrd_v']:.3f} V")

    # Seam scans where VRD is lowest at each target, beside the full scans
    seam_points = {target: min(points[target].values(), key=lambda p: p["vrd_v"]) for target in TARGETS_MHZ}
    try:
        fine, coarse, *seam_scans = simulate(
            setup, [(f"b{band}_fine", band, code, FINE_SLOTS, None),
                    (f"b{band}_coarse", band, code, COARSE_SLOTS, None)]
            + [(f"b{p['band']}_{target:.0f}_seams", p["band"], p["code"], SEAM_SLOTS, None)
               for target, p in seam_points.items()])
    except SimulationError as error:
        say(str(error))
        return 1

    # Take the coarse steps up to the first code whose edge outlasts the reference cycle
    fine_delays = [fine["delays"][(0, f)] for f in range(32)]
    coarse_delays = [coarse["delays"][(c, 0)] for c in range(32)]
    if None in fine_delays or coarse_delays[0] is None:
        say("fine sweep edges came after the code change")
        return 1
    reached = coarse_delays.index(None) if None in coarse_delays else 32
    if reached < 32:
        say(f"coarse codes {reached} to 31 are longer than a reference cycle allows here, left out")
    fine_steps = differences(fine_delays)
    coarse_steps = differences(coarse_delays[:reached])
    ranges = [fine_delays[31] - fine_delays[0]]
    if reached == 32:
        ranges.append(fine["delays"][(31, 31)] - coarse_delays[31])
    if min(fine_steps) <= 0 or min(coarse_steps) <= 0:
        say("line delay is not monotonic in its code")

    # Carry and borrow of the stride-1 step at the DC codes that T0 needs, FCW 8 and 6
    seam_figures = {}
    for target, scan in zip(TARGETS_MHZ, seam_scans):
        delays = scan["delays"]
        if None in delays.values():
            say(f"a seam scan edge at {target:.0f} MHz came after the code change")
            return 1
        table = seam_table([delays[(c, 0)] for c in range(SEAM_DC)], [delays[(c, 31)] for c in range(SEAM_DC)],
                           fine_delays)
        try:
            seam_figures[target] = seams(table, SEAM_T0_PS[target])
        except SimulationError as error:
            say(str(error))
            return 1
        jump, where, overlap, needed, steps = seam_figures[target]
        say(f"{target:.0f} MHz point (band {scan['band']} code {scan['code']}, VRD {scan['vrd_v']:.3f} V): "
            f"DC {' '.join(map(str, needed))} for T0 {SEAM_T0_PS[target]:.1f} ps, fine steps "
            f"{' '.join(f'{steps[dc]:.2f}' for dc in needed)} ps, smallest overlap {overlap:.2f} steps")
        if where:
            say(f"{target:.0f} MHz point: worst seam DC {where[0]} to {where[1]}, landed on DF {where[2]}, "
                f"{jump:.2f} fine steps from the delay asked for")

    tmin = max(p["delays"][(0, 0)] for p in points[800.0].values())
    tmax = min(p["delays"][(31, 31)] for p in points[600.0].values())
    for target in TARGETS_MHZ:
        for b, p in sorted(points[target].items()):
            tag = f"b{b}_{target:.0f}"
            print(f"f_{tag}_mhz = {p['f_mhz']:.2f}")
            print(f"vrd_{tag}_v = {p['vrd_v']:.4f}")
            for slot in TARGET_SLOTS[target]:
                print(f"delay_{tag}_dc{slot[0]}_df{slot[1]}_ps = {p['delays'][slot]:.1f}")
    print(f"scan_vrd_v = {fine['vrd_v']:.4f}")
    print(f"scan_coarse_codes = {reached}")
    print(f"coarse_step_max_ps = {max(coarse_steps):.1f}")
    print(f"coarse_step_min_ps = {min(coarse_steps):.1f}")
    print(f"fine_range_ps = {min(ranges):.1f}")
    print(f"tmin_ps = {tmin:.1f}")
    print(f"tmax_ps = {tmax:.1f}")
    print(f"step_ps = {max(fine_steps):.2f}")
    print(f"fine_cover = {min(ranges) / max(coarse_steps):.3f}")
    for target, (jump, _, overlap, _, _) in seam_figures.items():
        print(f"seam_jump_{target:.0f}_steps = {jump:.2f}")
        print(f"overlap_{target:.0f}_steps = {overlap:.2f}")
    print(f"seam_jump_steps = {max(f[0] for f in seam_figures.values()):.2f}")
    print(f"overlap_steps = {min(f[2] for f in seam_figures.values()):.2f}")
    setup.report_minutes()
    return 0


if __name__ == "__main__":
    sys.exit(main())
