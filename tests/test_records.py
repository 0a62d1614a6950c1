# ==============================================================================
# test_records.py   Run-log figures and row margins of the records
# ==============================================================================

import math

import pytest

from lna import records


def write_log(folder, text):
    path = folder / "run.log"
    path.write_text(text)
    return path


# ---- Figures --------------------------------------------------------------------

def test_figures_read_with_last_value_kept(tmp_path):
    log = write_log(tmp_path, "tester: VDET off 0.7 V\npass = 0\ngain_db = 16.43\npass = 1\n")
    values = records.read_figures(log)
    assert values == {"gain_db": pytest.approx(16.43), "pass": 1.0}


def test_garbled_figure_fails(tmp_path):
    log = write_log(tmp_path, "gain_db = 16.4x\n")
    with pytest.raises(records.RecordError):
        records.read_figures(log)


def test_missing_log_and_missing_figure_fail(tmp_path):
    with pytest.raises(records.RecordError):
        records.read_figures(tmp_path / "run.log")
    log = write_log(tmp_path, "gain_db = 16.4\n")
    with pytest.raises(records.RecordError):
        records.figure(records.read_figures(log), "pass", log)


# ---- Margins against the locked rows --------------------------------------------

def test_margin_sign_follows_the_bound():
    assert records.margin({"min": 11}, 13.0) == pytest.approx(2.0)
    assert records.margin({"min": 11}, 9.0) == pytest.approx(-2.0)
    assert records.margin({"max": 1.5}, 0.5) == pytest.approx(1.0)
    assert records.margin({"max": 1.5}, 2.5) == pytest.approx(-1.0)
    assert records.margin({"min": 1, "max": 3}, 2.5) == pytest.approx(0.5)
    assert records.margin({"min": 11}, math.nan) == -math.inf


def test_locked_rows_are_read_from_the_limits():
    row = records.locked_row("screen_mm")
    assert row["figure"] == "macro.pass" and row["min"] == 1
    with pytest.raises(records.RecordError):
        records.locked_row("no_such_row")
