"""The controller's code from a system bench log, read back as degrees.

The system bench (benches/system.sp) prints ``count = N`` (the controller's
code), ``ref_periods_count = X`` (2 f_ref times the two counted periods,
from OUT's analog edges), ``code_err_lsb`` and ``err``.  ``read_system_log``
takes the code and the reference count; ``code_to_degrees`` with
``TYPICAL_TRIM`` gives the temperature the product code reads.
"""

import math
import re
from pathlib import Path

# The typical corner's trim, typed in here only: tempco bench, tt, 1.8 V,
# CI run of commit c85d7ae (its trim_a_t_k and trim_b_t), two-point trim at
# 20 and 60 C through 686.478 Hz and 7963.25 Hz.
TYPICAL_TRIM = (-5984.3403, 26.945493)      # (a_T in K, b_T)
TYPICAL_TRIM_RUN = "tempco bench, tt, CI run of commit c85d7ae"

# The controller's code range is stated once, in its source: CMIN (a count
# below it is flagged as a short period) and CMAX (the saturation value,
# flagged as an overflow). controller_code_range() reads both from there.
CONTROLLER_SV = Path(__file__).resolve().parent.parent / "rtl" / "korro_ctrl.sv"


def controller_code_range(path=CONTROLLER_SV):
    """(CMIN, CMAX) from the controller's localparams: a good code c has
    CMIN <= c < CMAX. A missing file or localparam is an error."""
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as e:
        raise LogError(f"can't read the controller's source {path}: {e.strerror}") from None
    out = []
    for name in ("CMIN", "CMAX"):
        hits = re.findall(rf"localparam\s+logic\s*\[19:0\]\s*{name}\s*=\s*20'([dh])([0-9A-Fa-f_]+)\s*;", text)
        if len(hits) != 1:
            raise LogError(f"expected one localparam {name} = 20'd... or 20'h... in {path}, found {len(hits)}")
        radix, digits = hits[0]
        out.append(int(digits.replace("_", ""), 10 if radix == "d" else 16))
    lo, hi = out
    if not 0 < lo < hi:
        raise LogError(f"the controller's range CMIN = {lo}, CMAX = {hi} in {path} is not a range")
    return lo, hi


class LogError(ValueError):
    """A system bench log that holds no good conversion."""


def _value(text, name):
    hits = re.findall(rf"^{name} = (\S*)\s*$", text, re.M)
    if len(hits) != 1:
        raise LogError(f"expected one line '{name} = ...', found {len(hits)}")
    try:
        x = float(hits[0])
    except ValueError:
        raise LogError(f"'{name} = {hits[0]}' is not a number") from None
    if not math.isfinite(x):
        raise LogError(f"'{name} = {hits[0]}' is not finite")
    return x


def find_run_log(path):
    """path itself, or the one run.log under the folder path (a signoff sim --out folder)."""
    path = Path(path)
    if not path.is_dir():
        return path
    logs = sorted(path.glob("**/run.log"))
    if len(logs) != 1:
        raise LogError(f"expected one run.log under {path}, found {len(logs)}")
    return logs[0]


def read_system_log(path):
    """(code, ref_periods_count) of the one conversion in a system bench log
    (or in the one run.log under the folder path)."""
    path = find_run_log(path)
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            text = f.read()
    except OSError as e:
        raise LogError(f"can't read the system bench log {path}: {e.strerror}") from None
    code = _value(text, "count")
    ref = _value(text, "ref_periods_count")
    err = _value(text, "err")
    if code != round(code):
        raise LogError(f"code {code} is not a whole number: the read-out is garbled")
    code = int(round(code))
    if err != 0:
        raise LogError(f"the controller flagged an error (err = {err:g}), code {code}")
    code_min, code_max = controller_code_range()
    if not code_min <= code < code_max:
        raise LogError(f"code {code} is outside the controller's range {code_min} to {code_max - 1}")
    if not ref > 0:
        raise LogError(f"reference count {ref} is not positive")
    return code, ref

