"""Measurement code against waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

T_REF = 10e-9
FCW = 8


def ring_edges(error, cycles, t_inj=0.3e-9):
    """Edges of an injected ring with T1 - T0 = error: FCW - 1 periods of T0, then T1."""
    t0 = (T_REF - error) / FCW
    edges = []
    for cycle in range(cycles):
        start = cycle * T_REF + t_inj
        edges += [start + n * t0 for n in range(FCW)]
    return np.array(edges), t0


def square(period, duty, stop, step=1e-12, swing=1.2, edge=20e-12):
    """Trapezoid clock with a given duty cycle."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time, period)
    high = duty * period
    wave = np.clip(np.minimum(phase, high - phase) / edge + 0.5, 0.0, 1.0)
    return time, swing * wave


def test_crossings_rise_and_fall():
    time = np.linspace(0, 3.5e-9, 3501)
    wave = np.where(np.mod(time, 2e-9) < 1e-9, 1.0, 0.0)
    rises = measure.crossings(time, wave, 0.5, "rise")
    falls = measure.crossings(time, wave, 0.5, "fall")
    assert rises == pytest.approx([2e-9], abs=2e-12)
    assert falls == pytest.approx([1e-9, 3e-9], abs=2e-12)


def test_crossings_unknown_edge():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_frequency_of_800_mhz():
    edges = np.arange(40) * 1.25e-9
    assert measure.frequency(edges) == pytest.approx(800e6, rel=1e-9)


def test_frequency_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.frequency([0.0, 1e-9])


@pytest.mark.parametrize("error", [+12e-12, -12e-12, +30e-12])
def test_injection_periods_sign_and_size(error):
    edges, t0 = ring_edges(error, 6)
    refs = np.arange(1, 6) * T_REF
    cycles = measure.injection_periods(edges, refs, FCW)
    assert cycles[:, 1] == pytest.approx(error, abs=1e-15)
    assert cycles[:, 2] == pytest.approx(t0, rel=1e-9)


def test_injection_periods_gives_injection_delay():
    edges, _ = ring_edges(0.0, 4, t_inj=0.3e-9)
    refs = np.arange(1, 4) * T_REF
    cycles = measure.injection_periods(edges, refs, FCW)
    assert cycles[:, 3] == pytest.approx(0.3e-9, abs=1e-15)


def test_injection_periods_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.injection_periods([1e-9, 2e-9], [5e-9], FCW)


def test_lock_cycle_finds_settling():
    errors = [40e-12, -30e-12, 20e-12, 10e-12, -8e-12, 5e-12, -6e-12, 4e-12]
    assert measure.lock_cycle(errors, 15e-12, 4) == 3


def test_lock_cycle_reports_no_lock():
    errors = [5e-12] * 6 + [20e-12, 5e-12]
    assert measure.lock_cycle(errors, 15e-12, 4) is None


def test_lock_cycle_needs_enough_cycles():
    with pytest.raises(measure.MeasureError):
        measure.lock_cycle([1e-12, 2e-12], 15e-12, 4)


@pytest.mark.parametrize("values", [[3.0, -7.0, 5.0], [-7.0, 5.0, 3.0], [5.0, 3.0, -7.0]])
def test_worst_abs_in_any_order(values):
    assert measure.worst_abs(values) == 7.0


def test_mean_power_of_constant_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, 2e-3)
    assert measure.mean_power(time, current, 1.8, 1e-9, 9e-9) == pytest.approx(3.6e-3)


def test_mean_power_window_outside():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, time, 1.8, 5e-9, 20e-9)


@pytest.mark.parametrize("share", [0.47, 0.53])
def test_duty_of_known_clock(share):
    time, wave = square(1.25e-9, share, 20e-9)
    assert measure.duty(time, wave, 0.6) == pytest.approx(share, abs=2e-3)


def test_edges_per_cycle():
    edges, _ = ring_edges(0.0, 4)
    refs = np.arange(0, 4) * T_REF
    assert list(measure.edges_per_cycle(edges, refs)) == [FCW, FCW, FCW]


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 0.1\n 1e-9 0.2\n 2e-9 0.3\n")
    table = measure.read_wrdata(path)
    assert list(table) == ["time", "v(a)"]
    assert table["v(a)"][2] == pytest.approx(0.3)


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n 0 0.1\n",
    " time v(a)\n 0 0.1\n 1e-9\n 2e-9 0.3\n",
    " time v(a)\n 0 0.1\n 1e-9 abc\n 2e-9 0.3\n",
    " time v(a)\n 0 0.1\n 1e-9 nan\n 2e-9 0.3\n",
    " time v(a)\n 1e-9 0.1\n 0 0.2\n 2e-9 0.3\n",
])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.txt")


def pair(frequency, swing, ripple=0.0, offset=0.6, samples=20000, stop=50e-9):
    """A complementary pair at a frequency, or a latched pair when the swing is zero."""
    time = np.linspace(0.0, stop, samples)
    wave = swing / 2 * np.sin(2 * np.pi * frequency * time)
    noise = ripple * np.sin(2 * np.pi * 8.471e9 * time)
    return time, offset + wave + noise, offset - wave - noise


def test_ring_frequency_of_a_running_pair():
    time, node, complement = pair(800e6, 1.2)
    assert measure.ring_frequency(time, node, complement, 1.2, 5e-9) == pytest.approx(800e6, rel=1e-3)


def test_ring_frequency_fails_on_a_latched_pair():
    # Both nodes near VR/2 with a small ripple still cross each other
    time, node, complement = pair(800e6, 0.0, ripple=0.003)
    with pytest.raises(measure.MeasureError, match="stopped or latched"):
        measure.ring_frequency(time, node, complement, 1.2, 5e-9)


def test_ring_frequency_fails_on_a_short_swing_in_either_node():
    time, node, complement = pair(800e6, 1.2)
    for short in (node, complement):
        flat = np.full_like(short, 0.6)
        args = (flat, complement) if short is node else (node, flat)
        with pytest.raises(measure.MeasureError, match="stopped or latched"):
            measure.ring_frequency(time, *args, 1.2, 5e-9)


@pytest.mark.parametrize("low,high,passes", [(0.0, 1.2, True), (0.0, 0.61, True), (0.0, 0.59, False),
                                             (0.59, 0.0, False)])
def test_check_swing_against_half_the_supply(low, high, passes):
    if passes:
        assert measure.check_swing(low, high, 1.2, "node") == pytest.approx(high - low)
    else:
        with pytest.raises(measure.MeasureError):
            measure.check_swing(low, high, 1.2, "node")


@pytest.mark.parametrize("low,high,supply", [(float("nan"), 1.2, 1.2), (0.0, 1.2, 0.0), (0.0, float("inf"), 1.2)])
def test_check_swing_fails_on_garbled_figures(low, high, supply):
    with pytest.raises(measure.MeasureError):
        measure.check_swing(low, high, supply, "node")
