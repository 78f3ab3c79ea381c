"""Step response of ota1's CMFB reference loop, read from the clock-averaged output common-mode error."""

import argparse
import os
import sys

import numpy as np

import rawfile

BASELINE_CLOCKS = 4       # before the step, and at the end of the record
SETTLING_BAND = 0.10      # of the peak deviation
OVERSHOOT_LIMIT = 25.0    # percent
MIN_PEAK = 1e-4           # volts; a smaller deviation shows nothing of the loop


class PostError(Exception):
    pass


def rising_edges(time, clock):
    """Times at which the clock crosses half its swing upwards, interpolated between points."""
    middle = (float(np.max(clock)) + float(np.min(clock))) / 2
    if float(np.max(clock)) - float(np.min(clock)) < 0.1:
        raise PostError("the clock does not switch")
    index = np.nonzero((clock[:-1] < middle) & (clock[1:] >= middle))[0]
    fraction = (middle - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_means(time, values, edges):
    """Time-weighted mean of values over each clock from one rising edge to the next."""
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        grid = np.concatenate([[start], time[inside], [stop]])
        means.append(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))
    return np.array(means)


def step_response(time, clock, common_mode, reference, step, side=0):
    """Figures of the clock-averaged error of common_mode from reference after a step at time step.

    side (+1 or -1) names the sign of the loop's own deviation, and the peak is then the largest deviation of that
    sign, so a kick of the other sign that the step couples into its own clock is not read as the peak. With side 0
    the peak is the largest deviation of either sign. Returns a dict: peak_mv (signed), overshoot_pct, settling_clocks, residual_mv, period_s, and the per-clock
    deviations (response_mv) from the error before the step."""
    arrays = [np.asarray(item, float) for item in (time, clock, common_mode, reference)]
    if len({item.size for item in arrays}) != 1 or arrays[0].size < 2:
        raise PostError("the vectors are empty or of unequal length")
    if not all(np.all(np.isfinite(item)) for item in arrays):
        raise PostError("a vector holds a value that is not finite")
    time, clock, common_mode, reference = arrays
    if np.any(np.diff(time) <= 0):
        raise PostError("time does not increase")
    edges = rising_edges(time, clock)
    error = clock_means(time, common_mode - reference, edges)
    # A clock that holds the step in its first or last 5 % still counts as after or before it.
    slack = 0.05 * float(np.median(np.diff(edges)))
    before = np.nonzero(edges[1:] <= step + slack)[0]
    after = np.nonzero(edges[:-1] >= step - slack)[0]
    if before.size < BASELINE_CLOCKS or after.size < 3 * BASELINE_CLOCKS:
        raise PostError(f"the record holds {before.size} whole clocks before the step and {after.size} after, "
                        f"at least {BASELINE_CLOCKS} and {3 * BASELINE_CLOCKS} are needed")
    baseline = float(np.mean(error[before[-BASELINE_CLOCKS:]]))
    response = error[after] - baseline
    if side not in (-1, 0, 1):
        raise PostError(f"side must be -1, 0 or +1, not {side}")
    peak_index = int(np.argmax(side * response if side else np.abs(response)))
    peak = float(response[peak_index])
    if abs(peak) < MIN_PEAK:
        raise PostError(f"the step moved the output common mode by only {peak * 1e3:.3f} mV")
    overshoot = max(0.0, float(np.max(-np.sign(peak) * response[peak_index:])) / abs(peak))
    outside = np.nonzero(np.abs(response) > SETTLING_BAND * abs(peak))[0]
    settling = int(outside[-1]) + 1
    return {"peak_mv": peak * 1e3, "overshoot_pct": 100 * overshoot, "settling_clocks": settling,
            "residual_mv": float(np.mean(response[-BASELINE_CLOCKS:])) * 1e3, "clocks_after": int(after.size),
            "period_s": float(np.median(np.diff(edges))), "response_mv": response * 1e3}


def stable(found):
    """The loop counts as stable when the deviation has settled into the band before the last clocks of the record
    and its overshoot is within the limit."""
    return found["overshoot_pct"] <= OVERSHOOT_LIMIT and found["settling_clocks"] <= found["clocks_after"] - BASELINE_CLOCKS


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--raw", default="cmfb_ref_step.raw")
    parser.add_argument("--step", type=float, default=8e-6, help="time of the step in seconds")
    args = parser.parse_args(argv)
    try:
        vectors = rawfile.read(os.path.join(args.dir, args.raw))
        time, clock = rawfile.need(vectors, "time"), rawfile.need(vectors, "clk")
        common_mode = (rawfile.need(vectors, "xdut.y1p") + rawfile.need(vectors, "xdut.y1n")) / 2
        reference = rawfile.need(vectors, "xdut.vcmo")
        vref = rawfile.need(vectors, "xdut.xota1.vref")
        edges = rising_edges(time, clock)
        levels = clock_means(time, vref, edges)
        before = levels[np.nonzero(edges[1:] <= args.step)[0][-1]]
        # The reference amplifier integrates the common-mode error into vref, so vref's net move has the sign of
        # the error that the loop itself carried after the step.
        moved = float(levels[-1] - before)
        if abs(moved) < MIN_PEAK:
            raise PostError(f"vref moved by only {moved * 1e3:.3f} mV, so the loop's side of the step is unknown")
        found = step_response(time, clock, common_mode, reference, args.step, side=int(np.sign(moved)))
    except (rawfile.RawError, PostError) as error:
        print(f"cmfb_ref_post: error: {error}", file=sys.stderr)
        return 1
    period = found["period_s"]
    print("* output common-mode deviation from its level before the step, clock by clock (mV): "
          + " ".join(f"{value:.3f}" for value in found["response_mv"]))
    print(f"* vref {before:.4f} V before the step and {levels[-1]:.4f} V at the end")
    verdict = "stable" if stable(found) else "not stable"
    print(f"* {verdict}: overshoot within {OVERSHOOT_LIMIT:.0f} % and settled to {100 * SETTLING_BAND:.0f} % of the "
          f"peak at least {BASELINE_CLOCKS} clocks before the end of the record")
    print(f"peak_mv = {found['peak_mv']:.3f}")
    print(f"overshoot_pct = {found['overshoot_pct']:.2f}")
    print(f"settling_clocks = {found['settling_clocks']}")
    print(f"settling_us = {found['settling_clocks'] * period * 1e6:.3f}")
    print(f"residual_mv = {found['residual_mv']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
