import shutil
from pathlib import Path

import pytest

import trim_drift

CASES = Path(__file__).parent / "cases" / "trim_drift"


def run(sample, untrimmed, temp=27.0, corner="tt"):
    return {"corner": corner, "sample": sample, "temp": temp, "code": (0, 0), "untrimmed": untrimmed,
            "residual": 0.0, "step": 0.6, "fused": None}


def test_read_run_takes_signed_figures():
    figures = trim_drift.read_run(CASES / "tt" / "spec" / "ota1_offset" / "tt_sample_1")
    assert figures["sample"] == 1 and figures["temp"] == 27.0 and figures["corner"] == "tt"
    assert figures["code"] == (0, 1)
    assert figures["untrimmed"] == pytest.approx(-0.9)
    assert figures["residual"] == pytest.approx(-0.3)
    assert figures["step"] == pytest.approx(0.6)
    assert figures["fused"] is None


def test_pick_takes_the_largest_magnitude_in_either_order():
    assert trim_drift.pick([run(1, -2.0), run(2, 1.5)], 2)["sample"] == 1
    assert trim_drift.pick([run(1, 1.5), run(2, -2.0)], 2)["sample"] == 2
    assert trim_drift.pick([run(2, 1.5), run(1, -2.0)], 2)["sample"] == 1


def test_pick_refuses_missing_samples_and_other_temperatures():
    with pytest.raises(trim_drift.RecordError, match="not 3"):
        trim_drift.pick([run(1, 1.0), run(2, 2.0)], 3)
    with pytest.raises(trim_drift.RecordError, match="not 1 to 2"):
        trim_drift.pick([run(1, 1.0), run(3, 2.0)], 2)
    with pytest.raises(trim_drift.RecordError, match="27 C"):
        trim_drift.pick([run(1, 1.0), run(2, 2.0, temp=70.0)], 2)


def test_report_holds_the_fused_code_not_the_code_chosen_there():
    worst = trim_drift.pick(trim_drift.read_runs(CASES / "tt"), 3)
    assert worst["sample"] == 2 and trim_drift.signed_code(*worst["code"]) == -4
    lines = trim_drift.report(worst, trim_drift.read_runs(CASES / "ends"))
    assert "fused_residual_0c_mv = 0.2500" in lines
    assert "fused_residual_70c_mv = 0.4000" in lines
    assert any(line.startswith("*     70 | +3.2000 | 0.7000 | +0.4000 | -5 | -0.3000") for line in lines)


def test_main_prints_the_pick_for_make(capsys):
    assert trim_drift.main(["pick", str(CASES / "tt"), "--samples", "3"]) == 0
    assert capsys.readouterr().out.split() == ["sample", "2", "fused_code", "-4", "samples", "2", "untrimmed_mv", "+2.5000"]


def test_failed_run_fails(capsys):
    assert trim_drift.main(["pick", str(CASES / "failed"), "--samples", "1"]) == 1
    assert "no sample line" in capsys.readouterr().err
    assert trim_drift.main(["pick", str(CASES / "nothing_here")]) == 1


def test_report_needs_both_ends_with_the_fused_code(tmp_path):
    ends = tmp_path / "ends"
    shutil.copytree(CASES / "ends", ends)
    worst = trim_drift.pick(trim_drift.read_runs(CASES / "tt"), 3)
    shutil.rmtree(ends / "spec" / "ota1_offset" / "tt_temp_70_fused_code_-4.0_sample_2")
    with pytest.raises(trim_drift.RecordError, match="not once each at 0 and 70 C"):
        trim_drift.report(worst, trim_drift.read_runs(ends))
    log = ends / "spec" / "ota1_offset" / "tt_temp_0_fused_code_-4.0_sample_2" / "command.log"
    log.write_text(log.read_text().replace("* fused: trim4 1 magnitude 4", "* fused: trim4 0 magnitude 4"))
    shutil.copytree(CASES / "ends" / "spec" / "ota1_offset" / "tt_temp_70_fused_code_-4.0_sample_2",
                    ends / "spec" / "ota1_offset" / "tt_temp_70_fused_code_-4.0_sample_2")
    with pytest.raises(trim_drift.RecordError, match="held"):
        trim_drift.report(worst, trim_drift.read_runs(ends))


def test_garbled_header_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "tt" / "spec" / "ota1_offset" / "tt_sample_1", folder)
    (folder / "header.spice").write_text("* no temperature\n")
    with pytest.raises(trim_drift.RecordError, match=".temp"):
        trim_drift.read_run(folder)
    (folder / "header.spice").unlink()
    with pytest.raises(trim_drift.RecordError, match="header.spice"):
        trim_drift.read_run(folder)
