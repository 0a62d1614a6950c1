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
    assert resistance.STRIPE == {"licon": 14, "mcon": 14, "via1": 15}
    assert resistance.stack("via1", "via3", 0.4, 0.6) == {"via1": 2, "via2": 1, "via3": 1}
    assert resistance.stack("via2", "via4", 1.4, 1.4) == {"via2": 9, "via3": 9, "via4": 1}
    assert resistance.cut_count("via2", 1.0, 2.0) == 10
    assert resistance.cut_count("via4", 1.17, 1.4) == 0
    assert resistance.cut_count("via4", 2.9, 1.4) == 2


# ---- Distributed lines -------------------------------------------------------------------

def test_line_of_many_equal_taps_tends_to_a_third_and_a_half():
    taps = [((index + 0.5) / 1000, 1.0) for index in range(1000)]
    effective, drop = resistance.line(0.0, taps, 2.0)
    assert effective == pytest.approx(2.0 / 3, rel=1e-3)
    assert drop == pytest.approx(1.0, rel=1e-3)
    _, _, mean = resistance.line_drops(0.0, taps, 2.0)
    assert mean == pytest.approx(2.0 / 3, rel=1e-3)


def test_fingers_fed_at_both_ends_have_a_quarter_of_the_channel_poly():
    one, channel_one = resistance.finger_ohms(resistance.M1, ends=1)
    both, channel_both = resistance.finger_ohms(resistance.M1, ends=2)
    assert channel_one == pytest.approx(48.2 * 5 / 0.15 / 3)
    assert channel_both == pytest.approx(channel_one / 4)
    assert both < one / 2


def test_stripes_carry_every_finger_once():
    for row in (resistance.M1, resistance.M2, resistance.XMF, resistance.XMS):
        assert sum(row.share(k) for k in range(0, row.nf + 1, 2)) == row.nf
        assert sum(row.share(k) for k in range(1, row.nf + 1, 2)) == row.nf


# ---- Figures of the drawing --------------------------------------------------------------

def test_gate_sum_holds_its_parts():
    parts, _ = resistance.gate()
    assert parts["total"] == pytest.approx(sum(parts[name] for name in
                                               ("route", "vias", "join", "bars", "fingers")))
    assert parts["channel"] == pytest.approx(48.2 * 450 / (3 * 0.15 * 90 ** 2))


def test_every_branch_has_a_current_inside_its_row():
    for branch in resistance.branches():
        assert 0 < branch.current <= max(resistance.I_CORE, resistance.I_FOLLOWER)
        assert branch.amount > 0
        assert branch.ratio >= 0 and (branch.cut or math.isfinite(branch.limit))
