import shutil
import subprocess
from pathlib import Path

import pytest

import sinc3_logic
import trim_logic

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests/faults/sinc3_integrator_one_bit_short.patch"

LINE = ("result case=r128_zero ratio=128 second_ratio=0 words=41 strobes=41 failures=0 mean_error_pct=-0.000380 "
        "bound_pct=0.454950 verdict=PASS")
TONE = ("result case=tone ratio=128 second_ratio=64 words=161 strobes=160 failures=2 mean_error_pct=none "
        "bound_pct=none verdict=FAIL")


def test_result_line_is_read():
    result = sinc3_logic.parse_result("noise\n" + LINE + "\n", "r128_zero")
    assert result["ratio"] == 128 and result["second_ratio"] == 0 and result["words"] == 41
    assert result["mean_error"] == pytest.approx(-0.00038) and result["bound"] == pytest.approx(0.45495)
    assert result["verdict"] == "PASS" and result["lines"] == []


def test_failure_lines_follow_the_result():
    output = "sinc3_bench: case tone edge 700 R 128: settled word not strobed\n" + TONE + "\n"
    result = sinc3_logic.parse_result(output, "tone")
    assert result["failures"] == 2 and result["mean_error"] is None and result["bound"] is None
    assert result["lines"] == ["sinc3_bench: case tone edge 700 R 128: settled word not strobed"]


@pytest.mark.parametrize("output", ["", LINE + "\n" + LINE, LINE.replace("verdict=PASS", "verdict=FAIL"),
                                    LINE.replace("failures=0", "failures=3"), LINE.replace("strobes=41", "strobes=40"),
                                    LINE.replace("bound_pct=0.454950", "bound_pct=none"),
                                    LINE.replace("mean_error_pct=-0.000380", "mean_error_pct=nan"),
                                    LINE.replace("verdict=PASS", "verdict=MAYBE")])
def test_missing_doubled_or_inconsistent_result_fails(output):
    with pytest.raises(trim_logic.BenchError):
        sinc3_logic.parse_result(output, "r128_zero")


def test_result_of_another_case_fails():
    with pytest.raises(trim_logic.BenchError):
        sinc3_logic.parse_result(LINE, "r64_plus_0p5")


def test_largest_mean_error_is_taken_against_its_bound():
    small = {"case": "a", "mean_error": 0.09, "bound": 0.5}
    large = {"case": "b", "mean_error": -0.05, "bound": 0.1}
    tone = {"case": "c", "mean_error": None, "bound": None}
    assert sinc3_logic.largest_mean_error([small, tone, large]) is large
    assert sinc3_logic.largest_mean_error([large, small]) is large
    with pytest.raises(trim_logic.BenchError):
        sinc3_logic.largest_mean_error([tone])


def test_reset_lines_of_the_decimator():
    output = ("sinc3_reset: unknown after reset: valid\nsinc3_reset: unknown later in the run: word[3]\n"
              "trim_reset: unknown later in the run: done\nunknown_outputs = 2\n")
    count, names = trim_logic.parse_reset(output, "sinc3_reset")
    assert count == 2 and ("later in the run", "word[3]") in names and len(names) == 2
    with pytest.raises(trim_logic.BenchError):
        trim_logic.parse_reset(output.replace("sinc3_reset: unknown after reset: valid\n", ""), "sinc3_reset")


def test_case_set_spans_ratios_levels_tone_and_changes():
    cases = sinc3_logic.load_cases(ROOT / sinc3_logic.CASES)
    assert {case["ratio"] for case in cases} == set(sinc3_logic.RATIOS)
    levels = [case["vin_fs"] for case in cases if "amplitude_fs" not in case]
    assert min(levels) == -0.9 and max(levels) == 0.9 and 0.0 in levels
    tones = [case for case in cases if "tone_hz" in case]
    assert any(case["ratio"] == 128 and case["tone_hz"] == 1000.0 and case["amplitude_fs"] == 0.5 for case in tones)
    changes = {(case["ratio"], case["second_ratio"]) for case in cases if "second_ratio" in case}
    assert {(128, 64), (256, 512)} <= changes
    clocks = sum((case["words"] + 3) * case["ratio"] + (case.get("second_words", 0) + 3) * case.get("second_ratio", 0)
                 for case in cases)
    assert clocks < 200000


