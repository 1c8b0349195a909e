#!/usr/bin/env python3
"""Botlock closed-loop bench"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COMBINED = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"

T_REF = 10e-9
FCW = 8
LIMIT = 15e-12
HOLD_CYCLES = 8
BUDGET_MINUTES = 30.0
COARSE_BRACKET = 8
SETTLE = 80

CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_hot": ("ss", 1.71, 125),
    "ff_cold": ("ff", 1.89, -40),
}

TRANSISTOR_VIEWS = {
    "ring": "spice/ring.spice",
    "dac": "spice/dac.spice",
    "edgex": "spice/edgex.spice",
    "dcdl": "spice/dcdl.spice",
    "bbpd": "spice/bbpd.spice",
    "seldly": "spice/seldly.spice",
}

# Behavioural views, for the swap runs only; a signed-off run uses none.
BEHAVIOURAL_VIEWS = {
    "ring": ("spice/behav/ring.spice", ["ring", "ring_stage", "inj_mux", "replica", "band_cap", "tap", "seldly"]),
    "tuning": ("spice/behav/tuning.spice", ["bias", "dac", "header", "dac_unit", "dac_switch", "dac_lsb"]),
    "selpulse": ("spice/behav/selpulse.spice", ["selpulse"]),
    "edgex": ("spice/behav/edgex.spice", ["edgex", "tspc_dff", "edge_sel"]),
    "dcdl": ("spice/behav/dcdl.spice", ["dcdl", "dcdl_coarse", "dcdl_fine"]),
    "bbpd": ("spice/behav/bbpd.spice", ["bbpd", "sa_ff", "sr_latch"]),
    "phbuf": ("spice/behav/phbuf.spice", ["phbuf"]),
}

# Plain trapezoidal integration shows false slow tails in the DAC's steering
# nodes after a code change; a little damping removes them.
OPTIONS = ".options method=trap xmu=0.4 klu"

CODE_PORTS = (["B0", "B1", "B2"] + [f"M{i}" for i in range(5)] + [f"L{i}" for i in range(6)]
              + [f"DC{i}" for i in range(5)] + [f"DF{i}" for i in range(5)])


def say(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def split_code(word):
    """Tuning word 32*M + L as (M, L) with L kept in its upper half where it can."""
    word = int(np.clip(word, 0, 31 * 32 + 63))
    m = min(word // 32, 31)
    l = word - 32 * m
    if l < 32 and m > 0:
        m, l = m - 1, l + 32
    return m, l


def subcircuits(text):
    """Split a netlist into its subcircuits by name, keeping anything outside them."""
    blocks, outside, current, name = {}, [], None, None
    for line in text.splitlines():
        head = line.strip().lower()
        if head.startswith(".subckt"):
            name = line.split()[1].lower()
            current = [line]
        elif head.startswith(".ends") and current is not None:
            current.append(line)
            blocks[name] = "\n".join(current)
            current, name = None, None
        elif current is not None:
            current.append(line)
        else:
            outside.append(line)
    return blocks, "\n".join(outside)


def kit_cells(names):
    """The kit's standard cells that the deck uses, taken from its SPICE file."""
    blocks, _ = subcircuits(STDCELLS.read_text())
    missing = [name for name in names if name.lower() not in blocks]
    if missing:
        raise SystemExit(f"loop: kit cells not found: {missing}")
    return "\n".join(blocks[name.lower()] for name in names)


