#!/usr/bin/env python3
"""Where a transient's accepted time points fall, read from the wrdata file of an offset, drift or channel run."""

import argparse
import bisect
import sys

import measure

# A step shorter than this share of the one before follows a rejected point, because ngspice
# accepts a point only when its next step stays above 0.9 of the last one.
CUT = 0.9


def profile(data, near=8e-9, lead=1e-9):
    """Accepted points and cut steps per clock period before release, up to cal_done and after it.

    near_edge_share counts the points from lead before a clock crossing to near after it, because
    the clock source starts its edge before the clock pin crosses mid-supply.
    """
    level, edges = measure._clock(data)
    time = data["time"]
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    falls = measure.crossings(time, data["clk"], level, rising=False)
    marks = sorted(edges + falls)
    release = measure.first_after(measure.crossings(time, data["rst_n"], level), 0, "reset release")
    done = measure.first_after(measure.crossings(time, data["cal_done"], level), release, "cal_done")
    bounds = {"before_release": (time[0], release), "search": (release, done), "after_done": (done, time[-1])}
    found = {"points": len(time) - 1}
    steps = [later - earlier for earlier, later in zip(time, time[1:])]
    if min(steps) <= 0:
        raise measure.MeasureError("two time points at the same moment")
    cut = [False] + [later < CUT * earlier for earlier, later in zip(steps, steps[1:])]
    close = 0
    for region, (start, stop) in bounds.items():
        inside = [index for index, moment in enumerate(time[1:]) if start <= moment < stop]
        periods = (stop - start) / period
        found[f"{region}_per_period"] = len(inside) / periods
        found[f"{region}_cut_per_period"] = sum(cut[index] for index in inside) / periods
    for moment in time[1:]:
        place = bisect.bisect_right(marks, moment + lead)
        if place and moment - marks[place - 1] < near:
            close += 1
    found["near_edge_share"] = close / found["points"]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file with time, clk, rst_n and cal_done")
    parser.add_argument("--near", type=float, default=8e-9, help="window after each clock edge, s")
    arguments = parser.parse_args(argv)
    try:
        found = profile(measure.load(arguments.data, ["clk", "rst_n", "cal_done"]), arguments.near)
    except measure.MeasureError as error:
        print(f"Error: timepoints: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
