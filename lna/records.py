# ==============================================================================
# records.py   Mismatch records and screen cases outside CI
# ==============================================================================

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
CONFIG    = "signoff/lna.toml"
LIMITS    = "signoff/lna.limits.toml"
FIGURE    = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
SEED      = re.compile(r"^\.option\b.*\bseed=(\d+)", re.IGNORECASE | re.MULTILINE)

# Lines of signoff's own console and the file that keeps it beside each run
CONSOLE   = "signoff.log"
ROW_LINE  = re.compile(r"^row (\w+), ([^:]+): (.*)$")
BOUND     = re.compile(r"\((at (?:least|most) [^,()]+(?:, at (?:least|most) [^,()]+)?)\)")
OUTSIDE   = re.compile(r"\b(\d+) outside\b")

# Drawn core and its sources
LAYOUT    = "build/layout/lna_rf.gds"
EXTRACTED = "build/extracted"
NETLIST   = "build/extracted/lna_rf_nf.spice"
RF_CELLS  = ("spice/lna_rf.spice", "spice/lna_core.spice", "spice/lna_bias.spice",
             "spice/lna_buf.spice", "spice/lna_det.spice")
EXTRACTED_SOURCE = (f"lna_rf from its extraction ({NETLIST}), the comparators and the top "
                    "level from their schematics")
SCHEMATIC_SOURCE = "every cell from its schematic (--schematic)"


class RecordError(Exception):
    pass


# ---- Limits of the locked rows ---------------------------------------------------

def locked_row(name, root=ROOT):
    with (root / LIMITS).open("rb") as stream:
        rows = tomllib.load(stream).get("spec", [])
    for row in rows:
        if row["name"] == name:
            return row
    raise RecordError(f"no row {name} in {LIMITS}")


def margin(row, value):
    """Distance inside the row's bound, negative outside it."""
    if not math.isfinite(value):
        return -math.inf
    edges = []
    if "min" in row:
        edges.append(value - row["min"])
    if "max" in row:
        edges.append(row["max"] - value)
    return min(edges)


# ---- Run logs -------------------------------------------------------------------

def read_figures(log):
    """Every "name = number" line of a run log, the last one of each name."""
    log = Path(log)
    if not log.is_file():
        raise RecordError(f"no run log at {log}")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise RecordError(f"{log}: unparsed figure line {line.strip()!r}") from error
    return values


def figure(values, name, log):
    if name not in values:
        raise RecordError(f"{log} prints no {name}")
    return values[name]


def read_seed(deck):
    """The seed that signoff wrote into a run's deck, or None."""
    deck = Path(deck)
    if not deck.is_file():
        return None
    match = SEED.search(deck.read_text(errors="replace"))
    return int(match.group(1)) if match else None


def sim_command(bench, corner, jobs, out, samples=None, schematic=False):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(jobs)]
    if schematic:
        command.append("--schematic")
    command += ["--samples", str(samples if samples is not None else 0), "--out", str(out)]
    return command


@dataclass
class SignoffRun:
    command: str
    out:     Path
    folder:  Path
    code:    int
    console: str


