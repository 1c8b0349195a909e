#!/usr/bin/env python3
"""Botlock oscillator set-up shared by the benches"""

import argparse
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COMBINED = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"

SETTLE = 80

CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_hot": ("ss", 1.71, 125),
    "ff_cold": ("ff", 1.89, -40),
}

# Resistors and capacitors of each corner, as sign-off sets them
PASSIVES = {"tt": ("nom", "nom"), "ss_hot": ("high", "high"), "ff_cold": ("low", "low")}

# Crossings of the specification's ranges that the block benches run once outside sign-off:
# process, supply, temperature, resistors and capacitors
CROSSINGS = {
    "ss_cold": ("ss", 1.71, -40, "high", "high"),
    "ff_hot_low_vdd": ("ff", 1.71, 125, "low", "low"),
    "ss_cold_low_rc": ("ss", 1.71, -40, "low", "low"),
    "ss_hot_low_rc": ("ss", 1.71, 125, "low", "low"),
    "ff_cold_high_rc": ("ff", 1.89, -40, "high", "high"),
    "ff_hot_high_rc": ("ff", 1.89, 125, "high", "high"),
}

TRANSISTOR_VIEWS = {
    "ring": "spice/ring.spice",
    "dac": "spice/dac.spice",
    "edgex": "spice/edgex.spice",
    "dcdl": "spice/dcdl.spice",
    "bbpd": "spice/bbpd.spice",
}

# Kit cells inside the extractor's slot flop, strobe and capture
EDGEX_KIT = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__xor2_1",
             "sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__a21o_1"]

# Behavioural views, for the swap runs only; a signed-off run uses none.
BEHAVIOURAL_VIEWS = {
    "ring": ("spice/behav/ring.spice", ["ring", "ring_stage", "inj_mux", "replica", "band_cap", "tap"]),
    "tuning": ("spice/behav/tuning.spice", ["bias", "dac", "header", "dac_unit", "dac_switch", "dac_lsb"]),
    "selpulse": ("spice/behav/selpulse.spice", ["selpulse"]),
    "edgex": ("spice/behav/edgex.spice", ["edgex", "tspc_dff", "tspc_dff_lvt", "edge_sel"]),
    "dcdl": ("spice/behav/dcdl.spice", ["dcdl", "dcdl_coarse", "dcdl_fine"]),
    "bbpd": ("spice/behav/bbpd.spice", ["bbpd", "sa_ff", "sr_latch"]),
    "phbuf": ("spice/behav/phbuf.spice", ["phbuf"]),
}

# Plain trapezoidal integration shows false slow tails in the DAC's steering
# nodes after a code change; a little damping removes them.
OPTIONS = ".options method=trap xmu=0.4 klu"

# The block benches hold every code still and were measured with plain
# trapezoidal integration; the damping above moves a free-running ring by 0.1 %.
STATIC_OPTIONS = ".options method=trap klu"

# Kit clock buffer that holds REF low in the block benches, and their enable time in ns
REF_DRIVER = "sky130_fd_sc_hd__clkbuf_2"
T_ENABLE = 1.0

CODE_PORTS = (["B0", "B1", "B2"] + [f"M{i}" for i in range(5)] + [f"L{i}" for i in range(6)]
              + [f"DC{i}" for i in range(5)] + [f"DF{i}" for i in range(5)])


# Name that prefixes the messages and the run folder; each bench sets its own
BENCH = "oscillator"


_thread = threading.local()


def tag(label):
    """Mark this thread's messages, for a bench that runs two cases side by side."""
    _thread.label = label


def say(message):
    print(f"{BENCH}: {getattr(_thread, 'label', '')}{message}", file=sys.stderr, flush=True)


def workers():
    """ngspice runs at once, one thread each."""
    return int(os.environ.get("BOTLOCK_JOBS", "2"))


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
        raise SystemExit(f"{BENCH}: kit cells not found: {missing}")
    return "\n".join(blocks[name.lower()] for name in names)


