#!/usr/bin/env python3
# Phase buffer duty bench

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import oscillator  # noqa: E402
from oscillator import T_ENABLE, block_setup, driven_body, say  # noqa: E402

oscillator.BENCH = "buffers"

CODE_FULL = 32 * 31 + 63
F_TARGET = 800.0
BAND_FIRST = 4

# Timing in ns: the header is enabled at T_EN, duty is read after T_SETTLE
T_EN = T_ENABLE
T_SETTLE = 80.0
T_WINDOW = 8.0
T_STEP_PS = 10

# The buffers run from their own supply, VDDB, so their power can be read.
CONTROL = """.save {outs} i(vddb) v(vr)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran {tstep}p {tstop}n {tstart}n {tstep}p
wrdata {table} {outs}
meas tran i_buffers avg i(vddb) from={tstart}n to={tstop}n
meas tran vr_avg avg v(vr) from={tstart}n to={tstop}n
let power_mw = -i_buffers * {vdd} * 1e3
echo "power_mw = $&power_mw"
echo "vr_v = $&vr_avg"
.endc"""


class SimulationError(Exception):
    pass


def code_fields(code):
    """Split a DAC code (current in LSB) into M and L with L kept in 0..63."""
    m = min(31, max(0, (code - 32) // 32))
    return m, code - 32 * m


def deck(setup, band, code):
    """Ring at one band and code with its eight buffers on complementary tap pairs."""
    name = f"buffers_b{band}_c{code}"
    tstart = T_EN + T_SETTLE
    control = CONTROL.format(tstep=T_STEP_PS, tstart=tstart, tstop=tstart + T_WINDOW, table=f"{name}.txt",
                             outs=" ".join(f"v(out{k})" for k in range(8)), vdd=setup.vdd)
    body = driven_body(setup, band, code, load="buffers", buffer_supply="vddb")
    return name, "\n".join(body + [control])


def simulate(setup, band, codes):
    """Run the ring at one band and each code; return the frequency, each duty, VR and buffer power."""
    jobs = [deck(setup, band, code) for code in codes]
    for name, _ in jobs:
        (setup.folder / f"{name}.txt").unlink(missing_ok=True)
    results = []
    for code, (name, _), output in zip(codes, jobs, setup.run_many(jobs)):
        m, l = code_fields(code)
        found = {}
        for line in output.splitlines():
            key, _, value = line.partition(" = ")
            if key in ("power_mw", "vr_v"):
                found[key] = float(value)
        table = setup.folder / f"{name}.txt"
        if len(found) != 2 or not table.exists():
            raise SimulationError(f"band {band} code {code}: simulation failed (see {name}.log)")

        # Read every output's duty at half the supply
        try:
            wave = measure.read_wrdata(table)
            time = wave["time"]
            half = setup.vdd / 2
            measure.check_swing(wave["v(out0)"].min(), wave["v(out0)"].max(), setup.vdd, "OUT0")
            f_mhz = measure.frequency(measure.crossings(time, wave["v(out0)"], half, "rise"), skip=0) / 1e6
            duties = [measure.duty(time, wave[f"v(out{k})"], half) for k in range(8)]
        except (measure.MeasureError, KeyError) as error:
            raise SimulationError(f"band {band} code {code}: {error}") from None
        sample = os.environ.get("SIGNOFF_SEED", "")
        say(f"band {band} M={m} L={l}{f' seed {sample}' if sample else ''}: {f_mhz:.1f} MHz, "
            f"VR {found['vr_v']:.3f} V, duty {100 * min(duties):.2f} to {100 * max(duties):.2f} %")
        results.append(dict(f_mhz=f_mhz, duties=duties, **found))
    return results


def main():
    setup = block_setup("Phase buffer duty bench")

    # Step through the bands until one holds the target between its DAC ends
    band = BAND_FIRST
    tried = set()
    while True:
        tried.add(band)
        try:
            low, high = simulate(setup, band, (0, CODE_FULL))
        except SimulationError as error:
            say(str(error))
            return 1
        if low["f_mhz"] <= F_TARGET <= high["f_mhz"]:
            break
        step = 1 if high["f_mhz"] < F_TARGET else -1
        if band + step not in range(8) or band + step in tried:
            say(f"no band holds {F_TARGET:.0f} MHz")
            return 1
        say(f"band {band} spans {low['f_mhz']:.1f} to {high['f_mhz']:.1f} MHz, trying band {band + step}")
        band += step

    worst = max(abs(100 * d - 50) for run in (low, high) for d in run["duties"])
    print(f"duty_err_pct = {worst:.3f}")
    print(f"band = {band}")
    print(f"f_low_mhz = {low['f_mhz']:.1f}")
    print(f"f_high_mhz = {high['f_mhz']:.1f}")
    print(f"vr_low_v = {low['vr_v']:.3f}")
    print(f"vr_high_v = {high['vr_v']:.3f}")
    print(f"power_low_mw = {low['power_mw']:.3f}")
    print(f"power_high_mw = {high['power_mw']:.3f}")
    setup.report_minutes()
    return 0


if __name__ == "__main__":
    sys.exit(main())
