import json

import pytest

import flow_figures
from flow_figures import FlowError

LOG = """read_liberty -corner slow /kit/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast /kit/sg13g2_stdcell_fast_1p32V_m40C.lib
"""


def path_block(kind, corner, slack):
    return f"""Startpoint: q[37] (input port clocked by clk_logic)
Endpoint: down$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk_logic)
Path Group: clk_logic
Path Type: {kind}
Corner: {corner}

                          0.00    0.00   clock clk_logic (rise edge)
-----------------------------------------------------------------------------
                                  {slack:.2f}   slack ({"MET" if slack >= 0 else "VIOLATED"})
"""


def flow_run(tmp_path, setup=0.3696, hold=0.0751, drc=0, setup_corner="slow", hold_corner="fast", log=LOG):
    logs = tmp_path / "logs" / "ihp-sg13g2" / "jamb_tap_logic" / "base"
    reports = tmp_path / "reports" / "ihp-sg13g2" / "jamb_tap_logic" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "6_report.log").write_text(log)
    (logs / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}))
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 251,
                                                      "detailedroute__route__drc_errors": drc}))
    report = "finish report_checks -path_delay min\n" + path_block("min", hold_corner, hold)
    report += "finish report_checks -path_delay max\n" + path_block("max", setup_corner, setup)
    report += "finish report_checks -unconstrained\n" + path_block("max", "fast", 9.99)
    (reports / "6_finish.rpt").write_text(report)
    return logs, reports


def test_figures_of_a_clean_run(tmp_path):
    result = flow_figures.figures(*flow_run(tmp_path))
    assert result["setup_slack_ns"] == pytest.approx(0.3696, abs=1e-6)
    assert result["hold_slack_ns"] == pytest.approx(0.0751, abs=1e-6)
    assert result["route_violations"] == 0
    assert (result["setup_corner"], result["hold_corner"]) == ("slow", "fast")


def test_negative_slack_and_violations_keep_their_sign(tmp_path):
    result = flow_figures.figures(*flow_run(tmp_path, setup=-0.21, hold=-0.034, drc=7))
    assert result["setup_slack_ns"] == pytest.approx(-0.21)
    assert result["hold_slack_ns"] == pytest.approx(-0.034)
    assert result["route_violations"] == 7


@pytest.mark.parametrize("setup_corner, hold_corner", [("slow", "fast"), ("fast", "slow")])
def test_worst_path_may_sit_at_either_corner(tmp_path, setup_corner, hold_corner):
    result = flow_figures.figures(*flow_run(tmp_path, setup_corner=setup_corner, hold_corner=hold_corner))
    assert (result["setup_corner"], result["hold_corner"]) == (setup_corner, hold_corner)


def test_printed_figures(tmp_path, capsys):
    flow_run(tmp_path, setup=0.3696, hold=0.0751, drc=3)
    flow_figures.main(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 0.370" in lines
    assert "hold_slack_ns = 0.075" in lines
    assert "route_violations = 3" in lines


def test_one_corner_only_fails(tmp_path):
    with pytest.raises(FlowError):
        flow_figures.figures(*flow_run(tmp_path, log=LOG.splitlines()[0] + "\n"))


def test_metric_that_disagrees_with_the_report_fails(tmp_path):
    logs, reports = flow_run(tmp_path)
    (logs / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": 0.74, "finish__timing__hold__ws": 0.0751}))
    with pytest.raises(FlowError):
        flow_figures.figures(logs, reports)


@pytest.mark.parametrize("name, text", [
    ("6_report.json", "{\"finish__timing__setup__ws\": 0.37"),
    ("6_report.json", json.dumps({"finish__timing__setup__ws": 0.37})),
    ("6_report.json", json.dumps({"finish__timing__setup__ws": "0.37", "finish__timing__hold__ws": 0.07})),
    ("5_2_route.json", json.dumps({"detailedroute__route__drc_errors__iter:4": 0})),
    ("5_2_route.json", json.dumps({"detailedroute__route__drc_errors": 1.5})),
])
def test_garbled_metrics_fail(tmp_path, name, text):
    logs, reports = flow_run(tmp_path)
    (logs / name).write_text(text)
    with pytest.raises(FlowError):
        flow_figures.figures(logs, reports)


def test_missing_report_fails(tmp_path):
    logs, reports = flow_run(tmp_path)
    (reports / "6_finish.rpt").unlink()
    with pytest.raises(FlowError):
        flow_figures.figures(logs, reports)


def test_report_without_hold_path_fails(tmp_path):
    logs, reports = flow_run(tmp_path)
    text = (reports / "6_finish.rpt").read_text()
    (reports / "6_finish.rpt").write_text(text.replace("Path Type: min", "Path Type: mix"))
    with pytest.raises(FlowError):
        flow_figures.figures(logs, reports)
