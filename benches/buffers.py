#!/usr/bin/env python3
# Phase buffer duty bench

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.getcwd()
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
RUNDIR = os.environ["SIGNOFF_DIR"]
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
SEED = os.environ.get("SIGNOFF_SEED", "")
VDD = float(os.environ["SIGNOFF_VDD"])
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELLS = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

CODE_FULL = 32 * 31 + 63
F_TARGET = 800.0
BAND_FIRST = 4

# Timing in ns: the header is enabled at T_EN, duty is read after T_SETTLE
T_EN = 1.0
T_SETTLE = 80.0
T_WINDOW = 8.0
T_STEP_PS = 10

DECK = """Phase buffers on the free-running ring, band {band} code {code}
.include {header}
.include {netlist}
.include {root}/spice/dac.spice
.include {root}/spice/ring.spice
.include {stdcells}

* supplies; the buffers have their own so their power can be read
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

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
xheader idac en vr vrd vrr vdd 0 header

* ring free-running: SEL low, SELB high, REF held low
xring vr vrr ref lo hi {bbits} p0 p1 p2 p3 p4 p5 p6 p7 rx vdd 0 ring

* wire between blocks
cibn ibn 0 10f
cidac idac 0 10f
cvr vr 0 10f
cvrd vrd 0 10f

* eight buffers on complementary tap pairs, 20 fF of wire on each tap
{buffers}

.options method=trap klu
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
.endc
.end
"""


def log(text):
    sample = f" seed {SEED}" if SEED else ""
    print(f"buffers {CORNER}{sample}: {text}", flush=True)


class SimulationError(Exception):
    pass


def code_fields(code):
    """Split a DAC code (current in LSB) into M and L with L kept in 0..63."""
    m = min(31, max(0, (code - 32) // 32))
    return m, code - 32 * m


def bits(value, width):
    return " ".join("hi" if (value >> k) & 1 else "lo" for k in range(width))


def buffer_lines():
    lines = []
    for k in range(8):
        lines.append(f"cw{k} p{k} 0 20f")
    for k in range(8):
        lines.append(f"xphbuf{k} p{k} p{(k + 4) % 8} out{k} vddb 0 phbuf")
        lines.append(f"cspine{k} out{k} 0 100f")
    return "\n".join(lines)


def simulate(band, code):
    """Run the ring at one band and code; return the frequency, each duty, VR and buffer power."""
    m, l = code_fields(code)
    name = f"b{band}_c{code}"
    table = os.path.join(RUNDIR, f"buffers_{name}.txt")
    tstart = T_EN + T_SETTLE
    text = DECK.format(
        band=band, code=code, header=HEADER, netlist=NETLIST, root=ROOT, stdcells=STDCELLS, vdd=VDD,
        t_en=T_EN, t_en_end=T_EN + 0.1, m=m, l=l, mbits=bits(m, 5), lbits=bits(l, 6), bbits=bits(band, 3),
        buffers=buffer_lines(), tstep=T_STEP_PS, tstart=tstart, tstop=tstart + T_WINDOW, table=table,
        outs=" ".join(f"v(out{k})" for k in range(8)))
    deck = os.path.join(RUNDIR, f"buffers_{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    if os.path.exists(table):
        os.remove(table)
    run = subprocess.run(["ngspice", "-b", deck], cwd=RUNDIR, capture_output=True, text=True)
    with open(os.path.join(RUNDIR, f"buffers_{name}.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    found = {}
    for line in run.stdout.splitlines():
        key, _, value = line.partition(" = ")
        if key in ("power_mw", "vr_v"):
            found[key] = float(value)
    if run.returncode != 0 or len(found) != 2 or not os.path.exists(table):
        raise SimulationError(f"band {band} code {code}: simulation failed (see buffers_{name}.log)")

    # Read every output's duty at half the supply
    try:
        wave = measure.read_wrdata(table)
        time = wave["time"]
        f_mhz = measure.frequency(measure.crossings(time, wave["v(out0)"], VDD / 2, "rise"), skip=0) / 1e6
        duties = [measure.duty(time, wave[f"v(out{k})"], VDD / 2) for k in range(8)]
    except (measure.MeasureError, KeyError) as error:
        raise SimulationError(f"band {band} code {code}: {error}") from None
    log(f"band {band} M={m} L={l}: {f_mhz:.1f} MHz, VR {found['vr_v']:.3f} V, "
        f"duty {100 * min(duties):.2f} to {100 * max(duties):.2f} %")
    return dict(f_mhz=f_mhz, duties=duties, **found)


def main():
    # Step through the bands until one holds the target between its DAC ends
    band = BAND_FIRST
    tried = set()
    while True:
        tried.add(band)
        try:
            low = simulate(band, 0)
            high = simulate(band, CODE_FULL)
        except SimulationError as error:
            log(str(error))
            return 1
        if low["f_mhz"] <= F_TARGET <= high["f_mhz"]:
            break
        step = 1 if high["f_mhz"] < F_TARGET else -1
        if band + step not in range(8) or band + step in tried:
            log(f"no band holds {F_TARGET:.0f} MHz")
            return 1
        log(f"band {band} spans {low['f_mhz']:.1f} to {high['f_mhz']:.1f} MHz, trying band {band + step}")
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
