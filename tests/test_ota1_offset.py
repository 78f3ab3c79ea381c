import shutil
import subprocess

import numpy as np
import pytest

import netlist
import rawfile
import ota1_offset


TOY = """* trim search on a known offset law
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
bmagnitude magnitude 0 v = (8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / 1.2
bservo servo_d 0 v = -1e-3*({offset} - (v(trim4) > 0.6 ? {down} : -{up}) * v(magnitude))
vy1p y1p 0 {common}
vy1n y1n 0 {common}
rload magnitude 0 1meg
.control
{search}
.endc
.end
"""


def run(tmp_path, offset, up=0.5, down=0.5, common=0.6, fused=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    deck = tmp_path / "toy.sp"
    deck.write_text(TOY.format(offset=offset, up=up, down=down, common=common, search=ota1_offset.search(1.2, fused)))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return ota1_offset.figures(done.stdout)


def test_positive_offset_takes_trim4_and_rounds(tmp_path):
    _, code, residual, untrimmed, _ = run(tmp_path, 3.1)
    assert code == (1, 6)
    assert residual == pytest.approx(0.1, abs=1e-6)
    assert untrimmed == pytest.approx(3.1, abs=1e-6)


def test_negative_offset_keeps_trim4_clear_and_picks_nearer(tmp_path):
    _, code, residual, _, _ = run(tmp_path, -2.2)
    assert code == (0, 4)
    assert residual == pytest.approx(0.2, abs=1e-6)
    _, code, residual, _, _ = run(tmp_path, -2.4)
    assert code == (0, 5)
    assert residual == pytest.approx(0.1, abs=1e-6)


def test_full_code_at_the_end_of_the_range(tmp_path):
    _, code, residual, _, _ = run(tmp_path, 7.6)
    assert code == (1, 15)
    assert residual == pytest.approx(0.1, abs=1e-6)


def test_range_is_the_smaller_side_in_either_order(tmp_path):
    assert run(tmp_path, 1.0, up=0.55, down=0.5)[4] == pytest.approx(7.5, abs=1e-6)
    assert run(tmp_path, 1.0, up=0.5, down=0.55)[4] == pytest.approx(7.5, abs=1e-6)


def test_output_common_mode_off_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="common mode"):
        run(tmp_path, 1.0, common=0.62)


def test_missing_visit_fails():
    with pytest.raises(netlist.NetlistError, match="untrimmed"):
        ota1_offset.figures("visit kept sign 0 magnitude 0 offset_mv 0.1 cm_v 0.6\n")


def test_held_report_and_common_mode_bounds():
    import macro_netlist
    levels = {"x1p": 0.30, "cmc1": 0.50}
    text = "held_x1p = 0.30005\nsource_x1p = 0.30\nheld_cmc1 = 0.52\nsource_cmc1 = 0.52\ncm_out = 0.605\n"
    assert len(macro_netlist.held_report(text, ["x1p", "cmc1"], levels)) == 2
    assert macro_netlist.output_common_mode(text) == pytest.approx(0.605)
    with pytest.raises(netlist.NetlistError, match="hold off: x1p"):
        macro_netlist.held_report(text.replace("held_x1p = 0.30005", "held_x1p = 0.3002"), ["x1p"], levels)
    with pytest.raises(netlist.NetlistError, match="hold off: x1p"):
        macro_netlist.held_report(text, ["x1p"], {"x1p": 0.2998})
    with pytest.raises(netlist.NetlistError, match="was not reported"):
        macro_netlist.held_report(text, ["g2"], levels)
    with pytest.raises(netlist.NetlistError, match="transient op"):
        macro_netlist.held_report(text + "Note: Transient op started\n", ["x1p"], levels)
    with pytest.raises(netlist.NetlistError, match="not 0.60 V"):
        macro_netlist.output_common_mode(text.replace("cm_out = 0.605", "cm_out = 0.589"))
    with pytest.raises(netlist.NetlistError, match="no output common mode"):
        macro_netlist.output_common_mode("no figure here")


def test_linear_holds_drive_gates_and_servo_the_rest():
    import macro_netlist
    nodes = ["g2", "x1p", "x1n", "cmc1", "xota1.vref"]
    levels = {"g2": 1.74, "x1p": 0.301, "x1n": 0.302, "cmc1": 0.45, "xota1_vref": 0.62}
    targets = {"x1n": -0.0019, "cmc1": 0.6001}
    holds = macro_netlist.linear_holds(nodes, levels, targets, {"y1p": 0.61})
    assert "vhold_g2 hold_g2 0 dc 1.74" in holds and "vdrive_g2 g2 hold_g2 dc 0" in holds
    assert "rhold_g2" not in holds
    assert "vtarget_x1n target_x1n 0 dc -0.0019" in holds
    assert "eservo_x1n hold_x1n base_x1n target_x1n sense_x1n 1" in holds
    assert "eservo_cmc1 hold_cmc1 base_cmc1 sense_cmc1 target_cmc1 10" in holds
    assert "rhold_xota1_vref xota1.vref choke_xota1_vref 1e3 noisy=0" in holds
    assert "rhold_x1p x1p choke_x1p 1e6 noisy=0" in holds
    assert f"lhold_x1p choke_x1p hold_x1p {macro_netlist.CHOKE}" in holds
    assert ".nodeset" in holds and "v(y1p)=0.61" in holds and "v(g2)" not in holds.split(".nodeset")[1]


