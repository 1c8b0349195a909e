"""Botlock model bench"""

import heapq
import itertools
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import inject  # noqa: E402
import mdll  # noqa: E402
import measure  # noqa: E402
import oscillator  # noqa: E402
from oscillator import ROOT, SETTLE, bits, check_swings, say, search_codes, split_code, swing_measures  # noqa: E402

T_REF = mdll.T_REF
FCW = mdll.FCW
TARGET = FCW / T_REF
FULL = 31 * 32 + 63

# Free-running decks: eight periods counted within 30 ns after VR has settled, which
# holds them down to 330 MHz
COUNT_WINDOW = 30e-9
SLOPE_SPAN = 32

# DCDL pair on VRD: one coarse code, fine codes at both ends, pulses after SETTLE
DCDL_COARSE = 4
DCDL_PULSES = (3e-9, 9e-9)

# ISF: small charge kicks into stage 0's output node, one every KICK_SPACING
# periods plus 1/KICKS of a period, so the kicks sweep the whole cycle once.
KICKS = 32
KICK_SPACING = 6
KICK_CHARGE = 3e-15
KICK_WIDTH = 20e-12
KICK_NODE = "xring.y0"
ISF_STEP = "4p"
ISF_HARMONICS = 6
NOISE_PHASES = 16

# Injected deck: settled at the free-running word, then a word step; both windows settled
STEP_WORDS = -8
FIRST_END = 200e-9
STEP_AT = 205e-9
STEP_END = 360e-9
WINDOW_CYCLES = 2
SAVE_FROM = 120e-9

# BBPD: sense amplifier's first stage held at mid-rail while it integrates
BBPD_NODES = ("xsa.fp", "xsa.fn")

# KLU breaks .noise
NOISE_OPTIONS = ".options method=trap"

# Jitter estimate grid and the FTL dither run
NOISE_GRID = np.geomspace(1e3, 1e9, 241)
DITHER_CYCLES = 20000
SUPPLY_CYCLES = 1 << 16
SEED = 1


class Slots:
    """ngspice runs shared by the bench's threads, at most BOTLOCK_JOBS at once, lowest priority first."""

    def __init__(self, setup):
        self.setup = setup
        self.free = int(os.environ.get("BOTLOCK_JOBS", "2"))
        self.condition = threading.Condition()
        self.waiting = []
        self.count = itertools.count()

    def run(self, name, body, noise=False, priority=1, cells=None):
        ticket = (priority, next(self.count))
        with self.condition:
            heapq.heappush(self.waiting, ticket)
            self.condition.wait_for(lambda: self.free > 0 and self.waiting[0] == ticket)
            heapq.heappop(self.waiting)
            self.free -= 1
            self.condition.notify_all()
        try:
            return run_plain(self.setup, name, body, cells) if noise else self.setup.run(name, body)
        finally:
            with self.condition:
                self.free += 1
                self.condition.notify_all()


def run_plain(setup, name, body, cells=None):
    """Run a deck without KLU, which breaks .noise; cells replaces the set-up's own where given."""
    folder = setup.folder
    (folder / f"{name}.sp").write_text(f"* {name}\n{setup.header}\n.include {name}.cells.spice\n"
                                       f"{NOISE_OPTIONS}\n{body}\n.end\n")
    (folder / f"{name}.cells.spice").write_text((setup.cells if cells is None else cells) + "\n")
    say(f"running {name} at {setup.corner}")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "aborted" in result.stdout or "FATAL" in result.stdout:
        raise SystemExit(f"model: ngspice failed on {name}, see {folder / (name + '.log')}")
    return result.stdout


# Decks

def levels(value, width):
    return " ".join("hi" if bit else "lo" for bit in bits(value, width))


def ring_body(setup, band, word):
    """Bias, DAC, header and ring, taps loaded by 25 fF, static inputs through kit buffers.

    The ring's supply passes a 0 V source (vring) so its own current can be read.
    """
    vdd = setup.vdd
    m, l = split_code(word)
    return [f"vdd vdd 0 {vdd}",
            f"vhi hisrc 0 {vdd}",
            "xhi hisrc 0 0 vdd vdd hi sky130_fd_sc_hd__buf_2",
            "xlo 0 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2",
            f"ven ensrc 0 pwl(0 0 1n 0 1.1n {vdd})",
            "xen ensrc 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
            "xref 0 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
            "xbias hi ibn vdd 0 bias",
            f"xdac ibn {levels(m, 5)} {levels(l, 6)} lo idac vdd 0 dac",
            "xheader idac en vr vrd vrr vrt vdd 0 header",
            "vring vr vrx 0",
            f"xring vrx vrr vrt ref lo hi {levels(band, 3)} p0 p1 p2 p3 p4 p5 p6 p7 rx seld vdd 0 ring",
            "cibn ibn 0 10f", "cidac idac 0 10f", "cvr vr 0 10f", "cvrd vrd 0 10f", "cvrr vrr 0 10f",
            "cvrt vrt 0 10f"]\
        + [f"cp{k} p{k} 0 25f" for k in range(8)]