def simulate(root, bench, corner, jobs, out, samples=None, schematic=False):
    """Run signoff sim, echoing its console and keeping it in OUT/signoff.log."""
    command = sim_command(bench, corner, jobs, out, samples, schematic)
    print("running: " + " ".join(command) + f"   (in {root})", flush=True)
    lines = []
    try:
        with subprocess.Popen(command, cwd=root, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace") as process:
            for line in process.stdout:
                print(line, end="", flush=True)
                lines.append(line)
        code = process.returncode
    except OSError as error:
        lines.append(f"signoff sim could not start: {error}\n")
        code = 127

    # signoff empties OUT when it starts, so the console is written after it ends
    out.mkdir(parents=True, exist_ok=True)
    console = "".join(lines)
    (out / CONSOLE).write_text(console)
    return SignoffRun(" ".join(command), out, out / "spec" / bench, code, console)


# ---- Signoff's own verdicts -----------------------------------------------------

@dataclass
class RowStatement:
    status: str
    detail: str


def row_statements(console):
    """Each "row NAME, STATUS: DETAIL" line of signoff's console, by row name."""
    statements = {}
    for line in console.splitlines():
        match = ROW_LINE.match(line.strip())
        if match:
            statements[match.group(1)] = RowStatement(match.group(2).strip(), match.group(3))
    return statements


def measured(statement):
    return statement.status.startswith(("met", "missed"))


def stated_bound(statement):
    """The bound that signoff printed beside a row's worst value."""
    match = BOUND.search(statement.detail)
    if not match:
        raise RecordError(f"signoff printed no bound in {statement.detail!r}")
    bound = {}
    for part in match.group(1).split(", "):
        sense, number = part.rsplit(" ", 1)
        try:
            bound["min" if sense == "at least" else "max"] = float(number)
        except ValueError as error:
            raise RecordError(f"unparsed bound {part!r} from signoff") from error
    return bound


def stated_outside(statement):
    match = OUTSIDE.search(statement.detail)
    return int(match.group(1)) if match else 0


def read_values(out):
    """signoff's spec/values.csv as {(row, where): value}, None where it is not a number."""
    path = Path(out) / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"signoff left no {path}")
    values = {}
    with path.open(newline="") as stream:
        for entry in csv.DictReader(stream):
            try:
                values[(entry["row"], entry["where"])] = float(entry["value"])
            except (KeyError, TypeError, ValueError):
                values[(entry.get("row"), entry.get("where"))] = None
    return values


def run_failure(run, bench, corner):
    """Why signoff gave no usable run of a bench at one corner, or an empty string."""
    if run.code not in (0, 1):
        return f"signoff sim exited with {run.code}"
    for line in run.console.splitlines():
        if line.startswith(f"{bench} {corner}: ") and "ngspice" in line:
            return line.strip()
    statements = row_statements(run.console)
    if not statements:
        return "signoff printed no row verdict"
    unmeasured = [f"row {name} {statement.status}: {statement.detail}"
                  for name, statement in statements.items() if not measured(statement)]
    return "; ".join(unmeasured)


# ---- Extraction of the drawn core ------------------------------------------------

def patched_files(patch):
    """Paths inside the project that a unified diff changes."""
    patch = Path(patch)
    if not patch.is_file():
        raise RecordError(f"no patch at {patch}")
    files = []
    for line in patch.read_text(errors="replace").splitlines():
        if not line.startswith("+++ "):
            continue
        path = line[4:].split("\t")[0].split()[0]
        if path == "/dev/null":
            continue
        path = path.split("/", 1)[1] if path.startswith(("a/", "b/")) else path
        if path not in files:
            files.append(path)
    if not files:
        raise RecordError(f"{patch} changes no file")
    return files


def rf_files(files):
    """The files of a list that describe a cell of lna_rf or its layout."""
    return [path for path in files if path in RF_CELLS or path.startswith("layout/")]


def extraction_current(root):
    """Whether make would leave the root's extraction of lna_rf as it is."""
    query = subprocess.run(["make", "-q", NETLIST], cwd=root, capture_output=True, text=True)
    return query.returncode == 0


def copy_extraction(root, destination):
    """Give a case copy the root's layout and extraction of lna_rf."""
    for path in (LAYOUT, NETLIST):
        if not (root / path).is_file():
            raise RecordError(f"no {path} in {root}, run make layout extracted there first")
    target = destination / LAYOUT
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy2(root / LAYOUT, target)
    if (destination / EXTRACTED).exists():
        shutil.rmtree(destination / EXTRACTED)
    shutil.copytree(root / EXTRACTED, destination / EXTRACTED)


def check_extraction(root):
    if not (root / NETLIST).is_file():
        raise RecordError(f"no {NETLIST} in {root}, run make layout extracted there first")
    if not extraction_current(root):
        raise RecordError(f"{NETLIST} is older than its sources in {root}, run make extracted")


# ---- Project copies with a case patch --------------------------------------------

