import json
from pathlib import Path

import pytest

import logic_flow

ROOT = Path(__file__).resolve().parents[1]

PATH = """Path Group: {group}
Path Type: {kind}
Corner: {corner}

  Delay    Time   Description
---------------------------------------------------------
                {slack}   slack ({state})

"""


def report(max_paths, min_paths):
    def block(title, paths, kind):
        text = "".join(PATH.format(group=group, corner=corner, slack=f"{slack:.2f}", kind=kind,
                                   state="MET" if slack >= 0 else "VIOLATED") for group, corner, slack in paths)
        return f"\n==========\nfinish {title}\n----------\n{text}"
    return (block("report_checks -path_delay min", min_paths, "min")
            + block("report_checks -path_delay max", max_paths, "max")
            + "\n==========\nfinish report_checks -unconstrained\n----------\n")


def test_worst_path_in_either_order():
    for paths in ([("clk", "slow", 212.6), ("clk", "fast", 230.1)], [("clk", "fast", 230.1), ("clk", "slow", 212.6)]):
        text = logic_flow.section(report(paths, [("clk", "fast", 0.25)]), "report_checks -path_delay max")
        assert logic_flow.worst(logic_flow.path_slacks(text)) == ("clk", "slow", 212.6)


def test_hold_section_is_not_the_setup_section():
    text = report([("clk", "slow", 212.6)], [("asynchronous", "slow", 265.1), ("clk", "fast", -0.12)])
    assert logic_flow.worst(logic_flow.path_slacks(logic_flow.section(text, "report_checks -path_delay min"))) == \
        ("clk", "fast", -0.12)


@pytest.mark.parametrize("text", ["Path Group: clk\n      1.5   slack (MET)\n", "Corner: slow\n   1.5  slack (MET)\n",
                                  "Path Group: clk\nCorner: typical\n   1.5  slack (MET)\n",
                                  "Path Group: clk\nCorner: slow\n   1.5e  slack (MET)\n", "no paths\n"])
def test_garbled_paths_fail(text):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.path_slacks(text)


def test_missing_section_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.section("finish report_tns\n---\ntns max 0.00\n", "report_checks -path_delay max")


def test_route_violations_add_antenna_nets():
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    assert logic_flow.route_violations(metrics) == 5
    with pytest.raises(logic_flow.FlowError):
        logic_flow.route_violations({"detailedroute__route__drc_errors": 0})


LOG = "read_liberty -corner slow /lib/ss.lib\nread_liberty -corner fast /lib/ff.lib\n"
SDC = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"


@pytest.mark.parametrize("log, sdc", [(LOG.splitlines()[0], SDC), (LOG, SDC.splitlines()[0]),
                                      (LOG, SDC.replace("1.0500", "1.1000"))])
def test_missing_corner_or_derate_fails(log, sdc):
    logic_flow.check_setup(LOG, SDC)
    with pytest.raises(logic_flow.FlowError):
        logic_flow.check_setup(log, sdc)


def flow_tree(tmp_path, hold_metric=0.25, route=None, area=1234.5):
    base = logic_flow.stages("trim_engine")
    for folder in ("reports", "logs", "results"):
        (tmp_path / folder / base).mkdir(parents=True)
    (tmp_path / "logs" / base / "6_report.log").write_text(LOG)
    (tmp_path / "results" / base / "6_final.sdc").write_text(SDC)
    (tmp_path / "reports" / base / "6_finish.rpt").write_text(
        report([("clk", "slow", 212.63)], [("clk", "fast", 0.25)]))
    (tmp_path / "logs" / base / "6_report.json").write_text(
        json.dumps({"finish__timing__setup__ws": 212.626, "finish__timing__hold__ws": hold_metric,
                    **({} if area is None else {"finish__design__instance__area": area})}))
    if route is not False:
        (tmp_path / "logs" / base / "5_2_route.json").write_text(json.dumps(route or {
            "detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}))
    return tmp_path


def test_figures_from_a_whole_tree(tmp_path):
    violations, setup, hold, area = logic_flow.figures(flow_tree(tmp_path), "trim_engine")
    assert violations == 0 and setup[2] == 212.63 and hold == ("clk", "fast", 0.25) and area == 1234.5


def test_report_and_metrics_that_disagree_fail(tmp_path):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.figures(flow_tree(tmp_path, hold_metric=-0.25), "trim_engine")


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.figures(flow_tree(tmp_path, route=False), "trim_engine")


@pytest.mark.parametrize("area", [None, 0.0, "1234.5", True])
def test_missing_or_bad_area_fails(tmp_path, area):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.figures(flow_tree(tmp_path, area=area), "trim_engine")


def test_tree_of_another_design_fails(tmp_path):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.figures(flow_tree(tmp_path), "sinc3")


@pytest.mark.parametrize("arguments", [[], ["uart"], ["sinc3", "trim_engine"]])
def test_unknown_design_is_refused(arguments):
    assert logic_flow.main(arguments) == 1


def test_every_design_has_its_flow_files():
    for design in logic_flow.DESIGNS:
        config = ROOT / "flow" / design / "config.mk"
        assert f"export DESIGN_NAME = {design}" in config.read_text()
        assert (ROOT / "flow" / design / "constraint.sdc").is_file()
