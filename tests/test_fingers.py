# ==============================================================================
# test_fingers.py   Fingers of an extraction joined with m and mult
# ==============================================================================

import importlib.util
import math
import os
import re
import shutil
import statistics
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "fingers.py"
spec = importlib.util.spec_from_file_location("fingers", SCRIPT)
fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fingers)

NETLIST = """* two fingers, one flipped, and a lone device
.subckt cell A B Y VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.2 as=1.2 ps=8.4 w=4 l=0.15
X1 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=1.4 ps=9.6 w=4 l=0.15
X2 Y B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X3 A B sky130_fd_pr__cap_mim_m3_1 l=6 w=6
C0 A Y 1.5f
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if "fet_" in line]


def params(words):
    return dict(word.split("=") for word in words[6:])


# ---- Joining ----------------------------------------------------------------------

def test_flipped_fingers_join_with_mean_areas():
    joined = devices(fingers.merge(NETLIST))
    assert len(joined) == 2
    first = [words for words in joined if words[2] == "A"][0]
    values = params(first)
    assert values["m"] == "2"
    assert values["mult"] == "2"
    assert values["w"] == "4"
    assert "nf" not in values
    # Y side of X0 is its drain, of X1 its source
    ends = dict(zip(first[1:4:2], ("ad", "as")))
    assert float(values[ends["Y"]]) == pytest.approx((0.6 + 1.4) / 2)
    assert float(values[ends["VSS"]]) == pytest.approx((1.2 + 0.2) / 2)


def test_lone_device_and_other_elements_unchanged():
    merged = fingers.merge(NETLIST)
    lone = [words for words in devices(merged) if words[2] == "B"][0]
    assert "m" not in params(lone)
    assert "mult" not in params(lone)
    assert "X3 A B sky130_fd_pr__cap_mim_m3_1 l=6 w=6" in merged
    assert "C0 A Y 1.5f" in merged


def test_different_widths_stay_apart():
    text = NETLIST.replace("ps=9.6 w=4", "ps=9.6 w=5")
    assert len(devices(fingers.merge(text))) == 3


def test_suffixed_values_read():
    text = NETLIST.replace("ps=8.4", "ps=1.5k")
    first = [words for words in devices(fingers.merge(text)) if words[2] == "A"][0]
    values = params(first)
    assert max(float(values["ps"]), float(values["pd"])) > 700


def test_explicit_single_finger_accepted():
    text = NETLIST.replace("w=2 l=0.15", "w=2 l=0.15 nf=1")
    assert len(devices(fingers.merge(text))) == 2


# ---- Refusals ---------------------------------------------------------------------

@pytest.mark.parametrize("change", [("ps=8.4", "ps=8.4x"), ("w=4 l=0.15\nX1", "l=0.15\nX1"),
                                    (".ends cell", "")])
def test_garbled_netlist_fails(change):
    with pytest.raises(fingers.FormatError):
        fingers.merge(NETLIST.replace(*change))


@pytest.mark.parametrize("extra", ["m=2", "mult=2", "nf=2", "nrd=0.1", "sa=0.3", "delvto=0.01"])
def test_parameter_that_would_be_dropped_fails(extra):
    text = NETLIST.replace("ps=9.6 w=4 l=0.15", f"ps=9.6 w=4 l=0.15 {extra}")
    with pytest.raises(fingers.FormatError) as refusal:
        fingers.merge(text)
    assert "line 4: X1 VSS A Y VSS" in str(refusal.value)


def test_model_without_known_mismatch_scaling_fails():
    text = NETLIST.replace("nfet_01v8 ad=0.5", "nfet_g5v0d10v5 ad=0.5")
    with pytest.raises(fingers.FormatError) as refusal:
        fingers.merge(text)
    assert "line 5: X2" in str(refusal.value)


def test_refusal_names_the_line(tmp_path, capsys):
    source = tmp_path / "flat.spice"
    source.write_text(NETLIST.replace("ps=3 w=2", "ps=3 sb=0.5 w=2"))
    assert fingers.main(["fingers.py", str(source), str(tmp_path / "out")]) == 1
    assert "line 5: X2 Y B VSS VSS" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_missing_file_fails(tmp_path):
    assert fingers.main(["fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out")]) == 1


# ---- Flat fingers against the joined line in ngspice --------------------------------
# Each group is one device of lna_rf in kind: eight nfet fingers of M1's size and
# six pfet fingers of the mirror's. Every instance of the kit's subcircuit draws
# its own mismatch, so one run at a fixed seed holds all the samples.

SAMPLES = 100
SEED    = 7
KIT     = ("continuous/parameters_fet_{corner}.spice", "continuous/parameters_res_nom.spice",
           "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
           "continuous/models_fet.spice", "corners/{corner}.spice")

# As signoff starts ngspice for sky130, which takes W as the sum over nf
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa")

# Kind: model, fingers, W, L, gate, drain and source voltages, bulk node
GROUPS = {
    "n": ("sky130_fd_pr__nfet_01v8", 8, 5, 0.15, 0.7, 0.9, 0.0, "0"),
    "p": ("sky130_fd_pr__pfet_01v8", 6, 5, 1, 0.6, 0.6, 1.8, "vdd"),
}


def flat_subckt(kind):
    model, count, width, length, *_ = GROUPS[kind]
    lines = [f".subckt flat_{kind} D G S B"]
    for finger in range(count):
        ends = "D G S" if finger % 2 == 0 else "S G D"
        area = 0.29 * width
        lines.append(f"X{finger} {ends} B {model} ad={area:.4g} pd={2 * width + 0.58:.4g} "
                     f"as={area:.4g} ps={2 * width + 0.58:.4g} w={width} l={length}")
    lines.append(f".ends flat_{kind}")
    return "\n".join(lines) + "\n"


def subcircuits():
    text = []
    for kind in GROUPS:
        flat = flat_subckt(kind)
        joined = fingers.merge(flat)
        assert len(devices(joined)) == 1
        text += [flat, joined.replace(f"flat_{kind}", f"joined_{kind}"),
                 re.sub(r" mult=\d+", "", joined).replace(f"flat_{kind}", f"monly_{kind}")]
    return "".join(text)


def kit_includes(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, the kit's models cannot be read")
    base = Path(root) / "sky130A" / "libs.tech" / "combined"
    paths = [base / name.format(corner=corner) for name in KIT]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"kit files missing: {', '.join(missing)}")
    return "".join(f".include {path}\n" for path in paths)


def run_deck(tmp_path, mismatch, samples, corner="tt"):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, the joined fingers cannot be simulated")

    lines = ["* flat fingers against joined lines",
             f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1",
             kit_includes(corner) + f".option seed={SEED}", ".temp 27", subcircuits(),
             "Vdd vdd 0 1.8"]
    probes = []
    for kind, (_, _, _, _, gate, drain, source, bulk) in GROUPS.items():
        lines += [f"Vg{kind} g{kind} 0 {gate}", f"Vs{kind} s{kind} 0 {source}"]
        for sample in range(samples):
            for variant in ("flat", "joined", "monly"):
                node = f"{variant}_{kind}_{sample}"
                lines += [f"V{node} d{node} 0 {drain}",
                          f"X{node} d{node} g{kind} s{kind} {bulk} {variant}_{kind}"]
                probes.append(node)
    lines += [".control", "op"] + [f"echo {node} $&v{node}#branch" for node in probes]
    lines += [".endc", ".end", ""]

    deck = tmp_path / "fingers.sp"
    deck.write_text("\n".join(lines))
    (tmp_path / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    environment = dict(os.environ, HOME=str(tmp_path), SPICE_USERINIT_DIR=str(tmp_path))
    completed = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True,
                               text=True, env=environment)
    assert completed.returncode == 0, completed.stdout[-2000:] + completed.stderr[-2000:]

    currents = {}
    for line in completed.stdout.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in probes:
            currents[words[0]] = abs(float(words[1]))
    assert sorted(currents) == sorted(probes), "ngspice printed too few currents"
    return {(variant, kind): [currents[f"{variant}_{kind}_{sample}"] for sample in range(samples)]
            for kind in GROUPS for variant in ("flat", "joined", "monly")}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_joined_line_keeps_operating_point(tmp_path, corner):
    currents = run_deck(tmp_path, mismatch=False, samples=1, corner=corner)
    for kind in GROUPS:
        flat = currents["flat", kind][0]
        joined = currents["joined", kind][0]
        print(f"\n{kind}fet drain current at {corner}: flat {flat * 1e6:.4f} uA, "
              f"joined {joined * 1e6:.4f} uA")
        assert flat > 1e-6
        assert joined == pytest.approx(flat, rel=1e-3)


def test_joined_line_keeps_mismatch(tmp_path):
    currents = run_deck(tmp_path, mismatch=True, samples=SAMPLES)

    # The log of a sample sigma has a standard error of 1/sqrt(2(N-1)), so the
    # ratio of two independent sigmas is allowed three times its own error
    bound = math.exp(3.0 * math.sqrt(1.0 / (SAMPLES - 1)))

    for kind in GROUPS:
        sigma = {}
        for variant in ("flat", "joined", "monly"):
            values = currents[variant, kind]
            sigma[variant] = statistics.stdev(values) / statistics.mean(values)
        print(f"\n{kind}fet sigma(ID)/ID over {SAMPLES} samples: flat {sigma['flat']:.4f}, "
              f"joined {sigma['joined']:.4f}, m alone {sigma['monly']:.4f}")
        assert sigma["flat"] > 0.005
        assert 1.0 / bound < sigma["joined"] / sigma["flat"] < bound
        # The test must tell one finger's mismatch from that of the group
        assert sigma["monly"] / sigma["flat"] > bound
