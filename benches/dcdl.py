#!/usr/bin/env python3
# DCDL bench

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.getcwd()
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
RUNDIR = os.environ["SIGNOFF_DIR"]
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
VDD = float(os.environ["SIGNOFF_VDD"])
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELLS = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

BANDS = range(8)
CODE_FULL = 32 * 31 + 63
TARGETS_MHZ = (800.0, 600.0)
TOLERANCE = 0.015
SEARCH_STEPS = 3
WORKERS = 2

# Timing in ns: the header is enabled at T_EN; VR settles in T_RING, VRD in T_SETTLE, then the slots
T_EN = 1.0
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

# Slots as (DC, DF): all codes minimum at 800 MHz, all maximum at 600 MHz, and the full scans
TARGET_SLOTS = {800.0: [(0, 0)], 600.0: [(31, 31)]}
FINE_SLOTS = [(0, f) for f in range(32)] + [(31, 31)]
COARSE_SLOTS = [(c, 0) for c in range(32)]

CHAIN = """DCDL bench, {title}
.include {header}
.include {netlist}
.include {root}/spice/dac.spice
.include {root}/spice/ring.spice
.include {root}/spice/dcdl.spice
.include {stdcells}

vdd vdd 0 {vdd}

* static inputs through kit buffers
vhi hisrc 0 {vdd}
xhi hisrc 0 0 vdd vdd hi sky130_fd_sc_hd__buf_2
xlo 0 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2
ven ensrc 0 pwl(0 0 {t_en}n 0 {t_en_end}n {vdd})
xen ensrc 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xref 0 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2

* bias, DAC at M={m} L={l}, header, free-running ring in band {band}
xbias hi ibn vdd 0 bias
xdac ibn {mbits} {lbits} idac vdd 0 dac
xheader idac en vr vrd vrr vdd 0 header
xring vr vrr ref lo hi {bbits} p0 p1 p2 p3 p4 p5 p6 p7 rx vdd 0 ring

* wire between blocks and the phase buffer estimate on every tap
cibn ibn 0 10f
cidac idac 0 10f
cvr vr 0 10f
cvrd vrd 0 10f
cp0 p0 0 25f
cp1 p1 0 25f
cp2 p2 0 25f
cp3 p3 0 25f
cp4 p4 0 25f
cp5 p5 0 25f
cp6 p6 0 25f
cp7 p7 0 25f
"""

LINE = """
* E1 pulses, one a reference cycle, through a kit clock buffer
ve1 e1src 0 pwl({e1_pwl})
xe1 e1src 0 0 vdd vdd e1 sky130_fd_sc_hd__clkbuf_2

* codes change at the reference falling edge, through kit buffers
{code_sources}

* line under test, loaded by the wire and the BBPD clock input
xdcdl e1 dc0 dc1 dc2 dc3 dc4 df0 df1 df2 df3 df4 vrd e1d vdd 0 dcdl
ce1 e1 0 10f
ce1d e1d 0 10f
cbbpd e1d 0 10f
"""

CONTROL = """
.options method=trap klu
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
.endc
.end
"""


def log(text):
    print(f"dcdl {CORNER}: {text}", flush=True)


class SimulationError(Exception):
    pass


