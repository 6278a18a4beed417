"""Tests of korro.waveform on the wrdata files made by tests/cases/make_cases.py."""

from pathlib import Path

import numpy as np
import pytest

from korro.cli import main
from korro.waveform import (WaveformError, crossings, frequency, high_low_times,
                            read_wrdata, worst)

CASES = Path(__file__).parent / "cases"
P = 1.234e-3            # period of the square wave in square_glitch.txt
LO, HI = 0.6, 1.2       # comparator band, mid 0.9 V
RISES = (np.arange(5) + 0.2) * P
FALLS = (np.arange(5) + 0.6) * P


def glitched(column=1):
    return read_wrdata(CASES / "square_glitch.txt", column)


def test_frequency_of_glitched_wave():
    assert frequency(*glitched(), LO, HI) == pytest.approx(1 / P, rel=1e-3)
    assert frequency(*glitched(), LO, HI, edge="fall", periods=2) == pytest.approx(1 / P, rel=1e-3)


def test_edge_times_of_glitched_wave():
    t, v = glitched()
    np.testing.assert_allclose(crossings(t, v, LO, HI, "rise"), RISES, rtol=0, atol=1e-3 * P)
    np.testing.assert_allclose(crossings(t, v, LO, HI, "fall"), FALLS, rtol=0, atol=1e-3 * P)


def test_back_step_is_timed_on_last_approach():
    # the first mid crossing of rise 2 is early by far more than the tolerance above
    t, v = glitched()
    first = t[(t > 2 * P) & (v >= 0.9)][0]
    assert 2.2 * P - first > 0.01 * P


def test_inverted_wave_swaps_edges():
    t, v = glitched(column=3)
    rises = crossings(t, v, LO, HI, "rise")
    np.testing.assert_allclose(rises, FALLS, rtol=0, atol=1e-3 * P)
    np.testing.assert_allclose(crossings(t, v, LO, HI, "fall"), RISES, rtol=0, atol=1e-3 * P)
    assert np.max(np.abs(rises - RISES)) > 0.1 * P


def test_high_low_times():
    high, low = high_low_times(*glitched(), LO, HI)
    assert high == pytest.approx(0.4 * P, rel=1e-3)
    assert low == pytest.approx(0.6 * P, rel=1e-3)


def test_periods_beyond_waveform():
    with pytest.raises(WaveformError, match="only 4 full periods"):
        frequency(*glitched(), LO, HI, periods=5)


def test_truncated_and_stopped_ring():
    with pytest.raises(WaveformError, match="ring stopped or waveform truncated: 2 edges"):
        frequency(*read_wrdata(CASES / "square_truncated.txt"), LO, HI)
    flat = read_wrdata(CASES / "flat.txt")
    with pytest.raises(WaveformError, match="ring stopped or waveform truncated: 0 edges"):
        frequency(*flat, LO, HI)
    with pytest.raises(WaveformError, match="no full high and low pulse"):
        high_low_times(*flat, LO, HI)


def test_band_must_be_ordered():
    with pytest.raises(WaveformError, match="lo < hi"):
        crossings(*glitched(), HI, LO)


@pytest.mark.parametrize("name, words", [
    ("missing.txt", r"missing\.txt: no such file"),
    ("empty.txt", r"empty\.txt: empty file"),
    ("garbled_text.txt", r"garbled_text\.txt:3: non-numeric token 'Error:'"),
    ("garbled_ragged.txt", r"garbled_ragged\.txt:3: ragged row: 1 columns, expected 2"),
    ("time_backwards.txt", r"time_backwards\.txt:3: time .* not after"),
    ("one_row.txt", r"one_row\.txt: only 1 data row"),
])
def test_bad_files(name, words):
    with pytest.raises(WaveformError, match=words):
        read_wrdata(CASES / name)


def test_bad_columns():
    with pytest.raises(WaveformError, match="2k\\+1"):
        read_wrdata(CASES / "square_glitch.txt", column=2)
    with pytest.raises(WaveformError, match="no column 5"):
        read_wrdata(CASES / "square_glitch.txt", column=5)


@pytest.mark.parametrize("values, expected", [
    ([-1.5, 1.2], -1.5), ([1.2, -1.5], -1.5), ([0.3, -0.2], 0.3), ([-0.2, 0.3], 0.3)])
def test_worst(values, expected):
    assert worst(values) == expected


def test_worst_refuses_empty_and_nan():
    with pytest.raises(ValueError, match="non-empty"):
        worst([])
    with pytest.raises(ValueError, match="NaN"):
        worst([0.1, float("nan")])


def test_cli_freq(capsys):
    assert main(["freq", str(CASES / "square_glitch.txt"), "--lo", "0.6", "--hi", "1.2"]) == 0
    assert float(capsys.readouterr().out) == pytest.approx(1 / P, rel=1e-3)
    assert main(["freq", str(CASES / "square_truncated.txt"), "--lo", "0.6", "--hi", "1.2"]) == 1
    assert "ring stopped" in capsys.readouterr().err
