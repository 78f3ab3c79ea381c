"""Input-referred noise of ota1 from 10 Hz to 7.8 kHz, in the integration phase with its real loads, from .noise."""

import math
import os
import re
import sys
from pathlib import Path

import loop_bench
import macro_netlist
import netlist
import rawfile
import spicerun

SOURCE = "vnoise x1n_ota x1n dc 0 ac 1"

ANALYSIS = """let cm_out = (v(y1p) + v(y1n))/2
print cm_out
let diff_out = v(y1p) - v(y1n)
print diff_out
* A linear sweep ends exactly on the band edge, which a decade sweep misses.
* The last argument makes ngspice integrate every noise source on its own, referred to the input.
noise v(y1p,y1n) vnoise lin 780 10 7.8k 1
setplot noise2
print inoise_total
write noise2.raw"""


def contributors(vectors):
    """[(device, input-referred rms)] of every noise device, largest first, from the integrated plot. Each device
    has a total and one vector for each of its sources (device_id, device_1overf and so on)."""
    prefix = "inoise_total"
    names = {name[len(prefix) + 1:]: name for name in vectors if name[:len(prefix) + 1] in (prefix + "_", prefix + ".")}
    # ngspice joins a resistor's sources with _ (r1_thermal) and a MOSFET's with . (m1.id)
    devices = [name for name in names if any(other.startswith((name + "_", name + ".")) for other in names)]
    if not devices:
        raise netlist.NetlistError("the integrated noise plot holds no device totals")
    found = [(device, float(vectors[names[device]][0])) for device in devices]
    if not all(math.isfinite(value) and value >= 0 for _, value in found):
        raise netlist.NetlistError("a device's integrated noise is negative or not finite")
    return sorted(found, key=lambda item: -item[1])


def label(device):
    """xota1.xm3 (pfet_01v8_lvt) for ngspice's m.xota1.xm3.msky130_fd_pr__pfet_01v8_lvt."""
    _, _, path = device.partition(".")
    if not path:
        return device
    inner = re.search(r"\.[a-z]sky130_fd_pr__(\w+)$", path)
    return f"{path[:inner.start()]} ({inner[1]})" if inner else path


def main():
    held = loop_bench.HELD
    try:
        folder = Path(spicerun.environment("SIGNOFF_DIR"))
        rename = {"xota1": {0: "x1n_ota"}}
        stop = loop_bench.SETTLE_CLOCKS * loop_bench.PERIOD
        circuit = macro_netlist.body(rename=rename) + "\n" + SOURCE
        settled = macro_netlist.settle(folder, "ota1 input noise", circuit, held, loop_bench.INITIAL, stop, loop_bench.PERIOD)
        deck = folder / "noise.sp"
        deck.write_text(macro_netlist.linear_deck(
            "ota1 input noise in phase 2", "* MACRO WITHOUT BOOST DRIVERS, SERIES SOURCE AT OTA1'S NONINVERTING INPUT\n" + circuit,
            held, settled, ANALYSIS))
        output, cpu = spicerun.run(deck, folder / "noise.log")
        report = macro_netlist.held_report(output, held, settled.levels)
        common_mode = macro_netlist.output_common_mode(output)
        difference = macro_netlist.output_difference(output)
        total = float(output.split("inoise_total = ")[1].split()[0])
        if not math.isfinite(total) or total <= 0:
            raise netlist.NetlistError(f"inoise_total is {total}, which no real circuit gives")
        ranked = contributors(rawfile.read(folder / "noise2.raw"))
    except (spicerun.SpiceError, netlist.NetlistError, rawfile.RawError, IndexError, KeyError, ValueError) as error:
        print(f"ota1_noise: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    print(f"* transistors, {os.environ.get('SIGNOFF_CORNER', '?')}: estimated from .noise at the phase-2 operating point (output difference {difference * 1e3:.3f} mV) "
          f"(ngspice has no periodic noise analysis), ngspice CPU {settled.cpu:.1f} s settling and {cpu:.1f} s linearised")
    covered = sum(value ** 2 for _, value in ranked)
    print(f"* noise by device, 10 largest of {len(ranked)}, input-referred, 10 Hz to 7.8 kHz "
          f"(all devices together {math.sqrt(covered) * 1e6:.3f} uV rms):")
    for device, value in ranked[:10]:
        print(f"* noise {label(device)}: {value * 1e6:.3f} uV rms, {100 * value ** 2 / total ** 2:.1f} % of the power")
    print(f"vn_rms_uv = {total * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
