"""DCDL bench figures against tables with known answers."""

import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dcdl  # noqa: E402

SLOTS = [(0, 0), (0, 1), (31, 31)]


def measured(delays_ps, skew_ns=0.05):
    """ngspice results for one E1 pulse a slot, each line edge the given delay after it."""
    found = {}
    for n, delay in enumerate(delays_ps):
        tin = (dcdl.T_SLOTS + n * dcdl.SLOT + dcdl.E1_AT + skew_ns) * 1e-9
        found[f"tin{n}"] = tin
        found[f"tout{n}"] = tin + delay * 1e-12
        found[f"delay{n}"] = delay * 1e-12
    return found


# DAC code fields

@pytest.mark.parametrize("code, fields", [
    (0, (0, 0)), (63, (0, 63)), (64, (1, 32)), (500, (14, 52)), (dcdl.CODE_FULL, (31, 63)),
])
def test_code_fields_known(code, fields):
    assert dcdl.code_fields(code) == fields


def test_code_fields_rebuild_every_code():
    for code in range(dcdl.CODE_FULL + 1):
        m, l = dcdl.code_fields(code)
        assert 32 * m + l == code
        assert 0 <= m <= 31 and 0 <= l <= 63


@pytest.mark.parametrize("code", [-1, dcdl.CODE_FULL + 1, 64.0, "64", None])
def test_code_fields_garbled(code):
    with pytest.raises(dcdl.SimulationError):
        dcdl.code_fields(code)


# Steps between codes

def test_differences_rising():
    assert dcdl.differences([100.0, 112.5, 130.0]) == pytest.approx([12.5, 17.5])


def test_differences_keep_their_sign():
    assert dcdl.differences([130.0, 112.5, 120.0]) == pytest.approx([-17.5, 7.5])


@pytest.mark.parametrize("values", [[], [100.0], [100.0, math.nan, 130.0], [100.0, math.inf]])
def test_differences_garbled(values):
    with pytest.raises(dcdl.SimulationError):
        dcdl.differences(values)


def test_differences_with_a_missing_delay():
    with pytest.raises(TypeError):
        dcdl.differences([100.0, None, 130.0])


# Line delay of each slot

def test_pair_edges_in_picoseconds():
    delays = dcdl.pair_edges("test", SLOTS, measured([250.0, 262.5, 610.0]))
    assert delays == {(0, 0): pytest.approx(250.0), (0, 1): pytest.approx(262.5),
                      (31, 31): pytest.approx(610.0)}


def test_pair_edges_late_edge_dropped():
    delays = dcdl.pair_edges("test", SLOTS, measured([250.0, 5000.0, 610.0]))
    assert delays[(0, 1)] is None
    assert delays[(0, 0)] == pytest.approx(250.0)


def test_pair_edges_last_slot_runs_to_its_end():
    delays = dcdl.pair_edges("test", SLOTS, measured([250.0, 262.5, 7000.0]))
    assert delays[(31, 31)] == pytest.approx(7000.0)


@pytest.mark.parametrize("change", [
    "no_tout", "no_delay", "swapped", "past_slot", "nan_delay", "negative_delay", "delay_in_ps",
])
def test_pair_edges_garbled(change):
    found = measured([250.0, 262.5, 610.0])
    if change == "no_tout":
        del found["tout1"]
    elif change == "no_delay":
        del found["delay2"]
    elif change == "swapped":
        found["tin1"], found["tout1"] = found["tout1"], found["tin1"]
    elif change == "past_slot":
        found["tout0"] = (dcdl.T_SLOTS + dcdl.SLOT + 0.2) * 1e-9
    elif change == "nan_delay":
        found["delay0"] = math.nan
    elif change == "negative_delay":
        found["delay1"] = -found["delay1"]
    else:
        found["delay0"] = 250.0
    with pytest.raises(dcdl.SimulationError):
        dcdl.pair_edges("test", SLOTS, found)


# Code search, every band a step at once

