"""The top level of the macro written out flat, for benches that must reach its inner nets."""

import re

import netlist
import spicerun

TOP = spicerun.ROOT / "cells" / "boostmod.spice"
GATES = ["g1", "g1d", "g1di", "g1ds", "g2", "g2d", "g2dp", "g2dn"]
AMPLIFIER_OUTPUTS = ["xota1.vref"]
SERVOED_INPUTS = ["x1n"]


def head():
    """Kit models, cells and bench harness of a flattened-macro bench at DC input, trim code 0 and test low."""
    return "\n".join([f".include {spicerun.environment('SIGNOFF_HEADER')}", f".include {spicerun.environment('SIGNOFF_NETLIST')}",
                      f".include {spicerun.ROOT}/benches/harness.spice", ".param vin_fs=0 trim_sign=0 trim_magnitude=0",
                      "vsupply supply 0 {vdd}", "vtest test 0 0"])


def body(keep=None, rename=None):
    """Instance lines of boostmod at the top level. keep: instance names to keep; rename: {instance: {port index: net}}."""
    rename = rename or {}
    subcircuits, _ = netlist.parse(TOP.read_text())
    if "boostmod" not in subcircuits:
        raise netlist.NetlistError(f"{TOP} has no subcircuit boostmod")
    lines, seen = [], set()
    for line in subcircuits["boostmod"][1]:
        name = line.split()[0]
        if keep is not None and name not in keep:
            continue
        seen.add(name)
        if name in rename:
            words = line.split()
            nodes = netlist.instance(line)[1]
            for index, net in rename[name].items():
                if index >= len(nodes):
                    raise netlist.NetlistError(f"{name} has no port {index}")
                words[1 + index] = net
            line = " ".join(words)
        lines.append(line)
    missing = (set(keep or ()) | set(rename)) - seen
    if missing:
        raise netlist.NetlistError(f"boostmod has no instance {', '.join(sorted(missing))}")
    return "\n".join(lines)


def holds(nodes):
    """A bench-only source behind 1 TOhm on each node; the bench lowers it once it knows the level. Every hold but a
    gate's has 1 MH in series, so it holds the operating point and is open in .ac and .noise, where it would
    otherwise shunt the capacitive CMFB and summing nodes."""
    lines = []
    for node in nodes:
        label = name(node)
        source = f"hold_{label}"
        if node.startswith("cmc"):
            stage = node[3:]
            # The CMFB hold trims itself until the DC output common mode equals the settled mean of the running
            # circuit, because the second stage follows the mean of its current, not of the CMFB node. A higher
            # CMFB node lowers the outputs, so the servo raises the node when the outputs sit high.
            lines += [f"vhold_{node} base_{node} 0 dc 0", f"vtarget_{node} target_{node} 0 dc 0",
                      f"bsense_{node} sense_{node} 0 v = (v(y{stage}p) + v(y{stage}n))/2",
                      f"eservo_{node} {source} base_{node} sense_{node} target_{node} 0"]
        elif node in SERVOED_INPUTS:
            stage = node[1]
            # Each OTA input held alone left the difference of the two holds across the open-loop gain, which
            # railed the outputs. This input is trimmed instead until the DC output difference equals its settled
            # mean; a higher noninverting input raises the difference.
            lines += [f"vhold_{node} base_{node} 0 dc 0", f"vtarget_{node} target_{node} 0 dc 0",
                      f"bsense_{node} sense_{node} 0 v = v(y{stage}p) - v(y{stage}n)",
                      f"eservo_{node} {source} base_{node} target_{node} sense_{node} 0"]
        else:
            lines += [f"vhold_{label} {source} 0 dc 0"]
        if node in GATES:
            lines += [f"rhold_{label} {node} {source} 1e12 noisy=0"]
        else:
            lines += [f"rhold_{label} {node} choke_{label} 1e12 noisy=0", f"lhold_{label} choke_{label} {source} 1meg"]
    return "\n".join(lines)


def name(node):
    """A held node's name in element and vector names; an inner node of a block (xota1.vref) loses its dot."""
    return node.replace(".", "_")