def project_copy(root, name, patch, schematic=False):
    """A copy of the tracked tree under build/cases/NAME with PATCH applied."""
    # The copy borrows the root's extraction, which is only valid while the patch
    # leaves every cell of lna_rf alone
    if not schematic:
        changed = rf_files(patched_files(root / patch))
        if changed:
            raise RecordError(f"{patch} changes {', '.join(changed)}, which the root's "
                              "extraction does not hold, so the case must run with --schematic")
        check_extraction(root)

    destination = root / "build" / "cases" / name
    if destination.exists():
        shutil.rmtree(destination)
    listing = subprocess.run(["git", "ls-files", "-z"], cwd=root, check=True,
                             capture_output=True).stdout.decode().split("\0")
    for entry in filter(None, listing):
        source = root / entry
        if not source.is_file():
            continue
        target = destination / entry
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target)

    patched = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(root / patch)],
                             cwd=destination, capture_output=True, text=True)
    if patched.returncode:
        raise RecordError(f"{patch} does not apply: {patched.stdout}{patched.stderr}")
    built = subprocess.run(["make", "cosim"], cwd=destination, capture_output=True, text=True)
    if built.returncode:
        raise RecordError(f"make cosim failed in the copy: {built.stdout}{built.stderr}")
    if not schematic:
        copy_extraction(root, destination)
    return destination


# ---- Mismatch records -----------------------------------------------------------

@dataclass
class Mismatch:
    name:    str
    bench:   str
    corner:  str
    rows:    tuple
    report:  tuple = ()
    ties:    tuple = ()          # figures whose least value ranks samples of equal margin
    samples: int = 30


MISMATCH = (
    Mismatch("det-tt",   "det",   "tt", rows=("det_gain_mm",)),
    # Row main has no samples, so signoff judges the gain of the nominal run alone and
    # each sample's gain is reported beside its screen verdict
    Mismatch("macro-ss", "macro", "ss", rows=("screen_mm",),
             report=("gain_db", "dv_in_mv", "dv_out_mv", "inside_in_mv", "inside_out_mv"),
             ties=("inside_in_mv", "inside_out_mv")),
)


def sample_verdicts(run, corner, rows, count):
    """Verdict, margin and notes of each sample, as signoff judged its rows.

    A met row passes every sample it holds. For a missed row the samples outside the
    bound that signoff printed fail, and their number must equal signoff's own count.
    A sample of a row that signoff did not measure, or without a value in values.csv,
    gets no verdict.
    """
    samples = {index: {"values": {}, "margin": math.inf, "verdict": "pass", "notes": []}
               for index in range(1, count + 1)}
    problems = []
    statements = row_statements(run.console)
    try:
        values = read_values(run.out)
    except RecordError as error:
        values = {}
        problems.append(str(error))

    for row in rows:
        statement = statements.get(row)
        try:
            if statement is None:
                raise RecordError(f"signoff printed no verdict for row {row}")
            if not measured(statement):
                raise RecordError(f"signoff: row {row} {statement.status}: {statement.detail}")
            bound = stated_bound(statement)
        except RecordError as error:
            problems.append(str(error))
            for sample in samples.values():
                sample["verdict"] = "no verdict"
                sample["margin"] = -math.inf
                sample["notes"].append(f"no verdict from signoff for row {row}")
            continue

        outside = 0
        for index, sample in samples.items():
            value = values.get((row, f"{corner} sample {index}"))
            if value is None:
                sample["verdict"] = "no verdict"
                sample["margin"] = -math.inf
                sample["notes"].append(f"signoff gave no value for row {row}")
                continue
            sample["values"][row] = value
            distance = margin(bound, value)
            sample["margin"] = min(sample["margin"], distance)
            if distance < 0:
                outside += 1
                if sample["verdict"] == "pass":
                    sample["verdict"] = "fail"
                sample["notes"].append(f"outside row {row}")
        if statement.status.startswith("missed") and outside != stated_outside(statement):
            problems.append(f"signoff counts {stated_outside(statement)} samples outside row "
                            f"{row}, its values give {outside}")
        if statement.status.startswith("met") and outside:
            problems.append(f"signoff meets row {row}, but {outside} of its values lie outside "
                            "the bound it printed")
    return samples, problems


def record_verdict(run, rows, samples, problems):
    """met when signoff exited 0 and passed every sample, else failed with its reasons."""
    reasons = []
    if run.code:
        reasons.append(f"signoff sim exited with {run.code}")
    reasons += [f"signoff: row {name} {statement.status}"
                for name, statement in row_statements(run.console).items()
                if name not in rows and not statement.status.startswith("met")]
    reasons += problems
    failed = sum(sample["verdict"] == "fail" for sample in samples.values())
    silent = sum(sample["verdict"] == "no verdict" for sample in samples.values())
    if failed:
        reasons.append(f"{failed} samples failed")
    if silent:
        reasons.append(f"{silent} samples without a verdict")
    return ("failed" if reasons else "met"), reasons


