import shutil
from pathlib import Path

import numpy as np
import pytest

import model
import model_sweep

CASES = Path(__file__).parent / "cases" / "model_sweep"


def test_parameters_come_from_the_table_with_their_sources():
    corner, values, sources = model_sweep.parameters_from_log(CASES / "run" / "command.log")
    assert corner == "tt"
    assert set(values) == set(model.PARAMETERS)
    assert values["cs1_f"] == pytest.approx(2e-12)
    assert values["trim_step_v"] == pytest.approx(0.571e-3)
    assert sources["a0_1"].startswith("ota1 inputs to outputs")


def test_a_missing_or_garbled_parameter_fails(tmp_path):
    text = (CASES / "run" / "command.log").read_text()
    log = tmp_path / "command.log"
    log.write_text("\n".join(line for line in text.splitlines() if "tau2_s" not in line))
    with pytest.raises(model_sweep.SweepError, match="tau2_s"):
        model_sweep.parameters_from_log(log)
    log.write_text(text.replace("1.6e-08 s", "fast s", 1))
    with pytest.raises(model_sweep.SweepError, match="tau1_s"):
        model_sweep.parameters_from_log(log)
    log.write_text(text.replace("* model parameters at tt", "* parameters at tt"))
    with pytest.raises(model_sweep.SweepError, match="no model parameter table"):
        model_sweep.parameters_from_log(log)
    with pytest.raises(model_sweep.SweepError):
        model_sweep.parameters_from_log(tmp_path / "missing.log")


def test_exact_parameters_come_from_the_tone_run(tmp_path):
    corner, values, _ = model_sweep.exact_parameters(CASES / "run")
    assert corner == "tt"
    assert values["cs1_f"] == 2.0000001e-12
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    tone = run / "tone.log"
    tone.write_text(tone.read_text().replace("+a0_1=1000.0", "+a0_1=2000.0"))
    with pytest.raises(model_sweep.SweepError, match="disagree on a0_1"):
        model_sweep.exact_parameters(run)
    tone.write_text(tone.read_text().replace("+a0_1=2000.0 ", ""))
    with pytest.raises(model_sweep.SweepError, match="a0_1"):
        model_sweep.exact_parameters(run)
    tone.unlink()
    with pytest.raises(model_sweep.SweepError, match="tone.log"):
        model_sweep.exact_parameters(run)


def test_power_spectrum_of_a_coherent_sine():
    points = 4096
    phase = 2 * np.pi * 33 * np.arange(points) / points
    power = model_sweep.power_spectrum(0.5 * np.sin(phase))
    assert power[30:37].sum() == pytest.approx(0.125, rel=1e-6)
    assert power[:20].sum() < 1e-12


def test_sndr_follows_the_level(tmp_path):
    if shutil.which("vvp") is None or shutil.which("iverilog") is None:
        pytest.fail("Icarus Verilog is not on the PATH")
    _, values, _ = model_sweep.parameters_from_log(CASES / "run" / "command.log")
    rows = model_sweep.sweep(values, tmp_path, levels=[-46.0, -6.0])
    assert [level for level, _, _, _ in rows] == [-46.0, -6.0]
    assert rows[1][1] - rows[0][1] == pytest.approx(40.0, abs=4.0)
    # the decimated words follow the level too, and the sinc3 leaves no less SNDR than the bitstream had
    assert rows[1][2] - rows[0][2] == pytest.approx(40.0, abs=4.0)
    assert rows[1][2] > rows[1][1] - 1.0
