import math
from pathlib import Path

import pytest

import model_records
from model_records import RecordError

CASES = Path(__file__).parent / "cases"
PARAMETERS = CASES / "records_parameters.txt"

# C1 = 3 and C3 = 2 units, so the input sees 5/3 of the OTA's offset; a 0.3 mV step and a
# calibration unit 0.01 mV short of half a step give 0.5 mV and 0.01667 mV at the input.
TRIM_PARAMETERS = dict(C1=3e-12, C3=2e-12, STEP=0.3e-3, CAL_UNIT=-0.14e-3)
TRIM = {"step_mv": 0.5, "error_mv": 0.5 / 30, "allowed_mv": 0.25 + 0.5 / 30}


# PARAMETERS

def test_parameters_read():
    parameters = model_records.read_parameters(PARAMETERS)
    assert list(parameters) == list(model_records.NAMES)
    assert parameters["C2"] / parameters["C3"] == pytest.approx(7.5, rel=1e-4)


@pytest.mark.parametrize("change", [
    ("GAIN 3747.35517\n", ""),
    ("GAIN 3747.35517", "GAIN 3747.35517x"),
    ("GAIN 3747.35517", "GAIN nan"),
    ("GAIN 3747.35517", "GAIN 3747.35517 3747"),
    ("GM 0.001094225", "GM -0.001094225"),
    ("STEP 0.000319392063", "STEP -0.000319392063"),
    ("C1 1.000008e-12\n", "C1 1.000008e-12\nC1 1e-12\n"),
    ("CP_HOLD 1.773e-13\n", ""),
    ("CP_HOLD 1.773e-13", "CP_HOLD -1.773e-13"),
    ("VOUT_MAX 1.75552", "VOUT_MAX 0.0011"),
    ("RTIE 76.2071", "RTIE 0"),
    ("NONOVERLAP 5.2524", "NONOVERLAP -5.2524"),
    ("QCYCLE -3.33864e-17\n", ""),
])
def test_missing_or_garbled_parameters_fail(tmp_path, change):
    text = PARAMETERS.read_text()
    assert change[0] in text
    (tmp_path / "parameters.txt").write_text(text.replace(*change))
    with pytest.raises(RecordError):
        model_records.read_parameters(tmp_path / "parameters.txt")


def test_missing_parameters_fail_the_run(tmp_path):
    assert model_records.main([str(tmp_path / "none.txt"), str(tmp_path / "records")]) == 1
    assert "parameters: FAIL" in (tmp_path / "records/summary.txt").read_text()


def test_trim_figures_at_the_input():
    figures = model_records.trim_figures(TRIM_PARAMETERS)
    for name, value in TRIM.items():
        assert figures[name] == pytest.approx(value, rel=1e-9)


# CALIBRATION

def _calibrate_rows():
    # the range runs from -31 * 0.5 - 0.2667 = -15.77 to 32 * 0.5 + 0.2667 = +16.27 mV
    return [
        (-16.5, 63, -1.0, 65.75),
        (-15.6, 63, -0.1, 65.75),
        (-4.0, 40, -0.21, 65.75),
        (0.3, 32, 0.26, 65.75),
        (5.0, 22, 0.0, 65.75),
        (16.0, 0, 0.0, 66.75),
        (17.0, 0, 1.0, 65.75),
    ]


@pytest.mark.parametrize("order", [1, -1])
def test_calibrate_worst_and_end_codes_either_order(order):
    summary = model_records.calibrate_summary(_calibrate_rows()[::order], TRIM)
    assert summary["worst_mv"] == pytest.approx(0.26)
    assert summary["worst_at_mv"] == pytest.approx(0.3)
    assert summary["worst_code"] == 32
    assert summary["inside"] == 5
    assert sorted(summary["end_codes"]) == [(-16.5, 63), (-15.6, 63), (16.0, 0), (17.0, 0)]
    assert summary["slowest_cycles"] == pytest.approx(66.75)
    assert summary["range_mv"] == pytest.approx((-15.5 - 0.26667, 16.0 + 0.26667), abs=1e-4)
    assert summary["passed"]


