"""Korro: die-temperature sensor macro in SKY130.

A leakage-timed ring oscillator whose frequency follows
ln F = a_T/T + b_T, read by a controller that counts a reference clock
over two ring periods.  ``korro.waveform`` measures the ring in ngspice
output; ``korro.fit`` holds the law, the two-point trim and the
code-to-degrees conversion.
"""

from .fit import (
    ZERO_C,
    FitError,
    code_to_degrees,
    code_to_freq,
    errors_after_trim,
    fit_lsq,
    fit_two_point,
    freq_to_degrees,
    trim_from_codes,
)
from .waveform import (
    WaveformError,
    crossings,
    frequency,
    high_low_times,
    read_wrdata,
    worst,
)

__all__ = [
    "ZERO_C", "FitError", "code_to_degrees", "code_to_freq", "errors_after_trim",
    "fit_lsq", "fit_two_point", "freq_to_degrees", "trim_from_codes",
    "WaveformError", "crossings", "frequency", "high_low_times", "read_wrdata", "worst",
]
