# ==============================================================================
# resistance.py   Wiring resistance and current density of lna_rf
# ==============================================================================
# Dimensions are read from the shapes that layout/lna_rf.tcl draws, in um, in the
# coordinates of the cell named beside each one. The extraction of lna_rf carries
# capacitance only, so these sums stand in for it (design note 5.20).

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


def per_side(layer, length):
    rule = CUTS[layer]
    return math.floor((length - 2 * rule.border + rule.space) / (rule.size + rule.space) + 1e-9)


def cut_count(layer, width, height):
    """Cuts that Magic writes into one contact rectangle of the layer."""
    return max(per_side(layer, width), 0) * max(per_side(layer, height), 0)


def stack(bottom, top, width, height):
    """Cut counts of a via stack drawn by one via call over one rectangle."""
    names = ["via1", "via2", "via3", "via4"]
    return {name: cut_count(name, width, height)
            for name in names[names.index(bottom):names.index(top) + 1]}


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
    width: float = 5.0  # finger width

    def stripe(self, k):
        return (k - self.nf / 2.0) * self.pitch

    def share(self, k):
        """Fingers served by stripe k: one at either end, two inside."""
        return 1 if k in (0, self.nf) else 2


M1  = Row(90, 0.48, 0.15)
M2  = Row(45, 0.48, 0.15)
XMF = Row(40, 0.48, 0.15)
XMS = Row(68, 0.79, 0.5)

# Every source and drain stripe of the generator: one column of diffusion
# contacts and mcons over 4.88 um, and stripevia's via1 over 4.9 um
STRIPE = {"licon": cut_count("licon", 0.17, 4.88), "mcon": cut_count("mcon", 0.17, 4.88),
          "via1": cut_count("via1", 0.26, 4.9)}
STRIPE_WIDTH = 0.26     # metal 1 and metal 2 of each stripe
STRIPE_GAP   = 0.6      # metal 2 alone between the diffusion and its bar


def stripe_ohms():
    """One stripe from its diffusion contacts to its bar, current taken in along 5 um."""
    along = SHEET["m2"] / STRIPE_WIDTH / 2 * 5.0 / 3
    gap = SHEET["m2"] / STRIPE_WIDTH * STRIPE_GAP
    cuts = sum(CUTS[name].ohms / count for name, count in STRIPE.items())
    return {"licon": CUTS["licon"].ohms / STRIPE["licon"],
            "mcon": CUTS["mcon"].ohms / STRIPE["mcon"],
            "via1": CUTS["via1"].ohms / STRIPE["via1"],
            "metal": along + gap, "total": cuts + along + gap}


def stripe_weight(row, stripes):
    """Sum of (stripe current / row current)^2, the parallel weight of the stripes."""
    return sum((row.share(k) / row.nf) ** 2 for k in stripes)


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


# ---- Gate of M1 ------------------------------------------------------------------------
# lna_core: gate bars of metal 1, 0.23 um over each poly contact row, fed from a
# 0.3 um join at the left (proc gate), via 1 4 over 0.4 x 0.6 um at the middle
# of the join, and the GATE route of metal 4 in lna_rf from the pin at the foot
# of XRB: 8.6 um of 0.6 um, 13.5 um of 2 um, then the core's 6 um block for 6.3 um.

GATE_BAR     = 0.23
GATE_FEED    = -22.145  # centre of the join
GATE_JOIN    = (0.3, 2.475)         # width, length from the via stack to each bar
GATE_STACK   = (0.4, 0.6)
GATE_ROUTE   = ((0.6, 8.6), (2.0, 13.5), (6.0, 6.3))
POLY_STUB    = 0.11     # 0.15 um poly from the diffusion to the contact head


def finger_ohms(row, sheet=POLY_SHEET, ends=1):
    """One finger from its poly contacts: distributed poly, stubs, licons, mcons."""
    channel = sheet * row.width / row.l / (3 if ends == 1 else 12)
    stub = sheet * POLY_STUB / row.l / ends
    contacts = (POLY_LICON + CUTS["mcon"].ohms) / ends
    return channel + stub + contacts, channel


