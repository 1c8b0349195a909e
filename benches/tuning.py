#!/usr/bin/env python3
# Ring tuning bench

import math
import os
import re
import subprocess
import sys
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
# Codes a band: the ends for the rows; the plot target asks for five.
POINTS = int(os.environ.get("BOTLOCK_TUNING_POINTS", "2"))
CODES = tuple(round(CODE_FULL * k / (POINTS - 1)) for k in range(POINTS))
F_TARGET = 800.0
KDAC_STEP = 32

# Timing, in ns: the header is enabled at T_EN, periods are counted after T_SETTLE.
# Start from standby because a ring whose header is on at the operating point can sit latched
# in its common mode; a standby exit is also how the loop starts it.
T_EN = 1.0
T_SETTLE = 80.0
PERIODS = 10
F_GUESS = {0: 380.0, CODE_FULL: 650.0}
STEPS_PER_CYCLE = 50
F_FASTEST = 1400.0

DECK = """Ring tuning, band {band} code {code}
.include {header}
.include {netlist}
.include {root}/spice/dac.spice
.include {root}/spice/ring.spice
.include {stdcells}

* supplies; the header and ring have their own so their current can be read
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}

* static inputs through kit buffers
vhi hisrc 0 {vdd}
xhi hisrc 0 0 vdd vdd hi sky130_fd_sc_hd__buf_2
xlo 0 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2
ven ensrc 0 pwl(0 0 {t_en}n 0 {t_en_end}n {vdd})
xen ensrc 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xref 0 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2

* bias, DAC at M={m} L={l}, header
xbias hi ibn vdd 0 bias
xdac ibn {mbits} {lbits} idac vdd 0 dac
xheader idac en vr vrd vrr vddr 0 header

* ring free-running: SEL low, SELB high, REF held low
xring vr vrr ref lo hi {bbits} p0 p1 p2 p3 p4 p5 p6 p7 rx vddr 0 ring

* wire between blocks
cibn ibn 0 10f
cidac idac 0 10f
cvr vr 0 10f
cvrd vrd 0 10f

* phase buffer estimate on every tap: 20 fF wire and 5 fF gate
cp0 p0 0 25f
cp1 p1 0 25f
cp2 p2 0 25f
cp3 p3 0 25f
cp4 p4 0 25f
cp5 p5 0 25f
cp6 p6 0 25f
cp7 p7 0 25f

.options method=trap klu
.control
set num_threads=1
tran {tstep}p {tstop}n 0 {tstep}p
meas tran vr_avg avg v(vr) from={t_settle}n to={tstop}n
meas tran i_ring avg i(vddr) from={t_settle}n to={tstop}n
let half = vr_avg / 2
meas tran t_first when v(p0)=half rise=1 from={t_settle}n
meas tran t_last when v(p0)=half rise={last} from={t_settle}n
meas tran t_second when v(p0)=half rise=2 from={t_settle}n
if t_second > t_first
  let period_ns = (t_second - t_first) * 1e9
  echo "period_ns = $&period_ns"
end
if t_last > t_first
  let f_mhz = {periods} / (t_last - t_first) / 1e6
  let power_mw = -i_ring * {vdd} * 1e3
  echo "f_mhz = $&f_mhz"
  echo "vr_v = $&vr_avg"
  echo "power_mw = $&power_mw"
end
.endc
.end
"""


def log(text):
    print(f"tuning {CORNER}: {text}", flush=True)


class SimulationError(Exception):
    pass


