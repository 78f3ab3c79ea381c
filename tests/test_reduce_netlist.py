import pytest

import reduce_netlist

EXTRACTED = """.subckt ota1 a b vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.5 as=0.2 ps=2 w=1.5 l=1.5
X1 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.8 as=0.4 ps=3 w=1.5 l=1.5
X2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=0 ps=0 w=1.5 l=1.5
X3 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1 as=0.2 ps=1 w=3 l=1.5
C0 a vss 1f
.ends
.subckt other a b
xm1 a b a b sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.3 as=0.3 pd=2 ps=2 m=2 mult=2
.ends
"""


def test_parallel_fingers_merge_with_summed_diffusion():
    text, before, after = reduce_netlist.reduce_text(EXTRACTED)
    assert (before, after) == (4, 2)
    merged = [line for line in text.split("\n") if line.startswith("X0")][0]
    assert merged.split()[1:5] == ["a", "g", "b", "vss"]
    values = dict(word.split("=") for word in merged.split()[6:])
    assert float(values["ad"]) == pytest.approx((0.3 + 0.4) / 2)
    assert float(values["as"]) == pytest.approx((0.2 + 0.1) / 2)
    assert values["m"] == values["mult"] == "2"


def test_dummy_dropped_and_other_lines_kept():
    text, _, _ = reduce_netlist.reduce_text(EXTRACTED)
    assert "X2 " not in text and "X3 a g b vss" in text
    assert "C0 a vss 1f" in text and "xm1 a b a b" in text


def test_clipped_perimeter_is_not_merged():
    text, _, after = reduce_netlist.reduce_text(EXTRACTED.replace("pd=1.8", "pd=1.2"))
    assert after == 3 and "X1 b g a vss" in text


def test_mismatch_header():
    assert reduce_netlist.mismatch(".param MC_MM_SWITCH=1\n")
    assert not reduce_netlist.mismatch(".param MC_MM_SWITCH=0\n")
