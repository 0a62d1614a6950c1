# ==============================================================================
# test_records.py   Figures, sources and verdicts of the records
# ==============================================================================

import csv
import math
import re
import shutil
import subprocess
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


# ---- Mismatch records -----------------------------------------------------------

def fake_samples(folder, corner, figures):
    for index, text in enumerate(figures, 1):
        run = folder / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.sp").write_text(f"* sample\n.option seed={index} reltol=1e-4\n")
        if text is not None:
            (run / "run.log").write_text(text)


def test_sample_verdicts_and_notes(tmp_path):
    rows = [{"min": 1}, {"min": 11}]
    names = ["pass", "gain_db"]
    fake_samples(tmp_path, "ss", ["pass = 1\ngain_db = 15\ninside_in_mv = 2\n",
                                  "pass = 0\ngain_db = 15\n", None])
    good = records.judge_sample(tmp_path / "ss_sample_1", rows, names, ["inside_in_mv"])
    assert good["verdict"] == "pass" and good["seed"] == 1 and good["inside_in_mv"] == 2
    bad = records.judge_sample(tmp_path / "ss_sample_2", rows, names, ["inside_in_mv"])
    assert bad["verdict"] == "fail" and "inside_in_mv" in bad["note"]
    lost = records.judge_sample(tmp_path / "ss_sample_3", rows, names, [])
    assert lost["verdict"] == "fail" and lost["margin"] == -math.inf and "no run log" in lost["note"]


def test_worst_sample_breaks_ties_on_window_distance():
    lines = [{"sample": 1, "margin": 0.0, "inside_in_mv": 4.0, "inside_out_mv": 6.0},
             {"sample": 2, "margin": 0.0, "inside_in_mv": 5.0, "inside_out_mv": 1.5},
             {"sample": 3, "margin": 2.0, "inside_in_mv": 0.1, "inside_out_mv": 0.1}]
    assert records.worst_sample(lines, ("inside_in_mv", "inside_out_mv"))["sample"] == 2
    assert records.worst_sample(lines)["sample"] == 1
    lines.append({"sample": 4, "margin": -math.inf, "verdict": "fail"})
    assert records.worst_sample(lines, ("inside_in_mv",))["sample"] == 4


def test_mismatch_record_keeps_every_sample(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    shutil.copy(PROJECT / records.LIMITS, tmp_path / records.LIMITS)
    folder = tmp_path / "spec" / "macro"
    fake_samples(folder, "ss", ["pass = 1\ngain_db = 15.2\ninside_in_mv = 3\ninside_out_mv = 4\n",
                                "pass = 0\ngain_db = 15.1\ninside_in_mv = -1\ninside_out_mv = 4\n",
                                None])

    def simulate(root, bench, corner, jobs, out, samples=None, schematic=False):
        assert not schematic
        return " ".join(records.sim_command(bench, corner, jobs, out, samples)), folder

    monkeypatch.setattr(records, "simulate", simulate)
    job = records.Mismatch("macro-ss", "macro", "ss", rows=("screen_mm", "main"),
                           report=("inside_in_mv", "inside_out_mv"),
                           ties=("inside_in_mv", "inside_out_mv"), samples=3)
    output = tmp_path / "mismatch.csv"
    assert not records.record_mismatch(job, tmp_path, 3, output, "python3 -m lna.records mismatch")

    text = output.read_text()
    header = [line for line in text.splitlines() if line.startswith("#")]
    assert "python3 -m lna.records mismatch" in header[0] and "signoff sim" in header[0]
    assert "--schematic" not in header[0] and "extraction" in header[1]
    table = list(csv.DictReader(line for line in text.splitlines() if not line.startswith("#")))
    assert [row["sample"] for row in table] == ["1", "2", "3", "yield", "worst"]
    assert [row["verdict"] for row in table[:3]] == ["pass", "fail", "fail"]
    assert table[3]["verdict"] == "1/3"
    assert table[4]["margin"] == "-inf" and table[4]["note"].startswith("sample 3")


# ---- Screen case record ---------------------------------------------------------

def test_case_record_names_its_source(tmp_path, monkeypatch):
    folder = tmp_path / "spec" / "noise"
    (folder / "tt").mkdir(parents=True)
    (folder / "tt" / "run.log").write_text("nf_db = 2.7\n")

    def simulate(root, bench, corner, jobs, out, samples=None, schematic=False):
        return " ".join(records.sim_command(bench, corner, jobs, out, samples, schematic)), folder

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


def test_unknown_record_names_are_refused(tmp_path):
    with pytest.raises(SystemExit):
        records.main(["mismatch", "macro-tt", "--root", str(tmp_path)])


def test_record_names_are_read_after_options(tmp_path, monkeypatch):
    chosen = []
    monkeypatch.setattr(records, "record_mismatch",
                        lambda job, root, jobs, output, invocation: chosen.append((job.name, jobs)) or True)
    assert records.main(["mismatch", "--jobs", "2", "macro-ss", "--root", str(tmp_path)]) == 0
    assert chosen == [("macro-ss", 2)]


# ---- Screen-case record ----------------------------------------------------------

def test_a_partial_run_keeps_the_other_cases(tmp_path):
    record = tmp_path / "screen-cases.csv"
    record.write_text("# Made by python3 -m lna.records cases. Each case ran ...\n"
                      "# Other cases made by an earlier run.\n"
                      "# Source extracted: x\n"
                      "case,corner,source,figure,value,bound,verdict,about,command\n"
                      "leaky_pad,tt,extracted,screen_good,0,max 0,met,leak,cmd\n"
                      "s21_10db_tt,tt,extracted,screen_good,1,max 0,missed,low,cmd\n")
    made, kept = records.earlier_cases(record, {"s21_10db_tt"})
    assert made == ["# Other cases made by python3 -m lna.records cases. Each case ran ...\n",
                    "# Other cases made by an earlier run.\n"]
    assert [row[0] for row in kept] == ["leaky_pad"]


def test_a_garbled_case_record_fails(tmp_path):
    record = tmp_path / "screen-cases.csv"
    record.write_text("# Made by nothing\nnot,a,record\n")
    with pytest.raises(records.RecordError):
        records.earlier_cases(record, {"leaky_pad"})


def test_provenance_of_cases_run_again_is_dropped(tmp_path):
    record = tmp_path / "screen-cases.csv"
    record.write_text("# Made by python3 -m lna.records cases leaky_pad --jobs 1. Each ...\n"
                      "# Other cases made by python3 -m lna.records cases --jobs 4. Each ...\n"
                      "case,corner,source,figure,value,bound,verdict,about,command\n"
                      "leaky_pad,tt,extracted,screen_good,0,max 0,met,leak,cmd\n"
                      "slow_meter,tt,extracted,pass,1,min 1,met,meter,cmd\n")
    made, kept = records.earlier_cases(record, {"leaky_pad"})
    assert made == ["# Other cases made by python3 -m lna.records cases --jobs 4. Each ...\n"]
    assert [row[0] for row in kept] == ["slow_meter"]
    assert records.named_cases("# Made by python3 -m lna.records cases a b --jobs 2. x") == {"a", "b"}
    assert records.named_cases("# Other cases made by python3 -m lna.records cases a --jobs 1. x") \
        == {"a"}
