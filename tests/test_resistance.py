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
    assert resistance.stack("via4", "via4", 16.0, 2.4) == {"via4": 10}
    assert resistance.cut_count("via2", 43.46, 3.9) == 1080


def test_gate_cuts_add_up_to_the_scripts_path_counts():
    bands = resistance.gate_bands()
    cuts = resistance.gate_cuts()
    assert sum(len(columns) for _, _, columns in bands) == 90
    assert 4 * cuts["strap"]["via3"] + cuts["right"]["via3"] == 100
    assert cuts["pin"]["via4"] + cuts["right"]["via4"] == 17


def test_source_and_vss_cuts_add_up_to_the_scripts_path_counts():
    cuts = resistance.source_cuts()
    arrays = ("middle", "stack", "left column", "bottom strip")
    assert sum(cuts[name]["via3"] for name in arrays) == 1767
    assert sum(cuts[name]["via4"] for name in arrays) == 92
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
    assert parts["above li"] < 0.2


def test_sheet_fills_out_to_the_stitched_metals_at_the_pin():
    edge, height, _ = resistance.SRC_LEAD
    assert resistance.sheet_ohms_per_um(edge) == pytest.approx(resistance.SHEET["m3"] / height
                                                               / (1 + resistance.SHEET["m3"]
                                                                  / resistance.SHEET["m4"]))
    full = sum((y1 - y0) / resistance.SHEET[layer]
               for layer, rectangles in resistance.SRC_PLANE.items()
               for x0, x1, y0, y1 in rectangles if x0 <= -45.0 <= x1)
    assert resistance.sheet_ohms_per_um(-45.0) == pytest.approx(1.0 / full)


def test_sheet_rule_agrees_with_a_grid_solution():
    numpy = pytest.importorskip("numpy")
    step = 0.4
    (left, right, bottom, top), = resistance.SRC_PLANE["m3"]
    _, height, foot = resistance.SRC_LEAD
    columns, rows = round((right - left) / step), round((top - bottom) / step)
    dx, dy = (right - left) / columns, (top - bottom) / rows
    xs = left + (numpy.arange(columns) + 0.5) * dx
    ys = bottom + (numpy.arange(rows) + 0.5) * dy
    conductance = numpy.zeros((columns, rows))
    for layer, rectangles in resistance.SRC_PLANE.items():
        for x0, x1, y0, y1 in rectangles:
            inside = ((xs >= x0) & (xs <= x1))[:, None] & ((ys >= y0) & (ys <= y1))[None, :]
            conductance += inside / resistance.SHEET[layer]

    # Cells joined to their neighbours, the pin's column held at 0 V
    size = columns * rows
    matrix = numpy.zeros((size, size))
    index = lambda i, j: i * rows + j
    for i in range(columns):
        for j in range(rows):
            for a, b, ratio in ((i + 1, j, dx / dy), (i, j + 1, dy / dx)):
                if a < columns and b < rows:
                    value = 1.0 / (0.5 * ratio / conductance[i, j] + 0.5 * ratio / conductance[a, b])
                    here, there = index(i, j), index(a, b)
                    matrix[here, here] += value
                    matrix[there, there] += value
                    matrix[here, there] -= value
                    matrix[there, here] -= value
        if i == 0:
            for j in range(rows):
                matrix[index(0, j), index(0, j)] += conductance[0, j] * dy / (0.5 * dx)
    entry = [j for j in range(rows) if foot <= ys[j] <= foot + height]
    current = numpy.zeros(size)
    for j in entry:
        current[index(columns - 1, j)] = 1.0 / len(entry)
    volts = numpy.linalg.solve(matrix, current)
    grid = sum(volts[index(columns - 1, j)] for j in entry) / len(entry)

    points = resistance.sheet_points()
    rule = sum(resistance.sheet_ohms_per_um((a + b) / 2) * (b - a) for a, b in zip(points, points[1:]))
    assert rule == pytest.approx(grid, rel=0.03)


def test_spine_cuts_share_the_follower_current():
    currents = resistance.spine_cuts()
    assert len(currents) == 10
    assert sum(currents) == pytest.approx(resistance.I_FOLLOWER)
    assert currents[0] == max(currents)


def test_every_branch_has_a_current_inside_its_row():
    for branch in resistance.branches():
        assert 0 < branch.current <= max(resistance.I_CORE, resistance.I_FOLLOWER)
        assert branch.amount > 0
        assert branch.ratio >= 0 and (branch.cut or math.isfinite(branch.limit))


def test_every_branch_keeps_half_again_its_current_in_hand():
    for branch in resistance.branches():
        assert branch.ratio * 1.5 <= 1.0, branch.name
