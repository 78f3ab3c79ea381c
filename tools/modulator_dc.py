"""Whole macro on transistors for 160 clocks at a DC input: density error and power, then the model at the same
input with this corner's block parameters."""

import os
import re
import sys
from pathlib import Path

import numpy as np

import block_params
import charge_balance
import density
import model
import netlist
import rawfile
import reduce_netlist
import spicerun

PERIOD = 500e-9
MODEL_SEED = 20262
CLOCKS = density.SETTLE + density.COUNT
# pin probe: pin node
POWER_PINS = {"vsense_vdd": "vdd", "vsense_refp": "refp", "vsense_refn": "refn", "vsense_ibias": "ibias"}
TRACES = ["clk", "dout", "xdut.y1p", "xdut.y1n", "xdut.y2p", "xdut.y2n", "xdut.g1", "xdut.vcmi", "xdut.vcmo"]
INTEGRATORS = ["y1p", "y1n", "y2p", "y2n"]
SETTLE_WINDOW = 20e-9
# The run goes a little past the last counted clock, so the rise of clk that ends its phase 2 is in the record.
OVERRUN = 5e-9
# trtol 14 (7 by default) doubles the truncation error allowed in a step, which saves about a third of the time
# points, nearly all in the 20 ns after each clock edge. Device bypass and a looser chgtol would save as much
# again, but against a run at reltol 1e-4 they moved the power by up to 1 % and raised the y1 settling figures
# tenfold, so they are left out.
OPTIONS = "method=gear klu reltol=2e-3 abstol=1e-10 vntol=1e-5 trtol=14"
# With these options the StrongARM latch regenerated across one or two long steps at ff_hot and resolved inputs of
# up to 31 mV the wrong way. A bench-only PWL source puts breakpoints across the window in which lclk rises and the
# latch regenerates, because ngspice cuts its step at each breakpoint. The window is placed from the lclk delay of
# a short clock generator run at the same corner. Breakpoints 0.4 ns apart still left 0.24 mV decisions wrong.
MARK_SPACING = 0.2e-9
WINDOW_BEFORE = 1e-9
WINDOW_AFTER = 2e-9
DECISION_READ = 2e-9              # y2 is read this long after each rise of clk
DECISION_MARGIN = 1e-4            # a disagreement counts above this |y2|

DECK = """* whole macro at a DC input
.include {header}
.include {netlist}
.include {root}/cells/boostmod.spice
.include {root}/benches/harness.spice
xdut vdd vss inp inn refp refn ibias clk test trim4 trim3 trim2 trim1 trim0 dout boostmod
.param vin_fs={vin_fs} trim_sign={trim_sign} trim_magnitude={trim_magnitude} test_level={test}
vsupply supply 0 {{vdd}}
vtest test 0 {{vdd*test_level}}
* The transient starts from the nominal common mode: OTA inputs at VCMI and CMFB nodes near their settled
* levels, which .ic forces only in the initial operating point. Both integrators start at zero state too,
* because with the inputs forced alone any OTA offset or trim code drove y1 to a rail in that operating point,
* and working the charge off biased the count by more than a trim step.
{marks}
.ic v(xdut.x1p)=0.3 v(xdut.x1n)=0.3 v(xdut.x2p)=0.3 v(xdut.x2n)=0.3 v(xdut.cmc1)=0.5 v(xdut.cmc2)=0.54
+ v(xdut.y1p)=0.6 v(xdut.y1n)=0.6 v(xdut.y2p)=0.6 v(xdut.y2n)=0.6
.options {options}
.control
set num_threads=1
save {saves}
tran 10n {stop} 0 10n
rusage all
write modulator.raw
quit
.endc
.end
"""


LATCH_DECK = """* clock generator and comparator, lclk delay
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vclk clk_source 0 pulse(0 {{vdd}} 0 1n 1n 249n 500n)
rclk clk_source clk 100
vtest test 0 0
vinp inp 0 0.605
vinn inn 0 0.595
xclock clk test d db p1 p1d p2 p2d p1di p1ds p2dp p2dn lclk vdd 0 clockgen
xcomp inp inn lclk d db dout vdd 0 comparator
cdout dout 0 20f
.options {options}
.control
set num_threads=1
save v(clk) v(lclk)
tran 20p {stop} 0 20p
write latch.raw
quit
.endc
.end
"""
# The run ends just after lclk rises in the second clock, because the first one starts from the operating point.
LATCH_STOP = PERIOD + 30e-9


