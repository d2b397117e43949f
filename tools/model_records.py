#!/usr/bin/env python3
"""Long records of the model at one corner: calibration over the trim range, input steps and
linearity, with the calibration logic acting."""

import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("model/records_tb.sv", "model/cunis_filter.sv", "rtl/cunis_cal.sv")
NAMES = ("C1", "C2", "C3", "CP_INTEGRATE", "CP_HOLD", "COUT", "GAIN", "BOW2", "BOW3", "GM", "IOUT", "VOUT_MIN",
         "VOUT_MAX", "PRETRIM", "STEP", "CAL_UNIT", "QCYCLE", "QHOLD", "RTIE", "NONOVERLAP")
POSITIVE = ("C1", "C2", "C3", "CP_INTEGRATE", "CP_HOLD", "COUT", "GAIN", "GM", "IOUT", "VOUT_MIN", "STEP", "RTIE",
            "NONOVERLAP")
RECORDS = {"calibrate": 0, "step": 1, "linearity": 2}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\S+\)$")
TIMEOUT_S = 600

# RULES
TOP_CODE = 63
RESET_CODE = 32
CAL_DONE_CYCLES = 100                            # cal_done row
SETTLE_BAND = 1e-3                               # of the step
SETTLE_RANGE_NS = tuple(math.log(1e3) / (2 * math.pi * corner) * 1e9 for corner in (220e3, 180e3))  # channel row
SETTLED_TAIL = 10                                # samples that must stay in the band at the end of a level
GAIN_RANGE = (1.485, 1.515)                      # dc_gain row
OUTPUT_SPAN = 0.6                                # V, for 0.7 to 1.1 V in
DEVIATION_LIMIT_MV = SETTLE_BAND * OUTPUT_SPAN * 1e3


class RecordError(Exception):
    pass


# PARAMETERS

def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 or not re.fullmatch(NUMBER, words[1]):
            raise RecordError(f"{path}:{number}: not a NAME value line: {line!r}")
        if words[0] in values:
            raise RecordError(f"{path}:{number}: {words[0]} given twice")
        values[words[0]] = float(words[1])
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")
    wrong = [name for name in POSITIVE if not 0 < values[name] < math.inf]
    if not values["VOUT_MIN"] < values["VOUT_MAX"] < math.inf:
        wrong.append("VOUT_MAX")
    if not math.isfinite(values["QCYCLE"]) or not math.isfinite(values["QHOLD"]):
        wrong.append("QCYCLE or QHOLD")
    if wrong:
        raise RecordError(f"{path}: {', '.join(wrong)} out of range")
    return {name: values[name] for name in NAMES}


def trim_figures(parameters):
    """Step and allowed residual at the filter input, mV. The model's codes are evenly spaced, so
    its only DAC step error is the calibration unit's departure from half a step."""
    ratio = (parameters["C1"] + parameters["C3"]) / parameters["C1"]
    step = parameters["STEP"]
    error = abs(parameters["CAL_UNIT"] + step / 2)
    return {"step_mv": ratio * step * 1e3, "error_mv": ratio * error * 1e3,
            "allowed_mv": ratio * (step / 2 + error) * 1e3}


# SIMULATION

def run_record(record, parameters, folder):
    folder = Path(folder).resolve()
    binary = folder / f"records_{record}.vvp"
    overrides = [f"-Precords_tb.{name}={value:.9g}" for name, value in parameters.items()]
    overrides.append(f"-Precords_tb.RECORD={RECORDS[record]}")
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *overrides,
                                  *[str(ROOT / source) for source in SOURCES]],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise RecordError(f"iverilog failed on {record}: {compile_run.stderr.strip()}")
    try:
        result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RecordError(f"vvp ran over {TIMEOUT_S} s on {record}") from None
    (folder / f"records_{record}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        raise RecordError(f"vvp failed on {record}, see {folder / f'records_{record}.log'}")
    return result.stdout


def numbers(words, count):
    if len(words) != count or not all(re.fullmatch(NUMBER, word) for word in words):
        raise ValueError
    return [float(word) for word in words]


def parse_output(record, text):
    """Record lines, the cal_done line and level lines. Every line must be known and whole, and the
    end line must count the record's lines."""
    rows, levels, done, count = [], [], None, None
    for line in text.splitlines():
        words = line.split()
        if not words or FINISH.match(line.strip()):
            continue
        try:
            if count is not None:
                raise ValueError
            if record == "calibrate" and words[0] == "calibrate":
                if len(words) == 3 and words[2] == "none":
                    rows.append((numbers(words[1:2], 1)[0], None, None, None))
                else:
                    pretrim, code, residual, cycles = numbers(words[1:], 4)
                    if code != int(code) or not 0 <= code <= TOP_CODE:
                        raise ValueError
                    rows.append((pretrim, int(code), residual, cycles))
            elif record == "step" and words[0] == "step":
                rows.append(tuple(numbers(words[1:], 3)))
            elif record == "step" and words[0] == "level":
                levels.append((len(rows), *numbers(words[1:], 3)))
            elif record == "linearity" and words[0] == "linearity":
                rows.append(tuple(numbers(words[1:], 2)))
            elif record != "calibrate" and words[0] == "done" and done is None:
                done = numbers(words[1:], 3)
            elif words[0] == "end":
                count = int(numbers(words[1:], 1)[0])
            else:
                raise ValueError
        except ValueError:
            raise RecordError(f"{record}: garbled line {line!r}") from None
    if count is None:
        raise RecordError(f"{record}: no end line")
    if count == 0 or len(rows) + len(levels) != count:
        raise RecordError(f"{record}: {len(rows) + len(levels)} lines, {count} expected")
    if record != "calibrate" and done is None:
        raise RecordError(f"{record}: no cal_done line")
    if record == "step" and not levels:
        raise RecordError("step: no level lines")
    return rows, levels, done


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)