def worst_sample(lines, ties=()):
    """The sample of least margin, the least tie figure deciding between equals."""
    def spare(entry, name):
        value = entry.get(name)
        return value if value is not None and not math.isnan(value) else -math.inf

    return min(lines, key=lambda entry: (entry["margin"],
                                         min((spare(entry, name) for name in ties), default=0.0)))


def record_mismatch(job, root, jobs, output, invocation):
    out = root / "build" / "records" / job.name
    run = simulate(root, job.bench, job.corner, jobs, out, job.samples)
    names = [locked_row(name, root)["figure"].split(".", 1)[1] for name in job.rows]
    report = [name for name in job.report if name not in names]
    samples, problems = sample_verdicts(run, job.corner, job.rows, job.samples)
    verdict, reasons = record_verdict(run, job.rows, samples, problems)

    lines = []
    for index, sample in samples.items():
        folder = run.folder / f"{job.corner}_sample_{index}"
        entry = {"sample": index, "seed": read_seed(folder / "run.sp")}
        for row, name in zip(job.rows, names):
            entry[name] = sample["values"].get(row)
        notes = list(sample["notes"])
        # Reported figures come from the run log and are not judged
        try:
            values = read_figures(folder / "run.log")
        except RecordError as error:
            values = {}
            notes.append(str(error))
        for name in report:
            entry[name] = values.get(name)
        missing = [name for name in report if name not in values]
        if missing and values:
            notes.append(f"prints no {', '.join(missing)}")
        entry.update(margin=sample["margin"], verdict=sample["verdict"], note="; ".join(notes))
        lines.append(entry)

    passed = sum(entry["verdict"] == "pass" for entry in lines)
    worst = worst_sample(lines, job.ties)
    fields = ["sample", "seed"] + names + report + ["margin", "verdict", "note"]
    ranking = "the least margin"
    if job.ties:
        ranking += f", and among equal margins the least of {', '.join(job.ties)}"
    with output.open("w", newline="") as stream:
        stream.write(f"# Made by {invocation}, which ran {run.command}\n")
        stream.write(f"# {EXTRACTED_SOURCE}\n")
        stream.write(f"# {job.samples} samples at {job.corner} with signoff's fixed seeds. Each "
                     f"verdict is signoff's own on rows {', '.join(job.rows)} (its console in "
                     f"{CONSOLE} and spec/values.csv of the run), and the record fails unless "
                     "signoff exits 0 and passes every sample.\n")
        stream.write(f"# Margin is the least distance inside the bound that signoff printed. The "
                     f"worst sample has {ranking}.\n")
        writer = csv.DictWriter(stream, fieldnames=fields, restval="")
        writer.writeheader()
        for entry in lines:
            writer.writerow({key: format_value(value) for key, value in entry.items()})
        writer.writerow({"sample": "yield", "verdict": f"{passed}/{job.samples}",
                         "note": f"{100*passed/job.samples:.1f} % of samples pass"})
        summary = {key: format_value(value) for key, value in worst.items()}
        summary["note"] = "; ".join(filter(None, (f"sample {worst['sample']}",
                                                  worst.get("note", ""))))
        summary["sample"] = "worst"
        writer.writerow(summary)
        writer.writerow({"sample": "record", "verdict": verdict,
                         "note": "; ".join(reasons) or "signoff exited 0 and passed every sample"})
    print(f"{job.name}: {passed} of {job.samples} samples pass, worst sample "
          f"{worst['sample']}, record {verdict}; written {output}", flush=True)
    return verdict == "met"


# ---- Screen cases ---------------------------------------------------------------

@dataclass
class Case:
    name:      str
    bench:     str
    corner:    str
    expect:    tuple = ()        # (figure, "min" or "max", bound)
    patch:     str = ""
    report:    tuple = ()
    about:     str = ""
    schematic: bool = False


