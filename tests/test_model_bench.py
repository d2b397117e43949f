import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

import measure
import model_bench
from model_bench import BenchError

CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "scnet_caps.spice").read_text()

# Block bench lines of a made-up OTA: gain 3000 with a square term of 2e-3 /V, offset 0.1 mV,
# step 0.32 mV, calibration unit minus half a step, gm 1.1 mS, 50 uA one way and 60 uA the other.
TRANSFER = [(0.9 + y, 0.1e-3 - (y / 3000 + 2e-3 * y * y)) for y in (-0.3, -0.15, 0.15, 0.3)]
BLOCKS = {
    "offset_code32": 0.1e-3, "offset_code0": 0.1e-3 - 32 * 0.32e-3, "offset_code63": 0.1e-3 + 31 * 0.32e-3,
    "offset_cal": 0.1e-3 - 0.16e-3, "current_plus": -1.1e-6, "current_minus": 1.1e-6,
    "current_slew_plus": -50e-6, "current_slew_minus": 60e-6, "vref_current": 3e-6, "unit_cap": 0.333e-12,
    "swing_low": 0.12, "swing_high": 1.55, "tie_ohm": 230.0,
}
# The test network has 3 C1, 4 C2 and 2 C3 units. With 4 fF of analog wire load, these give 0.2 pF
# on sum while integrating and 0.12 pF while holding.
ANALOG_SUM = 4e-15


def _sum_caps(units, blocks):
    total = (units["c1"] + units["c2"] + units["c3"]) * blocks["unit_cap"]
    return dict(blocks, sum_cap_integrate=total + 0.2e-12 - ANALOG_SUM,
                sum_cap_hold=units["c2"] * blocks["unit_cap"] + 0.12e-12 - ANALOG_SUM)


BLOCKS = _sum_caps({"c1": 3, "c2": 4, "c3": 2}, BLOCKS)
# The island holds -0.654 fC in hold A and -0.7872 fC in hold B (C2 of 1.332 pF, CP_HOLD of 0.12 pF).
# At the end of phi2, C1, C3 and the top plates take 1.079 pF x 0.12 mV + 0.666 pF x -0.18 mV =
# 0.0096 fC and leave -0.22536 fC on sum, so QCYCLE is -0.1236 fC and QHOLD -0.56184 fC.
CLOCK = {"integrate_window_ns": 47.5, "island_a_mv": -0.5, "sum_a_mv": 0.1, "island_b_mv": -0.6, "sum_b_mv": 0.1,
         "sum_end_mv": 0.12, "out_end_mv": 0.3, "pin_window_mv": -0.01, "out_kick_mv": 0.08}


def _parameters(blocks=None, clock=None):
    capacitors = model_bench.network_capacitors(NETLIST)
    return model_bench.model_parameters(blocks or BLOCKS, TRANSFER, capacitors, clock or CLOCK, ANALOG_SUM)


# NETLIST

def test_capacitor_units_by_position():
    capacitors = model_bench.network_capacitors(NETLIST)
    assert capacitors["units"] == {"c1": 3, "c3": 2, "c2": 4, "load": 1}
    assert capacitors["unit_size"] == (12.76, 12.76)
    assert capacitors["fixed_out"] == pytest.approx(16e-15)
    assert capacitors["fixed_sum"] == pytest.approx(5e-15)


def test_a_third_c3_unit_is_counted():
    extra = "xc3_2 c3_top c3_bottom sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76\n.ends cunis_scnet"
    capacitors = model_bench.network_capacitors(NETLIST.replace(".ends cunis_scnet", extra))
    assert capacitors["units"]["c3"] == 3


def test_dummy_units_and_extracted_lines_are_read():
    extra = ("X40 vss vss sky130_fd_pr__cap_mim_m3_1 l=12.76 w=12.76\n"
             "X41 sum out sky130_fd_pr__cap_mim_m3_1 l=12.76 w=12.76\n"
             "Cw7 vss sum 1.5e-15\n.ends cunis_scnet")
    capacitors = model_bench.network_capacitors(NETLIST.replace(".ends cunis_scnet", extra))
    assert capacitors["units"] == {"c1": 3, "c3": 2, "c2": 5, "load": 1}
    assert capacitors["fixed_sum"] == pytest.approx(6.5e-15)


