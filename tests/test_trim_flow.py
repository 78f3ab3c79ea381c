import json

import pytest

import trim_flow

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
        text = trim_flow.section(report(paths, [("clk", "fast", 0.25)]), "report_checks -path_delay max")
        assert trim_flow.worst(trim_flow.path_slacks(text)) == ("clk", "slow", 212.6)


def test_hold_section_is_not_the_setup_section():
    text = report([("clk", "slow", 212.6)], [("asynchronous", "slow", 265.1), ("clk", "fast", -0.12)])
    assert trim_flow.worst(trim_flow.path_slacks(trim_flow.section(text, "report_checks -path_delay min"))) == \
        ("clk", "fast", -0.12)


@pytest.mark.parametrize("text", ["Path Group: clk\n      1.5   slack (MET)\n", "Corner: slow\n   1.5  slack (MET)\n",
                                  "Path Group: clk\nCorner: typical\n   1.5  slack (MET)\n",
                                  "Path Group: clk\nCorner: slow\n   1.5e  slack (MET)\n", "no paths\n"])
def test_garbled_paths_fail(text):
    with pytest.raises(trim_flow.FlowError):
        trim_flow.path_slacks(text)


def test_missing_section_fails():
    with pytest.raises(trim_flow.FlowError):
        trim_flow.section("finish report_tns\n---\ntns max 0.00\n", "report_checks -path_delay max")


def test_route_violations_add_antenna_nets():
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    assert trim_flow.route_violations(metrics) == 5
    with pytest.raises(trim_flow.FlowError):
        trim_flow.route_violations({"detailedroute__route__drc_errors": 0})


LOG = "read_liberty -corner slow /lib/ss.lib\nread_liberty -corner fast /lib/ff.lib\n"
SDC = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"


@pytest.mark.parametrize("log, sdc", [(LOG.splitlines()[0], SDC), (LOG, SDC.splitlines()[0]),
                                      (LOG, SDC.replace("1.0500", "1.1000"))])
def test_missing_corner_or_derate_fails(log, sdc):
    trim_flow.check_setup(LOG, SDC)
    with pytest.raises(trim_flow.FlowError):
        trim_flow.check_setup(log, sdc)


def flow_tree(tmp_path, hold_metric=0.25, route=None):
    base = trim_flow.STAGES
    for folder in ("reports", "logs", "results"):
        (tmp_path / folder / base).mkdir(parents=True)
    (tmp_path / "logs" / base / "6_report.log").write_text(LOG)
    (tmp_path / "results" / base / "6_final.sdc").write_text(SDC)
    (tmp_path / "reports" / base / "6_finish.rpt").write_text(
        report([("clk", "slow", 212.63)], [("clk", "fast", 0.25)]))
    (tmp_path / "logs" / base / "6_report.json").write_text(
        json.dumps({"finish__timing__setup__ws": 212.626, "finish__timing__hold__ws": hold_metric}))
    if route is not False:
        (tmp_path / "logs" / base / "5_2_route.json").write_text(json.dumps(route or {
            "detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}))
    return tmp_path


def test_figures_from_a_whole_tree(tmp_path):
    violations, setup, hold = trim_flow.figures(flow_tree(tmp_path))
    assert violations == 0 and setup[2] == 212.63 and hold == ("clk", "fast", 0.25)


def test_report_and_metrics_that_disagree_fail(tmp_path):
    with pytest.raises(trim_flow.FlowError):
        trim_flow.figures(flow_tree(tmp_path, hold_metric=-0.25))


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(trim_flow.FlowError):
        trim_flow.figures(flow_tree(tmp_path, route=False))
