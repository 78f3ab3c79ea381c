"""Circuit parameters of the modulator model from short runs of its blocks at the corner that signoff names."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import netlist
import rawfile
import reduce_netlist
import spicerun

NAMES = ["temp_c", "vref_v", "cs1_f", "ci1_f", "cg_f", "cs2a_f", "cs2b_f", "ci2_f", "cp1_f", "cp2_f", "a0_1", "a0_2",
         "tau1_s", "tau2_s", "slew1_vps", "slew2_vps", "phase_s", "ota1_white_v2hz", "ota1_flicker_v2", "ota1_unity_hz",
         "ota2_white_v2hz", "ota1_offset_v", "trim_step_v", "comparator_offset_v", "k2_1", "k3_1", "k2_2", "k3_2",
         "limit1_high_v", "limit1_low_v", "limit2_high_v", "limit2_low_v"]

TOP = spicerun.ROOT / "cells" / "boostmod.spice"
HARNESS = spicerun.ROOT / "benches" / "harness.spice"
OTA1_BENCH = spicerun.ROOT / "benches" / "ota1_alone.sp"

# capacitor: path of its positive-side units in the flattened macro
CAPACITORS = {"cs1_f": r"xdut\.xsc1\.xcs1p_\d+$", "ci1_f": r"xdut\.xsc1\.xci1p_\d+\.xu\d+$", "cg_f": r"xdut\.xsc1\.xcgp$",
              "cs2a_f": r"xdut\.xsc2\.xcsap\.xu\d+$", "cs2b_f": r"xdut\.xsc2\.xcsbp$", "ci2_f": r"xdut\.xsc2\.xci2p_\d+\.xu\d+$"}
INPUT_FREQUENCY = 1e6
STEP_V = 0.2
SLEW_WINDOW = 2e-9
NOISE_FIT = (10.0, 100e3)
COMPARATOR_RANGE = 5e-3
COMPARATOR_STEPS = 16
SWEEP_V = 1.2                # servo drive of the DC sweep, each way, so the outputs pass their limits
# ngspice's HSPICE mode solves every point of a .dc from scratch (about 0.12 s of CPU for each OTA), so the step is
# coarse. Against a 10 mV step it moves the limits by under 10 mV and k3 by under 1 %.
SWEEP_STEP_V = 0.05
FIT_SPAN_V = 0.4             # differential output level, twice the first integrator's peak at -6 dBFS
FIT_CORE_V = 0.02            # the large-signal gain is 0/0 at zero output
LIMIT_FRACTION = 0.1         # an output limit is where the incremental gain falls below this fraction of a0


class BlockError(Exception):
    pass


# OTA NETWORKS
# The offset servo (eoffset) is open (gain 0) for .op, .ac, .noise and the step, and closed for the trim visits and
# the DC sweep. The series source carries the AC drive, the noise reference and a 0.2 V step at the OTA's own input.
# With the servo closed, the OTA's differential input is the series source less the differential output, so the
# output follows the source until the OTA runs out of gain.
SERIES = "vsrc inp_ota inp dc 0 ac 1"
SERVO = f"""eoffset inp_ota servo outp outn 0
vsrc servo inp dc 0 ac 1 pulse(0 {STEP_V} 20n 0.5n 0.5n 1 2)"""

OTA2 = f"""* ota2 alone in the phase-2 connection of integrator 2
vsupply vdd 0 {{vdd}}
xdut inp_ota inn outp outn cm cm vcmo g1 g2 ibp vdd 0 ota2

* BIAS AND CONTROLS
* The bias block sinks one 2.5 uA mirror unit from ibp.
iibp ibp 0 2.5u
vvcmo vcmo 0 0.6
vg1 g1 0 0
vg2 g2 0 1.7

* PHASE-2 NETWORK OF INTEGRATOR 2
{SERVO}
vref fixed 0 0.5
cs2p inp fixed 1p
cs2n inn fixed 1p
ci2p inp outn 4.8p
ci2n inn outp 4.8p
* comparator gates and wiring
clp outp 0 0.15p
cln outn 0 0.15p

