import math
import re
import types

import pytest

import model
import model_sndr
from conftest import MODEL_TYPICAL, ideal_model_parameters, typical_model_parameters

BOLTZMANN = 1.380649e-23
OSR = 128
SIGNAL = 0.5 ** 2 * 10 ** (-6 / 10) / 2          # -6 dBFS tone power, V^2


def typical_measured():
    return {name: (value, f"{MODEL_TYPICAL.name}, typical budget") for name, value in typical_model_parameters().items()}


def fake_block_params(monkeypatch, measure):
    module = types.ModuleType("block_params")

    class BlockError(Exception):
        pass

    module.BlockError = BlockError
    module.measure = lambda folder: measure(folder, BlockError)
    monkeypatch.setattr(model_sndr, "block_params", module)


def budget_db(parameters, quantization):
    """SNDR from the noise budget of the parameters: kT/C, OTA1 white folded, OTA1 flicker and quantization."""
    p = parameters
    gain = ((p["cs1_f"] + p["cg_f"]) / p["cs1_f"]) ** 2
    beta1 = p["ci1_f"] / (p["ci1_f"] + p["cp1_f"] + p["cs1_f"] + p["cg_f"])
    ktc = 4 * BOLTZMANN * (p["temp_c"] + 273.15) * (p["cs1_f"] + p["cg_f"]) / p["cs1_f"] ** 2 / OSR
    white = p["ota1_white_v2hz"] * math.pi / 2 * beta1 * p["ota1_unity_hz"] / OSR * gain
    flicker = p["ota1_flicker_v2"] * math.log(7812.5 / (4 * 2e6 / 2 ** 16)) * gain
    return 10 * math.log10(SIGNAL / (ktc + white + flicker + quantization))


def test_bench_prints_every_parameter_and_meets_the_budget(tmp_path, capsys):
    sndr = model_sndr.bench(typical_measured(), tmp_path, corner="tt", budget=False).sndr_db
    out = capsys.readouterr().out
    for name in model.PARAMETERS:
        assert re.search(rf"^\*   {name} +\S+ .*\(model_typical\.toml, typical budget\)$", out, re.M), name
    assert "seed 20261, 1024 settling clocks then 65536 analysed" in out
    assert "clocks a second" in out
    assert re.search(r"y1p \+\d+\.\d/-\d+\.\d mV", out)
    assert re.search(r"^\* harmonics of the tone in their 7 bins: HD2 -\d+\.\d dBc, HD3 -\d+\.\d dBc", out, re.M)
    assert "noise budget" not in out
    ideal = model_sndr.bench({name: (value, "ideal") for name, value in ideal_model_parameters().items()},
                             tmp_path / "ideal", budget=False).sndr_db
    quantization = SIGNAL / 10 ** (ideal / 10)
    assert sndr == pytest.approx(budget_db(typical_model_parameters(), quantization), abs=1.0)
    assert 80 < sndr < ideal - 3


def test_noise_budget_finds_the_one_large_term(tmp_path, capsys):
    # kT/C at a hundredfold temperature is far above the quantization noise, and every other term is zero
    parameters = dict(ideal_model_parameters(), temp_c=30000.0 - 273.15)
    p = parameters
    expected = 4 * BOLTZMANN * 30000.0 / (p["cs1_f"] * OSR) * (1 + p["cg_f"] / p["cs1_f"])
    figures = model_sndr.bench({name: (value, "hot") for name, value in parameters.items()}, tmp_path, corner="hot")
    out = capsys.readouterr().out
    budget = figures.budget
    assert list(budget) == ["quantization", "ktc", "ota1_white", "ota1_flicker", "ota2_white"]
    # One record of 65,536 points reads a noise power to about 10 % (one sigma), and this one reads 25 % high.
    assert budget["ktc"] == pytest.approx(expected, rel=0.3)
    assert expected > 20 * budget["quantization"]
    # the same draws reach the loop in every run, so a term at zero adds exactly nothing
    for term in ("ota1_white", "ota1_flicker", "ota2_white"):
        assert budget[term] == 0.0
    # the boosted run reads the term on its own, so the sum and the run with every term on agree to the noise of one
    # record
    total = float(re.search(r"^\*   all on +(\S+) V\^2", out, re.M)[1])
    assert sum(budget.values()) == pytest.approx(total, rel=0.3)
    for label in ("quantization, every noise term off", "kT/C", "OTA1 white", "OTA1 flicker", "OTA2 white",
                  "sum of the above", "all on"):
        assert re.search(rf"^\*   {re.escape(label)} +[+-]\d\.\d{{4}}e[+-]\d\d V\^2", out, re.M), label


@pytest.mark.parametrize("change", ["missing", "extra", "not a pair", "no source", "nan"])
def test_bad_block_parameters_fail(tmp_path, change):
    measured = typical_measured()
    if change == "missing":
        del measured["cp2_f"]
    elif change == "extra":
        measured["cp3_f"] = (1e-13, "x")
    elif change == "not a pair":
        measured["cp2_f"] = 0.3e-12
    elif change == "no source":
        measured["cp2_f"] = (0.3e-12, " ")
    else:
        measured["cp2_f"] = (float("nan"), "x")
    with pytest.raises(model_sndr.BenchError):
        model_sndr.bench(measured, tmp_path)
    assert not list(tmp_path.glob("*.bits"))


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    measured = typical_measured()
    fake_block_params(monkeypatch, lambda folder, error: measured)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_LEVEL_DBFS", "-20")
    assert model_sndr.main() == 0
    out = capsys.readouterr().out
    assert "at -20 dBFS, 0.0500 V peak differential" in out
    assert "block runs CPU" in out
    figure = float(re.search(r"^sndr_db = (\S+)$", out, re.M)[1])
    assert 64 < figure < 72      # 14 dB under the -6 dBFS figure
    for name in ("hd2_dbc", "hd3_dbc"):
        assert float(re.search(rf"^{name} = (\S+)$", out, re.M)[1]) < -60
    assert "noise budget at tt" in out
    # the sinc3's droop takes more of the shaped noise near the band edge than of the tone
    decimated = float(re.search(r"^sndr_decimated_db = (\S+)$", out, re.M)[1])
    assert figure - 1 < decimated < figure + 6
    assert "rtl/sinc3.sv at R = 128: 518 valid words of the whole run, the last 512 analysed" in out


def test_a_decimator_that_fails_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(model_sndr.decimate, "SOURCES", [tmp_path / "missing.sv"])
    with pytest.raises(model_sndr.BenchError, match="missing sources"):
        model_sndr.bench(typical_measured(), tmp_path, budget=False)


def test_main_fails_on_block_errors(tmp_path, monkeypatch, capsys):
    def broken(folder, error):
        raise error("ngspice failed on ota1_noise")

    fake_block_params(monkeypatch, broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert model_sndr.main() == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_main_fails_without_a_folder_or_with_a_garbled_level(tmp_path, monkeypatch):
    fake_block_params(monkeypatch, lambda folder, error: typical_measured())
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_sndr.main() == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_LEVEL_DBFS", "loud")
    assert model_sndr.main() == 1


def test_main_fails_when_the_model_fails(tmp_path, monkeypatch):
    measured = typical_measured()
    measured["tau1_s"] = (-1e-9, "x")       # passes the finite check, refused by the model itself
    fake_block_params(monkeypatch, lambda folder, error: measured)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert model_sndr.main() == 1