# The slow meter runs longest, so it goes first and the rest share the other workers
CASES = (
    Case("slow_meter", "macro", "tt", patch="tests/cases/slow_meter.patch",
         expect=(("pass", "min", 1),),
         report=("gain_db", "dv_in_mv", "dv_out_mv", "residue_in_mv", "residue_out_mv"),
         about="150 pF of meter and cable on VDET, tester waits for its meter before each "
               "reading and each START"),
    Case("leaky_pad", "macro", "tt", patch="tests/cases/leaky_pad.patch",
         expect=(("screen_good", "max", 0),),
         report=("gain_db", "dv_in_mv", "dv_out_mv"),
         about="25 ohm from PAD to VSS must be rejected by the good-part windows"),
    *(Case(f"s21_10db_{corner}", "macro", corner, patch="tests/cases/s21_10db.patch",
           expect=(("screen_good", "max", 0),),
           report=("gain_db", "read_db", "dv_in_mv", "dv_out_mv", "inside_out_mv"),
           about="220 ohm across the drain coil, S21 near 10 dB, must be rejected by the "
                 "output window")
      for corner in ("tt", "ss")),
    Case("tap_change_ss_cold", "macro", "ss_cold",
         expect=(("inside_in_mv", "min", 0), ("inside_out_mv", "min", 0)),
         report=("residue_in_mv", "residue_out_mv", "pass"),
         about="VDET stays inside the good windows through every sample after each tap make"),
    Case("tap_change_ff", "macro", "ff",
         expect=(("inside_in_mv", "min", 0), ("inside_out_mv", "min", 0)),
         report=("residue_in_mv", "residue_out_mv", "pass"),
         about="VDET stays inside the good windows through every sample after each tap make"),
    Case("nf_with_taps", "noise", "tt", report=("nf_db",), schematic=True,
         about="normal-mode NF with the tap network in place, on the schematic of lna_rf "
               "like nf_without_taps"),
    Case("nf_without_taps", "noise", "tt", patch="tests/cases/no_taps.patch",
         report=("nf_db",), schematic=True,
         about="normal-mode NF with both taps cut from PAD and RFOUT, on the schematic of "
               "lna_rf because the cut core has no layout to extract"),
)

# ---- Stability with and without a ground bond wire
CORNERS = ("tt", "ss", "ss_cold", "ff")
STABLE  = (("k_min", "min", 1), ("delta_max", "max", 1))
MODES   = {"sp": "normal mode", "sp_test": "test mode at the worse tap"}
SHOWN   = {"sp": ("k_min_ghz", "s21_db", "s11_db"), "sp_test": ("k_min_ghz",)}

CASES += tuple(
    Case(f"stability_{bench}_{corner}", bench, corner, expect=STABLE, report=SHOWN[bench],
         about=f"least K, its frequency and greatest |Delta| in {MODES[bench]}, VSS on the "
               "board ground as in the locked rows")
    for bench in MODES for corner in CORNERS)
CASES += tuple(
    Case(f"vss_coil_{bench}_{corner}", bench, corner, patch="tests/cases/vss_coil.patch",
         expect=STABLE, report=SHOWN[bench],
         about=f"least K, its frequency and greatest |Delta| in {MODES[bench]} with a 1 nH "
               "ground bond wire (coil, Q of 10) in series with VSS")
    for bench in MODES for corner in CORNERS)

# ---- Gate resistance of M1 in series with GATE
# 1.5 ohm is the drawn gate of design note 5.20 rounded up to the next 0.5 ohm
GATE_OHMS = (0, 1.5, 2, 20)


def ohms_name(ohms):
    return f"{ohms:g}".replace(".", "p")


CASES += tuple(
    Case(f"gate_r{ohms_name(ohms)}_{corner}", "noise", corner, report=("nf_db",),
         patch=f"tests/cases/gate_{ohms_name(ohms)}ohm.patch" if ohms else "",
         about=f"normal-mode NF with {ohms:g} ohm between the gate coil and GATE, on the "
               "extracted core whose extraction holds no gate resistance")
    for ohms in GATE_OHMS for corner in ("tt", "ss"))


def source_of(case):
    return "schematic" if case.schematic else "extracted"