* HOLDS
vhold_in hold_in 0 0.3
rhold_inp inp choke_inp 1meg noisy=0
lhold_inp choke_inp hold_in 1meg
rhold_inn inn choke_inn 1meg noisy=0
lhold_inn choke_inn hold_in 1meg
vbase base 0 0.54
vtarget target 0 0.6
bsense sense 0 v = (v(outp) + v(outn))/2
eservo hold_cm base sense target 200
rhold_cm cm choke_cm 1meg noisy=0
lhold_cm choke_cm hold_cm 1meg
"""

OTA_CONTROL = """.control
set num_threads=1
op
let cm_out = (v(outp) + v(outn))/2
echo "operating point cm_out $&cm_out"
ac dec 10 1 1g
write {name}_ac.raw v(outp) v(outn) v(inp_ota) v(inn) i(vsrc)
noise v(outp,outn) vsrc dec 10 10 1meg
setplot noise1
write {name}_noise.raw inoise_spectrum
tran 0.5n 400n 0 0.5n
write {name}_step.raw v(outp) v(outn)
{visits}
alter eoffset gain = -1
dc vsrc -{sweep} {sweep} {sweep_step}
write {name}_dc.raw v(outp) v(outn) v(inp_ota) v(inn)
quit
.endc
.end
"""


def visit(label, sign, magnitude, vdd):
    bits = [(magnitude >> shift) & 1 for shift in (3, 2, 1, 0)]
    lines = [f"alter @vtrim4[dc] = {vdd * sign}"] + [f"alter @vtrim{3 - index}[dc] = {vdd * bit}" for index, bit in enumerate(bits)]
    return lines + ["op", "let offset = -(v(inp_ota) - v(inn))", "let cm_out = (v(outp) + v(outn))/2",
                    f'echo "visit {label} offset $&offset cm_out $&cm_out"']


def trim_visits(vdd):
    lines = ["alter eoffset gain = -1"]
    for label, sign, magnitude in (("code0", 0, 0), ("positive15", 0, 15), ("negative15", 1, 15)):
        lines += visit(label, sign, magnitude, vdd)
    # the DC sweep that follows is at code 0
    lines += [f"alter @vtrim{index}[dc] = 0" for index in range(5)]
    return "\n".join(lines)


def ota1_network():
    text = OTA1_BENCH.read_text()
    network = text.split("\n.control", 1)[0]
    if SERIES not in network or "\n.control" not in text:
        raise BlockError(f"{OTA1_BENCH} no longer has its series source '{SERIES}' ahead of its control block")
    return network.replace(SERIES, SERVO)


MISC = """* MIM units, comparator and clock generator
vsupply vdd 0 {{vdd}}

* MIM UNITS
{units}

* COMPARATOR FROM RESET
vlclk lclk 0 pulse(0 {{vdd}} 0.2n 0.1n 0.1n 1 2)
vstep step 0 dc 0
bcp cinp 0 v = 0.6 + v(step)/2
bcn cinn 0 v = 0.6 - v(step)/2
xcomp cinp cinn lclk d db dout vdd 0 comparator
cdout dout 0 20f

* CLOCK GENERATOR
vclk clk_source 0 pulse(0 {{vdd}} 0 1n 1n 249n 500n)
rclk clk_source clk 100
vtest test 0 0
vd dd 0 0
vdb ddb 0 {{vdd}}
xclock clk test dd ddb p1 p1d p2 p2d p1di p1ds p2dp p2dn lclk_gen vdd 0 clockgen
clclk lclk_gen 0 20f

