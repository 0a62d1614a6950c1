# ==============================================================================
# test_datasheet_table.py   The datasheet's results table from signoff's values
# ==============================================================================

import importlib.util
import tomllib
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "datasheet_table.py"
spec = importlib.util.spec_from_file_location("datasheet_table", SCRIPT)
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

ROWS = tomllib.loads(table.LIMITS.read_text())["spec"]


def values_file(tmp_path, skip=(), change=None):
    """One value per locked row and corner, each at its limit unless changed."""
    lines = ["row,where,value,unit,netlist"]
    for row in ROWS:
        if row["name"] in skip:
            continue
        bound = row.get("min", row.get("max"))
        for corner in ("tt", "ss"):
            value = (change or {}).get((row["name"], corner), bound)
            lines.append(f"{row['name']},{corner},{value},{row.get('unit', '')},configured")
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def cells(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    return [line[7:] for line in lines[start + 1:start + 7]]


def test_worst_follows_the_limit_side(tmp_path, capsys):
    path = values_file(tmp_path, change={("s21", "ss"): 12.5, ("s21", "tt"): 14.25,
                                         ("nf", "tt"): 2.0, ("nf", "ss"): 3.0})
    assert table.main([str(path)]) == 0
    text = capsys.readouterr().out
    assert cells(text, "s21")[2:5] == ["12.50 dB", "ss", "14.25"]
    assert cells(text, "nf")[2:5] == ["3 dB", "ss", "2"]


def test_a_missing_row_fails(tmp_path, capsys):
    assert table.main([str(values_file(tmp_path, skip={"flow_hold"}))]) == 1
    assert "flow_hold" in capsys.readouterr().err


def test_an_unparsed_value_fails(tmp_path):
    path = values_file(tmp_path, change={("nf", "tt"): "nan?"})
    assert table.main([str(path)]) == 1


def test_a_missing_file_fails(tmp_path):
    assert table.main([str(tmp_path / "values.csv")]) == 1