class Setup:
    """Corner, models, cells and views of one run."""

    def __init__(self, args):
        self.signoff = "SIGNOFF_DIR" in os.environ
        if self.signoff:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            if args.behavioural:
                raise SystemExit("loop: behavioural views are never used in a signed-off run")
        else:
            self.corner = args.corner
            process, self.vdd, temp = CORNERS[args.corner]
            views = "-".join(sorted(name for name in (args.behavioural or "").split(",") if name))
            self.folder = ROOT / "build/loop" / (args.corner + (f"-behav-{views}" if views else ""))
            self.header = (f".lib {COMBINED} {process}\n.temp {temp}\n.param vdd={self.vdd}\n")
            cells = "\n".join(path.read_text() for path in sorted((ROOT / "build/xschem").glob("*.spice")))
        self.folder.mkdir(parents=True, exist_ok=True)
        self.behavioural = [name for name in (args.behavioural or "").split(",") if name]
        unknown = set(self.behavioural) - set(BEHAVIOURAL_VIEWS)
        if unknown:
            raise SystemExit(f"loop: no behavioural view of {sorted(unknown)}")
        replaced = {cell for name in self.behavioural for cell in BEHAVIOURAL_VIEWS[name][1]}
        blocks, _ = subcircuits(cells)
        kept = [text for name, text in blocks.items() if name not in replaced]
        views = [(ROOT / path).read_text() for name, path in TRANSISTOR_VIEWS.items()
                 if not any(name in BEHAVIOURAL_VIEWS[b][1] for b in self.behavioural)]
        views += [(ROOT / BEHAVIOURAL_VIEWS[name][0]).read_text() for name in self.behavioural]
        self.cells = "\n".join(kept + views + [kit_cells(["sky130_fd_sc_hd__clkbuf_4",
                                                          "sky130_fd_sc_hd__buf_2"])])

    def run_many(self, jobs):
        """Run several decks at once, one ngspice thread each."""
        workers = int(os.environ.get("BOTLOCK_JOBS", "2"))
        with ThreadPoolExecutor(max_workers=workers) as pool:
            return list(pool.map(lambda job: self.run(*job), jobs))

    def run(self, name, body, timeout=None):
        """Write a deck, run ngspice in the run folder, return its output."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* {name}\n{self.header}\n.include {name}.cells.spice\n{OPTIONS}\n{body}\n.end\n")
        (self.folder / f"{name}.cells.spice").write_text(self.cells + "\n")
        say(f"running {name} at {self.corner}")
        start = time.time()
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True,
                                text=True, timeout=timeout)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        failed = result.returncode != 0 or "aborted" in result.stdout or "FATAL" in result.stdout
        if failed:
            raise SystemExit(f"loop: ngspice failed on {name}, see {self.folder / (name + '.log')}")
        say(f"{name} took {time.time() - start:.0f} s")
        return result.stdout


def code_sources(codes, vdd, supply="vddi"):
    """Static code levels, each through a kit buffer so the block sees a real driver."""
    lines = []
    for port in CODE_PORTS:
        level = vdd if codes.get(port, 0) else 0
        lines.append(f"v{port.lower()}_src {port.lower()}_src 0 {level}")
        lines.append(f"x{port.lower()}_buf {port.lower()}_src 0 0 {supply} {supply} {port} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def code_map(band, m, l, dc, df):
    values = {}
    for prefix, value, width in (("B", band, 3), ("M", m, 5), ("L", l, 6), ("DC", dc, 5), ("DF", df, 5)):
        for i, bit in enumerate(bits(value, width)):
            values[f"{prefix}{i}"] = bit
    return values


def oscillator_body(setup, band, word, dc=0, df=0, extra=()):
    """Bias, DAC, header and ring with loaded taps, enabled at 1 ns, codes held."""
    vdd = setup.vdd
    m, l = split_code(word)
    codes = code_map(band, m, l, dc, df)
    body = [f"vdd vdd 0 {vdd}", f"vddi vddi 0 {vdd}", f"ven en 0 pwl(0 0 1n 0 1.1n {vdd})",
            "vref ref 0 0", "vsel sel 0 0", f"vselb selb 0 {vdd}",
            "xbias vdd ibn vdd 0 bias",
            "xdac ibn M0 M1 M2 M3 M4 L0 L1 L2 L3 L4 L5 idac vdd 0 dac",
            "xheader idac en vr vrd vrr vdd 0 header",
            "xring vr vrr ref sel selb B0 B1 B2 p0 p1 p2 p3 p4 p5 p6 p7 rx vdd 0 ring"]
    for k in range(8):
        body.append(f"cp{k} p{k} 0 20f")
        body.append(f"xbuf{k} p{k} p{(k + 4) % 8} out{k} vdd 0 phbuf")
        body.append(f"cout{k} out{k} 0 100f")
    for port in CODE_PORTS:
        body.append(f"v{port.lower()} {port} 0 {vdd if codes[port] else 0}")
    return body + list(extra)


def free_running(setup, settings, name):
    """Free-running frequency of the ring and mean VR at each (band, word)."""
    jobs = []
    for index, (band, word) in enumerate(settings):
        # Count periods only after VR has settled: VR's decoupling takes
        # 50 to 80 ns to charge and settle after the enable.
        control = [".control", "set num_threads=1", f"tran 10p {SETTLE + 22}n 0 10p",
                   f"meas tran ta when v(p0)=v(p4) rise=1 from={SETTLE}n",
                   f"meas tran tb when v(p0)=v(p4) rise=9 from={SETTLE}n",
                   f"meas tran vrmean avg v(vr) from={SETTLE}n to={SETTLE + 22}n",
                   "echo \"setting $&ta $&tb $&vrmean\"", ".endc"]
        jobs.append((f"{name}_{index}", "\n".join(oscillator_body(setup, band, word) + control)))
    results = []
    for (job, _), output, setting in zip(jobs, setup.run_many(jobs), settings):
        found = re.search(r"^setting( .*)?$", output, re.M)
        if not found:
            raise SystemExit(f"loop: {job} gave no result")
        fields = (found.group(1) or "").split()
        if len(fields) != 3:
            say(f"{job} {setting}: the ring did not run eight periods")
            results.append((float("nan"), float("nan")))
            continue
        ta, tb, vr = (float(value) for value in fields)
        results.append((8.0 / (tb - ta), vr))
    return results


def find_codes(setup, target):
    """Band and tuning word that put the free-running ring at the target frequency."""
    probe = lambda band, word, name: free_running(setup, [(band, word)], name)[0][0]
    return search_codes(probe, target)


def search_codes(probe, target):
    """Binary band search at mid-code, then a secant search of the word in the band."""
    mid = 16 * 32 + 32
    band, step, visited = 4, 2, {}
    while True:
        frequency = probe(band, mid, f"codes_band{band}")
        if not np.isfinite(frequency):
            raise SystemExit(f"loop: the ring does not oscillate in band {band}")
        say(f"band {band} mid-code: {frequency / 1e6:.1f} MHz")
        visited[band] = frequency
        if step == 0:
            break
        band = band + step if frequency < target else band - step
        step //= 2
    band = min(visited, key=lambda b: abs(visited[b] - target))

    # secant on the word
    points = [(mid, visited[band])]
    word = mid + (256 if visited[band] < target else -256)
    for attempt in range(3):
        points.append((word, probe(band, word, f"codes_word{attempt}")))
        (w0, f0), (w1, f1) = points[-2], points[-1]
        if not np.isfinite(f1) or f1 == f0:
            raise SystemExit(f"loop: band {band} does not tune between words {w0} and {w1}")
        slope = (f1 - f0) / (w1 - w0)
        if slope <= 0:
            raise SystemExit(f"loop: band {band} tunes the wrong way between words {w0} and {w1}")
        word = int(round(w1 + (target - f1) / slope))
        if not 0 <= word <= 31 * 32 + 63:
            raise SystemExit(f"loop: band {band} cannot reach {target / 1e6:.0f} MHz")
        if abs(word - w1) <= 2:
            break
    say(f"band {band}, word {word} ({split_code(word)}), {slope / 1e3:.0f} kHz/LSB")
    return band, word, slope


def dcdl_delays(setup, band, word, settings, name="dcdl_preset"):
    """DCDL delay at each (DC, DF), with VRD from the header at the given tuning code."""
    vdd = setup.vdd
    jobs = []
    for index, (dc, df) in enumerate(settings):
        extra = [f"vpulse pin 0 pulse(0 {vdd} {SETTLE - 2}n 100p 100p 0.6n 10n)",
                 "xin pin 0 0 vddi vddi e1 sky130_fd_sc_hd__buf_2",
                 "xdcdl e1 DC0 DC1 DC2 DC3 DC4 DF0 DF1 DF2 DF3 DF4 vrd e1d vdd 0 dcdl",
                 "xload e2 e1d q qb vdd 0 bbpd", "ve2 e2 0 0",
                 ".control", "set num_threads=1", f"tran 10p {SETTLE + 15}n 0 10p",
                 f"meas tran d when v(e1d)={vdd / 2} rise=1 from={SETTLE + 8.3}n",
                 f"meas tran s when v(e1)={vdd / 2} rise=1 from={SETTLE + 7}n",
                 "echo \"setting $&d $&s\"", ".endc"]
        jobs.append((f"{name}_{index}", "\n".join(oscillator_body(setup, band, word, dc, df, extra))))
    delays = []
    for (job, _), output in zip(jobs, setup.run_many(jobs)):
        found = re.search(r"^setting (\S+) (\S+)$", output, re.M)
        if not found:
            raise SystemExit(f"loop: {job} gave no result")
        delays.append(float(found.group(1)) - float(found.group(2)))
    return delays


def find_dcdl(setup, band, word, period):
    """DCDL code whose delay is closest to the ring period."""
    # Bracket T0 low in the coarse range: the top codes outlast a reference
    # cycle at low VRD.
    ends = [(0, 16), (COARSE_BRACKET, 16)]
    low, high = dcdl_delays(setup, band, word, ends, "dcdl_coarse")
    say(f"DCDL DF 16: {low * 1e12:.0f} ps at DC 0, {high * 1e12:.0f} ps at DC {COARSE_BRACKET}")
    if not low < period < high:
        raise SystemExit(f"loop: the DCDL spans {low * 1e12:.0f}-{high * 1e12:.0f} ps, not T0 {period * 1e12:.0f} ps")
    dc = int(np.clip(round((period - low) / (high - low) * COARSE_BRACKET), 0, 31))
    fine = [(dc, 0), (dc, 16), (dc, 31)]
    delays = dcdl_delays(setup, band, word, fine, "dcdl_fine")
    slope = (delays[2] - delays[0]) / 31
    if slope <= 0:
        raise SystemExit(f"loop: the DCDL fine step at DC {dc} is not positive")
    df = int(np.clip(round(16 + (period - delays[1]) / slope), 0, 31))
    say(f"DCDL preset DC {dc} DF {df} for T0 {period * 1e12:.1f} ps ({slope * 1e12:.2f} ps/LSB)")
    return dc, df


COSIM_INPUTS = ["ref", "rst_n", "q", "fast", "slow"]
COSIM_OUTPUTS = (["step", "k0", "k1", "k2"] + [f"b{i}" for i in range(3)] + [f"m{i}" for i in range(5)]
                 + [f"l{i}" for i in range(6)] + [f"dc{i}" for i in range(5)] + [f"df{i}" for i in range(5)]
                 + ["en"])


def loop_deck(setup, cycles):
    """The whole loop: analog top, logic in d_cosim, kit cells between them."""
    vdd = setup.vdd
    vvp = ROOT / "build/cosim/loop_cosim.vvp"
    if not vvp.exists():
        raise SystemExit(f"loop: {vvp} is missing; run make rtl")
    stop = cycles * T_REF
    body = [f"vdd vdd 0 {vdd}", f"vddi vddi 0 {vdd}",
            f"vrefsrc refsrc 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)",
            "xrefbuf refsrc 0 0 vddi vddi ref sky130_fd_sc_hd__clkbuf_4", "cref ref 0 10f",
            f"vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})",
            "xrstbuf rst_src 0 0 vddi vddi rst_n sky130_fd_sc_hd__buf_2"]

    # logic inputs through kit buffers, then bridges
    for name in ["q", "fast", "slow"]:
        body.append(f"x{name}buf {name}_a 0 0 vddi vddi {name}_b sky130_fd_sc_hd__buf_2")
    body.append(f"ain [ref rst_n q_b fast_b slow_b] [dref drst dq dfast dslow] tologic")
    body.append(f".model tologic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)")
    outputs = " ".join(f"d_{name}" for name in COSIM_OUTPUTS)
    body.append(f"alogic [dref drst dq dfast dslow] [{outputs}] ctrl")
    # Copy the logic beside the deck: ngspice lowercases a .model's strings,
    # which breaks an absolute path with capitals in it.
    shutil.copy(vvp, setup.folder / "loop_cosim.vvp")
    body.append(".model ctrl d_cosim simulation=\"ivlng\" delay=300p sim_args=[\"loop_cosim.vvp\"]")
    analog = " ".join(f"{name}_l" for name in COSIM_OUTPUTS)
    body.append(f"aout [{outputs}] [{analog}] fromlogic")
    body.append(f".model fromlogic dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)")

    # logic outputs through kit buffers
    for name in COSIM_OUTPUTS:
        body.append(f"x{name}drv {name}_l 0 0 vddi vddi {name}_a sky130_fd_sc_hd__buf_2")
    ports = ["ref", "en_a", "step_a", "k0_a", "k1_a", "k2_a"]
    ports += [f"b{i}_a" for i in range(3)] + [f"m{i}_a" for i in range(5)] + [f"l{i}_a" for i in range(6)]
    ports += [f"dc{i}_a" for i in range(5)] + [f"df{i}_a" for i in range(5)]
    ports += ["q_a", "fast_a", "slow_a"] + [f"out{k}" for k in range(8)] + ["vdd", "0"]
    body.append("xtop " + " ".join(ports) + " botlock")
    body.append(".include top.spice")
    (setup.folder / "top.spice").write_text((ROOT / "spice/botlock.spice").read_text())

    # Keep only the vectors written out: the whole deck's vectors took 2.2 GB.
    waves = ("v(xtop.p0) v(xtop.p4) v(ref) v(out0) i(vdd) v(step_a) v(q_a) v(fast_a) v(slow_a) v(xtop.sel) "
             "v(xtop.seld) v(xtop.e1) v(xtop.e2) v(xtop.e1d)")
    codes = " ".join(f"v({name}_a)" for name in COSIM_OUTPUTS if name != "ref")
    control = [f".save {waves} {codes}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"tran 10p {stop:.4g} 0 10p", f"wrdata loop.txt {waves}", f"wrdata codes.txt {codes}", ".endc"]
    return "\n".join(body + control)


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


def run_loop(setup, band, word, dcdl, offset, cycles):
    """Run the whole loop from preset codes; return its per-cycle T1 - T0 and power."""
    m, l = split_code(word + offset)
    dc, df = dcdl
    (setup.folder / "preload.txt").write_text(f"{band:x}\n{m:x}\n{l:x}\n{dc:x}\n{df:x}\n{FCW:x}\n")
    say(f"preload band {band} M {m} L {l} DC {dc} DF {df} ({offset:+d} LSB from the free-running code)")

    # time a short run first
    # The estimate is reported, never used to cut the run short: the run's
    # length is set by its count of reference cycles.
    start = time.time()
    setup.run("loop_short", loop_deck(setup, 2))
    seconds = (time.time() - start) / 2
    estimate = seconds * cycles / 60
    say(f"{seconds:.0f} s a reference cycle; the whole run needs about {estimate:.0f} minutes")
    if estimate > BUDGET_MINUTES:
        say(f"the whole run needs more than {BUDGET_MINUTES:.0f} minutes; the two-run fallback is not built")

    setup.run("loop", loop_deck(setup, cycles))
    return analyse(setup) + (estimate,)


def analyse(setup):
    """Per-cycle T1 - T0, edge counts and power of a finished loop run."""
    wave = measure.read_wrdata(setup.folder / "loop.txt")
    codes = read_codes(setup.folder / "logic_codes.txt")
    steps = np.array([row[0] for row in codes])
    toggles = np.nonzero(np.diff(steps) != 0)[0]
    if toggles.size == 0:
        raise SystemExit("loop: the logic never entered TRACK")
    track_start = codes[toggles[0] + 1][-1]
    t = wave["time"]
    ring = measure.crossings(t, wave["v(xtop.p0)"] - wave["v(xtop.p4)"], 0.0, "rise")
    ref = measure.crossings(t, wave["v(ref)"], setup.vdd / 2, "rise")
    ref = ref[ref > track_start]
    table = measure.injection_periods(ring, ref, FCW)
    counts = measure.edges_per_cycle(ring, np.concatenate([[ref[0] - T_REF], ref]))[-len(table):]
    last = ref[-1]
    power = measure.mean_power(t, -wave["i(vdd)"], setup.vdd, last - HOLD_CYCLES * T_REF, last)
    return table, counts, power, codes, track_start


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to run behavioural")
    parser.add_argument("--cycles", type=int, default=32)
    parser.add_argument("--offset", type=int, default=-2, help="tuning-code error at the start, in LSB")
    parser.add_argument("--codes", help="band,word to skip the free-running search (swap runs only)")
    args = parser.parse_args()
    setup = Setup(args)

    # find the codes near lock
    if args.codes:
        if setup.signoff:
            raise SystemExit("loop: a signed-off run finds its own codes")
        band, word = (int(value) for value in args.codes.split(","))
        slope = float("nan")
    else:
        band, word, slope = find_codes(setup, FCW / T_REF)
        say(f"K_DAC-VCO {slope / 1e3:.0f} kHz/LSB")
    dcdl = find_dcdl(setup, band, word, T_REF / FCW)

    # close the loop from a tuning-code error
    table, counts, power, codes, track_start, estimate = run_loop(setup, band, word, dcdl, args.offset,
                                                                   args.cycles)
    say(f"TRACK from {track_start * 1e9:.1f} ns")
    errors = table[:, 1]
    for (ref, error, t0, delay), count in zip(table, counts):
        say(f"cycle at {ref * 1e9:6.1f} ns: T1-T0 {error * 1e12:+7.2f} ps, T0 {t0 * 1e12:.2f} ps, "
            f"injected {delay * 1e12:.0f} ps after REF, {count} edges")
    lock = measure.lock_cycle(errors, LIMIT, HOLD_CYCLES)
    held = counts[-HOLD_CYCLES:]
    # Lock also needs the injected edge held at a fixed delay from REF
    injected = table[-HOLD_CYCLES:, 3]
    steady = float(np.ptp(injected)) <= LIMIT
    locked = lock is not None and bool(np.all(held == FCW)) and steady
    print(f"locked = {1 if locked else 0}")
    print(f"t1t0_ps = {measure.worst_abs(errors[-HOLD_CYCLES:]) * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    if np.isfinite(slope):
        print(f"kdac_khz = {slope / 1e3:.1f}")
    if locked:
        print(f"lock_cycles = {lock + 1}")
    print(f"injection_ps = {np.mean(injected) * 1e12:.1f}")
    print(f"injection_spread_ps = {np.ptp(injected) * 1e12:.2f}")
    print(f"minutes_estimate = {estimate:.1f}")
    np.savetxt(setup.folder / "t1t0.txt", table, header="ref_s t1_minus_t0_s t0_s injection_s")


if __name__ == "__main__":
    main()
