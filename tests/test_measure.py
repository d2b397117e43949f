import math
import re
from pathlib import Path

import pytest

import measure

CASES = Path(__file__).parent / "cases"
PERIOD = 100e-9
VDD = 1.8
VREF = 0.9
POINTS = 20


# SYNTHETIC WAVEFORMS

def clock(moment):
    return VDD if _index(moment) % POINTS < POINTS // 2 else 0.0


def sampled(periods):
    return [index * PERIOD / POINTS for index in range(periods * POINTS + 1)]


def _index(moment):
    return round(moment / (PERIOD / POINTS))


def first_order(final, initial, pole, since, moment):
    """A filter output that moves once a period, three quarters into it, from since on."""
    if moment < since:
        return initial
    jump = POINTS * 3 // 4
    steps = (_index(moment) - jump) // POINTS - (_index(since) - jump) // POINTS
    return final + (initial - final) * pole ** steps


def write(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


# EDGES AND MEANS

def test_crossings_tell_rising_from_falling():
    time = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert measure.crossings(time, values, 0.5) == [0.5, 2.5]
    assert measure.crossings(time, values, 0.5, rising=False) == [1.5, 3.5]


def test_period_means_remove_a_whole_period_ripple():
    time = [index * 1e-9 for index in range(1001)]
    values = [0.25 + 0.1 * math.sin(2 * math.pi * moment / 100e-9) for moment in time]
    means = measure.period_means(time, values, [0, 100e-9, 200e-9, 500e-9])
    assert means == pytest.approx([0.25, 0.25, 0.25], abs=1e-6)


def test_hold_means_read_the_end_of_phi1_alone():
    time = [index * 1e-9 for index in range(301)]
    # kick after each rising edge, integration in the low half, hold at 0.2 late in the high half
    values = [0.5 if moment % 100e-9 < 10e-9 else 0.2 if moment % 100e-9 < 50e-9 else 0.9 for moment in time]
    edges, falls = [0, 100e-9, 200e-9, 300e-9], [50e-9, 150e-9, 250e-9]
    assert measure.hold_means(time, values, edges, falls) == pytest.approx([0.2, 0.2, 0.2])


def test_hold_means_need_one_falling_edge_a_period():
    time = [index * 1e-9 for index in range(301)]
    with pytest.raises(measure.MeasureError, match="0 falling edges"):
        measure.hold_means(time, [0.2] * len(time), [0, 100e-9, 200e-9], [50e-9])


def test_mean_of_a_ramp_is_its_middle():
    assert measure.mean_between([0, 10], [0, 2], 2, 6) == pytest.approx(0.8)


def test_mean_outside_the_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.mean_between([0, 1], [0, 1], 0.5, 2)


# FIRST-ORDER RESPONSE

def test_fit_recovers_pole_and_final_value():
    sequence = [0.3 - 0.6 * 0.8 ** k for k in range(30)]
    final, pole = measure.fit_first_order(sequence)
    assert pole == pytest.approx(0.8, rel=1e-9)
    assert final == pytest.approx(0.3, abs=1e-9)


def test_fit_of_a_falling_response():
    final, pole = measure.fit_first_order([-0.3 + 0.6 * 0.9 ** k for k in range(30)])
    assert (final, pole) == (pytest.approx(-0.3), pytest.approx(0.9))


def test_fit_refuses_too_few_or_growing_readings():
    with pytest.raises(measure.MeasureError):
        measure.fit_first_order([1, 2, 3])
    with pytest.raises(measure.MeasureError):
        measure.fit_first_order([1.1 ** k for k in range(10)])


def test_corner_is_the_minus_3_db_point():
    pole, rate = 15 / 17, 10e6
    corner = measure.corner_hz(pole, rate)
    assert corner == pytest.approx(199.4e3, rel=2e-3)
    omega = 2 * math.pi * corner / rate
    response = abs((1 - pole) / (1 - pole * complex(math.cos(omega), -math.sin(omega))))
    assert response == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_corner_moves_the_right_way_with_the_pole():
    assert measure.corner_hz(0.95, 10e6) < measure.corner_hz(0.8, 10e6)


def test_settle_time_of_an_exponential():
    tau = 3e-9
    time = [index * 0.01e-9 for index in range(5001)]
    values = [0.1 * (1 - math.exp(-moment / tau)) for moment in time]
    expected = -tau * math.log(1e-3 / (1 - math.exp(-50e-9 / tau)))
    assert measure.settle_time(time, values, 0, 50e-9) == pytest.approx(expected, abs=0.02e-9)


def test_settle_time_of_a_flat_phase_fails():
    with pytest.raises(measure.MeasureError):
        measure.settle_time([0, 1, 2], [0.5, 0.5, 0.5], 0, 2)


# BENCHES

def test_channel_corner_from_a_known_step(tmp_path):
    pole, step = 15 / 17, 2.0525e-6
    time = sampled(60)
    data = {
        "time": time,
        "clk": [clock(moment) for moment in time],
        "vsource": [0.7 if moment < step else 1.1 for moment in time],
        "vout": [VREF + first_order(0.3, -0.2, pole, step, moment) for moment in time],
        "vref": [VREF] * len(time),
    }
    figures = measure.channel(measure.load(write(tmp_path / "channel.dat", data), ["clk", "vsource", "vout", "vref"]))
    assert figures["corner_khz"] == pytest.approx(measure.corner_hz(pole, 10e6) / 1e3, rel=1e-3)
    assert figures["final_mv"] == pytest.approx(300, abs=0.01)


def test_gain_is_the_same_for_a_falling_step(tmp_path):
    pole, step = 0.8, 3.0525e-6
    time = sampled(70)
    for low_first in (True, False):
        first, second = (0.7, 1.1) if low_first else (1.1, 0.7)
        data = {
            "time": time,
            "clk": [clock(moment) for moment in time],
            "vsource": [first if moment < step else second for moment in time],
            "vout": [VREF + first_order(1.49 * (second - VREF), 1.49 * (first - VREF), pole, step, moment) for moment in time],
            "vref": [VREF] * len(time),
        }
        figures = measure.gain(measure.load(write(tmp_path / "gain.dat", data), ["clk", "vsource", "vout", "vref"]))
        assert figures["dc_gain"] == pytest.approx(1.49, rel=1e-4)


def gain_deck_times():
    deck = (Path(__file__).parent.parent / "benches/gain.sp").read_text()
    times = {}
    for name in ("step_time", "stop_time"):
        match = re.search(rf"\b{name}=([0-9.]+)u\b", deck)
        assert match, f"no {name} in benches/gain.sp"
        times[name] = float(match.group(1)) * 1e-6
    return times["step_time"], times["stop_time"]


def gain_record(step, stop, gain=1.497, pole=15 / 17):
    """The fixture's clock (rising at 50 ns), the low level from its ideal output, a step to the high one."""
    time = sampled(round(stop / PERIOD))
    return {
        "time": time,
        "clk": [clock(moment - PERIOD / 2) for moment in time],
        "vsource": [0.7 if moment < step else 1.1 for moment in time],
        "vout": [VREF + (first_order(-0.2 * gain, -0.3, pole, 0, moment) if moment < step
                         else first_order(0.2 * gain, -0.2 * gain, pole, step, moment)) for moment in time],
        "vref": [VREF] * len(time),
    }


def test_gain_deck_is_long_enough_for_the_reading(tmp_path):
    step, stop = gain_deck_times()
    figures = measure.gain(measure.load(write(tmp_path / "gain.dat", gain_record(step, stop)),
                                        ["clk", "vsource", "vout", "vref"]))
    assert figures["dc_gain"] == pytest.approx(1.497, abs=2e-5)


def tailed_gain_record(gain, kick, tau=12e-9, step=1.02e-6, stop=2.6e-6, pole=15 / 17):
    """The fixture's clock and a first-order output that holds its value through phi1 (clk high).

    Each integrating phase (clk low) ends in a tail of kick times the output it moves to, decaying
    with tau from the start of the phase.
    """
    time = [index * 0.5e-9 for index in range(round(stop / 0.5e-9) + 1)]

    def held(period):
        moment = (period + 0.5) * PERIOD
        if moment < step:
            return -0.2 * gain + (-0.3 + 0.2 * gain) * pole ** period
        return 0.2 * gain - 0.4 * gain * pole ** (period - round(step / PERIOD) + 1)

    def output(moment):
        period, since = divmod(moment - PERIOD / 2, PERIOD)
        if since < PERIOD / 2:
            return held(int(period))
        target = held(int(period) + 1)
        return target * (1 + kick * math.exp(-(since - PERIOD / 2) / tau))

    return {
        "time": time,
        "clk": [VDD if (moment - PERIOD / 2) % PERIOD < PERIOD / 2 else 0.0 for moment in time],
        "vsource": [0.7 if moment < step else 1.1 for moment in time],
        "vout": [VREF + output(moment) for moment in time],
        "vref": [VREF] * len(time),
    }


def old_window_gain(data):
    """dc_gain as read in the last quarter of phi2 before the phi1 hold was used."""
    _, edges = measure._clock(data)
    time, output, step = data["time"], measure._output(data), measure._step_time(data)
    levels = []
    for window in ([edge for edge in edges if edge < step][2:], [edge for edge in edges if edge > step][4:]):
        means = [measure.mean_between(time, output, stop - 0.25 * (stop - start), stop - 0.02 * (stop - start))
                 for start, stop in zip(window, window[1:])]
        levels.append(measure.settled_value(means))
    return (levels[1] - levels[0]) / 0.4


def test_gain_reads_the_hold_and_not_the_tail_of_phi2(tmp_path):
    data = measure.load(write(tmp_path / "gain.dat", tailed_gain_record(1.5, kick=-0.03)), ["clk", "vsource", "vout", "vref"])
    assert measure.gain(data)["dc_gain"] == pytest.approx(1.5, abs=2e-5)
    # 3% times the mean of the tail from 25 to 48 ns into phi2 reads 0.17% low
    assert old_window_gain(data) == pytest.approx(1.5 * (1 - 1.66e-3), abs=1e-4)


def test_gain_with_too_few_periods_on_either_level_fails(tmp_path):
    for step, stop in ((0.72e-6, 3.3e-6), (1.32e-6, 2.2e-6)):
        with pytest.raises(measure.MeasureError, match="five whole periods"):
            measure.gain(measure.load(write(tmp_path / "gain.dat", gain_record(step, stop)),
                                      ["clk", "vsource", "vout", "vref"]))


# CALIBRATION AGAINST FILTER MODE

OFFSET_COLUMNS = ["clk", "vin", "vout", "vref", "rst_n", "cal_done", "cal_en", "out_rst", *measure.TRIM_BITS]


def calibrating_channel(null, step_mv, unseen_mv, ramp_per_code=5e-3, vref_drop=0.0, kick=0.0):
    """A channel that searches from code 32 and then filters at the code it keeps.

    The search ramp changes by ramp_per_code a period per code (V). The filter reads
    step_mv x (code - null + 1/2) + unseen_mv at the input. The vref pin sits vref_drop below the
    source, and the output jumps by kick (V) as each integrating phase starts, decaying with 10 ns.
    """
    release, first_trial = 3.0025e-6, 3.2025e-6
    time = sampled(120)

    def ramp(code):
        return ramp_per_code * (code - null) / PERIOD

    def filter_mv(code):
        return step_mv * (code - null + 0.5) + unseen_mv

    codes, trim, probe = [], 32, 32
    for _ in range(6):
        codes.append(trim)
        keep = ramp(trim) < 0
        trim = trim if keep else trim & ~probe
        probe >>= 1
        trim |= probe
    kept = trim
    # The last reset pulse empties C2. It ends just before cal_done rises and cal_en falls, as the
    # logic's outputs leave the same clock edge through buffers of their own.
    done = first_trial + 61 * PERIOD + 6e-9
    pre, post = GAIN * filter_mv(32) * 1e-3, GAIN * filter_mv(kept) * 1e-3

    def trial(moment):
        index = int((moment - first_trial) // (10 * PERIOD))
        return index, moment - first_trial - 10 * PERIOD * index

    def code(moment):
        if moment < first_trial:
            return 32
        if moment >= done:
            return kept
        return (codes + [kept])[trial(moment)[0]]

    def reset(moment):
        return first_trial <= moment < done and trial(moment)[1] < PERIOD

    def output(moment):
        if moment < release:
            return first_order(pre, 0.02, 15 / 17, 0.5025e-6, moment)
        if moment >= done:
            return first_order(post, 4e-3, 15 / 17, done, moment)
        if moment < first_trial or reset(moment):
            return 0.0
        index, since = trial(moment)
        if index == len(codes):
            return 0.0
        return max(-0.45, min(0.45, 2e-3 + ramp(codes[index]) * (since - PERIOD)))

    def transient(moment):
        # phi2 rises 5 ns after clk falls
        since = moment % PERIOD - PERIOD / 2 - 5e-9
        return kick * math.exp(-since / 10e-9) if since >= 0 else 0.0

    pin = VREF - vref_drop
    data = {
        "time": time,
        "clk": [clock(moment) for moment in time],
        "vin": [VREF] * len(time),
        "vout": [pin + GAIN * vref_drop + output(moment) + transient(moment) for moment in time],
        "vref": [pin] * len(time),
        "rst_n": [VDD if moment > release else 0 for moment in time],
        "cal_done": [VDD if moment > done else 0 for moment in time],
        "cal_en": [VDD if release + 2 * PERIOD < moment < done + 5e-9 else 0 for moment in time],
        "out_rst": [VDD if reset(moment) else 0 for moment in time],
    }
    for place, name in enumerate(measure.TRIM_BITS):
        data[name] = [VDD if code(moment) >> (5 - place) & 1 else 0 for moment in time]
    return data, codes, kept


GAIN = 1.5


def test_search_ramps_follow_the_trial_codes(tmp_path):
    data, codes, kept = calibrating_channel(null=20.3, step_mv=0.5, unseen_mv=0.3)
    loaded = measure.load(write(tmp_path / "offset.dat", data), OFFSET_COLUMNS)
    level, edges = measure._clock(loaded)
    trials = measure.search_ramps(loaded, level, edges, 3.0e-6, 9.3e-6)
    assert [code for code, _ in trials] == codes == [32, 16, 24, 20, 22, 21]
    assert [slope * PERIOD for _, slope in trials] == pytest.approx([5e-3 * (code - 20.3) for code in codes], rel=1e-3)
    assert kept == 20


def test_unseen_offset_is_what_calibration_did_not_expect(tmp_path):
    data, _, _ = calibrating_channel(null=20.3, step_mv=0.5, unseen_mv=0.3)
    figures = measure.offset(measure.load(write(tmp_path / "offset.dat", data), OFFSET_COLUMNS))
    assert figures["trim_code"] == 20
    assert figures["cal_null_code"] == pytest.approx(20.3, abs=1e-3)
    assert figures["step_mv"] == pytest.approx(0.5, rel=1e-3)
    assert figures["step_measured"] == 1
    assert figures["predicted_mv"] == pytest.approx(0.1, abs=1e-3)
    assert figures["unseen_mv"] == pytest.approx(0.3, abs=1e-3)
    assert figures["offset_signed_mv"] == pytest.approx(0.4, abs=1e-3)
    assert figures["offset_mv"] == pytest.approx(0.4, abs=1e-3)
    assert figures["offset_pretrim_signed_mv"] == pytest.approx(6.4, abs=1e-3)
    assert figures["cal_cycles"] == pytest.approx(63.06, abs=0.01)


def test_offset_is_referred_to_the_pins(tmp_path):
    # 3.2 uA through 50 Ohm: the channel sees +0.16 mV at its input, which is no offset of its own
    data, _, _ = calibrating_channel(null=20.3, step_mv=0.5, unseen_mv=0.3, vref_drop=0.16e-3)
    figures = measure.offset(measure.load(write(tmp_path / "offset.dat", data), OFFSET_COLUMNS))
    assert figures["offset_signed_mv"] == pytest.approx(0.4, abs=1e-3)
    assert figures["offset_pretrim_signed_mv"] == pytest.approx(6.4, abs=1e-3)
    assert figures["unseen_mv"] == pytest.approx(0.3, abs=1e-3)


def test_offset_leaves_out_the_integrating_phase_transient(tmp_path):
    # A whole-period mean reads 0.64 and 0.21 mV here.
    for kick in (1.5e-3, -1.5e-3):
        data, _, _ = calibrating_channel(null=20.3, step_mv=0.5, unseen_mv=0.3, kick=kick)
        figures = measure.offset(measure.load(write(tmp_path / "offset.dat", data), OFFSET_COLUMNS))
        assert figures["offset_signed_mv"] == pytest.approx(0.4, abs=1e-3)
        assert figures["offset_pretrim_signed_mv"] == pytest.approx(6.4, abs=1e-3)


def test_offset_without_the_input_pin_fails(tmp_path, capsys):
    data, _, _ = calibrating_channel(null=20.3, step_mv=0.5, unseen_mv=0.3)
    del data["vin"]
    assert measure.main(["offset", str(write(tmp_path / "offset.dat", data))]) == 1
    assert "no column vin" in capsys.readouterr().err


def test_unseen_offset_keeps_its_sign_above_the_reset_code(tmp_path):
    data, _, _ = calibrating_channel(null=40.6, step_mv=0.5, unseen_mv=-0.25)
    figures = measure.offset(measure.load(write(tmp_path / "offset.dat", data), OFFSET_COLUMNS))
    assert figures["trim_code"] == 40
    assert figures["cal_null_code"] == pytest.approx(40.6, abs=1e-3)
    assert figures["step_mv"] == pytest.approx(0.5, rel=1e-3)
    assert figures["predicted_mv"] == pytest.approx(-0.05, abs=1e-3)
    assert figures["unseen_mv"] == pytest.approx(-0.25, abs=1e-3)


def test_kept_reset_code_takes_the_nominal_step(tmp_path):
    data, _, kept = calibrating_channel(null=32.4, step_mv=0.53, unseen_mv=-0.6)
    figures = measure.offset(measure.load(write(tmp_path / "offset.dat", data), OFFSET_COLUMNS))
    assert kept == 32 and figures["step_measured"] == 0
    assert figures["step_mv"] == pytest.approx(measure.NOMINAL_STEP_MV)
    assert figures["unseen_mv"] == pytest.approx(-0.6, abs=1e-3)


def test_null_takes_the_closest_change_of_sign_in_either_order():
    trials = [(32, 4.0), (16, -1.0), (24, 1.0), (20, -0.2), (22, 0.6), (21, 0.2), (28, -0.5)]
    assert measure.null_code(trials) == pytest.approx(20.5)
    assert measure.null_code(list(reversed(trials))) == pytest.approx(20.5)


def test_null_beyond_the_trials_is_extrapolated():
    assert measure.null_code([(32, 1.2), (16, 0.4), (8, 0.0 + 1e-9)]) == pytest.approx(8, abs=1e-3)
    assert measure.null_code([(63, -0.2), (62, -0.4)]) == pytest.approx(64)


def test_offset_without_a_search_fails(tmp_path):
    data, _, _ = calibrating_channel(null=20.3, step_mv=0.5, unseen_mv=0.3)
    data["cal_en"] = [0.0] * len(data["time"])
    with pytest.raises(measure.MeasureError, match="0 integrations"):
        measure.offset(measure.load(write(tmp_path / "offset.dat", data), OFFSET_COLUMNS))


def test_offset_without_the_reset_pulse_fails(tmp_path, capsys):
    data, _, _ = calibrating_channel(null=20.3, step_mv=0.5, unseen_mv=0.3)
    del data["out_rst"]
    path = write(tmp_path / "offset.dat", data)
    assert measure.main(["offset", str(path)]) == 1
    assert "no column out_rst" in capsys.readouterr().err


# BROKEN INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.load(tmp_path / "absent.dat", ["vout"])


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.load(CASES / "garbled.dat", ["vout"])


def test_missing_column_fails():
    with pytest.raises(measure.MeasureError, match="no column vsource"):
        measure.load(CASES / "short.dat", ["vsource"])


def test_command_exits_non_zero_on_a_bad_file(capsys):
    assert measure.main(["channel", str(CASES / "garbled.dat")]) == 1
    assert "Error" in capsys.readouterr().err


def test_settled_readings_give_their_mean_and_moving_ones_their_fit():
    assert measure.settled_value([0.1, 0.1 + 2e-6, 0.1 - 1e-6, 0.1 + 1e-6, 0.1]) == pytest.approx(0.1, abs=1e-6)
    assert measure.settled_value([0.2 - 0.1 * 0.8 ** k for k in range(12)]) == pytest.approx(0.2, abs=1e-9)


def test_columns_are_found_by_their_net_name(tmp_path):
    path = tmp_path / "named.dat"
    path.write_text("time v(xdut.phi2) v(vout)\n0 0 0.9\n1e-9 1.8 0.91\n2e-9 1.8 0.92\n")
    data = measure.load(path, ["phi2", "vout"])
    assert data["phi2"] == [0, 1.8, 1.8] and data["vout"] == [0.9, 0.91, 0.92]


SETTLE_NAMES = ["phi1", "phi2", "vsource", "vout", "vref"]


def settle_record(tau, fall=600e-9, span=700e-9):
    """The first integrating phase after a step at 20 ns, from 110 ns to fall, settling with tau."""
    step, start = 20e-9, 110e-9
    time = [index * 0.05e-9 for index in range(round(span / 0.05e-9) + 1)]

    def phi1(moment):
        return VDD if 55e-9 <= moment < 105e-9 or fall + 5e-9 <= moment < fall + 50e-9 else 0.0

    def phi2(moment):
        return VDD if start <= moment < fall else 0.0

    def output(moment):
        if moment < start:
            return -0.3
        value = -0.23 - 0.07 * math.exp(-(min(moment, fall) - start) / tau)
        # edge coupling just before phi2 falls, which the bench must not take as unsettled
        return value + (5e-4 if fall - 0.3e-9 < moment < fall + 5e-9 else 0.0)

    return {
        "time": time,
        "phi1": [phi1(moment) for moment in time],
        "phi2": [phi2(moment) for moment in time],
        "vsource": [0.7 if moment < step else 1.1 for moment in time],
        "vout": [VREF + output(moment) for moment in time],
        "vref": [VREF] * len(time),
    }


def read_settle(tmp_path, data, names=SETTLE_NAMES):
    return measure.settle(measure.load(write(tmp_path / "settle.dat", data), names))


def test_settle_bench_times_the_first_phase_after_the_step(tmp_path):
    tau = 3e-9
    figures = read_settle(tmp_path, settle_record(tau))
    assert figures["settle_ns"] == pytest.approx(tau * math.log(1e3) * 1e9, abs=0.1)
    assert figures["phase_step_mv"] == pytest.approx(70, abs=0.01)
    assert figures["phase_ns"] == pytest.approx(488, abs=0.1)


def test_settle_deck_stretches_the_first_phase_after_the_step():
    deck = (Path(__file__).parent.parent / "benches/settle.sp").read_text()
    values = {}
    for name in ("step_time", "stop_time", "stretch"):
        match = re.search(rf"\b{name}=([0-9.]+)([un])\b", deck)
        assert match, f"no {name} in benches/settle.sp"
        values[name] = float(match.group(1)) * {"u": 1e-6, "n": 1e-9}[match.group(2)]
    match = re.search(r"^vclock clk_drive clk_late pulse\(0 \{vdd\} 50n 1n 1n 49n 100n (\d+)\)$", deck, re.MULTILINE)
    assert match, "no counted clock source in benches/settle.sp"
    last_rise = 50e-9 + (int(match.group(1)) - 1) * PERIOD
    match = re.search(r"^vclock_late clk_late 0 pulse\(0 \{vdd\} \{([0-9.]+)u \+ stretch\} 1n 1n 49n 100n\)$", deck, re.MULTILINE)
    assert match, "no clock source after the long phase in benches/settle.sp"
    assert float(match.group(1)) * 1e-6 == pytest.approx(last_rise + PERIOD)
    # The step comes in the low half before the last normal pulse, whose phi1 samples it.
    assert last_rise - PERIOD / 2 < values["step_time"] < last_rise
    assert PERIOD / 2 + values["stretch"] - measure.EDGE_GUARD > measure.SETTLE_PHASE_MIN
    assert values["stop_time"] > last_rise + PERIOD + values["stretch"] + 5e-9


def test_settle_past_the_limit_reads_past_it(tmp_path):
    # tau ln(1000) = 50 ns, still outside the band at 45 ns
    tau = 50e-9 / math.log(1e3)
    assert read_settle(tmp_path, settle_record(tau))["settle_ns"] == pytest.approx(50, abs=0.1)


def test_a_slow_tail_fails_the_settling_row(tmp_path):
    # With the final value taken at the end of a 45 ns phase this read 44 ns and passed.
    assert read_settle(tmp_path, settle_record(1e-6))["settle_ns"] > 400


def test_settle_without_a_stretched_phase_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="lasts 43.0 ns"):
        read_settle(tmp_path, settle_record(3e-9, fall=155e-9, span=250e-9))


def test_settle_with_the_phases_swapped_fails(tmp_path):
    data = settle_record(3e-9)
    data["phi1"], data["phi2"] = data["phi2"], data["phi1"]
    with pytest.raises(measure.MeasureError, match="lasts"):
        read_settle(tmp_path, data)


def test_settle_without_phi2_fails(tmp_path):
    data = settle_record(3e-9)
    del data["phi2"]
    with pytest.raises(measure.MeasureError, match="no column phi2"):
        read_settle(tmp_path, data)
