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

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = "signoff/lna.toml"
LIMITS  = "signoff/lna.limits.toml"
FIGURE  = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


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


def simulate(root, bench, corner, jobs, out, samples=None):
    # Records run on the schematic, because the extracted core runs about five times slower
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(jobs), "--schematic"]
    command += ["--samples", str(samples if samples is not None else 0), "--out", str(out)]
    print("running: " + " ".join(command) + f"   (in {root})", flush=True)
    folder = out / "spec" / bench
    try:
        subprocess.run(command, cwd=root, check=False)
    except OSError as error:
        raise RecordError(f"signoff sim could not start: {error}") from error
    return " ".join(command), folder


# ---- Project copies with a case patch --------------------------------------------

def project_copy(root, name, patch):
    """A copy of the tracked tree under build/cases/NAME with PATCH applied."""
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
    return destination


# ---- Mismatch records -----------------------------------------------------------

@dataclass
class Mismatch:
    name:    str
    bench:   str
    corner:  str
    rows:    tuple
    samples: int = 30


MISMATCH = (
    Mismatch("macro-ss", "macro", "ss", rows=("screen_mm", "main")),
    Mismatch("det-tt",   "det",   "tt", rows=("det_gain_mm",)),
)


def record_mismatch(job, root, jobs, output):
    out = root / "build" / "records" / job.name
    command, folder = simulate(root, job.bench, job.corner, jobs, out, job.samples)
    rows = [locked_row(name, root) for name in job.rows]
    names = [row["figure"].split(".", 1)[1] for row in rows]

    lines = []
    for index in range(1, job.samples + 1):
        log = folder / f"{job.corner}_sample_{index}" / "run.log"
        entry = {"sample": index}
        try:
            values = read_figures(log)
            for row, name in zip(rows, names):
                entry[name] = figure(values, name, log)
            entry["margin"] = min(margin(row, entry[name]) for row, name in zip(rows, names))
            entry["verdict"] = "pass" if entry["margin"] >= 0 else "fail"
        except RecordError as error:
            entry["margin"] = -math.inf
            entry["verdict"] = "fail"
            entry["note"] = str(error)
        lines.append(entry)

    passed = sum(entry["verdict"] == "pass" for entry in lines)
    worst = min(lines, key=lambda entry: entry["margin"])
    fields = ["sample"] + names + ["margin", "verdict", "note"]
    with output.open("w", newline="") as stream:
        stream.write(f"# made by: {command}\n")
        stream.write(f"# schematic, rows {', '.join(job.rows)} of {LIMITS}; margin is the "
                     "least distance inside a row's bound\n")
        writer = csv.DictWriter(stream, fieldnames=fields, restval="")
        writer.writeheader()
        for entry in lines:
            writer.writerow({key: format_value(value) for key, value in entry.items()})
        writer.writerow({"sample": "yield", "verdict": f"{passed}/{job.samples}"})
        writer.writerow({"sample": "worst", "margin": format_value(worst["margin"]),
                         "note": f"sample {worst['sample']}"})
    print(f"{job.name}: {passed} of {job.samples} samples pass, worst sample "
          f"{worst['sample']}; written {output}", flush=True)
    return passed == job.samples


# ---- Screen cases ---------------------------------------------------------------

@dataclass
class Case:
    name:    str
    bench:   str
    corner:  str
    expect:  tuple = ()          # (figure, "min" or "max", bound)
    patch:   str = ""
    report:  tuple = ()
    about:   str = ""


CASES = (
    Case("leaky_pad", "macro", "tt", patch="tests/cases/leaky_pad.patch",
         expect=(("screen_good", "max", 0),),
         report=("gain_db", "dv_in_mv", "dv_out_mv"),
         about="25 ohm from PAD to VSS must be rejected by the good-part windows"),
    Case("slow_meter", "macro", "tt", patch="tests/cases/slow_meter.patch",
         expect=(("pass", "min", 1),),
         report=("gain_db", "residue_in_mv", "residue_out_mv"),
         about="150 pF of meter and cable on VDET, tester waits for its meter before START"),
    Case("tap_change_ss_cold", "macro", "ss_cold",
         expect=(("inside_in_mv", "min", 0), ("inside_out_mv", "min", 0)),
         report=("residue_in_mv", "residue_out_mv", "pass"),
         about="VDET stays inside the good windows through every sample after each tap make"),
    Case("tap_change_ff", "macro", "ff",
         expect=(("inside_in_mv", "min", 0), ("inside_out_mv", "min", 0)),
         report=("residue_in_mv", "residue_out_mv", "pass"),
         about="VDET stays inside the good windows through every sample after each tap make"),
    Case("nf_with_taps", "noise", "tt", report=("nf_db",),
         about="normal-mode NF with the tap network in place"),
    Case("nf_without_taps", "noise", "tt", patch="tests/cases/no_taps.patch",
         report=("nf_db",), about="normal-mode NF with both taps cut from PAD and RFOUT"),
)


def run_case(case, root, jobs):
    where = project_copy(root, case.name, case.patch) if case.patch else root
    out = root / "build" / "records" / case.name
    command, folder = simulate(where, case.bench, case.corner, jobs, out)
    log = folder / case.corner / "run.log"
    rows = []
    verdict = "recorded"
    try:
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


def record_cases(names, root, jobs, output):
    chosen = [case for case in CASES if not names or case.name in names]
    with output.open("w", newline="") as stream:
        stream.write("# made by: make cases (python3 -m lna.records cases), schematic\n")
        writer = csv.writer(stream)
        writer.writerow(["case", "corner", "figure", "value", "bound", "verdict", "about",
                         "command"])
        held = True
        # Each case is one ngspice run in its own folder, so the cases run side by side
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            outcomes = list(pool.map(lambda case: run_case(case, root, 1), chosen))
        for case, (command, rows, verdict) in zip(chosen, outcomes):
            held &= verdict in ("met", "recorded")
            for name, value, bound, state in rows:
                writer.writerow([case.name, case.corner, name, format_value(value), bound,
                                 state, case.about, command])
            writer.writerow([case.name, case.corner, "verdict", "", "", verdict, case.about,
                             command])
            stream.flush()
            print(f"{case.name}: {verdict}", flush=True)
    print(f"written {output}", flush=True)
    return held


# ---- Command line ---------------------------------------------------------------

def format_value(value):
    if isinstance(value, float):
        return f"{value:.6g}" if math.isfinite(value) else str(value)
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.records")
    parser.add_argument("what", choices=("mismatch", "cases"))
    parser.add_argument("names", nargs="*", help="records or cases to run, default all")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    parser.add_argument("--root", type=Path, default=ROOT)
    arguments = parser.parse_args(argv)
    root = arguments.root.resolve()
    results = root / "results"
    results.mkdir(exist_ok=True)

    if arguments.what == "cases":
        held = record_cases(arguments.names, root, arguments.jobs, results / "screen-cases.csv")
        return 0 if held else 1

    held = True
    for job in MISMATCH:
        if arguments.names and job.name not in arguments.names:
            continue
        held &= record_mismatch(job, root, arguments.jobs, results / f"mismatch-{job.name}.csv")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