def code_fields(code):
    """Split a DAC code (current in LSB) into M and L with L kept in 0..63."""
    if not isinstance(code, int) or not 0 <= code <= CODE_FULL:
        raise SimulationError(f"DAC code {code!r} outside 0 to {CODE_FULL}")
    m = min(31, max(0, (code - 32) // 32))
    return m, code - 32 * m


def bits(value, width, hi="hi", lo="lo"):
    return " ".join(hi if (value >> k) & 1 else lo for k in range(width))


def simulate(band, code, period=None):
    m, l = code_fields(code)
    name = f"b{band}_c{code}"
    if period is None:
        period = 1e3 / F_GUESS.get(code, 500.0)
    tstop = T_EN + T_SETTLE + (PERIODS + 1.5) * period
    text = DECK.format(
        band=band, code=code, header=HEADER, netlist=NETLIST, root=ROOT, stdcells=STDCELLS, vdd=VDD,
        t_en=T_EN, t_en_end=T_EN + 0.1, m=m, l=l, mbits=bits(m, 5), lbits=bits(l, 6), bbits=bits(band, 3),
        tstep=round(1e6 / F_FASTEST / STEPS_PER_CYCLE), tstop=round(tstop, 1), t_settle=T_EN + T_SETTLE,
        last=PERIODS + 1, periods=PERIODS)
    deck = os.path.join(RUNDIR, f"tuning_{name}.sp")
    with open(deck, "w") as f:
        f.write(text)
    run = subprocess.run(["ngspice", "-b", deck], cwd=RUNDIR, capture_output=True, text=True)
    with open(os.path.join(RUNDIR, f"tuning_{name}.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    found = dict(re.findall(r"^(f_mhz|vr_v|power_mw|period_ns) = ([-+0-9.eE]+)\s*$", run.stdout, re.M))
    if run.returncode != 0 or "period_ns" not in found:
        raise SimulationError(f"band {band} code {code}: no oscillation measured (see tuning_{name}.log)")

    # Run again for long enough when the ring is slower than the first guess
    if "f_mhz" not in found:
        longer = 1.2 * float(found["period_ns"])
        if longer <= period:
            raise SimulationError(f"band {band} code {code}: periods missing after settling")
        log(f"band {band} M={m} L={l}: period {found['period_ns']} ns, running longer")
        return simulate(band, code, longer)
    result = {k: float(v) for k, v in found.items()}
    log(f"band {band} M={m} L={l}: {result['f_mhz']:.1f} MHz, VR {result['vr_v']:.3f} V")
    return result


def overlap_pct(low, high):
    """Smallest overlap of adjacent bands as a share of the wider band's span."""
    if len(low) != len(high) or len(low) < 2 or not all(0 < l < h < math.inf for l, h in zip(low, high)):
        raise SimulationError("band table is not two or more finite ranges, each low below high")
    worst = None
    for b in range(len(low) - 1):
        span = max(high[b] - low[b], high[b + 1] - low[b + 1])
        share = 100.0 * (high[b] - low[b + 1]) / span
        worst = share if worst is None else min(worst, share)
    return worst


def kdac_band(low, high):
    """Band that reaches the target nearest mid-code, and the code estimated for it."""
    ranges = zip(low, high)
    if len(low) != len(BANDS) or len(high) != len(BANDS) or not all(0 < l < h < math.inf for l, h in ranges):
        raise SimulationError(f"band table is not {len(BANDS)} finite ranges, each low below high")
    best = None
    for b in BANDS:
        if low[b] < F_TARGET < high[b]:
            code = round(CODE_FULL * (F_TARGET - low[b]) / (high[b] - low[b]))
            if best is None or abs(code - CODE_FULL / 2) < abs(best[1] - CODE_FULL / 2):
                best = (b, code)
    return best


def main():
    log(f"{len(BANDS)} bands at {len(CODES)} DAC codes from zero to full, VDD {VDD} V")
    jobs = [(b, c) for b in BANDS for c in CODES]
    try:
        with ThreadPoolExecutor(2) as pool:
            results = dict(zip(jobs, pool.map(lambda job: simulate(*job), jobs)))
    except SimulationError as error:
        log(str(error))
        return 1

    low = [results[(b, 0)]["f_mhz"] for b in BANDS]
    high = [results[(b, CODE_FULL)]["f_mhz"] for b in BANDS]

    # Measure the DAC gain where the loop will sit
    chosen = kdac_band(low, high)
    kdac = None
    if chosen is None:
        log(f"no band reaches {F_TARGET:.0f} MHz inside its code range, kdac_khz not measured")
    else:
        band, code = chosen
        lower = max(0, code - KDAC_STEP // 2)
        upper = min(CODE_FULL, lower + KDAC_STEP)
        log(f"DAC gain in band {band} between codes {lower} and {upper}")
        try:
            with ThreadPoolExecutor(2) as pool:
                below, above = pool.map(lambda c: simulate(band, c), (lower, upper))
        except SimulationError as error:
            log(str(error))
            return 1
        kdac = 1e3 * (above["f_mhz"] - below["f_mhz"]) / (upper - lower)

    print(f"fmin_mhz = {min(low):.1f}")
    print(f"fmax_mhz = {max(high):.1f}")
    print(f"overlap_pct = {overlap_pct(low, high):.1f}")
    print(f"span_ratio = {min(h / l for l, h in zip(low, high)):.3f}")
    for b in BANDS:
        print(f"f_b{b}_lo_mhz = {low[b]:.1f}")
        print(f"f_b{b}_hi_mhz = {high[b]:.1f}")
        for c in CODES[1:-1]:
            print(f"f_b{b}_w{c}_mhz = {results[(b, c)]['f_mhz']:.1f}")
    if kdac is not None:
        print(f"kdac_khz = {kdac:.1f}")
        print(f"kdac_band = {band}")
        print(f"f_kdac_mhz = {below['f_mhz']:.1f}")
        print(f"power_kdac_mw = {below['power_mw']:.3f}")
        print(f"vr_kdac_v = {below['vr_v']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
