"""Ring slice extraction factor"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
RUN = ROOT / "build/layout/factor"
EXTRACTED = ROOT / "build/layout/ring_slice.spice"

VDD = 1.71
TEMPS = (-40, 125)
SUPPLIES = (1.43, 1.48)
BANDS = (7, 0)
STEP = 10e-12
STOP = 60e-9
SETTLE = 20e-9
NODES = [f"{name}{k}" for k in range(4) for name in ("y", "yb")]

MODELS = ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_high.spice",
          "continuous/parameters_cap_high.spice", "continuous/models_global.spice",
          "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
          "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/ss.spice",
          "corners/ss/specialized_cells.spice", "rescap/res_high__cap_high.spice",
          "rescap/res_high__cap_high__lin.spice"]


def say(message):
    print(f"factor: {message}", file=sys.stderr, flush=True)


def header(temp):
    """Corner header for ss with high R and C, as the sign-off tool writes it."""
    lines = [f".param {name}={value}" for name, value in
             (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
              ("process_mc_factor", 1), ("mismatch_factor", 1))]
    lines += [f".include {COMBINED / path}" for path in MODELS]
    return "\n".join(lines + [f".temp {temp}"])


def schematic_cells():
    """The schematic ring_slice over its leaf netlists, and the ring's wire estimate on its ring nodes."""
    ring = (ROOT / "spice/ring.spice").read_text()
    slice_text = re.search(r"^\.subckt ring_slice .*?^\.ends ring_slice", ring, re.M | re.S).group(0)
    leaves = [(ROOT / f"build/xschem/{cell}.spice").read_text()
              for cell in ("inj_mux", "ring_stage", "band_cap", "tap")]
    wires = {node.lower(): value for node, value in
             re.findall(r"^cw\d+\s+(Y\d|YB\d)\s+VSS\s+(\S+)", ring, re.M)}
    if sorted(wires) != sorted(NODES):
        raise SystemExit(f"factor: ring nodes without a wire estimate in spice/ring.spice: {sorted(wires)}")
    return "\n".join(leaves + [slice_text]), wires


def with_substrate_port(text):
    """The extracted slice with VSS last on its subcircuit line.

    Magic names the substrate net VSS inside the cell but leaves it off the port
    list, so the slice's ground would be a local node.
    """
    found = re.search(r"^\.subckt ring_slice ([^\n]*(?:\n\+[^\n]*)*)", text, re.M)
    if not found:
        raise SystemExit(f"factor: {EXTRACTED} has no ring_slice subcircuit")
    ports = found.group(1).replace("\n+", " ").split()
    if "VSS" not in ports:
        if not re.search(r"\bVSS\b", text[found.end():]):
            raise SystemExit(f"factor: {EXTRACTED} has no VSS net")
        ports.append("VSS")
    return text[:found.start()] + ".subckt ring_slice " + " ".join(ports) + text[found.end():]


def deck(name, cells, wires, temp, vr, band):
    bits = " ".join("vdd" if band >> k & 1 else "0" for k in range(3))
    stages = []

    # Hold every mux on the ring path in both views, as stages 1 to 3 of the ring do
    for k in range(4):
        a, ab = (f"y{k - 1}", f"yb{k - 1}") if k else ("yb3", "y3")
        stages.append(f"xs{k} {a} {ab} 0 0 0 vdd y{k} yb{k} p{k} p{k + 4} {bits} vr vrt vdd 0 ring_slice")

    # Start from a state stage 0 disagrees with, so the ring never sits at its balance point
    start = " ".join(f"v({node})={vr if node in ('y0', 'yb1', 'y2', 'yb3') else 0}" for node in NODES)
    body = [f"* {name}", header(temp), f".include {cells}",
            f"vvr vr 0 {vr}", f"vvrt vrt 0 {vr}", f"vvdd vdd 0 {VDD}", *stages]
    body += [f"cw{node} {node} 0 {value}" for node, value in wires.items()]
    body += [f".ic {start}", ".options method=trap", ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", f"tran {STEP} {STOP} 0 {STEP}",
             f"wrdata {name}.dat " + " ".join(f"v({node})" for node in NODES), ".endc", ".end"]
    return "\n".join(body) + "\n"


def frequency(name, vr):
    """Ring frequency from the settled part of the run; a node that stops swinging fails the case."""
    data = np.loadtxt(RUN / f"{name}.dat", skiprows=1)
    settled = data[data[:, 0] > SETTLE]
    time = settled[:, 0]
    rates = []
    for column, node in enumerate(NODES, start=1):
        wave = settled[:, column]
        swing = wave.max() - wave.min()
        if swing < vr / 2:
            raise SystemExit(f"factor: {name}: {node} swings {swing:.2f} V, under half of VR, the ring latched")
        above = wave > vr / 2
        rising = np.nonzero(~above[:-1] & above[1:])[0]
        if len(rising) < 3:
            raise SystemExit(f"factor: {name}: {node} has {len(rising)} rising edges after settling")
        edges = time[rising] + (vr / 2 - wave[rising]) / (wave[rising + 1] - wave[rising]) * \
            (time[rising + 1] - time[rising])
        rates.append((len(edges) - 1) / (edges[-1] - edges[0]))
    if max(rates) / min(rates) - 1 > 1e-3:
        raise SystemExit(f"factor: {name}: ring nodes disagree on frequency, {min(rates):.4g} to {max(rates):.4g} Hz")
    return float(np.mean(rates))


def simulate(job):
    name, text, vr = job
    (RUN / f"{name}.sp").write_text(text)
    say(f"running {name}")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=RUN, capture_output=True, text=True)
    (RUN / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (RUN / f"{name}.dat").exists():
        raise SystemExit(f"factor: ngspice failed on {name}, see {RUN / (name + '.log')}")
    rate = frequency(name, vr)
    say(f"{name}: {rate / 1e6:.1f} MHz")
    return rate


def main():
    if not EXTRACTED.exists():
        raise SystemExit(f"factor: {EXTRACTED} is missing, run layout/ring.tcl in Magic first")
    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    # Write the two cell sets, the extracted slice with no wire estimate and the schematic one with it
    schematic, wires = schematic_cells()
    (RUN / "schematic.cells.spice").write_text(schematic + "\n")
    (RUN / "extracted.cells.spice").write_text(with_substrate_port(EXTRACTED.read_text()))
    views = {"ext": ("extracted.cells.spice", {}), "sch": ("schematic.cells.spice", wires)}

    cases = [(temp, vr, band) for temp in TEMPS for vr in SUPPLIES for band in BANDS]
    jobs = []
    for temp, vr, band in cases:
        for view, (cells, estimate) in views.items():
            name = f"{view}_t{temp}_vr{vr}_b{band}"
            jobs.append((name, deck(name, cells, estimate, temp, vr, band), vr))

    # Run one ngspice at a time
    rates = {job[0]: simulate(job) for job in jobs}

    print(f"{'temp':>5} {'VR':>5} {'band':>4} {'f_ext MHz':>10} {'f_sch MHz':>10} {'factor':>7}")
    for temp, vr, band in cases:
        ext = rates[f"ext_t{temp}_vr{vr}_b{band}"]
        sch = rates[f"sch_t{temp}_vr{vr}_b{band}"]
        print(f"{temp:>5} {vr:>5.2f} {band:>4} {ext / 1e6:>10.1f} {sch / 1e6:>10.1f} {ext / sch:>7.3f}")


if __name__ == "__main__":
    main()
