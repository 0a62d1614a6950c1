# ==============================================================================
# table.py   Shortest benches at the crossings, into one table
# ==============================================================================

import argparse
import csv
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lna.sweep import cell_line  # noqa: E402

CONFIG    = "crossings/lna_crossings.toml"
LIMITS    = "signoff/lna.limits.toml"
PROJECT   = "signoff/lna.toml"
EXTRACTED = "build/extracted/lna_rf_nf.spice"
BENCHES   = ("sp", "noise", "power", "sp_test", "iip3", "det", "window", "cmp", "macro")
CORNERS   = ("xslow_cold", "xfast_hot", "xfast_cold_rc", "xfast_cold_rc_lv", "xfs", "xsf")
OUTPUT    = "results/crossings.csv"
FIELDS    = ["figure", "corner", "value", "limit", "verdict", "row"]
ROW_LINE  = re.compile(r"^row (\w+), ([^:]+): (.*)$")

# At most three ngspice runs go at once, because the machine's cores are
# shared. Each corner is one signoff call with -j 1, and three corners run
# side by side.
JOBS      = 3


# ---- Rows of the locked file --------------------------------------------------

def load_rows(path):
    with open(path, "rb") as stream:
        specs = tomllib.load(stream).get("spec", [])
    rows = {}
    for spec in specs:
        if spec.get("samples") or spec.get("stretch"):
            continue
        rows[spec["name"]] = spec
    return rows


def limit_text(spec):
    bounds = []
    if "min" in spec:
        bounds.append(f"at least {spec['min']:g}")
    if "max" in spec:
        bounds.append(f"at most {spec['max']:g}")
    text = ", ".join(bounds)
    return f"{text} {spec['unit']}" if spec.get("unit") else text


def table_values(path):
    values = {}
    if path.is_file():
        with path.open() as stream:
            for record in csv.DictReader(stream):
                values[record["row"]] = record["value"]
    return values