def code_fields(code):
    """Split a DAC code (current in LSB) into M and L with L kept in 0..63."""
    if not isinstance(code, int) or not 0 <= code <= CODE_FULL:
        raise SimulationError(f"DAC code {code!r} outside 0 to {CODE_FULL}")
    m = min(31, max(0, (code - 32) // 32))
    return m, code - 32 * m


def bits(value, width):
    return " ".join("hi" if (value >> k) & 1 else "lo" for k in range(width))


def pwl(points):
    return " ".join(f"{t:.3f}n {v:g}" for t, v in points)


def line_text(slots):
    """E1 pulses and code waveforms for a list of (DC, DF) slots."""
    e1 = [(0.0, 0.0)]
    for n in range(len(slots)):
        start = T_SLOTS + n * SLOT + E1_AT
        e1 += [(start, 0.0), (start + EDGE, VDD), (start + E1_WIDTH, VDD), (start + E1_WIDTH + EDGE, 0.0)]
    sources = []
    for name, index in [(f"dc{k}", (0, k)) for k in range(5)] + [(f"df{k}", (1, k)) for k in range(5)]:
        field, k = index
        level = [VDD if (slot[field] >> k) & 1 else 0.0 for slot in slots]
        points = [(0.0, level[0])]
        for n in range(1, len(slots)):
            if level[n] != level[n - 1]:
                change = T_SLOTS + (n - 1) * SLOT + CODE_AT
                points += [(change, level[n - 1]), (change + EDGE, level[n])]
        sources.append(f"v{name} {name}src 0 pwl({pwl(points)})\n"
                       f"x{name} {name}src 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    return LINE.format(e1_pwl=pwl(e1), code_sources="\n".join(sources))


def edge_measures(count):
    """E1 rise and the next line-output rise in every slot, each searched from the slot's own pulse."""
    lines = []
    for n in range(count):
        start = T_SLOTS + n * SLOT
        lines.append(f"meas tran tin{n} when v(e1)={VDD / 2} rise=1 from={start:.3f}n")
        lines.append(f"meas tran tout{n} when v(e1d)={VDD / 2} rise=1 from={start + E1_AT:.3f}n")
        lines.append(f"echo \"tin{n} = $&tin{n}\"")
        lines.append(f"echo \"tout{n} = $&tout{n}\"")

        # Print the difference too: the absolute times lose the picoseconds in six digits
        lines.append(f"let delay{n} = tout{n} - tin{n}")
        lines.append(f"echo \"delay{n} = $&delay{n}\"")
    return "\n".join(lines)


def simulate(name, band, code, slots=None, periods=None):
    """Run the chain at one band and DAC code; with slots, also the line, one pulse a slot."""
    m, l = code_fields(code)
    text = CHAIN.format(
        title=name, header=HEADER, netlist=NETLIST, root=ROOT, stdcells=STDCELLS, vdd=VDD,
        t_en=T_EN, t_en_end=T_EN + EDGE, m=m, l=l, band=band,
        mbits=bits(m, 5), lbits=bits(l, 6), bbits=bits(band, 3))
    if slots:
        text += line_text(slots)
        t_from = T_SLOTS
        tstop = T_SLOTS + len(slots) * SLOT
        # Count periods at 400 MHz, so a 600 MHz ring that starts late in the
        # window still gives them all.
        periods = int((tstop - T_SLOTS) * 0.4)
    else:
        t_from = T_EN + T_RING
        tstop = t_from + (periods + 1.5) * 1e3 / F_SLOWEST_MHZ
    text += CONTROL.format(
        tstep=round(1e6 / F_STEP_MHZ / STEPS_PER_CYCLE), tstop=round(tstop, 1), t_from=t_from,
        last=periods + 1, periods=periods, edge_measures=edge_measures(len(slots)) if slots else "")
    deck = os.path.join(RUNDIR, f"dcdl_{name}.sp")
    with open(deck, "w") as f:
        f.write(text)
    started = time.time()
    run = subprocess.run(["ngspice", "-b", deck], cwd=RUNDIR, capture_output=True, text=True)
    with open(os.path.join(RUNDIR, f"dcdl_{name}.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    found = {k: float(v) for k, v in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", run.stdout, re.M)}
    if run.returncode != 0 or "f_mhz" not in found:
        raise SimulationError(f"{name}: ring frequency not measured (see dcdl_{name}.log)")
    result = {"f_mhz": found["f_mhz"], "vr_v": found["vr_v"], "vrd_v": found["vrd_v"], "band": band,
              "code": code}
    if slots:
        result["delays"] = pair_edges(name, slots, found)
    log(f"{name}: band {band} M={m} L={l}: {result['f_mhz']:.1f} MHz, VRD {result['vrd_v']:.3f} V "
        f"({time.time() - started:.0f} s)")
    return result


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


def run_all(jobs):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: simulate(*job), jobs))


def search(band, target, lower, upper):
    """Regula falsi on the DAC code between two bracketing results; each trial also drives the line.

    The code is interpolated on the square of the frequency: VR rises with the current, so the
    ring's frequency grows more slowly than its current, and this lands the first trial closer.
    """
    best = None
    for step in range(SEARCH_STEPS):
        share = (target ** 2 - lower["f_mhz"] ** 2) / (upper["f_mhz"] ** 2 - lower["f_mhz"] ** 2)
        code = lower["code"] + share * (upper["code"] - lower["code"])
        code = min(upper["code"] - 1, max(lower["code"] + 1, round(code)))
        trial = simulate(f"b{band}_{target:.0f}_s{step}", band, code, TARGET_SLOTS[target])
        if best is None or abs(trial["f_mhz"] - target) < abs(best["f_mhz"] - target):
            best = trial
        if abs(trial["f_mhz"] - target) <= TOLERANCE * target or upper["code"] - lower["code"] <= 2:
            break
        if trial["f_mhz"] < target:
            lower = trial
        else:
            upper = trial
    if abs(best["f_mhz"] - target) > 2 * TOLERANCE * target:
        raise SimulationError(f"band {band}: {target:.0f} MHz not found, closest {best['f_mhz']:.1f} MHz")
    return best


def differences(values):
    if len(values) < 2 or not all(map(math.isfinite, values)):
        raise SimulationError("fewer than two finite delays to take steps from")
    return [b - a for a, b in zip(values, values[1:])]


def main():
    log(f"ring ends in {len(BANDS)} bands, VDD {VDD} V")
    jobs = [(f"b{b}_c{c}", b, c, None, ENDS_PERIODS) for b in BANDS for c in (0, CODE_FULL)]
    try:
        ends = dict(zip([(j[1], j[2]) for j in jobs], run_all(jobs)))
    except SimulationError as error:
        log(str(error))
        return 1

    # Search each band that reaches each target
    points = {}
    for target in TARGETS_MHZ:
        reach = [b for b in BANDS if ends[(b, 0)]["f_mhz"] < target < ends[(b, CODE_FULL)]["f_mhz"]]
        if not reach:
            log(f"no band reaches {target:.0f} MHz")
            return 1
        log(f"{target:.0f} MHz reached in bands {' '.join(map(str, reach))}")
        try:
            with ThreadPoolExecutor(WORKERS) as pool:
                found = pool.map(lambda b: search(b, target, ends[(b, 0)], ends[(b, CODE_FULL)]), reach)
                points[target] = dict(zip(reach, found))
        except SimulationError as error:
            log(str(error))
            return 1

    # Characterise the line fully where VRD is lowest, which gives its longest steps
    everything = [p for per_band in points.values() for p in per_band.values()]
    slowest = min(everything, key=lambda p: p["vrd_v"])
    band, code = slowest["band"], slowest["code"]
    log(f"full scan at band {band} code {code}, VRD {slowest['vrd_v']:.3f} V")
    try:
        fine, coarse = run_all([(f"b{band}_fine", band, code, FINE_SLOTS),
                                (f"b{band}_coarse", band, code, COARSE_SLOTS)])
    except SimulationError as error:
        log(str(error))
        return 1

    # Take the coarse steps up to the first code whose edge outlasts the reference cycle
    fine_delays = [fine["delays"][(0, f)] for f in range(32)]
    coarse_delays = [coarse["delays"][(c, 0)] for c in range(32)]
    if None in fine_delays or coarse_delays[0] is None:
        log("fine sweep edges came after the code change")
        return 1
    reached = coarse_delays.index(None) if None in coarse_delays else 32
    if reached < 32:
        log(f"coarse codes {reached} to 31 are longer than a reference cycle allows here, left out")
    fine_steps = differences(fine_delays)
    coarse_steps = differences(coarse_delays[:reached])
    ranges = [fine_delays[31] - fine_delays[0]]
    if reached == 32:
        ranges.append(fine["delays"][(31, 31)] - coarse_delays[31])
    if min(fine_steps) <= 0 or min(coarse_steps) <= 0:
        log("line delay is not monotonic in its code")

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
    return 0


if __name__ == "__main__":
    sys.exit(main())
