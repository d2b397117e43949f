"""Offset before and after calibration for every run of the offset bench, from their post.log."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlotError(Exception):
    pass


def read_run(path):
    text = Path(path).read_text()
    figures = {}
    for name in ("offset_pretrim_signed_mv", "offset_signed_mv"):
        found = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise PlotError(f"{path}: {name} read {len(found)} times")
        figures[name] = float(found[0])
    return figures["offset_pretrim_signed_mv"], figures["offset_signed_mv"]


def _order(name):
    """Corners first, then the samples by number."""
    corner, _, sample = name.partition("_sample_")
    return (1, int(sample), corner) if sample.isdigit() else (0, 0, name)


def read_runs(folder):
    logs = sorted(Path(folder).glob("**/post.log"), key=lambda log: _order(log.parent.name))
    runs = {str(log.parent.relative_to(folder)): read_run(log) for log in logs}
    if not runs:
        raise PlotError(f"no post.log under {folder}")
    return runs


def plot(runs, output, title):
    names = list(runs)
    positions = range(len(names))
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(positions, [runs[name][0] for name in names], "o", mfc="none", label="before calibration")
    axes.plot(positions, [runs[name][1] for name in names], "s", label="after calibration")
    for limit in (-1.5, 1.5):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xticks(list(positions))
    axes.set_xticklabels(names, rotation=90, fontsize=6)
    axes.set_ylabel("offset at the input (mV)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="spec/offset folder of a signoff run")
    parser.add_argument("output")
    parser.add_argument("--title", default="offset bench, extracted core")
    arguments = parser.parse_args(argv)
    try:
        plot(read_runs(arguments.folder), arguments.output, arguments.title)
    except (PlotError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
