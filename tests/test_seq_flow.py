# ==============================================================================
# test_seq_flow.py   Figures read from the sequencer flow's reports
# ==============================================================================

import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "seq_flow.py"
spec = importlib.util.spec_from_file_location("seq_flow", SCRIPT)
seq_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_flow)

DRC_ITEM = """  <item>
   <category>'m1.2'</category>
   <cell>lna_seq</cell>
   <values>
    <value>edge-pair: (0,0;1,0)/(0,1;1,1)</value>
   </values>
  </item>
"""

ROUTE_VIOLATION = """violation type: Short
\tsrcs: net:_001_ net:_002_
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
"""


def lay_out(work, setup=(9.5, 11.0), hold=(0.7, 0.12), routed=0, antenna=0, drc=0,
            derate=("0.9500", "1.0500")):
    """Reports of a finished run, slow corner first in each pair."""
    tail = Path("sky130hd") / "lna_seq" / "base"
    logs, reports, results = (work / name / tail for name in ("logs", "reports", "results"))
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)

    (results / "6_final.sdc").write_text(
        "create_clock -name clk -period 20.0000 [get_ports {CLK}]\n"
        f"set_timing_derate -early {derate[0]}\nset_timing_derate -late {derate[1]}\n")
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": min(setup), "finish__timing__hold__ws": min(hold),
        "finish__design__instance__count__stdcell": 134,
        "finish__design__instance__area__stdcell": 1278.73}))
    (reports / "6_corner_slack.rpt").write_text(
        f"slow setup {setup[0]:.4f} hold {hold[0]:.4f}\n"
        f"fast setup {setup[1]:.4f} hold {hold[1]:.4f}\n")
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": routed,
        "detailedroute__antenna__violating__nets": antenna}))
    (reports / "5_route_drc.rpt").write_text(ROUTE_VIOLATION * routed)
    (reports / "6_drc.lyrdb").write_text(
        '<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n'
        " <top-cell>lna_seq</top-cell>\n <items>\n" + DRC_ITEM * drc + " </items>\n"
        "</report-database>\n")
    (reports / "6_drc_count.rpt").write_text(f"{drc}\n")
    return logs, reports, results


def run(work, capsys):
    status = seq_flow.main(["--reports-only", "--work", str(work)])
    out, err = capsys.readouterr()
    values = dict(line.split(" = ") for line in out.splitlines())
    return status, values, err


# ---- Clean run -----------------------------------------------------------------

def test_clean_run_gives_worst_corner_and_zero_violations(tmp_path, capsys):
    lay_out(tmp_path)
    status, values, _ = run(tmp_path, capsys)
    assert status == 0
    assert values["setup_slack_ns"] == "9.5000"
    assert values["hold_slack_ns"] == "0.1200"
    assert values["hold_slack_slow_ns"] == "0.7000"
    assert values["violations"] == "0"
    assert values["cells"] == "134"


@pytest.mark.parametrize("setup, hold", [((9.5, 11.0), (0.7, 0.12)), ((11.0, 9.5), (0.12, 0.7))])
def test_worst_slack_taken_from_either_corner(tmp_path, capsys, setup, hold):
    lay_out(tmp_path, setup=setup, hold=hold)
    _, values, _ = run(tmp_path, capsys)
    assert (values["setup_slack_ns"], values["hold_slack_ns"]) == ("9.5000", "0.1200")


def test_negative_slack_is_printed_as_it_is(tmp_path, capsys):
    lay_out(tmp_path, hold=(0.3, -0.05))
    status, values, _ = run(tmp_path, capsys)
    assert status == 0
    assert values["hold_slack_ns"] == "-0.0500"


def test_violations_add_router_antenna_and_klayout(tmp_path, capsys):
    lay_out(tmp_path, routed=2, antenna=1, drc=3)
    _, values, _ = run(tmp_path, capsys)
    assert values["violations"] == "6"
    assert (values["route_violations"], values["antenna_nets"], values["drc_errors"]) == \
        ("2", "1", "3")


# ---- Missing and garbled reports -----------------------------------------------

@pytest.mark.parametrize("name", ["logs/6_report.json", "logs/5_2_route.json",
                                  "reports/5_route_drc.rpt", "reports/6_drc.lyrdb",
                                  "reports/6_drc_count.rpt", "reports/6_corner_slack.rpt",
                                  "results/6_final.sdc"])
def test_missing_report_fails_with_no_figure(tmp_path, capsys, name):
    folders = dict(zip(("logs", "reports", "results"), lay_out(tmp_path)))
    folder, file = name.split("/")
    (folders[folder] / file).unlink()
    status, values, err = run(tmp_path, capsys)
    assert status == 1 and not values
    assert "missing" in err


def original_with(path, key, token):
    metrics = json.loads(path.read_text())
    metrics[key] = 0.0
    return json.dumps(metrics).replace(f'"{key}": 0.0', f'"{key}": {token}')


def test_garbled_reports_fail(tmp_path, capsys):
    logs, reports, _ = lay_out(tmp_path)
    for path, text in [(reports / "6_drc_count.rpt", "none\n"),
                       (reports / "6_corner_slack.rpt", "slow setup 9.5 hold\n"),
                       (reports / "6_drc.lyrdb", "<report-database>\n"),
                       (logs / "6_report.json", '{"finish__timing__setup__ws": "nan"}'),
                       (logs / "6_report.json", original_with(logs / "6_report.json",
                                                              "finish__timing__hold__ws", "NaN"))]:
        original = path.read_text()
        path.write_text(text)
        status, values, _ = run(tmp_path, capsys)
        assert status == 1 and not values, path.name
        path.write_text(original)


def test_counts_that_disagree_fail(tmp_path, capsys):
    _, reports, _ = lay_out(tmp_path, routed=1, drc=1)
    (reports / "5_route_drc.rpt").write_text("")
    assert run(tmp_path, capsys)[0] == 1

    lay_out(tmp_path / "second", drc=2)
    (tmp_path / "second" / "reports" / "sky130hd" / "lna_seq" / "base" /
     "6_drc_count.rpt").write_text("1\n")
    assert run(tmp_path / "second", capsys)[0] == 1


def test_lost_derate_fails(tmp_path, capsys):
    lay_out(tmp_path, derate=("1.0000", "1.0500"))
    status, values, err = run(tmp_path, capsys)
    assert status == 1 and not values
    assert "early derate" in err


def test_corner_slack_away_from_the_flow_fails(tmp_path, capsys):
    _, reports, _ = lay_out(tmp_path)
    (reports / "6_corner_slack.rpt").write_text("slow setup 9.9000 hold 0.7000\n"
                                                "fast setup 11.0000 hold 0.1200\n")
    assert run(tmp_path, capsys)[0] == 1
