"""Tests of korro.readout and `korro system` on good, garbled and missing system bench logs."""

import pytest

from korro.cli import main
from korro.fit import code_to_degrees, freq_to_degrees
from korro.readout import TYPICAL_TRIM, LogError, controller_code_range, read_system_log

GOOD = "t1 = 1e-3\ncount = 604\nref_periods_count = 603.9\ncode_err_lsb = 0.1\nerr = 0\n"


def write(tmp_path, text):
    p = tmp_path / "run.log"
    p.write_text(text)
    return p


def test_good_log(tmp_path, capsys):
    p = write(tmp_path, GOOD)
    assert read_system_log(p) == (604, pytest.approx(603.9))
    assert main(["system", str(p)]) == 0
    out = capsys.readouterr().out
    assert "code: 604" in out
    assert f"{code_to_degrees(604, *TYPICAL_TRIM):.2f} C" in out


def test_typical_trim_reads_its_own_points():
    # the trim's own frequencies read back as 20 and 60 C
    assert freq_to_degrees(686.478, *TYPICAL_TRIM) == pytest.approx(20.0, abs=0.01)
    assert freq_to_degrees(7963.25, *TYPICAL_TRIM) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("text, says", [
    ("", "found 0"),
    (GOOD.replace("count = 604", "count = "), "not a number"),
    (GOOD.replace("count = 604", "count = 60x4"), "not a number"),
    (GOOD.replace("count = 604", "count = 603.5"), "not a whole number"),
    (GOOD + "count = 605\n", "found 2"),
    (GOOD.replace("err = 0", "err = 1"), "flagged an error"),
    (GOOD.replace("count = 604", "count = 1048575"), "outside"),
    (GOOD.replace("count = 604", "count = 31"), "outside"),
    (GOOD.replace("ref_periods_count = 603.9\n", ""), "ref_periods_count"),
    (GOOD.replace("ref_periods_count = 603.9", "ref_periods_count = nan"), "not finite"),
])
def test_garbled_log(tmp_path, capsys, text, says):
    p = write(tmp_path, text)
    with pytest.raises(LogError, match=says):
        read_system_log(p)
    assert main(["system", str(p)]) == 1
    assert "korro: error:" in capsys.readouterr().err


def test_missing_log(tmp_path, capsys):
    assert main(["system", str(tmp_path / "none.log")]) == 1
    assert "can't read the system bench log" in capsys.readouterr().err


def test_folder(tmp_path, capsys):
    run = tmp_path / "spec" / "system" / "tt_temp_70.0_vdd_1.8"
    run.mkdir(parents=True)
    write(run, GOOD)
    assert main(["system", str(tmp_path)]) == 0
    assert "code: 604" in capsys.readouterr().out
    (tmp_path / "spec" / "system" / "second").mkdir()
    write(tmp_path / "spec" / "system" / "second", GOOD)
    assert main(["system", str(tmp_path)]) == 1
    assert "found 2" in capsys.readouterr().err
    empty = tmp_path / "empty"
    empty.mkdir()
    assert main(["system", str(empty)]) == 1
    assert "found 0" in capsys.readouterr().err


def test_code_range_from_the_controller():
    # the controller's own localparams: a count below 32 is flagged short, 2^20 - 1 is its saturation
    assert controller_code_range() == (32, (1 << 20) - 1)


@pytest.mark.parametrize("text, says", [
    ("", "found 0"),
    ("localparam logic [19:0] CMIN   = 20'd32;\n", "CMAX"),
    ("localparam logic [19:0] CMIN = 20'd32;\nlocalparam logic [19:0] CMIN = 20'd33;\n"
     "localparam logic [19:0] CMAX = 20'hFFFFF;\n", "found 2"),
    ("localparam logic [19:0] CMIN = 20'hFFFFF;\nlocalparam logic [19:0] CMAX = 20'd32;\n", "not a range"),
])
def test_code_range_garbled(tmp_path, text, says):
    p = tmp_path / "ctrl.sv"
    p.write_text(text)
    with pytest.raises(LogError, match=says):
        controller_code_range(p)
    with pytest.raises(LogError, match="can't read"):
        controller_code_range(tmp_path / "none.sv")