@pytest.mark.parametrize("change", [
    ("xc3_1 c3_top c3_bottom sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76", "xc3_1 c3_top c3_bottom sky130_fd_pr__cap_mim_m3_1 w=12.76"),
    ("xc3_1 c3_top c3_bottom sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76", "xc3_1 c3_top c3_bottom sky130_fd_pr__cap_mim_m3_1 w=12.76 l=6"),
    ("xc3_1 c3_top c3_bottom", "xc3_1 c3_top vref"),
    ("cw_sum sum vss 5f", "cw_sum sum vss five"),
    (".ends cunis_scnet", ""),
])
def test_garbled_netlist_fails(change):
    with pytest.raises(BenchError):
        model_bench.network_capacitors(NETLIST.replace(*change))


def test_analog_wire_load_on_sum():
    assert model_bench.analog_sum_load((model_bench.ROOT / "spice/cunis_analog.spice").read_text()) == pytest.approx(4e-15)
    netlist = ".subckt cunis_analog vdd vss sum out\ncw_sum sum vss 4f\ncw_two vss sum 2f\ncw_out out vss 9f\n.ends\n"
    assert model_bench.analog_sum_load(netlist) == pytest.approx(6e-15)
    with pytest.raises(BenchError):
        model_bench.analog_sum_load(netlist.replace("2f", "two"))
    with pytest.raises(BenchError):
        model_bench.analog_sum_load(netlist.replace(".ends\n", ""))


def test_spice_values():
    assert model_bench.spice_value("8f") == pytest.approx(8e-15)
    assert model_bench.spice_value("1.5meg") == pytest.approx(1.5e6)
    assert model_bench.spice_value("2pF") == pytest.approx(2e-12)
    with pytest.raises(BenchError):
        model_bench.spice_value("f8")


# PARAMETERS

def test_parameters_known_answer():
    parameters = _parameters()
    assert parameters["GAIN"] == pytest.approx(3000, rel=1e-6)
    assert parameters["BOW2"] == pytest.approx(2e-3, rel=1e-3)
    assert parameters["BOW3"] == pytest.approx(0.0, abs=1e-9)
    assert parameters["PRETRIM"] == pytest.approx(0.1e-3)
    assert parameters["STEP"] == pytest.approx(0.32e-3)
    assert parameters["CAL_UNIT"] == pytest.approx(-0.16e-3)
    assert parameters["GM"] == pytest.approx(1.1e-3)
    assert parameters["C1"] / parameters["C3"] == pytest.approx(1.5)
    assert parameters["CP_INTEGRATE"] == pytest.approx(0.2e-12, rel=1e-6)
    assert parameters["CP_HOLD"] == pytest.approx(0.12e-12, rel=1e-6)
    assert parameters["COUT"] == pytest.approx(1e-12 + 0.333e-12 + 16e-15)
    assert (parameters["VOUT_MIN"], parameters["VOUT_MAX"]) == (0.12, 1.55)
    assert parameters["NONOVERLAP"] == pytest.approx(2.5)
    assert parameters["QCYCLE"] == pytest.approx(-0.1236e-15, rel=1e-6)
    assert parameters["QHOLD"] == pytest.approx(-0.56184e-15, rel=1e-6)
    assert parameters["RTIE"] == pytest.approx(230.0)


@pytest.mark.parametrize("blocks, clock", [
    ({"swing_low": 1.55, "swing_high": 0.12}, {}),
    ({"swing_low": 0.95}, {}),
    ({"swing_high": 0.85}, {}),
    ({"sum_cap_hold": 4 * 0.333e-12 - 10e-15}, {}),
    ({"sum_cap_integrate": 9 * 0.333e-12 - 10e-15}, {}),
    ({}, {"integrate_window_ns": 52.5}),
    ({}, {"integrate_window_ns": -1.0}),
    ({"tie_ohm": -230.0}, {}),
])
def test_impossible_block_figures_fail(blocks, clock):
    with pytest.raises(BenchError):
        _parameters(dict(BLOCKS, **blocks), dict(CLOCK, **clock))


