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
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
CONFIG   = "crossings/lna_crossings.toml"
LIMITS   = "signoff/lna.limits.toml"
BENCHES  = ("sp", "noise", "power", "sp_test", "iip3", "det", "macro")
CORNERS  = ("xslow_cold", "xfast_hot", "xfast_cold_rc", "xfast_cold_rc_lv", "xfs", "xsf")
OUTPUT   = "results/crossings.csv"
FIELDS   = ["figure", "corner", "value", "limit", "verdict", "row"]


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


def table_status(path, rows):
    """Limit and status of each row, as signoff wrote them in table.md."""
    by_about = {spec["about"]: name for name, spec in rows.items()}
    found = {}
    if not path.is_file():
        return found
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) < 8:
            continue
        name = by_about.get(cells[0].replace("\\|", "|"))
        if name:
            found[name] = (cells[1], cells[7])
    return found


def table_values(path):
    values = {}
    if path.is_file():
        with path.open() as stream:
            for record in csv.DictReader(stream):
                values[record["row"]] = record["value"]
    return values


# ---- Runs ----------------------------------------------------------------------

def simulate(config, benches, corner, folder):
    command = ["signoff", "sim", config, *benches, "--corner", corner, "-j", "2",
               "--samples", "0", "--out", str(folder)]
    print("running: " + " ".join(command), flush=True)
    started = time.time()
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder.parent / f"{corner}.log").write_text(completed.stdout + completed.stderr)
    for line in completed.stdout.splitlines():
        if re.match(r"^[a-z_0-9]+ [a-z_0-9]+: ", line):
            print("  " + line, flush=True)
    return time.time() - started


def drain_iip3(folder, corner):
    """IIP3 read at DRN from the iip3 record, the core alone referred to the input."""
    record = folder / "spec" / "iip3" / corner / "iip3.dat"
    command = [sys.executable, "-m", "lna.iip3", str(record), "--vector", "2"]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    match = re.search(r"^iip3_dbm = (\S+)", completed.stdout, re.MULTILINE)
    if match:
        return match.group(1), "read at DRN"
    return "", "not measured: " + (completed.stderr.strip() or "no record")


# ---- Main ----------------------------------------------------------------------

def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 crossings/table.py",
                                     description="shortest benches at the crossings")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--out", default="build/crossings", help="run folders")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    corners = arguments.corners.split(",")
    benches = arguments.benches.split(",")
    rows = load_rows(ROOT / LIMITS)
    base = ROOT / arguments.out
    base.mkdir(parents=True, exist_ok=True)

    lines = []
    for corner in corners:
        folder = base / corner
        seconds = simulate(arguments.config, benches, corner, folder)
        status = table_status(folder / "spec" / "table.md", rows)
        values = table_values(folder / "spec" / "values.csv")

        for name, spec in rows.items():
            if spec["figure"].split(".")[0] not in benches:
                continue
            limit, verdict = status.get(name, ("", "not run"))
            if limit and spec.get("unit"):
                limit += " " + spec["unit"]
            if spec.get("corners"):
                verdict += "; the locked row holds at " + ", ".join(spec["corners"]) + " alone"
            lines.append({"figure": spec["figure"], "corner": corner,
                          "value": values.get(name, ""), "limit": limit,
                          "verdict": verdict, "row": name})

        if "iip3" in benches:
            value, verdict = drain_iip3(folder, corner)
            lines.append({"figure": "iip3.iip3_dbm at DRN", "corner": corner, "value": value,
                          "limit": "", "verdict": verdict, "row": ""})
        lines.append({"figure": "run.seconds", "corner": corner, "value": f"{seconds:.0f}",
                      "limit": "", "verdict": "wall time, two ngspice runs at a time", "row": ""})

    output = ROOT / arguments.output
    output.parent.mkdir(parents=True, exist_ok=True)
    with output.open("w", newline="") as stream:
        stream.write("# made by make crossings: python3 crossings/table.py --corners "
                     f"{','.join(corners)} --benches {','.join(benches)}\n")
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(lines)
    print(f"written: {output}")
    missed = [line for line in lines if line["verdict"].startswith(("missed", "not"))]
    for line in missed:
        print(f"miss: {line['row'] or line['figure']} at {line['corner']}: {line['value']} "
              f"({line['limit']}), {line['verdict']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
