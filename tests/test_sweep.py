# ==============================================================================
# test_sweep.py   Power sweep slopes, spread and results file
# ==============================================================================

import csv

import pytest

from lna import sweep
from twotone import cubic_for, cubic_output, im3_peak, time_axis, write_record

PINS = (-40.0, -35.0, -30.0, -25.0)
IIP3 = 5.0


def sweep_records(folder, corner="tt", im3_power=None, boost=None, pins=PINS, stated=None):
    """Records laid out as signoff sim leaves them, one folder per power."""
    a1, a3 = cubic_for(gain_db=15.0, iip3_dbm=IIP3)
    time = time_axis()
    pairs = []
    for pin in pins:
        extra = {}
        if im3_power is not None:
            # IM3 grown with a slope other than 3 in place of the cubic's own
            extra = {"extra_low": im3_power(pin), "extra_high": im3_power(pin)}
            values = cubic_output(time, pin, a1, 0.0, **extra)
        else:
            if boost and pin in boost:
                extra = {"extra_low": boost[pin] * im3_peak(pin, a3)}
            values = cubic_output(time, pin, a1, a3, **extra)
        path = folder / f"{corner}_pin_{pin:.1f}" / "iip3.dat"
        write_record(path, time, values, pin_dbm=pin if stated is None else stated.get(pin, pin))
        pairs.append((pin, path))
    return pairs


def read_csv(path):
    with path.open(newline="") as stream:
        return list(csv.DictReader(line for line in stream if not line.startswith("#")))


def items(rows, name):
    return [row for row in rows if row["item"] == name]


# ---- Verdicts ------------------------------------------------------------------

def test_slope_of_three_accepted(tmp_path):
    result = sweep.analyse(sweep_records(tmp_path))
    assert result.accepted, result.reasons
    assert result.im3_slope == pytest.approx(3.0, abs=0.02)
    assert result.fund_slope == pytest.approx(1.0, abs=0.01)
    assert result.spread_db < 0.05

    output = tmp_path / "results" / "iip3-tt.csv"
    sweep.write_csv(result, output)
    rows = read_csv(output)
    steps = items(rows, "step")
    assert [float(row["pin_dbm"]) for row in steps] == list(PINS)
    assert all(float(row["iip3_dbm"]) == pytest.approx(IIP3, abs=0.05) for row in steps)
    assert float(items(rows, "im3_slope_db_per_db")[0]["value"]) == pytest.approx(3.0, abs=0.02)
    assert items(rows, "verdict")[0]["value"] == "accepted"


def test_slope_of_two_rejected(tmp_path):
    a1, _ = cubic_for(gain_db=15.0, iip3_dbm=IIP3)

    def square_law(pin):
        return 1e-3 * a1 * (10.0 ** (pin / 20.0)) ** 2

    result = sweep.analyse(sweep_records(tmp_path, im3_power=square_law))
    assert not result.accepted
    assert result.im3_slope == pytest.approx(2.0, abs=0.02)
    assert any("IM3 slope" in reason for reason in result.reasons)

    output = tmp_path / "iip3-tt.csv"
    sweep.write_csv(result, output)
    verdict = items(read_csv(output), "verdict")[0]
    assert verdict["value"] == "rejected"
    assert "IM3 slope" in verdict["note"]


# Pins 0.5 dB apart keep the spread of a slope 0.32 off 3 near 0.24 dB, so only the
# slope rule can refuse these sweeps
@pytest.mark.parametrize("slope, accepted", [(2.68, False), (2.72, True),
                                             (3.28, True), (3.32, False)])
def test_slope_on_both_sides_of_each_bound(tmp_path, slope, accepted):
    a1, _ = cubic_for(gain_db=15.0, iip3_dbm=IIP3)
    pins = (-31.0, -30.5, -30.0, -29.5)

    def power_law(pin):
        return 1e-4 * a1 * 10.0 ** ((slope * (pin + 30.0) - 40.0) / 20.0)

    result = sweep.analyse(sweep_records(tmp_path, im3_power=power_law, pins=pins))
    assert result.im3_slope == pytest.approx(slope, abs=0.005)
    assert result.spread_db < 0.3
    assert result.accepted == accepted, result.reasons
    if not accepted:
        assert len(result.reasons) == 1 and "IM3 slope" in result.reasons[0]


# One step's IM3 raised by twice the spread lowers its IIP3 by the spread
@pytest.mark.parametrize("spread, accepted", [(0.97, True), (1.03, False)])
def test_spread_on_both_sides_of_one_db(tmp_path, spread, accepted):
    result = sweep.analyse(sweep_records(tmp_path, boost={-35.0: 10 ** (spread / 10) - 1}))
    assert result.spread_db == pytest.approx(spread, abs=0.005)
    assert abs(result.im3_slope - 3.0) < 0.1
    assert result.accepted == accepted, result.reasons
    if not accepted:
        assert len(result.reasons) == 1 and "spreads" in result.reasons[0]


