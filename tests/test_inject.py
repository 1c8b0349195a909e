"""Injection bench measurements against signals with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import inject  # noqa: E402
import measure  # noqa: E402

T_REF = 10e-9


def grid(fcw, cycles, start=0.8e-9):
    """Evenly spaced ring edges, FCW a reference cycle."""
    return start + np.arange(fcw * cycles) * T_REF / fcw


def square(edges, stop, step=1e-12, swing=1.8, slope=50e-12):
    """Clock that rises at each even edge and falls at each odd one."""
    time = np.arange(0.0, stop, step)
    wave = np.zeros_like(time)
    for index, edge in enumerate(edges):
        ramp = np.clip((time - edge) / slope + 0.5, 0.0, 1.0)
        wave = wave + ramp if index % 2 == 0 else wave - ramp
    return time, swing * np.clip(wave, 0.0, 1.0)


# F_REF component

def test_component_of_a_sine():
    fcw = 8
    edges = grid(fcw, 3)
    index = np.arange(edges.size)
    edges = edges + 1.5e-12 * np.cos(2 * np.pi * index / fcw + 0.4)
    component = measure.reference_component(edges, T_REF, fcw)
    assert abs(component) == pytest.approx(1.5e-12, rel=1e-6)
    assert np.angle(component) == pytest.approx(0.4, abs=1e-6)


def test_component_of_one_late_edge():
    # one edge of each cycle 8 ps late: the component is 2/FCW of it
    fcw = 8
    for k, sign in ((3, -1), (5, 1)):
        edges = grid(fcw, 2)
        edges[k::fcw] += 8e-12
        component = measure.reference_component(edges, T_REF, fcw)
        assert abs(component) == pytest.approx(2e-12, rel=1e-6)
        assert np.sign(np.angle(component)) == sign


def test_component_of_a_residual_period():
    # T1 longer than T0 by 12 ps at FCW 6: a sawtooth, about p-p / pi
    fcw = 6
    t0 = (T_REF - 12e-12) / fcw
    edges = np.concatenate([0.8e-9 + cycle * T_REF + np.arange(fcw) * t0 for cycle in range(2)])
    expected = abs(np.sum(-np.arange(fcw) * 2e-12 * np.exp(-2j * np.pi * np.arange(fcw) / fcw))) * 2 / fcw
    assert abs(measure.reference_component(edges, T_REF, fcw)) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(3.2e-12, rel=0.1)


def test_component_without_error_is_zero():
    assert abs(measure.reference_component(grid(6, 2), T_REF, 6)) < 1e-18


def test_component_needs_whole_cycles():
    edges = grid(8, 2)
    with pytest.raises(measure.MeasureError):
        measure.reference_component(edges[:-1], T_REF, 8)
    with pytest.raises(measure.MeasureError):
        measure.reference_component(edges[:8], T_REF, 8)


def test_component_refuses_missing_or_garbled_edges():
    edges = grid(8, 3)
    with pytest.raises(measure.MeasureError):
        measure.reference_component(np.delete(edges, 4)[:-7], T_REF, 8)
    swapped = edges.copy()
    swapped[[3, 4]] = swapped[[4, 3]]
    with pytest.raises(measure.MeasureError):
        measure.reference_component(swapped, T_REF, 8)
    broken = edges.copy()
    broken[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.reference_component(broken, T_REF, 8)


# cycles to settle

def test_settle_counts_from_one():
    delays = np.array([650, 603, 601.5, 600, 600.4, 599.8]) * 1e-12
    assert measure.settle_cycles(delays, 2e-12, 3) == 3
    assert measure.settle_cycles(delays[2:], 2e-12, 3) == 1


def test_settle_from_early_and_late_starts():
    settled = 600e-12
    assert measure.settle_cycles(np.array([-150, 0, 0, 0, 0]) * 1e-12 + settled, 2e-12, 3) == 2
    assert measure.settle_cycles(np.array([150, 40, 0, 0, 0]) * 1e-12 + settled, 2e-12, 3) == 3


def test_settle_fails_when_still_moving():
    delays = np.array([700, 680, 660, 640, 620]) * 1e-12
    assert measure.settle_cycles(delays, 2e-12, 3) is None


def test_settle_needs_cycles():
    with pytest.raises(measure.MeasureError):
        measure.settle_cycles(np.array([1e-12, 2e-12, 3e-12]), 2e-12, 3)
    with pytest.raises(measure.MeasureError):
        measure.settle_cycles(np.array([1e-12, np.nan, 3e-12, 3e-12, 3e-12]), 2e-12, 3)


# supply averages and kicks

def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10e-9, 1001)
    assert measure.window_mean(time, 2 * time / 10e-9, 2e-9, 6e-9) == pytest.approx(0.8, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 5e-9, 11e-9)


def test_kicks_after_rise_and_fall():
    # 10 mV dip for 0.5 ns after each rise, 4 mV bump for 0.5 ns after each fall
    time = np.arange(0, 30e-9, 1e-12)
    phase = np.mod(time, T_REF)
    supply = 1.2 - 0.010 * (phase < 0.5e-9) + 0.004 * ((phase >= 5e-9) & (phase < 5.5e-9))
    kicks = measure.supply_kicks(time, supply, [0.0, 10e-9], [5e-9, 15e-9], T_REF, 1.25e-9)
    assert kicks[:, 0] == pytest.approx([-3.7e-3, -3.7e-3], abs=2e-5)
    assert kicks[:, 1] == pytest.approx([1.9e-3, 1.9e-3], abs=2e-5)


def test_kicks_need_one_fall_a_cycle():
    time = np.arange(0, 30e-9, 1e-12)
    supply = np.full_like(time, 1.2)
    with pytest.raises(measure.MeasureError):
        measure.supply_kicks(time, supply, [0.0, 10e-9], [5e-9], T_REF, 1.25e-9)
    with pytest.raises(measure.MeasureError):
        measure.supply_kicks(time, supply, [], [5e-9], T_REF, 1.25e-9)


# complementary pairs

def pair(rise_skew, fall_skew):
    edges = [1e-9, 3e-9, 5e-9, 7e-9]
    time, true = square(edges, 9e-9)

    # the complement falls when the true signal rises
    complement = [-1e-9] + [edge + (rise_skew if k % 2 == 0 else fall_skew) for k, edge in enumerate(edges)]
    _, inverse = square(complement, 9e-9)
    return time, true, inverse


def test_pair_skews_signed_in_time_order():
    time, true, inverse = pair(15e-12, -5e-12)
    skews = measure.pair_skews(time, true, inverse, 0.9, 0.0, 9e-9, 200e-12)
    assert skews == pytest.approx([15e-12, -5e-12, 15e-12, -5e-12], abs=0.2e-12)
    assert measure.worst_abs(skews) == pytest.approx(15e-12, abs=0.2e-12)


def test_pair_worst_either_order():
    time, true, inverse = pair(4e-12, -12e-12)
    skews = measure.pair_skews(time, true, inverse, 0.9, 0.0, 9e-9, 200e-12)
    assert measure.worst_abs(skews) == pytest.approx(12e-12, abs=0.2e-12)


def test_pair_refuses_a_missing_complement_edge():
    time, true, _ = pair(0.0, 0.0)
    _, inverse = square([0.0, 1e-9, 3e-9], 9e-9)
    with pytest.raises(measure.MeasureError):
        measure.pair_skews(time, true, inverse, 0.9, 0.0, 9e-9, 200e-12)
    with pytest.raises(measure.MeasureError):
        measure.pair_skews(time, true, true, 0.9, 8.5e-9, 9e-9, 200e-12)


# SELD lead at the extractor

def strobe_waves(seld_at, stop=20e-9):
    """Ring at FCW 8 injected 0.75 ns after each REF edge, OUT0 0.3 ns later, SELD pulses at the given times."""
    rises = 0.75e-9 + np.arange(16) * T_REF / 8
    ring = np.sort(np.concatenate([rises, rises + T_REF / 16]))
    time, p0 = square(ring, stop)
    _, out0 = square(ring + 0.3e-9, stop)
    _, seld = square(np.sort(np.concatenate([seld_at, np.asarray(seld_at) + 0.5e-9])), stop)
    return {"time": time, "v(p0)": p0, "v(p4)": np.full_like(time, 0.9), "v(out0)": out0, "v(seld)": seld}


def test_seld_lead_per_cycle():
    wave = strobe_waves([0.85e-9, 10.80e-9])
    assert inject.seld_lead(wave, 1.8, np.array([0.0, T_REF])) == pytest.approx(0.2e-9, abs=1e-12)


def test_seld_lead_late_strobe_is_negative():
    wave = strobe_waves([0.85e-9, 11.2e-9])
    assert inject.seld_lead(wave, 1.8, np.array([0.0, T_REF])) == pytest.approx(-0.15e-9, abs=1e-12)


def test_seld_lead_fails_without_a_strobe():
    wave = strobe_waves([0.85e-9])
    with pytest.raises(measure.MeasureError):
        inject.seld_lead(wave, 1.8, np.array([0.0, T_REF]))
