"""Tuning bench figures against tables with known answers."""

import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tuning  # noqa: E402


def bands(reaching):
    """Eight bands below the 800 MHz target, except those given as band: (low, high)."""
    low = [200.0 + 10 * b for b in tuning.BANDS]
    high = [400.0 + 10 * b for b in tuning.BANDS]
    for band, (lower, upper) in reaching.items():
        low[band], high[band] = lower, upper
    return low, high


# DAC code fields

@pytest.mark.parametrize("code, fields", [
    (0, (0, 0)), (63, (0, 63)), (64, (1, 32)), (500, (14, 52)), (tuning.CODE_FULL, (31, 63)),
])
def test_code_fields_known(code, fields):
    assert tuning.code_fields(code) == fields


def test_code_fields_rebuild_every_code():
    for code in range(tuning.CODE_FULL + 1):
        m, l = tuning.code_fields(code)
        assert 32 * m + l == code
        assert 0 <= m <= 31 and 0 <= l <= 63


@pytest.mark.parametrize("code", [-1, tuning.CODE_FULL + 1, 64.0, "64", None])
def test_code_fields_garbled(code):
    with pytest.raises(tuning.SimulationError):
        tuning.code_fields(code)


# Band overlap

def test_overlap_of_two_bands():
    assert tuning.overlap_pct([300.0, 400.0], [500.0, 600.0]) == pytest.approx(50.0)


def test_overlap_gap_is_negative():
    assert tuning.overlap_pct([300.0, 550.0], [500.0, 750.0]) == pytest.approx(-25.0)


@pytest.mark.parametrize("low, high", [
    ([300.0, 400.0, 560.0], [500.0, 600.0, 760.0]),
    ([300.0, 460.0, 560.0], [500.0, 660.0, 760.0]),
])
def test_overlap_takes_the_worst_pair(low, high):
    assert tuning.overlap_pct(low, high) == pytest.approx(20.0)


@pytest.mark.parametrize("low, high", [
    ([300.0, 400.0], [500.0, 800.0]),
    ([100.0, 400.0], [500.0, 600.0]),
])
def test_overlap_against_the_wider_band(low, high):
    assert tuning.overlap_pct(low, high) == pytest.approx(25.0)


@pytest.mark.parametrize("low, high", [
    ([], []),
    ([300.0], [500.0]),
    ([300.0, 400.0], [500.0, 600.0, 700.0]),
    ([300.0, 400.0, 500.0], [500.0, 600.0]),
    ([300.0, math.nan], [500.0, 600.0]),
    ([300.0, 400.0], [500.0, math.inf]),
    ([500.0, 600.0], [300.0, 400.0]),
    ([-300.0, 400.0], [500.0, 600.0]),
])
def test_overlap_garbled(low, high):
    with pytest.raises(tuning.SimulationError):
        tuning.overlap_pct(low, high)


# Runs again for a slow ring

class FakeSetup:
    """Stands in for oscillator.Setup: each deck's ring runs at the given frequency."""

    vdd = 1.8

    def __init__(self, f_mhz, swing="0.0 1.2"):
        self.f_mhz = f_mhz
        self.swing = swing
        self.runs = []

    def run_many(self, jobs):
        outputs = []
        for name, body in jobs:
            self.runs.append(name)
            stop = float(re.search(r"^tran \S+ (\S+)n", body, re.M).group(1))
            period = 1e3 / self.f_mhz
            lines = [f"period_ns = {period}"]
            if tuning.T_EN + tuning.T_SETTLE + (tuning.PERIODS + 1) * period <= stop:
                lines += [f"f_mhz = {self.f_mhz}", "vr_v = 1.2", "power_mw = 2.0", f"swing p0 {self.swing}"]
            outputs.append("\n".join(lines) + "\n")
        return outputs


def test_simulate_runs_a_slow_ring_longer():
    setup = FakeSetup(300.0)
    results = tuning.simulate(setup, [(0, 0), (0, tuning.CODE_FULL)])
    assert results[(0, 0)]["f_mhz"] == pytest.approx(300.0)
    assert results[(0, tuning.CODE_FULL)]["f_mhz"] == pytest.approx(300.0)
    assert setup.runs == ["tuning_b0_c0", "tuning_b0_c1055", "tuning_b0_c0", "tuning_b0_c1055"]


def test_simulate_runs_a_fast_ring_once():
    setup = FakeSetup(1000.0)
    tuning.simulate(setup, [(3, 0)])
    assert setup.runs == ["tuning_b3_c0"]


def test_simulate_fails_on_a_latched_ring():
    # P0 sits near VR/2 with a little ripple: crossings but no swing
    setup = FakeSetup(8471.0, swing="0.595 0.605")
    with pytest.raises(tuning.SimulationError, match="stopped or latched"):
        tuning.simulate(setup, [(7, tuning.CODE_FULL)])


def test_simulate_fails_when_the_swing_was_not_measured():
    setup = FakeSetup(1000.0, swing="")
    with pytest.raises(tuning.SimulationError, match="no swing"):
        tuning.simulate(setup, [(7, tuning.CODE_FULL)])


@pytest.mark.parametrize("output,match", [("swing p0 0.0 1.2\n", "no swing printed for p4"),
                                          ("swing p0 0.0 1.2\nswing p4 x 1.2\n", "not measured"),
                                          ("swing p0 0.0 1.2\nswing p4 0.6 0.61\n", "stopped or latched")])
def test_check_swings_reads_every_node(output, match):
    with pytest.raises(tuning.measure.MeasureError, match=match):
        tuning.oscillator.check_swings(output, ("p0", "p4"), 1.2, "deck")


def test_check_swings_passes_full_swings():
    tuning.oscillator.check_swings("swing p0 0.0 1.2\nswing p4 0.01 1.19\n", ("p0", "p4"), 1.2, "deck")