def dcdl_pair(vdd):
    """Two DCDLs on VRD at fine codes 0 and 31, each fired once and loaded by a BBPD."""
    lines, measures = ["ve2 e2 0 0"], []
    for name, fine, start in (("a", 0, DCDL_PULSES[0]), ("b", 31, DCDL_PULSES[1])):
        at = SETTLE + start * 1e9
        lines += [f"vp{name} p{name}src 0 pulse(0 {vdd} {at:.3f}n 100p 100p 0.6n 1u)",
                  f"xin{name} p{name}src 0 0 vdd vdd e1{name} sky130_fd_sc_hd__buf_2",
                  f"xdcdl{name} e1{name} {levels(DCDL_COARSE, 5)} {levels(fine, 5)} vrd e1d{name} vdd 0 dcdl",
                  f"xload{name} e2 e1d{name} q{name} qb{name} vdd 0 bbpd"]
        measures += [f"meas tran s{name} when v(e1{name})={vdd / 2} rise=1 from={at:.3f}n",
                     f"meas tran d{name} when v(e1d{name})={vdd / 2} rise=1 from={at:.3f}n",
                     f"meas tran lo{name} when v(e1d{name})={0.3 * vdd} rise=1 from={at:.3f}n",
                     f"meas tran hi{name} when v(e1d{name})={0.7 * vdd} rise=1 from={at:.3f}n"]
    measures.append("echo \"dcdl $&sa $&da $&loa $&hia $&sb $&db $&lob $&hib\"")
    return lines, measures


def free_running_deck(setup, band, word, with_dcdl=False):
    """Frequency, mean VR and ring current; with the DCDL pair, its fine step and edge."""
    start, stop = SETTLE, SETTLE + COUNT_WINDOW * 1e9
    body = ring_body(setup, band, word)
    measures = []
    if with_dcdl:
        lines, measures = dcdl_pair(setup.vdd)
        body += lines
    control = [".save v(p0) v(p4) v(vr) i(vring) v(e1a) v(e1da) v(e1b) v(e1db)" if with_dcdl
               else ".save v(p0) v(p4) v(vr) i(vring)",
               ".control", "set num_threads=1", f"tran 10p {stop}n 0 10p",
               f"meas tran ta when v(p0)=v(p4) rise=1 from={start}n",
               f"meas tran tb when v(p0)=v(p4) rise=9 from={start}n",
               f"meas tran vrmean avg v(vr) from={start}n to={stop}n",
               f"meas tran iring avg i(vring) from={start}n to={stop}n",
               "echo \"ring $&ta $&tb $&vrmean $&iring\"",
               *swing_measures(("p0", "p4"), start, stop)] + measures + [".endc"]
    return "\n".join(body + control)


def parse_fields(output, tag, count, job):
    """The numbers of one echoed result line; a missing or short line fails."""
    found = re.search(rf"^{tag}( .*)?$", output, re.M)
    if not found:
        raise SystemExit(f"model: {job} printed no {tag} line")
    fields = (found.group(1) or "").split()
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise SystemExit(f"model: {job} gave an unreadable {tag} line: {found.group(0)!r}") from None
    if len(values) != count:
        raise SystemExit(f"model: {job} gave {len(values)} of {count} {tag} values; a measure failed")
    return values


class Point:
    """Free-running ring at one setting."""

    def __init__(self, band, word, frequency, vr, current, dcdl=None):
        self.band, self.word, self.frequency, self.vr, self.current, self.dcdl = band, word, frequency, vr, current, dcdl


def free_running(slots, band, word, with_dcdl=False, priority=2):
    job = f"free_b{band}_w{word}" + ("_dcdl" if with_dcdl else "")
    output = slots.run(job, free_running_deck(slots.setup, band, word, with_dcdl), priority=priority)
    ta, tb, vr, current = parse_fields(output, "ring", 4, job)
    if not tb > ta:
        raise SystemExit(f"model: {job}: the ring did not run eight periods")
    try:
        check_swings(output, ("p0", "p4"), vr, job)
    except measure.MeasureError as error:
        raise SystemExit(f"model: {error}") from None
    point = Point(band, word, 8.0 / (tb - ta), vr, current)
    if with_dcdl:
        sa, da, loa, hia, sb, db, lob, hib = parse_fields(output, "dcdl", 8, job)
        step = ((db - sb) - (da - sa)) / 31
        if step <= 0:
            raise SystemExit(f"model: {job}: the DCDL's fine code does not lengthen its delay")
        point.dcdl = {"step": step, "delay": da - sa, "edge": (hia - loa + hib - lob) / 2}
    say(f"band {band} word {word}: {point.frequency / 1e6:.2f} MHz, VR {point.vr * 1e3:.1f} mV, "
        f"ring {point.current * 1e6:.0f} uA" + (f", DCDL step {point.dcdl['step'] * 1e12:.2f} ps" if with_dcdl else ""))
    return point