def test_spread_over_one_db_rejected(tmp_path):
    # IM3 at -35 dBm raised 4 dB by an added tone, so one IIP3 sits 2 dB low
    result = sweep.analyse(sweep_records(tmp_path, boost={-35.0: 10 ** (4 / 20) - 1}))
    assert not result.accepted
    assert abs(result.im3_slope - 3.0) < 0.3
    assert result.spread_db == pytest.approx(2.0, abs=0.05)
    assert [reason for reason in result.reasons if "spreads" in reason]

    output = tmp_path / "iip3-tt.csv"
    sweep.write_csv(result, output)
    rows = read_csv(output)
    assert len(items(rows, "step")) == 4
    assert items(rows, "verdict")[0]["value"] == "rejected"


def test_missing_step_rejected_and_recorded(tmp_path):
    pairs = sweep_records(tmp_path)
    pairs[2][1].unlink()
    result = sweep.analyse(pairs)
    assert not result.accepted
    assert "no such record" in result.steps[2].error

    output = tmp_path / "iip3-tt.csv"
    sweep.write_csv(result, output)
    steps = items(read_csv(output), "step")
    assert "no such record" in steps[2]["note"]
    assert steps[2]["iip3_dbm"] == ""


def test_power_in_record_must_match_folder(tmp_path):
    result = sweep.analyse(sweep_records(tmp_path, stated={-30.0: -35.0}))
    assert not result.accepted
    assert "asked for -30.00 dBm" in result.steps[2].error


# ---- Folders and command line --------------------------------------------------

def test_find_records_keeps_to_its_corner(tmp_path):
    sweep_records(tmp_path, corner="ss")
    sweep_records(tmp_path, corner="ss_cold", pins=(-40.0,))
    pairs = sweep.find_records(tmp_path, "ss", PINS)
    assert [pin for pin, _ in pairs] == list(PINS)
    assert all(path.parent.name.startswith("ss_pin_") for _, path in pairs)


def test_find_records_skips_stale(tmp_path):
    pairs = sweep_records(tmp_path)
    newest = max(path.stat().st_mtime for _, path in pairs)
    found = sweep.find_records(tmp_path, "tt", PINS, newer_than=newest + 1.0)
    assert [path for _, path in found] == [None] * len(PINS)
    assert not sweep.analyse(found).accepted


def test_command_line_writes_results(tmp_path, capsys):
    sweep_records(sweep.run_folder(tmp_path))
    assert sweep.main(["--corner", "tt", "--no-sim", "--root", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "sweep accepted" in output
    assert not [line for line in output.splitlines() if " = " in line]
    rows = read_csv(tmp_path / "results" / "iip3-tt.csv")
    assert items(rows, "verdict")[0]["value"] == "accepted"


def test_command_line_names_command_and_source(tmp_path):
    pairs = sweep_records(sweep.run_folder(tmp_path))
    for _, path in pairs:
        (path.parent / "cells.spice").write_text("* The cells of bench iip3\n"
                                                 "* lna_rf, extracted by the project\n"
                                                 "* lna_rf\n.subckt lna_rf PAD\n")
    netlist = tmp_path / "build" / "extracted" / "lna_rf_nf.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("* lna_rf_nf.spice: generated by layout/fingers.py\n")
    config = tmp_path / "signoff" / "lna.toml"
    config.parent.mkdir()
    config.write_text('[[cell]]\nname = "lna_rf"\nextracted = "build/extracted/lna_rf_nf.spice"\n')

    assert sweep.main(["--corner", "tt", "--no-sim", "--root", str(tmp_path)]) == 0
    output = tmp_path / "results" / "iip3-tt.csv"
    header = [line for line in output.read_text().splitlines() if line.startswith("#")]
    assert header[0] == f"# made by: python3 -m lna.sweep --corner tt --no-sim --root {tmp_path}"
    assert header[-1].startswith("# source: extracted layout, lna_rf extracted by the project")
    assert "build/extracted/lna_rf_nf.spice: generated by layout/fingers.py" in header[-1]
    assert items(read_csv(output), "verdict")[0]["value"] == "accepted"


def test_source_without_extraction_is_not_called_extracted(tmp_path):
    pairs = sweep_records(tmp_path)
    for _, path in pairs:
        (path.parent / "cells.spice").write_text("* The cells of bench iip3\n.subckt lna_rf PAD\n")
    assert "extracted layout" not in sweep.netlist_source(tmp_path, pairs)
    assert "not read" in sweep.netlist_source(tmp_path, pairs + [(-20.0, None)])


def test_sim_command_sets_jobs_and_samples():
    command = sweep.sim_command("ss", PINS, jobs=2, samples=0)
    assert command[:4] == ["signoff", "sim", "signoff/lna.toml", "iip3"]
    assert "pin=-40,-35,-30,-25" in command
    assert command[command.index("-j") + 1] == "2"
    assert command[command.index("--samples") + 1] == "0"
    assert "--samples" not in sweep.sim_command("ss", PINS)


def test_command_line_fails_without_records(tmp_path):
    output = tmp_path / "iip3-ff.csv"
    code = sweep.main(["--corner", "ff", "--no-sim", "--root", str(tmp_path),
                       "--output", str(output)])
    assert code != 0
    assert items(read_csv(output), "verdict")[0]["value"] == "rejected"