def test_plusargs_carry_no_offset_and_the_case():
    model, _ = trim_logic.load_cases(ROOT / trim_logic.CASES)
    case = {"name": "x", "ratio": 256, "words": 4, "vin_fs": -0.4, "second_ratio": 512, "second_words": 2, "seed": 9}
    args = sinc3_logic.plusargs(model, case)
    assert "+ota1_offset_v=0.0" in args and "+seed=9" in args and "+case=x" in args
    assert {"+ratio=256", "+words=4", "+second_ratio=512", "+second_words=2", "+vin_fs=-0.4",
            "+amplitude_fs=0.0", "+tone_hz=0.0"} <= set(args)


CASE = "[[case]]\nname = 'a'\nratio = 64\nwords = 4\nvin_fs = 0.1\nseed = 1\n"


@pytest.mark.parametrize("text", ["", CASE + CASE, CASE.replace("64", "100"), CASE.replace("0.1", "'low'"),
                                  CASE.replace("words = 4", "words = 0"), CASE + "second_ratio = 128\n",
                                  CASE + "second_ratio = 64\nsecond_words = 2\n", CASE + "tone_hz = 1000.0\n",
                                  CASE.replace("0.1", "0.95"), CASE + "gain = 2\n", CASE.replace("seed = 1\n", ""),
                                  "[[case\n"])
def test_bad_case_files_fail(tmp_path, text):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(trim_logic.BenchError):
        sinc3_logic.load_cases(path)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(trim_logic.BenchError):
        sinc3_logic.load_cases(tmp_path / "none.toml")


# BENCH AND DECIMATOR ON THE MODEL
def decimate(tmp_path, case, decimator=ROOT / sinc3_logic.DECIMATOR):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on the PATH")
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / trim_logic.MODEL), str(decimator),
                    str(ROOT / sinc3_logic.BENCH)], check=True, capture_output=True)
    model, _ = trim_logic.load_cases(ROOT / trim_logic.CASES)
    done = subprocess.run(["vvp", "-n", str(image), *sinc3_logic.plusargs(model, case)], capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return sinc3_logic.parse_result(done.stdout, case["name"])


def test_change_of_ratio_passes(tmp_path):
    case = {"name": "probe", "ratio": 64, "words": 6, "vin_fs": 0.6, "second_ratio": 128, "second_words": 4,
            "seed": 3}
    result = decimate(tmp_path, case)
    assert result["verdict"] == "PASS" and result["words"] >= 10 and result["strobes"] == result["words"]


def faulty_copy(tmp_path):
    decimator = tmp_path / "rtl" / "sinc3.sv"
    decimator.parent.mkdir()
    shutil.copy(ROOT / sinc3_logic.DECIMATOR, decimator)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    return decimator


def test_planted_fault_fails_at_512_only(tmp_path):
    decimator = faulty_copy(tmp_path)
    case = {"name": "probe", "ratio": 512, "words": 8, "vin_fs": -0.9, "seed": 4}
    result = decimate(tmp_path, case, decimator)
    assert result["verdict"] == "FAIL" and any("expected" in line for line in result["lines"])
    case = dict(case, ratio=256, words=12)
    assert decimate(tmp_path, case, decimator)["verdict"] == "PASS"


def test_early_strobe_fails(tmp_path):
    decimator = tmp_path / "sinc3.sv"
    text = (ROOT / sinc3_logic.DECIMATOR).read_text()
    assert "combs_filled == SETTLED) begin" in text
    decimator.write_text(text.replace("combs_filled == SETTLED) begin", "combs_filled >= 2'd2) begin"))
    case = {"name": "probe", "ratio": 64, "words": 6, "vin_fs": 0.1, "seed": 5}
    result = decimate(tmp_path, case, decimator)
    assert result["verdict"] == "FAIL" and any("before the word settled" in line for line in result["lines"])


def test_a_run_that_cannot_start_is_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sinc3_logic, "CASES", tmp_path / "none.toml")
    assert sinc3_logic.main() == 1
    output = capsys.readouterr()
    assert "failures =" not in output.out and "sinc3_logic: error:" in output.err


def test_a_bench_that_crashes_is_an_error(tmp_path, monkeypatch, capsys):
    bench = tmp_path / "bench.sv"
    bench.write_text("module sinc3_bench;\n  initial $fatal(1, \"sinc3_bench: stopped\");\nendmodule\n")
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sinc3_logic, "BENCH", bench)
    assert sinc3_logic.main() == 1
    assert "failures =" not in capsys.readouterr().out
