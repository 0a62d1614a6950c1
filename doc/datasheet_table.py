"""Type out the datasheet's results table from a finished signoff run.

    python3 doc/datasheet_table.py build/signoff/lna/spec/values.csv > doc/results_table.rst

Reads signoff's values.csv (row, where, value, unit, netlist) and the locked rows in
signoff/lna.limits.toml, and writes two reStructuredText list-tables: the binding rows with
their worst value over corners, the corner where it falls, the value at tt and the source, and
the stretch rows. A locked row with no value in the run is an error, not a blank.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lna.limits.toml"

# Where each bench's figure comes from, in the datasheet's terms
SOURCE = {
    "model":    "model, against a transistor two-tone on the extracted layout",
    "seq_tb":   "RTL in Icarus, behavioural detector and comparators",
    "seq_flow": "routed sequencer, stock OpenROAD flow",
    "macro":    "extracted layout, schematic comparators, RTL in ngspice",
}
EXTRACTED = "extracted layout"
MISMATCH  = "extracted layout, mismatch samples"

# Benches that take no process corner, whose one value signoff files under tt
NO_CORNERS = {"seq_tb", "seq_flow"}


class TableError(Exception):
    pass


def read_values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    needed = {"row", "where", "value", "unit"}
    if not rows or not needed <= set(rows[0]):
        raise TableError(f"{path}: no rows with columns {', '.join(sorted(needed))}")
    values = {}
    for line in rows:
        try:
            value = float(line["value"])
        except ValueError:
            raise TableError(f"{path}: row {line['row']} at {line['where']}: "
                             f"unparsed value {line['value']!r}")
        values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    return values


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec:
        return f">= {spec['min']:g}{unit}"
    if "max" in spec:
        return f"<= {spec['max']:g}{unit}"
    raise TableError(f"row {spec['name']} has neither min nor max")


def worst(spec, points):
    pick = min if "min" in spec else max
    return pick(points, key=lambda point: point[1])


def number(value):
    if float(value).is_integer() and abs(value) < 1e4:
        return str(int(value))
    return f"{value:#.4g}" if abs(value) < 1e4 else f"{value:.3e}"


def table_lines(specs, values, stretch):
    lines = []
    for spec in specs:
        if bool(spec.get("stretch")) != stretch:
            continue
        points = values.get(spec["name"])
        if not points:
            raise TableError(f"locked row {spec['name']} has no value in the run")
        where, value, unit = worst(spec, points)
        at_tt = [point for point in points if point[0] == "tt"]
        bench = spec["figure"].split(".")[0]
        if bench in NO_CORNERS:
            where, tt_text = "no corner", "same"
        elif spec["name"].endswith("_mm"):
            tt_text = f"{len(points)} samples"
        else:
            tt_text = number(at_tt[0][1]) if at_tt else "not run at tt"
        cells = [spec["name"], spec["figure"], limit_text(spec), f"{number(value)} {unit}".strip(),
                 where]
        if not stretch:
            cells.append(tt_text)
        cells.append(MISMATCH if spec["name"].endswith("_mm") else SOURCE.get(bench, EXTRACTED))
        lines.append("   * - " + cells[0])
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/datasheet_table.py")
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("--run", default="signoff run signoff/lna.toml",
                        help="the run that made values.csv, named in the table's header")
    arguments = parser.parse_args(argv)
    try:
        specs = tomllib.loads(LIMITS.read_text())["spec"]
        values = read_values(arguments.values)
        out = [f".. Typed out by doc/datasheet_table.py from {arguments.values.name} of "
               f"``{arguments.run}``; do not edit by hand.", "",
               ".. list-table::", "   :header-rows: 1", "   :widths: 16 22 12 14 10 10 16", "",
               "   * - Row", "     - Figure", "     - Limit", "     - Worst", "     - Corner",
               "     - At tt", "     - Source"]
        out += table_lines(specs, values, stretch=False)
        out += ["", "The stretch rows below are printed and gate nothing.", "",
                ".. list-table::", "   :header-rows: 1", "   :widths: 16 22 12 14 10 26", "",
                "   * - Row", "     - Figure", "     - Limit", "     - Worst", "     - Corner",
                "     - Source"]
        out += table_lines(specs, values, stretch=True)
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet table failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