def gate(sheet=POLY_SHEET):
    route = sum(SHEET["m4"] * length / width for width, length in GATE_ROUTE)
    cuts = stack("via1", "via3", *GATE_STACK)
    vias = sum(CUTS[name].ohms / count for name, count in cuts.items())
    join = SHEET["m1"] * GATE_JOIN[1] / GATE_JOIN[0] / 2

    # The generator contacts even fingers at the bottom and odd ones at the top
    # (alternate contacts at L 0.15), so each bar feeds 45 fingers
    bars = []
    for parity in (0, 1):
        taps = [(M1.stripe(j) + M1.pitch / 2, 1.0) for j in range(parity, M1.nf, 2)]
        bars.append(line(GATE_FEED, taps, SHEET["m1"] / GATE_BAR)[0])
    bar = 1.0 / sum(1.0 / value for value in bars)

    finger, channel = finger_ohms(M1, sheet)
    parts = {"route": route, "vias": vias, "join": join, "bars": bar,
             "fingers": finger / M1.nf, "channel": channel / M1.nf}
    parts["total"] = route + vias + join + bar + finger / M1.nf
    return parts, cuts


# ---- Source of M1 ------------------------------------------------------------------------
# lna_core: even stripes to the SRC bar of metal 2, 1 um wide from -21.73 to 21.73;
# via 2 3 over 4 x 1 um at x -12.285 to -8.285; metal 3 of 4 um down 4 um to the
# plate of XCGS, and through the plate's 4 um column for 11.4 um to the SRC pin.

SRC_BAR   = 1.0
SRC_EXIT  = (-12.285, -8.285)
SRC_STRIP = (4.0, 4.0)
SRC_PLATE = (4.0, 11.4)


def bar_sides(row, stripes, exit_span, current, ohms_per_um):
    """Effective resistance and largest current of a bar drained by one via array."""
    lo, hi = exit_span
    left = [(row.stripe(k), row.share(k) * current / row.nf)
            for k in stripes if row.stripe(k) < lo]
    right = [(row.stripe(k), row.share(k) * current / row.nf)
             for k in stripes if row.stripe(k) > hi]
    effective = 0.0
    for feed, taps in ((lo, left), (hi, right)):
        if taps:
            part = sum(value for _, value in taps) / current
            effective += line(feed, taps, ohms_per_um)[0] * part ** 2
    largest = max(sum(value for _, value in side) for side in (left, right))
    return effective, largest


def source():
    stripes = range(0, M1.nf + 1, 2)
    per_stripe = stripe_ohms()
    weight = stripe_weight(M1, stripes)
    bar, largest = bar_sides(M1, stripes, SRC_EXIT, I_CORE, SHEET["m2"] / SRC_BAR)
    exit_cuts = cut_count("via2", SRC_EXIT[1] - SRC_EXIT[0], SRC_BAR)
    parts = {
        "licon": per_stripe["licon"] * weight,
        "mcon and via1": (per_stripe["mcon"] + per_stripe["via1"]) * weight,
        "stripes": per_stripe["metal"] * weight,
        "bar": bar,
        "via2": CUTS["via2"].ohms / exit_cuts,
        "metal 3": SHEET["m3"] * (SRC_STRIP[1] / SRC_STRIP[0] + SRC_PLATE[1] / SRC_PLATE[0]),
    }
    parts["above li"] = sum(value for name, value in parts.items() if name != "licon")
    parts["total"] = parts["above li"] + parts["licon"]
    return parts, exit_cuts, largest


