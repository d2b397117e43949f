import pytest

import measure
from test_measure import PERIOD, POINTS, VDD, VREF, clock, first_order, write

RELEASE = 3.0125e-6
DONE = 3.4525e-6
NAMES = ["clk", "vin", "vout", "vref", "rst_n", "cal_done", "held_code", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]


def restore_run(tmp_path, pre, post, held=22, final_code=22, done_at_start=False):
    """The run that restores a code: uncalibrated until cal_done, then settling to post at the output."""
    time = [index * PERIOD / POINTS for index in range(56 * POINTS + 1)]

    def output(moment):
        if moment < DONE:
            return first_order(pre, 0.02, 15 / 17, 0.5025e-6, moment)
        return first_order(post, pre, 15 / 17, DONE, moment)

    def bit(place, moment):
        code = final_code if moment > DONE else 32
        return VDD if code >> place & 1 else 0.0

    columns = {
        "time": time,
        "clk": [clock(moment) for moment in time],
        "vin": [VREF] * len(time),
        "vout": [VREF + output(moment) for moment in time],
        "vref": [VREF] * len(time),
        "rst_n": [VDD if moment > RELEASE else 0.0 for moment in time],
        "cal_done": [VDD if moment > DONE or done_at_start else 0.0 for moment in time],
        "held_code": [held] * len(time),
    }
    for place in range(6):
        columns[f"trim{place}"] = [bit(place, moment) for moment in time]
    return measure.load(write(tmp_path / "drift.dat", columns), NAMES)


def test_drift_reads_the_offset_after_the_load_referred_to_the_input(tmp_path):
    figures = measure.drift(restore_run(tmp_path, pre=9e-3, post=-1.8e-3))
    assert figures["offset_signed_mv"] == pytest.approx(-1.2, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(1.2, rel=1e-3)
    assert figures["offset_pretrim_mv"] == pytest.approx(6.0, rel=1e-3)
    assert figures["code"] == 22
    assert figures["load_cycles"] == pytest.approx(4.4, abs=0.01)


def test_drift_keeps_the_magnitude_of_either_sign(tmp_path):
    assert measure.drift(restore_run(tmp_path, pre=-9e-3, post=0.75e-3))["offset_mv"] == pytest.approx(0.5, rel=1e-3)


def test_drift_fails_when_the_logic_kept_its_earlier_state(tmp_path):
    with pytest.raises(measure.MeasureError, match="did not restart"):
        measure.drift(restore_run(tmp_path, pre=9e-3, post=-1.8e-3, done_at_start=True))


def test_drift_fails_when_the_pins_end_at_another_code(tmp_path):
    with pytest.raises(measure.MeasureError, match="not at the held code"):
        measure.drift(restore_run(tmp_path, pre=9e-3, post=-1.8e-3, held=22, final_code=23))


def test_drift_fails_on_a_code_out_of_range(tmp_path):
    with pytest.raises(measure.MeasureError, match="one whole code"):
        measure.drift(restore_run(tmp_path, pre=9e-3, post=-1.8e-3, held=64, final_code=0))


def test_drift_command_fails_without_the_held_code(tmp_path, capsys):
    path = tmp_path / "drift.dat"
    path.write_text("time v(clk) v(vout)\n0 0 0.9\n1e-9 1.8 0.9\n2e-9 1.8 0.9\n")
    assert measure.main(["drift", str(path)]) == 1
    assert "no column" in capsys.readouterr().err
