"""The system bench's code and the chip's degrees from its log.

The system bench (benches/system.sp) prints ``count = N`` (the controller's
code), ``ref_periods_count = X`` (2 f_ref times the two counted periods,
from OUT's analog edges), ``code_err_lsb`` and ``err``; then the trim
registers read back (``trim20``, ``trim60``) and korro_conv's result:
``temp_q88`` (the signed Q8.8 word, degrees x 256), ``temp_c`` and ``terr``.
``read_system_log`` takes the code and the reference count;
``code_to_degrees`` with ``TYPICAL_TRIM`` gives the temperature the product
code reads. ``read_chip_degrees`` takes the chip's degrees as well, and
``product_degrees`` converts the same code through the same trim codes in
double precision, to be held to ``CONV_BUDGET_C`` (``check_conversion``).
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .fit import FitError, code_to_degrees, trim_from_codes

# The typical corner's trim, typed in here only: tempco bench, tt, 1.8 V,
# CI run of commit c85d7ae (its trim_a_t_k and trim_b_t), two-point trim at
# 20 and 60 C through 686.478 Hz and 7963.25 Hz.
TYPICAL_TRIM = (-5984.3403, 26.945493)      # (a_T in K, b_T)
TYPICAL_TRIM_RUN = "tempco bench, tt, CI run of commit c85d7ae"
# The same trim as the codes the system bench writes into korro_ctrl's trim
# registers (benches/system.sp, k_trim20 and k_trim60): 2 f_ref / F rounded,
# 8e6 / 686.478 = 11653.69 and 8e6 / 7963.25 = 1004.61.
TYPICAL_TRIM_CODES = (11654, 1005)          # (trim20, trim60)

# The converter's budget: the specification's conversion error, 0.02 C
# (design review T3; korro_conv's degrees against the product code's, the conv_err
# row of signoff/korro.toml).
CONV_BUDGET_C = 0.02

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


def _read_log(path):
    """(the log's path, its text): path itself, or the one run.log under it."""
    path = find_run_log(path)
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            return path, f.read()
    except OSError as e:
        raise LogError(f"can't read the system bench log {path}: {e.strerror}") from None


def _code_and_ref(text):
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


def read_system_log(path):
    """(code, ref_periods_count) of the one conversion in a system bench log
    (or in the one run.log under the folder path)."""
    return _code_and_ref(_read_log(path)[1])


@dataclass(frozen=True)
class ChipReading:
    """One conversion of the system bench: the controller's code, the
    reference count, the trim registers read back and korro_conv's result
    (unflagged: terr = 0)."""
    code: int
    ref: float
    trim20: int
    trim60: int
    temp_q88: int        # signed Q8.8 word, degrees x 256 (terr = 0)

    @property
    def temp_c(self):
        return self.temp_q88 / 256

    @property
    def word(self):
        """The 16-bit word as the chip holds it (two's complement)."""
        return self.temp_q88 & 0xFFFF


def _whole(text, name, lo, hi):
    x = _value(text, name)
    if x != round(x) or not lo <= x <= hi:
        raise LogError(f"'{name} = {x:g}' is not a whole number from {lo} to {hi}: the read-out is garbled")
    return int(round(x))


def read_chip_degrees(path):
    """The ChipReading of the one conversion in a system bench log (or in the
    one run.log under the folder path). A missing or garbled line, a flagged
    conversion (terr = 1) or trim registers that do not hold the typical
    codes are errors."""
    path, text = _read_log(path)
    code, ref = _code_and_ref(text)
    trims = []
    for name, want in zip(("trim20", "trim60"), TYPICAL_TRIM_CODES):
        got = _whole(text, name, 0, (1 << 20) - 1)
        if got != want:
            raise LogError(f"{name} read back as {got}, not the typical corner's code {want}: "
                           f"the trim write failed")
        trims.append(got)
    if re.search(r"^tdone did not rise", text, re.M):
        raise LogError("the converter's tdone did not rise after done: no temperature")
    terr = _value(text, "terr")
    if terr not in (0, 1):
        raise LogError(f"'terr = {terr:g}' is not 0 or 1: the read-out is garbled")
    if terr == 1:
        raise LogError(f"the converter flagged an error (terr = 1), code {code}")
    temp_q88 = _whole(text, "temp_q88", -(1 << 15), (1 << 15) - 1)
    temp_c = _value(text, "temp_c")
    if abs(temp_c - temp_q88 / 256) > 1e-3:      # ngspice prints 6 digits
        raise LogError(f"'temp_c = {temp_c:g}' is not temp_q88 / 256 = {temp_q88 / 256:g}: "
                       f"the read-out is garbled")
    return ChipReading(code, ref, trims[0], trims[1], temp_q88)


def product_degrees(code, trim20, trim60):
    """The product code's degrees of a code through the two trim codes, in
    double precision: trim_from_codes, then code_to_degrees."""
    try:
        return code_to_degrees(code, *trim_from_codes(trim20, trim60))
    except FitError as e:
        raise LogError(f"the product code can't convert code {code} through trims "
                       f"{trim20} and {trim60}: {e}") from None


def check_conversion(chip_c, product_c, budget_c=CONV_BUDGET_C):
    """chip - product in C; an error when it is more than the budget."""
    diff = chip_c - product_c
    if not abs(diff) <= budget_c:
        raise LogError(f"the chip's degrees {chip_c:.4f} C and the product code's {product_c:.4f} C "
                       f"differ by {abs(diff):.4f} C, more than the conversion budget {budget_c:g} C")
    return diff