def netlist_source(folder):
    """Where a run's lna_rf came from, as signoff wrote it into cells.spice."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        return ""
    if cell_line(cells) == "extracted by the project":
        return "extracted layout"
    return "schematic"


# ---- Runs ----------------------------------------------------------------------

def say(text):
    # One write a line, so that the corners running side by side do not mix their lines
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def simulate_command(config, benches, corner, folder):
    return ["signoff", "sim", config, *benches, "--corner", corner, "-j", "1",
            "--samples", "0", "--out", str(folder)]


def simulate(config, benches, corner, folder):
    command = simulate_command(config, benches, corner, folder)
    say("running: " + " ".join(command))
    started = time.time()
    try:
        completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output, code = completed.stdout + completed.stderr, completed.returncode
    except OSError as error:
        output, code = f"signoff did not start: {error}\n", -1
    seconds = time.time() - started
    (folder.parent / f"{corner}.log").write_text(output)
    for line in output.splitlines():
        if re.match(r"^[a-z_0-9]+ [a-z_0-9]+: ", line):
            say(f"  {line}")
    return output, code, seconds


def row_status(output):
    """Status and text of every row, from the lines that signoff sim prints."""
    found = {}
    for line in output.splitlines():
        match = ROW_LINE.match(line.strip())
        if match:
            found[match.group(1)] = (match.group(2), match.group(3))
    return found


def last_line(output):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def drain_iip3(folder, corner):
    """IIP3 read at DRN from the iip3 record, the core alone referred to the input."""
    record = folder / "spec" / "iip3" / corner / "iip3.dat"
    command = [sys.executable, "-m", "lna.iip3", str(record), "--vector", "2"]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    match = re.search(r"^iip3_dbm = (\S+)", completed.stdout, re.MULTILINE)
    if match:
        return match.group(1), "read at DRN"
    reason = completed.stderr.strip().splitlines()[-1:] or ["no record"]
    return "", "failed: " + reason[0]


# ---- Rows of one crossing --------------------------------------------------------

def corner_lines(corner, folder, output, code, seconds, rows, benches):
    status = row_status(output)
    values = table_values(folder / "spec" / "values.csv")
    lines = []

    for name, spec in rows.items():
        bench = spec["figure"].split(".")[0]
        if bench not in benches:
            continue
        value = values.get(name, "")
        word, text = status.get(name, ("", ""))
        word = word.removesuffix(" on the schematic")
        source = netlist_source(folder / "spec" / bench / corner)

        # A row with no figure is a failure, whatever signoff said of it
        if word in ("met", "missed") and value and source:
            verdict = f"{word} on the {source}"
        elif word:
            verdict = f"failed: {text or word}"
        else:
            verdict = f"failed: signoff sim exited {code} with no line for the row: {last_line(output)}"
        if verdict.startswith("failed"):
            value = ""
        if spec.get("corners"):
            verdict += "; the locked row holds at " + ", ".join(spec["corners"]) + " alone"
        lines.append({"figure": spec["figure"], "corner": corner, "value": value,
                      "limit": limit_text(spec), "verdict": verdict, "row": name})

    if "iip3" in benches:
        value, verdict = drain_iip3(folder, corner)
        source = netlist_source(folder / "spec" / "iip3" / corner)
        if value and source:
            verdict += f", {source}"
        lines.append({"figure": "iip3.iip3_dbm at DRN", "corner": corner, "value": value,
                      "limit": "", "verdict": verdict, "row": ""})

    lines.append({"figure": "run.seconds", "corner": corner, "value": f"{seconds:.0f}",
                  "limit": "", "verdict": "wall time of the corner, one ngspice run at a time",
                  "row": ""})
    return lines


def sources_of(base, corners, benches):
    found = set()
    for corner in corners:
        for bench in benches:
            source = netlist_source(base / corner / "spec" / bench / corner)
            if source:
                found.add(source)
    return found


def commit_of():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    # Records in results/ change with every run, so only the sources count as changes
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", ".", ":(exclude)results"],
                             cwd=ROOT).returncode
    return head + " with local changes" * bool(changed)


# ---- Main ----------------------------------------------------------------------

def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 crossings/table.py",
                                     description="shortest benches at the crossings")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--jobs", type=int, default=JOBS, help="corners run at once")
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--out", default="build/crossings", help="run folders")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    corners = arguments.corners.split(",")
    benches = arguments.benches.split(",")
    rows = {**load_rows(ROOT / LIMITS), **load_rows(ROOT / PROJECT)}
    base = ROOT / arguments.out
    base.mkdir(parents=True, exist_ok=True)
    commit = commit_of()
    started = time.time()

    def run(corner):
        return simulate(arguments.config, benches, corner, base / corner)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        outcomes = list(pool.map(run, corners))

    lines = []
    for corner, (output, code, seconds) in zip(corners, outcomes):
        lines += corner_lines(corner, base / corner, output, code, seconds, rows, benches)
    total = time.time() - started

    # Header
    sources = sources_of(base, corners, benches)
    if sources == {"extracted layout"}:
        source = (f"source: lna_rf extracted by Magic with each transistor's fingers joined with m "
                  f"and mult ({EXTRACTED}), lna_cmp from spice/lna_cmp.spice")
    else:
        source = "source: lna_rf from " + (" and ".join(sorted(sources)) or "no run")
    example = simulate_command(arguments.config, benches, "CORNER",
                               Path(arguments.out) / "CORNER")
    header = [
        f"made by make crossings at commit {commit}: python3 crossings/table.py "
        f"--corners {','.join(corners)} --benches {','.join(benches)}",
        f"each corner: {' '.join(example)}, corners run {min(arguments.jobs, len(corners))} at a time, "
        f"{total:.0f} s in all",
        source,
    ]

    output = ROOT / arguments.output
    output.parent.mkdir(parents=True, exist_ok=True)
    with output.open("w", newline="") as stream:
        stream.writelines(f"# {line}\n" for line in header)
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(lines)
    print(f"written: {output}")

    failed = False
    for line in lines:
        word = line["verdict"].split()[0].rstrip(":;,")
        if word in ("missed", "failed"):
            failed |= word == "failed"
            print(f"{word}: {line['row'] or line['figure']} at {line['corner']}: "
                  f"{line['value']} ({line['limit']})", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
