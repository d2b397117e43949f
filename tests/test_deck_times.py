import re
from pathlib import Path

import pytest

import measure
from test_measure import PERIOD, VDD, VREF, clock, first_order, sampled, write

BENCHES = Path(__file__).parent.parent / "benches"
OFFSET_NAMES = ["clk", "vin", "vout", "vref", "rst_n", "cal_done", *measure.TRIM_BITS]
CAL_CYCLES = 65.9
LOAD_CYCLES = 3.9


def microseconds(text, pattern, what):
    match = re.search(pattern, text)
    assert match, f"no {what}"
    return float(match.group(1)) * 1e-6


def offset_deck_times():
    deck = (BENCHES / "offset.sp").read_text()
    return (microseconds(deck, r"\brelease=([0-9.]+)u\b", "release in benches/offset.sp"),
            microseconds(deck, r"\bstop_time=([0-9.]+)u\b", "stop_time in benches/offset.sp"))


def drift_read_times():
    deck = (BENCHES / "drift.sp").read_text()
    read = deck.split("* RESTORE AND READ")[1]
    return (microseconds(read, r"alterparam release=([0-9.]+)u", "read release in benches/drift.sp"),
            microseconds(read, r"\btran 0\.5n ([0-9.]+)u", "read stop in benches/drift.sp"))


def channel_deck_times():
    deck = (BENCHES / "channel.sp").read_text()
    return (microseconds(deck, r"\bstep_time=([0-9.]+)u\b", "step_time in benches/channel.sp"),
            microseconds(deck, r"\bstop_time=([0-9.]+)u\b", "stop_time in benches/channel.sp"))


def fixture_record(tmp_path, release, stop, cycles, pre=6e-3, post=0.3e-3, pole=15 / 17):
    """The fixture's clock (rising at 50 ns) and reset, cal_done the given cycles after release."""
    done = release + cycles * PERIOD
    time = [moment for moment in sampled(round(stop / PERIOD) + 1) if moment <= stop]
    columns = {
        "time": time,
        "clk": [clock(moment - PERIOD / 2) for moment in time],
        "vout": [VREF + (first_order(pre, 0.02, pole, 0, moment) if moment < done
                         else first_order(post, -5e-3, pole, done, moment)) for moment in time],
        "vin": [VREF] * len(time),
        "vref": [VREF] * len(time),
        "rst_n": [VDD if moment > release else 0.0 for moment in time],
        "cal_done": [VDD if moment > done else 0.0 for moment in time],
    }
    for place in range(6):
        columns[f"trim{place}"] = [VDD if place == 5 else 0.0] * len(time)
    return measure.load(write(tmp_path / "offset.dat", columns), OFFSET_NAMES)


@pytest.mark.parametrize("times, cycles", [(offset_deck_times(), CAL_CYCLES), (drift_read_times(), LOAD_CYCLES)],
                         ids=["offset", "drift read"])
def test_deck_leaves_the_periods_that_both_readings_need(tmp_path, times, cycles):
    release, stop = times
    found = measure.offset_readings(fixture_record(tmp_path, release, stop, cycles))
    assert found["offset_pretrim_signed_mv"] == pytest.approx(4.0, rel=1e-3)
    assert found["offset_signed_mv"] == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("times, cycles", [(offset_deck_times(), CAL_CYCLES), (drift_read_times(), LOAD_CYCLES)],
                         ids=["offset", "drift read"])
def test_one_period_less_on_either_side_fails(tmp_path, times, cycles):
    release, stop = times
    for early, short in ((release - PERIOD, stop), (release, stop - PERIOD)):
        with pytest.raises(measure.MeasureError, match="readings need periods"):
            measure.offset_readings(fixture_record(tmp_path, early, short, cycles))


def test_channel_deck_leaves_the_periods_that_the_fit_needs(tmp_path):
    step, stop = channel_deck_times()
    time = [moment for moment in sampled(round(stop / PERIOD) + 1) if moment <= stop]
    pole = 0.88
    columns = {
        "time": time,
        "clk": [clock(moment - PERIOD / 2) for moment in time],
        "vsource": [0.7 if moment < step else 1.1 for moment in time],
        "vout": [VREF + first_order(0.3, -0.3, pole, step, moment) for moment in time],
        "vref": [VREF] * len(time),
    }
    names = ["clk", "vsource", "vout", "vref"]
    figures = measure.channel(measure.load(write(tmp_path / "channel.dat", columns), names))
    assert figures["pole"] == pytest.approx(pole, rel=1e-6)
    assert figures["final_mv"] == pytest.approx(300, rel=1e-6)
    short = {name: [value for moment, value in zip(time, column) if moment < step + 9 * PERIOD]
             for name, column in columns.items()}
    with pytest.raises(measure.MeasureError, match="ten clock periods"):
        measure.channel(measure.load(write(tmp_path / "short.dat", short), names))
