import numpy as np
import pytest

import netlist
import rawfile
import stress
from conftest import write_raw

NETLIST = """
* two 1.8 V devices and a thick-oxide one
.subckt cell a b vdd vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 vdd a b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; comment
xm3 a vdd b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xsub inner vss leaf
.ends cell
.subckt leaf x vss
xm4 x inner vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends leaf
xdut n1 n2 vdd 0 cell
"""


def vectors(points, **levels):
    found = {"time": np.linspace(0, 1e-6, points)}
    found.update({name.replace("__", "."): np.full(points, value, float) for name, value in levels.items()})
    return found


def test_flatten_names_and_filter():
    found = netlist.devices(NETLIST, stress.THIN_OXIDE)
    assert [path for path, _, _ in found] == ["xdut.xm1", "xdut.xm2", "xdut.xsub.xm4"]
    assert found[0][2] == ["n1", "n2", "0", "0"]
    assert found[2][2] == ["xdut.inner", "xdut.xsub.inner", "0", "0"]


def test_worst_device_and_pair_either_order():
    devices = netlist.devices(NETLIST, stress.THIN_OXIDE)
    first = vectors(5, n1=1.9, n2=0.2, vdd=1.2, xdut__inner=0.1, xdut__xsub__inner=0.3)
    volts, path, pair = stress.worst(first, devices)
    assert (round(volts, 6), path, pair) == (1.9, "xdut.xm1", "ds")
    second = vectors(5, n1=0.4, n2=0.2, vdd=1.2, xdut__inner=2.05, xdut__xsub__inner=0.3)
    volts, path, pair = stress.worst(second, devices)
    assert (round(volts, 6), path, pair) == (2.05, "xdut.xsub.xm4", "ds")


def test_peak_in_time_is_found():
    devices = netlist.devices(NETLIST, stress.THIN_OXIDE)
    levels = vectors(5, n1=0.5, n2=0.2, vdd=1.2, xdut__inner=0.1, xdut__xsub__inner=0.3)
    levels["n2"] = np.array([0.2, 0.2, -0.8, 0.2, 0.2])
    volts, path, pair = stress.worst(levels, devices)
    assert round(volts, 6) == 2.0 and path == "xdut.xm2" and pair == "ds"


def test_thick_oxide_device_is_left_out():
    devices = netlist.devices(NETLIST, stress.THIN_OXIDE)
    assert all("g5v0" not in model for _, model, _ in devices)


def test_unsaved_node_fails():
    devices = netlist.devices(NETLIST, stress.THIN_OXIDE)
    with pytest.raises(rawfile.RawError, match="no vector"):
        stress.worst(vectors(3, n1=0.1, n2=0.1, vdd=1.2), devices)


def test_garbled_netlists_fail():
    with pytest.raises(netlist.NetlistError, match="ports"):
        netlist.devices(".subckt c a b\n.ends c\nxdut n1 c\n", stress.THIN_OXIDE)
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.devices("xdut n1 n2 missing\n", stress.THIN_OXIDE)
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.devices(".subckt c a\n", stress.THIN_OXIDE)
    with pytest.raises(netlist.NetlistError, match="no 1.8 V device"):
        stress.worst(vectors(3), [])


def test_command_line(tmp_path, capsys):
    (tmp_path / "deck.sp").write_text(NETLIST)
    write_raw(tmp_path / "run.raw", vectors(4, n1=1.0, n2=0.0, vdd=1.2, xdut__inner=0.2, xdut__xsub__inner=0.3))
    assert stress.main([str(tmp_path / "run.raw"), "--netlist", str(tmp_path / "deck.sp")]) == 0
    assert "stress_max_v = 1.2000" in capsys.readouterr().out
    assert stress.main([str(tmp_path / "absent.raw"), "--netlist", str(tmp_path / "deck.sp")]) == 1


def test_worst_of_several_records_either_order(tmp_path, capsys):
    (tmp_path / "deck.sp").write_text(NETLIST)
    write_raw(tmp_path / "low.raw", vectors(4, n1=1.0, n2=0.0, vdd=1.2, xdut__inner=0.2, xdut__xsub__inner=0.3))
    write_raw(tmp_path / "high.raw", vectors(4, n1=0.1, n2=-0.9, vdd=1.2, xdut__inner=0.2, xdut__xsub__inner=0.3))
    for order in (["low.raw", "high.raw"], ["high.raw", "low.raw"]):
        assert stress.main(order + ["--dir", str(tmp_path), "--netlist", str(tmp_path / "deck.sp")]) == 0
        out = capsys.readouterr().out
        assert "stress_max_v = 2.1000" in out
        assert "* low.raw: worst 1.8 V device xdut.xm2, terminals ds, 1.2000 V" in out
        assert "* high.raw: worst 1.8 V device xdut.xm2, terminals ds, 2.1000 V" in out
    assert stress.main(["low.raw", "absent.raw", "--dir", str(tmp_path), "--netlist", str(tmp_path / "deck.sp")]) == 1


def test_run_folder_defaults(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(NETLIST.split("xdut")[0])
    (tmp_path / "run.sp").write_text("* deck\nxdut n1 n2 vdd 0 cell\n")
    write_raw(tmp_path / "cmfb_start.raw", vectors(4, n1=0.1, n2=-0.9, vdd=1.2, xdut__inner=0.2, xdut__xsub__inner=0.3))
    assert stress.main(["cmfb_start.raw", "--dir", str(tmp_path)]) == 0
    assert "stress_max_v = 2.1000" in capsys.readouterr().out
    (tmp_path / "run.sp").unlink()
    assert stress.main(["cmfb_start.raw", "--dir", str(tmp_path)]) == 1
