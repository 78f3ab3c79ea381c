"""Differential and common-mode loop gain of an integrator in its integration phase, by Tian's method."""

import argparse
import os
import sys
from pathlib import Path

import loopgain
import macro_netlist
import netlist
import spicerun

PERIOD = 500e-9
# At ss_cold, with the tail-fed trim bank, 16 clocks left the output common mode 10.3 mV low at the held point,
# because the CMFB reference amplifier was still moving. 24 clocks leave it 5.4 mV low.
SETTLE_CLOCKS = 24
DIFFERENCE_BOUND = 0.010
HELD = ["x1p", "x1n", "x2p", "x2n", "cmc1", "cmc2", "xota1.vref"] + macro_netlist.GATES

PROBES = """* TIAN PROBES
vloop_p y{stage}p y{stage}p_drive dc 0 ac 0
vloop_n y{stage}n y{stage}n_drive dc 0 ac 0
iloop_p 0 y{stage}p_drive dc 0 ac 0
iloop_n 0 y{stage}n_drive dc 0 ac 0
vloop_c cmc{stage} cms{stage}_drive dc 0 ac 0
iloop_c 0 cms{stage}_drive dc 0 ac 0"""

# The transient starts from the nominal common mode: OTA inputs at VCMI, CMFB nodes near their settled levels and
# outputs at 0.60 V, which .ic forces only in the initial operating point. Left free, the outputs of integrator 1
# settled at 0.85 V in that operating point at ss_cold, on the power-on reset's common-mode trip, and the reset then
# held both integrators through the first clocks of the settle.
INITIAL = (".ic v(x1p)=0.3 v(x1n)=0.3 v(x2p)=0.3 v(x2n)=0.3 v(cmc1)=0.5 v(cmc2)=0.54"
           " v(y1p)=0.6 v(y1n)=0.6 v(y2p)=0.6 v(y2n)=0.6")

ANALYSIS = """let cm_out = (v(y{stage}p) + v(y{stage}n))/2
print cm_out
let diff_out = v(y{stage}p) - v(y{stage}n)
print diff_out

alter @vloop_p[acmag] = 1
alter @vloop_n[acmag] = 1
alter @vloop_n[acphase] = 180
ac dec 40 1k 1g
wrdata diff_voltage.txt v(y{stage}p_drive) v(y{stage}n_drive) v(y{stage}p) v(y{stage}n)
alter @vloop_p[acmag] = 0
alter @vloop_n[acmag] = 0
alter @iloop_p[acmag] = 1
alter @iloop_n[acmag] = 1
alter @iloop_n[acphase] = 180
ac dec 40 1k 1g
wrdata diff_current.txt i(vloop_p) i(vloop_n)
alter @iloop_p[acmag] = 0
alter @iloop_n[acmag] = 0
alter @vloop_c[acmag] = 1
ac dec 40 1k 1g
wrdata cm_voltage.txt v(cms{stage}_drive) v(cmc{stage})
alter @vloop_c[acmag] = 0
alter @iloop_c[acmag] = 1
ac dec 40 1k 1g
wrdata cm_current.txt i(vloop_c)"""


def margins(folder):
    frequency, (driver_p, driver_n, load_p, load_n) = loopgain.read_wrdata(folder / "diff_voltage.txt", 4)
    _, (current_p, current_n) = loopgain.read_wrdata(folder / "diff_current.txt", 2)
    # vloop's branch current flows from the load side to the driver side, so the forward current is its negative
    differential = loopgain.tian(driver_p - driver_n, load_p - load_n, -(current_p - current_n), injected=2.0)
    _, (driver_c, load_c) = loopgain.read_wrdata(folder / "cm_voltage.txt", 2)
    _, (current_c,) = loopgain.read_wrdata(folder / "cm_current.txt", 1)
    common = loopgain.tian(driver_c, load_c, -current_c)
    found = {}
    for name, gain in (("differential", differential), ("common mode", common)):
        try:
            found[name] = loopgain.phase_margin(frequency, gain)
        except loopgain.LoopError as error:
            found[name] = f"{name} loop: {error}"
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stage", choices=["1", "2"])
    args = parser.parse_args(argv)
    stage = args.stage
    try:
        folder = Path(spicerun.environment("SIGNOFF_DIR"))
        rename = {f"xota{stage}": {2: f"y{stage}p_drive", 3: f"y{stage}n_drive", 4: f"cms{stage}_drive"}}
        probes = PROBES.format(stage=stage)
        stop = SETTLE_CLOCKS * PERIOD
        circuit = macro_netlist.body(rename=rename) + "\n\n" + probes
        settled = macro_netlist.settle(folder, f"integrator {stage} loop", circuit, HELD, INITIAL, stop, PERIOD)
        deck = folder / "loop.sp"
        deck.write_text(macro_netlist.linear_deck(
            f"integrator {stage} loop in phase 2", "* MACRO WITHOUT BOOST DRIVERS, OTA OUTPUTS AND CMFB NODE OPENED\n" + circuit,
            HELD, settled, ANALYSIS.format(stage=stage)))
        output, cpu = spicerun.run(deck, folder / "loop.log")
        report = macro_netlist.held_report(output, HELD, settled.levels)
        common_mode = macro_netlist.output_common_mode(output)
        difference = macro_netlist.output_difference(output)
        settled_difference = settled.targets[f"x{stage}n"]
        # The held point must keep the output difference that the running circuit had, or the margins belong to
        # an OTA with a railed output.
        if abs(difference - settled_difference) > DIFFERENCE_BOUND:
            raise netlist.NetlistError(f"output difference at the operating point is {difference * 1e3:.1f} mV, "
                                       f"{settled_difference * 1e3:.1f} mV in the settled phase 2")
        found = margins(folder)
    except (spicerun.SpiceError, netlist.NetlistError, loopgain.LoopError, KeyError, ValueError) as error:
        print(f"loop_bench: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    print(f"* transistors, {os.environ.get('SIGNOFF_CORNER', '?')}: output common mode {common_mode:.4f} V, "
          f"difference {difference * 1e3:.3f} mV, ngspice CPU {settled.cpu:.1f} s settling and {cpu:.1f} s linearised")
    # A loop that can't be read leaves its figure out, so its row fails while the other loop's figure stands.
    for name, figure in (("differential", "pm_deg"), ("common mode", "cm_pm_deg")):
        if isinstance(found[name], str):
            print(f"loop_bench: error: {found[name]}", file=sys.stderr)
            continue
        margin, unity = found[name]
        print(f"* {name} unity gain {unity / 1e6:.2f} MHz")
        print(f"{figure} = {margin:.2f}")
    if all(isinstance(value, str) for value in found.values()):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
