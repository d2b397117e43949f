"""Electrical characteristics for the datasheet from signoff's spec/values.csv."""

import argparse
import csv
import sys
from pathlib import Path

# row: (parameter, conditions, decimals the figure is given to)
ROWS = {
    "dc_gain": ("DC gain, 0.7 to 1.1 V input", "every corner", 4),
    "channel": ("Corner frequency, from the step response", "every corner", 1),
    "offset": ("Offset after calibration, at the input, magnitude", "every corner", 2),
    "offset_mismatch": ("Offset after calibration, magnitude", "tt, 20 mismatch samples", 2),
    "offset_centre": ("Offset after calibration, signed mean", "tt, 20 mismatch samples", 3),
    "offset_pretrim": ("Offset before calibration, magnitude", "every corner", 2),
    "offset_pretrim_mismatch": ("Offset before calibration, sigma", "tt, 20 mismatch samples", 2),
    "drift": ("Offset after a -40 to 85 C change with the code held", "tt", 2),
    "settling": ("Settling to 0.1% of the first phase step", "ss corners", 1),
    "phase_margin": ("Phase margin, integrating phase", "every corner", 1),
    "phase_margin_phi1": ("Phase margin, holding phase", "every corner", 1),
    "cal_done": ("Reset release to cal_done", "every corner", 1),
    "trim_range": ("Trim range at the input, signed", "every corner", 2),
    "trim_drift": ("Trim step change from -40 to 85 C", "every corner", 2),
    "trim_step_error": ("Trim step error, worst code transition", "tt, 20 mismatch samples", 2),
    "supply_current": ("Supply current, filter mode", "tt", 0),
    "noise": ("Input noise, estimate from .noise", "every corner", 1),
    "model_gain": ("Model DC gain against the transistors'", "every corner", 3),
    "model_offset": ("Model filter-mode offset at code 32 less the transistors'", "every corner", 3),
}


# signoff's netlist labels, in the datasheet's words
NETLISTS = {"schematic": "analog blocks extracted, kit buffers from the kit's netlists",
            "configured": "every block it simulates extracted"}


class TableError(Exception):
    pass


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values.csv")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: garbled value in {line}") from None
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    return values


def summary(entries):
    """Least, typical (tt alone) and greatest, with where each extreme lies."""
    least = min(entries, key=lambda entry: entry[1])
    greatest = max(entries, key=lambda entry: entry[1])
    typical = [entry[1] for entry in entries if entry[0] == "tt"]
    return least, (typical[0] if typical else None), greatest


def table(values, run):
    lines = [f"Figures from the sign-off run {run}.", "",
             "| Parameter | Conditions | Min | Typ | Max | Unit | Netlist |", "|---|---|---|---|---|---|---|"]
    for row, (parameter, conditions, decimals) in ROWS.items():
        if row not in values:
            lines.append(f"| {parameter} | {conditions} | | | | | not in {run} |")
            continue
        least, typical, greatest = summary(values[row])
        unit = least[2]
        netlist = sorted({NETLISTS.get(entry[3], entry[3]) for entry in values[row]})
        typical_text = f"{typical:.{decimals}f}" if typical is not None else ""
        lines.append(f"| {parameter} | {conditions} | {least[1]:.{decimals}f} ({least[0]}) | {typical_text} | "
                     f"{greatest[1]:.{decimals}f} ({greatest[0]}) | {unit} | {'; '.join(netlist)} |")
    return "\n".join(lines) + "\n"


def replace_section(text, name, body):
    """Text with the lines between the BEGIN and END markers of one section replaced by body."""
    begin, end = f"<!-- BEGIN {name} -->", f"<!-- END {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"no single {begin} ... {end} section")
    head, rest = text.split(begin, 1)
    tail = rest.split(end, 1)[1]
    return f"{head}{begin}\n{body}{end}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--run", required=True, help="name of the run, printed in the table")
    parser.add_argument("--into", help="Markdown file whose electrical section is rewritten")
    arguments = parser.parse_args(argv)
    try:
        text = table(read_values(Path(arguments.values)), arguments.run)
        if arguments.into:
            page = Path(arguments.into)
            page.write_text(replace_section(page.read_text(), "electrical", text))
        else:
            print(text, end="")
    except (TableError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
