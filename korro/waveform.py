"""Waveform measurements on the Korro ring oscillator.

Reads ngspice ``wrdata`` files and times edges with a hysteresis
comparator, as the controller's input stage sees the ring: a new level is
taken only once the signal passes ``hi`` (or ``lo``), so glitches inside
the band and slow, stepped edges give one edge each.  The edge time is
where the signal last crossed the midpoint (lo + hi)/2 on its way there.
"""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file or array that cannot give the measurement asked for."""


def read_wrdata(path, column=1):
    """Read one vector of an ngspice ``wrdata`` file as (t, v) arrays.

    A row is ``t v0 t v1 ...``: vector k is column 2k+1 (0-based), so the
    default ``column=1`` is the first vector.  Blank lines are skipped.  A
    header (``set wr_vecnames``) is not accepted.  Any missing file, empty
    file, non-numeric or non-finite token, ragged row, non-increasing time
    or fewer than 2 rows raises WaveformError naming the file and line.
    """
    if isinstance(column, bool) or not isinstance(column, (int, np.integer)) \
            or column < 1 or column % 2 == 0:
        raise WaveformError(f"column must be 2k+1 for vector k (1, 3, ...), got {column!r}")
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as err:
        raise WaveformError(f"{path}: cannot read: {err}") from None
    t, v, width = [], [], None
    for num, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        row = [_number(tok, path, num) for tok in tokens]
        if width is None:
            width = len(row)
            if column >= width:
                raise WaveformError(f"{path}:{num}: no column {column}, rows have {width} columns")
        elif len(row) != width:
            raise WaveformError(f"{path}:{num}: ragged row: {len(row)} columns, expected {width}")
        if t and row[0] <= t[-1]:
            raise WaveformError(f"{path}:{num}: time {row[0]:g} s is not after the previous row's {t[-1]:g} s")
        t.append(row[0])
        v.append(row[column])
    if not t:
        raise WaveformError(f"{path}: empty file (no data rows)")
    if len(t) < 2:
        raise WaveformError(f"{path}: only 1 data row, need at least 2")
    return np.array(t), np.array(v)


def _number(token, path, num):
    """One wrdata token as a finite float, or WaveformError at path:num."""
    try:
        x = float(token)
    except ValueError:
        raise WaveformError(f"{path}:{num}: non-numeric token {token!r}") from None
    if not np.isfinite(x):
        raise WaveformError(f"{path}:{num}: non-finite value {token!r}")
    return x


def _wave(t, v, lo, hi):
    """Checked float copies of (t, v) for thresholds lo < hi."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveformError(f"t and v must be 1-D and of one length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise WaveformError(f"need at least 2 samples, got {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("t and v must be finite")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("time must be strictly increasing")
    if not (np.isfinite(lo) and np.isfinite(hi) and lo < hi):
        raise WaveformError(f"need finite lo < hi, got lo={lo}, hi={hi}")
    return t, v


def crossings(t, v, lo, hi, edge="rise"):
    """Times of the rising (or falling) edges seen by a lo/hi hysteresis comparator.

    The state goes high at v >= hi and low at v <= lo; it starts from the
    first sample outside the band.  Each edge is timed where v last crossed
    mid = (lo + hi)/2, linearly interpolated, before reaching hi (or lo).
    """
    t, v = _wave(t, v, lo, hi)
    if edge not in ("rise", "fall"):
        raise WaveformError(f"edge must be 'rise' or 'fall', got {edge!r}")
    mid = 0.5 * (lo + hi)
    decided = np.flatnonzero((v >= hi) | (v <= lo))       # samples outside the band
    high = v[decided] >= hi
    turn = np.flatnonzero(high[1:] != high[:-1]) + 1        # comparator flips
    to_high = high[turn]
    events = decided[turn[to_high if edge == "rise" else ~to_high]]
    above = v >= mid
    if edge == "rise":
        passes = np.flatnonzero(~above[:-1] & above[1:])    # mid crossed between j, j+1
    else:
        passes = np.flatnonzero(above[:-1] & ~above[1:])
    j = passes[np.searchsorted(passes, events) - 1]         # last pass before each event
    return t[j] + (mid - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j])


def frequency(t, v, lo, hi, edge="rise", periods=None):
    """Frequency in Hz over full periods between edges of one kind.

    By default all full periods from the first to the last edge are used;
    ``periods=N`` uses exactly N periods from the first edge.  Fewer than
    3 edges (two periods) raises WaveformError.
    """
    edges = crossings(t, v, lo, hi, edge)
    if edges.size < 3:
        raise WaveformError(f"ring stopped or waveform truncated: {edges.size} edges ({edge}), need 3")
    if periods is None:
        periods = edges.size - 1
    elif isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise WaveformError(f"periods must be a positive integer, got {periods!r}")
    elif periods > edges.size - 1:
        raise WaveformError(f"asked for {periods} periods, only {edges.size - 1} full periods present")
    return float(periods / (edges[periods] - edges[0]))


def _pulse_widths(starts, ends):
    """Widths from each start edge to the next end edge (full pulses only)."""
    k = np.searchsorted(ends, starts)
    full = k < ends.size
    return ends[k[full]] - starts[full]


def high_low_times(t, v, lo, hi):
    """(shortest high, shortest low) pulse width in seconds over full pulses."""
    rises = crossings(t, v, lo, hi, "rise")
    falls = crossings(t, v, lo, hi, "fall")
    highs, lows = _pulse_widths(rises, falls), _pulse_widths(falls, rises)
    if highs.size == 0 or lows.size == 0:
        raise WaveformError(f"no full high and low pulse: {rises.size} rises, {falls.size} falls")
    return float(highs.min()), float(lows.min())


def worst(values):
    """The value of largest magnitude, sign kept (the first one on a tie).

    Raises ValueError for no values or a NaN: a failed measurement cannot
    be ranked and must not be skipped.
    """
    x = np.asarray(list(values), dtype=float)
    if x.ndim != 1 or x.size == 0:
        raise ValueError("worst() needs a non-empty flat sequence of numbers")
    if np.any(np.isnan(x)):
        raise ValueError("worst() got NaN: a failed measurement cannot be ranked")
    return float(x[np.argmax(np.abs(x))])