class FakeSetup:
    """Stands in for oscillator.Setup: a ring whose frequency squared rises linearly with the DAC code."""

    vdd = 1.8

    def __init__(self, gain=600.0, swing=(0.0, 1.2)):
        self.gain = gain
        self.swing = swing
        self.runs = []

    def f_mhz(self, band, code):
        return (400.0 ** 2 * (1 + 0.1 * band) + self.gain * code) ** 0.5

    def run_many(self, jobs):
        outputs = []
        for name, body in jobs:
            self.runs.append(name)
            dac = re.search(r"^xdac ibn (.*) idac", body, re.M).group(1).split()
            ring = re.search(r"^xring vr vrr vrt ref lo hi (\S+) (\S+) (\S+) ", body, re.M).groups()
            code = sum(1 << k for k, level in enumerate(dac[:5]) if level == "hi") * 32
            code += sum(1 << k for k, level in enumerate(dac[5:]) if level == "hi")
            band = sum(1 << k for k, level in enumerate(ring) if level == "hi")
            tin = (dcdl.T_SLOTS + dcdl.E1_AT + 0.05) * 1e-9
            outputs.append(f"f_mhz = {self.f_mhz(band, code)}\nvr_v = 1.2\nvrd_v = 1.2\n"
                           f"tin0 = {tin}\ntout0 = {tin + 1e-9}\ndelay0 = 1e-09\n"
                           f"swing p0 {self.swing[0]} {self.swing[1]}\n")
        return outputs


def end(setup, band, code):
    return {"f_mhz": setup.f_mhz(band, code), "vr_v": 1.2, "vrd_v": 1.2, "band": band, "code": code}


def test_search_finds_every_band_together():
    setup = FakeSetup()
    cases = [(band, 800.0, end(setup, band, 0), end(setup, band, dcdl.CODE_FULL)) for band in (6, 7)]
    found = dcdl.search(setup, cases)
    for band in (6, 7):
        assert abs(found[(band, 800.0)]["f_mhz"] - 800.0) <= dcdl.TOLERANCE * 800.0
        assert found[(band, 800.0)]["band"] == band
    assert setup.runs == ["dcdl_b6_800_s0", "dcdl_b7_800_s0"]


def test_search_fails_when_the_ring_does_not_tune():
    setup = FakeSetup(gain=0.0)
    low, high = end(setup, 0, 0), end(setup, 0, dcdl.CODE_FULL)
    low["f_mhz"], high["f_mhz"] = 500.0, 700.0
    with pytest.raises(dcdl.SimulationError):
        dcdl.search(setup, [(0, 600.0, low, high)])
    assert setup.runs == ["dcdl_b0_600_s0", "dcdl_b0_600_s1", "dcdl_b0_600_s2"]


def test_search_fails_on_a_latched_ring():
    setup = FakeSetup(swing=(0.58, 0.62))
    with pytest.raises(dcdl.SimulationError, match="stopped or latched"):
        dcdl.search(setup, [(6, 800.0, end(setup, 6, 0), end(setup, 6, dcdl.CODE_FULL))])


# Edge count of the line, one input pulse a slot

STARTS = [100e-9, 110e-9, 120e-9, 130e-9]
INPUTS = [100.5e-9, 110.5e-9, 120.5e-9, 130.5e-9]


def test_count_edges_one_out_each():
    outputs = [101.6e-9, 111.7e-9, 121.9e-9, 133.0e-9]
    assert dcdl.count_edges(INPUTS, outputs, STARTS, 10e-9) == (0, 0)


def test_count_edges_missing_after_the_first():
    assert dcdl.count_edges(INPUTS, [101.6e-9], STARTS, 10e-9) == (3, 0)


def test_count_edges_missing_and_extra_apart():
    outputs = [101.6e-9, 104.0e-9, 121.9e-9]
    assert dcdl.count_edges(INPUTS, outputs, STARTS, 10e-9) == (2, 1)


def test_count_edges_late_edge_counts_in_the_next_slot():
    outputs = [101.6e-9, 120.2e-9, 121.9e-9, 133.0e-9]
    assert dcdl.count_edges(INPUTS, outputs, STARTS, 10e-9) == (1, 1)


@pytest.mark.parametrize("change", ["no_input", "two_inputs", "nan_output", "unordered", "no_slots", "zero_slot"])
def test_count_edges_garbled(change):
    inputs, outputs, starts, slot = list(INPUTS), [101.6e-9], list(STARTS), 10e-9
    if change == "no_input":
        inputs.pop(2)
    elif change == "two_inputs":
        inputs.append(125.0e-9)
    elif change == "nan_output":
        outputs.append(math.nan)
    elif change == "unordered":
        starts[1], starts[2] = starts[2], starts[1]
    elif change == "no_slots":
        starts = []
    else:
        slot = 0.0
    with pytest.raises(dcdl.SimulationError):
        dcdl.count_edges(sorted(inputs), outputs, starts, slot)
