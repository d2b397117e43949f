"""Offset at the filter input against the trim code, from the trim bench's trim_codes.dat."""

import argparse
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CODES = 64
COLUMNS = ("v-sweep", "offset_input_mv")


class PlotError(Exception):
    pass


def read_codes(path):
    """Offset at the input for each code 0 to 63, in mV."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        raise PlotError(f"{path}: the header is not {' '.join(COLUMNS)}")
    offsets = {}
    for words in lines[1:]:
        try:
            level, offset = (float(word) for word in words)
        except ValueError:
            raise PlotError(f"{path}: garbled line {' '.join(words)!r}") from None
        if not math.isfinite(offset):
            raise PlotError(f"{path}: offset {offset} at {level}")
        code = math.floor(level)
        if code in offsets or not 0 <= code < CODES:
            raise PlotError(f"{path}: code {code} repeated or out of range")
        offsets[code] = offset
    if len(offsets) != CODES:
        raise PlotError(f"{path}: {len(offsets)} codes, {CODES} expected")
    return [offsets[code] for code in range(CODES)]


def plot(offsets, output, title):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(range(CODES), offsets, ".-", linewidth=0.8)
    axes.axhline(0.0, color="grey", linewidth=0.8)
    axes.axvline(32, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("trim code (32 in reset)")
    axes.set_ylabel("OTA offset at the filter input (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="trim_codes.dat of a trim bench run")
    parser.add_argument("output")
    parser.add_argument("--title", default="trim bench, extracted core")
    arguments = parser.parse_args(argv)
    try:
        plot(read_codes(arguments.data), arguments.output, arguments.title)
    except (PlotError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