def test_calibrate_lines_list_the_end_codes():
    lines = model_records.calibrate_lines(model_records.calibrate_summary(_calibrate_rows(), TRIM), TRIM)
    assert lines[0].startswith("calibrate: pass, worst residual +0.260 mV at +0.30 mV pre-trim (code 32)")
    assert lines[1].startswith("calibrate: slowest cal_done 66.75 cycles")
    assert lines[1].endswith("4 points on an end code")
    assert lines[2:] == ["calibrate: code 63 at -16.50, -15.60 mV", "calibrate: code 0 at +16.00, +17.00 mV"]


def test_calibrate_worst_keeps_its_sign():
    rows = _calibrate_rows()
    rows[2] = (-4.0, 40, -0.262, 65.75)
    summary = model_records.calibrate_summary(rows, TRIM)
    assert summary["worst_mv"] == pytest.approx(-0.262)
    assert summary["worst_at_mv"] == pytest.approx(-4.0)


@pytest.mark.parametrize("index, row", [
    (3, (0.3, 32, 0.27, 65.75)),          # beyond half a step and the unit's error
    (3, (0.3, 32, -0.27, 65.75)),
    (0, (-16.5, 62, -1.5, 65.75)),        # beyond the range, off its end code
    (6, (17.0, 63, 1.0, 65.75)),
    (4, (5.0, None, None, None)),         # no cal_done
    (4, (5.0, 22, 0.0, 100.5)),           # later than the cal_done row
])
def test_calibrate_failures(index, row):
    rows = _calibrate_rows()
    rows[index] = row
    assert not model_records.calibrate_summary(rows, TRIM)["passed"]


def test_residual_beyond_half_a_step_fails_with_an_exact_unit():
    trim = model_records.trim_figures(dict(TRIM_PARAMETERS, CAL_UNIT=-0.15e-3))
    assert trim["allowed_mv"] == pytest.approx(0.25)
    rows = _calibrate_rows()
    assert not model_records.calibrate_summary(rows, trim)["passed"]
    rows[3] = (0.3, 32, 0.249, 65.75)
    assert model_records.calibrate_summary(rows, trim)["passed"]


# STEP RESPONSE

def _exponential(tau_ns, start, final, count=150, period=100.0, time=0.0):
    return [(time + period * index, final - (final - start) * math.exp(-period * index / tau_ns))
            for index in range(1, count + 1)]


@pytest.mark.parametrize("tau, expected", [(800.0, 5600.0), (1600.0, 11100.0)])
def test_settling_of_an_exponential(tau, expected):
    # tau ln(1000) is 5526 ns and 11052 ns, read at the next sample
    samples = _exponential(tau, 0.9, 1.2, count=200)
    assert model_records.settling_time(samples, 0.0, 0.9) == pytest.approx(expected)
    falling = _exponential(tau, 1.2, 0.6, count=200, time=3000.0)
    assert model_records.settling_time(falling, 3000.0, 1.2) == pytest.approx(expected)


def test_settling_band_is_taken_on_the_step():
    # against 0.1% of the final value (1.2 mV) the answer would be 4500 ns
    assert model_records.settling_time(_exponential(800.0, 0.9, 1.2), 0.0, 0.9) == pytest.approx(5600.0)


def test_level_still_moving_fails():
    with pytest.raises(RecordError):
        model_records.settling_time(_exponential(800.0, 0.9, 1.2, count=40), 0.0, 0.9)
    with pytest.raises(RecordError):
        model_records.settling_time(_exponential(800.0, 0.9, 0.9), 0.0, 0.9)


def _step_record(tau_down):
    rows, levels = [], []
    for start, final, tau, time in ((0.9, 1.2, 800.0, 0.0), (1.2, 0.6, tau_down, 15000.0), (0.6, 1.2, 800.0, 30000.0)):
        vin = 0.9 + (final - 0.9) / 1.5
        levels.append((len(rows), time, vin, start))
        rows += [(moment, vin, value) for moment, value in _exponential(tau, start, final, time=time)]
    return rows, levels


