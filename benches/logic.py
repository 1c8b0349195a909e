#!/usr/bin/env python3
# Logic bench: Verilator model of the controller around the analog model

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HARNESS = ROOT / "tests/logic"
TOP = "botlock_ctrl"
BUILD_JOBS = 4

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
    except (BenchError, subprocess.TimeoutExpired) as error:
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