.control
set num_threads=1
op
ac lin 1 {frequency} {frequency}
write misc_ac.raw {currents}
tran 1n 2u
write misc_tran.raw v(p2)
{bisection}
quit
.endc
.end
"""

# The latch resolves within a few hundred ps at ff_hot. With steps of 0.2 ns and more, ngspice resolved inputs of
# up to 16 mV the wrong way there, so each decision runs from reset with 10 ps steps.
DECISION = """alter vstep dc = {level}
tran 0.01n 2.5n 0 0.01n
let decided = v(xcomp.outm)[length(time) - 1] lt v(xcomp.outp)[length(time) - 1]
echo "decision {label} $&decided"
"""


def bisection():
    """Control lines that check both ends of the comparator's range and bisect its threshold. Each tran makes a new
    current plot, so the bounds are kept as variables."""
    lines = [DECISION.format(level=-COMPARATOR_RANGE, label="low"), DECISION.format(level=COMPARATOR_RANGE, label="high"),
             f"set low = {-COMPARATOR_RANGE}", f"set high = {COMPARATOR_RANGE}", f"repeat {COMPARATOR_STEPS}",
             "let middle = ($low + $high)/2", 'set middle = "$&middle"', DECISION.format(level="$middle", label="middle"),
             "if decided > 0.5", "  set high = $middle", "else", "  set low = $middle", "end", "end",
             "let threshold = ($low + $high)/2", 'echo "comparator threshold $&threshold"']
    return "\n".join(lines)


# NETLIST
def mim_units(cells_text):
    """{capacitor name: [(w, l)] of its positive-side units} from the flattened macro."""
    ports = netlist.parse(TOP.read_text())[0]["boostmod"][0]
    text = "\n".join([cells_text, TOP.read_text(), f"xdut {' '.join(ports)} boostmod"])
    found = netlist.devices(text, r"cap_mim", parameters=True)
    units = {}
    for name, pattern in CAPACITORS.items():
        chosen = [device for device in found if re.match(pattern, device[0])]
        if not chosen:
            raise BlockError(f"no MIM unit of {name[:-2]} in the netlist (expected paths like {pattern})")
        try:
            units[name] = [(float(device[3]["w"]), float(device[3]["l"])) for device in chosen]
        except (KeyError, ValueError):
            raise BlockError(f"a MIM unit of {name[:-2]} has no numeric w and l") from None
    return units


def reference_span():
    levels = {}
    for name in ("vrefp", "vrefn"):
        match = re.search(rf"(?m)^{name}\s+\S+\s+0\s+([0-9.eE+-]+)\s*$", HARNESS.read_text())
        if not match:
            raise BlockError(f"{HARNESS} has no plain DC source {name}")
        levels[name] = float(match[1])
    return levels["vrefp"] - levels["vrefn"]


# READING THE RUNS
def crossing(frequency, magnitude, level):
    """First frequency at which magnitude falls through level, interpolated on log scales."""
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise BlockError(f"the gain never falls through {level:.4g} inside the sweep")
    index = below[0]
    x = np.log(frequency[index - 1: index + 1])
    y = np.log(magnitude[index - 1: index + 1])
    return float(np.exp(x[0] + (math.log(level) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def open_loop(vectors):
    """(frequency, complex gain from the OTA's inputs to its outputs, input current)."""
    frequency = np.real(rawfile.need(vectors, "frequency"))
    gain = (rawfile.need(vectors, "outp") - rawfile.need(vectors, "outn")) / (rawfile.need(vectors, "inp_ota") - rawfile.need(vectors, "inn"))
    if frequency.size < 10 or not np.all(np.isfinite(gain)):
        raise BlockError("the AC sweep is short or holds a gain that is not finite")
    return frequency, gain


def input_capacitance(vectors):
    """Per-side input capacitance at INPUT_FREQUENCY, as the half-circuit sees it."""
    frequency, _ = open_loop(vectors)
    index = int(np.argmin(np.abs(frequency - INPUT_FREQUENCY)))
    drive = rawfile.need(vectors, "inp_ota")[index] - rawfile.need(vectors, "inn")[index]
    current = rawfile.need(vectors, "i(vsrc)")[index]
    return float(abs(np.imag(current / drive)) / (2 * math.pi * frequency[index]) * 2)


def slew_rate(vectors):
    time = np.real(rawfile.need(vectors, "time"))
    difference = np.real(rawfile.need(vectors, "outp") - rawfile.need(vectors, "outn"))
    if time.size < 10 or time[-1] < 100e-9:
        raise BlockError("the step record is too short")
    grid = np.arange(time[0], time[-1], SLEW_WINDOW / 4)
    level = np.interp(grid, time, difference)
    slope = (level[4:] - level[:-4]) / SLEW_WINDOW
    return float(np.max(np.abs(slope)))


def noise_fit(vectors):
    """(white density, 1/f coefficient) fitted to the input-referred density over NOISE_FIT, in V^2/Hz and V^2."""
    frequency = np.real(rawfile.need(vectors, "frequency"))
    density = np.real(rawfile.need(vectors, "inoise_spectrum")) ** 2
    inside = (frequency >= NOISE_FIT[0]) & (frequency <= NOISE_FIT[1])
    if np.count_nonzero(inside) < 8 or not np.all(np.isfinite(density[inside])) or np.any(density[inside] <= 0):
        raise BlockError("the noise sweep does not cover the fit band with positive, finite densities")
    # relative least squares on S = W + K/f
    weight = 1 / density[inside]
    matrix = np.column_stack([np.ones(np.count_nonzero(inside)), 1 / frequency[inside]]) * weight[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, density[inside] * weight, rcond=None)
    if white <= 0 or flicker < 0:
        raise BlockError(f"the noise fit gave a white density of {white:.3g} and a 1/f coefficient of {flicker:.3g}")
    return float(white), float(flicker)


def transfer(vectors):
    """(differential output, differential input) of the DC sweep, in sweep order."""
    output = np.real(rawfile.need(vectors, "outp") - rawfile.need(vectors, "outn"))
    drive = np.real(rawfile.need(vectors, "inp_ota") - rawfile.need(vectors, "inn"))
    if output.size < 20 or not (np.all(np.isfinite(output)) and np.all(np.isfinite(drive))):
        raise BlockError("the DC sweep is short or holds a level that is not finite")
    if np.any(np.diff(drive) <= 0):
        raise BlockError("the DC sweep's differential input does not rise at every step")
    return output, drive


def output_limits(output, drive, a0):
    """(highest, lowest) differential output at which the incremental gain is still LIMIT_FRACTION of a0."""
    gain = np.gradient(output, drive)
    floor = LIMIT_FRACTION * a0
    middle = int(np.argmin(np.abs(output)))
    if gain[middle] < floor:
        raise BlockError(f"the incremental gain at zero output is {gain[middle]:.4g}, under {floor:.4g}")
    limits = []
    for step in (1, -1):
        index = middle
        while 0 <= index + step < output.size and gain[index + step] >= floor:
            index += step
        if not 0 <= index + step < output.size:
            raise BlockError(f"the incremental gain never falls under {floor:.4g} on the "
                             f"{'positive' if step > 0 else 'negative'} side of the sweep")
        inside, outside = index, index + step
        # the gain falls about exponentially near a limit
        share = math.log(gain[inside] / floor) / math.log(gain[inside] / max(gain[outside], 1e-9 * floor))
        limits.append(float(output[inside] + share * (output[outside] - output[inside])))
    return limits[0], limits[1]


def gain_curve(output, drive, a0, span=FIT_SPAN_V):
    """(k2, k3, worst relative error) of the large-signal gain fitted as a0 (1 - k2 y - k3 y^2) over |y| <= span.
    The large-signal gain is y over the input less its value at zero output, so the offset drops out."""
    offset = float(np.interp(0.0, output, drive))
    inside = (np.abs(output) <= span) & (np.abs(output) >= FIT_CORE_V)
    if np.count_nonzero(inside) < 8 or output[0] > -span or output[-1] < span:
        raise BlockError(f"the DC sweep does not cover +/-{span:g} V of output with enough points")
    y = output[inside]
    gain = y / (drive[inside] - offset)
    # relative least squares on 1 - A/a0 = k2 y + k3 y^2
    matrix = np.column_stack([y, y ** 2])
    (k2, k3), *_ = np.linalg.lstsq(matrix, 1.0 - gain / a0, rcond=None)
    fitted = a0 * (1.0 - k2 * y - k3 * y ** 2)
    return float(k2), float(k3), float(np.max(np.abs(fitted / gain - 1.0)))


VISIT = re.compile(r"(?m)^visit (\w+) offset (\S+) cm_out (\S+)")
OPERATING = re.compile(r"(?m)^operating point cm_out (\S+)")


def trim_offsets(output):
    visits = {label: (float(offset), float(cm)) for label, offset, cm in VISIT.findall(output)}
    missing = {"code0", "positive15", "negative15"} - set(visits)
    if missing:
        raise BlockError(f"the trim visits {', '.join(sorted(missing))} never reported")
    off = [f"{label} at {cm:.4f} V" for label, (_, cm) in visits.items() if abs(cm - 0.6) > 0.010]
    if off:
        raise BlockError("output common mode more than 10 mV from 0.60 V: " + ", ".join(off))
    return {label: offset for label, (offset, _) in visits.items()}


def operating_point(output, name):
    match = OPERATING.search(output)
    if not match:
        raise BlockError(f"{name}: the operating point was never reported")
    if "Transient op started" in output:
        raise BlockError(f"{name}: an operating point did not converge and ngspice fell back to a transient op")
    cm = float(match[1])
    if abs(cm - 0.6) > 0.010:
        raise BlockError(f"{name}: output common mode {cm:.4f} V, more than 10 mV from 0.60 V")


DECIDED = re.compile(r"(?m)^decision (low|high) (\S+)")
THRESHOLD = re.compile(r"(?m)^comparator threshold (\S+)")


def comparator_offset(output):
    """Input-referred offset (the decision is 1 for input + offset > 0) from the bisection that the deck printed."""
    ends = {label: float(value) for label, value in DECIDED.findall(output)}
    if set(ends) != {"low", "high"}:
        raise BlockError("the comparator's decisions at the ends of its range were not printed")
    if ends["low"] != 0 or ends["high"] != 1:
        raise BlockError(f"the comparator decided {ends['low']:g} at {-COMPARATOR_RANGE:g} V and {ends['high']:g} at "
                         f"{COMPARATOR_RANGE:g} V, so its threshold is outside the range or its sign is wrong")
    middles = len(re.findall(r"(?m)^decision middle ", output))
    if middles != COMPARATOR_STEPS:
        raise BlockError(f"the bisection printed {middles} decisions, {COMPARATOR_STEPS} expected")
    match = THRESHOLD.search(output)
    if not match:
        raise BlockError("the comparator threshold was not printed")
    return -float(match[1])


def phase_length(time, phase, vdd):
    above = phase > vdd / 2
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    rises, falls = rises[rises > 0], falls[falls > 0]

    def at(index):
        return time[index] + (vdd / 2 - phase[index]) * (time[index + 1] - time[index]) / (phase[index + 1] - phase[index])

    widths = [at(fall) - at(rise) for rise in rises for fall in falls[falls > rise][:1]]
    if len(widths) < 2:
        raise BlockError("the clock generator made fewer than two whole phase-2 pulses")
    return float(np.median(widths))


# RUNS
def run_deck(folder, name, text, header, cells):
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}: block parameters\n.include {header}\n.include {cells}\n{text}")
    try:
        output, _ = spicerun.run(deck, folder / f"{name}.log", minutes=5)
    except spicerun.SpiceError as error:
        raise BlockError(str(error)) from None
    return output


