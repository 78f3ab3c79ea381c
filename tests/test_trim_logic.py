import shutil
import subprocess
from pathlib import Path

import pytest

import trim_logic

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests/cases/first_order_modulator.sv"
FAULT = ROOT / "tests/faults/trim_bit_kept_on_crossing.patch"

LINE = ("result case=zero offset_mv=0.1300 step_mv=0.5714 ideal=1/0 fused=0/1 residual_mv=0.7014 "
        "limit_mv=0.4132 clocks=229383 count_error=1.25 noise_bound=4.18 verdict=FAIL reason=residual_over_limit")


def test_result_line_is_read():
    result = trim_logic.parse_result("noise\n" + LINE + "\n", "zero")
    assert result["fused"] == "0/1" and result["ideal"] == "1/0"
    assert result["residual"] == pytest.approx(0.7014) and result["limit"] == pytest.approx(0.4132)
    assert result["verdict"] == "FAIL" and result["reason"] == "residual_over_limit"
    assert result["count_error"] == pytest.approx(1.25) and result["noise_bound"] == pytest.approx(4.18)


@pytest.mark.parametrize("output", ["", LINE + "\n" + LINE, LINE.replace("residual_mv=0.7014", "residual_mv=nan0"),
                                    LINE.replace("verdict=FAIL", "verdict=MAYBE")])
def test_missing_doubled_or_garbled_result_fails(output):
    with pytest.raises(trim_logic.BenchError):
        trim_logic.parse_result(output, "zero")


def test_largest_count_error_in_either_order():
    small, large = {"case": "a", "count_error": 0.8}, {"case": "b", "count_error": 2.4}
    assert trim_logic.largest_count_error([small, large]) is large
    assert trim_logic.largest_count_error([large, small]) is large


def test_result_of_another_case_fails():
    with pytest.raises(trim_logic.BenchError):
        trim_logic.parse_result(LINE, "positive_small")


def test_reset_counts_and_names():
    output = ("trim_reset: unknown after reset: done\ntrim_reset: unknown later in the run: trim[2]\n"
              "trim_reset: unknown later in the run: done\nunknown_outputs = 2\n")
    count, names = trim_logic.parse_reset(output)
    assert count == 2 and ("later in the run", "trim[2]") in names


@pytest.mark.parametrize("output", ["", "unknown_outputs = 1\n", "unknown_outputs = 0\nunknown_outputs = 0\n",
                                    "unknown_outputs = x\n"])
def test_reset_without_a_consistent_count_fails(output):
    with pytest.raises(trim_logic.BenchError):
        trim_logic.parse_reset(output)


def test_case_set_spans_both_signs_zero_and_beyond_range():
    model, cases = trim_logic.load_cases(ROOT / trim_logic.CASES)
    span = 15 * model["trim_step_v"] * 1e3
    offsets = [case["ota1_offset_mv"] for case in cases]
    assert 0.0 in offsets
    assert min(offsets) < -span and max(offsets) > span
    assert any(-8.0 <= offset < -1.0 for offset in offsets) and any(1.0 < offset <= 8.0 for offset in offsets)


def test_plusargs_carry_volts(tmp_path):
    model, cases = trim_logic.load_cases(ROOT / trim_logic.CASES)
    args = trim_logic.plusargs(model, {"name": "x", "ota1_offset_mv": -5.3, "seed": 3})
    assert "+ota1_offset_v=-0.0053" in args and "+seed=3" in args and "+case=x" in args


@pytest.mark.parametrize("text", ["[model]\nvref_v = 0.5\n",
                                  "[model]\nvref_v = 0.5\n[[case]]\nname = 'a'\nota1_offset_mv = 1\nseed = 1\n"
                                  "[[case]]\nname = 'a'\nota1_offset_mv = 2\nseed = 2\n",
                                  "[model]\nvref_v = 'half'\n[[case]]\nname = 'a'\nota1_offset_mv = 1\nseed = 1\n",
                                  "[model\n"])
def test_bad_case_files_fail(tmp_path, text):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(trim_logic.BenchError):
        trim_logic.load_cases(path)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(trim_logic.BenchError):
        trim_logic.load_cases(tmp_path / "none.toml")


# BENCH AND ENGINE ON A FIRST-ORDER STAND-IN
def search(tmp_path, offset_mv, engine=ROOT / trim_logic.ENGINE):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on the PATH")
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(STAND_IN), str(engine), str(ROOT / trim_logic.TRIM_BENCH)],
                   check=True, capture_output=True)
    model, _ = trim_logic.load_cases(ROOT / trim_logic.CASES)
    case = {"name": "probe", "ota1_offset_mv": offset_mv, "seed": 1}
    done = subprocess.run(["vvp", "-n", str(image), *trim_logic.plusargs(model, case)], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return trim_logic.parse_result(done.stdout, "probe")


# The offsets follow the step of the case file, so each case stays the same fraction of a step when the block
# parameters are taken again.
def step_mv():
    model, _ = trim_logic.load_cases(ROOT / trim_logic.CASES)
    return model["trim_step_v"] * 1e3


def test_positive_offset_takes_trim4_and_rounds_up(tmp_path):
    offset = 5.67 * step_mv()
    result = search(tmp_path, offset)
    assert result["ideal"] == "1/6" and result["fused"] == "1/6" and result["verdict"] == "PASS"
    assert result["residual"] == pytest.approx(offset - 6 * step_mv(), abs=1e-3)


def test_negative_offset_rounds_down_after_the_neighbour(tmp_path):
    result = search(tmp_path, -9.22 * step_mv())
    assert result["fused"] == "0/9" and result["verdict"] == "PASS"


def test_beyond_range_saturates(tmp_path):
    result = search(tmp_path, 12.0)
    assert result["fused"] == "1/15" and result["verdict"] == "PASS"


def test_planted_fault_is_failed(tmp_path):
    engine = tmp_path / "rtl" / "trim_engine.sv"
    engine.parent.mkdir()
    shutil.copy(ROOT / trim_logic.ENGINE, engine)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    result = search(tmp_path, 3.7, engine)
    assert result["verdict"] == "FAIL" and result["reason"] == "residual_over_limit"
