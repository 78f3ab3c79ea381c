import shutil
import subprocess

import pytest

import netlist
import ota1_noise
import rawfile

TOY = """* integrated noise by device
.subckt amp in out
r1 in mid 1k
r2 mid out 10k
e1 out 0 mid 0 -100
.ends
vin a 0 dc 0 ac 1
xa a b amp
r3 b 0 5k
.control
noise v(b) vin lin 100 10 7.8k 1
setplot noise2
print inoise_total
write noise2.raw
.endc
.end
"""


def test_inverting_amplifier_shares(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    (tmp_path / "toy.sp").write_text(TOY)
    done = subprocess.run(["ngspice", "-b", "toy.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    ranked = ota1_noise.contributors(rawfile.read(tmp_path / "noise2.raw"))
    assert [device for device, _ in ranked] == ["r.xa.r1", "r.xa.r2", "r3"]
    # referred to the input, r1 gives its own 4kTR and r2 that of r2 scaled by (r1/r2)^2; r3 sits on an ideal output
    density = 4 * 1.380649e-23 * 300.15
    band = 7.8e3 - 10
    assert ranked[0][1] == pytest.approx((density * 1e3 * band) ** 0.5, rel=0.01)
    assert ranked[1][1] == pytest.approx((density * 1e3 ** 2 / 1e4 * band) ** 0.5, rel=0.01)
    assert ranked[2][1] == 0


def test_mosfet_sources_are_joined_with_a_dot():
    vectors = {"inoise_total": [5e-6],
               "inoise_total.m.xota1.xm1.msky130_fd_pr__pfet_01v8_lvt": [3e-6],
               "inoise_total.m.xota1.xm1.msky130_fd_pr__pfet_01v8_lvt.id": [2e-6],
               "inoise_total.m.xota1.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf": [2.2e-6],
               "inoise_total.m.xota1.xl1.msky130_fd_pr__nfet_01v8_lvt": [4e-6],
               "inoise_total.m.xota1.xl1.msky130_fd_pr__nfet_01v8_lvt.id": [4e-6],
               "onoise_total.m.xota1.xl1.msky130_fd_pr__nfet_01v8_lvt": [9e-3]}
    ranked = ota1_noise.contributors(vectors)
    assert [(ota1_noise.label(device), value) for device, value in ranked] == [
        ("xota1.xl1 (nfet_01v8_lvt)", 4e-6), ("xota1.xm1 (pfet_01v8_lvt)", 3e-6)]


def test_labels():
    assert ota1_noise.label("m.xota1.xm3.msky130_fd_pr__pfet_01v8_lvt") == "xota1.xm3 (pfet_01v8_lvt)"
    assert ota1_noise.label("r.xsc1.xr2.rsky130_fd_pr__res_high_po") == "xsc1.xr2 (res_high_po)"
    assert ota1_noise.label("r3") == "r3"


def test_empty_or_garbled_plot_fails():
    with pytest.raises(netlist.NetlistError, match="no device totals"):
        ota1_noise.contributors({"inoise_total": [1e-6]})
    with pytest.raises(netlist.NetlistError, match="not finite"):
        ota1_noise.contributors({"inoise_total_m1": [float("nan")], "inoise_total_m1_id": [1e-6]})
