# ==============================================================================
# sweep.py   Two-tone power sweep with slope and spread checks
# ==============================================================================

import argparse
import csv
import math
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lna.iip3 import RECORD_NAME, TONES_HZ, FloorLimited, MeasurementError, measure_file
from lna.waveform import RecordError

ROOT          = Path(__file__).resolve().parents[1]
CONFIG        = "signoff/lna.toml"
BENCH         = "iip3"
PINS_DBM      = (-40.0, -35.0, -30.0, -25.0)
IM3_SLOPE     = 3.0
SLOPE_SLACK   = 0.3         # dB/dB
SPREAD_LIMIT  = 1.0         # dB, largest less smallest IIP3
PIN_MATCH     = 0.01        # dB, folder name against closing line
JOBS          = 2           # ngspice runs at a time
CELL          = "lna_rf"

CSV_FIELDS = ["item", "pin_dbm", "fund_dbm", "im3_low_dbm", "im3_high_dbm", "side",
              "iip3_dbm", "floor_dbm", "value", "note"]


@dataclass
class Step:
    pin_dbm: float
    path:    Path
    result:  object = None
    error:   str = ""


@dataclass
class Sweep:
    steps:        list
    fund_slope:   float = float("nan")
    im3_slope:    float = float("nan")
    low_slope:    float = float("nan")
    high_slope:   float = float("nan")
    spread_db:    float = float("nan")
    reasons:      list = field(default_factory=list)

    @property
    def accepted(self):
        return not self.reasons


# ---- Analysis ------------------------------------------------------------------

def fit_slope(pins, values):
    return float(np.polyfit(pins, values, 1)[0])


def measure_step(pin_dbm, path, tones):
    if path is None:
        return Step(pin_dbm=pin_dbm, path=None, error="no record from this run for this power")

    step = Step(pin_dbm=pin_dbm, path=Path(path))
    try:
        result = measure_file(path, tones=tones)
    except FloorLimited as refusal:
        step.result = refusal.result
        step.error = str(refusal)
        return step
    except (RecordError, MeasurementError) as refusal:
        step.error = str(refusal)
        return step

    step.result = result
    if abs(result.pin_dbm - pin_dbm) > PIN_MATCH:
        step.error = (f"record states {result.pin_dbm:.2f} dBm per tone where the sweep "
                      f"asked for {pin_dbm:.2f} dBm")
    return step


def analyse(records, tones=TONES_HZ):
    """Judge a sweep given as (pin_dbm, record path or None) pairs."""
    steps = [measure_step(pin, path, tones)
             for pin, path in sorted(records, key=lambda item: item[0])]
    sweep = Sweep(steps=steps)

    for step in steps:
        if step.error:
            sweep.reasons.append(f"step at {step.pin_dbm:.1f} dBm refused: {step.error}")

    good = [step for step in steps if not step.error]
    if len(good) < 2:
        sweep.reasons.append(f"{len(good)} usable steps, too few for a slope")
        return sweep

    pins = np.array([step.pin_dbm for step in good])
    results = [step.result for step in good]
    sweep.fund_slope = fit_slope(pins, [result.fund_dbm for result in results])
    sweep.im3_slope = fit_slope(pins, [result.im3_dbm for result in results])
    sweep.low_slope = fit_slope(pins, [result.im3_low_dbm for result in results])
    sweep.high_slope = fit_slope(pins, [result.im3_high_dbm for result in results])

    iip3 = [result.iip3_dbm for result in results]
    sweep.spread_db = max(iip3) - min(iip3)

    if abs(sweep.im3_slope - IM3_SLOPE) > SLOPE_SLACK:
        sweep.reasons.append(f"IM3 slope of {sweep.im3_slope:.2f} dB/dB is outside "
                             f"{IM3_SLOPE:.0f} +/- {SLOPE_SLACK} dB/dB")
    if sweep.spread_db > SPREAD_LIMIT:
        sweep.reasons.append(f"IIP3 spreads by {sweep.spread_db:.2f} dB over the sweep, more "
                             f"than {SPREAD_LIMIT:.0f} dB")
    return sweep


