import subprocess
from pathlib import Path

import pytest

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
    "current_slew_plus": -50e-6, "current_slew_minus": 60e-6, "sum_cap": 50e-15, "unit_cap": 0.333e-12,
}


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


def test_spice_values():
    assert model_bench.spice_value("8f") == pytest.approx(8e-15)
    assert model_bench.spice_value("1.5meg") == pytest.approx(1.5e6)
    assert model_bench.spice_value("2pF") == pytest.approx(2e-12)
    with pytest.raises(BenchError):
        model_bench.spice_value("f8")


# PARAMETERS

def test_parameters_known_answer():
    capacitors = model_bench.network_capacitors(NETLIST)
    parameters = model_bench.model_parameters(BLOCKS, TRANSFER, capacitors)
    assert parameters["GAIN"] == pytest.approx(3000, rel=1e-6)
    assert parameters["BOW2"] == pytest.approx(2e-3, rel=1e-3)
    assert parameters["BOW3"] == pytest.approx(0.0, abs=1e-9)
    assert parameters["PRETRIM"] == pytest.approx(0.1e-3)
    assert parameters["STEP"] == pytest.approx(0.32e-3)
    assert parameters["CAL_UNIT"] == pytest.approx(-0.16e-3)
    assert parameters["GM"] == pytest.approx(1.1e-3)
    assert parameters["C1"] / parameters["C3"] == pytest.approx(1.5)
    assert parameters["CP"] == pytest.approx(55e-15)
    assert parameters["COUT"] == pytest.approx(1e-12 + 0.333e-12 + 16e-15)


def test_slew_current_is_the_smaller_either_way():
    capacitors = model_bench.network_capacitors(NETLIST)
    swapped = dict(BLOCKS, current_slew_plus=-60e-6, current_slew_minus=50e-6)
    for blocks in (BLOCKS, swapped):
        assert model_bench.model_parameters(blocks, TRANSFER, capacitors)["IOUT"] == pytest.approx(50e-6)


def test_input_rising_with_output_fails():
    capacitors = model_bench.network_capacitors(NETLIST)
    rising = [(out, 0.1e-3 + (out - 0.9) / 3000) for out, _ in TRANSFER]
    with pytest.raises(BenchError):
        model_bench.model_parameters(BLOCKS, rising, capacitors)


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


# MODEL

def _model(tmp_path, **changes):
    capacitors = model_bench.network_capacitors(NETLIST)
    parameters = dict(model_bench.model_parameters(BLOCKS, TRANSFER, capacitors), **changes)
    return model_bench.model_gain(model_bench.run_model(parameters, tmp_path))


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
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/cunis_scnet.spice").write_text((model_bench.ROOT / "spice/cunis_scnet.spice").read_text())
    patch = model_bench.ROOT / "tests/faults/c3_three_units.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    product = model_bench.network_capacitors((model_bench.ROOT / "spice/cunis_scnet.spice").read_text())
    patched = model_bench.network_capacitors((tmp_path / "spice/cunis_scnet.spice").read_text())
    assert (product["units"]["c3"], patched["units"]["c3"]) == (2, 3)
    gains = []
    for capacitors in (product, patched):
        parameters = dict(model_bench.model_parameters(BLOCKS, TRANSFER, capacitors), GAIN=1e9)
        gains.append(model_bench.model_gain(model_bench.run_model(parameters, tmp_path)))
    assert gains == pytest.approx([1.5, 1.0], abs=1e-4)
