"""The top level of the macro written out flat, for benches that must reach its inner nets."""

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

import netlist
import rawfile
import reduce_netlist
import spicerun

TOP = spicerun.ROOT / "cells" / "boostmod.spice"
GATES = ["g1", "g1d", "g1di", "g1ds", "g2", "g2d", "g2dp", "g2dn"]
AMPLIFIER_OUTPUTS = ["xota1.vref"]
SERVOED_INPUTS = ["x1n", "x2n"]


def head():
    """Kit models, cells and bench harness of a flattened-macro bench at DC input, trim code 0 and test low."""
    return "\n".join([f".include {spicerun.environment('SIGNOFF_HEADER')}", f".include {reduce_netlist.bench_netlist()}",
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


DRIVERS = [f"xboost_{gate}" for gate in GATES]
# A choke this large is open at 1 kHz against any node of the macro. At 1 MH the holds of the two servoed nodes
# still closed a loop of their own through the choke, which put a resonance near 1 kHz into the common-mode loop
# gain of integrator 1.
CHOKE = "1e12"
SERVO_GAIN = {"cmc": 10, "input": 1}

SETTLE_OPTIONS = "method=gear klu reltol=2e-3 abstol=1e-10 vntol=1e-5"
SETTLE = """* {title}, settling transient
{head}

{circuit}

{initial}
.options {options}
.control
set num_threads=1
tran 10n {stop:.6g} {start:.6g} 10n
write settle.raw
quit
.endc
.end
"""


LINEAR = """* {title}
{head}

{circuit}

* HOLDS AT THE SETTLED LEVELS
{holds}

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{held_print}
{analysis}
quit
.endc
.end
"""


def linear_deck(title, circuit, nodes, settled, analysis):
    """The linearised deck of a bench: the settling transient's circuit without the boost drivers, holds at the
    settled levels, the operating point with every held node printed, then analysis."""
    return LINEAR.format(title=title, head=head(), circuit=without_drivers(circuit),
                         holds=linear_holds(nodes, settled.levels, settled.targets, settled.states),
                         held_print=held_print(nodes), analysis=analysis)


def stages(nodes):
    """The integrators whose OTA has a held node."""
    return sorted({node[3:] if node.startswith("cmc") else node[1] for node in nodes if servoed(node)})


def phase_window(stop, period):
    """The middle of the last phase 2, which the benches linearise."""
    return stop - 0.4 * period, stop - 0.06 * period


class Settled(NamedTuple):
    """What the settling transient leaves for the linearised deck. levels: each held node's settled level;
    targets: each servo's output common mode or difference; states: every node's level over the middle of the last
    phase 2, for the .nodeset."""
    levels: dict
    targets: dict
    states: dict
    cpu: float


def time_mean(time, values, start, stop):
    """Time-weighted mean of a trace from start to stop, with the trace interpolated at both ends."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    # ngspice stores its first point a step's fraction after tstart, so the ends may fall that close outside
    slack = 1e-3 * (stop - start)
    if time.size < 2 or stop <= start or start < time[0] - slack or stop > time[-1] + slack:
        raise netlist.NetlistError(f"the settled record does not cover {start:.6g} s to {stop:.6g} s")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def settled_values(vectors, nodes, stop, period):
    """(levels, targets, states) from the stored last clock. A boosted gate (R4) and an OTA input take the mean
    over the middle of the last phase 2, the phase that the benches linearise. A CMFB node (R5) and the output
    common mode that its servo restores take the whole last clock."""
    time = rawfile.need(vectors, "time")
    clock, phase = (stop - period, stop), phase_window(stop, period)

    def trace(node):
        return rawfile.need(vectors, node, "settle.raw")

    levels, targets = {}, {}
    for node in nodes:
        levels[name(node)] = time_mean(time, trace(node), *(clock if node.startswith("cmc") else phase))
        if node.startswith("cmc"):
            stage = node[3:]
            targets[name(node)] = time_mean(time, (trace(f"y{stage}p") + trace(f"y{stage}n")) / 2, *clock)
        elif node in SERVOED_INPUTS:
            stage = node[1]
            targets[name(node)] = time_mean(time, trace(f"y{stage}p") - trace(f"y{stage}n"), *phase)
    states = {node: time_mean(time, values, *phase) for node, values in vectors.items()
              if node != "time" and "#" not in node and not node.startswith(("m.", "i("))}
    return levels, targets, states


def settle(folder, title, circuit, nodes, initial, stop, period, options=SETTLE_OPTIONS):
    """Runs the settling transient of a bench in folder and returns its Settled. Only the last clock is stored."""
    deck = Path(folder) / "settle.sp"
    deck.write_text(SETTLE.format(title=title, head=head(), circuit=circuit, initial=initial, options=options, stop=stop,
                                  start=stop - period))
    _, cpu = spicerun.run(deck, Path(folder) / "settle.log")
    try:
        levels, targets, states = settled_values(rawfile.read(Path(folder) / "settle.raw"), nodes, stop, period)
    except rawfile.RawError as error:
        raise netlist.NetlistError(str(error)) from None
    return Settled(levels, targets, states, cpu)


def without_drivers(circuit):
    """The circuit with its boost drivers' instance lines left out; raises when it has none."""
    lines = circuit.split("\n")
    kept = [line for line in lines if line.split()[:1] not in [[driver] for driver in DRIVERS]]
    if len(kept) == len(lines):
        raise netlist.NetlistError("the circuit has no boost driver to leave out")
    return "\n".join(kept)


def servoed(node):
    return node.startswith("cmc") or node in SERVOED_INPUTS


def linear_holds(nodes, levels, targets, states):
    """Holds of the linearised deck, which has no boost drivers. Each boosted gate is driven by a source at its
    settled level (R4, D5), so no hold fights a driver. Every other held node has a source at its settled level
    behind a resistor and a choke (R5), which hold the operating point and are open in .ac and .noise. A servo
    takes the place of the source on a CMFB node and on one input of each OTA. The .nodeset starts the solution at
    the settled state of every node, which KLU can't take (it has no matrix element for a node that only a source
    touches), so the linearised decks use the default solver."""
    lines, nodeset = [], []
    for node in nodes:
        label = name(node)
        level = levels[label]
        if node in GATES:
            lines.append(f"vhold_{label} hold_{label} 0 dc {level:.6g}")
            lines.append(f"vdrive_{label} {node} hold_{label} dc 0")
            continue
        source = f"hold_{label}"
        if servoed(node):
            # A CMFB node is servoed to the settled output common mode, because the second stage follows the mean
            # of its current and not of the node; a higher node lowers the outputs. One input of each OTA is
            # servoed to the settled output difference, because both inputs held apart leave their difference
            # across the open-loop gain and rail the outputs; a higher noninverting input raises the difference.
            if node.startswith("cmc"):
                stage, sense, gain = node[3:], "(v(y{0}p) + v(y{0}n))/2", SERVO_GAIN["cmc"]
                plus, minus = f"sense_{label}", f"target_{label}"
            else:
                stage, sense, gain = node[1], "v(y{0}p) - v(y{0}n)", SERVO_GAIN["input"]
                plus, minus = f"target_{label}", f"sense_{label}"
            lines += [f"vhold_{label} base_{label} 0 dc {level:.6g}", f"vtarget_{label} target_{label} 0 dc {targets[label]:.6g}",
                      f"bsense_{label} sense_{label} 0 v = {sense.format(stage)}",
                      f"eservo_{label} {source} base_{label} {plus} {minus} {gain}"]
        else:
            lines.append(f"vhold_{label} {source} 0 dc {level:.6g}")
        lines += [f"rhold_{label} {node} choke_{label} {hold_resistance(node)} noisy=0",
                  f"lhold_{label} choke_{label} {source} {CHOKE}"]
        nodeset.append(f"v({node})={level:.6g}")
    held = {node.lower() for node in nodes}
    nodeset += [f"v({node})={value:.6g}" for node, value in states.items()
                if node not in held and not node.startswith(tuple(f"{driver}." for driver in DRIVERS))]
    lines += [".nodeset " + " ".join(nodeset[start:start + 8]) for start in range(0, len(nodeset), 8)]
    return "\n".join(lines)


def name(node):
    """A held node's name in element and vector names; an inner node of a block (xota1.vref) loses its dot."""
    return node.replace(".", "_")


def hold_resistance(node):
    """1 MOhm beats gmin on a floating node (R5). The CMFB reference of ota1 is the output of an integrating
    amplifier, which rails at DC unless the output common mode equals vcmo exactly, and through 1 MOhm it pulled
    its hold 5 to 7 mV away, so it is held through 1 kOhm (its bias is 0.05 uA)."""
    return "1e3" if node in AMPLIFIER_OUTPUTS else "1e6"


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
        if abs(held - source) > tolerance(node) or (not servoed(node) and abs(source - level) > tolerance(node)):
            bad.append(f"{node} held at {held:.5f} V by a source at {source:.5f} V, settled at {level:.5f} V")
    if bad:
        raise netlist.NetlistError("hold off: " + "; ".join(bad))
    return report


def held_report(output, nodes, levels):
    """check_holds on what a bench's linearised run printed for its held nodes, against the settled levels."""
    # ngspice falls back to a transient op when every gmin and source step fails, and that point is not the one
    # the holds define.
    if "Transient op started" in output:
        raise netlist.NetlistError("the operating point did not converge, and ngspice fell back to a transient op")
    return check_holds(read_values(output, "held"), read_values(output, "source"), levels, nodes, tolerance)


def output_common_mode(output):
    """The cm_out that the bench printed at its operating point; raises beyond 10 mV from 0.60 V (R5)."""
    values = read_values(output, "cm")
    if "out" not in values:
        raise netlist.NetlistError("the bench printed no output common mode at its operating point")
    common_mode = values["out"]
    if abs(common_mode - 0.6) > 0.010:
        raise netlist.NetlistError(f"output common mode at the operating point is {common_mode:.4f} V, not 0.60 V")
    return common_mode


def output_difference(output):
    """The diff_out that the bench printed at its operating point, in volts."""
    values = read_values(output, "diff")
    if "out" not in values:
        raise netlist.NetlistError("the bench printed no output difference at its operating point")
    return values["out"]


def tolerance(node):
    """R4: boosted gates within 20 mV; R5: other held nodes within 0.1 mV."""
    return 0.020 if node in GATES else 1e-4


def read_values(text, prefix):
    """{name: value} from lines 'prefix_name = value' that ngspice printed."""
    return {match[1]: float(match[2]) for match in re.finditer(rf"(?m)^{prefix}_(\w+)\s*=\s*(\S+)", text)}