# ---- Follower's VSS return -----------------------------------------------------------------
# lna_buf: even stripes of XMS to a metal 2 sheet 1.2 um tall from -26.99 to 26.99,
# with the ring's metal 1 (0.23 um) tied along it by via1; the VSS pin of metal 2,
# 2 um tall, for 3.0 um to via 2 3 over 1 x 2 um at its left end. lna_rf: metal 3
# of 1 um for 53.1 um down to the plate of XCV, 35.6 um along the plate's top edge
# to the core's 4 um strap, and 3.0 um up that strap to the VSS pin.

SINK_SHEET = (1.2, 0.23)
SINK_EDGE  = -26.99
VSS_PIN    = (2.0, 3.0)
VSS_STACK  = (1.0, 2.0)
VSS_STRAP  = (1.0, 53.1)
XCV_EDGE   = (35.6, 1.0, 4.0)       # distance between the straps, their widths
CORE_STRAP = (4.0, 3.0)


def spreading(distance, first, second, sheet):
    """Two contacts on the edge of a half-plane, each a strip of width w taken as
    a radius of w/4."""
    return sheet / math.pi * (math.log(4 * distance / first) + math.log(4 * distance / second))


def vss_return():
    stripes = range(0, XMS.nf + 1, 2)
    taps = [(XMS.stripe(k), XMS.share(k) * I_FOLLOWER / XMS.nf) for k in stripes]
    conductance = sum(width / SHEET[name] for width, name in zip(SINK_SHEET, ("m2", "m1")))
    _, far, mean = line_drops(SINK_EDGE, taps, 1.0 / conductance)
    cuts = cut_count("via2", *VSS_STACK)
    steps = {
        "pin, metal 2": SHEET["m2"] * VSS_PIN[1] / VSS_PIN[0],
        "via2": CUTS["via2"].ohms / cuts,
        "strap, metal 3": SHEET["m3"] * VSS_STRAP[1] / VSS_STRAP[0],
        "XCV plate": spreading(*XCV_EDGE, SHEET["m3"]),
        "core strap": SHEET["m3"] * CORE_STRAP[1] / CORE_STRAP[0],
    }
    drops = {name: ohms * I_FOLLOWER for name, ohms in steps.items()}
    common = sum(drops.values())
    return {"sheet, furthest finger": far * I_FOLLOWER, **drops,
            "nearest finger": common, "mean over the fingers": common + mean * I_FOLLOWER,
            "furthest finger": common + far * I_FOLLOWER}, cuts


# ---- Current table --------------------------------------------------------------------------


@dataclass
class Branch:
    block:   str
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


def stripe_paths(block, device, row, current, kind):
    per = 2 * current / row.nf
    name = f"{device} {kind} stripe, 2 fingers"
    return [Branch(block, name, layer, STRIPE[layer], per) for layer in ("licon", "mcon", "via1")] \
        + [Branch(block, name, "m2", STRIPE_WIDTH, per)]