def test_step_summary_names_each_level():
    summary = model_records.step_summary(*_step_record(800.0))
    assert [label for label, _ in summary["settling"]] == [
        "after cal_done at 1.1 V", "after 1.1 to 0.7 V", "after 0.7 to 1.1 V"]
    assert [value for _, value in summary["settling"]] == pytest.approx([5600.0] * 3)
    assert summary["passed"]


@pytest.mark.parametrize("tau, expected", [(1000.0, 7000.0), (600.0, 4200.0)])
def test_step_outside_the_channel_row_fails(tau, expected):
    # 0.1% takes 4997 ns at a 220 kHz corner and 6108 ns at 180 kHz
    summary = model_records.step_summary(*_step_record(tau))
    assert summary["settling"][1][1] == pytest.approx(expected)
    assert not summary["passed"]


# LINEARITY

def _bowed(bow):
    levels = [0.7 + 0.01 * index for index in range(41)]
    return [(vin, 0.9 + 1.5 * (vin - 0.9) + bow * (vin - 0.9) ** 2) for vin in levels]


@pytest.mark.parametrize("order", [1, -1])
def test_linearity_of_a_bowed_line(order):
    # a square bow k x^2 over x = -0.2 to 0.2 V in 41 levels leaves the slope alone and deviates by
    # k (0.04 - 0.014) at the ends and -0.014 k at the centre
    summary = model_records.linearity_summary(_bowed(0.01)[::order])
    assert summary["gain"] == pytest.approx(1.5, abs=1e-9)
    assert summary["worst_mv"] == pytest.approx(0.26, rel=1e-6)
    assert summary["worst_at_v"] == pytest.approx(0.7 if order == 1 else 1.1)
    deviations = summary["deviations_mv"][::order]
    assert deviations[20] == pytest.approx(-0.14, rel=1e-6)
    assert summary["passed"]
    assert model_records.linearity_summary(_bowed(-0.01))["worst_mv"] == pytest.approx(-0.26, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_linearity_picks_the_larger_deviation(order):
    # 1 mV added at 0.8 V leaves 1 - 1/5 - 0.1^2/0.1 = 0.7 mV there and -0.4 mV at 0.7 V
    rows = [(0.7 + 0.1 * index, 0.6 + 0.15 * index) for index in range(5)]
    rows[1] = (rows[1][0], rows[1][1] + 1e-3)
    summary = model_records.linearity_summary(rows[::order])
    assert summary["gain"] == pytest.approx(1.499, abs=1e-9)
    assert summary["worst_mv"] == pytest.approx(0.7, abs=1e-9)
    assert summary["worst_at_v"] == pytest.approx(0.8)
    assert sorted(summary["deviations_mv"])[0] == pytest.approx(-0.4, abs=1e-9)
    assert not summary["passed"]


def test_linearity_gain_outside_the_row_fails():
    rows = [(vin, 0.9 + 3.0 * (vin - 0.9)) for vin, _ in _bowed(0.0)]
    summary = model_records.linearity_summary(rows)
    assert summary["gain"] == pytest.approx(3.0)
    assert not summary["passed"]


# SIMULATOR OUTPUT

STEP_TEXT = """done 6951.0 33 65.75
level 6951.0 1.1000 0.900000000
step 7051.0 1.1000 0.935282741
step 7151.0 1.1000 0.966412936
end 3
model/records_tb.sv:203: $finish called at 6951000 (1ps)
"""


def test_step_output_read():
    rows, levels, done = model_records.parse_output("step", STEP_TEXT)
    assert rows == [(7051.0, 1.1, 0.935282741), (7151.0, 1.1, 0.966412936)]
    assert levels == [(0, 6951.0, 1.1, 0.9)]
    assert done == [6951.0, 33.0, 65.75]


@pytest.mark.parametrize("change", [
    ("end 3\n", ""),
    ("end 3", "end 4"),
    ("done 6951.0 33 65.75\n", ""),
    ("step 7151.0 1.1000 0.966412936", "step 7151.0 1.1000 nan"),
    ("step 7151.0 1.1000 0.966412936", "step 7151.0 1.1000 0.966412936 1"),
    ("step 7151.0 1.1000 0.966412936", "step 7151.0 1.1000V 0.966412936"),
    ("step 7151.0 1.1000 0.966412936", "ERROR: step 7151.0 1.1000 0.966412936"),
    ("end 3\n", "end 3\nstep 7251.0 1.1000 0.99\n"),
])
def test_garbled_step_output_fails(change):
    assert change[0] in STEP_TEXT
    with pytest.raises(RecordError):
        model_records.parse_output("step", STEP_TEXT.replace(*change))


CALIBRATE_TEXT = "calibrate -0.10000 32 -0.104000 65.75\ncalibrate 0.00000 none\nend 2\n"


def test_calibrate_output_read():
    rows, _, _ = model_records.parse_output("calibrate", CALIBRATE_TEXT)
    assert rows == [(-0.1, 32, -0.104, 65.75), (0.0, None, None, None)]


@pytest.mark.parametrize("change", [
    ("-0.10000 32", "-0.10000 64"),
    ("-0.10000 32", "-0.10000 32.5"),
    ("65.75\n", "\n"),
    ("end 2", "end 1"),
])
def test_garbled_calibrate_output_fails(change):
    with pytest.raises(RecordError):
        model_records.parse_output("calibrate", CALIBRATE_TEXT.replace(*change))


def _step_text():
    rows, levels = _step_record(800.0)
    lines = ["done 0.0 32 65.75"]
    for index, (first_row, time, vin, vout) in enumerate(levels):
        last_row = levels[index + 1][0] if index + 1 < len(levels) else len(rows)
        lines.append(f"level {time:.1f} {vin:.4f} {vout:.9f}")
        lines += [f"step {moment:.1f} {level:.4f} {value:.9f}" for moment, level, value in rows[first_row:last_row]]
    return "\n".join(lines + [f"end {len(rows) + len(levels)}", ""])


def test_a_crashed_record_fails_alone(tmp_path, monkeypatch):
    def crash(record, parameters, folder):
        if record == "calibrate":
            raise RecordError("vvp failed on calibrate")
        return _step_text() if record == "step" else ""

    monkeypatch.setattr(model_records, "run_record", crash)
    lines, passed = model_records.run_all(model_records.read_parameters(PARAMETERS), tmp_path)
    assert not passed
    assert [line.split(",")[0] for line in lines] == [
        "calibrate: FAIL", "step: pass", "step: calibrated to code 32", "linearity: FAIL"]
    assert (tmp_path / "step.csv").read_text().startswith("time_ns,vin,vout\n100.0,1.1,")


# MODEL IN ICARUS

def test_ideal_model_settles_with_the_network_pole(tmp_path):
    # With a near-ideal OTA the pole is C2 / (C2 + C3) = 15/17 a cycle, so 0.1% takes
    # ln(1000) / ln(17/15) = 55.2 cycles, read at the 56th
    parameters = dict(model_records.read_parameters(PARAMETERS), C1=1e-12, C2=5e-12, C3=2e-12 / 3,
                      GAIN=1e9, BOW2=0.0, BOW3=0.0, GM=1.0, IOUT=1.0)
    rows, levels, done = model_records.parse_output("step", model_records.run_record("step", parameters, tmp_path))
    summary = model_records.step_summary(rows, levels)
    assert [value for _, value in summary["settling"]] == pytest.approx([5600.0] * 3)
    assert done[2] == pytest.approx(65.75)
    assert done[1] == 32
    assert rows[-1][2] == pytest.approx(1.2, abs=1e-3)
