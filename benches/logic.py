#!/usr/bin/env python3
# Logic bench: Verilator model of the controller around the analog model

import hashlib
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import mdll  # noqa: E402

HARNESS = ROOT / "tests/logic"
TOP = "botlock_ctrl"
BUILD_JOBS = 4

# Noise runs: each corner's table row at its own noise, which the row judges, and at twice it, for
# the margin, 42 ms each; the jitter comes from the first 2.6 ms of the run at its own noise
NOISE_TABLE = ROOT / "tests/cases/tuning_noise.txt"
NOISE_CORNERS = ("tt", "ss_hot", "ff_cold")
NOISE_RUNS = ((1.0, 1), (2.0, 2))
NOISE_CYCLES = 1 << 22
JITTER_CYCLES = 1 << 18

# Known-answer run: eight times the tt noise for 655 us must leave TRACK, or the count is not trusted
CHECK_CORNER, CHECK_SCALE, CHECK_CYCLES = "tt", 8.0, 1 << 16
NOISE_DONE = re.compile(r"^noise: corner (\w+) seed (\d+) lock (\d+) cycles (\d+) exits (\d+)$")
CORNER_FIELDS = ("band", "lock_word", "gain_ps", "lag_ns", "na_per_lsb")

# Sources of the blocks whose noise, gain and lag the table holds; a change to any of them
# calls for make tuning-noise
NOISE_SOURCES = ([f"xschem/{cell}.sch" for cell in ("bias", "bias_filter", "dac_unit", "dac_lsb", "dac_switch",
                                                    "header", "ring_stage", "inj_mux", "replica", "band_cap", "tap",
                                                    "selpulse", "phbuf")]
                 + ["spice/dac.spice", "spice/ring.spice"])

HEADER = re.compile(r"^logic: (\d+) cases$")
CASE = re.compile(r"^case (\w+): (pass|FAIL): (.*)$")
DONE = "logic: done"


class BenchError(Exception):
    pass


def say(text):
    print(f"logic: {text}", flush=True)


def parse(log):
    """Cases of a harness log as (name, passed, detail), in order.

    The log must announce its case count, hold that many case lines with
    distinct names, and end with the done line; anything else is an error.
    """
    lines = [line for line in log.splitlines() if line.strip()]
    if not lines:
        raise BenchError("the harness printed nothing")
    header = HEADER.match(lines[0])
    if not header:
        raise BenchError(f"the harness log does not start with its case count: {lines[0]!r}")
    expected = int(header.group(1))
    if expected == 0:
        raise BenchError("the harness announced no cases")
    cases = []
    finished = False
    for line in lines[1:]:
        if finished:
            raise BenchError(f"a line after the done line: {line!r}")
        if line == DONE:
            finished = True
            continue
        match = CASE.match(line)
        if match:
            cases.append((match.group(1), match.group(2) == "pass", match.group(3)))
        elif not line.startswith("logic: "):
            raise BenchError(f"unparsed line: {line!r}")
    names = [name for name, _, _ in cases]
    if len(set(names)) != len(names):
        raise BenchError("a case is reported twice")
    if not finished:
        raise BenchError(f"the harness stopped after {len(cases)} of {expected} cases")
    if len(cases) != expected:
        raise BenchError(f"{len(cases)} case lines against {expected} announced")
    return cases


def sources_digest(root=ROOT):
    """SHA-256 over the noise table's source files, in order."""
    digest = hashlib.sha256()
    for name in NOISE_SOURCES:
        digest.update(name.encode() + b"\0" + (root / name).read_bytes() + b"\0")
    return digest.hexdigest()