def hold_resistance(node):
    """1 MOhm beats gmin on a floating node (R5). A boosted gate needs 10 Ohm, because at DC its driver's output
    stage ties it to vdd through a few kOhm, and the hold must win within 20 mV (R4). The CMFB reference of ota1 is
    the output of an integrating amplifier, which rails at DC unless the output common mode equals vcmo exactly, and
    through 1 MOhm it pulled its hold 5 to 7 mV away, so it is held through 1 kOhm (its bias is 0.05 uA)."""
    if node in GATES:
        return "10"
    return "1e3" if node in AMPLIFIER_OUTPUTS else "1e6"


def hold_control(nodes, stop, period):
    """Control lines that set each hold to the node's settled level and engage it. A boosted gate (R4) and an OTA
    input take the mean over the middle of the last phase 2, the phase that the benches linearise. A CMFB node (R5)
    starts from its mean over the whole last clock and is servoed to the output common mode of that clock."""
    lines = []
    for node in nodes:
        label = name(node)
        start, end = (stop - period, stop) if node.startswith("cmc") else (stop - 0.4 * period, stop - 0.06 * period)
        lines += [f"meas tran level_{label} avg v({node}) from={start:.6g} to={end:.6g}",
                  f"alter @vhold_{label}[dc] = level_{label}", f"alter rhold_{label} = {hold_resistance(node)}"]
        if node.startswith("cmc"):
            lines += [f"meas tran output_{node} avg v(sense_{node}) from={start:.6g} to={end:.6g}",
                      f"alter @vtarget_{node}[dc] = output_{node}", f"alter eservo_{node} gain = 10"]
        elif node in SERVOED_INPUTS:
            lines += [f"meas tran output_{node} avg v(sense_{node}) from={start:.6g} to={end:.6g}",
                      f"alter @vtarget_{node}[dc] = output_{node}", f"alter eservo_{node} gain = 1"]
    return "\n".join(lines)


def held_print(nodes):
    """Control lines that print each held node, and the source that holds it, at the operating point."""
    return "\n".join(f"let held_{name(node)} = v({node})\nprint held_{name(node)}\n"
                     f"let source_{name(node)} = v(hold_{name(node)})\nprint source_{name(node)}" for node in nodes)


def check_holds(values, sources, levels, nodes, tolerance):
    """Lines that report each held node; raises when one is further than tolerance from its hold source, or a hold
    source other than a servo is off its settled level."""
    report, bad = [], []
    for node in nodes:
        held, source, level = values.get(name(node)), sources.get(name(node)), levels.get(name(node))
        if held is None or source is None or level is None:
            raise netlist.NetlistError(f"held node {node} was not reported")
        report.append(f"* held {node}: {held:.5f} V, hold source {source:.5f} V, settled mean {level:.5f} V")
        servoed = node.startswith("cmc") or node in SERVOED_INPUTS
        if abs(held - source) > tolerance(node) or (not servoed and abs(source - level) > tolerance(node)):
            bad.append(f"{node} held at {held:.5f} V by a source at {source:.5f} V, settled at {level:.5f} V")
    if bad:
        raise netlist.NetlistError("hold off: " + "; ".join(bad))
    return report


def held_report(output, nodes):
    """check_holds on what a bench's ngspice run printed for its held nodes."""
    return check_holds(read_values(output, "held"), read_values(output, "source"), read_values(output, "level"), nodes, tolerance)


def output_common_mode(output):
    """The cm_out that the bench printed at its operating point; raises beyond 10 mV from 0.60 V (R5)."""
    common_mode = float(output.split("cm_out = ")[1].split()[0])
    if abs(common_mode - 0.6) > 0.010:
        raise netlist.NetlistError(f"output common mode at the operating point is {common_mode:.4f} V, not 0.60 V")
    return common_mode


def output_difference(output):
    """The diff_out that the bench printed at its operating point, in volts."""
    try:
        return float(output.split("diff_out = ")[1].split()[0])
    except (IndexError, ValueError):
        raise netlist.NetlistError("the bench printed no output difference at its operating point") from None


def tolerance(node):
    """R4: boosted gates within 20 mV; R5: other held nodes within 0.1 mV."""
    return 0.020 if node in GATES else 1e-4


def read_values(text, prefix):
    """{name: value} from lines 'prefix_name = value' that ngspice printed."""
    return {match[1]: float(match[2]) for match in re.finditer(rf"(?m)^{prefix}_(\w+)\s*=\s*(\S+)", text)}