def branches():
    core, buffer = "lna_core", "lna_buf, lna_rf"
    src_stripes = range(0, M1.nf + 1, 2)
    _, src_cuts, src_largest = source()

    # MID: M1's drain bar outside the span of M2's source bar (-10.93 to 10.45)
    beyond = max(sum(M1.share(k) for k in range(1, M1.nf, 2) if M1.stripe(k) < -10.93),
                 sum(M1.share(k) for k in range(1, M1.nf, 2) if M1.stripe(k) > 10.45))
    mid_bar = beyond * I_CORE / M1.nf

    # Sink drains outside the OUT sheet (-9.73 to 9.73), follower drains outside
    # the VDD sheet (-9.25 to 5.73)
    sink_beyond = sum(XMS.share(k) for k in range(1, XMS.nf, 2) if XMS.stripe(k) > 9.73)
    follower_beyond = sum(XMF.share(k) for k in range(1, XMF.nf, 2) if XMF.stripe(k) > 5.73)
    sink_sheet = I_FOLLOWER * (SINK_SHEET[0] / SHEET["m2"]) / sum(
        width / SHEET[name] for width, name in zip(SINK_SHEET, ("m2", "m1")))
    vdd_stack = stack("via2", "via4", 1.4, 1.4)

    table = [
        *stripe_paths(core, "M1", M1, I_CORE, "source"),
        Branch(core, "M1 SRC bar, right of its via2", "m2", SRC_BAR, src_largest),
        Branch(core, "M1 SRC via2, 4 x 1 um", "via2", src_cuts, I_CORE),
        Branch(core, "SRC metal 3 to XCGS plate and pin", "m3", SRC_STRIP[0], I_CORE),
        *stripe_paths(core, "M1", M1, I_CORE, "drain"),
        Branch(core, "M1 MID bar, outside M2's bar", "m2", 1.0, mid_bar),
        *stripe_paths(core, "M2", M2, I_CORE, "source"),
        *stripe_paths(core, "M2", M2, I_CORE, "drain"),
        Branch(core, "M2 DRN bar via2, 21.38 x 1 um", "via2", cut_count("via2", 21.38, 1.0), I_CORE),
        Branch(core, "DRN metal 3, 21.38 um", "m3", 21.38, I_CORE),
        Branch(core, "DRN via3, 21.38 x 1.2 um", "via3", cut_count("via3", 21.38, 1.2), I_CORE),
        Branch(core, "DRN metal 4 bar of XCD to the pin", "m4", 2.4, I_CORE),
        Branch(buffer, "VDD pin to trunk, metal 5", "m5", 1.6, I_FOLLOWER),
        Branch(buffer, "VDD trunk, metal 5", "m5", 2.0, I_FOLLOWER),
        Branch(buffer, "VDD stack at lna_buf, 1.4 x 1.4 um", "via4", vdd_stack["via4"], I_FOLLOWER),
        Branch(buffer, "VDD stack at lna_buf, 1.4 x 1.4 um", "via3", vdd_stack["via3"], I_FOLLOWER),
        Branch(buffer, "VDD stack at lna_buf, 1.4 x 1.4 um", "via2", vdd_stack["via2"], I_FOLLOWER),
        Branch(buffer, "VDD pin of lna_buf", "m2", 2.0, I_FOLLOWER),
        Branch(buffer, "VDD sheet over XMF", "m2", 2.8, I_FOLLOWER),
        Branch(buffer, "XMF VDD bar, right of the sheet", "m2", 1.0,
             follower_beyond * I_FOLLOWER / XMF.nf),
        *stripe_paths(buffer, "XMF", XMF, I_FOLLOWER, "drain"),
        *stripe_paths(buffer, "XMF", XMF, I_FOLLOWER, "source"),
        Branch(buffer, "OUT sheet", "m2", 19.46, I_FOLLOWER),
        Branch(buffer, "XMS OUT bar, outside the sheet", "m2", 1.0,
             sink_beyond * I_FOLLOWER / XMS.nf),
        *stripe_paths(buffer, "XMS", XMS, I_FOLLOWER, "drain"),
        *stripe_paths(buffer, "XMS", XMS, I_FOLLOWER, "source"),
        Branch(buffer, "XMS VSS sheet at its left end", "m2", SINK_SHEET[0], sink_sheet),
        Branch(buffer, "VSS pin of lna_buf", "m2", VSS_PIN[0], I_FOLLOWER),
        Branch(buffer, "VSS via2 at lna_buf, 1 x 2 um", "via2", cut_count("via2", *VSS_STACK),
             I_FOLLOWER),
        Branch(buffer, "VSS strap to XCV, metal 3", "m3", VSS_STRAP[0], I_FOLLOWER),
        Branch(buffer, "core VSS strap to the pin", "m3", CORE_STRAP[0], I_FOLLOWER),
    ]
    return table


# ---- Cut counts against the GDS ---------------------------------------------------------------
# Contact rectangles as drawn, in the coordinates of their cell
GDS_LAYERS = {"licon": (66, 44), "mcon": (67, 44), "via1": (68, 44), "via2": (69, 44),
              "via3": (70, 44), "via4": (71, 44)}
