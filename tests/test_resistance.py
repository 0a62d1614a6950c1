# ==============================================================================
# test_resistance.py   Hand sums of the wiring of lna_rf
# ==============================================================================

import importlib.util
import math
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "resistance.py"
spec = importlib.util.spec_from_file_location("resistance", SCRIPT)
resistance = importlib.util.module_from_spec(spec)
sys.modules["resistance"] = resistance
spec.loader.exec_module(resistance)


# ---- Cut rule ------------------------------------------------------------------------

def test_cut_counts_follow_magics_rule_for_the_drawn_rectangles():
    assert resistance.stripe_cuts(2.5) == {"licon": 7, "mcon": 7, "via1": 7}
    assert resistance.stripe_cuts(5.0) == {"licon": 14, "mcon": 14, "via1": 15}
    assert resistance.stack("via1", "via2", 0.3, 0.56) == {"via1": 1, "via2": 1}
    assert resistance.stack("via3", "via4", 3.8, 1.7) == {"via3": 36, "via4": 2}
    assert resistance.stack("via4", "via4", 4.0, 2.4) == {"via4": 2}
    assert resistance.cut_count("via2", 43.46, 3.9) == 1080


def test_gate_cuts_add_up_to_the_scripts_path_counts():
    bands = resistance.gate_bands()
    cuts = resistance.gate_cuts()
    assert sum(len(columns) for _, _, columns in bands) == 90
    assert 4 * cuts["strap"]["via3"] + cuts["right"]["via3"] == 100
    assert cuts["pin"]["via4"] + cuts["right"]["via4"] == 17


def test_source_and_vss_cuts_add_up_to_the_scripts_path_counts():
    cuts = resistance.source_cuts()
    assert cuts["middle"]["via3"] + cuts["left"]["via3"] == 954
    assert cuts["middle"]["via4"] + cuts["left"]["via4"] == 48
    star, pin = resistance.vss_cuts()
    assert star["via3"] + pin["via3"] == 2254
    assert star["via4"] + pin["via4"] == 79


# ---- Distributed lines and networks ----------------------------------------------------------

def test_line_of_many_equal_taps_tends_to_a_third_and_a_half():
    taps = [((index + 0.5) / 1000, 1.0) for index in range(1000)]
    effective, drop = resistance.line(0.0, taps, 2.0)
    assert effective == pytest.approx(2.0 / 3, rel=1e-3)
    assert drop == pytest.approx(1.0, rel=1e-3)
    _, _, mean = resistance.line_drops(0.0, taps, 2.0)
    assert mean == pytest.approx(2.0 / 3, rel=1e-3)


def test_network_of_a_line_fed_at_both_ends_gives_a_twelfth():
    network = resistance.Network("feed")
    points = [index / 200 for index in range(201)]
    resistance.chain(network, "x", points, lambda x: 2.0, "line")
    network.add("feed", "x@0.000", 1e-9, "line")
    network.add("feed", "x@1.000", 1e-9, "line")
    for x in points[1:-1]:
        network.draw(f"x@{x:.3f}", 1.0 / 199)
    assert network.solve().power_by_group()["line"] == pytest.approx(2.0 / 12, rel=2e-2)


def test_fingers_fed_at_both_ends_have_a_quarter_of_the_channel_poly():
    one, channel_one, _, _ = resistance.finger_ohms(resistance.M1, ends=1)
    both, channel_both, _, _ = resistance.finger_ohms(resistance.M1, ends=2, licons=2)
    assert channel_one == pytest.approx(48.2 * 2.5 / 0.15 / 3)
    assert channel_both == pytest.approx(channel_one / 4)
    assert both < one / 2


def test_stripes_carry_every_finger_once():
    for row in (resistance.M1, resistance.M2, resistance.XMF, resistance.XMS):
        assert sum(row.share(k) for k in range(0, row.nf + 1, 2)) == row.nf
        assert sum(row.share(k) for k in range(1, row.nf + 1, 2)) == row.nf


# ---- Figures of the drawing --------------------------------------------------------------

def test_gate_sum_holds_its_parts():
    parts, _ = resistance.gate()
    named = ("GATE pin, metals 4 and 5", "left bar and via3", "right bar", "metal 5 bar",
             "straps", "via columns", "metal 1 bars", "fingers")
    assert parts["total"] == pytest.approx(sum(parts[name] for name in named))
    assert parts["channel"] == pytest.approx(48.2 * 2.5 / (12 * 0.15 * 180))
    assert parts["total"] < 1.5


def test_every_finger_end_is_served_by_one_column():
    _, taps = resistance.gate_network()
    assert sum(len(share) for share in taps.values()) == 4 * 90
    assert sum(value for share in taps.values() for _, value in share) == pytest.approx(1.0)


def test_source_sum_holds_its_parts():
    parts, _ = resistance.source()
    assert parts["total"] == pytest.approx(parts["above li"] + parts["licon"])
    assert 0.0 < parts["strap"] < parts["above li"] < parts["total"]


def test_every_branch_has_a_current_inside_its_row():
    for branch in resistance.branches():
        assert 0 < branch.current <= max(resistance.I_CORE, resistance.I_FOLLOWER)
        assert branch.amount > 0
        assert branch.ratio >= 0 and (branch.cut or math.isfinite(branch.limit))
