"""Logic bench: parsing of the harness log."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

GOOD = """logic: 3 cases
case cold_start_fcw8: pass: lock at cycle 745, worst |T1-T0| 1.5 ps
logic: a progress line
case bad_fcw: FAIL: FCW 9 refused, 8 kept (cycle 900) [state path TRACK]
case ring_stops: pass: EN low after 9 cycles
logic: done
"""


def test_cases_in_order_with_their_verdicts():
    cases = logic.parse(GOOD)
    assert [name for name, _, _ in cases] == ["cold_start_fcw8", "bad_fcw", "ring_stops"]
    assert [passed for _, passed, _ in cases] == [True, False, True]
    assert cases[1][2].startswith("FCW 9 refused")


def test_failures_counted_in_either_order():
    swapped = GOOD.replace("case bad_fcw: FAIL", "case bad_fcw: pass").replace(
        "case ring_stops: pass", "case ring_stops: FAIL")
    for text in (GOOD, swapped):
        assert sum(not passed for _, passed, _ in logic.parse(text)) == 1


@pytest.mark.parametrize("text, reason", [
    ("", "printed nothing"),
    (GOOD.replace("logic: 3 cases", "logic: three cases"), "case count"),
    (GOOD.replace("logic: 3 cases", "logic: 0 cases"), "no cases"),
    (GOOD.replace("logic: done\n", ""), "stopped after 3 of 3"),
    (GOOD.replace("logic: 3 cases", "logic: 4 cases"), "3 case lines against 4"),
    (GOOD.replace("case ring_stops", "case bad_fcw"), "twice"),
    (GOOD.replace("case bad_fcw: FAIL", "case bad_fcw: maybe"), "unparsed"),
    (GOOD + "case late: pass: x\n", "after the done line"),
    (GOOD.replace("logic: a progress line", "Segmentation fault"), "unparsed"),
])
def test_garbled_logs_fail(text, reason):
    with pytest.raises(logic.BenchError, match=reason):
        logic.parse(text)


# Noise table and noise figures

TABLE = """# generated
sources 0123abcd
corner tt band 4 lock_word 535.9 gain_ps 10.2 lag_ns 30.9 na_per_lsb 450.0
corner ss_hot band 5 lock_word 631.5 gain_ps 4.9 lag_ns 56.0 na_per_lsb 400.0
corner ff_cold band 2 lock_word 580.2 gain_ps 13.4 lag_ns 25.3 na_per_lsb 500.0
psd tt 1000 1e-5
psd tt 5e7 1e-9
psd ss_hot 1000 2e-5
psd ss_hot 5e7 2e-9
psd ff_cold 1000 3e-5
psd ff_cold 5e7 3e-9
"""


def test_noise_table_read():
    corners = logic.read_noise_table(TABLE)
    assert corners.pop("sources") == "0123abcd"
    assert sorted(corners) == ["ff_cold", "ss_hot", "tt"]
    assert corners["ss_hot"]["gain_ps"] == pytest.approx(4.9)
    assert corners["ff_cold"]["lag_ns"] == pytest.approx(25.3)
    assert list(corners["tt"]["frequencies"]) == [1000.0, 5e7]
    assert list(corners["ff_cold"]["psd"]) == pytest.approx([3e-5, 3e-9])


@pytest.mark.parametrize("change", [
    ("psd ff_cold 5e7 3e-9\n", ""),
    ("corner tt band 4", "corner tt bands 4"),
    ("psd tt 5e7 1e-9", "psd tt 500 1e-9"),
    ("psd ss_hot 5e7 2e-9", "psd ss_hot 5e7 -2e-9"),
    ("psd ss_hot 5e7 2e-9", "psd ss_hot 5e7 nan"),
    ("gain_ps 13.4", "gain_ps x"),
    ("psd tt 1000 1e-5\n", "psd tt 1000 1e-5\nspur tt 1\n"),
    ("corner ss_hot", "corner tt"),
    ("sources 0123abcd\n", ""),
    ("sources 0123abcd\n", "sources 0123abcd\nsources 4567\n"),
])
def test_noise_table_garbled(change):
    with pytest.raises(logic.BenchError):
        logic.read_noise_table(TABLE.replace(*change))


def test_noise_jitter_of_a_tone():
    cycles = np.arange(1 << 15)
    tone = 10.0 * np.sin(2 * np.pi * 2e6 * cycles * 10e-9)
    assert logic.noise_jitter(tone) == pytest.approx(3.5 / 8 * 10.0 / np.sqrt(2), rel=0.02)


def test_held_errors_follow_the_lag():
    step = np.ones(4)
    pole = np.exp(-10.0 / 30.9)
    expected = 10.2 * np.array([0.0, 1 - pole, 1 - pole ** 2, 1 - pole ** 3])
    assert logic.held_errors(step, 10.2, 30.9) == pytest.approx(expected)


def test_sources_digest_follows_every_source(tmp_path):
    for name in logic.NOISE_SOURCES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(name)
    first = logic.sources_digest(tmp_path)
    assert logic.sources_digest(tmp_path) == first
    (tmp_path / logic.NOISE_SOURCES[-1]).write_text("changed")
    assert logic.sources_digest(tmp_path) != first
    (tmp_path / logic.NOISE_SOURCES[0]).unlink()
    with pytest.raises(OSError):
        logic.sources_digest(tmp_path)