DRAWN = [
    ("lna_core", "licon", (-20.725, -2.44, -20.555, 2.44)),    # M1 stripe 2
    ("lna_core", "mcon", (-20.725, -2.44, -20.555, 2.44)),
    ("lna_core", "via1", (-20.77, -2.45, -20.51, 2.45)),
    ("lna_core", "licon", (-21.445, -2.86, -21.275, -2.69)),   # M1 finger 0 gate contact
    ("lna_core", "via1", (-22.345, -0.3, -21.945, 0.3)),       # gate stack
    ("lna_core", "via2", (-22.345, -0.3, -21.945, 0.3)),
    ("lna_core", "via3", (-22.345, -0.3, -21.945, 0.3)),
    ("lna_core", "via2", (-12.285, -4.1, -8.285, -3.1)),       # SRC exit
    ("lna_core", "via2", (-10.45, 10.1, 10.93, 11.1)),         # DRN bar
    ("lna_core", "via3", (-10.45, 29.4, 10.93, 30.6)),         # DRN land
    ("lna_buf", "licon", (-25.365, -2.44, -25.195, 2.44)),     # XMS stripe 2
    ("lna_buf", "via1", (-25.41, -2.45, -25.15, 2.45)),
    ("lna_buf", "mcon", (-8.725, 10.36, -8.555, 15.24)),       # XMF stripe 2
    ("lna_buf", "via1", (-8.77, 10.35, -8.51, 15.25)),
    ("lna_rf", "via2", (64.105, 17.0, 65.505, 18.4)),          # VDD stack at lna_buf
    ("lna_rf", "via3", (64.105, 17.0, 65.505, 18.4)),
    ("lna_rf", "via4", (64.105, 17.0, 65.505, 18.4)),
    ("lna_rf", "via2", (64.005, -4.3, 65.005, -2.3)),          # VSS stack at lna_buf
]


def check_gds(path):
    """Each drawn rectangle's cut count from the rule against the cuts in the GDS."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    problems = []
    for cell, layer, rect in DRAWN:
        index = layout.find_layer(*GDS_LAYERS[layer])
        box = db.Region(db.Box(*(round(value * 1000) for value in rect)))
        cuts = db.Region(layout.cell(cell).begin_shapes_rec(index)) & box
        expected = cut_count(layer, rect[2] - rect[0], rect[3] - rect[1])
        print(f"{cell:9s} {layer:6s} {rect}: rule {expected}, GDS {cuts.count()}")
        if cuts.count() != expected:
            problems.append(f"{cell} {layer} {rect}")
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
    gate_parts, gate_cuts = gate()
    high, _ = gate(53.52)
    both = finger_ohms(M1, ends=2)[0] / M1.nf
    source_parts, _, _ = source()
    drops, _ = vss_return()

    print(f"Gate of M1 (via stack {gate_cuts}):")
    for name, value in gate_parts.items():
        print(f"  {name:14s} {value:7.3f} ohm")
    print(f"  total at the high poly sheet (53.52 ohm/sq): {high['total']:.2f} ohm")
    print(f"  fingers contacted at both ends: {both:.2f} ohm")
    print("Source of M1:")
    for name, value in source_parts.items():
        print(f"  {name:14s} {value:7.3f} ohm")
    print(f"Follower's VSS return at {I_FOLLOWER} mA:")
    for name, value in drops.items():
        print(f"  {name:24s} {value:6.2f} mV")

    rows = []
    for branch in branches():
        amount = f"{branch.amount:g}" + ("" if branch.cut else " um")
        unit = "mA" if branch.cut else "mA/um"
        limit = "none" if math.isinf(branch.limit) else f"{branch.limit:g}"
        ratio = "" if math.isinf(branch.limit) else ratio_text(branch.ratio)
        rows.append((branch.block, branch.name, branch.layer, amount, f"{branch.current:.3f}",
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
        print(f"{len(DRAWN)} rectangles agree")
        return 0
    report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
