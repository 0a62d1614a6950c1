# ==============================================================================
# test_records.py   Figures, sources and verdicts of the records
# ==============================================================================

import csv
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from lna import records

PROJECT = Path(__file__).resolve().parents[1]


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


# ---- Simulation commands --------------------------------------------------------

def test_records_run_on_the_extracted_core_unless_told():
    command = records.sim_command("macro", "ss", 3, Path("/out"), samples=30)
    assert "--schematic" not in command
    assert command[:4] == ["signoff", "sim", records.CONFIG, "macro"]
    assert command[command.index("--samples") + 1] == "30"
    assert "--schematic" in records.sim_command("noise", "tt", 1, Path("/out"), schematic=True)


def test_seed_is_read_from_the_deck(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* title\n.option seed=17 reltol=1e-4\n.end\n")
    assert records.read_seed(deck) == 17
    deck.write_text("* title\n.option reltol=1e-4\n")
    assert records.read_seed(deck) is None
    assert records.read_seed(tmp_path / "none.sp") is None


# ---- Case patches and the extraction of lna_rf -----------------------------------

def test_patched_files_and_cells_of_lna_rf():
    assert records.patched_files(PROJECT / "tests/cases/no_taps.patch") == ["spice/lna_rf.spice"]
    assert records.patched_files(PROJECT / "tests/cases/slow_meter.patch") == [
        "benches/tester.inc", "benches/macro.sp", "signoff/lna.toml"]
    assert records.rf_files(["spice/lna.spice", "benches/macro.sp"]) == []
    assert records.rf_files(["spice/lna_det.spice", "layout/lna_rf.tcl", "spice/lna_cmp.spice"]) \
        == ["spice/lna_det.spice", "layout/lna_rf.tcl"]


def test_patch_that_changes_nothing_fails(tmp_path):
    patch = tmp_path / "empty.patch"
    patch.write_text("A note and no diff\n")
    with pytest.raises(records.RecordError):
        records.patched_files(patch)
    with pytest.raises(records.RecordError):
        records.patched_files(tmp_path / "missing.patch")


def test_extracted_case_refuses_a_patch_to_lna_rf(tmp_path):
    (tmp_path / "cut.patch").write_text(
        "--- a/spice/lna_det.spice\n+++ b/spice/lna_det.spice\n@@ -1 +1 @@\n-x\n+y\n")
    with pytest.raises(records.RecordError, match="--schematic"):
        records.project_copy(tmp_path, "cut", "cut.patch")
    assert not (tmp_path / "build").exists()


def test_extraction_is_copied_from_the_root(tmp_path):
    root, copy = tmp_path / "root", tmp_path / "copy"
    with pytest.raises(records.RecordError):
        records.copy_extraction(root, copy)
    for path in (records.LAYOUT, records.NETLIST, "build/extracted/lna_rf.spice"):
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text(path)
    records.copy_extraction(root, copy)
    for path in (records.LAYOUT, records.NETLIST, "build/extracted/lna_rf.spice"):
        assert (copy / path).read_text() == path


def test_cases_compare_like_with_like():
    cases = {case.name: case for case in records.CASES}
    for case in cases.values():
        if case.patch and not case.schematic:
            assert records.rf_files(records.patched_files(PROJECT / case.patch)) == []
    assert cases["nf_without_taps"].schematic and cases["nf_with_taps"].schematic
    assert all(not case.schematic for case in cases.values() if case.bench == "macro")


# ---- The slow meter patch --------------------------------------------------------

def applied(tmp_path, patch):
    for path in records.patched_files(PROJECT / patch):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(PROJECT / path, tmp_path / path)
    done = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(PROJECT / patch)],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path


def deck_value(text, pattern):
    scale = {"n": 1e-9, "u": 1e-6, "p": 1e-12}
    match = re.search(pattern, text, re.MULTILINE)
    assert match, pattern
    return float(match.group(1)) * scale[match.group(2)]


