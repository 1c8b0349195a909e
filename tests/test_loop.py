"""Code search of the loop bench against a known ring."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

TARGET = 800e6


def ring(band, word):
    """A ring whose bands step 8 % and whose word adds 0.3 MHz an LSB."""
    return 560e6 * 1.08 ** band + 0.3e6 * word


def many(function):
    """A probe that takes a list of settings, as the bench's side-by-side runs do."""
    return lambda settings, name: [function(band, word) for band, word in settings]


@pytest.mark.parametrize("offset", [0.0, 40e6, -40e6])
def test_search_finds_band_and_word(offset):
    probe = many(lambda band, word: ring(band, word) + offset)
    band, word, slope = loop.search_parallel(probe, TARGET)
    assert abs(ring(band, word) + offset - TARGET) <= 0.3e6
    assert slope == pytest.approx(0.3e6)
    mids = {b: ring(b, 544) + offset for b in range(8)}
    assert abs(mids[band] - TARGET) <= min(abs(f - TARGET) for f in mids.values()) + 25e6


def test_search_fails_when_ring_stops():
    with pytest.raises(SystemExit):
        loop.search_parallel(many(lambda band, word: float("nan")), TARGET)


def test_search_fails_when_tuning_is_reversed():
    with pytest.raises(SystemExit):
        loop.search_parallel(many(lambda band, word: 560e6 * 1.08 ** band - 0.3e6 * (word - 544)), TARGET)


def test_search_fails_out_of_reach():
    with pytest.raises(SystemExit):
        loop.search_parallel(many(lambda band, word: 300e6 + 1e3 * word), TARGET)


@pytest.mark.parametrize("word,expected", [(0, (0, 0)), (544, (16, 32)), (63, (0, 63)), (64, (1, 32)),
                                          (1055, (31, 63))])
def test_split_code(word, expected):
    assert loop.split_code(word) == expected


def test_split_code_keeps_the_sum():
    for word in range(0, 1056, 7):
        m, l = loop.split_code(word)
        assert 32 * m + l == word and 0 <= l <= 63 and 0 <= m <= 31


def test_read_codes(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("# time_s step band m l dc df\n5.0e-09 1 6 13 51 3 14\n1.5e-08 0 6 13 52 3 14\n")
    rows = loop.read_codes(path)
    assert rows[1][:6] == [0, 6, 13, 52, 3, 14]
    assert rows[1][6] == pytest.approx(1.5e-8)


@pytest.mark.parametrize("text", ["", "# only a title\n", "5.0e-09 1 6 13 51 3\n", "5.0e-09 1 6 x 51 3 14\n"])
def test_read_codes_garbled(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises((loop.measure.MeasureError, ValueError)):
        loop.read_codes(path)


def ladder_rows(step=0.06, fine=0.0032):
    """DCDL delays in ring periods: coarse codes at mid fine code, and the fine ends at the fine code."""
    rows = [(dc, loop.LADDER_DF, 0.65 + step * dc) for dc in range(18)]
    centre = 0.65 + step * loop.FINE_DC
    return rows + [(loop.FINE_DC, 0, centre - 16 * fine), (loop.FINE_DC, 31, centre + 15 * fine)]


@pytest.mark.parametrize("lock,slope", [(550.4, 11.7e-12), (557.0, 22e-12), (548.2, 5e-12)])
def test_injected_code_interpolates(monkeypatch, lock, slope):
    runs = lambda setup, fcw, band, words: [(slope * (word - lock), ladder_rows()) for word in words]
    monkeypatch.setattr(loop, "injected_runs", runs)
    word, found, _ = loop.find_injected_code(None, 8, 6, 551)
    assert word == round(lock)
    assert found == pytest.approx(slope)


@pytest.mark.parametrize("slope", [-11.7e-12, 0.0])
def test_injected_code_fails_on_a_reversed_top(monkeypatch, slope):
    monkeypatch.setattr(loop, "injected_runs",
                        lambda setup, fcw, band, words: [(slope * word, ladder_rows()) for word in words])
    with pytest.raises(SystemExit):
        loop.find_injected_code(None, 8, 6, 551)


def test_dcdl_preset_meets_the_period():
    # DC 6 at mid code is 1.01 periods, so DF moves 0.01 / 0.0032 = 3 steps down
    assert loop.dcdl_preset(ladder_rows()) == (6, 13)


@pytest.mark.parametrize("rows", [ladder_rows(step=0.01), ladder_rows(fine=-0.003), ladder_rows()[:1]])
def test_dcdl_preset_fails_outside_its_reach(rows):
    with pytest.raises(SystemExit):
        loop.dcdl_preset(rows)


def test_edges_are_numbered_from_the_injected_edge():
    clock = np.arange(20) * 1.25e-9
    assert loop.edge_number(clock, 3, clock[4] + 0.2e-9) == 1
    assert loop.edge_number(clock, 3, clock[10] + 0.5e-9) == 7
    with pytest.raises(loop.measure.MeasureError):
        loop.edge_number(clock, 3, -1e-9)


def test_edge_check_counts_wrong_slots():
    rows = [{"ref": 0.0, "cal": (1, 2, 1.2e-9, 2e-9), "track": (7, 8, 1.2e-9, 9e-9)},
            {"ref": 2e-8, "cal": (0, 1, 1.2e-9, 2e-8), "track": (1, 2, None, None)}]
    assert loop.edge_check(rows, 8) == 2
    assert loop.edge_check(rows[:1], 8) == 0
    assert loop.edge_check(rows[:1], 6) == 1


def test_pass_split_pairs_only_equal_codes():
    codes = [[0, 4, 15, 57, 6, 12, 1e-9], [1, 4, 15, 57, 6, 12, 15e-9], [0, 4, 15, 57, 6, 13, 25e-9],
             [1, 4, 15, 57, 6, 13, 35e-9]]
    rows = [{"ref": 0.0, "cal": (1, 2, 1.250e-9, 2e-9), "track": (7, 8, 1.247e-9, 9e-9)},
            {"ref": 2e-8, "cal": (1, 2, 1.252e-9, 22e-9), "track": (7, 8, 1.244e-9, 29e-9)}]
    splits = loop.pass_split(rows, codes)
    # 2 ns and 9 ns share DF 12; 9 ns and 22 ns share DF 12 too; 22 and 29 ns do not
    assert splits * 1e12 == pytest.approx([-3.0, -5.0])


def test_a_run_that_left_track_is_void():
    wrapper = (Path(__file__).resolve().parents[1] / "cosim/loop_cosim.sv").read_text()
    assert "the logic left TRACK at" in wrapper
    loop.left_track("loop_cosim: TRACK from 55.2 ns\n")
    with pytest.raises(SystemExit):
        loop.left_track("loop_cosim: the logic left TRACK at 215.2 ns, the count is tied to K and the run is void\n")


def test_held_cycles_need_a_steady_dcdl():
    times = np.arange(1, 13) * 1e-8
    table = np.column_stack([times, np.full(12, 2e-12), np.full(12, 1.25e-9), np.full(12, 0.75e-9)])
    counts = np.full(12, 8)
    steady = [[0, 4, 15, 57, 6, 5 + (n % 2), n * 1e-8 + 5e-9] for n in range(13)]
    assert loop.trailing_held(table, counts, steady, 8) == 12
    climbing = [[0, 4, 15, 57, 4, 16 - n, n * 1e-8 + 5e-9] for n in range(13)]
    assert loop.trailing_held(table, counts, climbing, 8) == 3
    table[-5, 1] = 16e-12
    assert loop.trailing_held(table, counts, steady, 8) == 4
