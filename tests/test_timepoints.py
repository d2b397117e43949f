from pathlib import Path

import pytest

import measure
import timepoints
from test_measure import PERIOD, VDD, write

CASES = Path(__file__).parent / "cases"
RELEASE, DONE, STOP = 0.5105e-6, 1.5105e-6, 2.0e-6


def ramp(moment, start, rise=1e-9):
    return VDD * min(max((moment - start) / rise, 0.0), 1.0)


def fixture_clock(moment):
    """Rising from 50 ns to 51 ns, falling from 100 ns to 101 ns, as in the fixture."""
    phase = (moment - PERIOD / 2) % PERIOD
    return ramp(phase, 0) if phase < PERIOD / 2 else VDD - ramp(phase, PERIOD / 2)


def record(tmp_path, time, done=DONE):
    columns = {
        "time": time,
        "clk": [fixture_clock(moment) for moment in time],
        "rst_n": [ramp(moment, RELEASE) for moment in time],
        "cal_done": [ramp(moment, done) for moment in time],
    }
    return measure.load(write(tmp_path / "run.dat", columns), ["clk", "rst_n", "cal_done"])


def grid(search_step=0.5e-9):
    """A point every nanosecond, and every search_step between release and cal_done."""
    time, moment = [0.0], 0.0
    while moment < STOP - 1e-12:
        moment += search_step if RELEASE <= moment < DONE else 1e-9
        time.append(round(moment, 15))
    return time


def test_points_per_period_follow_the_step_in_each_region(tmp_path):
    found = timepoints.profile(record(tmp_path, grid()))
    assert found["before_release_per_period"] == pytest.approx(100, rel=0.02)
    assert found["search_per_period"] == pytest.approx(200, rel=0.02)
    assert found["after_done_per_period"] == pytest.approx(100, rel=0.02)
    # The one cut is the halving at release.
    assert found["search_cut_per_period"] == pytest.approx(1 / ((DONE - RELEASE) / PERIOD))
    assert found["after_done_cut_per_period"] == 0


def test_near_edge_share_counts_the_window_around_both_edges(tmp_path):
    # Nine of every fifty points lie from 49.5 to 58.5 ns after the mid-supply crossings at 50.5 ns.
    time = [index * 1e-9 for index in range(2001)]
    found = timepoints.profile(record(tmp_path, time))
    assert found["near_edge_share"] == pytest.approx(9 / 50, abs=0.01)


def test_a_short_step_after_a_long_one_counts_as_cut_and_not_the_reverse(tmp_path):
    time = grid(search_step=1e-9)
    place = time.index(1.8e-6)
    cut = time[:place] + [1.8e-6 - 0.7e-9] + time[place:]
    found = timepoints.profile(record(tmp_path, cut))
    # 1.0 ns, then 0.3 ns (cut), then 0.7 ns (longer, not cut)
    assert found["after_done_cut_per_period"] == pytest.approx(1 / ((STOP - DONE) / PERIOD), rel=0.02)
    assert found["before_release_cut_per_period"] == 0


def test_a_run_without_cal_done_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cal_done"):
        timepoints.profile(record(tmp_path, grid(), done=3e-6))


def test_garbled_or_missing_input_exits_non_zero(capsys, tmp_path):
    assert timepoints.main([str(CASES / "garbled.dat")]) == 1
    assert timepoints.main([str(tmp_path / "none.dat")]) == 1
    assert "Error: timepoints" in capsys.readouterr().err
