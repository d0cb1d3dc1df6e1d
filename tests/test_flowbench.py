"""Flow bench report parsing"""

import json

import pytest

from fvcpll import flowbench

CORNER_REPORT = """corner check slack_ns endpoint
slow setup 5.6222 rst_sync/RESET_B
slow hold 0.3703 n_req/D
fast setup 5.8473 rst_sync/RESET_B
fast hold 0.1183 bad_write/D
"""

DRC_REPORT = """violation type: Short
\tsrcs: net:_0806_ net:_1084_
\tbbox = (147.74, 171.63) - (147.94, 171.80) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:_1084_ net:clknet_0_clk
\tbbox = (148.41, 171.56) - (148.70, 171.85) on Layer Metal2
"""


def write_run(work, final=None, route=None, corners=CORNER_REPORT, drc=""):
    logs = work / "logs" / flowbench.STAGE
    reports = work / "reports" / flowbench.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if final is None:
        final = {"finish__timing__setup__ws": 5.6222, "finish__timing__hold__ws": 0.1183,
                 "finish__design__instance__count__stdcell": 2637, "finish__design__die__area": 91252.3}
    if route is None:
        route = {"detailedroute__route__drc_errors": 0}
    if final is not False:
        (logs / "6_report.json").write_text(json.dumps(final))
    if route is not False:
        (logs / "5_2_route.json").write_text(json.dumps(route))
    if corners is not False:
        (reports / "6_corners.rpt").write_text(corners)
    if drc is not False:
        (reports / "5_route_drc.rpt").write_text(drc)
    return work


def test_good_run_gives_the_three_figures(tmp_path, capsys):
    write_run(tmp_path)
    figures = flowbench.read_run(tmp_path)
    assert figures["setup"] == pytest.approx(5.6222)
    assert figures["hold"] == pytest.approx(0.1183)
    assert figures["violations"] == 0
    assert figures["corners"]["slow", "hold"] == pytest.approx(0.3703)
    assert figures["cells"] == 2637

    assert flowbench.main(["--read", "--work", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 5.6222" in printed
    assert "hold_slack_ns = 0.1183" in printed
    assert "route_violations = 0" in printed


def test_violations_are_counted_in_both_reports(tmp_path):
    write_run(tmp_path, route={"detailedroute__route__drc_errors": 2}, drc=DRC_REPORT)
    assert flowbench.read_run(tmp_path)["violations"] == 2


@pytest.mark.parametrize("missing", ["final", "route", "corners", "drc"])
def test_missing_report_fails_and_names_it(tmp_path, capsys, missing):
    write_run(tmp_path, **{missing: False})
    assert flowbench.main(["--read", "--work", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    names = {"final": "6_report.json", "route": "5_2_route.json", "corners": "6_corners.rpt",
             "drc": "5_route_drc.rpt"}
    assert names[missing] in captured.err
    assert "missing" in captured.err
    assert "_ns =" not in captured.out


def test_missing_metric_is_named(tmp_path):
    write_run(tmp_path, route={"detailedroute__route__wirelength": 75176})
    with pytest.raises(flowbench.FlowError, match="5_2_route.json: no detailedroute__route__drc_errors"):
        flowbench.read_run(tmp_path)


@pytest.mark.parametrize("value", ["N/A", None, "nan", True])
def test_unparsable_slack_fails(tmp_path, value):
    final = {"finish__timing__setup__ws": value, "finish__timing__hold__ws": 0.1183,
             "finish__design__instance__count__stdcell": 2637, "finish__design__die__area": 91252.3}
    write_run(tmp_path, final=final)
    with pytest.raises(flowbench.FlowError, match="finish__timing__setup__ws is not"):
        flowbench.read_run(tmp_path)


@pytest.mark.parametrize("corners, message", [
    (CORNER_REPORT.replace("fast hold 0.1183 bad_write/D", "fast hold none"), "hold slack at fast is not a number"),
    ("corner check slack_ns endpoint\nslow setup 5.6 x\nslow hold 0.3 y\n", "no setup slack at fast"),
], ids=["corner without a path", "corner left out"])
def test_incomplete_corner_report_fails(tmp_path, corners, message):
    write_run(tmp_path, corners=corners)
    with pytest.raises(flowbench.FlowError, match=message):
        flowbench.read_run(tmp_path)


def test_corners_that_disagree_with_the_metrics_fail(tmp_path):
    write_run(tmp_path, corners=CORNER_REPORT.replace("0.1183", "0.2500"))
    with pytest.raises(flowbench.FlowError, match="worst hold slack"):
        flowbench.read_run(tmp_path)


def test_drc_report_that_disagrees_with_the_count_fails(tmp_path):
    write_run(tmp_path, route={"detailedroute__route__drc_errors": 0}, drc=DRC_REPORT)
    with pytest.raises(flowbench.FlowError, match="lists 2 violations"):
        flowbench.read_run(tmp_path)


def test_report_that_is_not_json_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "logs" / flowbench.STAGE / "6_report.json").write_text("{ truncated")
    with pytest.raises(flowbench.FlowError, match="6_report.json: not JSON"):
        flowbench.read_run(tmp_path)
