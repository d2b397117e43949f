#!/usr/bin/env python3
"""Figures of the CUNIS benches from the waveforms that their decks write with wrdata."""

import argparse
import math
import os
import sys
from pathlib import Path

GAIN = 1.5          # C1/C3, for referring output offsets to the input
READINGS = 12       # phi1 holds that make one offset reading
SETTLE_TOLERANCE = 1e-3
SETTLE_PHASE_MIN = 200e-9   # the settling bench stretches its first integrating phase beyond this
SETTLED_WINDOW = 10e-9      # end of that phase, averaged for the settled value
EDGE_GUARD = 2e-9           # before phi2 falls, where the clock edge already couples into vout
HOLD_SHARE = 0.2    # phi1 hold window, as shares of the period before the falling clock edge
HOLD_GUARD = 0.02
TRIM_BITS = ("trim5", "trim4", "trim3", "trim2", "trim1", "trim0")
CAL_UNIT_CODES = 0.5   # the calibration unit sits on fold_n, half a step toward lower codes
NOMINAL_STEP_MV = 0.53  # trim step at the filter input, typical
RAMP_LIMIT = 0.3    # V from vref, beyond which the search ramp is no longer linear


class MeasureError(Exception):
    pass


# WAVEFORM FILES

def _short_name(word):
    """v(xdut.phi2) and phi2 name the same column."""
    word = word.lower()
    if word.startswith("v(") and word.endswith(")"):
        word = word[2:-1]
    return word.rpartition(".")[2]


