"""Controller RTL: Icarus self-checks, Verilator lint and a latch-free synthesis."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
BUILD = ROOT / "build/rtl"


def run(command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("bench", ["botlock_ctrl_tb", "botlock_loop_tb", "botlock_reset_tb"])
def test_icarus_bench(bench):
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"{bench}.vvp"
    code, log = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", bench, "-o", str(image),
                     f"tests/rtl/{bench}.sv", *SOURCES])
    assert code == 0, log
    code, log = run(["vvp", "-n", str(image)])
    (BUILD / f"{bench}.log").write_text(log)
    counts = re.search(r"(\d+) passed, (\d+) failed", log)
    assert code == 0 and counts, log
    assert int(counts.group(1)) > 0 and int(counts.group(2)) == 0, log


def test_verilator_lint():
    code, log = run(["verilator", "--lint-only", "-Wall", "--top-module", "botlock_ctrl", *SOURCES])
    assert code == 0, log


def test_synthesis_has_no_latches():
    script = ("read_slang rtl/*.sv; synth -top botlock_ctrl; "
              "select -assert-none t:$dlatch t:$_DLATCH*; select -assert-min 1 t:$_DFF*")
    code, log = run(["yosys", "-q", "-p", script])
    assert code == 0, log
