import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

DESIGNS = ("trim_engine", "sinc3")
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}
FLOW_MINUTES = 25

PATH_LINE = re.compile(r"^(Path Group|Corner): (\S+)$|^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)$")


class FlowError(Exception):
    pass


def section(report, title):
    """Text of one '<stage> <title>' section of an ORFS metrics report."""
    match = re.search(rf"(?m)^\w+ {re.escape(title)}\n-+\n(.*?)(?=^=====|\Z)", report, re.S)
    if not match:
        raise FlowError(f"the report has no '{title}' section")
    return match.group(1)


def path_slacks(text):
    """(group, corner, slack) for each path of a report_checks section."""
    paths, group, corner = [], None, None
    for line in text.splitlines():
        match = PATH_LINE.match(line)
        if not match:
            if re.search(r"\bslack\b", line) and "slack (" in line:
                raise FlowError(f"unparsed slack line: {line.strip()}")
            continue
        if match.group(1) == "Path Group":
            group, corner = match.group(2), None
        elif match.group(1) == "Corner":
            corner = match.group(2)
        else:
            if group is None or corner is None:
                raise FlowError(f"a slack of {match.group(3)} ns has no path group or corner before it")
            paths.append((group, corner, float(match.group(3))))
            group, corner = None, None
    if not paths:
        raise FlowError("a report_checks section holds no path")
    unknown = {corner for _, corner, _ in paths} - set(CORNERS)
    if unknown:
        raise FlowError(f"paths at corners other than {' and '.join(CORNERS)}: {', '.join(sorted(unknown))}")
    return paths


def worst(paths):
    return min(paths, key=lambda path: path[2])


def route_violations(metrics):
    try:
        return int(metrics["detailedroute__route__drc_errors"]) + int(metrics["detailedroute__antenna__violating__nets"])
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"the detailed-route metrics lack a violation count ({error})") from None


def check_setup(log, sdc):
    """The final report must have read both corners' Liberty and kept the derate."""
    for corner in CORNERS:
        if not re.search(rf"(?m)^read_liberty -corner {corner} \S+", log):
            raise FlowError(f"the final report did not read the {corner} corner's Liberty")
    for side, factor in DERATE.items():
        if not re.search(rf"(?m)^set_timing_derate -{side} {factor:.4f}$", sdc):
            raise FlowError(f"the final SDC lacks the {side} derate of {factor}")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def stages(design):
    return f"sky130hd/{design}/base"


def cell_area(metrics):
    area = metrics.get("finish__design__instance__area")
    if not isinstance(area, (int, float)) or isinstance(area, bool) or not area > 0:
        raise FlowError(f"the final metrics lack a cell area (finish__design__instance__area is {area!r})")
    return float(area)


def figures(work, design):
    reports, logs = work / "reports" / stages(design), work / "logs" / stages(design)
    check_setup(read(logs / "6_report.log"), read(work / "results" / stages(design) / "6_final.sdc"))
    try:
        route = json.loads(read(logs / "5_2_route.json"))
        final = json.loads(read(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise FlowError(f"a metrics file is not JSON: {error}") from None
    report = read(reports / "6_finish.rpt")
    setup = worst(path_slacks(section(report, "report_checks -path_delay max")))
    hold = worst(path_slacks(section(report, "report_checks -path_delay min")))
    for name, path in (("setup", setup), ("hold", hold)):
        metric = final.get(f"finish__timing__{name}__ws")
        if not isinstance(metric, (int, float)) or abs(metric - path[2]) > 0.01:
            raise FlowError(f"the {name} slack of the report ({path[2]} ns) and of the metrics ({metric}) differ")
    return route_violations(route), setup, hold, cell_area(final)


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in DESIGNS:
        print(f"usage: logic_flow.py {'|'.join(DESIGNS)}", file=sys.stderr)
        return 1
    design = arguments[0]
    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not Path(flow_home, "Makefile").is_file():
            raise FlowError("FLOW_HOME does not name the flow's folder")
        work = Path(f"build/{design}_flow").resolve()
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        config = Path(f"flow/{design}/config.mk").resolve()
        command = ["make", "-C", flow_home, f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", "NUM_CORES=1"]
        before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow had not finished after {FLOW_MINUTES} minutes") from None
        after, wall = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic() - start
        (work / "flow.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise FlowError(f"the flow failed (exit code {done.returncode}); see {work / 'flow.log'}")
        violations, setup, hold, area = figures(work, design)
    except FlowError as error:
        print(f"{design} flow: error: {error}", file=sys.stderr)
        return 1
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"* ORFS sky130hd, corners {' and '.join(CORNERS)}, 5 % derate: {wall:.0f} s wall, {cpu:.0f} s CPU")
    print(f"* worst setup path in group {setup[0]} at the {setup[1]} corner, worst hold path in group {hold[0]} "
          f"at the {hold[1]} corner")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup[2]:.3f}")
    print(f"hold_slack_ns = {hold[2]:.3f}")
    print(f"area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