def read_noise_table(text):
    """Each corner's parameters and its noise table (frequency in Hz, LSB^2/Hz), from the generated file.

    Every corner of the noise runs must have one parameter line and a
    rising table of two points or more; any other line fails.
    """
    corners, tables = {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if fields[0] == "corner" and len(fields) == 2 + 2 * len(CORNER_FIELDS):
                names, values = fields[2::2], [float(value) for value in fields[3::2]]
                if tuple(names) != CORNER_FIELDS or fields[1] in corners:
                    raise ValueError("fields out of order or a corner given twice")
                corners[fields[1]] = dict(zip(names, values))
            elif fields[0] == "psd" and len(fields) == 4:
                tables.setdefault(fields[1], []).append((float(fields[2]), float(fields[3])))
            elif fields[0] == "sources" and len(fields) == 2 and "sources" not in corners:
                corners["sources"] = fields[1]
            else:
                raise ValueError("not a corner or psd line")
        except ValueError as error:
            raise BenchError(f"noise table line {number}: {error}: {line!r}") from None
    if "sources" not in corners:
        raise BenchError("the noise table does not say which sources it was made from")
    for corner in NOISE_CORNERS:
        rows = tables.get(corner, [])
        if corner not in corners or len(rows) < 2:
            raise BenchError(f"the noise table has no parameters or spectrum for {corner}")
        frequencies = [f for f, _ in rows]
        values = [corners[corner][name] for name in CORNER_FIELDS] + [v for _, v in rows]
        if any(b <= a for a, b in zip(frequencies, frequencies[1:])) or not all(
                math.isfinite(v) and v > 0 for v in values + frequencies):
            raise BenchError(f"the noise table of {corner} is not rising, positive and finite")
        corners[corner]["frequencies"] = np.array(frequencies)
        corners[corner]["psd"] = np.array([v for _, v in rows])
    return corners


def noise_jitter(errors_ps):
    """Integrated jitter in ps of the output edges, from T1 - T0 of each cycle in ps."""
    return mdll.cycle_jitter(np.asarray(errors_ps) * 1e-12) * 1e12


def held_errors(noise, gain_ps, lag_ns):
    """T1 - T0 in ps of each cycle with the word held: the noise through VR's lag and the injected gain."""
    return gain_ps * mdll.lagged(noise, math.exp(-mdll.T_REF / (lag_ns * 1e-9)))


def noise_run(executable, out, corner, row, noise, seed, record):
    """One run of the logic in lock under a noise sequence; gives its lock cycle and exits from TRACK."""
    noise_file = out / f"noise_{corner}_{seed}.bin"
    errors_file = out / f"t1t0_{corner}_{seed}.bin"
    noise.astype("<f8").tofile(noise_file)
    command = [str(executable), "--noise", corner, f"{row['gain_ps']}", f"{row['lag_ns']}",
               f"{row['lock_word']}", str(noise_file), str(errors_file), str(seed), str(record)]
    result = subprocess.run(command, cwd=out, capture_output=True, text=True, timeout=600)
    lines = result.stdout.strip().splitlines()
    done = NOISE_DONE.match(lines[-1]) if lines else None
    if result.returncode != 0 or not done or done.group(1) != corner or int(done.group(4)) != noise.size:
        raise BenchError(f"noise run {corner} seed {seed} failed: {result.stdout.strip()[-300:]}")
    return int(done.group(3)), int(done.group(5)), errors_file


def noise_runs(executable, out, corners):
    """Run the logic in lock under each corner's noise; gives a figure dict."""
    row = corners[CHECK_CORNER]
    check = CHECK_SCALE * mdll.noise_sequence(row["frequencies"], row["psd"], CHECK_CYCLES, seed=99)
    _, check_exits, _ = noise_run(executable, out, CHECK_CORNER, row, check, 99, 0)
    say(f"noise check at {CHECK_SCALE:g} times the {CHECK_CORNER} noise: {check_exits} exits from TRACK")
    if check_exits == 0:
        raise BenchError("eight times the noise gave no exit from TRACK, so the noise runs cannot show one")
    figures = {"noise_check_exits": check_exits}
    exits_total, doubled_total, worst, worst_held = 0, 0, 0.0, 0.0
    for index, corner in enumerate(NOISE_CORNERS):
        row = corners[corner]
        for scale, seed in NOISE_RUNS:
            noise = scale * mdll.noise_sequence(row["frequencies"], row["psd"], NOISE_CYCLES, seed=100 * index + seed)
            record = JITTER_CYCLES if scale == 1.0 else 0
            lock, count, errors_file = noise_run(executable, out, corner, row, noise, seed, record)
            if scale == 1.0:
                figures[f"noise_exits_{corner}"] = count
                exits_total += count
            else:
                figures[f"noise_exits_double_{corner}"] = count
                doubled_total += count
            text = f"noise {corner} x{scale:g}: locked after {lock} cycles, {count} exits from TRACK"
            if record:
                errors = np.fromfile(errors_file, dtype="<f8")
                if errors.size != record:
                    raise BenchError(f"noise run {corner} seed {seed} wrote {errors.size} of {record} cycles")
                jitter = noise_jitter(errors)
                held = noise_jitter(held_errors(noise[:record], row["gain_ps"], row["lag_ns"]))
                figures[f"noise_jitter_{corner}_ps"] = jitter
                figures[f"noise_jitter_held_{corner}_ps"] = held
                worst, worst_held = max(worst, jitter), max(worst_held, held)
                text += f", jitter {jitter:.2f} ps with the FTL, {held:.2f} ps with the word held"
            say(text)
    figures["noise_exits"] = exits_total
    figures["noise_exits_double"] = doubled_total
    figures["noise_jitter_ps"] = worst
    figures["noise_jitter_held_ps"] = worst_held
    return figures


def build(out):
    """Build the Verilated controller with the harness; gives the executable."""
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no logic sources in rtl/")
    command = ["verilator", "--cc", "--exe", "--build", "-j", str(BUILD_JOBS), "--top-module", TOP,
               "-Mdir", str(out / "obj"), "-o", "logic_bench",
               "-CFLAGS", f"-std=c++17 -I{HARNESS}",
               *sources, str(HARNESS / "logic_bench.cpp")]
    say(f"building {TOP} with Verilator in {out / 'obj'}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"Verilator build failed, see {out / 'build.log'}:\n{result.stderr[-2000:]}")
    return out / "obj/logic_bench"


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        executable = build(out)
        say("running the cases")
        result = subprocess.run([str(executable)], cwd=out, capture_output=True, text=True, timeout=600)
        (out / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"the harness exited with {result.returncode}:\n{result.stderr[-2000:]}")
        cases = parse(result.stdout)
        say("running the noise runs")
        table = read_noise_table(NOISE_TABLE.read_text())
        if table.pop("sources") != sources_digest():
            raise BenchError(f"{NOISE_TABLE.name} was made from other sources than these; run make tuning-noise")
        noise = noise_runs(executable, out, table)
    except (BenchError, OSError, mdll.ModelError, subprocess.TimeoutExpired) as error:
        say(f"error: {error}")
        log = out / "run.log"
        if log.exists():
            for line in log.read_text().splitlines()[-20:]:
                say(f"log: {line}")
        return 1

    for name, passed, detail in cases:
        print(f"case {name}: {'pass' if passed else 'FAIL'}: {detail}", flush=True)
    failed = [name for name, passed, _ in cases if not passed]
    if failed:
        say("missed: " + ", ".join(failed))
    print(f"cases = {len(cases)}")
    print(f"failures = {len(failed)}")
    for name, value in noise.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