def slope(low, high):
    """Free-running K_DAC-VCO between two points of a band, Hz per LSB."""
    value = (high.frequency - low.frequency) / (high.word - low.word)
    if value <= 0:
        raise SystemExit(f"model: band {low.band} does not tune up between words {low.word} and {high.word}")
    return value


# Impulse sensitivity

def kick_times(start, period):
    """Kick centres: one every KICK_SPACING periods plus 1/KICKS of a period."""
    return np.array([start + k * (KICK_SPACING + 1 / KICKS) * period for k in range(KICKS)])


def isf_deck(setup, band, word, period):
    first = (SETTLE + 6) * 1e-9
    kicks = kick_times(first, period)
    stop = kicks[-1] + (KICK_SPACING + 2) * period
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for centre in kicks:
        points += [f"{(centre - KICK_WIDTH / 2) * 1e9:.5f}n 0", f"{centre * 1e9:.5f}n {peak:.6g}",
                   f"{(centre + KICK_WIDTH / 2) * 1e9:.5f}n 0"]
    body = ring_body(setup, band, word) + [f"ikick 0 {KICK_NODE} pwl(" + " ".join(points) + ")"]
    waves = "v(p0) v(p4) v(xring.xs0.m) v(xring.xs0.mb) v(xring.y0) v(xring.yb0) v(vrx)"
    control = [f".save {waves}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"tran {ISF_STEP} {stop * 1e9:.4f}n {SETTLE - 2}n {ISF_STEP}", f"wrdata isf_waves.txt {waves}",
               ".endc"]
    return "\n".join(body + control), kicks


def kick_response(edges, kicks):
    """Phase (cycles after a rising edge) and edge delay of each kick, from the edge train."""
    phases, shifts = [], []
    for centre in kicks:
        last = np.searchsorted(edges, centre) - 1
        if last < 3 or last + 7 > edges.size - 1:
            raise measure.MeasureError(f"too few ring edges around the kick at {centre * 1e9:.3f} ns")
        before = np.mean(np.diff(edges[last - 3:last + 1]))
        after = np.mean(np.diff(edges[last + 4:last + 7]))
        if abs(after / before - 1) > 0.02:
            raise measure.MeasureError(f"the period moved {after / before - 1:+.3%} across a kick")
        period = (before + after) / 2
        phases.append((centre - edges[last]) / before)
        shifts.append(edges[last + 4] - edges[last] - 4 * period)
    return np.array(phases), np.array(shifts)


def bias_points(wave, edges, count):
    """Stage 0's node voltages at evenly spaced phases of the first whole cycle."""
    t = wave["time"]
    start, stop = edges[0], edges[1]
    phases = np.arange(count) / count
    times = start + phases * (stop - start)
    names = ("v(xring.xs0.m)", "v(xring.xs0.mb)", "v(xring.y0)", "v(xring.yb0)", "v(vrx)")
    return phases, np.column_stack([np.interp(times, t, wave[name]) for name in names])


# Device noise

def noise_frequencies():
    return "dec 10 1k 10g"


def read_noise(path):
    """Noise spectrum written by wrdata: frequency and output density."""
    table = measure.read_wrdata(path)
    names = [name for name in table if name != "frequency"]
    if "frequency" not in table or len(names) != 1:
        raise measure.MeasureError(f"{path}: expected frequency and one spectrum")
    return table["frequency"], table[names[0]]


def ring_noise(slots, points):
    """Short-circuit noise current into stage 0's output at each bias point, A^2/Hz.

    Only the stage's own devices are in the deck. The mux, tap and band-cap
    switches on the node, and the REF path, are left out of the estimate.
    """
    body, control = [], [".control", "set num_threads=1"]
    for index, (a, ab, y, yb, vr) in enumerate(points):
        body += [f"va{index} a{index} 0 dc {a:.6f} ac 1", f"vab{index} ab{index} 0 dc {ab:.6f}",
                 f"vy{index} y{index} 0 dc {y:.6f}", f"vyb{index} yb{index} 0 dc {yb:.6f}",
                 f"vvr{index} vr{index} 0 dc {vr:.6f}",
                 f"xst{index} a{index} ab{index} y{index} yb{index} vr{index} 0 ring_stage",
                 f"bn{index} n{index} 0 v=i(vy{index})"]
        control += [f"noise v(n{index}) va{index} {noise_frequencies()}", f"setplot noise{2 * index + 1}",
                    "set wr_singlescale", "set wr_vecnames", f"wrdata ring_noise_{index}.txt onoise_spectrum"]
    slots.run("ring_noise", "\n".join(body + control + [".endc"]), noise=True)
    spectra = []
    for index in range(len(points)):
        frequency, density = read_noise(slots.setup.folder / f"ring_noise_{index}.txt")
        spectra.append(density ** 2)
    return frequency, np.array(spectra)


FILTER_RESISTOR = re.compile(r"^(x\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__res_xhigh_po\S*) (.*)$", re.I | re.M)