class MeasureError(Exception):
    pass


def latch_delay(time, clock, latch_clock, threshold):
    """Median delay from each rise of clk to the next rise of lclk, leaving out the first clock."""
    time, (clock, latch_clock) = signals(time, clock, latch_clock)
    try:
        rises = density.crossings(time, clock, threshold, rising=True)
        latch_rises = density.crossings(time, latch_clock, threshold, rising=True)
    except density.DensityError as error:
        raise MeasureError(str(error)) from None
    delays = []
    for rise in rises[1:]:
        later = latch_rises[(latch_rises > rise) & (latch_rises < rise + PERIOD / 2)]
        if later.size:
            delays.append(later[0] - rise)
    if len(delays) < 1 or len(delays) < rises.size - 1:
        raise MeasureError(f"lclk rose after {len(delays)} of {max(rises.size - 1, 0)} rises of clk")
    return float(np.median(delays))


def breakpoint_source(edge):
    """A bench-only PWL source whose corners repeat every period from WINDOW_BEFORE ahead of edge to WINDOW_AFTER
    past it or up to one spacing later, edge being the time of lclk's rise within the period."""
    first, last = edge - WINDOW_BEFORE, edge + WINDOW_AFTER
    if first <= 0 or last >= PERIOD / 2:
        raise MeasureError(f"lclk rises {edge * 1e9:.3f} ns into the period, outside the first half")
    marks = first + MARK_SPACING * np.arange(int(np.ceil((last - first) / MARK_SPACING - 1e-6)) + 1)
    corners = " ".join(f"{mark * 1e9:.4f}n {index % 2}" for index, mark in enumerate(marks))
    return f"vmarks marks 0 pwl(0 0 {corners} {PERIOD * 1e9:g}n 0) r=0"