def test_slew_current_is_the_smaller_either_way():
    swapped = dict(BLOCKS, current_slew_plus=-60e-6, current_slew_minus=50e-6)
    for blocks in (BLOCKS, swapped):
        assert _parameters(blocks)["IOUT"] == pytest.approx(50e-6)


def test_input_rising_with_output_fails():
    capacitors = model_bench.network_capacitors(NETLIST)
    rising = [(out, 0.1e-3 + (out - 0.9) / 3000) for out, _ in TRANSFER]
    with pytest.raises(BenchError):
        model_bench.model_parameters(BLOCKS, rising, capacitors, CLOCK, ANALOG_SUM)


def test_clock_lines_missing_or_garbled_fail():
    text = "".join(f"{name} = {value}\n" for name, value in CLOCK.items())
    assert model_bench.read_echoes(text, model_bench.CLOCK_FIGURES) == CLOCK
    with pytest.raises(BenchError):
        model_bench.read_echoes(text.replace("out_kick_mv = 0.08\n", "out_kick_mv = \n"), model_bench.CLOCK_FIGURES)
    with pytest.raises(BenchError):
        model_bench.read_echoes(text.replace("sum_end_mv = 0.12", "sum_end_mv = 0.12m"), model_bench.CLOCK_FIGURES)
    with pytest.raises(BenchError):
        model_bench.read_echoes(text.replace("island_b_mv", "island_c_mv"), model_bench.CLOCK_FIGURES)


def test_transfer_lines_missing_or_garbled_fail():
    lines = "".join(f"transfer = {out} {value}\n" for out, value in TRANSFER)
    read = model_bench.read_transfer(lines)
    assert [value for pair in read for value in pair] == pytest.approx([value for pair in TRANSFER for value in pair])
    with pytest.raises(BenchError):
        model_bench.read_transfer(lines.split("\n", 1)[1])
    with pytest.raises(BenchError):
        model_bench.read_transfer(lines.replace("transfer = 0.6", "transfer = 0.6V"))


def test_echoes_missing_or_garbled_fail():
    text = "out_low = 0.6\ninput_low = 1.2e-4\n"
    assert model_bench.read_echoes(text, ["out_low", "input_low"]) == {"out_low": 0.6, "input_low": 1.2e-4}
    with pytest.raises(BenchError):
        model_bench.read_echoes(text, ["out_high"])
    with pytest.raises(BenchError):
        model_bench.read_echoes("out_low = 0.6x\n", ["out_low"])
    with pytest.raises(BenchError):
        model_bench.read_echoes(text + text, ["out_low"])


def test_gain_error_is_a_magnitude():
    assert model_bench.gain_error_pct(1.5, 1.49) == pytest.approx(0.6711, rel=1e-3)
    assert model_bench.gain_error_pct(1.49, 1.5) == pytest.approx(0.6667, rel=1e-3)
    with pytest.raises(BenchError):
        model_bench.gain_error_pct(1.5, 0.0)


# OFFSET AT THE PINS

def _filter_run(offset, vin_shift=0.0, vref_shift=0.0, pole=0.8, start=0.4e-3, periods=20, phi2_error=5e-3):
    """Clock, pins and output of a channel whose phi1 readings settle at first order to offset.

    Through phi2 the output sits phi2_error away, which a reading must leave out.
    """
    data = {name: [] for name in ("time", "clk", "vin", "vout", "vref")}
    vref = 0.9 + vref_shift
    vin = 0.9 + vin_shift
    for period in range(periods):
        reading = offset + (start - offset) * pole ** period
        vout = vref + 1.5 * (reading + vin - vref)
        # the clock crosses its middle at 49.5 ns and 99.5 ns, and vout holds its phi1 value from
        # 48.9 ns to 99.9 ns
        for moment, clock, out in ((0.0, 0.0, vout + phi2_error), (48.8e-9, 0.0, vout + phi2_error),
                                   (48.9e-9, 0.0, vout), (49e-9, 0.0, vout), (50e-9, 1.8, vout),
                                   (99e-9, 1.8, vout), (99.9e-9, 0.18, vout)):
            data["time"].append(period * 100e-9 + moment + 0.5e-9)
            data["clk"].append(clock)
            data["vin"].append(vin)
            data["vout"].append(out)
            data["vref"].append(vref)
    return data