def filter_line(cells):
    """The kit resistor line of the DAC's bias filter, split into name, nodes, model and parameters."""
    blocks, _ = oscillator.subcircuits(cells)
    if "bias_filter" not in blocks:
        raise SystemExit("model: the cells hold no bias_filter")
    found = FILTER_RESISTOR.findall(blocks["bias_filter"])
    if len(found) != 1:
        raise SystemExit(f"model: bias_filter holds {len(found)} kit high-sheet resistors, not one")
    return found[0]


def noisy_filter(cells, ohms):
    """The cells with the bias filter's kit resistor replaced by a plain resistor of the same value.

    The kit's high-sheet poly body is a voltage-dependent resistor, which
    ngspice treats as noiseless, so the noise deck gives the filter a plain
    resistor and with it 4kT/R.
    """
    name, first, second, body, model, parameters = filter_line(cells)
    blocks, _ = oscillator.subcircuits(cells)
    text = blocks["bias_filter"]
    line = f"{name} {first} {second} {body} {model} {parameters}"
    changed = text.replace(line, f"R{name[1:]} {first} {second} {ohms:.6g}")
    return cells.replace(text, changed)


def filter_ohms(slots):
    """Resistance of the bias filter's kit resistor at the corner, from an operating point."""
    _, _, _, _, model, parameters = filter_line(slots.setup.cells)
    body = ["va a 0 0.1", f"xr a 0 0 {model} {parameters}", ".control", "set num_threads=1", "op",
            "let ohms = -0.1 / i(va)", "echo \"filter_ohms = $&ohms\"", ".endc"]
    output = slots.run("filter_ohms", "\n".join(body), noise=True)
    found = re.search(r"^filter_ohms = ([-+0-9.eE]+)\s*$", output, re.M)
    if not found or not float(found.group(1)) > 0:
        raise SystemExit("model: the bias filter's resistance was not measured")
    return float(found.group(1))


def supply_noise(slots, word, vr):
    """Noise current of bias, DAC and header into VR held at its running level, A^2/Hz.

    Injection is on, so the DAC's bias filter is in circuit.
    """
    vdd = slots.setup.vdd
    m, l = split_code(word)
    ohms = filter_ohms(slots)
    body = [f"vdd vdd 0 {vdd}", f"vhi hi 0 {vdd}", "vlo lo 0 0", f"ven en 0 {vdd}",
            "xbias hi ibn vdd 0 bias",
            f"xdac ibn {levels(m, 5)} {levels(l, 6)} hi idac vdd 0 dac",
            "xheader idac en vr vrd vrr vrt vdd 0 header",
            f"vvr vr 0 dc {vr:.6f} ac 1", "cvrd vrd 0 10f", "cvrr vrr 0 10f", "cvrt vrt 0 10f", "cibn ibn 0 10f",
            "cidac idac 0 10f", "bn n 0 v=i(vvr)"]
    control = [".control", "set num_threads=1", f"noise v(n) vvr {noise_frequencies()}", "setplot noise1", "set wr_singlescale", "set wr_vecnames",
               "wrdata supply_noise.txt onoise_spectrum", ".endc"]
    slots.run("supply_noise", "\n".join(body + control), noise=True, cells=noisy_filter(slots.setup.cells, ohms))
    say(f"bias filter {ohms / 1e3:.0f} kohm in the noise deck")
    frequency, density = read_noise(slots.setup.folder / "supply_noise.txt")
    return frequency, density ** 2


def bbpd_noise(slots, edge_time):
    """Input-referred timing noise of the BBPD's sense amplifier at its trip point, seconds rms.

    The first stage is held at mid-rail while CK is high, D is swept to the
    level at which both branches carry equal current, and the input-referred
    noise at that level is integrated up to 1/(2 t) for an input edge of t
    (10 to 90 %), then divided by that edge's slope.
    """
    vdd = slots.setup.vdd
    fp, fn = BBPD_NODES
    body = [f"vdd vdd 0 {vdd}", f"vck ck 0 dc {vdd}", "vd d 0 dc 0 ac 1",
            f"vfp {fp} 0 dc {vdd / 2}", f"vfn {fn} 0 dc {vdd / 2}",
            "xsa d ck s r sb rb vdd 0 sa_ff", "xlatch s r sb rb q qb vdd 0 sr_latch",
            "cs s 0 2f", "cr r 0 2f", "cq q 0 10f", "cqb qb 0 10f", "bn n 0 v=i(vfp)-i(vfn)"]
    control = [".control", "set num_threads=1", f"dc vd 0 {vdd} 1m",
               "meas dc trip when v(n)=0 cross=1", "echo \"bbpd_trip $&trip\"", ".endc"]
    output = slots.run("bbpd_trip", "\n".join(body + control), noise=True)
    (trip,) = parse_fields(output, "bbpd_trip", 1, "bbpd_trip")
    body[2] = f"vd d 0 dc {trip:.6f} ac 1"
    control = [".control", "set num_threads=1", f"noise v(n) vd {noise_frequencies()}", "setplot noise1",
               "set wr_singlescale", "set wr_vecnames", "wrdata bbpd_noise.txt inoise_spectrum", ".endc"]
    slots.run("bbpd_noise", "\n".join(body + control), noise=True)
    frequency, density = read_noise(slots.setup.folder / "bbpd_noise.txt")
    bandwidth = 1 / (2 * edge_time)
    inside = frequency <= bandwidth
    if inside.sum() < 2:
        raise SystemExit("model: the BBPD noise spectrum does not reach its bandwidth")
    sigma_v = math.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside]))
    edge_slope = 0.8 * vdd / edge_time
    say(f"BBPD trip at D = {trip * 1e3:.0f} mV, {sigma_v * 1e6:.0f} uV rms to {bandwidth / 1e9:.2f} GHz")
    return sigma_v / edge_slope