def wrong_decisions(time, clock, dout, y2p, y2n, threshold, start=density.SETTLE * PERIOD, stop=CLOCKS * PERIOD,
                    margin=DECISION_MARGIN):
    """(disagreements, largest |y2| among them, its clock, clocks counted) of the comparator's decisions against the
    sign of y2 read DECISION_READ after each rise of clk in start..stop. A decision is dout at the next fall of
    clk, where the density reads it."""
    time, (clock, dout, y2p, y2n) = signals(time, clock, dout, y2p, y2n)
    try:
        rises = density.crossings(time, clock, threshold, rising=True)
        falls = density.crossings(time, clock, threshold)
    except density.DensityError as error:
        raise MeasureError(str(error)) from None
    rises = rises[(rises >= start) & (rises < stop)]
    if rises.size == 0:
        raise MeasureError("no rise of clk in the counted clocks")
    expected = round((stop - start) / PERIOD)
    if rises.size != expected:
        raise MeasureError(f"{rises.size} rises of clk in the counted clocks, {expected} expected")
    following = np.searchsorted(falls, rises)
    if following[-1] >= falls.size or np.any(falls[following] - rises > PERIOD / 2 + PERIOD / 4):
        raise MeasureError("a counted rise of clk has no fall after it in the record")
    y2 = np.interp(rises + DECISION_READ, time, y2p - y2n)
    decided = np.interp(falls[following], time, dout) > threshold
    wrong = (decided != (y2 > 0)) & (np.abs(y2) > margin)
    if not np.any(wrong):
        return 0, 0.0, None, int(rises.size)
    index = np.nonzero(wrong)[0][np.argmax(np.abs(y2[wrong]))]
    return int(np.count_nonzero(wrong)), float(abs(y2[index])), int(rises[index] // PERIOD), int(rises.size)


def phase_ends(time, clock, threshold, start, stop):
    """(end times, phase numbers) of the phases that begin in start..stop. Phase 1 (clk high) ends where clk falls
    through threshold and phase 2 where it rises; a phase counts by its end, which lies a quarter period or more
    after start and at most a quarter period after stop."""
    try:
        falls = density.crossings(time, clock, threshold)
        rises = density.crossings(time, clock, threshold, rising=True)
    except density.DensityError as error:
        raise MeasureError(str(error)) from None
    ends = np.concatenate([falls, rises])
    phases = np.concatenate([np.ones(falls.size, int), np.full(rises.size, 2)])
    inside = (ends >= start + PERIOD / 4) & (ends <= stop + PERIOD / 4)
    order = np.argsort(ends[inside])
    ends, phases = ends[inside][order], phases[inside][order]
    expected = 2 * round((stop - start) / PERIOD)
    if ends.size != expected:
        raise MeasureError(f"{ends.size} phase ends between {start:.4g} s and {stop:.4g} s, {expected} expected")
    return ends, phases


def signals(time, *vectors):
    time = np.asarray(time, float)
    found = [np.asarray(vector, float) for vector in vectors]
    if time.size < 2 or any(vector.size != time.size for vector in found):
        raise MeasureError("time and node vectors are empty or of unequal length")
    if not all(np.all(np.isfinite(vector)) for vector in (time, *found)):
        raise MeasureError("a node vector holds a value that is not finite")
    return time, found


def last_points(time, ends):
    """Index of the last time point at or before each phase end. A phase is read there rather than interpolated
    at the crossing, because a long step across the clock edge would mix the next phase's response into it."""
    if ends.size == 0 or ends[0] < time[0] or ends[-1] > time[-1]:
        raise MeasureError("the record does not cover every phase end")
    return np.searchsorted(time, ends, side="right") - 1


def settle_changes(time, positive, negative, ends, window=SETTLE_WINDOW):
    """Common-mode and differential change of a pair over the last window of each phase (end minus start)."""
    time, (positive, negative) = signals(time, positive, negative)
    last = last_points(time, ends)
    if time[last[0]] - window < time[0]:
        raise MeasureError("the record does not cover the settling window of every phase")
    if np.any(np.diff(ends) <= window):
        raise MeasureError(f"a phase is shorter than the {window * 1e9:.0f} ns settling window")
    common = (positive + negative) / 2
    difference = positive - negative
    changes = []
    for trace in (common, difference):
        changes.append(trace[last] - np.interp(time[last] - window, time, trace))
    return changes[0], changes[1]


def worst(values, ends, phases, phase):
    """(largest magnitude, its clock index) among the values of one phase."""
    chosen = np.nonzero(phases == phase)[0]
    if chosen.size == 0:
        raise MeasureError(f"no phase {phase} end to measure")
    index = chosen[np.argmax(np.abs(values[chosen]))]
    return float(abs(values[index])), int(round(ends[index] / PERIOD - (0.5 if phase == 1 else 1.0)))


def end_levels(time, trace, ends, phases):
    """{phase: (lowest, highest)} of a node at the ends of the phases."""
    time, (trace,) = signals(time, trace)
    levels = trace[last_points(time, ends)]
    found = {}
    for phase in (1, 2):
        chosen = levels[phases == phase]
        if chosen.size == 0:
            raise MeasureError(f"no phase {phase} end to measure")
        found[phase] = (float(chosen.min()), float(chosen.max()))
    return found


def integrators(vectors, vdd, start=density.SETTLE * PERIOD, stop=CLOCKS * PERIOD):
    """Peak distance from 0.6 V, phase-end levels and y1 settling changes of the integrator outputs over the
    counted clocks."""
    time, traces = signals(rawfile.need(vectors, "time"), *(rawfile.need(vectors, f"xdut.{name}") for name in INTEGRATORS))
    traces = dict(zip(INTEGRATORS, traces))
    counted = (time >= start) & (time <= stop)
    peaks = {name: float(np.max(np.abs(trace[counted] - 0.6))) for name, trace in traces.items()}
    ends, phases = phase_ends(time, rawfile.need(vectors, "clk"), vdd / 2, start, stop)
    levels = {name: end_levels(time, trace, ends, phases) for name, trace in traces.items()}
    common, difference = settle_changes(time, traces["y1p"], traces["y1n"], ends)
    settling = {(kind, phase): worst(values, ends, phases, phase)
                for kind, values in (("common mode", common), ("differential", difference)) for phase in (1, 2)}
    return peaks, levels, settling


def transient_counts(output):
    """Time points, rejected steps and iterations that rusage printed, as a report line, or None."""
    found = {key: re.search(rf"(?m)^{key} = (\d+)", output) for key in ("Accepted timepoints", "Rejected timepoints", "Transient iterations")}
    if not all(found.values()):
        return None
    accepted, rejected, iterations = (int(match[1]) for match in found.values())
    return f"* ngspice transient: {accepted} time points, {rejected} rejected steps, {iterations} iterations"


def recorded_decisions(vectors, vdd, start=density.SETTLE * PERIOD, stop=CLOCKS * PERIOD):
    return wrong_decisions(*(rawfile.need(vectors, name) for name in ("time", "clk", "dout", "xdut.y2p", "xdut.y2n")), vdd / 2,
                           start, stop)


def average(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise density.DensityError("the power window holds no time points")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def main():
    try:
        folder = Path(spicerun.environment("SIGNOFF_DIR"))
        vdd = float(spicerun.environment("SIGNOFF_VDD"))
        vin_fs = float(spicerun.environment("SIGNOFF_VIN_FS"))
        # test mode and trim code stay 0 unless a recorded run sets them
        mode = {name: int(float(os.environ.get(f"SIGNOFF_{name.upper()}", 0))) for name in ("test", "trim_sign", "trim_magnitude")}
        # a recorded run may ask for a longer record, whose plain density after settling is printed too
        clocks = max(CLOCKS, int(float(os.environ.get("SIGNOFF_RECORD_CLOCKS", CLOCKS))))
        saves = " ".join([f"v({name})" for name in TRACES] + [f"v({pin})" for pin in POWER_PINS.values()]
                         + [f"i({probe})" for probe in POWER_PINS])
        header, cells = spicerun.environment("SIGNOFF_HEADER"), spicerun.environment("SIGNOFF_NETLIST")

        # LCLK DELAY
        deck = folder / "latch.sp"
        deck.write_text(LATCH_DECK.format(header=header, netlist=cells, options=OPTIONS, stop=f"{LATCH_STOP:.6g}"))
        _, latch_cpu = spicerun.run(deck, folder / "latch.log")
        latch = rawfile.read(folder / "latch.raw")
        latch_time, latch_clock = rawfile.need(latch, "time"), rawfile.need(latch, "clk")
        delay = latch_delay(latch_time, latch_clock, rawfile.need(latch, "lclk"), vdd / 2)
        edge = float(np.median(density.crossings(latch_time, latch_clock, vdd / 2, rising=True) % PERIOD)) + delay
        marks = breakpoint_source(edge)

        # WHOLE MACRO
        deck = folder / "modulator.sp"
        deck.write_text(DECK.format(header=header, netlist=reduce_netlist.bench_netlist(folder), root=spicerun.ROOT, vin_fs=vin_fs,
                                    saves=saves, options=OPTIONS,
                                    marks=marks, **mode, stop=f"{clocks * PERIOD + OVERRUN:.6g}"))
        output, cpu = spicerun.run(deck, folder / "modulator.log")
        vectors = rawfile.read(folder / "modulator.raw")
        time = rawfile.need(vectors, "time")
        decisions = recorded_decisions(vectors, vdd)
        bits = density.sample_bits(time, rawfile.need(vectors, "clk"), rawfile.need(vectors, "dout"), vdd / 2)
        weighted = density.weighted_density(bits)
        start = density.SETTLE * PERIOD
        power = sum(average(time, rawfile.need(vectors, pin) * rawfile.need(vectors, f"i({probe})"), start, CLOCKS * PERIOD)
                    for probe, pin in POWER_PINS.items())
        peaks, levels, settling = integrators(vectors, vdd)
        clock = rawfile.need(vectors, "clk")
        y1 = rawfile.need(vectors, "xdut.y1p") - rawfile.need(vectors, "xdut.y1n")
        full_scale = float(np.mean(rawfile.need(vectors, "refp") - rawfile.need(vectors, "refn")))
        balanced = charge_balance.corrected_density(bits, charge_balance.states(time, clock, y1, vdd / 2, CLOCKS), full_scale)

        # MODEL AT THE SAME INPUT
        measured = block_params.measure(folder / "blocks")
        parameters = {name: value for name, (value, _) in measured.items()}
        code = 16 * mode["trim_sign"] + mode["trim_magnitude"]
        modelled = model.dc_density(parameters, vin_fs, folder / "model", MODEL_SEED, test=mode["test"], trim=code)
    except (spicerun.SpiceError, rawfile.RawError, density.DensityError, MeasureError, charge_balance.BalanceError,
            block_params.BlockError, model.ModelError, netlist.NetlistError, ValueError) as error:
        print(f"modulator_dc: error: {error}", file=sys.stderr)
        return 1
    print(f"* transistors, {os.environ.get('SIGNOFF_CORNER', '?')}, vin_fs {vin_fs:g}, test {mode['test']}, trim4 {mode['trim_sign']} "
          f"magnitude {mode['trim_magnitude']}: {bits.size} clocks, {int(bits.sum())} ones, ngspice CPU {cpu:.1f} s")
    if counts := transient_counts(output):
        print(counts)
    print(f"* lclk rises {delay * 1e9:.3f} ns after clk ({latch_cpu:.1f} CPU-s, 20 ps steps); breakpoints every "
          f"{MARK_SPACING * 1e9:g} ns from {(edge - WINDOW_BEFORE) * 1e9:.2f} to {(edge + WINDOW_AFTER) * 1e9:.2f} ns into each period")
    wrong, largest, worst_clock, counted = decisions
    print(f"* decisions against the sign of y2 {DECISION_READ * 1e9:g} ns after each rise of clk, margin {DECISION_MARGIN * 1e3:g} mV: "
          f"{wrong} of {counted} counted clocks disagree" + (f", largest |y2| {largest * 1e3:.3f} mV (clock {worst_clock})" if wrong else ""))
    print("* integrator swing from 0.6 V after settling: " + ", ".join(f"{name} {value * 1e3:.1f} mV" for name, value in peaks.items()))
    print(f"* integrator levels at the phase ends of clocks {density.SETTLE} to {CLOCKS} (switch window 0.25 to 0.75 V):")
    for name, found in levels.items():
        print(f"*   {name}: end of phase 1 {found[1][0]:.4f} to {found[1][1]:.4f} V, end of phase 2 {found[2][0]:.4f} to {found[2][1]:.4f} V")
    print(f"* y1 change over the last {SETTLE_WINDOW * 1e9:.0f} ns of each phase, clocks {density.SETTLE} to {CLOCKS}:")
    for (kind, phase), (value, clock) in settling.items():
        print(f"*   {kind}, phase {phase}: worst {value * 1e3:.4f} mV (clock {clock})")
    if clocks > CLOCKS:
        tail = bits[density.SETTLE:]
        print(f"* plain density over clocks {density.SETTLE} to {bits.size}: {2 * tail.mean() - 1:.5f} ({int(tail.sum())} ones of {tail.size})")
    print(f"* density corrected by the change of integrator 1 over the counted clocks: {balanced:.5f}")
    print("\n".join(block_params.report(measured)))
    print(f"* model, seed {MODEL_SEED}, same input, mode and clocks: weighted density {modelled:.5f}")
    print(f"density = {weighted:.5f}")
    print(f"density_error_pct = {density.error_pct(weighted, vin_fs):.4f}")
    print(f"model_error_pct = {100 * abs(modelled - weighted):.4f}")
    print(f"power_uw = {power * 1e6:.2f}")
    print(f"y1_cm_settle_mv = {max(settling[('common mode', 1)][0], settling[('common mode', 2)][0]) * 1e3:.4f}")
    print(f"y1_diff_settle_mv = {max(settling[('differential', 1)][0], settling[('differential', 2)][0]) * 1e3:.4f}")
    print(f"balanced_density = {balanced:.5f}")
    print(f"wrong_decisions = {wrong}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