class Setup:
    """Corner, models, cells and views of one run."""

    def __init__(self, args, kit=()):
        self.began = time.time()
        self.options = OPTIONS
        self.signoff = "SIGNOFF_DIR" in os.environ
        if self.signoff:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            if args.behavioural:
                raise SystemExit(f"{BENCH}: behavioural views are never used in a signed-off run")
        else:
            self.corner = args.corner
            views = "-".join(sorted(name for name in (args.behavioural or "").split(",") if name))
            self.folder = ROOT / "build" / BENCH / (args.corner + (f"-behav-{views}" if views else ""))
            if args.corner in CROSSINGS:
                process, self.vdd, temp, res, cap = CROSSINGS[args.corner]
            else:
                process, self.vdd, temp = CORNERS[args.corner]
                res, cap = PASSIVES[args.corner]
            self.header = model_header(process, self.vdd, temp, res, cap)
            cells = "\n".join(path.read_text() for path in sorted((ROOT / "build/xschem").glob("*.spice")))
        self.folder.mkdir(parents=True, exist_ok=True)
        self.keep_signoff_start_up()
        self.behavioural = [name for name in (args.behavioural or "").split(",") if name]
        unknown = set(self.behavioural) - set(BEHAVIOURAL_VIEWS)
        if unknown:
            raise SystemExit(f"{BENCH}: no behavioural view of {sorted(unknown)}")
        replaced = {cell for name in self.behavioural for cell in BEHAVIOURAL_VIEWS[name][1]}
        blocks, _ = subcircuits(cells)
        kept = [text for name, text in blocks.items() if name not in replaced]
        views = [(ROOT / path).read_text() for name, path in TRANSISTOR_VIEWS.items()
                 if not any(name in BEHAVIOURAL_VIEWS[b][1] for b in self.behavioural)]
        views += [(ROOT / BEHAVIOURAL_VIEWS[name][0]).read_text() for name in self.behavioural]
        self.cells = "\n".join(kept + views + [kit_cells(["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_2"]
                                                         + EDGEX_KIT + list(kit))])

    def keep_signoff_start_up(self):
        """Leave signoff's ngspice start-up file in force, or take the kit's fast path by hand.

        ngspice reads only the first .spiceinit it finds, and one in the run
        folder would hide the file that signoff points SPICE_USERINIT_DIR at
        (ngbehavior=hsa among its settings), so under signoff the folder has
        none. By hand, skywaterpdk expands each kit transistor's parameters in
        a third of the time, with equal results.
        """
        start_up = self.folder / ".spiceinit"
        if "SPICE_USERINIT_DIR" in os.environ:
            start_up.unlink(missing_ok=True)
        else:
            start_up.write_text("set skywaterpdk\n")

    def run_many(self, jobs):
        """Run several decks at once, one ngspice thread each."""
        label = getattr(_thread, "label", "")

        def run(job):
            tag(label)
            return self.run(*job)

        with ThreadPoolExecutor(max_workers=workers()) as pool:
            return list(pool.map(run, jobs))

    def run(self, name, body, timeout=None):
        """Write a deck, run ngspice in the run folder, return its output."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* {name}\n{self.header}\n.include {name}.cells.spice\n{self.options}\n{body}\n.end\n")
        (self.folder / f"{name}.cells.spice").write_text(self.cells + "\n")
        say(f"running {name} at {self.corner}")
        start = time.time()
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True,
                                text=True, timeout=timeout)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        failed = result.returncode != 0 or "aborted" in result.stdout or "FATAL" in result.stdout
        if failed:
            raise SystemExit(f"{BENCH}: ngspice failed on {name}, see {self.folder / (name + '.log')}")
        say(f"{name} took {time.time() - start:.0f} s")
        return result.stdout

    def report_minutes(self):
        """Print the bench's run time so far as a figure on stderr, for the record only."""
        print(f"minutes = {(time.time() - self.began) / 60:.1f}", file=sys.stderr, flush=True)