# Injected ring and its word step

def injected_deck(setup, band, word, other, name="injected"):
    stop = STEP_END + 3e-9
    edges = [n * T_REF for n in range(int(stop / T_REF) + 1)]
    body = inject.inject_body(setup, band, word, FCW, edges, stop)
    vdd = setup.vdd
    before, after = code_levels(word), code_levels(other)
    for port, level in before.items():
        if after[port] == level:
            continue
        low, high = (vdd if level else 0), (vdd if after[port] else 0)
        inject.replace_line(body, f"v{port.lower()} ",
                            f"v{port.lower()} {port} 0 pwl(0 {low} {STEP_AT * 1e9:.3f}n {low} "
                            f"{STEP_AT * 1e9 + 0.05:.3f}n {high})")
    waves = "v(p0) v(p4) v(ref) v(vr)"
    control = [f".save {waves}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"tran 10p {stop * 1e9:.4f}n {SAVE_FROM * 1e9:.4f}n 10p", f"wrdata {name}_waves.txt {waves}",
               ".endc"]
    return "\n".join(body + control)


def code_levels(word):
    m, l = split_code(word)
    values = {f"M{i}": bit for i, bit in enumerate(bits(m, 5))}
    values.update({f"L{i}": bit for i, bit in enumerate(bits(l, 6))})
    return values


def injected_cycles(wave, vdd):
    """Per-cycle table of the injected ring: REF edge, T1 - T0, injection delay, and the ring edges."""
    t = wave["time"]
    ring = measure.crossings(t, wave["v(p0)"] - wave["v(p4)"], 0.0, "rise")
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    table = measure.injection_periods(ring, ref, FCW)
    counts = measure.edges_per_cycle(ring, ref)
    if np.any(counts != FCW):
        raise measure.MeasureError(f"the injected ring holds {sorted(set(counts.tolist()))} edges a cycle, not {FCW}")
    return table, ring, ref


def window(wave, vdd, table, ring, ref, end):
    """T1 - T0, F_REF component and mean VR over the WINDOW_CYCLES cycles that end at `end`."""
    rises = ref[(ref >= end - WINDOW_CYCLES * T_REF - 1e-9) & (ref < end + 1e-9)]
    if rises.size != WINDOW_CYCLES + 1:
        raise measure.MeasureError(f"{rises.size} REF edges in the window ending {end * 1e9:.0f} ns")
    closing = np.isin(table[:, 0], rises[1:])
    t1t0 = float(np.mean(table[closing, 1]))
    first = ring[ring > rises[0]][0]
    last = ring[ring > rises[-1]][0]
    edges = ring[(ring >= first) & (ring < last)]
    component = measure.reference_component(edges, T_REF, FCW)
    vr = measure.window_mean(wave["time"], wave["v(vr)"], rises[0], rises[-1])
    return t1t0, component, vr


def fit_lag(times, errors, final):
    """Time constant of an exponential approach to `final`, by least squares over a grid."""
    start = errors[0] - final
    if abs(start) < 1e-13:
        raise measure.MeasureError("the word step did not move T1 - T0")
    best, taus = None, np.geomspace(2e-9, 300e-9, 400)
    for tau in taus:
        model = final + start * np.exp(-(times - times[0]) / tau)
        cost = float(np.sum((errors - model) ** 2))
        if best is None or cost < best[0]:
            best = (cost, tau)
    if best[1] in (taus[0], taus[-1]):
        raise measure.MeasureError("VR's lag lies outside the fitted range")
    return best[1]