def test_pin_offset_known_answer():
    assert model_bench.pin_offset(_filter_run(0.25e-3)) == pytest.approx(0.25, abs=2e-3)
    assert model_bench.pin_offset(_filter_run(-0.25e-3)) == pytest.approx(-0.25, abs=2e-3)


def test_pin_offset_subtracts_the_input_pins():
    # vin 0.2 mV above vref, and the output 1.5 times that plus the offset
    assert model_bench.pin_offset(_filter_run(0.1e-3, vin_shift=0.2e-3)) == pytest.approx(0.1, abs=2e-3)
    assert model_bench.pin_offset(_filter_run(0.1e-3, vref_shift=0.2e-3)) == pytest.approx(0.1, abs=2e-3)


def test_pin_offset_reads_phi1_alone():
    assert model_bench.pin_offset(_filter_run(0.1e-3, phi2_error=-20e-3)) == pytest.approx(0.1, abs=2e-3)


def test_pin_offset_short_run_fails():
    with pytest.raises(BenchError):
        model_bench.pin_offset(_filter_run(0.1e-3, periods=10))


def test_pin_offset_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.load(CASES / "garbled.dat", ["clk", "vin", "vout", "vref"])
    with pytest.raises(measure.MeasureError):
        measure.load(CASES / "short.dat", ["clk", "vin", "vout", "vref"])


def test_offset_error_is_signed_either_way():
    assert model_bench.offset_error_mv(0.35, 0.2) == pytest.approx(0.15)
    assert model_bench.offset_error_mv(0.2, 0.35) == pytest.approx(-0.15)
    with pytest.raises(BenchError):
        model_bench.offset_error_mv(math.nan, 0.2)


def test_offset_row_fails_past_a_tenth_of_a_millivolt():
    config = tomllib.loads((model_bench.ROOT / "signoff/cunis.toml").read_text())
    rows = [row for row in config["spec"] if row["figure"] == "model.offset_error_mv"]
    assert len(rows) == 1 and "corners" not in rows[0] and "stretch" not in rows[0]

    def holds(model, transistors):
        error = model_bench.offset_error_mv(model, transistors)
        return rows[0]["min"] <= error <= rows[0]["max"]
    assert holds(0.25, 0.2) and holds(0.2, 0.25)
    assert not holds(0.35, 0.2) and not holds(0.2, 0.35)


def test_model_offset_subtracts_the_pins():
    text = "model.vout_phi2 = 0.9001\nmodel.vout_phi1 = 0.9003\nmodel.vref = 0.9\n"
    assert model_bench.model_offset(text, 0.0, 0.0) == pytest.approx(0.2)
    assert model_bench.model_offset(text, 0.05, 0.0) == pytest.approx(0.15)
    assert model_bench.model_offset(text, -0.05, 0.0) == pytest.approx(0.25)


def test_model_offset_adds_the_kick_at_the_output():
    text = "model.vout_phi2 = 0.9001\nmodel.vout_phi1 = 0.9003\nmodel.vref = 0.9\n"
    assert model_bench.model_offset(text, 0.0, 0.6) == pytest.approx(0.6)
    assert model_bench.model_offset(text, 0.0, -0.6) == pytest.approx(-0.2)


def _charges(**changes):
    clock = dict(dict.fromkeys(model_bench.CLOCK_FIGURES, 0.0), **changes)
    charges = model_bench.island_charges(clock, 1e-12, 5e-12, 0.5e-12, 0.3e-12, 0.2e-12)
    return tuple(charge * 1e15 for charge in charges)


