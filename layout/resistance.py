# ==============================================================================
# resistance.py   Wiring resistance and current density of lna_rf
# ==============================================================================
# Dimensions are read from the shapes that layout/lna_rf.tcl draws, in um. Core
# shapes are given about the core's origin (48, 122) and follower shapes about
# (240, 122), as the script draws them; top-level shapes are in the cell's own
# coordinates. The extraction carries capacitance only, so these sums stand in
# for it (design note 5.20).

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

# ---- Kit values -------------------------------------------------------------------
# Sheets, cuts and limits at 90 C from the nom technology LEF of sky130_fd_sc_hd.
# Poly and licon from the extract section of sky130A.tech (style ngspice).
SHEET = {"li": 12.8, "m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047, "m5": 0.0285}
STRAP_LIMIT = {"m1": 2.8, "m2": 2.8, "m3": 6.8, "m4": 6.8, "m5": 10.17}
POLY_SHEET = 48.2
POLY_LICON = 152.0


@dataclass(frozen=True)
class CutLayer:
    ohms:   float
    limit:  float           # mA per cut, math.inf where the LEF gives none
    border: float           # Magic's GDS cut rule: squares-grid border size space
    size:   float
    space:  float


CUTS = {
    "licon": CutLayer(185.0, math.inf, 0.0, 0.17, 0.17),
    "mcon":  CutLayer(9.3, 0.36, 0.0, 0.17, 0.19),
    "via1":  CutLayer(4.5, 0.29, 0.055, 0.15, 0.17),
    "via2":  CutLayer(3.41, 0.48, 0.04, 0.2, 0.2),
    "via3":  CutLayer(3.41, 0.48, 0.06, 0.2, 0.2),
    "via4":  CutLayer(0.38, 2.49, 0.19, 0.8, 0.8),
}
VIA4_INSET = 0.12       # the script keeps via 4 boxes inside the metal


def per_side(layer, length):
    rule = CUTS[layer]
    return math.floor((length - 2 * rule.border + rule.space) / (rule.size + rule.space) + 1e-9)


def cut_count(layer, width, height):
    """Cuts that Magic writes into one contact rectangle of the layer."""
    return max(per_side(layer, width), 0) * max(per_side(layer, height), 0)


def stack(bottom, top, width, height):
    """Cut counts of a via stack drawn by one via call over one rectangle."""
    names = ["via1", "via2", "via3", "via4"]
    counts = {}
    for name in names[names.index(bottom):names.index(top) + 1]:
        inset = 2 * VIA4_INSET if name == "via4" else 0.0
        counts[name] = cut_count(name, width - inset, height - inset)
    return counts


def stack_ohms(counts):
    return sum(CUTS[name].ohms / count for name, count in counts.items())


def bar_ohms(layer, length, width):
    return SHEET[layer] * length / width


# ---- Currents at tt ---------------------------------------------------------------
# Operating point of the power bench's deck at tt on the extracted core
I_CORE     = 4.41       # M1 and M2
I_FOLLOWER = 6.77       # XMF and XMS

# ---- Finger rows --------------------------------------------------------------------


@dataclass(frozen=True)
class Row:
    nf:    int
    pitch: float
    l:     float
    width: float        # finger width
    first: float        # x of stripe 0

    def stripe(self, k):
        return self.first + k * self.pitch

    def finger(self, k):
        return self.stripe(k) + self.pitch / 2

    def share(self, k):
        """Fingers served by stripe k: one at either end, two inside."""
        return 1 if k in (0, self.nf) else 2


# M1 is two rows of 90; the sink's 68 fingers stand left of XMR and its dummy
M1_ROWS = {"XM1A": 1.25, "XM1B": -10.57}       # centre y of each row
M1  = Row(90, 0.48, 0.15, 2.5, -21.6)
M2  = Row(45, 0.48, 0.15, 5.0, -10.8)
XMF = Row(40, 0.48, 0.15, 5.0, -9.6)
XMS = Row(68, 0.79, 0.5, 5.0, -27.65)
M1_FINGERS = 2 * M1.nf


def stripe_cuts(width):
    """One source or drain stripe: the generator's contact column over width - 0.12,
    and stripevia's via1 over width - 0.1."""
    return {"licon": cut_count("licon", 0.17, width - 0.12),
            "mcon": cut_count("mcon", 0.17, width - 0.12),
            "via1": cut_count("via1", 0.26, width - 0.1)}


STRIPE_WIDTH = 0.26     # metal 1 and metal 2 of each stripe
M1_LEAD      = 2.66     # metal 2 alone between M1's diffusion and its bars


def stripe_ohms(width, lead):
    """One stripe from its diffusion contacts to its bar, current taken in along
    the finger width."""
    cuts = stripe_cuts(width)
    along = SHEET["m2"] / STRIPE_WIDTH / 2 * width / 3
    gap = SHEET["m2"] / STRIPE_WIDTH * lead
    return {"licon": CUTS["licon"].ohms / cuts["licon"],
            "mcon": CUTS["mcon"].ohms / cuts["mcon"],
            "via1": CUTS["via1"].ohms / cuts["via1"],
            "metal": along + gap}


def stripe_weight(row, stripes, fingers):
    """Sum of (stripe current / current)^2 over the stripes, the parallel weight."""
    return sum((row.share(k) / fingers) ** 2 for k in stripes)


# ---- Lines fed from one end ----------------------------------------------------------

def line(feed, taps, ohms_per_um):
    """Effective resistance and largest drop of a line fed at feed.

    taps holds (position, current) pairs. The effective resistance weighs each
    segment by the square of its share of the line's current, which gives r*l/3
    for many equal taps. The drop is the largest sum of segment current times
    segment resistance, for the tap furthest from the feed, per unit of current.
    """
    return line_drops(feed, taps, ohms_per_um)[:2]


def line_drops(feed, taps, ohms_per_um):
    """As line, with the current-weighted mean drop over the taps last."""
    ordered = sorted(taps, key=lambda tap: abs(tap[0] - feed))
    total = sum(current for _, current in ordered)
    effective = drop = mean = 0.0
    here = feed
    left = total
    for position, current in ordered:
        length = abs(position - here)
        effective += ohms_per_um * length * (left / total) ** 2
        drop += ohms_per_um * length * left / total
        mean += drop * current / total
        left -= current
        here = position
    return effective, drop, mean


# ---- Resistor networks -------------------------------------------------------------------


class Network:
    """Resistors between named nodes, one node held at 0 V, currents drawn at
    others. The effective resistance is the dissipated power over the square
    of the total current, the same weighting as line()."""

    def __init__(self, ground):
        self.ground = ground
        self.resistors = []
        self.sinks = {}

    def add(self, a, b, ohms, group):
        self.resistors.append((a, b, ohms, group))

    def draw(self, node, current):
        self.sinks[node] = self.sinks.get(node, 0.0) + current

    def solve(self):
        nodes = sorted({node for a, b, _, _ in self.resistors for node in (a, b)} - {self.ground})
        index = {node: position for position, node in enumerate(nodes)}
        size = len(nodes)
        matrix = [[0.0] * (size + 1) for _ in range(size)]
        for a, b, ohms, _ in self.resistors:
            for one, other in ((a, b), (b, a)):
                if one in index:
                    matrix[index[one]][index[one]] += 1.0 / ohms
                    if other in index:
                        matrix[index[one]][index[other]] -= 1.0 / ohms
        for node, current in self.sinks.items():
            matrix[index[node]][size] -= current

        # Gaussian elimination with partial pivoting
        for column in range(size):
            pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
            matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
            head = matrix[column]
            for row in range(column + 1, size):
                factor = matrix[row][column] / head[column]
                if factor:
                    target = matrix[row]
                    for position in range(column, size + 1):
                        target[position] -= factor * head[position]
        volts = [0.0] * size
        for row in range(size - 1, -1, -1):
            rest = sum(matrix[row][position] * volts[position] for position in range(row + 1, size))
            volts[row] = (matrix[row][size] - rest) / matrix[row][row]
        self.volts = {node: volts[index[node]] for node in nodes}
        self.volts[self.ground] = 0.0
        return self

    def current(self, a, b, ohms):
        return (self.volts[a] - self.volts[b]) / ohms

    def power_by_group(self):
        groups = {}
        for a, b, ohms, group in self.resistors:
            groups[group] = groups.get(group, 0.0) + self.current(a, b, ohms) ** 2 * ohms
        return groups


def chain(network, name, points, ohms_per_um, group):
    """Line of resistors through points along x, nodes named NAME@x."""
    for here, there in zip(points, points[1:]):
        middle = (here + there) / 2
        network.add(f"{name}@{here:.3f}", f"{name}@{there:.3f}",
                    ohms_per_um(middle) * (there - here), group)


# ---- Gate of M1 ------------------------------------------------------------------------
# Core: every finger has a poly bus at both ends with two poly contacts and one
# mcon on a 0.66 um metal 1 bar. Via columns (one via1, one via2) at every
# fourth stripe rise to 0.8 um metal 3 straps from x -26.7 to 23.7. At the left
# a 3.3 um metal 4 bar takes each strap through via3 over 3.3 x 0.8 um; at the
# right the straps end on a 3.8 um metal 3 bar, which a 1.7 um metal 5 bar over
# the top strap feeds through via 3 5 over 3.8 x 1.7 um. The GATE pin is metal
# 4 from the left edge (x -48) to the left bar, 1.14 to 4.1 um, under metal 5
# of 2.34 to 7.34 um tied to it by via4 from x -47.6.

GATE_LEFT    = (-26.7, -23.4)       # metal 4 bar
GATE_RIGHT   = (22.2, 26.0)         # metal 3 bar
GATE_STRAP   = 0.8
GATE_FEED_Y  = (1.14, 4.1)          # GATE pin's metal 4
GATE_PIN_M4  = (-48.0, 2.96)        # start, height
GATE_PIN_M5  = (-47.6, 5.0)
GATE_M5_BAR  = 1.7
BUS_BAR      = 0.66     # metal 1 over each poly bus
POLY_STUB    = 0.11     # 0.15 um poly from the diffusion to the bus


def m1_leads(first):
    """Lead direction of each stripe, alternating from the first (d down, u up)."""
    other = "u" if first == "d" else "d"
    return [first if k % 2 == 0 else other for k in range(M1.nf + 1)]


M1_LEADS = {"XM1A": m1_leads("d"), "XM1B": m1_leads("u")}


def gate_bands():
    """The four buses: name, y span of the strap, column stripes."""
    bands = []
    for name, centre in M1_ROWS.items():
        for side in (-1, 1):
            edge = centre + side * M1.width / 2
            away = "u" if side < 0 else "d"
            columns = [k for k in range(1, M1.nf)
                       if M1_LEADS[name][k] == away and k % 4 < 2]
            span = sorted((edge + side * 0.185, edge + side * 0.985))
            bands.append((f"{name}{'-' if side < 0 else '+'}", tuple(span), columns))
    return sorted(bands, key=lambda band: -band[1][0])


def gate_cuts():
    strap_stack = stack("via3", "via3", GATE_LEFT[1] - GATE_LEFT[0], GATE_STRAP)
    right_stack = stack("via3", "via4", GATE_RIGHT[1] - GATE_RIGHT[0], GATE_M5_BAR)
    column = stack("via1", "via2", 0.3, 0.56)
    pin = stack("via4", "via4", GATE_LEFT[1] - GATE_PIN_M5[0], GATE_FEED_Y[1] - 2.34)
    return {"strap": strap_stack, "right": right_stack, "column": column, "pin": pin}


def finger_ohms(row, sheet=POLY_SHEET, ends=1, licons=1):
    """One finger from its poly contacts: distributed poly, stubs, licons, mcons."""
    channel = sheet * row.width / row.l / (3 if ends == 1 else 12)
    stub = sheet * POLY_STUB / row.l / ends
    contacts = (POLY_LICON / licons + CUTS["mcon"].ohms) / ends
    return channel + stub + contacts, channel, stub, contacts


def gate_network():
    cuts = gate_cuts()
    bands = gate_bands()
    network = Network("pin")

    # Pin to the left bar, metal 4 and metal 5 in parallel
    length = GATE_LEFT[0] - GATE_PIN_M4[0]
    conductance = (GATE_PIN_M4[1] / SHEET["m4"] + GATE_PIN_M5[1] / SHEET["m5"]) / length
    network.add("pin", "left", 1.0 / conductance, "GATE pin, metals 4 and 5")

    # Left metal 4 bar and right metal 3 bar down the four straps, edge to edge
    for bar, layer, width, top, group in (
            ("left", "m4", GATE_LEFT[1] - GATE_LEFT[0], GATE_FEED_Y[0], "left bar and via3"),
            ("right", "m3", GATE_RIGHT[1] - GATE_RIGHT[0], bands[0][1][0], "right bar")):
        above = bar
        for name, (low, high), _ in bands:
            if high < top:
                network.add(above, f"{bar}:{name}", bar_ohms(layer, top - high, width), group)
                above = f"{bar}:{name}"
            else:
                network.add(above, f"{bar}:{name}", 1e-6, group)
                above = f"{bar}:{name}"
            top = min(top, low)

    # Metal 5 bar to the right stack
    length = GATE_RIGHT[0] - GATE_LEFT[1]
    network.add("left", "m5 right", bar_ohms("m5", length, GATE_M5_BAR), "metal 5 bar")
    network.add("m5 right", "right", stack_ohms(cuts["right"]), "metal 5 bar")

    # Straps with their columns, each finger end drawing from the nearest column
    column_ohms = stack_ohms(cuts["column"])
    strap_ohms = lambda x: SHEET["m3"] / GATE_STRAP
    taps = {}
    for name, _, columns in bands:
        xs = [M1.stripe(k) for k in columns]
        network.add(f"left:{name}", f"{name}@{GATE_LEFT[1]:.3f}",
                    stack_ohms(cuts["strap"]), "left bar and via3")
        network.add(f"right:{name}", f"{name}@{GATE_RIGHT[0]:.3f}", 1e-6, "straps")
        chain(network, name, [GATE_LEFT[1], *xs, GATE_RIGHT[0]], strap_ohms, "straps")
        share = {x: [] for x in xs}
        for k in range(M1.nf):
            x = M1.finger(k)
            share[min(xs, key=lambda column: abs(column - x))].append((x, 0.5 / M1_FINGERS))
        for x in xs:
            current = sum(value for _, value in share[x])
            network.add(f"{name}@{x:.3f}", f"{name} column@{x:.3f}", column_ohms, "via columns")
            network.draw(f"{name} column@{x:.3f}", current)
            taps[(name, x)] = share[x]
    return network.solve(), taps


def gate(sheet=POLY_SHEET):
    network, taps = gate_network()
    parts = network.power_by_group()

    # Metal 1 bars from each column out to its fingers
    bars = 0.0
    for (_, x), share in taps.items():
        current = sum(value for _, value in share)
        bars += line(x, share, SHEET["m1"] / BUS_BAR)[0] * current ** 2
    parts["metal 1 bars"] = bars

    finger, channel, stub, contacts = finger_ohms(M1, sheet, ends=2, licons=2)
    parts["fingers"] = finger / M1_FINGERS
    parts["total"] = sum(parts.values())
    parts["channel"] = channel / M1_FINGERS
    parts["stubs"] = stub / M1_FINGERS
    parts["contacts"] = contacts / M1_FINGERS
    return parts, gate_cuts()


# ---- Source of M1 ------------------------------------------------------------------------
# Core: the even stripes of both rows meet on the SRC bar of metal 2, 4 um tall
# from -21.73 to 21.73, under via2 over its length. Metal 3 of 4 um runs over
# the bar from the sheet's edge at -27.2, metal 4 over -18.75 to 18.75 with via3
# and via4, and metal 5 of 3.5 um from -28.9. The metal 3 sheet of XCGS's plate
# runs from the pin at the left edge (x -48) to -27.2, y -14 to 0.54. Metals 4
# and 5 line it on three sides of XCGS, each side its own via box: a left column
# from -47.6 to -42, a bottom strip up to -10.9 and a right stack from -30.25,
# where the metal 5 over the bar comes down. The right stack's via3 starts at
# -28.84, clear of XCGS's own plate contacts.

SRC_BAR    = (-21.73, 21.73, 4.0)
SRC_LEAD   = (-27.2, 4.0, -6.66)    # sheet edge, height and foot of the metal 3 over the bar
SRC_M4     = (-18.75, 18.75)
SRC_M5     = 3.5
SRC_STACK  = {"via3": (-28.84, -27.2, -14.0, 0.54), "via4": (-30.25, -27.2, -12.8, 0.54)}
SRC_SIDES  = {"left column": {"via3": (-47.6, -42.0, -14.0, 0.54), "via4": (-47.6, -42.0, -12.8, 0.54)},
              "bottom strip": {"via3": (-41.6, -30.65, -14.0, -10.9),
                               "via4": (-41.6, -30.65, -12.8, -10.9)}}
SRC_PIN    = -48.0
SRC_PLANE  = {"m3": [(-48.0, -27.2, -14.0, 0.54)],
              "m4": [(-47.6, -42.0, -14.0, 0.54), (-42.0, -30.25, -14.0, -10.9),
                     (-30.25, -27.2, -14.0, 0.54)],
              "m5": [(-47.6, -42.0, -12.8, 0.54), (-42.0, -30.25, -12.8, -10.9)]}
SHEET_STEP = 0.25
M1_SOURCE_STRIPES = range(0, M1.nf + 1, 2)


def box_cuts(layer, box):
    x0, x1, y0, y1 = box
    return stack(layer, layer, x1 - x0, y1 - y0)[layer]


def source_cuts():
    sides = {name: {layer: box_cuts(layer, box) for layer, box in boxes.items()}
             for name, boxes in SRC_SIDES.items()}
    return {"bar": cut_count("via2", SRC_BAR[1] - SRC_BAR[0], SRC_BAR[2] - 0.1),
            "middle": {**stack("via3", "via3", SRC_M4[1] - SRC_M4[0], SRC_BAR[2]),
                       **stack("via4", "via4", SRC_M4[1] - SRC_M4[0], SRC_M5)},
            "stack": {layer: box_cuts(layer, box) for layer, box in SRC_STACK.items()},
            **sides}


def via4_columns():
    """x of each via4 column over metal 4, cuts centred in the inset box."""
    inset = SRC_M4[1] - SRC_M4[0] - 2 * VIA4_INSET
    count = per_side("via4", inset)
    pitch = CUTS["via4"].size + CUTS["via4"].space
    start = (SRC_M4[0] + SRC_M4[1]) / 2 - (count - 1) * pitch / 2
    return [start + index * pitch for index in range(count)], per_side("via4", SRC_M5 - 2 * VIA4_INSET)


def low_ohms_per_um(x):
    """Metals 2, 3 and 4 stitched over the bar, as one conductor."""
    conductance = SRC_LEAD[1] / SHEET["m3"]
    if SRC_BAR[0] <= x <= SRC_BAR[1]:
        conductance += SRC_BAR[2] / SHEET["m2"]
    if SRC_M4[0] <= x <= SRC_M4[1]:
        conductance += SRC_BAR[2] / SHEET["m4"]
    return 1.0 / conductance


def sheet_ohms_per_um(x):
    """The lined sheet at x, each layer counted where the metal 3 entering at the
    edge has spread to it at 45 degrees on each side."""
    edge, height, foot = SRC_LEAD
    spread = edge - x
    low = max(foot - spread, SRC_PLANE["m3"][0][2])
    high = min(foot + height + spread, SRC_PLANE["m3"][0][3])
    conductance = 0.0
    for layer, rectangles in SRC_PLANE.items():
        for x0, x1, y0, y1 in rectangles:
            if x0 <= x <= x1:
                conductance += max(min(y1, high) - max(y0, low), 0.0) / SHEET[layer]
    return 1.0 / conductance


def sheet_points():
    edge = SRC_LEAD[0]
    count = round((edge - SRC_PIN) / SHEET_STEP)
    return [SRC_PIN + index * SHEET_STEP for index in range(count)] + [edge]


def stack_x():
    x0, x1, _, _ = SRC_STACK["via4"]
    points = sheet_points()
    return min(points, key=lambda x: abs(x - (x0 + x1) / 2))


def source_network(current=1.0):
    cuts = source_cuts()
    columns, per_column = via4_columns()
    stripes = {M1.stripe(k): 2 * M1.share(k) * current / M1_FINGERS for k in M1_SOURCE_STRIPES}
    network = Network(f"sheet@{SRC_PIN:.3f}")
    strap = "strap, metals 2 to 5"

    chain(network, "sheet", sheet_points(), sheet_ohms_per_um, "sheet")
    network.add(f"sheet@{SRC_LEAD[0]:.3f}", f"low@{SRC_LEAD[0]:.3f}", 1e-6, strap)
    points = sorted({SRC_LEAD[0], SRC_BAR[0], *SRC_M4, *stripes, *columns})
    chain(network, "low", points, low_ohms_per_um, strap)

    # Metal 5 comes down through the right stack's via4, then its via3
    stack = stack_x()
    chain(network, "m5", [stack, *columns], lambda x: SHEET["m5"] / SRC_M5, strap)
    network.add(f"m5@{stack:.3f}", f"sheet@{stack:.3f}", stack_ohms(cuts["stack"]), strap)
    for x in columns:
        network.add(f"low@{x:.3f}", f"m5@{x:.3f}", CUTS["via4"].ohms / per_column, strap)
    for x, value in stripes.items():
        network.draw(f"low@{x:.3f}", value)
    return network.solve(), columns, per_column


def source():
    per_stripe = stripe_ohms(M1.width, M1_LEAD)
    weight = 2 * stripe_weight(M1, M1_SOURCE_STRIPES, M1_FINGERS)
    cuts = source_cuts()
    network, _, _ = source_network()
    groups = network.power_by_group()
    parts = {
        "licon": per_stripe["licon"] * weight,
        "mcon and via1": (per_stripe["mcon"] + per_stripe["via1"]) * weight,
        "stripes": per_stripe["metal"] * weight,
        "via2": CUTS["via2"].ohms / cuts["bar"],
        "strap": groups["strap, metals 2 to 5"],
        "sheet": groups["sheet"],
    }
    parts["above li"] = sum(value for name, value in parts.items() if name != "licon")
    parts["total"] = parts["above li"] + parts["licon"]
    return parts, cuts


def source_currents():
    """Largest currents at I_CORE: the right stack, a via4 column, metal 5, metal
    3 into the sheet, and metal 2 of the bar at its left end."""
    network, columns, per_column = source_network(I_CORE)
    cuts = source_cuts()
    stack = stack_x()
    down = network.current(f"m5@{stack:.3f}", f"sheet@{stack:.3f}", stack_ohms(cuts["stack"]))
    column = max(abs(network.current(f"low@{x:.3f}", f"m5@{x:.3f}", CUTS["via4"].ohms / per_column))
                 for x in columns)
    points = [stack, *columns]
    m5 = max(abs(network.current(f"m5@{a:.3f}", f"m5@{b:.3f}", SHEET["m5"] / SRC_M5 * (b - a)))
             for a, b in zip(points, points[1:]))

    # Metal 3 alone from the sheet's edge to the bar
    a, b = SRC_LEAD[0], SRC_BAR[0]
    lead = abs(network.current(f"low@{a:.3f}", f"low@{b:.3f}", low_ohms_per_um((a + b) / 2) * (b - a)))

    # Metal 2's share of the stitched conductor just inside the bar's left end
    a, b = SRC_BAR[0], M1.stripe(0)
    per_um = low_ohms_per_um((a + b) / 2)
    low = abs(network.current(f"low@{a:.3f}", f"low@{b:.3f}", per_um * (b - a)))
    m2 = low * SRC_BAR[2] / SHEET["m2"] * per_um
    return {"stack": abs(down), "column": column, "m5": m5, "lead": lead, "m2": m2}


# ---- Follower's VSS return -----------------------------------------------------------------
# Follower: the sink's even stripes on a metal 2 bar 3.8 um tall from -27.78 to
# 26.2, under via2 over its length, metal 3 of 9.8 um, via3 and metal 4 of 5.6
# um below it, and via4 over the top 4.4 um of the metal 4. Top level: the
# metal 5 trunk, 13.6 um tall from x 78 to 266.2, from the star at 212.22 to the
# end of an 8 um metal 5 bar at x 80, that bar to via 3 5 over x 2 to 22.84 and
# y 104.5 to 107.5, and the VSS pin of metal 3, 3 um tall, to the left edge.

SINK_BAR     = (-27.78, 26.2, 3.8)
STAR_METALS  = {"m2": 3.8, "m3": 9.8, "m4": 5.6, "m5": 13.6}
STAR_STACK   = {"via2": (53.98, 3.7), "via3": (53.98, 5.6), "via4": (53.98, 4.4)}
STAR_EDGE    = 212.22
TRUNK        = (80.0, 13.6)         # end of the tall part, height
VSS_BAR      = (22.84, 8.0)         # near edge of the pin's stack, height
VSS_PIN      = (2.0, 22.84, 3.0)    # stack from x to x, pin height


def vss_cuts():
    counts = {name: stack(name, name, *size)[name] for name, size in STAR_STACK.items()}
    pin = stack("via3", "via4", VSS_PIN[1] - VSS_PIN[0], VSS_PIN[2])
    return counts, pin


def vss_return():
    stripes = range(0, XMS.nf + 1, 2)
    taps = [(XMS.stripe(k), XMS.share(k) * I_FOLLOWER / XMS.nf) for k in stripes]
    conductance = sum(height / SHEET[name] for name, height in STAR_METALS.items())
    _, far, mean = line_drops(SINK_BAR[0], taps, 1.0 / conductance)
    star, pin = vss_cuts()
    steps = {
        "star, via2 to via4": stack_ohms(star),
        "trunk, metal 5": bar_ohms("m5", STAR_EDGE - TRUNK[0], TRUNK[1]),
        "bar, metal 5": bar_ohms("m5", TRUNK[0] - VSS_BAR[0], VSS_BAR[1]),
        "pin stack": stack_ohms(pin),
        "pin, metal 3": bar_ohms("m3", VSS_PIN[0], VSS_PIN[2]),
    }
    drops = {name: ohms * I_FOLLOWER for name, ohms in steps.items()}
    common = sum(drops.values())
    return {"star, furthest finger": far * I_FOLLOWER, **drops,
            "nearest finger": common, "mean over the fingers": common + mean * I_FOLLOWER,
            "furthest finger": common + far * I_FOLLOWER}, (star, pin)


# ---- Current table --------------------------------------------------------------------------


@dataclass
class Branch:
    path:    str
    name:    str
    layer:   str
    amount:  float          # cuts, or strap width in um
    current: float          # mA

    @property
    def cut(self):
        return self.layer in CUTS

    @property
    def density(self):
        return self.current / self.amount

    @property
    def limit(self):
        return CUTS[self.layer].limit if self.cut else STRAP_LIMIT[self.layer]

    @property
    def ratio(self):
        return self.density / self.limit


def stripe_paths(path, device, row, current, fingers, kind):
    per = 2 * current / fingers
    name = f"{device} {kind} stripe, 2 fingers"
    cuts = stripe_cuts(row.width)
    return [Branch(path, name, layer, cuts[layer], per) for layer in ("licon", "mcon", "via1")] \
        + [Branch(path, name, "m2", STRIPE_WIDTH, per)]


# Core: MID bars of 2.5 um, joined at both ends by via 2 4 over 1.2 x 2.4 um on
# each bar and a 1.2 um metal 4 strap; M2's source stripes span -10.8 to 10.32.
# M2's drain bar -10.45 to 10.93, 2.5 um, under via2, with metal 3 up to a 4 um
# column to the DRN pin. Follower: OUT bars of 3.8 um, via2 over -9.73 to 9.73
# on both and a metal 3 strap between them; XMF's VDD bar of 18.5 um under via2
# and via3, metal 4 of 18.5 um with via4 over its left 4 um. Top level: the VDD
# pin's metal 4 of 2.4 um to XCV's 2.4 um top bar at x 66.6, via 4 5 over 16 x
# 2.4 um from x 194 to 210 on the bar, a 4 um metal 5 spine from x 200 and a
# 5 um metal 5 bar to the follower.

MID_BAR   = 2.5
MID_JOIN  = (1.2, 2.4)
M2_SOURCE = (-10.8, 10.32)
DRN_BAR   = (21.38, 2.5)
DRN_EXIT  = 4.0
OUT_SPAN  = (-9.73, 9.73, 3.8)
VDD_BAR   = (18.5, 3.8)
VDD_TOP   = {"pin m4": 2.4, "XCV bar": 2.4, "spine": (16.0, 2.4), "spine m5": 4.0,
             "follower m5": 5.0, "follower": (4.0, 5.0)}
SPINE     = (194.0, 200.0, 204.0)   # via box start, spine's edges


def spine_cuts():
    """Current of each via4 between XCV's bar and the spine's head at I_FOLLOWER.
    The bar brings the current from the left, and metal 5 takes it down the
    spine's middle."""
    width, height = VDD_TOP["spine"]
    count = per_side("via4", width - 2 * VIA4_INSET)
    pitch = CUTS["via4"].size + CUTS["via4"].space
    middle = SPINE[0] + width / 2
    xs = [middle + (index - (count - 1) / 2) * pitch for index in range(count)]
    exit = (SPINE[1] + SPINE[2]) / 2
    network = Network(f"m5@{exit:.3f}")
    chain(network, "bar", xs, lambda x: SHEET["m4"] / VDD_TOP["XCV bar"], "bar")
    chain(network, "m5", sorted([*xs, exit]), lambda x: SHEET["m5"] / height, "head")
    for x in xs:
        network.add(f"bar@{x:.3f}", f"m5@{x:.3f}", CUTS["via4"].ohms, "cuts")
    network.draw(f"bar@{xs[0]:.3f}", I_FOLLOWER)
    network.solve()
    return [abs(network.current(f"bar@{x:.3f}", f"m5@{x:.3f}", CUTS["via4"].ohms)) for x in xs]


def branches():
    core, follower = "core", "follower"
    source_cuts_ = source_cuts()
    strap = source_currents()
    star, pin = vss_cuts()

    # MID: row B's drains reach the upper bar through both ends
    row_b = I_CORE / 2
    per_end = row_b / 2
    drains = range(1, M1.nf, 2)
    beyond = max(sum(M1.share(k) for k in drains if M1.stripe(k) < M2_SOURCE[0]),
                 sum(M1.share(k) for k in drains if M1.stripe(k) > M2_SOURCE[1]))
    mid_bar = per_end + beyond * I_CORE / M1_FINGERS
    join = stack("via2", "via3", *MID_JOIN)

    # Sink drains outside the OUT via2 span
    sink_drains = range(1, XMS.nf, 2)
    sink_beyond = max(sum(XMS.share(k) for k in sink_drains if XMS.stripe(k) < OUT_SPAN[0]),
                      sum(XMS.share(k) for k in sink_drains if XMS.stripe(k) > OUT_SPAN[1]))
    out_cuts = cut_count("via2", OUT_SPAN[1] - OUT_SPAN[0], OUT_SPAN[2] - 0.1)
    vdd_cuts = stack("via2", "via3", VDD_BAR[0], VDD_BAR[1] - 0.1)
    spine = stack("via4", "via4", *VDD_TOP["spine"])["via4"]
    at_follower = stack("via4", "via4", *VDD_TOP["follower"])["via4"]

    return [
        *stripe_paths(core, "M1", M1, I_CORE, M1_FINGERS, "source"),
        Branch(core, "SRC via2 over the bar", "via2", source_cuts_["bar"], I_CORE),
        Branch(core, "SRC bar, metal 2 at its left end", "m2", SRC_BAR[2], strap["m2"]),
        Branch(core, "SRC metal 3 into the sheet", "m3", SRC_LEAD[1], strap["lead"]),
        Branch(core, "SRC right stack, via3", "via3", source_cuts_["stack"]["via3"],
               strap["stack"]),
        Branch(core, "SRC right stack, via4", "via4", source_cuts_["stack"]["via4"],
               strap["stack"]),
        Branch(core, "SRC via4 column over metal 4", "via4", per_side("via4", SRC_M5 - 0.24),
               strap["column"]),
        Branch(core, "SRC metal 5", "m5", SRC_M5, strap["m5"]),
        *stripe_paths(core, "M1", M1, I_CORE, M1_FINGERS, "drain"),
        Branch(core, "MID lower bar to one end", "m2", MID_BAR, per_end),
        Branch(core, "MID join, one bar end", "via2", join["via2"], per_end),
        Branch(core, "MID join, one bar end", "via3", join["via3"], per_end),
        Branch(core, "MID join, metal 4", "m4", MID_JOIN[0], per_end),
        Branch(core, "MID upper bar outside M2's sources", "m2", MID_BAR, mid_bar),
        *stripe_paths(core, "M2", M2, I_CORE, M2.nf, "source"),
        *stripe_paths(core, "M2", M2, I_CORE, M2.nf, "drain"),
        Branch(core, "DRN via2 over the bar", "via2",
               cut_count("via2", DRN_BAR[0], DRN_BAR[1] - 0.1), I_CORE),
        Branch(core, "DRN metal 3 column to the pin", "m3", DRN_EXIT, I_CORE),
        Branch(follower, "VDD pin, metal 4 to XCV's bar", "m4", VDD_TOP["pin m4"], I_FOLLOWER),
        Branch(follower, "XCV top bar, metal 4", "m4", VDD_TOP["XCV bar"], I_FOLLOWER),
        Branch(follower, "VDD spine's via4 at XCV", "via4", spine, I_FOLLOWER),
        Branch(follower, "VDD spine's via4 at XCV, first cut", "via4", 1, max(spine_cuts())),
        Branch(follower, "VDD spine, metal 5", "m5", VDD_TOP["spine m5"], I_FOLLOWER),
        Branch(follower, "VDD bar to the follower, metal 5", "m5", VDD_TOP["follower m5"],
               I_FOLLOWER),
        Branch(follower, "VDD via4 at the follower", "via4", at_follower, I_FOLLOWER),
        Branch(follower, "VDD metal 4 below its via4", "m4", VDD_TOP["follower"][0], I_FOLLOWER),
        Branch(follower, "VDD via3 over XMF's bar", "via3", vdd_cuts["via3"], I_FOLLOWER),
        Branch(follower, "VDD via2 over XMF's bar", "via2", vdd_cuts["via2"], I_FOLLOWER),
        *stripe_paths(follower, "XMF", XMF, I_FOLLOWER, XMF.nf, "drain"),
        *stripe_paths(follower, "XMF", XMF, I_FOLLOWER, XMF.nf, "source"),
        Branch(follower, "OUT via2 over XMF's bar", "via2", out_cuts, I_FOLLOWER),
        Branch(follower, "OUT metal 3 strap", "m3", OUT_SPAN[1] - OUT_SPAN[0], I_FOLLOWER),
        Branch(follower, "OUT via2 over the sink's bar", "via2", out_cuts, I_FOLLOWER),
        Branch(follower, "XMS OUT bar outside its via2", "m2", OUT_SPAN[2],
               sink_beyond * I_FOLLOWER / XMS.nf),
        *stripe_paths(follower, "XMS", XMS, I_FOLLOWER, XMS.nf, "drain"),
        *stripe_paths(follower, "XMS", XMS, I_FOLLOWER, XMS.nf, "source"),
        Branch(follower, "VSS star, via2", "via2", star["via2"], I_FOLLOWER),
        Branch(follower, "VSS star, via3", "via3", star["via3"], I_FOLLOWER),
        Branch(follower, "VSS star, via4", "via4", star["via4"], I_FOLLOWER),
        Branch(follower, "VSS trunk, metal 5", "m5", TRUNK[1], I_FOLLOWER),
        Branch(follower, "VSS bar to the pin, metal 5", "m5", VSS_BAR[1], I_FOLLOWER),
        Branch(follower, "VSS pin stack, via4", "via4", pin["via4"], I_FOLLOWER),
        Branch(follower, "VSS pin stack, via3", "via3", pin["via3"], I_FOLLOWER),
        Branch(follower, "VSS pin, metal 3", "m3", VSS_PIN[2], I_FOLLOWER),
    ]


# ---- Cut counts against the GDS ---------------------------------------------------------------
# Contact rectangles in lna_rf's coordinates: one of each kind on every path
GDS_LAYERS = {"licon": (66, 44), "mcon": (67, 44), "via1": (68, 44), "via2": (69, 44),
              "via3": (70, 44), "via4": (71, 44)}
CORE_ORIGIN     = (48.0, 122.0)
FOLLOWER_ORIGIN = (240.0, 122.0)


def moved(origin, x0, y0, x1, y1):
    return (round(x0 + origin[0], 3), round(y0 + origin[1], 3),
            round(x1 + origin[0], 3), round(y1 + origin[1], 3))


def inset(rect, by=VIA4_INSET):
    x0, y0, x1, y1 = rect
    return (round(x0 + by, 3), round(y0 + by, 3), round(x1 - by, 3), round(y1 - by, 3))


def drawn():
    core = lambda *rect: moved(CORE_ORIGIN, *rect)
    follower = lambda *rect: moved(FOLLOWER_ORIGIN, *rect)
    x = M1.stripe(2)
    column = M1.stripe(1)
    finger = M1.finger(0)
    gate_stack = core(GATE_RIGHT[0], 2.685, GATE_RIGHT[1], 4.385)
    src_box = lambda box: core(box[0], box[2], box[1], box[3])
    src_middle = core(SRC_M4[0], -6.41, SRC_M4[1], -2.91)
    star = follower(SINK_BAR[0], -13.1, SINK_BAR[1], -7.5)
    vss_pin = (VSS_PIN[0], 104.5, VSS_PIN[1], 107.5)
    spine = (SPINE[0], 311.2, SPINE[0] + VDD_TOP["spine"][0], 313.6)
    at_follower = (230.75, 147.8, 234.75, 152.8)
    return [
        ("M1 stripe 2", "licon", core(x - 0.085, 0.06, x + 0.085, 2.44)),
        ("M1 stripe 2", "mcon", core(x - 0.085, 0.06, x + 0.085, 2.44)),
        ("M1 stripe 2", "via1", core(x - 0.13, 0.05, x + 0.13, 2.45)),
        ("M1 finger 0 bus", "licon", core(finger - 0.085, 2.69, finger + 0.085, 3.2)),
        ("M1 finger 0 bus", "mcon", core(finger - 0.085, 2.69, finger + 0.085, 2.86)),
        ("gate column", "via1", core(column - 0.15, -0.77, column + 0.15, -0.21)),
        ("gate column", "via2", core(column - 0.15, -0.77, column + 0.15, -0.21)),
        ("gate strap, left", "via3", core(GATE_LEFT[0], 2.685, GATE_LEFT[1], 3.485)),
        ("gate right stack", "via3", gate_stack),
        ("gate right stack", "via4", inset(gate_stack)),
        ("GATE pin", "via4", inset(core(GATE_PIN_M5[0], 2.34, GATE_LEFT[1], 4.1))),
        ("SRC bar", "via2", core(SRC_BAR[0], -6.61, SRC_BAR[1], -2.71)),
        ("SRC metal 4", "via3", core(SRC_M4[0], -6.66, SRC_M4[1], -2.66)),
        ("SRC metal 4", "via4", inset(src_middle)),
        ("SRC right stack", "via3", src_box(SRC_STACK["via3"])),
        ("SRC right stack", "via4", inset(src_box(SRC_STACK["via4"]))),
        *((f"SRC {name}", layer, src_box(box) if layer == "via3" else inset(src_box(box)))
          for name, boxes in SRC_SIDES.items() for layer, box in boxes.items()),
        ("MID join", "via2", core(-21.25, 5.21, -20.05, 7.61)),
        ("MID join", "via3", core(-21.25, -16.93, -20.05, -14.53)),
        ("M2 stripe 2", "licon", core(M2.stripe(2) - 0.085, 8.52, M2.stripe(2) + 0.085, 13.4)),
        ("M2 stripe 2", "via1", core(M2.stripe(2) - 0.13, 8.51, M2.stripe(2) + 0.13, 13.41)),
        ("DRN bar", "via2", core(-10.45, 14.51, 10.93, 16.91)),
        ("OUT, XMF's bar", "via2", follower(OUT_SPAN[0], 10.65, OUT_SPAN[1], 14.35)),
        ("OUT, sink's bar", "via2", follower(OUT_SPAN[0], 3.35, OUT_SPAN[1], 7.05)),
        ("VDD, XMF's bar", "via2", follower(-9.25, 21.05, 9.25, 24.75)),
        ("VDD, XMF's bar", "via3", follower(-9.25, 21.05, 9.25, 24.75)),
        ("VDD at the follower", "via4", inset(at_follower)),
        ("VDD spine at XCV", "via4", inset(spine)),
        ("XMF stripe 2", "mcon", follower(XMF.stripe(2) - 0.085, 15.26, XMF.stripe(2) + 0.085, 20.14)),
        ("XMF stripe 2", "via1", follower(XMF.stripe(2) - 0.13, 15.25, XMF.stripe(2) + 0.13, 20.15)),
        ("XMS stripe 2", "licon", follower(XMS.stripe(2) - 0.085, -2.44, XMS.stripe(2) + 0.085, 2.44)),
        ("XMS stripe 2", "via1", follower(XMS.stripe(2) - 0.13, -2.45, XMS.stripe(2) + 0.13, 2.45)),
        ("VSS star", "via2", follower(SINK_BAR[0], -7.05, SINK_BAR[1], -3.35)),
        ("VSS star", "via3", star),
        ("VSS star", "via4", inset(follower(SINK_BAR[0], -11.9, SINK_BAR[1], -7.5))),
        ("VSS pin", "via3", vss_pin),
        ("VSS pin", "via4", inset(vss_pin)),
    ]


def check_gds(path):
    """Each drawn rectangle's cut count from the rule against the cuts in the GDS."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("lna_rf")
    if top is None:
        return ["no cell lna_rf"]
    problems = []
    for name, layer, rect in drawn():
        index = layout.find_layer(*GDS_LAYERS[layer])
        box = db.Region(db.Box(*(round(value * 1000) for value in rect)))
        cuts = db.Region(top.begin_shapes_rec(index)) & box
        expected = cut_count(layer, rect[2] - rect[0], rect[3] - rect[1])
        print(f"{name:20s} {layer:6s} {rect}: rule {expected}, GDS {cuts.count()}")
        if cuts.count() != expected or expected == 0:
            problems.append(f"{name} {layer} {rect}")
    return problems


# ---- Report ------------------------------------------------------------------------------------

def table_rst(rows, header):
    widths = [max(len(str(row[index])) for row in rows + [header]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{text:{width}s}" for text, width in zip(header, widths)).rstrip(),
             rule]
    lines += ["  ".join(f"{str(text):{width}s}" for text, width in zip(row, widths)).rstrip()
              for row in rows]
    return "\n".join(lines + [rule])


def ratio_text(ratio):
    """Two decimals, three where two would round onto the limit."""
    return f"{ratio:.3f}" if 0.995 <= ratio < 1.005 else f"{ratio:.2f}"


def report():
    gate_parts, gate_cut_counts = gate()
    high, _ = gate(53.52)
    source_parts, _ = source()
    drops, _ = vss_return()

    print(f"Gate of M1 (cuts {gate_cut_counts}):")
    for name, value in gate_parts.items():
        print(f"  {name:26s} {value:7.3f} ohm")
    print(f"  total at the high poly sheet (53.52 ohm/sq): {high['total']:.2f} ohm")
    print("Source of M1:")
    for name, value in source_parts.items():
        print(f"  {name:26s} {value:7.3f} ohm")
    print(f"Follower's VSS return at {I_FOLLOWER} mA:")
    for name, value in drops.items():
        print(f"  {name:26s} {value:6.2f} mV")

    rows = []
    for branch in branches():
        amount = f"{branch.amount:g}" + ("" if branch.cut else " um")
        unit = "mA" if branch.cut else "mA/um"
        limit = "none" if math.isinf(branch.limit) else f"{branch.limit:g}"
        ratio = "" if math.isinf(branch.limit) else ratio_text(branch.ratio)
        rows.append((branch.path, branch.name, branch.layer, amount, f"{branch.current:.3f}",
                     f"{branch.density:.3f} {unit}", limit, ratio))
    print(table_rst(rows, ("Block", "Path", "Layer", "Cuts or width", "mA", "Per cut or um",
                           "Limit", "Ratio")))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/resistance.py")
    parser.add_argument("--gds", type=Path, help="compare the cut counts with this GDS")
    arguments = parser.parse_args(argv)
    if arguments.gds:
        if not arguments.gds.is_file():
            print(f"no GDS at {arguments.gds}", file=sys.stderr)
            return 1
        problems = check_gds(arguments.gds)
        if problems:
            print("cut counts differ: " + "; ".join(problems), file=sys.stderr)
            return 1
        print(f"{len(drawn())} rectangles agree")
        return 0
    report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