def injected_step(slots, band, word, attempt=0):
    """Injected gain per LSB, lock word, pattern at T1 = T0, VR's lag and T1 - T0 per volt of VR.

    Where T1 = T0 lies beyond the two words, the deck runs once more from
    the word that the first deck's gain points to.
    """
    other = word + STEP_WORDS
    name = "injected" if attempt == 0 else f"injected_{attempt}"
    slots.run(name, injected_deck(slots.setup, band, word, other, name), priority=1)
    vdd = slots.setup.vdd
    wave = measure.read_wrdata(slots.setup.folder / f"{name}_waves.txt")
    table, ring, ref = injected_cycles(wave, vdd)
    first = window(wave, vdd, table, ring, ref, FIRST_END)
    second = window(wave, vdd, table, ring, ref, STEP_END)
    gain = (second[0] - first[0]) / (other - word)
    if gain <= 0:
        raise SystemExit(f"model: T1 - T0 of the injected ring does not rise with the word ({gain * 1e12:+.2f} ps/LSB)")
    share = -first[0] / (second[0] - first[0])
    if not -1 <= share <= 2:
        guess = int(round(word - first[0] / gain)) - STEP_WORDS // 2
        say(f"injected: T1 = T0 lies near word {word - first[0] / gain:.1f}, beyond words {word} and {other}")
        if attempt > 0 or not -STEP_WORDS <= guess <= FULL:
            raise SystemExit(f"model: T1 = T0 lies too far beyond words {word} and {other}")
        return injected_step(slots, band, guess, attempt + 1)
    pattern = first[1] + share * (second[1] - first[1])
    after = table[table[:, 0] > STEP_AT + T_REF]
    tau = fit_lag(after[:, 0], after[:, 1], second[0])
    vr_gain = (second[0] - first[0]) / (second[2] - first[2])
    say(f"injected: T1-T0 {first[0] * 1e12:+.1f} ps at word {word}, {second[0] * 1e12:+.1f} ps at {other}; "
        f"pattern {abs(first[1]) * 1e12:.2f} and {abs(second[1]) * 1e12:.2f} ps; lag {tau * 1e9:.1f} ns")
    np.savetxt(slots.setup.folder / f"{name}_t1t0.txt", table, header="ref_s t1_minus_t0_s t0_s injection_s")
    return {"gain": gain, "lock_word": word + share * (other - word), "pattern": pattern, "tau": tau,
            "vr_gain": vr_gain, "vr": first[2] + share * (second[2] - first[2]), "start": first[0]}


# Figures

def worst_ratio(ratios):
    """The ratio furthest from 1 on a log scale."""
    values = [value for value in ratios if math.isfinite(value) and value > 0]
    if not values or len(values) != len(ratios):
        raise SystemExit(f"model: a K ratio is missing or not positive: {ratios}")
    return max(values, key=lambda value: abs(math.log(value)))


