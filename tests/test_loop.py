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


@pytest.mark.parametrize("offset", [0.0, 40e6, -40e6])
def test_search_finds_band_and_word(offset):
    probe = lambda band, word, name: ring(band, word) + offset
    band, word, slope = loop.search_codes(probe, TARGET)
    assert abs(ring(band, word) + offset - TARGET) <= 0.3e6
    assert slope == pytest.approx(0.3e6)
    mids = {b: ring(b, 544) + offset for b in range(8)}
    assert abs(mids[band] - TARGET) <= min(abs(f - TARGET) for f in mids.values()) + 25e6


def test_search_fails_when_ring_stops():
    probe = lambda band, word, name: float("nan")
    with pytest.raises(SystemExit):
        loop.search_codes(probe, TARGET)


def test_search_fails_when_tuning_is_reversed():
    probe = lambda band, word, name: 560e6 * 1.08 ** band - 0.3e6 * (word - 544)
    with pytest.raises(SystemExit):
        loop.search_codes(probe, TARGET)


def test_search_fails_out_of_reach():
    probe = lambda band, word, name: 300e6 + 1e3 * word
    with pytest.raises(SystemExit):
        loop.search_codes(probe, TARGET)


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


@pytest.mark.parametrize("lock,slope", [(550.4, 11.7e-12), (557.0, 22e-12), (548.2, 5e-12)])
def test_injected_code_interpolates(monkeypatch, lock, slope):
    errors = lambda setup, band, words, dcdl: [slope * (word - lock) for word in words]
    monkeypatch.setattr(loop, "injected_errors", errors)
    word, found = loop.find_injected_code(None, 6, 551, (4, 8))
    assert word == round(lock)
    assert found == pytest.approx(slope)


@pytest.mark.parametrize("slope", [-11.7e-12, 0.0])
def test_injected_code_fails_on_a_reversed_top(monkeypatch, slope):
    monkeypatch.setattr(loop, "injected_errors", lambda setup, band, words, dcdl: [slope * word for word in words])
    with pytest.raises(SystemExit):
        loop.find_injected_code(None, 6, 551, (4, 8))