def test_slow_meter_patch_applies_and_waits_for_the_meter(tmp_path):
    patch = "tests/cases/slow_meter.patch"
    assert (PROJECT / patch).read_text().startswith("Screen case, not a product change")
    copy = applied(tmp_path, patch)
    deck = (copy / "benches/macro.sp").read_text()
    programme = (copy / "benches/tester.inc").read_text()
    meter = deck_value(deck, r"^CMET\s+VDET\s+0\s+([\d.]+)([pnu])")
    assert meter == pytest.approx(150e-12)

    # RL of lna_det at tt (1.45 kohm), Cf and the comparator filters at their most
    tau = 1.45e3 * (meter + 0.46e-12 + 12e-12)
    for name in ("tpower", "ttone", "tset", "tfilt"):
        assert deck_value(programme, rf"^\.param {name}\s*=\s*([\d.]+)([pnu])") >= 5 * tau

    with (copy / "signoff/lna.toml").open("rb") as stream:
        benches = {bench["name"]: bench for bench in tomllib.load(stream)["bench"]}
    assert benches["macro"]["minutes"] > 30


# ---- Signoff's verdicts ---------------------------------------------------------

def made_up_run(out, bench, corner, logs, values, console, code):
    """A run folder as signoff sim leaves it, with its console and exit status."""
    folder = out / "spec" / bench
    for index, text in enumerate(logs, 1):
        run = folder / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.sp").write_text(f"* sample\n.option seed={index} reltol=1e-4\n")
        if text is not None:
            (run / "run.log").write_text(text)
    if values is not None:
        lines = ["row,where,value,unit,netlist"]
        lines += [f"{row},{where},{value},,configured" for row, where, value in values]
        (out / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return records.SignoffRun("signoff sim signoff/lna.toml " + bench, out, folder, code, console)


def sampled(row, corner, numbers):
    return [(row, f"{corner} sample {index}", number) for index, number in enumerate(numbers, 1)]


def test_row_lines_and_bounds_are_read_from_the_console():
    console = ("det tt mismatch: gain_err_db=0.41..0.74\n"
               "row det_gain_mm, missed: 1.7 dB (at most 1.5) at tt sample 2; 3 values from "
               "0.4 to 1.7, 1 outside\n"
               "row pr_two, met: 0.8 (at least 0.5, at most 0.9) at tt sample 5; 5 values\n"
               "row screen_mm, not measured: 2 of 4 runs gave no value: at ss sample 1\n")
    rows = records.row_statements(console)
    assert rows["det_gain_mm"].status == "missed"
    assert records.stated_bound(rows["det_gain_mm"]) == {"max": 1.5}
    assert records.stated_outside(rows["det_gain_mm"]) == 1
    assert records.stated_bound(rows["pr_two"]) == {"min": 0.5, "max": 0.9}
    assert not records.measured(rows["screen_mm"])
    with pytest.raises(records.RecordError):
        records.stated_bound(rows["screen_mm"])


def test_samples_take_signoff_verdicts(tmp_path):
    console = ("row det_gain_mm, missed: 1.7 dB (at most 1.5) at tt sample 2; 3 values from "
               "0.4 to 1.7, 1 outside\n")
    run = made_up_run(tmp_path, "det", "tt", ["gain_err_db = 0.4\n"] * 3,
                      sampled("det_gain_mm", "tt", [0.4, 1.7])[:2], console, 1)
    samples, problems = records.sample_verdicts(run, "tt", ["det_gain_mm"], 3)
    assert [samples[index]["verdict"] for index in (1, 2, 3)] == ["pass", "fail", "no verdict"]
    assert samples[1]["margin"] == pytest.approx(1.1)
    assert "no value" in samples[3]["notes"][0]
    assert problems == []
    verdict, reasons = records.record_verdict(run, ["det_gain_mm"], samples, problems)
    assert verdict == "failed"
    assert reasons == ["signoff sim exited with 1", "1 samples failed",
                       "1 samples without a verdict"]


def test_voided_samples_give_no_verdict_whatever_their_logs_print(tmp_path):
    # A voided run still prints its figures, and the row is then left out of values.csv
    console = ("det tt mismatch: 1 of 2 runs failed: ngspice: Error: RHS invalid; see "
               "spec/det/tt_sample_1/run.log\n"
               "row det_gain_mm, not measured: 1 of 2 runs gave no value: at tt sample 1\n")
    run = made_up_run(tmp_path, "det", "tt", ["gain_err_db = 0.4\n"] * 2, [], console, 1)
    samples, problems = records.sample_verdicts(run, "tt", ["det_gain_mm"], 2)
    assert all(sample["verdict"] == "no verdict" for sample in samples.values())
    assert problems and "not measured" in problems[0]
    assert records.record_verdict(run, ["det_gain_mm"], samples, problems)[0] == "failed"


def test_nominal_row_missed_in_a_sampled_run_is_named(tmp_path):
    console = ("row screen_mm, met: 1 (at least 1) at ss sample 1; 2 values from 1 to 1\n"
               "row main, missed: 10.2 dB (at least 11) at ss\n")
    run = made_up_run(tmp_path, "macro", "ss", [None, None],
                      sampled("screen_mm", "ss", [1, 1]), console, 1)
    samples, problems = records.sample_verdicts(run, "ss", ["screen_mm"], 2)
    assert all(sample["verdict"] == "pass" for sample in samples.values())
    verdict, reasons = records.record_verdict(run, ["screen_mm"], samples, problems)
    assert verdict == "failed"
    assert reasons == ["signoff sim exited with 1", "signoff: row main missed"]


def test_count_outside_must_agree_with_signoff(tmp_path):
    console = ("row det_gain_mm, missed: 1.7 dB (at most 1.5) at tt sample 2; 2 values from "
               "0.4 to 1.7, 2 outside\n")
    run = made_up_run(tmp_path, "det", "tt", [None, None],
                      sampled("det_gain_mm", "tt", [0.4, 1.7]), console, 1)
    samples, problems = records.sample_verdicts(run, "tt", ["det_gain_mm"], 2)
    assert problems == ["signoff counts 2 samples outside row det_gain_mm, its values give 1"]


def stub_signoff(tmp_path, monkeypatch, code, write):
    """Point records at a stub command in place of signoff sim."""
    script = tmp_path / "stub.py"
    script.write_text(
        "import sys\nfrom pathlib import Path\n"
        "out = Path(sys.argv[1])\n"
        "for index in (1, 2, 3):\n"
        "    run = out / 'spec' / 'det' / f'tt_sample_{index}'\n"
        "    run.mkdir(parents=True, exist_ok=True)\n"
        "    (run / 'run.log').write_text('gain_err_db = 0.4\\n')\n"
        f"if {write}:\n"
        "    rows = [f'det_gain_mm,tt sample {index},0.4,dB,configured' for index in (1, 2, 3)]\n"
        "    (out / 'spec' / 'values.csv').write_text('\\n'.join(['row,where,value,unit,netlist']"
        " + rows) + '\\n')\n"
        "    print('row det_gain_mm, met: 0.4 dB (at most 1.5) at tt sample 1; 3 values')\n"
        "else:\n"
        "    print('SIGNOFF ERROR: configuration unreadable')\n"
        f"sys.exit({code})\n")

    def command(bench, corner, jobs, out, samples=None, schematic=False):
        return [sys.executable, str(script), str(out)]

    monkeypatch.setattr(records, "sim_command", command)
    (tmp_path / "signoff").mkdir()
    shutil.copy(PROJECT / records.LIMITS, tmp_path / records.LIMITS)


@pytest.mark.parametrize("code, write", [(1, True), (2, False)])
def test_failed_signoff_marks_the_record_failed(tmp_path, monkeypatch, code, write):
    stub_signoff(tmp_path, monkeypatch, code, write)
    job = records.Mismatch("det-tt", "det", "tt", rows=("det_gain_mm",), samples=3)
    output = tmp_path / "mismatch.csv"
    assert not records.record_mismatch(job, tmp_path, 1, output, "python3 -m lna.records mismatch")

    out = tmp_path / "build" / "records" / "det-tt"
    assert (out / records.CONSOLE).read_text().strip()
    table = list(csv.DictReader(line for line in output.read_text().splitlines()
                                if not line.startswith("#")))
    record = table[-1]
    assert record["sample"] == "record" and record["verdict"] == "failed"
    assert f"signoff sim exited with {code}" in record["note"]
    samples = [row["verdict"] for row in table[:3]]
    assert samples == (["pass"] * 3 if write else ["no verdict"] * 3)


def test_clean_signoff_run_makes_a_met_record(tmp_path, monkeypatch):
    stub_signoff(tmp_path, monkeypatch, 0, True)
    job = records.Mismatch("det-tt", "det", "tt", rows=("det_gain_mm",), samples=3)
    output = tmp_path / "mismatch.csv"
    assert records.record_mismatch(job, tmp_path, 1, output, "python3 -m lna.records mismatch")
    assert output.read_text().splitlines()[-1].startswith("record,")


# ---- Mismatch records -----------------------------------------------------------

def test_worst_sample_breaks_ties_on_window_distance():
    lines = [{"sample": 1, "margin": 0.0, "inside_in_mv": 4.0, "inside_out_mv": 6.0},
             {"sample": 2, "margin": 0.0, "inside_in_mv": 5.0, "inside_out_mv": 1.5},
             {"sample": 3, "margin": 2.0, "inside_in_mv": 0.1, "inside_out_mv": 0.1}]
    assert records.worst_sample(lines, ("inside_in_mv", "inside_out_mv"))["sample"] == 2
    assert records.worst_sample(lines)["sample"] == 1
    lines.append({"sample": 4, "margin": -math.inf, "verdict": "fail", "inside_in_mv": None})
    assert records.worst_sample(lines, ("inside_in_mv",))["sample"] == 4


def test_mismatch_record_keeps_every_sample(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    shutil.copy(PROJECT / records.LIMITS, tmp_path / records.LIMITS)
    console = ("row screen_mm, missed: 0 (at least 1) at ss sample 2; 2 values from 0 to 1, "
               "1 outside\nrow main, met: 15.2 dB (at least 11) at ss\n")
    logs = ["pass = 1\ngain_db = 15.2\ninside_in_mv = 3\ninside_out_mv = 4\n",
            "pass = 0\ngain_db = 15.1\ninside_in_mv = -1\ninside_out_mv = 4\n",
            None]

    def simulate(root, bench, corner, jobs, out, samples=None, schematic=False):
        assert not schematic
        run = made_up_run(out, bench, corner, logs, sampled("screen_mm", "ss", [1, 0]),
                          console, 1)
        run.command = " ".join(records.sim_command(bench, corner, jobs, out, samples))
        return run

    monkeypatch.setattr(records, "simulate", simulate)
    job = records.Mismatch("macro-ss", "macro", "ss", rows=("screen_mm",),
                           report=("gain_db", "inside_in_mv", "inside_out_mv"),
                           ties=("inside_in_mv", "inside_out_mv"), samples=3)
    output = tmp_path / "mismatch.csv"
    assert not records.record_mismatch(job, tmp_path, 3, output, "python3 -m lna.records mismatch")

    text = output.read_text()
    header = [line for line in text.splitlines() if line.startswith("#")]
    assert "python3 -m lna.records mismatch" in header[0] and "signoff sim" in header[0]
    assert "--schematic" not in header[0] and "extraction" in header[1]
    assert "signoff's own" in header[2]
    table = list(csv.DictReader(line for line in text.splitlines() if not line.startswith("#")))
    assert [row["sample"] for row in table] == ["1", "2", "3", "yield", "worst", "record"]
    assert [row["verdict"] for row in table[:3]] == ["pass", "fail", "no verdict"]
    assert table[0]["pass"] == "1" and table[0]["gain_db"] == "15.2"
    assert "no run log" in table[2]["note"] and "no value" in table[2]["note"]
    assert table[3]["verdict"] == "1/3"
    assert table[4]["margin"] == "-inf" and table[4]["note"].startswith("sample 3")
    assert table[5]["verdict"] == "failed"


# ---- Screen case record ---------------------------------------------------------

def case_run(out, bench, corner, log, console, code=1):
    (out / "spec" / bench / corner).mkdir(parents=True, exist_ok=True)
    (out / "spec" / bench / corner / "run.log").write_text(log)
    return records.SignoffRun(" ".join(records.sim_command(bench, corner, 1, out)), out,
                              out / "spec" / bench, code, console)


def test_case_record_names_its_source(tmp_path, monkeypatch):
    def simulate(root, bench, corner, jobs, out, samples=None, schematic=False):
        run = case_run(out, bench, corner, "nf_db = 2.7\n",
                       "row nf, met: 2.7 dB (at most 4.5) at tt\n", 0)
        run.command = " ".join(records.sim_command(bench, corner, jobs, out, samples, schematic))
        return run

    monkeypatch.setattr(records, "simulate", simulate)
    monkeypatch.setattr(records, "check_extraction", lambda root: None)
    monkeypatch.setattr(records, "CASES", (
        records.Case("nf_schematic", "noise", "tt", report=("nf_db",), schematic=True),
        records.Case("nf_extracted", "noise", "tt", report=("nf_db",)),
        records.Case("nf_bound", "noise", "tt", expect=(("nf_db", "max", 2.5),))))
    output = tmp_path / "cases.csv"
    assert not records.record_cases([], tmp_path, 2, output, "python3 -m lna.records cases")

    lines = output.read_text().splitlines()
    assert lines[0].startswith("# Made by python3 -m lna.records cases")
    table = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    verdicts = {row["case"]: row for row in table if row["figure"] == "verdict"}
    assert verdicts["nf_schematic"]["source"] == "schematic"
    assert "--schematic" in verdicts["nf_schematic"]["command"]
    assert verdicts["nf_extracted"]["source"] == "extracted"
    assert "--schematic" not in verdicts["nf_extracted"]["command"]
    assert verdicts["nf_bound"]["verdict"] == "missed"


@pytest.mark.parametrize("console, code, verdict", [
    ("row k_normal, missed: 0.5 (at least 1) at tt\n", 1, "missed"),
    ("sp tt: ngspice: Error: no such vector; see spec/sp/tt/run.log\n"
     "row k_normal, not measured: 1 of 1 runs gave no value\n", 1, "failed to run"),
    ("SIGNOFF ERROR: deck of bench sp: there is no file\n", 2, "failed to run"),
    ("", 0, "failed to run"),
])
def test_case_fails_to_run_when_signoff_fails(tmp_path, monkeypatch, console, code, verdict):
    # The log prints a stable part in every variant, so only signoff's output can tell
    def simulate(root, bench, corner, jobs, out, samples=None, schematic=False):
        return case_run(out, bench, corner, "k_min = 0.5\nk_min_ghz = 0.67\n", console, code)

    monkeypatch.setattr(records, "simulate", simulate)
    monkeypatch.setattr(records, "check_extraction", lambda root: None)
    case = records.Case("ground", "sp", "tt", expect=(("k_min", "min", 1),),
                        report=("k_min_ghz",))
    command, rows, outcome = records.run_case(case, tmp_path, 1)
    assert outcome == verdict
    if verdict == "missed":
        assert rows == [("k_min_ghz", 0.67, "", ""), ("k_min", 0.5, "min 1", "missed")]
    else:
        assert rows[-1][0] == "error"


def test_case_run_keeps_the_rows_of_cases_not_run(tmp_path, monkeypatch):
    def simulate(root, bench, corner, jobs, out, samples=None, schematic=False):
        return case_run(out, bench, corner, "nf_db = 2.6\n",
                        "row nf, met: 2.6 dB (at most 4.5) at tt\n", 0)

    monkeypatch.setattr(records, "simulate", simulate)
    monkeypatch.setattr(records, "check_extraction", lambda root: None)
    monkeypatch.setattr(records, "CASES", (
        records.Case("first", "noise", "tt", report=("nf_db",)),
        records.Case("second", "noise", "tt", report=("nf_db",)),
        records.Case("third", "noise", "tt", report=("nf_db",))))
    output = tmp_path / "cases.csv"
    output.write_text("# earlier\ncase,corner,source,figure,value,bound,verdict,about,command\n"
                      "third,tt,extracted,nf_db,2.9,,,,old\n"
                      "first,tt,extracted,nf_db,2.8,,,,old\n"
                      "gone,tt,extracted,nf_db,9,,,,old\n")
    assert records.record_cases(["second"], tmp_path, 1, output, "python3 -m lna.records cases")

    table = list(csv.DictReader(line for line in output.read_text().splitlines()
                                if not line.startswith("#")))
    assert [(row["case"], row["figure"], row["value"]) for row in table] == [
        ("first", "nf_db", "2.8"), ("second", "nf_db", "2.6"), ("second", "verdict", ""),
        ("third", "nf_db", "2.9")]
    assert "keep their rows" in output.read_text().splitlines()[0]


def test_stability_cases_pair_each_corner_and_mode():
    cases = {case.name: case for case in records.CASES}
    for bench in ("sp", "sp_test"):
        for corner in ("tt", "ss", "ss_cold", "ff"):
            plain, coil = cases[f"stability_{bench}_{corner}"], cases[f"vss_coil_{bench}_{corner}"]
            assert not plain.patch and coil.patch == "tests/cases/vss_coil.patch"
            assert plain.expect == coil.expect == (("k_min", "min", 1), ("delta_max", "max", 1))
            assert (plain.bench, plain.corner) == (coil.bench, coil.corner) == (bench, corner)
            assert "k_min_ghz" in coil.report and not coil.schematic


def test_bond_wire_patch_applies_to_both_benches(tmp_path):
    patch = "tests/cases/vss_coil.patch"
    assert "deliberate test case" in (PROJECT / patch).read_text().splitlines()[0]
    copy = applied(tmp_path, patch)
    for bench in ("benches/sp.sp", "benches/sp_test.sp"):
        deck = (copy / bench).read_text()
        assert re.search(r"^XLGND\s+VSSB\s+0\s+coil\s+l=1n\s*$", deck, re.MULTILINE)
        assert re.search(r"^XDUT\s.*\sVDD\s+VSSB\s+lna\s*$", deck, re.MULTILINE)
        assert 'echo "k_min_ghz = ' in deck


# ---- Gate resistance cases -------------------------------------------------------

def test_gate_cases_run_each_resistance_at_tt_and_ss_on_the_extraction():
    cases = {case.name: case for case in records.CASES}
    for name in ("0", "1p5", "2", "20"):
        for corner in ("tt", "ss"):
            case = cases[f"gate_r{name}_{corner}"]
            assert (case.bench, case.corner, case.report) == ("noise", corner, ("nf_db",))
            assert not case.schematic and not case.expect
            assert case.patch == (f"tests/cases/gate_{name}ohm.patch" if name != "0" else "")


@pytest.mark.parametrize("name, ohms", [("1p5", "1.5"), ("2", "2"), ("20", "20")])
def test_gate_patch_puts_its_resistor_between_the_coil_and_gate(tmp_path, name, ohms):
    patch = f"tests/cases/gate_{name}ohm.patch"
    assert "deliberate test case" in (PROJECT / patch).read_text().splitlines()[0]
    assert records.patched_files(PROJECT / patch) == ["spice/lna.spice"]
    deck = (applied(tmp_path, patch) / "spice/lna.spice").read_text()
    assert re.search(r"^XLG\s+LGA\s+GATER\s+coil\s+l=5\.1n\s*$", deck, re.MULTILINE)
    assert re.search(rf"^RGATE\s+GATER\s+GATE\s+{re.escape(ohms)}\s*$", deck, re.MULTILINE)
    assert re.search(r"^XRF\s+PAD\s+LGA\s+GATE\s", deck, re.MULTILINE)


def test_unknown_record_names_are_refused(tmp_path):
    with pytest.raises(SystemExit):
        records.main(["mismatch", "macro-tt", "--root", str(tmp_path)])


def test_record_names_are_read_after_options(tmp_path, monkeypatch):
    chosen = []
    monkeypatch.setattr(records, "record_mismatch",
                        lambda job, root, jobs, output, invocation: chosen.append((job.name, jobs)) or True)
    assert records.main(["mismatch", "--jobs", "2", "macro-ss", "--root", str(tmp_path)]) == 0
    assert chosen == [("macro-ss", 2)]