def load(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = [_short_name(word) for word in lines[0].split()]
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(header)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    time = columns.get(header[0], [])
    if len(time) < 3:
        raise MeasureError(f"{path}: fewer than three time points")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    columns["time"] = time
    if missing := [name for name in names if name.lower() not in columns]:
        raise MeasureError(f"{path}: no column {', '.join(missing)}; it has {', '.join(header)}")
    return columns


# EDGES AND PERIOD MEANS

def crossings(time, values, level, rising=True):
    """Interpolated times at which values pass level upward (or downward)."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def first_after(times, moment, what):
    later = [one for one in times if one > moment]
    if not later:
        raise MeasureError(f"no {what} after {moment:.4g} s")
    return later[0]


def _value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if time[middle] <= moment else (low, middle)
    if time[high] == time[low]:
        return values[high]
    share = (moment - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def mean_between(time, values, start, stop):
    """Time average of a piecewise-linear waveform from start to stop."""
    if not stop > start:
        raise MeasureError("an averaging window needs stop after start")
    points = [(start, _value_at(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, _value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def period_means(time, values, edges):
    """Mean of values over each whole clock period between successive edges."""
    return [mean_between(time, values, start, stop) for start, stop in zip(edges, edges[1:])]


def hold_means(time, values, edges, falls, share=HOLD_SHARE, guard=HOLD_GUARD):
    """Mean of values over the end of the phi1 hold in each clock period between successive rising edges.

    The output is valid at the end of phi2 and through phi1, which lasts while clk is high. The window
    closes just before clk falls and starts well after the kick of the phases changing over.
    """
    found = []
    for start, stop in zip(edges, edges[1:]):
        inside = [fall for fall in falls if start < fall < stop]
        if len(inside) != 1:
            raise MeasureError(f"the clock period from {start:.4g} s has {len(inside)} falling edges")
        period = stop - start
        found.append(mean_between(time, values, inside[0] - share * period, inside[0] - guard * period))
    return found


# FIRST-ORDER RESPONSE

def _line(abscissae, ordinates):
    """Least-squares (slope, intercept)."""
    count = len(abscissae)
    mean_x, mean_y = sum(abscissae) / count, sum(ordinates) / count
    spread = sum((x - mean_x) ** 2 for x in abscissae)
    if spread == 0:
        raise MeasureError("a line needs two distinct abscissae")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(abscissae, ordinates)) / spread
    return slope, mean_y - slope * mean_x


def fit_first_order(sequence):
    """Fit y(k) = final + (y(0) - final) p^k by least squares on y(k+1) = p y(k) + c. Returns (final, p)."""
    if len(sequence) < 4:
        raise MeasureError(f"a first-order fit needs four readings or more, not {len(sequence)}")
    if max(sequence[:-1]) == min(sequence[:-1]):
        raise MeasureError("the readings do not move, so no pole can be fitted")
    pole, intercept = _line(sequence[:-1], sequence[1:])
    if not 0 < pole < 1:
        raise MeasureError(f"the fitted pole {pole:.4g} is not a settling one")
    return intercept / (1 - pole), pole


def settled_value(sequence, floor=20e-6):
    """Final value of readings that settle at first order, or their last mean once they move less than floor."""
    if len(sequence) >= 3 and max(sequence) - min(sequence) < floor:
        return sum(sequence[-3:]) / 3
    return fit_first_order(sequence)[0]


def corner_hz(pole, rate):
    """-3 dB frequency of H(z) = b / (1 - p z^-1) at sample rate."""
    if not 0 < pole < 1:
        raise MeasureError(f"the pole {pole:.4g} is not a settling one")
    cosine = (1 + pole ** 2 - 2 * (1 - pole) ** 2) / (2 * pole)
    if not -1 <= cosine <= 1:
        raise MeasureError(f"the pole {pole:.4g} has no -3 dB corner below half the sample rate")
    return math.acos(cosine) * rate / (2 * math.pi)


def settle_time(time, values, start, stop, final=None, tolerance=SETTLE_TOLERANCE):
    """Time after start at which values last leave tolerance of their whole step to final (by default the value at stop)."""
    initial = _value_at(time, values, start)
    final = _value_at(time, values, stop) if final is None else final
    band = tolerance * abs(final - initial)
    if band == 0:
        raise MeasureError("the phase makes no step")
    last = start
    for moment, value in zip(time, values):
        if start <= moment <= stop and abs(value - final) > band:
            last = moment
    return last - start


# BENCHES

def _output(data):
    return [out - ref for out, ref in zip(data["vout"], data["vref"])]


def _step_time(data):
    """First crossing of the input source through the middle of its range, rising or falling."""
    time, source = data["time"], data["vsource"]
    middle = (max(source) + min(source)) / 2
    return first_after(sorted(crossings(time, source, middle) + crossings(time, source, middle, rising=False)), 0, "input step")


def _clock(data):
    level = max(data["clk"]) / 2
    edges = crossings(data["time"], data["clk"], level)
    if len(edges) < 3:
        raise MeasureError("fewer than three clock edges")
    return level, edges


def _falls(data, level):
    return crossings(data["time"], data["clk"], level, rising=False)


def _input(data):
    return [source - ref for source, ref in zip(data["vin"], data["vref"])]


def channel(data):
    """Corner of the filter from its response to the input step, fitted over whole clock periods."""
    _, edges = _clock(data)
    step = _step_time(data)
    after = [edge for edge in edges if edge > step]
    if len(after) < 10:
        raise MeasureError("fewer than ten clock periods after the step")
    # Two periods after the step keep the slewing first phase out of the fit.
    readings = period_means(data["time"], _output(data), after[2:])
    final, pole = fit_first_order(readings)
    rate = (len(after) - 1) / (after[-1] - after[0])
    return {"corner_khz": corner_hz(pole, rate) / 1e3, "pole": pole, "final_mv": final * 1e3}


def _code(data, level, moment):
    """Trim code on the trim pins at moment."""
    if missing := [name for name in TRIM_BITS if name not in data]:
        raise MeasureError(f"no column {', '.join(missing)} for the trim code")
    time = data["time"]
    return sum(1 << (5 - place) for place, name in enumerate(TRIM_BITS) if _value_at(time, data[name], moment) > level)


def search_ramps(data, level, edges, release, done):
    """Trial code and output slope (V/s) of every integration in the calibration search.

    Each integration runs from the fall of out_rst to its next rise. The first period holds the
    reset switch's pedestal and the last the comparator strobe, so the slope is fitted to the period
    means in between, up to the first one that leaves the linear range of the ramp.
    """
    time, output = data["time"], _output(data)
    falls = [moment for moment in crossings(time, data["out_rst"], level, rising=False) if release < moment < done]
    rises = crossings(time, data["out_rst"], level)
    trials = []
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    for fall in falls:
        # The last pulse empties C2 and ends the search, and cal_en falls with it.
        if _value_at(time, data["cal_en"], min(fall + period / 2, time[-1])) < level:
            continue
        stop = first_after(rises, fall, "out_rst pulse after an integration")
        window = [edge for edge in edges if fall < edge < stop]
        if len(window) < 4:
            raise MeasureError(f"the integration from {fall:.4g} s spans {len(window)} clock edges")
        means = period_means(time, output, window[:-1])
        linear = []
        for mean in means:
            if abs(mean) > RAMP_LIMIT:
                break
            linear.append(mean)
        if len(linear) < 2:
            linear = means[:2]
        middles = [(start + stop) / 2 for start, stop in zip(window, window[1:])][:len(linear)]
        trials.append((_code(data, level, (fall + stop) / 2), _line(middles, linear)[0]))
    if len(trials) < 2:
        raise MeasureError(f"the calibration search shows {len(trials)} integrations")
    return trials


def null_code(trials):
    """Code at which the search ramp would be flat, interpolated between the closest trials of opposite slope.

    With no change of sign among the trials, a line through all of them is extrapolated.
    """
    ordered = sorted(trials)
    pairs = [(low, high) for low, high in zip(ordered, ordered[1:]) if (low[1] > 0) != (high[1] > 0)]
    if pairs:
        (low_code, low_slope), (high_code, high_slope) = min(pairs, key=lambda pair: pair[1][0] - pair[0][0])
        return low_code + (high_code - low_code) * low_slope / (low_slope - high_slope)
    slope, intercept = _line([code for code, _ in ordered], [ramp for _, ramp in ordered])
    if slope == 0:
        raise MeasureError("the search ramps do not change with the code")
    return -intercept / slope


def offset_readings(data):
    """Input-referred offset before and after calibration, each the final value of twelve phi1 holds.

    Both the output and the input are taken at the pins, against vref, over the same windows, so a
    drop on the vref pin or a step of the source cancels. Neither reading assumes that the integrator
    starts empty. The tie switch leaves charge on C2 as it opens, so the output starts millivolts away
    from its final value after calibration.
    """
    level, edges = _clock(data)
    time, output, falls = data["time"], _output(data), _falls(data, level)
    difference = [out - GAIN * source for out, source in zip(output, _input(data))]
    release = first_after(crossings(time, data["rst_n"], level), 0, "reset release")
    done = first_after(crossings(time, data["cal_done"], level), release, "cal_done")
    start = edges.index(first_after(edges, release, "clock edge"))
    finish = edges.index(first_after(edges, done, "clock edge"))
    windows = {"offset_pretrim": start - READINGS - 1, "offset": finish + 2}
    found = {}
    for name, first in windows.items():
        if first < 0 or first + READINGS >= len(edges):
            raise MeasureError(f"the {name} readings need periods {first} to {first + READINGS - 1}, and the run has {len(edges) - 1}")
        readings = hold_means(time, difference, edges[first:first + READINGS + 1], falls)
        signed = settled_value(readings) / GAIN * 1e3
        found[f"{name}_signed_mv"], found[f"{name}_mv"] = signed, abs(signed)
    found["release_step_mv"] = mean_between(time, output, edges[finish + 1], edges[finish + 2]) * 1e3
    found["trim_code"] = _code(data, level, time[-1])
    found["cal_cycles"] = (done - release) * (len(edges) - 1) / (edges[-1] - edges[0])
    return found


def offset(data):
    """Offset readings, and the part of the filter-mode offset that calibration does not see.

    The search ramps give the code at which calibration sees zero (cal_null_code). Calibration then
    expects the filter to read step x (code - null + 1/2) at the kept code, and unseen_mv is what
    the filter reads beyond that. The step comes from the two filter readings when the kept code
    differs from the reset code, and is the nominal one otherwise (step_measured = 0), where the
    expected reading is within half a step and the nominal step errs by about 10%.
    """
    found = offset_readings(data)
    level, edges = _clock(data)
    time, kept = data["time"], found["trim_code"]
    release = first_after(crossings(time, data["rst_n"], level), 0, "reset release")
    done = first_after(crossings(time, data["cal_done"], level), release, "cal_done")

    # CALIBRATION AGAINST FILTER MODE
    trials = search_ramps(data, level, edges, release, done)
    null = null_code(trials)
    reset_code = _code(data, level, release)
    if kept != reset_code:
        step = (found["offset_signed_mv"] - found["offset_pretrim_signed_mv"]) / (kept - reset_code)
    else:
        lowest, highest = min(trials), max(trials)
        step = math.copysign(NOMINAL_STEP_MV, highest[1] - lowest[1])
    predicted = step * (kept - null + CAL_UNIT_CODES)
    found["cal_null_code"] = null
    found["step_mv"] = step
    found["step_measured"] = int(kept != reset_code)
    found["predicted_mv"] = predicted
    found["unseen_mv"] = found["offset_signed_mv"] - predicted
    return found


def gain(data):
    """DC gain from the source to the output between the two settled input levels, read in the phi1 hold."""
    level, edges = _clock(data)
    time, output, step = data["time"], _output(data), _step_time(data)
    falls = _falls(data, level)
    levels = []
    for window in ([edge for edge in edges if edge < step][2:], [edge for edge in edges if edge > step][4:]):
        if len(window) < 6:
            raise MeasureError("fewer than five whole periods on one input level")
        final = settled_value(hold_means(time, output, window, falls))
        source = mean_between(time, data["vsource"], window[0], window[-1])
        levels.append((source, final))
    (low_in, low_out), (high_in, high_out) = sorted(levels)
    return {"dc_gain": (high_out - low_out) / (high_in - low_in), "vout_low": low_out, "vout_high": high_out}


def settle(data):
    """Settling of the first integrating phase after the input step, to a share of that phase's own step.

    The bench holds this phase long enough for the output to settle inside it, and the settled value
    is the mean of its last nanoseconds. A phase that ends near the settling limit would hide a slow
    tail, so it fails.
    """
    time = data["time"]
    level = max(data["phi2"]) / 2
    step = _step_time(data)
    sample = first_after(crossings(time, data["phi1"], level, rising=False), step, "sampling edge")
    start = first_after(crossings(time, data["phi2"], level), sample, "integrating phase")
    # The clock edge that ends the phase couples into the output about a nanosecond before phi2
    # falls through 90%, so the phase is taken to end EDGE_GUARD ahead of that crossing.
    fall = first_after(crossings(time, data["phi2"], 1.8 * level, rising=False), start, "end of the integrating phase")
    stop = fall - EDGE_GUARD
    if stop - start < SETTLE_PHASE_MIN:
        raise MeasureError(f"the integrating phase after the step lasts {(stop - start) * 1e9:.1f} ns, and the "
                           f"settled value needs {SETTLE_PHASE_MIN * 1e9:.0f} ns or more")
    output = _output(data)
    final = mean_between(time, output, stop - SETTLED_WINDOW, stop)
    return {"settle_ns": settle_time(time, output, start, stop, final) * 1e9, "phase_ns": (stop - start) * 1e9,
            "phase_step_mv": (final - _value_at(time, output, start)) * 1e3}


def drift(data):
    """Offset after a temperature change, read as the offset bench reads it, in the run that restores the code.

    The code found at the other temperature comes in as the column held_code. That run must start its
    logic afresh, so cal_done must be low at reset release, and the code on the trim pins at the end
    must be the one held.
    """
    level, _ = _clock(data)
    time = data["time"]
    release = first_after(crossings(time, data["rst_n"], level), 0, "reset release")
    done_at_release = _value_at(time, data["cal_done"], release)
    if done_at_release > level:
        raise MeasureError(f"cal_done is {done_at_release:.3g} V at reset release, so the logic did not restart")
    codes = set(data["held_code"])
    code = codes.pop() if len(codes) == 1 else None
    if code not in range(64):
        raise MeasureError("held_code must be one whole code from 0 to 63")
    found = offset_readings(data)
    if found.get("trim_code") != code:
        raise MeasureError(f"the trim pins end at code {found.get('trim_code')}, not at the held code {code:.0f}")
    return {"offset_mv": found["offset_mv"], "offset_signed_mv": found["offset_signed_mv"],
            "offset_pretrim_mv": found["offset_pretrim_mv"], "code": int(code),
            "done_at_release_v": done_at_release, "load_cycles": found["cal_cycles"]}


BENCHES = {
    "channel": (channel, ["clk", "vsource", "vout", "vref"]),
    "offset": (offset, ["clk", "vin", "vout", "vref", "rst_n", "cal_done", "cal_en", "out_rst", *TRIM_BITS]),
    "gain": (gain, ["clk", "vsource", "vout", "vref"]),
    "settle": (settle, ["phi1", "phi2", "vsource", "vout", "vref"]),
    "drift": (drift, ["clk", "vin", "vout", "vref", "rst_n", "cal_done", "held_code",
                      "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("data", nargs="?", help="wrdata file (default: BENCH.dat in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    function, names = BENCHES[arguments.bench]
    path = arguments.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{arguments.bench}.dat"
    try:
        figures = function(load(path, names))
    except MeasureError as error:
        print(f"Error: {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
