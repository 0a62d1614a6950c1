# ==============================================================================
# test_fingers.py   Fingers of an extraction joined with m
# ==============================================================================

import importlib.util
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
    assert values["w"] == "4"
    # Y side of X0 is its drain, of X1 its source
    ends = dict(zip(first[1:4:2], ("ad", "as")))
    assert float(values[ends["Y"]]) == pytest.approx((0.6 + 1.4) / 2)
    assert float(values[ends["VSS"]]) == pytest.approx((1.2 + 0.2) / 2)


def test_lone_device_and_other_elements_unchanged():
    merged = fingers.merge(NETLIST)
    lone = [words for words in devices(merged) if words[2] == "B"][0]
    assert "m" not in params(lone)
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


# ---- Refusals ---------------------------------------------------------------------

@pytest.mark.parametrize("change", [("ps=8.4", "ps=8.4x"), ("w=4 l=0.15\nX1", "l=0.15\nX1"),
                                    (".ends cell", "")])
def test_garbled_netlist_fails(change):
    with pytest.raises(fingers.FormatError):
        fingers.merge(NETLIST.replace(*change))


def test_missing_file_fails(tmp_path):
    assert fingers.main(["fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out")]) == 1