# CALIBRATION

def calibrate_summary(rows, trim):
    """Worst residual inside the trim range, end-code points, points beyond the range that missed
    their end code, and the slowest cal_done. Offsets and residuals are at the filter input, mV."""
    if not rows:
        raise RecordError("calibrate: no points")
    step, allowed = trim["step_mv"], trim["allowed_mv"]
    low, high = -(TOP_CODE - RESET_CODE) * step - allowed, RESET_CODE * step + allowed
    summary = {"worst_mv": None, "worst_at_mv": None, "worst_code": None, "end_codes": [],
               "missed": [], "no_cal_done": [], "slowest_cycles": 0.0, "inside": 0,
               "range_mv": (low, high), "allowed_mv": allowed}
    for pretrim, code, residual, cycles in rows:
        if code is None:
            summary["no_cal_done"].append(pretrim)
            continue
        summary["slowest_cycles"] = max(summary["slowest_cycles"], cycles)
        if code in (0, TOP_CODE):
            summary["end_codes"].append((pretrim, code))
        if low <= pretrim <= high:
            summary["inside"] += 1
            if summary["worst_mv"] is None or abs(residual) > abs(summary["worst_mv"]):
                summary.update(worst_mv=residual, worst_at_mv=pretrim, worst_code=code)
        elif code != (TOP_CODE if pretrim < low else 0):
            summary["missed"].append((pretrim, code))
    if summary["inside"] == 0:
        raise RecordError("calibrate: no point inside the trim range")
    summary["passed"] = (abs(summary["worst_mv"]) <= allowed and not summary["missed"]
                         and not summary["no_cal_done"] and summary["slowest_cycles"] <= CAL_DONE_CYCLES)
    return summary


def calibrate_lines(summary, trim):
    verdict = "pass" if summary["passed"] else "FAIL"
    low, high = summary["range_mv"]
    lines = [
        f"calibrate: {verdict}, worst residual {summary['worst_mv']:+.3f} mV at {summary['worst_at_mv']:+.2f} mV "
        f"pre-trim (code {summary['worst_code']}), allowed {summary['allowed_mv']:.3f} mV (half a step of "
        f"{trim['step_mv']:.3f} mV plus the calibration unit's error of {trim['error_mv']:.3f} mV) "
        f"from {low:+.2f} to {high:+.2f} mV",
        f"calibrate: slowest cal_done {summary['slowest_cycles']:.2f} cycles after release "
        f"(at most {CAL_DONE_CYCLES}), {len(summary['end_codes'])} points on an end code",
    ]
    for code in (TOP_CODE, 0):
        offsets = [f"{pretrim:+.2f}" for pretrim, end in summary["end_codes"] if end == code]
        if offsets:
            lines.append(f"calibrate: code {code} at {', '.join(offsets)} mV")
    if summary["missed"]:
        lines.append("calibrate: beyond the range but not on the end code: "
                     + ", ".join(f"{pretrim:+.2f} mV (code {code})" for pretrim, code in summary["missed"]))
    if summary["no_cal_done"]:
        lines.append("calibrate: no cal_done at " + ", ".join(f"{pretrim:+.2f} mV" for pretrim in summary["no_cal_done"]))
    return lines


# STEP RESPONSE

def settling_time(samples, start_time, start_value, band=SETTLE_BAND):
    """Time from start_time to the first sample after which vout stays within band of the step,
    the step running from start_value to the last sample. samples are (time, vout)."""
    if len(samples) <= SETTLED_TAIL:
        raise RecordError(f"step: {len(samples)} samples in a level")
    final = samples[-1][1]
    limit = band * abs(final - start_value)
    if limit == 0.0:
        raise RecordError("step: a level with no step")
    first = len(samples)
    while first > 0 and abs(samples[first - 1][1] - final) <= limit:
        first -= 1
    if first > len(samples) - SETTLED_TAIL:
        raise RecordError(f"step: vout still moves at the end of the level from {start_time:.0f} ns")
    return samples[first][0] - start_time