def model_header(process, vdd, temp, res, cap):
    """Model lines of the kit's combined library for a process with its resistors and capacitors set apart."""
    folder = COMBINED.parent
    rescap = f"res_{res}__cap_{cap}".replace("nom", "typical")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    parts = ([f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
              f"continuous/parameters_cap_{cap}.spice"]
             + [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                                "capacitors")]
             + [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"])
    for part in parts:
        if not (folder / part).is_file():
            raise SystemExit(f"{BENCH}: the kit has no {part}")
        lines.append(f".include {folder / part}")
    return "\n".join(lines + [f".temp {temp}", f".param vdd={vdd}", ""])


def block_setup(description, flags=()):
    """Set-up of a block bench from its command line: the REF driver, plain trapezoidal and signoff's start-up.

    Each (flag, help) in flags adds a switch, read back from setup.flags.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS) + sorted(CROSSINGS))
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to run behavioural")
    for flag, text in flags:
        parser.add_argument(f"--{flag}", action="store_true", help=text)
    args = parser.parse_args()
    setup = Setup(args, kit=[REF_DRIVER])
    setup.flags = {flag: getattr(args, flag.replace("-", "_")) for flag, _ in flags}
    setup.options = STATIC_OPTIONS
    setup.keep_signoff_start_up()
    return setup


def temperature_end(setup):
    """Whether signoff runs this corner at an end of the temperature range, not as the corner itself.

    There it judges only the rows with at = {temp = ...}, which read the
    fastest end alone. Such a run is at a temperature other than the
    corner's own, or, at the corner's own temperature (ss_hot at 125 C,
    ff_cold at -40 C), in a run folder named after the corner and the
    temperature, such as ss_hot_temp_125. Were a corner's own run ever
    taken for an end, its other rows would go unmeasured and fail.
    """
    if not setup.signoff:
        return False
    return (float(os.environ["SIGNOFF_TEMP"]) != CORNERS[setup.corner][2]
            or setup.folder.name != setup.corner)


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


def oscillator_body(setup, band, word, dc=0, df=0, extra=(), injected=False):
    """Bias, DAC, header and ring with loaded taps, enabled at 1 ns, codes held."""
    vdd = setup.vdd
    m, l = split_code(word)
    codes = code_map(band, m, l, dc, df)
    body = [f"vdd vdd 0 {vdd}", f"vddi vddi 0 {vdd}", f"ven en 0 pwl(0 0 1n 0 1.1n {vdd})"]
    if injected:
        body += [f"vrefsrc refsrc 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)",
                 "xrefbuf refsrc 0 0 vddi vddi ref sky130_fd_sc_hd__clkbuf_4", "cref ref 0 10f",
                 "xsel ref rx sel selb vdd 0 selpulse"]
    else:
        body += ["vref ref 0 0", "vsel sel 0 0", f"vselb selb 0 {vdd}"]
    body += ["xbias vdd ibn vdd 0 bias",
            f"xdac ibn M0 M1 M2 M3 M4 L0 L1 L2 L3 L4 L5 {'vdd' if injected else '0'} idac vdd 0 dac",
            "xheader idac en vr vrd vrr vrt vdd 0 header",
            "xring vr vrr vrt ref sel selb B0 B1 B2 p0 p1 p2 p3 p4 p5 p6 p7 rx seld vdd 0 ring"]
    for k in range(8):
        body.append(f"cp{k} p{k} 0 20f")
        body.append(f"xbuf{k} p{k} p{(k + 4) % 8} out{k} vdd 0 phbuf")
        body.append(f"cout{k} out{k} 0 100f")
    for port in CODE_PORTS:
        body.append(f"v{port.lower()} {port} 0 {vdd if codes[port] else 0}")
    return body + list(extra)


def driven_body(setup, band, word, load="caps", ring_supply="vdd", buffer_supply="vdd"):
    """Free-running oscillator of the block benches, its static inputs, EN and REF through kit buffers.

    Each tap carries 25 fF for its phase buffers (load "caps"), or 20 fF of wire
    and the phase buffers themselves into 100 fF (load "buffers"). The header
    and ring, and the phase buffers, can have their own supplies so their
    current can be read.
    """
    vdd = setup.vdd
    m, l = split_code(word)

    def levels(value, width):
        return " ".join("hi" if bit else "lo" for bit in bits(value, width))

    # Give each own supply's source the net's name (vddr, vddb), so i(net) reads its current
    body = [f"vdd vdd 0 {vdd}"]
    for supply in dict.fromkeys([ring_supply, buffer_supply]):
        if supply != "vdd":
            body.append(f"{supply} {supply} 0 {vdd}")

    # static inputs through kit buffers
    body += [f"vhi hisrc 0 {vdd}",
             "xhi hisrc 0 0 vdd vdd hi sky130_fd_sc_hd__buf_2",
             "xlo 0 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2",
             f"ven ensrc 0 pwl(0 0 {T_ENABLE}n 0 {T_ENABLE + 0.1}n {vdd})",
             "xen ensrc 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
             f"xref 0 0 0 vdd vdd ref {REF_DRIVER}"]

    # bias, DAC, header and ring with SEL low and SELB high, and wire on their nets
    body += ["xbias hi ibn vdd 0 bias",
             f"xdac ibn {levels(m, 5)} {levels(l, 6)} lo idac vdd 0 dac",
             f"xheader idac en vr vrd vrr vrt {ring_supply} 0 header",
             f"xring vr vrr vrt ref lo hi {levels(band, 3)} p0 p1 p2 p3 p4 p5 p6 p7 rx seld {ring_supply} 0 ring",
             "cibn ibn 0 10f", "cidac idac 0 10f", "cvr vr 0 10f", "cvrd vrd 0 10f", "cvrt vrt 0 10f"]

    # tap loads
    if load == "caps":
        body += [f"cp{k} p{k} 0 25f" for k in range(8)]
    elif load == "buffers":
        body += [f"cw{k} p{k} 0 20f" for k in range(8)]
        for k in range(8):
            body += [f"xphbuf{k} p{k} p{(k + 4) % 8} out{k} {buffer_supply} 0 phbuf", f"cspine{k} out{k} 0 100f"]
    else:
        raise SystemExit(f"{BENCH}: no tap load {load!r}")
    return body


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
                   *swing_measures(("p0", "p4"), SETTLE, SETTLE + 22),
                   "echo \"setting $&ta $&tb $&vrmean\"", ".endc"]
        jobs.append((f"{name}_{index}", "\n".join(oscillator_body(setup, band, word) + control)))
    results = []
    for (job, _), output, setting in zip(jobs, setup.run_many(jobs), settings):
        found = re.search(r"^setting( .*)?$", output, re.M)
        if not found:
            raise SystemExit(f"{BENCH}: {job} gave no result")
        fields = (found.group(1) or "").split()
        if len(fields) != 3:
            say(f"{job} {setting}: the ring did not run eight periods")
            results.append((float("nan"), float("nan")))
            continue
        ta, tb, vr = (float(value) for value in fields)
        try:
            check_swings(output, ("p0", "p4"), vr, job)
        except measure.MeasureError as error:
            say(f"{job} {setting}: {error}")
            results.append((float("nan"), float("nan")))
            continue
        results.append((8.0 / (tb - ta), vr))
    return results


def swing_measures(nodes, start, stop):
    """ngspice lines that print each node's lowest and highest level over a window, in ns."""
    lines = []
    for node in nodes:
        lines += [f"meas tran {node}_low min v({node}) from={start}n to={stop}n",
                  f"meas tran {node}_high max v({node}) from={start}n to={stop}n",
                  f"echo \"swing {node} $&{node}_low $&{node}_high\""]
    return lines


def check_swings(output, nodes, supply, label):
    """Fail unless every counted node swung over at least half of its supply."""
    for node in nodes:
        found = re.search(rf"^swing {node} (\S+) (\S+)\s*$", output, re.M)
        if not found:
            raise measure.MeasureError(f"{label}: no swing printed for {node}")
        try:
            low, high = float(found.group(1)), float(found.group(2))
        except ValueError:
            raise measure.MeasureError(f"{label}: the swing of {node} was not measured") from None
        measure.check_swing(low, high, supply, f"{label}: {node}")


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
            raise SystemExit(f"{BENCH}: the ring does not oscillate in band {band}")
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
            raise SystemExit(f"{BENCH}: band {band} does not tune between words {w0} and {w1}")
        slope = (f1 - f0) / (w1 - w0)
        if slope <= 0:
            raise SystemExit(f"{BENCH}: band {band} tunes the wrong way between words {w0} and {w1}")
        word = int(round(w1 + (target - f1) / slope))
        if not 0 <= word <= 31 * 32 + 63:
            raise SystemExit(f"{BENCH}: band {band} cannot reach {target / 1e6:.0f} MHz")
        if abs(word - w1) <= 2:
            break
    say(f"band {band}, word {word} ({split_code(word)}), {slope / 1e3:.0f} kHz/LSB")
    return band, word, slope