# ---- Results -------------------------------------------------------------------

def step_row(step):
    row = {"item": "step", "pin_dbm": f"{step.pin_dbm:.2f}", "note": step.error}
    result = step.result
    if result is not None:
        row.update(fund_dbm=f"{result.fund_dbm:.3f}", im3_low_dbm=f"{result.im3_low_dbm:.3f}",
                   im3_high_dbm=f"{result.im3_high_dbm:.3f}", side=result.side,
                   iip3_dbm=f"{result.iip3_dbm:.3f}", floor_dbm=f"{result.floor_dbm:.2f}")
    return row


def write_csv(sweep, path, header=()):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        for line in header:
            stream.write(f"# {line}\n")
        writer = csv.DictWriter(stream, fieldnames=CSV_FIELDS, restval="")
        writer.writeheader()
        for step in sweep.steps:
            writer.writerow(step_row(step))
        for item, value in (("fund_slope_db_per_db", sweep.fund_slope),
                            ("im3_slope_db_per_db", sweep.im3_slope),
                            ("im3_low_slope_db_per_db", sweep.low_slope),
                            ("im3_high_slope_db_per_db", sweep.high_slope),
                            ("iip3_spread_db", sweep.spread_db)):
            writer.writerow({"item": item, "value": f"{value:.4f}" if math.isfinite(value) else ""})
        writer.writerow({"item": "verdict", "value": "accepted" if sweep.accepted else "rejected",
                         "note": "; ".join(sweep.reasons)})


def report(sweep):
    lines = []
    for step in sweep.steps:
        result = step.result
        if result is None:
            lines.append(f"pin {step.pin_dbm:6.1f} dBm: refused, {step.error}")
            continue
        line = (f"pin {step.pin_dbm:6.1f} dBm: fundamental {result.fund_dbm:7.2f} dBm, "
                f"IM3 {result.im3_dbm:7.2f} dBm ({result.side} side), "
                f"IIP3 {result.iip3_dbm:6.2f} dBm")
        if step.error:
            line += f", refused, {step.error}"
        lines.append(line)

    if math.isfinite(sweep.im3_slope):
        lines.append(f"fundamental slope: {sweep.fund_slope:.3f} dB/dB")
        lines.append(f"IM3 slope: {sweep.im3_slope:.3f} dB/dB (low side {sweep.low_slope:.3f}, "
                     f"high side {sweep.high_slope:.3f})")
        lines.append(f"IIP3 spread: {sweep.spread_db:.2f} dB")
    else:
        lines.append("slopes not fitted")
    if sweep.accepted:
        lines.append("sweep accepted")
    else:
        lines.extend(f"sweep rejected: {reason}" for reason in sweep.reasons)
    return lines


# ---- Simulation ----------------------------------------------------------------

def run_folder(root, config=CONFIG, bench=BENCH):
    return root / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}" / "spec" / bench


def find_records(folder, corner, pins, newer_than=None):
    """Pair each asked power with its record, or with None where there is none."""
    found = {}
    prefix = f"{corner}_pin_"
    for record in sorted(folder.glob(f"{prefix}*/{RECORD_NAME}")):
        try:
            pin = float(record.parent.name[len(prefix):])
        except ValueError:
            continue
        if newer_than is not None and record.stat().st_mtime < newer_than:
            continue
        found[pin] = record

    pairs = []
    for pin in pins:
        match = [path for value, path in found.items() if abs(value - pin) < 1e-6]
        pairs.append((pin, match[0] if match else None))
    return pairs


def sim_command(corner, pins, config=CONFIG, bench=BENCH, jobs=JOBS, samples=None):
    command = ["signoff", "sim", str(config), bench, "--corner", corner,
               "--at", "pin=" + ",".join(f"{pin:g}" for pin in pins), "-j", str(jobs)]
    if samples is not None:
        command += ["--samples", str(samples)]
    return command