def run(setup):
    """Measure the blocks at the corner and print the model's figures."""
    oscillator.BENCH = "model"
    if not setup.signoff:
        setup.folder = ROOT / "build" / "model" / setup.corner
        setup.folder.mkdir(parents=True, exist_ok=True)
        (setup.folder / ".spiceinit").write_text("set skywaterpdk\n")
    if setup.behavioural:
        raise SystemExit("model: the model bench measures transistors only")
    began = time.time()
    slots = Slots(setup)
    say(f"corner {setup.corner}, run folder {setup.folder}")

    # search the 800 MHz code beside the bands' low ends
    # Every deck waits in its own thread; the slots take the search first
    # and the long decks of the lock code before the bands' low ends.
    with ThreadPoolExecutor(max_workers=32) as pool:
        lows = {(band, word): pool.submit(free_running, slots, band, word, False, 3)
                for band in range(8) for word in (0, SLOPE_SPAN)}
        band, word, _ = search_codes(lambda b, w, _name: free_running(slots, b, w, False, 0).frequency, TARGET)

        # Start the injected word step first. The kicks need the period
        # within 0.1 %, so that they sweep the whole cycle, and wait for it.
        step_job = pool.submit(injected_step, slots, band, word)
        lock_dcdl = pool.submit(free_running, slots, band, word, True, 0)
        period = 1 / lock_dcdl.result().frequency
        isf_job = pool.submit(lambda: slots.run("isf", isf_deck(setup, band, word, period)[0], priority=1))
        lock_low = pool.submit(free_running, slots, band, word - SLOPE_SPAN // 2)
        lock_high = pool.submit(free_running, slots, band, word + SLOPE_SPAN // 2)
        zero_dcdl = pool.submit(free_running, slots, band, 0, True)
        full_low = pool.submit(free_running, slots, band, FULL - SLOPE_SPAN)
        full_dcdl = pool.submit(free_running, slots, band, FULL, True)
        lows = {key: job.result() for key, job in lows.items()}
        lock_low, lock_high, lock_dcdl = lock_low.result(), lock_high.result(), lock_dcdl.result()
        zero_dcdl, full_low, full_dcdl = zero_dcdl.result(), full_low.result(), full_dcdl.result()
        isf_job.result()
        step = step_job.result()
    points = {"lows": lows, "lock_low": lock_low, "lock_high": lock_high, "lock": lock_dcdl, "zero": zero_dcdl,
              "full_low": full_low, "full": full_dcdl}
    loop = evaluate(slots, band, word, period, points, step)
    print(f"minutes = {(time.time() - began) / 60:.1f}")
    return {"loop": loop, "band": band, "word": word, "lock_word": step["lock_word"]}


def evaluate(slots, band, word, period, points, step):
    """Noise decks at the measured bias points, then the model's figures."""
    setup = slots.setup
    lows, lock_low, lock_high = points["lows"], points["lock_low"], points["lock_high"]
    lock_dcdl, zero_dcdl, full_low, full_dcdl = points["lock"], points["zero"], points["full_low"], points["full"]

    # tuning gains and their match
    k_lock = slope(lock_low, lock_high)
    k_zero = slope(lows[(band, 0)], lows[(band, SLOPE_SPAN)])
    k_full = slope(full_low, full_dcdl)
    ratios = {"lock": mdll.k_ratio(k_lock, lock_dcdl.dcdl["step"], lock_dcdl.frequency),
              "zero": mdll.k_ratio(k_zero, zero_dcdl.dcdl["step"], zero_dcdl.frequency),
              "full": mdll.k_ratio(k_full, full_dcdl.dcdl["step"], full_dcdl.frequency)}

    # ISF from the kicks, noise bias points from the first cycle
    _, kicks = isf_deck(setup, band, word, period)
    wave = measure.read_wrdata(setup.folder / "isf_waves.txt")
    edges = measure.crossings(wave["time"], wave["v(p0)"] - wave["v(p4)"], 0.0, "rise")
    phases, shifts = kick_response(edges, kicks)
    coefficients = mdll.isf_from_kicks(phases, shifts, KICK_CHARGE, ISF_HARMONICS)
    noise_phases, points = bias_points(wave, edges[edges > SETTLE * 1e-9], NOISE_PHASES)
    f_ring = 1 / np.mean(np.diff(edges[edges < kicks[0]][-4:]))
    np.savetxt(setup.folder / "isf.txt", np.column_stack([phases, shifts / KICK_CHARGE]), header="phase_cycles h_s_per_c")

    # device noise at the cycle's bias points
    frequency, ring_psd = ring_noise(slots, points)
    supply_frequency, supply_psd = supply_noise(slots, word, lock_dcdl.vr)
    sigma_bbpd = bbpd_noise(slots, lock_dcdl.dcdl["edge"] / 0.4 * 0.8)

    # ring and supply timing noise through the injection
    h = mdll.isf(coefficients, noise_phases)
    low = np.array([np.interp(NOISE_GRID, frequency, psd) for psd in ring_psd])
    carrier = np.array([np.interp(f_ring, frequency, psd) for psd in ring_psd])
    ring_free = mdll.ring_timing_psd(NOISE_GRID, h, low, carrier)
    shaping = mdll.injection_shaping(NOISE_GRID)

    # BBPD sees its own noise and the ring's jitter over the K periods before T1
    white = NOISE_GRID > 20e6
    diffusion = float(np.median(ring_free[white] * (2 * np.pi * NOISE_GRID[white]) ** 2 / 2))
    sigma = math.sqrt(sigma_bbpd ** 2 + diffusion * (FCW - 1) / TARGET)
    loop = mdll.Loop(k_injected=step["gain"], tau_vr=step["tau"], k_dcdl=lock_dcdl.dcdl["step"], sigma_bbpd=sigma)
    linear = mdll.replace(loop, sigma_bbpd=mdll.effective_sigma(loop))

    # bias, DAC and header noise moves T1 - T0 as the word does, through VR's lag and the FTL
    amps_per_lsb = (lock_high.current - lock_low.current) / (lock_high.word - lock_low.word)
    if amps_per_lsb <= 0:
        raise SystemExit("model: the ring's current does not rise with the word")
    sources = {"ring": ring_free * shaping, "reference": mdll.reference_timing_psd(NOISE_GRID)}

    # FTL dither with BBPD noise, in time, and with the tuning current's noise added
    # The supply term is what the noise adds to the dither's power in the same run
    # of the FTL, so its suppression is the FTL's own and not a linearised one.
    dither, settled_errors = mdll.dither_edges(loop, DITHER_CYCLES, SEED)
    dither_f, dither_psd = mdll.edge_psd(dither)
    word_noise = mdll.noise_sequence(supply_frequency, supply_psd / amps_per_lsb ** 2, SUPPLY_CYCLES, SEED)
    noisy, _ = mdll.simulate(loop, SUPPLY_CYCLES, mdll.settled_state(loop, seed=SEED), seed=SEED + 2,
                             word_noise=word_noise)
    noisy_f, noisy_psd = mdll.edge_psd(mdll.cycle_edges(noisy))
    quiet_f, quiet_psd = mdll.edge_psd(mdll.cycle_edges(
        mdll.simulate(loop, SUPPLY_CYCLES, mdll.settled_state(loop, seed=SEED), seed=SEED + 2)[0]))
    supply_psd_edges = np.maximum(noisy_psd - quiet_psd, 0.0)
    sources["supply"] = log_average(noisy_f, np.maximum(supply_psd_edges, 1e-40), NOISE_GRID)
    sources["ftl"] = log_average(dither_f, dither_psd, NOISE_GRID)
    jitter = {name: mdll.integrated_jitter(NOISE_GRID, psd) for name, psd in sources.items()}
    jitter["supply"] = mdll.jitter_in_band(noisy_f, supply_psd_edges)
    jitter["ftl"] = mdll.jitter_in_band(dither_f, dither_psd)
    total = math.sqrt(sum(value ** 2 for value in jitter.values()))
    held = step["gain"] * mdll.lagged(word_noise, loop.vr_pole)
    supply_without_ftl = mdll.cycle_jitter(held)
    write_phase_noise(setup.folder / "phase_noise.txt", sources)

    # spur: residual at the T1 - T0 row's limit, pattern at T1 = T0, both LSB terms
    residual = max(mdll.LOCK_LIMIT, float(np.max(np.abs(settled_errors))))
    spur, terms = mdll.spur(residual, step["pattern"], k_lock, lock_dcdl.dcdl["step"])

    # relock after standby with held codes
    relock, relock_errors = mdll.relock_cycles(loop, step["vr_gain"], step["vr"])

    # FTL bandwidth at each band's low end, the worst code of a band
    bandwidths = {}
    sigmas = {}
    for each in range(8):
        k_band = slope(lows[(each, 0)], lows[(each, SLOPE_SPAN)])
        k_injected = mdll.scaled_injected_gain(step["gain"], k_lock, f_ring, k_band, lows[(each, 0)].frequency)
        there = mdll.replace(loop, k_injected=k_injected)
        sigmas[each] = mdll.effective_sigma(there)
        bandwidths[each] = mdll.ftl_bandwidth(mdll.replace(there, sigma_bbpd=sigmas[each]))
    bandwidths["lock"] = mdll.ftl_bandwidth(linear)

    # print the figures
    print(f"band = {band}")
    print(f"word = {word}")
    print(f"lock_word = {step['lock_word']:.2f}")
    print(f"f_ring_mhz = {f_ring / 1e6:.2f}")
    print(f"kdac_khz = {k_lock / 1e3:.1f}")
    print(f"kdac_zero_khz = {k_zero / 1e3:.1f}")
    print(f"kdac_full_khz = {k_full / 1e3:.1f}")
    for name, point in (("lock", lock_dcdl), ("zero", zero_dcdl), ("full", full_dcdl)):
        print(f"kdcdl_{name}_ps = {point.dcdl['step'] * 1e12:.3f}")
        print(f"f_{name}_mhz = {point.frequency / 1e6:.2f}")
        print(f"k_ratio_{name} = {ratios[name]:.3f}")
    print(f"k_ratio = {worst_ratio(list(ratios.values())):.3f}")
    print(f"kinjected_ps = {step['gain'] * 1e12:.2f}")
    print(f"tau_vr_ns = {step['tau'] * 1e9:.1f}")
    print(f"vr_gain_ps_per_mv = {step['vr_gain'] * 1e12 / 1e3:.2f}")
    print(f"pattern_fref_ps = {abs(step['pattern']) * 1e12:.3f}")
    print(f"isf_rms_ps_per_fc = {math.sqrt(np.mean(h ** 2)) * 1e12 * 1e-15:.4f}")
    print(f"sigma_bbpd_ps = {sigma_bbpd * 1e12:.3f}")
    print(f"sigma_decision_ps = {sigma * 1e12:.3f}")
    print(f"sigma_linearised_ps = {linear.sigma_bbpd * 1e12:.3f}")
    print(f"jitter_supply_without_ftl_ps = {supply_without_ftl * 1e12:.3f}")
    for name, value in jitter.items():
        print(f"jitter_{name}_ps = {value * 1e12:.3f}")
    print(f"jitter_ps = {total * 1e12:.3f}")
    print(f"residual_ps = {residual * 1e12:.2f}")
    for name, value in terms.items():
        print(f"spur_{name}_dbc = {value:.1f}")
    print(f"spur_dbc = {spur:.1f}")
    print(f"relock_cycles = {relock if relock is not None else len(relock_errors) + 1}")
    for name, value in bandwidths.items():
        label = name if name == "lock" else f"b{name}"
        print(f"ftl_bw_{label}_mhz = {value / 1e6:.2f}")
        if name != "lock":
            print(f"sigma_linearised_b{name}_ps = {sigmas[name] * 1e12:.3f}")
    print(f"ftl_bw_mhz = {max(bandwidths.values()) / 1e6:.2f}")
    np.savetxt(setup.folder / "relock.txt", relock_errors, header="t1_minus_t0_s per reference cycle after standby")
    return loop


def log_average(frequencies, psd, grid):
    """A periodogram averaged over bins a grid step wide in log frequency, for the plot."""
    ratio = math.sqrt(grid[1] / grid[0])
    values = []
    for centre in grid:
        inside = (frequencies >= centre / ratio) & (frequencies < centre * ratio)
        values.append(np.mean(psd[inside]) if inside.any() else np.interp(centre, frequencies, psd))
    return np.maximum(np.array(values), 1e-60)


def write_phase_noise(path, sources):
    """Single-sideband phase noise of each source at the output, dBc/Hz."""
    omega = 2 * math.pi * TARGET
    names = list(sources)
    columns = [NOISE_GRID] + [10 * np.log10(omega ** 2 * sources[name] / 2) for name in names]
    np.savetxt(path, np.column_stack(columns), header="frequency_hz " + " ".join(f"{n}_dbc_hz" for n in names))


def main(setup):
    try:
        return run(setup)
    except (measure.MeasureError, mdll.ModelError) as error:
        raise SystemExit(f"model: {error}")