def test_island_charge_gained_between_holds():
    # 0.1 fC more on C2 in hold B than in hold A, with sum and out at vref as phi2 ends
    assert _charges(island_b_mv=0.02) == pytest.approx((0.1, 0.1))
    assert _charges(island_a_mv=0.02) == pytest.approx((-0.1, 0.0))
    assert _charges(island_a_mv=0.02, island_b_mv=0.02) == pytest.approx((0.0, 0.1))


def test_island_charge_leaving_with_the_top_plates():
    # sum 1 mV above vref as phi2 ends: C1 and the 0.1 pF of top plates take 1.1 fC and C3 0.5 fC,
    # and sum keeps C2 + CP_HOLD times 1 mV
    assert _charges(sum_end_mv=1.0) == pytest.approx((1.6, -5.2))
    assert _charges(sum_end_mv=-1.0) == pytest.approx((-1.6, 5.2))
    # out 1 mV above vref: C3 and C2 see -1 mV
    assert _charges(out_end_mv=1.0) == pytest.approx((-0.5, 5.0))


def test_model_offset_output_missing_fails():
    with pytest.raises(BenchError):
        model_bench.model_offset("model.vout_phi2 = 0.9003\nmodel.vref = 0.9\n", 0.0, 0.0)


# MODEL

def _model(tmp_path, **changes):
    parameters = dict(_parameters(), **changes)
    return model_bench.model_gain(model_bench.run_model(parameters, tmp_path))


def _model_offset(tmp_path, **changes):
    parameters = dict(_parameters(), GAIN=1e9, BOW2=0.0, BOW3=0.0, **changes)
    text = model_bench.run_model(parameters, tmp_path)
    return model_bench.model_offset(text, 0.0, 0.0)


def test_model_offset_of_the_switch_charge(tmp_path):
    # -QCYCLE / C1 - QHOLD / (1.5 C2) at the input, with 1 pF of C1 and 5 pF of C2
    charges = dict(PRETRIM=0.0, C1=1e-12, C2=5e-12, C3=2e-12 / 3)
    assert _model_offset(tmp_path, QCYCLE=0.3e-15, QHOLD=0.0, **charges) == pytest.approx(-0.3, abs=1e-3)
    assert _model_offset(tmp_path, QCYCLE=-0.3e-15, QHOLD=0.0, **charges) == pytest.approx(0.3, abs=1e-3)
    assert _model_offset(tmp_path, QCYCLE=0.0, QHOLD=0.75e-15, **charges) == pytest.approx(-0.1, abs=1e-3)
    assert _model_offset(tmp_path, QCYCLE=0.3e-15, QHOLD=0.75e-15, **charges) == pytest.approx(-0.4, abs=1e-3)


def test_model_offset_of_the_ota(tmp_path):
    # PRETRIM (C1 + C3 + CP_INTEGRATE - CP_HOLD) / C1, the top plates leaving with the OTA's offset
    changes = dict(PRETRIM=0.1e-3, QCYCLE=0.0, QHOLD=0.0, C1=1e-12, C2=5e-12, C3=2e-12 / 3)
    same = _model_offset(tmp_path, CP_INTEGRATE=0.15e-12, CP_HOLD=0.15e-12, **changes)
    assert same == pytest.approx(0.1 * 5 / 3, rel=1e-4)
    apart = _model_offset(tmp_path, CP_INTEGRATE=0.25e-12, CP_HOLD=0.15e-12, **changes)
    assert apart == pytest.approx(0.1 * (5 / 3 + 0.1), rel=1e-4)


def test_model_gain_follows_the_ratio(tmp_path):
    ideal = _model(tmp_path, GAIN=1e9)
    assert ideal == pytest.approx(1.5, abs=1e-4)
    assert _model(tmp_path, GAIN=1e9, C3=3 * 0.333e-12) == pytest.approx(1.0, abs=1e-4)