def read(folder, name):
    try:
        return rawfile.read(folder / name)
    except rawfile.RawError as error:
        raise BlockError(str(error)) from None


def ota(folder, name, network, header, cells, vdd, beta_of, visits=""):
    control = OTA_CONTROL.format(name=name, visits=visits, sweep=SWEEP_V, sweep_step=SWEEP_STEP_V)
    output = run_deck(folder, name, network + "\n" + control, header, cells)
    operating_point(output, name)
    ac = read(folder, f"{name}_ac.raw")
    frequency, gain = open_loop(ac)
    if np.real(gain[0]) <= 0:
        raise BlockError(f"{name}: the gain from the inputs to the outputs is not positive at {frequency[0]:g} Hz")
    magnitude = np.abs(gain)
    cp = input_capacitance(ac)
    white, flicker = noise_fit(read(folder, f"{name}_noise.raw"))
    found = {"a0": float(magnitude[0]), "unity": crossing(frequency, magnitude, 1.0), "cp": cp, "white": white,
             "flicker": flicker, "slew": slew_rate(read(folder, f"{name}_step.raw"))}
    found["tau"] = 1 / (2 * math.pi * crossing(frequency, magnitude * beta_of(cp), 1.0))
    level, drive = transfer(read(folder, f"{name}_dc.raw"))
    found["high"], found["low"] = output_limits(level, drive, found["a0"])
    if found["high"] <= FIT_SPAN_V or found["low"] >= -FIT_SPAN_V:
        raise BlockError(f"{name}: an output limit ({found['low']:.3f} V, {found['high']:.3f} V) is inside the "
                         f"+/-{FIT_SPAN_V:g} V of the gain fit")
    found["k2"], found["k3"], found["fit_error"] = gain_curve(level, drive, found["a0"])
    return found, output


