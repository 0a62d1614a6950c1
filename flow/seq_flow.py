# ==============================================================================
# seq_flow.py   Stock OpenROAD flow of lna_seq and its figures
# ==============================================================================

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT        = Path(__file__).resolve().parents[1]
CONFIG      = ROOT / "flow" / "config.mk"
DESIGN      = "lna_seq"
PLATFORM    = "sky130hd"
VARIANT     = "base"
CORNERS     = ("slow", "fast")
DERATES     = {"early": 0.95, "late": 1.05}
CORES       = 2
TOOLS       = ("make", "yosys", "openroad", "klayout")
FLOW_DIRS   = ("logs", "objects", "reports", "results")
SLACK_MATCH = 0.005         # ns, corner report against the flow's metrics

# Written into the work folder and run by the flow's final report step, after
# it has read the extracted parasitics, so each corner's slack comes from the
# same timing session as the flow's own metrics.
CORNER_TCL = """\
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner {%s} {
  set scene [sta::find_scene $corner]
  puts $report [format "%%s setup %%.4f hold %%.4f" $corner \\
    [expr {[sta::worst_slack_scene $scene max] * 1e9}] \\
    [expr {[sta::worst_slack_scene $scene min] * 1e9}]]
}
close $report
""" % " ".join(CORNERS)


class FlowError(RuntimeError):
    """A flow step or report that gives no trustworthy figure."""


# ---- Flow ----------------------------------------------------------------------

def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts Makefile in {home}")
    return home


def single_thread_deck(home, work):
    # The platform's deck asks for four threads, so a copy on one thread is run.
    deck = home / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc"
    text, count = re.subn(r"^threads\(\d+\)$", "threads(1)", deck.read_text(), flags=re.M)
    if count != 1:
        raise FlowError(f"{deck}: expected one threads() line, found {count}")
    copy = work / deck.name
    copy.write_text(text)
    return copy


def run_flow(work, cores):
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError("missing tool: " + " ".join(missing))
    home = flow_home()

    # The flow's folder names include results/, which the project has too
    if work == ROOT or work in ROOT.parents:
        raise FlowError(f"{work} holds the project, give the flow a folder of its own")
    work.mkdir(parents=True, exist_ok=True)
    for name in FLOW_DIRS:
        shutil.rmtree(work / name, ignore_errors=True)
    deck = single_thread_deck(home, work)
    hook = work / "corner_slack.tcl"
    hook.write_text(CORNER_TCL)

    # Yosys's abc can hang under a long TMPDIR, such as a run folder's
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(home))
    env.setdefault("PDK_ROOT", "/opt/pdk")
    command = ["make", "-f", str(home / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}",
               f"NUM_CORES={cores}",
               f"KLAYOUT_DRC_FILE={deck}",
               f"POST_FINAL_REPORT_TCL={hook}",
               "finish", "drc"]

    log = work / "flow.log"
    start = time.monotonic()
    with log.open("w") as stream:
        status = subprocess.run(command, cwd=work, env=env, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    minutes = (time.monotonic() - start) / 60
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"flow exited with {status} after {minutes:.1f} min, "
                        f"see {log}\n" + "\n".join(tail))
    print(f"flow finished in {minutes:.1f} min on {cores} cores", file=sys.stderr)


# ---- Reports -------------------------------------------------------------------

def read_metrics(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None


def metric(metrics, key, path, kind=float):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: no finite number under {key}")
    if kind is int and value != int(value):
        raise FlowError(f"{path}: {key} is not a count")
    return kind(value)


def corner_slacks(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    pattern = re.compile(r"(\w+) setup (-?\d+\.\d+) hold (-?\d+\.\d+)")
    slacks = {}
    for line in path.read_text().splitlines():
        match = pattern.fullmatch(line.strip())
        if match is None:
            raise FlowError(f"{path}: unparsed line {line!r}")
        slacks[match[1]] = (float(match[2]), float(match[3]))
    if sorted(slacks) != sorted(CORNERS):
        raise FlowError(f"{path}: corners {sorted(slacks)}, expected {sorted(CORNERS)}")
    return slacks


def check_derate(path):
    if not path.is_file():
        raise FlowError(f"missing constraints {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"set_timing_derate -(early|late) (\d+\.\d+)", line.strip())
        if match:
            found[match[1]] = float(match[2])
    for side, value in DERATES.items():
        if side not in found or abs(found[side] - value) > 1e-6:
            raise FlowError(f"{path}: {side} derate {found.get(side)}, expected {value}")


def route_violations(path, expected):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    count = sum(line.startswith("violation type:") for line in path.read_text().splitlines())
    if count != expected:
        raise FlowError(f"{path}: {count} violations listed, the router counted {expected}")
    return count


def klayout_errors(database, count_file):
    for path in (database, count_file):
        if not path.is_file():
            raise FlowError(f"missing report {path}")
    try:
        root = ElementTree.parse(database).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{database}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.findtext("top-cell") != DESIGN:
        raise FlowError(f"{database}: not a KLayout report of {DESIGN}")
    text = count_file.read_text().strip()
    if not text.isdigit():
        raise FlowError(f"{count_file}: unparsed count {text!r}")
    errors = len(items.findall("item"))
    if int(text) != errors:
        raise FlowError(f"{count_file}: {text} errors, the database holds {errors}")
    return errors


def figures(work):
    tail = Path(PLATFORM) / DESIGN / VARIANT
    logs, reports, results = (work / name / tail for name in ("logs", "reports", "results"))

    check_derate(results / "6_final.sdc")

    final_path = logs / "6_report.json"
    final = read_metrics(final_path)
    setup = metric(final, "finish__timing__setup__ws", final_path)
    hold = metric(final, "finish__timing__hold__ws", final_path)
    cells = metric(final, "finish__design__instance__count__stdcell", final_path, int)
    area = metric(final, "finish__design__instance__area__stdcell", final_path)

    corners = corner_slacks(reports / "6_corner_slack.rpt")
    for index, worst in enumerate((setup, hold)):
        least = min(pair[index] for pair in corners.values())
        if abs(least - worst) > SLACK_MATCH:
            raise FlowError(f"corner slack {least:.4f} ns against the flow's {worst:.4f} ns")

    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path)
    routed = route_violations(reports / "5_route_drc.rpt",
                              metric(route, "detailedroute__route__drc_errors", route_path, int))
    antenna = metric(route, "detailedroute__antenna__violating__nets", route_path, int)
    drc = klayout_errors(reports / "6_drc.lyrdb", reports / "6_drc_count.rpt")

    values = {"setup_slack_ns": f"{setup:.4f}", "hold_slack_ns": f"{hold:.4f}"}
    for corner, (corner_setup, corner_hold) in corners.items():
        values[f"setup_slack_{corner}_ns"] = f"{corner_setup:.4f}"
        values[f"hold_slack_{corner}_ns"] = f"{corner_hold:.4f}"
    values.update(violations=routed + antenna + drc, route_violations=routed,
                  antenna_nets=antenna, drc_errors=drc, cells=cells, area_um2=f"{area:.1f}")
    return values


# ---- Command line --------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the stock OpenROAD flow of lna_seq and print its figures.")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow",
                        help="folder for the flow's logs, objects, reports and results")
    parser.add_argument("--cores", type=int, default=CORES)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run without running the flow")
    args = parser.parse_args(argv)
    work = args.work.resolve()

    try:
        if not args.reports_only:
            run_flow(work, args.cores)
        values = figures(work)
    except (FlowError, OSError) as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
