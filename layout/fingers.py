# ==============================================================================
# fingers.py   Join the parallel fingers of an extraction
# ==============================================================================
# Magic writes every finger of a transistor as its own device, and ngspice
# evaluates the model once per device, so the flat extraction of lna_rf runs
# about five times slower than the schematic. The fingers that share drain and
# source, gate, bulk, model, L and W are written here as one finger with m, and
# the mean of their drain and source areas and perimeters. Capacitors, resistors
# and every parasitic capacitor are copied unchanged.
#
# The joined line also carries mult equal to m. The kit draws each device's
# threshold mismatch with a sigma of 1/sqrt(l*w*mult), and m alone leaves mult
# at 1, so the joined device would draw one finger's sigma instead of that of n
# fingers in parallel. One device of the summed width with nf is not used,
# because the kit's corner and mismatch terms of the threshold would then take
# the summed width and move both (design note 5.19).
#
#     python3 layout/fingers.py build/extracted/lna_rf.spice build/extracted/lna_rf_nf.spice

import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_")

# Models whose mismatch scales with 1/sqrt(l*w*mult) in the kit's subcircuit
JOINABLE = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
            "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt",
            "sky130_fd_pr__pfet_01v8_hvt"}

# Instance parameters that the joined line carries; any other one is refused
KEPT = {"w", "l", "ad", "as", "pd", "ps", "nf"}


class FormatError(Exception):
    pass


def parse_params(words, line):
    params = {}
    for word in words:
        if "=" not in word:
            raise FormatError(f"unexpected word {word!r} in: {line}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    return params


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


def number(text, line):
    found = NUMBER.match(text)
    if not found:
        raise FormatError(f"value {text!r} is not a number in: {line}")
    scale = SUFFIX[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def join_lines(text):
    """SPICE lines with their + continuations joined, each with its first line number."""
    out = []
    for number_, raw in enumerate(text.splitlines(), start=1):
        if raw.startswith("+"):
            if not out:
                raise FormatError(f"line {number_}: continuation line before any element")
            out[-1][1] += " " + raw[1:].strip()
        else:
            out.append([number_, raw.rstrip()])
    return out


def check_device(model, params, line):
    if model not in JOINABLE:
        raise FormatError(f"model {model} has no known mismatch scaling with mult: {line}")
    dropped = sorted(set(params) - KEPT)
    if dropped:
        raise FormatError(f"parameter {', '.join(dropped)} would be dropped: {line}")
    for key in ("w", "l"):
        if key not in params:
            raise FormatError(f"no {key} in: {line}")
    if number(params.get("nf", "1"), line) != 1.0:
        raise FormatError(f"device already has nf: {line}")


def merge(text):
    out = []
    groups = {}
    order = []
    inside = False
    for number_, line in join_lines(text):
        where = f"line {number_}: {line}"
        low = line.lower()
        if low.startswith(".subckt"):
            if inside:
                raise FormatError(f"nested .subckt at {where}")
            inside = True
            out.append(line)
            continue
        if low.startswith(".ends"):
            for key in order:
                out.append(write_device(key, groups[key]))
            groups.clear()
            order.clear()
            inside = False
            out.append(line)
            continue
        words = line.split()
        if inside and words and words[0][0] in "xX" and len(words) > 5 and MOS.match(words[5]):
            name, drain, gate, source, bulk, model = words[:6]
            params = parse_params(words[6:], where)
            check_device(model, params, where)
            flipped = source < drain
            ends = (source, drain) if flipped else (drain, source)
            key = (model, ends, gate, bulk, params["l"], params["w"])
            if key not in groups:
                groups[key] = {"name": name, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "n": 0}
                order.append(key)
            group = groups[key]
            group["n"] += 1

            # Areas and perimeters follow the drain and source of the group
            near, far = ("as", "ad") if flipped else ("ad", "as")
            group["ad"] += number(params.get(near, "0"), where)
            group["as"] += number(params.get(far, "0"), where)
            near, far = ("ps", "pd") if flipped else ("pd", "ps")
            group["pd"] += number(params.get(near, "0"), where)
            group["ps"] += number(params.get(far, "0"), where)
            continue
        out.append(line)
    if inside:
        raise FormatError("no .ends")
    return "\n".join(out) + "\n"


def write_device(key, group):
    model, (drain, source), gate, bulk, length, width = key
    n = group["n"]
    mean = {key: group[key] / n for key in ("ad", "as", "pd", "ps")}
    text = (f"{group['name']} {drain} {gate} {source} {bulk} {model} "
            f"ad={mean['ad']:.6g} pd={mean['pd']:.6g} as={mean['as']:.6g} ps={mean['ps']:.6g} "
            f"w={width} l={length}")
    return text + (f" m={n} mult={n}" if n > 1 else "")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 layout/fingers.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    source = Path(argv[1])
    if not source.is_file():
        print(f"no extracted netlist at {source}", file=sys.stderr)
        return 1
    text = source.read_text()
    try:
        merged = merge(text)
    except FormatError as error:
        print(f"{source}: {error}", file=sys.stderr)
        return 1
    before = sum(1 for _, line in join_lines(text) if MOS.search(line))
    after = sum(1 for line in merged.splitlines() if MOS.search(line))
    header = (f"* {Path(argv[2]).name}: generated by layout/fingers.py from {source.name}; "
              f"{before} transistor fingers joined into {after} devices with m and mult\n")
    Path(argv[2]).write_text(header + merged)
    print(f"{argv[2]}: {before} fingers into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