def simulate(root, command):
    print("running: " + shlex.join(command), flush=True)
    try:
        completed = subprocess.run(command, cwd=root)
    except OSError as error:
        print(f"signoff sim could not start: {error}", flush=True)
        return 127
    if completed.returncode:
        print(f"signoff sim exited with {completed.returncode}", flush=True)
    return completed.returncode


# ---- Provenance ----------------------------------------------------------------

def cell_line(cells, cell=CELL):
    """What signoff wrote of the cell among the comments that open a run's cells.spice."""
    for line in cells.read_text().splitlines():
        if not line.startswith("*"):
            break
        words = line.lstrip("* ").split(", ", 1)
        if len(words) == 2 and words[0] == cell:
            return words[1]
    return ""


def netlist_source(root, pairs, config=CONFIG, cell=CELL):
    """Where the runs took the cell from, read from their own cells.spice."""
    stated = set()
    for _, path in pairs:
        cells = None if path is None else Path(path).parent / "cells.spice"
        if cells is None or not cells.exists():
            return f"{cell} netlist not read, a run folder has no cells.spice"
        stated.add(cell_line(cells, cell))
    if len(stated) != 1:
        return f"{cell} netlist differs between the runs"
    stated = stated.pop()
    if not stated.startswith("extracted"):
        return f"{cell} not given as an extraction, so its schematic or signoff's own extraction"

    # The extracted netlist says on its first line how it was made
    try:
        with (root / config).open("rb") as stream:
            entries = tomllib.load(stream).get("cell", [])
        netlist = next(entry["extracted"] for entry in entries
                       if entry.get("name") == cell and "extracted" in entry)
        first = (root / netlist).read_text().splitlines()[0].lstrip("* ")
    except (OSError, StopIteration, IndexError, tomllib.TOMLDecodeError):
        return f"extracted layout, {cell} {stated}, netlist not named by {config}"
    first = first.removeprefix(Path(netlist).name + ": ")
    return f"extracted layout, {cell} {stated} with Magic (make extracted), {netlist}: {first}"


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lna.sweep",
                                     description="two-tone power sweep of the iip3 bench")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--pins", default=",".join(f"{pin:g}" for pin in PINS_DBM),
                        help="input powers per tone in dBm, comma separated")
    parser.add_argument("--no-sim", action="store_true",
                        help="judge the records already in the run folders")
    parser.add_argument("--output", type=Path, help="CSV, default results/iip3-CORNER.csv")
    parser.add_argument("--root", type=Path, default=ROOT, help="project root")
    parser.add_argument("--config", default=CONFIG, help="signoff configuration, from the root")
    parser.add_argument("--bench", default=BENCH)
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time")
    parser.add_argument("--samples", type=int,
                        help="passed to signoff sim, 0 leaves the sampled rows out")
    return parser.parse_args(argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parse_arguments(argv)
    pins = [float(text) for text in arguments.pins.split(",")]
    root = arguments.root.resolve()
    output = arguments.output or root / "results" / f"iip3-{arguments.corner}.csv"

    folder = run_folder(root, arguments.config, arguments.bench)
    header = ["made by: " + shlex.join(["python3", "-m", "lna.sweep"] + argv)]

    started = None
    if arguments.no_sim:
        header.append(f"records already in {folder.relative_to(root)}")
    else:
        command = sim_command(arguments.corner, pins, arguments.config, arguments.bench,
                              arguments.jobs, arguments.samples)
        started = time.time()
        code = simulate(root, command)
        seconds = time.time() - started
        header.append(f"signoff sim: {shlex.join(command)}, exit {code}, {seconds:.0f} s")

    # Records older than this run are left out, so a failed step cannot reuse a stale one
    pairs = find_records(folder, arguments.corner, pins, newer_than=started)
    header.append("source: " + netlist_source(root, pairs, arguments.config))
    sweep = analyse(pairs)
    for line in header + report(sweep):
        print(line)
    write_csv(sweep, output, header)
    print(f"written: {output}")
    return 0 if sweep.accepted else 1


if __name__ == "__main__":
    sys.exit(main())
