# ==============================================================================
# fingers.py   Join the parallel fingers of an extraction with m
# ==============================================================================
# Magic writes every finger of a transistor as its own device, and ngspice
# evaluates the model once per device, so the flat extraction of lna_rf runs
# about five times slower than the schematic. The fingers that share drain and
# source, gate, bulk, model, L and W are written here as one finger with m, and
# the mean of their drain and source areas and perimeters. The kit's models take
# the narrow-width threshold shift from w, so m keeps each finger's operating
# point where one wide device with nf would not. Capacitors, resistors and every
# parasitic capacitor are copied unchanged.
#
#     python3 layout/fingers.py build/extracted/lna_rf.spice build/extracted/lna_rf_nf.spice

import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_")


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
    """SPICE lines with their + continuations joined."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not out:
                raise FormatError("continuation line before any element")
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def merge(text):
    lines = join_lines(text)
    out = []
    groups = {}
    order = []
    inside = False
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            if inside:
                raise FormatError("nested .subckt")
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
            params = parse_params(words[6:], line)
            for key in ("w", "l"):
                if key not in params:
                    raise FormatError(f"no {key} in: {line}")
            if params.get("nf", "1") not in ("1", "1.0"):
                raise FormatError(f"device already has nf: {line}")
            if "m" in params or "mult" in params:
                raise FormatError(f"device has a multiplier: {line}")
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
            group["ad"] += number(params.get(near, "0"), line)
            group["as"] += number(params.get(far, "0"), line)
            near, far = ("ps", "pd") if flipped else ("pd", "ps")
            group["pd"] += number(params.get(near, "0"), line)
            group["ps"] += number(params.get(far, "0"), line)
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
    return text + (f" m={n}" if n > 1 else "")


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
    before = sum(1 for line in join_lines(text) if MOS.search(line))
    after = sum(1 for line in merged.splitlines() if MOS.search(line))
    header = (f"* {Path(argv[2]).name}: generated by layout/fingers.py from {source.name}; "
              f"{before} transistor fingers joined into {after} devices\n")
    Path(argv[2]).write_text(header + merged)
    print(f"{argv[2]}: {before} fingers into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
