#!/usr/bin/env python3
# Ring tuning bench

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import oscillator  # noqa: E402
from oscillator import T_ENABLE, block_setup, driven_body, say, temperature_end  # noqa: E402

oscillator.BENCH = "tuning"

BANDS = range(8)
CODE_FULL = 32 * 31 + 63
# Codes a band: the ends for the rows; the plot target asks for five.
POINTS = int(os.environ.get("BOTLOCK_TUNING_POINTS", "2"))
CODES = tuple(round(CODE_FULL * k / (POINTS - 1)) for k in range(POINTS))
# The fastest end, all that the rows judged at the ends of the temperature range read (range_high, ring_fmax)
FASTEST = (7, CODE_FULL)

# Timing, in ns: the header is enabled at T_EN, periods are counted after T_SETTLE.
# Start from standby because a ring whose header is on at the operating point can sit latched
# in its common mode; a standby exit is also how the loop starts it.
T_EN = T_ENABLE
T_SETTLE = 80.0
PERIODS = 10
F_GUESS = {0: 380.0, CODE_FULL: 650.0}
STEPS_PER_CYCLE = 50
F_FASTEST = 1400.0

# The header and ring run from their own supply, VDDR, so their current can be read.
CONTROL = """.save v(vr) v(p0) i(vddr)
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
.endc"""


class SimulationError(Exception):
    pass


def code_fields(code):
    """Split a DAC code (current in LSB) into M and L with L kept in 0..63."""
    if not isinstance(code, int) or not 0 <= code <= CODE_FULL:
        raise SimulationError(f"DAC code {code!r} outside 0 to {CODE_FULL}")
    m = min(31, max(0, (code - 32) // 32))
    return m, code - 32 * m


def deck(setup, band, code, period):
    """Free-running ring at one band and code, run for PERIODS periods of the given length after settling."""
    code_fields(code)
    tstop = T_EN + T_SETTLE + (PERIODS + 1.5) * period
    control = CONTROL.format(
        tstep=round(1e6 / F_FASTEST / STEPS_PER_CYCLE), tstop=round(tstop, 1), t_settle=T_EN + T_SETTLE,
        last=PERIODS + 1, periods=PERIODS, vdd=setup.vdd)
    swings = "\n".join(oscillator.swing_measures(("p0",), T_EN + T_SETTLE, round(tstop, 1)))
    control = control.replace(".endc", swings + "\n.endc")
    return f"tuning_b{band}_c{code}", "\n".join(driven_body(setup, band, code, ring_supply="vddr") + [control])


def simulate(setup, points):
    """Frequency, VR and ring power at each (band, code), each run again for longer if the ring was slower."""
    periods = {point: 1e3 / F_GUESS.get(point[1], 500.0) for point in points}
    results = {}
    pending = list(points)
    while pending:
        outputs = setup.run_many([deck(setup, band, code, periods[(band, code)]) for band, code in pending])
        slower = []
        for (band, code), output in zip(pending, outputs):
            m, l = code_fields(code)
            found = dict(re.findall(r"^(f_mhz|vr_v|power_mw|period_ns) = ([-+0-9.eE]+)\s*$", output, re.M))
            if "period_ns" not in found:
                raise SimulationError(f"band {band} code {code}: no oscillation measured "
                                      f"(see tuning_b{band}_c{code}.log)")

            # Run again for long enough when the ring is slower than the first guess
            if "f_mhz" not in found:
                longer = 1.2 * float(found["period_ns"])
                if longer <= periods[(band, code)]:
                    raise SimulationError(f"band {band} code {code}: periods missing after settling")
                say(f"band {band} M={m} L={l}: period {found['period_ns']} ns, running longer")
                periods[(band, code)] = longer
                slower.append((band, code))
                continue
            result = {k: float(v) for k, v in found.items()}
            try:
                oscillator.check_swings(output, ("p0",), result["vr_v"], f"band {band} code {code}")
            except measure.MeasureError as error:
                raise SimulationError(str(error)) from None
            say(f"band {band} M={m} L={l}: {result['f_mhz']:.1f} MHz, VR {result['vr_v']:.3f} V")
            results[(band, code)] = result
        pending = slower
    return results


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


def main():
    setup = block_setup("Ring tuning bench")
    if temperature_end(setup):
        say(f"band {FASTEST[0]} at full code alone, {os.environ['SIGNOFF_TEMP']} C, VDD {setup.vdd} V")
        try:
            fastest = simulate(setup, [FASTEST])[FASTEST]
        except SimulationError as error:
            say(str(error))
            return 1
        print(f"fmax_mhz = {fastest['f_mhz']:.1f}")
        print(f"f_b{FASTEST[0]}_hi_mhz = {fastest['f_mhz']:.1f}")
        setup.report_minutes()
        return 0
    say(f"{len(BANDS)} bands at {len(CODES)} DAC codes from zero to full, VDD {setup.vdd} V")
    try:
        results = simulate(setup, [(b, c) for b in BANDS for c in CODES])
    except SimulationError as error:
        say(str(error))
        return 1

    low = [results[(b, 0)]["f_mhz"] for b in BANDS]
    high = [results[(b, CODE_FULL)]["f_mhz"] for b in BANDS]

    print(f"fmin_mhz = {min(low):.1f}")
    print(f"fmax_mhz = {max(high):.1f}")
    print(f"overlap_pct = {overlap_pct(low, high):.1f}")
    print(f"span_ratio = {min(h / l for l, h in zip(low, high)):.3f}")
    for b in BANDS:
        print(f"f_b{b}_lo_mhz = {low[b]:.1f}")
        print(f"f_b{b}_hi_mhz = {high[b]:.1f}")
        for c in CODES[1:-1]:
            print(f"f_b{b}_w{c}_mhz = {results[(b, c)]['f_mhz']:.1f}")
    setup.report_minutes()
    return 0


if __name__ == "__main__":
    sys.exit(main())
