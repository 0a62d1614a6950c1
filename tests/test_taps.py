# ==============================================================================
# test_taps.py   The detector's tap ratio, one count in the netlist, benches and model
# ==============================================================================

import math
import re
from pathlib import Path

import pytest

from lna import model

ROOT = Path(__file__).resolve().parents[1]
CELL = r"sky130_fd_pr__cap_mim_m3_1\s+w=6\s+l=6\s*$"


def netlist_cells():
    """Unit cells of spice/lna_det.spice: from PAD, from RFOUT, and from the output tap to VSS."""
    text = (ROOT / "spice" / "lna_det.spice").read_text()
    count = lambda a, b: len(re.findall(rf"^XC\w+\s+{a}\s+{b}\s+{CELL}", text, re.M))
    return count("PAD", "TI"), count("RFOUT", "TO"), count("TO", "VSS")


def bench_params():
    text = (ROOT / "benches" / "taps.inc").read_text()
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.M))
    return int(params["ncells"]), int(params["ncs"]), params["ktap"]


def test_netlist_counts_match_the_benches():
    pad, series, shunt = netlist_cells()
    ncells, ncs, ktap = bench_params()
    assert pad == ncells
    assert series + shunt == ncells
    assert series == ncs
    assert ktap == "{20*log10(ncells/ncs)}"


def test_netlist_counts_match_the_model():
    pad, series, _ = netlist_cells()
    assert model.TAP_CELLS == pad
    assert model.TAP_SERIES == series
    assert model.KTAP_DB == pytest.approx(20 * math.log10(pad / series), abs=1e-12)


def test_no_bench_writes_its_own_tap_ratio():
    for deck in sorted((ROOT / "benches").glob("*.sp")) + [ROOT / "benches" / "tester.inc"]:
        for line in deck.read_text().splitlines():
            if re.match(r"^\.(cs)?param\s+(ktap|ncells|ncs)\b", line):
                pytest.fail(f"{deck.name} sets the tap ratio itself: {line.strip()}")