def settle_record(stop=8e-6, period=5e-7):
    """The last clock of a settling run: y1 and y2 step at the end of phase 1, g1 is high in phase 2 only, and the
    time grid is dense in the first half of each phase, so an unweighted mean would be off."""
    time = np.unique(np.concatenate([np.linspace(stop - period, stop, 41), np.linspace(stop - period, stop - 0.9 * period, 200),
                                     np.linspace(stop - 0.5 * period, stop - 0.4 * period, 200)]))
    phase2 = time >= stop - period / 2
    return {"time": time, "y1p": np.where(phase2, 0.61, 0.60), "y1n": np.where(phase2, 0.59, 0.60),
            "y2p": np.full(time.size, 0.62), "y2n": np.full(time.size, 0.60), "cmc2": 0.5 + 0.1 * (time - time[0]) / period,
            "x1n": np.where(phase2, 0.30, 0.31), "g1": np.where(phase2, 1.7, 0.0)}


def test_settled_values_are_time_weighted_over_their_windows():
    import macro_netlist
    vectors = settle_record()
    levels, targets, states = macro_netlist.settled_values(vectors, ["x1n", "cmc2", "g1"], 8e-6, 5e-7)
    assert targets["x1n"] == pytest.approx(0.02)
    assert levels["x1n"] == pytest.approx(0.30)
    assert levels["g1"] == pytest.approx(1.7)
    assert levels["cmc2"] == pytest.approx(0.55, abs=1e-4)
    assert targets["cmc2"] == pytest.approx(0.61)
    assert states["y1p"] == pytest.approx(0.61)
    with pytest.raises(rawfile.RawError, match="no vector y2p"):
        macro_netlist.settled_values({name: value for name, value in vectors.items() if name != "y2p"}, ["cmc2"], 8e-6, 5e-7)
    with pytest.raises(netlist.NetlistError, match="does not cover"):
        macro_netlist.settled_values(vectors, ["cmc2"], 9e-6, 5e-7)


def test_time_mean_weights_by_time():
    import macro_netlist
    time = np.array([0.0, 0.1, 0.2, 0.3, 1.0])
    values = np.array([0.0, 0.0, 0.0, 0.0, 7.0])
    assert macro_netlist.time_mean(time, values, 0.0, 1.0) == pytest.approx(2.45)
    assert macro_netlist.time_mean(time, values, 0.3, 1.0) == pytest.approx(3.5)
    assert macro_netlist.time_mean(time + 1e-6, values, 0.0, 1.0) == pytest.approx(2.45, rel=1e-4)
    with pytest.raises(netlist.NetlistError, match="does not cover"):
        macro_netlist.time_mean(time + 0.01, values, 0.0, 1.0)


def test_linear_deck_leaves_out_the_drivers():
    import macro_netlist
    assert "xboost_g1 " not in macro_netlist.without_drivers(macro_netlist.body())
    assert "xsc1 " in macro_netlist.without_drivers(macro_netlist.body())
    with pytest.raises(netlist.NetlistError, match="no boost driver"):
        macro_netlist.without_drivers(macro_netlist.body(keep=["xsc1", "xota1"]))


def test_transient_op_fallback_fails():
    output = "visit untrimmed sign 0 magnitude 0 offset_mv 0.1 cm_v 0.6\nNote: Transient op started\n"
    with pytest.raises(netlist.NetlistError, match="transient op"):
        ota1_offset.figures(output)


# FUSED CODE
def test_fused_code_reads_sign_and_magnitude():
    assert ota1_offset.fused_code("-3.0") == (1, 3)
    assert ota1_offset.fused_code("12") == (0, 12)
    assert ota1_offset.fused_code("-0.0") == (0, 0)
    assert ota1_offset.fused_code(None) is None
    assert ota1_offset.fused_code("") is None
    for garbled in ("2.5", "16", "-16", "two"):
        with pytest.raises(netlist.NetlistError, match="fused_code"):
            ota1_offset.fused_code(garbled)


def test_search_without_a_fused_code_is_unchanged():
    assert ota1_offset.search(1.2) == ota1_offset.search(1.2, None)
    assert "fused" not in ota1_offset.search(1.2)
    with_fused = ota1_offset.search(1.2, (1, 6))
    assert with_fused.replace("\n".join(ota1_offset.visit(1.2, 1, 6, "fused")) + "\n", "") == ota1_offset.search(1.2)
    assert with_fused.index("visit fused") < with_fused.index("alter eservo")


def test_fused_code_is_measured_on_its_own_side(tmp_path):
    visits, code, residual, _, _ = run(tmp_path, 3.1, up=0.5, down=0.6, fused=(1, 2))
    assert code == (1, 5)
    assert residual == pytest.approx(0.1, abs=1e-6)
    assert ota1_offset.fused_offset(visits, (1, 2)) == pytest.approx(1.9, abs=1e-6)
    visits, _, _, _, _ = run(tmp_path, 3.1, up=0.5, down=0.6, fused=(0, 2))
    assert ota1_offset.fused_offset(visits, (0, 2)) == pytest.approx(4.1, abs=1e-6)


def test_fused_visit_missing_or_wrong_fails():
    visits = [("chosen", 1.0, 6.0, 0.1, 0.6)]
    with pytest.raises(netlist.NetlistError, match="0 times"):
        ota1_offset.fused_offset(visits, (1, 6))
    with pytest.raises(netlist.NetlistError, match="fused code"):
        ota1_offset.fused_offset([("fused", 0.0, 6.0, 3.1, 0.6)], (1, 6))