def run_case(case, root, jobs):
    out = root / "build" / "records" / case.name
    command = " ".join(sim_command(case.bench, case.corner, jobs, out, schematic=case.schematic))
    try:
        if case.patch:
            where = project_copy(root, case.name, case.patch, case.schematic)
        else:
            where = root
            if not case.schematic:
                check_extraction(root)
    except RecordError as error:
        return command, [("error", math.nan, "", str(error))], "failed to run"

    run = simulate(where, case.bench, case.corner, jobs, out, schematic=case.schematic)
    command = run.command
    log = run.folder / case.corner / "run.log"
    rows = []
    verdict = "recorded"
    try:
        # A missed locked row is an outcome of the case (the leaky pad misses main),
        # but a voided or unmeasured run is not
        failure = run_failure(run, case.bench, case.corner)
        if failure:
            raise RecordError(failure)
        values = read_figures(log)
        for name in case.report:
            rows.append((name, figure(values, name, log), "", ""))
        for name, sense, bound in case.expect:
            value = figure(values, name, log)
            held = value >= bound if sense == "min" else value <= bound
            rows.append((name, value, f"{sense} {bound:g}", "met" if held else "missed"))
        if case.expect:
            verdict = "met" if all(row[3] == "met" for row in rows if row[3]) else "missed"
    except RecordError as error:
        rows.append(("error", math.nan, "", str(error)))
        verdict = "failed to run"
    return command, rows, verdict


def earlier_rows(output):
    """Rows of an existing case record by case name, in their order."""
    kept = {}
    if not output.is_file():
        return kept
    lines = [line for line in output.read_text().splitlines() if not line.startswith("#")]
    for row in list(csv.reader(lines))[1:]:
        if row:
            kept.setdefault(row[0], []).append(row)
    return kept


def record_cases(names, root, jobs, output, invocation):
    chosen = [case for case in CASES if not names or case.name in names]
    kept = earlier_rows(output) if names else {}

    # Each case is one ngspice run in its own folder, so the cases run side by side
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = dict(zip((case.name for case in chosen),
                            pool.map(lambda case: run_case(case, root, 1), chosen)))

    held = True
    table = []
    for case in CASES:
        if case.name not in outcomes:
            table += kept.get(case.name, [])
            continue
        command, rows, verdict = outcomes[case.name]
        held &= verdict in ("met", "recorded")
        for name, value, bound, state in rows:
            table.append([case.name, case.corner, source_of(case), name, format_value(value),
                          bound, state, case.about, command])
        table.append([case.name, case.corner, source_of(case), "verdict", "", "", verdict,
                      case.about, command])
        print(f"{case.name}: {verdict}", flush=True)

    made = f"# Made by {invocation}."
    if names:
        made += " Cases it did not run keep their rows from the record before."
    temporary = output.with_suffix(".tmp")
    with temporary.open("w", newline="") as stream:
        stream.write(made + " Each case ran the signoff sim command in its rows.\n")
        stream.write(f"# Source extracted: {EXTRACTED_SOURCE}. Source schematic: "
                     f"{SCHEMATIC_SOURCE}.\n")
        writer = csv.writer(stream)
        writer.writerow(["case", "corner", "source", "figure", "value", "bound", "verdict",
                         "about", "command"])
        writer.writerows(table)
    temporary.replace(output)
    print(f"written {output}", flush=True)
    return held


# ---- Command line ---------------------------------------------------------------

def format_value(value):
    if isinstance(value, float):
        return f"{value:.6g}" if math.isfinite(value) else str(value)
    return "" if value is None else value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m lna.records")
    parser.add_argument("what", choices=("mismatch", "cases"))
    parser.add_argument("names", nargs="*", help="records or cases to run, default all")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    parser.add_argument("--root", type=Path, default=ROOT)
    arguments = parser.parse_intermixed_args(argv)
    known = [entry.name for entry in (CASES if arguments.what == "cases" else MISMATCH)]
    unknown = [name for name in arguments.names if name not in known]
    if unknown:
        parser.error(f"no {arguments.what} named {', '.join(unknown)} (known: {', '.join(known)})")
    root = arguments.root.resolve()
    results = root / "results"
    results.mkdir(exist_ok=True)
    invocation = " ".join(["python3 -m lna.records"] + argv)

    if arguments.what == "cases":
        held = record_cases(arguments.names, root, arguments.jobs,
                            results / "screen-cases.csv", invocation)
        return 0 if held else 1

    held = True
    for job in MISMATCH:
        if arguments.names and job.name not in arguments.names:
            continue
        held &= record_mismatch(job, root, arguments.jobs,
                                results / f"mismatch-{job.name}.csv", invocation)
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
