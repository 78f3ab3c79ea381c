import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).parent / "cases" / "trim_dac_current.sp"
LINE = re.compile(r"(?m)^code (-?\d+) load (\S+) side (\S+)")


def run_case(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = CASE.read_text().replace("/opt/pdk/", f"{kit}/").replace("../../cells/", f"{CASE.parents[2]}/cells/")
    (tmp_path / "case.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = {int(code): (float(load), float(side)) for code, load, side in LINE.findall(done.stdout)}
    assert done.returncode == 0 and set(found) == {0, 15, -15}, done.stdout[-2000:] + done.stderr[-2000:]
    return found


def test_summed_load_current_does_not_follow_the_code(tmp_path):
    found = run_case(tmp_path)
    base = found[0][0]
    assert base > 1e-6
    for code in (15, -15):
        assert abs(found[code][0] - base) / base < 0.01


def test_full_codes_steer_opposite_ways(tmp_path):
    found = run_case(tmp_path)
    up, down = found[15][1] - found[0][1], found[-15][1] - found[0][1]
    assert up * down < 0
    assert abs(abs(up) - abs(down)) < 0.05 * abs(up)
