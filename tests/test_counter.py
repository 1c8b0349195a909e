"""Counter bench measures against waveforms with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import counter  # noqa: E402

VDD = counter.VDD
T_STOP = counter.T_FIRST + (counter.CYCLES - 0.5) * counter.T_REF + 0.3
TIME = np.arange(0.0, T_STOP + 0.005, 0.005) * 1e-9


def pulses(starts, width, ramp=0.02):
    """Trapezoid pulses on TIME that cross VDD / 2 at each start (ns) and width later."""
    t = TIME * 1e9
    wave = np.zeros_like(t)
    for start in starts:
        wave = np.maximum(wave, np.clip(np.minimum(t - start, start + width - t) / ramp + 0.5, 0.0, 1.0))
    return (VDD * wave).tolist()


def source_rises(period=1.25, per_cycle=8):
    """CK rises at the source for a ring on frequency, cut like the bench cuts them."""
    rises = [counter.T_FIRST + c * counter.T_REF + counter.T_INJ + n * period
             for c in range(counter.CYCLES) for n in range(per_cycle)]
    return [r for r in rises if r < T_STOP - 0.3]


def extractor_waves(rises, e1_edges=None, e2_edges=None, skew=0.05, delay=0.1, width=0.35):
    """CK at the pin a skew after the source, and E1, E2 a delay after the CK pin edges they follow."""
    want1, want2 = counter.expected_pulses(counter.T_REF, counter.CYCLES, rises, counter.K)
    e1_edges = want1 if e1_edges is None else e1_edges
    e2_edges = want2 if e2_edges is None else e2_edges
    return {
        "time": TIME.tolist(),
        "ck": pulses([r + skew for r in rises], 0.5),
        "e1": pulses([r + skew + delay for r in e1_edges], width),
        "e2": pulses([r + skew + delay for r in e2_edges], width),
    }


# Rising edges

def test_rising_ignores_falling_edges():
    times = [0.0, 0.2e-9, 2.0e-9, 2.2e-9, 4.0e-9]
    values = [0.0, 1.2, 0.0, 1.2, 0.0]
    assert counter.rising(times, values, 0.6) == pytest.approx([0.1, 2.1])


def test_rising_of_800_mhz_clock():
    edges = counter.rising(TIME.tolist(), pulses(1.0 + 1.25 * np.arange(8), 0.625), VDD / 2)
    assert edges == pytest.approx(1.0 + 1.25 * np.arange(8), abs=1e-6)


def test_rising_counts_a_sample_on_the_level():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    assert counter.rising(times, [0.0, 0.6, 0.6, 1.2], 0.6) == pytest.approx([1.0])


@pytest.mark.parametrize("times, values, level", [
    ([], [], 0.6),
    ([0.0], [0.0], 0.6),
    ([0.0, 1e-9, 2e-9], [0.0, 1.2], 0.6),
    ([0.0, 1e-9], [0.0, 1.2, 0.0], 0.6),
    ([0.0, 1e-9, 2e-9], [0.0, math.nan, 1.2], 0.6),
    ([0.0, math.nan, 2e-9], [0.0, 1.2, 0.0], 0.6),
    ([0.0, 2e-9, 1e-9], [0.0, 1.2, 0.0], 0.6),
    ([0.0, 1e-9, 2e-9], [0.0, 1.2, 0.0], math.nan),
])
def test_rising_garbled(times, values, level):
    with pytest.raises(counter.SimulationError):
        counter.rising(times, values, level)


# Level at a time

def test_level_at_either_side_of_an_edge():
    time = TIME.tolist()
    rise = pulses([5.0], 50.0)
    fall = [VDD - v for v in rise]
    assert counter.level_at(time, rise, 4.9) is False
    assert counter.level_at(time, rise, 5.1) is True
    assert counter.level_at(time, fall, 4.9) is True
    assert counter.level_at(time, fall, 5.1) is False


def test_level_at_takes_the_next_sample():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    values = [0.0, 0.6 * VDD, 0.4 * VDD, VDD]
    assert counter.level_at(times, values, 1.0) is True
    assert counter.level_at(times, values, 1.5) is False


@pytest.mark.parametrize("times, values, t_ns", [
    ([0.0, 1e-9, 2e-9], [0.0, VDD, VDD], 2.5),
    ([], [], 1.0),
    ([0.0, 1e-9, 2e-9], [0.0, math.nan, VDD], 0.5),
    ([0.0, 1e-9, 2e-9], [0.0, VDD], 1.5),
    ([0.0, 1e-9], [0.0, VDD, VDD], 0.5),
])
def test_level_at_garbled(times, values, t_ns):
    with pytest.raises(counter.SimulationError):
        counter.level_at(times, values, t_ns)


# Supply power

def supply(current):
    time = np.linspace(0.0, 10e-9, 1001)
    return {"time": time.tolist(), "idd": current(time).tolist()}


def test_supply_power_of_constant_current():
    waves = supply(lambda t: np.full_like(t, -2e-3))
    assert counter.supply_power(waves, 1.0, 9.0) == pytest.approx(2e-3 * VDD * 1e3)


def test_supply_power_sign_follows_the_current():
    waves = supply(lambda t: np.full_like(t, 2e-3))
    assert counter.supply_power(waves, 1.0, 9.0) == pytest.approx(-2e-3 * VDD * 1e3)


@pytest.mark.parametrize("window, milliamps", [((1.0, 4.0), 1.0), ((6.0, 9.0), 3.0), ((3.0, 7.0), 2.0)])
def test_supply_power_in_its_window(window, milliamps):
    waves = supply(lambda t: np.where(t < 5e-9, -1e-3, -3e-3))
    assert counter.supply_power(waves, *window) == pytest.approx(milliamps * VDD, rel=5e-3)


@pytest.mark.parametrize("change, window", [
    ("none", (5.0, 20.0)),
    ("none", (8.0, 2.0)),
    ("none", (4.0, 4.0)),
    ("nan", (1.0, 9.0)),
    ("short", (1.0, 9.0)),
])
def test_supply_power_garbled(change, window):
    waves = supply(lambda t: np.full_like(t, -2e-3))
    if change == "nan":
        waves["idd"][500] = math.nan
    elif change == "short":
        waves["idd"] = waves["idd"][:-10]
    with pytest.raises(counter.SimulationError):
        counter.supply_power(waves, *window)


def test_supply_power_missing_current():
    with pytest.raises(KeyError):
        counter.supply_power({"time": [0.0, 1e-9]}, 0.0, 1.0)


# Owner of a pulse

@pytest.mark.parametrize("edge, found", [(2.3, 2.0), (2.0, 2.0), (3.1, 3.0), (2.5, None), (0.5, None)])
def test_owner(edge, found):
    assert counter.owner(edge, [1.0, 2.0, 3.0]) == found


@pytest.mark.parametrize("edge, ck", [(2.3, [1.0, 3.0, 2.0]), (2.3, [2.0, 1.0, 3.0]), (math.nan, [1.0, 2.0])])
def test_owner_garbled(edge, ck):
    with pytest.raises(counter.SimulationError):
        counter.owner(edge, ck)


# Expected pulses

def test_expected_pulses_fcw_8():
    e1, e2 = counter.expected_pulses(counter.T_REF, counter.CYCLES, source_rises(), 7)
    assert e1 == pytest.approx([22.4, 29.9, 42.4, 49.9])
    assert e2 == pytest.approx([23.65, 31.15, 43.65, 51.15])


def test_expected_pulses_track_inside_the_cycle():
    e1, e2 = counter.expected_pulses(counter.T_REF, counter.CYCLES, source_rises(), 3)
    assert e1 == pytest.approx([22.4, 24.9, 42.4, 44.9])
    assert e2 == pytest.approx([23.65, 26.15, 43.65, 46.15])


@pytest.mark.parametrize("change", ["unsorted", "nan", "few", "no_next"])
def test_expected_pulses_garbled(change):
    rises = source_rises()
    if change == "unsorted":
        rises[17], rises[18] = rises[18], rises[17]
    elif change == "nan":
        rises[20] = math.nan
    elif change == "few":
        rises = [r for r in rises if not 21.0 < r < 23.0]
    else:
        rises = [r for r in rises if r < 51.0]
    with pytest.raises((counter.SimulationError, IndexError)):
        counter.expected_pulses(counter.T_REF, counter.CYCLES, rises, 7)


def test_expected_pulses_needs_a_cycle():
    with pytest.raises(counter.SimulationError):
        counter.expected_pulses(counter.T_REF, 2, source_rises(), 7)


# Edge check

def test_check_edges_passes_right_pulses():
    rises = source_rises()
    waves = extractor_waves(rises)
    assert counter.check_edges(waves, rises, counter.T_REF, counter.CYCLES, counter.K) is None


def test_check_edges_ignores_pulses_before_cycle_2():
    rises = source_rises()
    want1, _ = counter.expected_pulses(counter.T_REF, counter.CYCLES, rises, counter.K)
    waves = extractor_waves(rises, e1_edges=[rises[1], rises[9]] + want1)
    assert counter.check_edges(waves, rises, counter.T_REF, counter.CYCLES, counter.K) is None


def test_check_edges_wrong_ck_edge():
    rises = source_rises()
    want1, _ = counter.expected_pulses(counter.T_REF, counter.CYCLES, rises, counter.K)
    moved = [rises[rises.index(want1[0]) + 1]] + want1[1:]
    problem = counter.check_edges(extractor_waves(rises, e1_edges=moved), rises, counter.T_REF,
                                  counter.CYCLES, counter.K)
    assert problem is not None and problem.startswith("E1 pulse at")


def test_check_edges_missing_pulse():
    rises = source_rises()
    _, want2 = counter.expected_pulses(counter.T_REF, counter.CYCLES, rises, counter.K)
    problem = counter.check_edges(extractor_waves(rises, e2_edges=want2[:-1]), rises, counter.T_REF,
                                  counter.CYCLES, counter.K)
    assert problem == "E2 gave 3 pulses, 4 expected"


def test_check_edges_inverted_pulses():
    rises = source_rises()
    waves = extractor_waves(rises)
    waves["e1"] = [VDD - v for v in waves["e1"]]
    problem = counter.check_edges(waves, rises, counter.T_REF, counter.CYCLES, counter.K)
    assert problem is not None and problem.startswith("E1 pulse at")


def test_check_edges_ck_count():
    rises = source_rises()
    waves = extractor_waves(rises)
    problem = counter.check_edges(waves, rises[:-1], counter.T_REF, counter.CYCLES, counter.K)
    assert problem == f"CK has {len(rises)} edges, source has {len(rises) - 1}"


@pytest.mark.parametrize("change", ["no_e2", "nan_ck"])
def test_check_edges_garbled(change):
    rises = source_rises()
    waves = extractor_waves(rises)
    if change == "no_e2":
        del waves["e2"]
    else:
        waves["ck"][3000] = math.nan
    with pytest.raises((counter.SimulationError, KeyError)):
        counter.check_edges(waves, rises, counter.T_REF, counter.CYCLES, counter.K)


# Flags after TRACK

def flag_waves(fast, slow):
    return {"time": TIME.tolist(), "fast": pulses(*fast), "slow": pulses(*slow)}


def test_flags_read_mid_cycle_after_track():
    waves = flag_waves(([35.5], 1.0), ([55.5], 5.0))
    assert counter.flags_after_track(waves, counter.T_REF, counter.CYCLES) == [(True, False), (False, True)]


def test_flags_not_read_at_the_slot_edges():
    waves = flag_waves(([30.5, 50.5], 1.0), ([25.5, 45.5], 1.0))
    assert counter.flags_after_track(waves, counter.T_REF, counter.CYCLES) == [(False, False), (False, False)]


@pytest.mark.parametrize("change", ["no_slot", "short", "nan"])
def test_flags_garbled(change):
    waves = flag_waves(([35.5], 1.0), ([55.5], 5.0))
    cycles = counter.CYCLES
    if change == "no_slot":
        cycles = 3
    elif change == "short":
        waves = {name: values[:10000] for name, values in waves.items()}
    else:
        waves["slow"] = [math.nan] * len(waves["slow"])
    with pytest.raises(counter.SimulationError):
        counter.flags_after_track(waves, counter.T_REF, cycles)


# Counting frequency search

@pytest.mark.parametrize("limit", [1.0, 2.0, 3.3])
def test_highest_frequency_brackets_the_limit(monkeypatch, limit):
    monkeypatch.setattr(counter, "works_at", lambda setup, f: f < limit)
    found, bounded = counter.highest_frequency(None)
    assert bounded is True
    assert limit - 0.025 <= found < limit


def test_highest_frequency_lower_bound(monkeypatch):
    monkeypatch.setattr(counter, "works_at", lambda setup, f: True)
    found, bounded = counter.highest_frequency(None)
    assert bounded is False
    assert 3.0 < found <= 4.0


def test_highest_frequency_fails_at_800_mhz(monkeypatch):
    monkeypatch.setattr(counter, "works_at", lambda setup, f: f < 0.7)
    with pytest.raises(counter.SimulationError):
        counter.highest_frequency(None)


# Flag cases

@pytest.mark.parametrize("flags, missed", [
    ([(True, False), (True, False)], 0),
    ([(True, False), (False, False)], 1),
    ([(False, True), (False, True)], 1),
])
def test_flag_case_counts_a_miss(monkeypatch, flags, missed):
    periods = []

    def run_case(setup, name, period, t_ref, check_pulses):
        periods.append(period)
        return None, flags, 0.25

    monkeypatch.setattr(counter, "run_case", run_case)
    assert counter.flag_case(None, ("fast_5", 1.05, (True, False))) == (missed, 0.25)
    assert periods == pytest.approx([1.0 / 0.84])


# Strobe, slot flop and capture

STROBE_STOP = counter.T_FIRST + (counter.STROBE_CYCLES - 0.5) * counter.T_REF + 0.3
STROBE_TIME = np.arange(0.0, STROBE_STOP + 0.005, 0.005)


def levels(changes, ramp=0.02):
    """A wave on STROBE_TIME that takes each (time in ns, level) in turn, from low."""
    wave = np.zeros_like(STROBE_TIME)
    for t_change, level in sorted(changes):
        step = np.clip((STROBE_TIME - t_change) / ramp + 0.5, 0.0, 1.0)
        wave = wave + (VDD * level - wave) * step
    return wave.tolist()


def strobe_waves(fcw=8, strobe_edge=None, slot_edge=3, extra_strobe=False, still_cycle=None, swap=False):
    """Extractor waves with known answers: CK injected on frequency, S after each clear, STB, T, QC and TC."""
    period = counter.T_REF / fcw
    rises = counter.injected_clock(counter.T_REF, period, counter.STROBE_CYCLES)
    skew, delay = 0.05, 0.3
    strobe_edge = counter.strobe_edge(fcw) if strobe_edge is None else strobe_edge
    own = [[r for r in rises if c * counter.T_REF + counter.T_FIRST <= r < (c + 1) * counter.T_REF + counter.T_FIRST]
           for c in range(counter.STROBE_CYCLES)]
    ck = pulses_on([r + skew for r in rises], period / 2)
    s = pulses_on([edges[0] + skew + 0.2 for edges in own], 0.8 * period)
    strobe, slot, capture_q, capture_t = [], [], [], []
    level = 0
    for c, edges in enumerate(own):
        strobe.append((edges[strobe_edge] + skew + delay, 1))
        if extra_strobe and c == 4:
            strobe += [(edges[strobe_edge] + skew + delay + 0.8 * period, 0),
                       (edges[strobe_edge + 1] + skew + delay, 1)]
        if c + 1 < len(own):
            strobe.append((own[c + 1][1] + skew + delay, 0))
        if c >= 2 and c != still_cycle:
            level = 1 - level
            slot.append((edges[slot_edge] + skew + delay, level))
        taken = edges[strobe_edge] + skew + delay + 0.2
        q_bit, t_bit = (c % 2, level) if not swap else (level, c % 2)
        capture_q.append((taken, q_bit))
        capture_t.append((taken, t_bit))
    return {"time": (STROBE_TIME * 1e-9).tolist(), "ck": ck, "s": s, "stb": levels(strobe),
            "t": levels(slot), "qc": levels(capture_q), "tc": levels(capture_t)}


def pulses_on(starts, width, ramp=0.02):
    t = STROBE_TIME
    wave = np.zeros_like(t)
    for start in starts:
        wave = np.maximum(wave, np.clip(np.minimum(t - start, start + width - t) / ramp + 0.5, 0.0, 1.0))
    return (VDD * wave).tolist()


@pytest.mark.parametrize("fcw", [6, 8])
def test_strobe_right(fcw):
    assert counter.check_strobe(strobe_waves(fcw), counter.T_REF, counter.STROBE_CYCLES, fcw) == []


def test_strobe_edge_is_floor_half_fcw_plus_one():
    assert [counter.strobe_edge(fcw) for fcw in (6, 7, 8)] == [4, 4, 5]


@pytest.mark.parametrize("fcw, wrong", [(8, 4), (8, 6), (6, 5), (6, 3)])
def test_strobe_on_the_wrong_edge(fcw, wrong):
    problems = counter.check_strobe(strobe_waves(fcw, strobe_edge=wrong), counter.T_REF, counter.STROBE_CYCLES, fcw)
    assert any("not on edge" in problem for problem in problems)


def test_second_strobe_in_a_cycle():
    problems = counter.check_strobe(strobe_waves(8, extra_strobe=True), counter.T_REF, counter.STROBE_CYCLES, 8)
    assert any("2 strobes" in problem for problem in problems)


@pytest.mark.parametrize("edge", [2, 4])
def test_slot_flop_on_the_wrong_edge(edge):
    problems = counter.check_strobe(strobe_waves(8, slot_edge=edge), counter.T_REF, counter.STROBE_CYCLES, 8)
    assert any("not on edge 3" in problem for problem in problems)


def test_slot_flop_that_skips_a_cycle():
    problems = counter.check_strobe(strobe_waves(8, still_cycle=4), counter.T_REF, counter.STROBE_CYCLES, 8)
    assert any("moved 0 times" in problem for problem in problems)
    assert any("capture read" in problem for problem in problems)


def test_capture_with_qc_and_tc_swapped():
    problems = counter.check_strobe(strobe_waves(8, swap=True), counter.T_REF, counter.STROBE_CYCLES, 8)
    assert any("capture read" in problem for problem in problems)


def test_strobe_without_clears():
    waves = strobe_waves(8)
    waves["s"] = [0.0] * len(waves["s"])
    problems = counter.check_strobe(waves, counter.T_REF, counter.STROBE_CYCLES, 8)
    assert problems and "clears seen" in problems[0]


@pytest.mark.parametrize("name", ["stb", "tc", "ck"])
def test_strobe_garbled(name):
    waves = strobe_waves(8)
    waves[name] = waves[name][:-10]
    with pytest.raises(counter.SimulationError):
        counter.check_strobe(waves, counter.T_REF, counter.STROBE_CYCLES, 8)
