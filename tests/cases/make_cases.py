"""This script generated the input files in tests/cases/ (ngspice wrdata format).

Run from anywhere:  python3 tests/cases/make_cases.py

square_glitch.txt  5 periods of a slow-edged 0..1.8 V square wave, P = 1.234 ms,
                   as vectors v (column 1) and 1.8 V - v (column 3).  Per period
                   (in units of P/1000 from the period start):
                     rise ramp 100..300 (mid 0.9 V at 200), high 300..500,
                     fall ramp 500..700 (mid at 600), low 700..1100,
                   so rises at (k + 0.2) P, falls at (k + 0.6) P, high 0.4 P,
                   low 0.6 P.  Disturbances: 0.3 V glitches on every plateau;
                   a back-step mid-edge on rise 2 (up to 0.95 V, back to 0.85 V,
                   its last mid crossing still at 200); a 1.0 V dip to 0.8 V on
                   high plateau 3 and a 1.0 V bump on low plateau 1 (both cross
                   mid but not the far threshold of lo = 0.6 V / hi = 1.2 V).
square_truncated.txt  the first 1.5 periods of v: 2 rising edges.
flat.txt           a stopped ring: 1.8 V with 10 mV ripple, no edges.
empty.txt, garbled_text.txt, garbled_ragged.txt, time_backwards.txt,
one_row.txt        bad files for the reader's error messages.

The wave is piecewise linear and every breakpoint is a sample, so the
linear interpolation of the samples is the wave itself.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
PERIOD = 1.234e-3     # s
N_PERIODS = 5
UNIT = PERIOD / 1000  # breakpoints lie on this grid
VDD = 1.8


def period_points(k):
    """(unit, volt) breakpoints of period k, times relative to its start."""
    pts = [(0, 0.0), (40, 0.0), (42, 0.3), (44, 0.0),            # low glitch
           (100, 0.0)]
    if k == 2:                                                      # back-step
        pts += [(180, 0.95), (190, 0.85), (210, 0.95)]
    pts += [(300, VDD), (340, VDD), (342, VDD - 0.3), (344, VDD)]   # high glitch
    if k == 3:
        pts += [(380, VDD), (385, 0.8), (390, VDD)]                 # deep dip
    pts += [(500, VDD), (700, 0.0)]
    if k == 1:
        pts += [(750, 0.0), (755, 1.0), (760, 0.0)]                 # deep bump
    pts += [(900, 0.0), (902, 0.3), (904, 0.0)]                     # low glitch
    return [(1000 * k + u, x) for u, x in pts]


def square_wave():
    """(t, v) of the glitched square wave on breakpoints plus a P/50 grid."""
    pts = [p for k in range(N_PERIODS) for p in period_points(k)]
    pts.append((1000 * N_PERIODS, 0.0))
    knots = np.array([u for u, _ in pts])
    volts = np.array([x for _, x in pts])
    units = np.union1d(knots, np.arange(0, 1000 * N_PERIODS + 1, 20))
    return units * UNIT, np.interp(units, knots, volts)


def write_wrdata(name, t, *vectors):
    """Rows 't v0 t v1 ...' as ngspice wrdata writes them."""
    with open(HERE / name, "w") as f:
        for i, ti in enumerate(t):
            f.write("".join(f" {ti:.9e}  {v[i]:.9e} " for v in vectors) + "\n")


def main():
    t, v = square_wave()
    write_wrdata("square_glitch.txt", t, v, VDD - v)
    keep = t <= 1.5 * PERIOD
    write_wrdata("square_truncated.txt", t[keep], v[keep])
    tf = np.linspace(0, 5 * PERIOD, 101)
    write_wrdata("flat.txt", tf, VDD + 0.01 * np.sin(tf / PERIOD))
    (HERE / "empty.txt").write_text("")
    (HERE / "garbled_text.txt").write_text(
        " 0.0e+00  0.0e+00 \n 1.0e-06  1.0e-01 \nError: timestep too small\n 2.0e-06  2.0e-01 \n")
    (HERE / "garbled_ragged.txt").write_text(
        " 0.0e+00  0.0e+00 \n 1.0e-06  1.0e-01 \n 2.0e-06 \n 3.0e-06  3.0e-01 \n")
    (HERE / "time_backwards.txt").write_text(
        " 0.0e+00  0.0e+00 \n 2.0e-06  1.0e-01 \n 1.0e-06  2.0e-01 \n")
    (HERE / "one_row.txt").write_text(" 0.0e+00  0.0e+00 \n")


if __name__ == "__main__":
    main()
