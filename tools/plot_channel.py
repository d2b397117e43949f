#!/usr/bin/env python3
"""Plot of the channel bench: calibration, then the filtered input step."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="channel.dat written by the channel bench")
    parser.add_argument("image", help="PNG to write")
    parser.add_argument("--label", default="core extracted, other blocks schematic, tt (1.8 V, 27 C)")
    arguments = parser.parse_args(argv)
    try:
        data = measure.load(arguments.data, ["clk", "vsource", "vout", "vref", "rst_n", "cal_done", "cal_en"])
    except measure.MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    time = [moment * 1e6 for moment in data["time"]]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, height_ratios=[3, 1])
    top.plot(time, data["vsource"], label="vin source", color="tab:gray")
    top.plot(time, data["vout"], label="vout", color="tab:blue")
    top.plot(time, data["vref"], label="vref", color="tab:green", linewidth=0.8)
    top.set_ylabel("V")
    top.set_ylim(0.3, 1.7)
    top.legend(loc="upper left", fontsize=8)
    top.set_title(f"CUNIS channel, {arguments.label}", fontsize=9)
    top.grid(alpha=0.3)
    bottom.plot(time, data["rst_n"], label="rst_n")
    bottom.plot(time, data["cal_en"], label="cal_en")
    bottom.plot(time, data["cal_done"], label="cal_done")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper left", fontsize=8, ncol=3)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.image, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