def measure(folder):
    """{parameter: (value, source)} of the model at this corner; BlockError when a run or a reading fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        header, cells = spicerun.environment("SIGNOFF_HEADER"), reduce_netlist.bench_netlist(folder)
        vdd, temp = float(spicerun.environment("SIGNOFF_VDD")), float(spicerun.environment("SIGNOFF_TEMP"))
        cells_text = Path(cells).read_text()
    except (spicerun.SpiceError, netlist.NetlistError, OSError, ValueError) as error:
        raise BlockError(str(error)) from None
    units = mim_units(cells_text)
    sizes = sorted({size for found in units.values() for size in found})
    unit_lines = "\n".join(f"vcap{index} cap{index} 0 dc 0 ac 1\nxcap{index} cap{index} 0 sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}"
                           for index, (w, l) in enumerate(sizes))
    misc = MISC.format(units=unit_lines, bisection=bisection(), frequency=INPUT_FREQUENCY,
                       currents=" ".join(f"i(vcap{index})" for index in range(len(sizes))))
    misc_output = run_deck(folder, "misc", misc, header, cells)
    ac = read(folder, "misc_ac.raw")
    unit_c = {size: float(abs(np.imag(rawfile.need(ac, f"i(vcap{index})")[0]))) / (2 * math.pi * INPUT_FREQUENCY)
              for index, size in enumerate(sizes)}
    caps = {name: sum(unit_c[size] for size in found) for name, found in units.items()}
    tran = read(folder, "misc_tran.raw")
    time = np.real(rawfile.need(tran, "time"))

    def beta1(cp):
        return caps["ci1_f"] / (caps["ci1_f"] + caps["cs1_f"] + caps["cg_f"] + cp)

    def beta2(cp):
        return caps["ci2_f"] / (caps["ci2_f"] + caps["cs2a_f"] + caps["cs2b_f"] + cp)

    first, output1 = ota(folder, "ota1", ota1_network(), header, cells, vdd, beta1, trim_visits(vdd))
    offsets = trim_offsets(output1)
    second, _ = ota(folder, "ota2", OTA2, header, cells, vdd, beta2)
    mim = f"netlist MIM units x the unit capacitance at this corner (.ac at {INPUT_FREQUENCY:g} Hz, misc.sp)"
    found = {"temp_c": (temp, "SIGNOFF_TEMP"), "vref_v": (reference_span(), "refp - refn of benches/harness.spice")}
    for name in CAPACITORS:
        found[name] = (caps[name], f"{len(units[name])} {mim}")
    for index, (block, values) in enumerate((("ota1", first), ("ota2", second)), start=1):
        deck = f"{block}.sp"
        found[f"cp{index}_f"] = (values["cp"], f"{block} input current at {INPUT_FREQUENCY:g} Hz, half circuit (.ac, {deck}); wiring left out")
        found[f"a0_{index}"] = (values["a0"], f"{block} inputs to outputs at 1 Hz in its phase-2 network (.ac, {deck})")
        found[f"tau{index}_s"] = (values["tau"], f"1/(2 pi f) where the loop gain with the netlist's feedback factor is 1 (.ac, {deck})")
        found[f"slew{index}_vps"] = (values["slew"], f"largest output slope after a {STEP_V:g} V input step (.tran, {deck})")
        fit = f"a0_{index} (1 - k2 y - k3 y^2) fitted to y/vin for {FIT_CORE_V:g} V <= |y| <= {FIT_SPAN_V:g} V"
        found[f"k2_{index}"] = (values["k2"], f"{fit} (.dc, {deck})")
        found[f"k3_{index}"] = (values["k3"], f"the same fit, worst gain error {100 * values['fit_error']:.3f} % (.dc, {deck})")
        for side in ("high", "low"):
            found[f"limit{index}_{side}_v"] = (values[side], f"{block} output where the incremental gain falls under "
                                                             f"{LIMIT_FRACTION:g} a0 (.dc, {deck})")
        found[f"{block}_white_v2hz"] = (values["white"], f"input-referred density fitted as W + K/f, {NOISE_FIT[0]:g} Hz to {NOISE_FIT[1]:g} Hz (.noise, {deck})")
    found["ota1_flicker_v2"] = (first["flicker"], "K of the same fit (.noise, ota1.sp)")
    found["ota1_unity_hz"] = (first["unity"], "ota1 open-loop gain of 1 (.ac, ota1.sp)")
    found["ota1_offset_v"] = (offsets["code0"], "ota1 offset servo at code 0 (.op, ota1.sp)")
    found["trim_step_v"] = ((offsets["positive15"] - offsets["negative15"]) / 30,
                            "ota1 offset servo, (trim4=0 code 15 - trim4=1 code 15)/30 (.op, ota1.sp)")
    found["comparator_offset_v"] = (comparator_offset(misc_output),
                                    f"bisection of {COMPARATOR_STEPS} decisions from reset, 10 ps steps (.tran, misc.sp)")
    found["phase_s"] = (phase_length(time, np.real(rawfile.need(tran, "p2")), vdd), "median phase-2 width of clockgen (.tran, misc.sp)")
    bad = [name for name, (value, _) in found.items() if not math.isfinite(value)]
    if bad or set(found) != set(NAMES):
        raise BlockError(f"parameters not finite or not all found: {', '.join(bad or sorted(set(NAMES) ^ set(found)))}")
    return found


def report(found):
    """Lines that name every parameter, its value and its run."""
    return [f"* parameter {name} = {value:.6g} from {source}" for name, (value, source) in found.items()]


if __name__ == "__main__":
    try:
        measured = measure(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except BlockError as error:
        print(f"block_params: error: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(report(measured)))
