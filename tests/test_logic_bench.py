"""Logic bench: parsing of the harness log."""

import importlib.util
from pathlib import Path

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
