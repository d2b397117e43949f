#!/usr/bin/env python3
"""Figure and verdict of an Icarus bench of the calibration logic, read from its log."""

import argparse
import re
import sys
from pathlib import Path

ERROR_MARKS = ("VVP ERROR", "FATAL", "ERROR:")


class ResultError(Exception):
    pass


def read(text, figure):
    """The count printed as 'FIGURE = N', checked against the PASS or FAIL line that ends the log."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise ResultError("the log is empty")
    for line in lines:
        if line.startswith(ERROR_MARKS):
            raise ResultError(f"the simulator reported '{line}'")

    found = [line for line in lines if line.partition("=")[0].strip() == figure]
    if not found:
        raise ResultError(f"no line gives {figure}")
    if len(found) > 1:
        raise ResultError(f"{len(found)} lines give {figure}")
    match = re.fullmatch(re.escape(figure) + r" = (\d+)", found[0])
    if not match:
        raise ResultError(f"'{found[0]}' is not a whole count")
    value = int(match.group(1))

    verdict = lines[-1].split()[-1]
    if verdict not in ("PASS", "FAIL"):
        raise ResultError(f"the log ends with '{lines[-1]}', not with PASS or FAIL")
    if (verdict == "PASS") != (value == 0):
        raise ResultError(f"{figure} = {value} under the verdict {verdict}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", help="name of the figure as the bench prints it, such as logic.failures")
    parser.add_argument("log", help="the bench's standard output")
    arguments = parser.parse_args(argv)
    path = Path(arguments.log)
    try:
        if not path.is_file():
            raise ResultError("no such file")
        value = read(path.read_text(errors="replace"), arguments.figure)
    except ResultError as error:
        print(f"Error: {path}: {error}", file=sys.stderr)
        return 1
    # signoff puts the bench's own name in front of what a command prints
    print(f"{arguments.figure.rpartition('.')[2]} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