def step_summary(rows, levels):
    """Settling of every level. The first starts at cal_done, the others at an input step."""
    settling = []
    for index, (first_row, time, vin, vout) in enumerate(levels):
        last_row = levels[index + 1][0] if index + 1 < len(levels) else len(rows)
        if any(row[1] != vin for row in rows[first_row:last_row]):
            raise RecordError(f"step: vin changes inside the level from {time:.0f} ns")
        samples = [(row[0], row[2]) for row in rows[first_row:last_row]]
        if index == 0:
            label = f"after cal_done at {vin:.1f} V"
        else:
            label = f"after {levels[index - 1][2]:.1f} to {vin:.1f} V"
        settling.append((label, settling_time(samples, time, vout)))
    return {"settling": settling,
            "passed": all(SETTLE_RANGE_NS[0] <= value <= SETTLE_RANGE_NS[1] for _, value in settling)}


def step_lines(summary):
    verdict = "pass" if summary["passed"] else "FAIL"
    return [f"step: {verdict}, settled to 0.1% of the step "
            + ", ".join(f"{value:.0f} ns {label}" for label, value in summary["settling"])
            + f" ({SETTLE_RANGE_NS[0]:.0f} to {SETTLE_RANGE_NS[1]:.0f} ns)"]


# LINEARITY

def linearity_summary(rows):
    """Least-squares line through (vin, vout), and the worst deviation from it."""
    if len(rows) < 3:
        raise RecordError("linearity: fewer than three levels")
    count = len(rows)
    mean_in = sum(row[0] for row in rows) / count
    mean_out = sum(row[1] for row in rows) / count
    spread = sum((row[0] - mean_in) ** 2 for row in rows)
    if spread == 0.0:
        raise RecordError("linearity: one input level only")
    gain = sum((row[0] - mean_in) * (row[1] - mean_out) for row in rows) / spread
    deviations = [(row[1] - (mean_out + gain * (row[0] - mean_in))) * 1e3 for row in rows]
    worst = max(range(count), key=lambda index: abs(deviations[index]))
    passed = GAIN_RANGE[0] <= gain <= GAIN_RANGE[1] and abs(deviations[worst]) <= DEVIATION_LIMIT_MV
    return {"gain": gain, "deviations_mv": deviations, "worst_mv": deviations[worst],
            "worst_at_v": rows[worst][0], "passed": passed}


def linearity_lines(summary):
    verdict = "pass" if summary["passed"] else "FAIL"
    return [f"linearity: {verdict}, gain {summary['gain']:.5f} ({GAIN_RANGE[0]} to {GAIN_RANGE[1]}), worst "
            f"deviation from the line {summary['worst_mv'] * 1e3:+.1f} uV at the output at {summary['worst_at_v']:.2f} V "
            f"(at most {DEVIATION_LIMIT_MV * 1e3:.0f} uV)"]


# MAIN

def run_all(parameters, folder):
    """Summary lines of the three records, and whether all passed. A record that cannot run or be
    read fails alone, so the others still leave their CSV."""
    trim = trim_figures(parameters)
    lines, passed = [], True
    for record in RECORDS:
        try:
            rows, levels, done = parse_output(record, run_record(record, parameters, folder))
            if record == "calibrate":
                summary = calibrate_summary(rows, trim)
                write_csv(folder / "calibrate.csv", ("pretrim_mv", "code", "residual_mv", "cycles", "flag"),
                          [(pretrim, "" if code is None else code, "" if residual is None else residual,
                            "" if cycles is None else cycles,
                            "no cal_done" if code is None else "end code" if code in (0, TOP_CODE) else "")
                           for pretrim, code, residual, cycles in rows])
                lines += calibrate_lines(summary, trim)
            elif record == "step":
                write_csv(folder / "step.csv", ("time_ns", "vin", "vout"), rows)
                summary = step_summary(rows, levels)
                lines += step_lines(summary)
            else:
                summary = linearity_summary(rows)
                write_csv(folder / "linearity.csv", ("vin", "vout", "deviation_mv"),
                          [(*row, deviation) for row, deviation in zip(rows, summary["deviations_mv"])])
                lines += linearity_lines(summary)
            if done is not None:
                lines.append(f"{record}: calibrated to code {done[1]:.0f}, cal_done {done[2]:.2f} cycles "
                             f"after release")
            passed = passed and summary["passed"]
        except (RecordError, OSError) as error:
            lines.append(f"{record}: FAIL, {error}")
            passed = False
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameters.txt written by the model bench")
    parser.add_argument("folder", help="folder for the logs, CSV files and summary.txt")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        print(f"Error: model records: {error}", file=sys.stderr)
        return 1

    lines = [f"parameters: {Path(arguments.parameters).resolve()}"]
    try:
        parameters = read_parameters(arguments.parameters)
    except (RecordError, OSError) as error:
        lines.append(f"parameters: FAIL, {error}")
        passed = False
    else:
        records, passed = run_all(parameters, folder)
        lines += records
    (folder / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