def test_model_gain_error_of_finite_gain(tmp_path):
    # C1 / (C3 + (C1 + C3) / A), where a square term leaves the chord over +/-0.3 V alone
    expected = 1.0 / (2 / 3 + (5 / 3) / 3000)
    assert _model(tmp_path) == pytest.approx(expected, rel=2e-4)


def test_model_gain_with_a_cube_term(tmp_path):
    # a cube term of 0.01 /V^2 adds 0.27 mV over 0.6 V, so the chord gain is 0.6 / (0.2 mV + 0.54 mV)
    chord = 0.6 / (0.6 / 3000 + 2 * 0.01 * 0.3 ** 3)
    expected = 1.0 / (2 / 3 + (5 / 3) / chord)
    assert _model(tmp_path, BOW2=0.0, BOW3=0.01) == pytest.approx(expected, rel=3e-4)


def test_model_output_missing_fails():
    with pytest.raises(BenchError):
        model_bench.model_gain("model.vout_low = 0.6\n")


def test_planted_c3_fault_moves_the_model(tmp_path):
    for path in ("spice/cunis_scnet.spice", "layout/cunis_scnet.py"):
        (tmp_path / path).parent.mkdir(exist_ok=True)
        (tmp_path / path).write_text((model_bench.ROOT / path).read_text())
    patch = model_bench.ROOT / "tests/faults/c3_three_units.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    product = model_bench.network_capacitors((model_bench.ROOT / "spice/cunis_scnet.spice").read_text())
    patched = model_bench.network_capacitors((tmp_path / "spice/cunis_scnet.spice").read_text())
    assert (product["units"]["c3"], patched["units"]["c3"]) == (2, 3)
    gains = []
    for capacitors in (product, patched):
        blocks = _sum_caps(capacitors["units"], BLOCKS)
        parameters = dict(model_bench.model_parameters(blocks, TRANSFER, capacitors, CLOCK, ANALOG_SUM), GAIN=1e9)
        gains.append(model_bench.model_gain(model_bench.run_model(parameters, tmp_path)))
    assert gains == pytest.approx([1.5, 1.0], abs=1e-4)


# STARTING POINT

CORE = ".subckt cunis_core vdd vss ibias vref sum out\n{body}\n.ends\n"


def test_inner_nodes_follow_a_flat_core():
    deck = ".nodeset v(xhold.xota.mirror)=0.72 v(xhold.fold_p)=1.59\n"
    flat = CORE.format(body="X0 fold_p vcp xota_mirror vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5")
    assert model_bench.core_node_names(deck, flat) == ".nodeset v(xhold.xota_mirror)=0.72 v(xhold.fold_p)=1.59\n"
    hierarchical = CORE.format(body="Xota vdd vss vref sum out fold_p fold_n ibias vbp vcp vcn cunis_ota")
    assert model_bench.core_node_names(deck, hierarchical) == deck
    assert model_bench.core_is_flat(flat) and not model_bench.core_is_flat(hierarchical)
    with pytest.raises(BenchError):
        model_bench.core_node_names(deck, flat.replace(".ends\n", ""))


# NETWORK PROBES
# The network will be simulated from its layout, which labels only these inner nets.
NETWORK_LABELS = {"c1_top", "c1_bottom", "c3_top", "c3_bottom"}


def _network_probes(deck):
    return {name.lower() for name in re.findall(r"\bxnet\.(\w+)", deck, re.IGNORECASE)}


def test_model_decks_probe_only_labelled_network_nets():
    decks = [(model_bench.ROOT / "benches" / name).read_text() for name in ("model_blocks.sp", "model_clock.sp", "model_offset.sp")]
    assert all(_network_probes(deck) <= NETWORK_LABELS for deck in decks)
    assert _network_probes(".save v(xdut.xnet.c1_top) v(xnet.c3_bottom)\n") == {"c1_top", "c3_bottom"}
    assert _network_probes("meas tran q avg v(xdut.xnet.cal_en_b)\n") == {"cal_en_b"}
