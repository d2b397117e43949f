"""Model bench: block parameters from ngspice at the corner, the model's gain and filter-mode offset
from Icarus, and the transistors' gain and offset from the channel, compared."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MIM = "sky130_fd_pr__cap_mim_m3_1"
BUFFER = "sky130_fd_sc_hd__buf_2"
BENCH_LOAD = 1e-12  # cload in the channel fixture
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VREF = 0.9  # model_blocks.sp
HALF_PERIOD_NS = 50.0  # 10 MHz clock of the fixture and the model
CHANNEL_GAIN = 1.5  # C1/C3, for referring the output to the input
TRANSFER_POINTS = 4
BLOCK_FIGURES = ("offset_code32", "offset_code0",
                 "offset_code63", "offset_cal", "current_plus", "current_minus", "current_slew_plus",
                 "current_slew_minus", "vref_current", "sum_cap_hold", "sum_cap_integrate", "unit_cap",
                 "swing_low", "swing_high", "tie_ohm")
CLOCK_FIGURES = ("integrate_window_ns", "island_a_mv", "sum_a_mv", "island_b_mv", "sum_b_mv", "sum_end_mv",
                 "out_end_mv", "pin_window_mv", "out_kick_mv")
OFFSET_SKIP = 4  # periods of the filter-mode run left out at its start
OFFSET_READINGS = 12


class BenchError(Exception):
    pass


# NETLIST

def spice_value(text):
    match = re.fullmatch(r"(" + NUMBER + r")(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE value: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subckt_lines(netlist, name):
    """Lines of one subcircuit, continuations joined, comments dropped."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0] == ".ends":
            return lines
        if inside:
            if line.startswith("+"):
                if not lines:
                    raise BenchError(f"continuation without a line in {name}")
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    raise BenchError(f"no complete subcircuit {name} in the netlist")


def network_capacitors(netlist):
    """Capacitor units of the SC network by position, and the fixed capacitance on out."""
    groups = {"c1": set(), "c3": set(), "c2": set(), "load": set()}
    positions = {("c1_top", "c1_bottom"): "c1", ("c3_top", "c3_bottom"): "c3", ("sum", "out"): "c2",
                 ("out", "vss"): "load"}
    units = {key: 0 for key in groups}
    fixed_out = fixed_sum = 0.0
    for line in subckt_lines(netlist, "cunis_scnet"):
        words = line.split()
        if words[0][0] in "xX" and len(words) > 3 and words[3].lower() == MIM:
            parameters = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            if "w" not in parameters or "l" not in parameters:
                raise BenchError(f"capacitor without w and l: {line}")
            nodes = tuple(node.lower() for node in words[1:3])
            if nodes[0] == nodes[1]:
                continue                        # a drawn dummy unit, both plates on one net
            group = positions.get(nodes) or positions.get(nodes[::-1])
            if group is None:
                raise BenchError(f"capacitor in no known position: {line}")
            units[group] += 1
            groups[group].add((spice_value(parameters["w"]), spice_value(parameters["l"])))
        elif words[0][0] in "cC":
            if len(words) < 4:
                raise BenchError(f"capacitor without a value: {line}")
            nodes = {node.lower() for node in words[1:3]}
            if nodes == {"out", "vss"}:
                fixed_out += spice_value(words[3])
            elif nodes == {"sum", "vss"}:
                fixed_sum += spice_value(words[3])
    sizes = set().union(*groups.values())
    if units["c1"] == 0 or units["c2"] == 0 or units["c3"] == 0:
        raise BenchError(f"missing capacitor units: {units}")
    if len(sizes) != 1:
        raise BenchError(f"capacitor units differ in size: {sorted(sizes)}")
    return {"units": units, "unit_size": sizes.pop(), "fixed_out": fixed_out, "fixed_sum": fixed_sum}


def analog_sum_load(netlist):
    """Fixed capacitance from sum to vss in cunis_analog, which the block bench leaves out."""
    total = 0.0
    for line in subckt_lines(netlist, "cunis_analog"):
        words = line.split()
        if words[0][0] in "cC" and {node.lower() for node in words[1:3]} == {"sum", "vss"}:
            if len(words) < 4:
                raise BenchError(f"capacitor without a value: {line}")
            total += spice_value(words[3])
    return total


# BLOCK SIMULATIONS

def core_is_flat(netlist):
    """True for an extracted core, which instantiates none of the project's subcircuits."""
    return not any(line.split()[0][0] in "xX" and line.split()[-1].lower().startswith("cunis_")
                   for line in subckt_lines(netlist, "cunis_core"))


def core_node_names(deck, netlist):
    """The deck with the core's inner nodes named as the netlist names them.

    The extracted core is flat and names a node of its subcircuit xota as xota_mirror, where the
    schematic has xota.mirror.
    """
    if not core_is_flat(netlist):
        return deck
    return re.sub(r"v\((x\w+)\.(x\w+)\.(\w+)\)", r"v(\1.\2_\3)", deck)


def inline(path, root=ROOT, seen=()):
    """A deck with its .include files written in, $ROOT replaced, and no title line."""
    path = Path(path).resolve()
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            child = Path(match.group(1).strip("\"'"))
            child = child if child.is_absolute() else path.parent / child
            lines.extend(inline(child, root, seen + (path,)).splitlines())
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines) + "\n"


def kit_subckt(name):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"no {name} in {library}")
    return match.group(0) + "\n"


def write_deck(path, deck, header, netlist, extra=""):
    """The deck's own title, then the corner's header and netlist, then its body."""
    title, body = deck.split("\n", 1)
    Path(path).write_text(f"{title}\n{extra}.include {header}\n.include {netlist}\n{body}")


def run_ngspice(deck, folder):
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = Path(folder) / (Path(deck).stem + ".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise BenchError(f"ngspice failed on {deck}, see {log}")
    return result.stdout


def read_echoes(text, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name}: expected one value, found {len(found)}")
        values[name] = float(found[0])
    return values


def read_transfer(text):
    """(vout, input) pairs of the servo over the output range."""
    found = re.findall(rf"^transfer = ({NUMBER}) ({NUMBER})\s*$", text, re.MULTILINE)
    if len(found) != TRANSFER_POINTS or len(re.findall(r"^transfer\b", text, re.MULTILINE)) != TRANSFER_POINTS:
        raise BenchError(f"expected {TRANSFER_POINTS} transfer lines, read {len(found)}")
    return [(float(out), float(value)) for out, value in found]


def ota_transfer(points, offset):
    """GAIN, BOW2 and BOW3 of input = offset - (y / GAIN + BOW2 y^2 + BOW3 y^3), y = vout - vref."""
    outputs = numpy.array([out - VREF for out, _ in points] + [offset])
    inputs = numpy.array([value for _, value in points] + [offset])
    design = numpy.vstack([numpy.ones_like(outputs), outputs, outputs ** 2, outputs ** 3]).T
    constant, linear, square, cube = numpy.linalg.lstsq(design, inputs, rcond=None)[0]
    if linear >= 0:
        raise BenchError("the OTA's input does not fall as its output rises")
    return {"GAIN": -1.0 / linear, "BOW2": -square, "BOW3": -cube}


def island_charges(clock, c1, c2, c3, cp_integrate, cp_hold):
    """QCYCLE and QHOLD in C from the island's voltages in the loop, booked as the model books them.

    Through phi1 the island is sum alone, holding C2 times island_X_mv (sum - out) and CP_HOLD
    times sum_X_mv (sum - vref) in hold X. As phi2 opens, the model takes C1, C3 and the top plates
    off at sum_end_mv and out_end_mv and adds QHOLD, and as phi2 closes it adds QCYCLE - QHOLD, so
    holds A and B on either side of one integrating phase give both charges.
    """
    def hold(name):
        return (c2 * clock[f"island_{name}_mv"] + cp_hold * clock[f"sum_{name}_mv"]) * 1e-3

    error, out = clock["sum_end_mv"] * 1e-3, clock["out_end_mv"] * 1e-3
    leaving = (c1 + cp_integrate - cp_hold) * error + c3 * (error - out)
    staying = c2 * (error - out) + cp_hold * error
    return hold("b") - hold("a") + leaving, hold("b") - staying


def model_parameters(blocks, transfer, capacitors, clock, analog_sum):
    """Model parameters from the block and clock benches, in SI units."""
    unit = blocks["unit_cap"]
    c1, c2, c3 = (capacitors["units"][name] * unit for name in ("c1", "c2", "c3"))
    gm = abs(blocks["current_plus"] - blocks["current_minus"]) / 2e-3
    if gm <= 0:
        raise BenchError("no transconductance")

    # The network is in the block bench, so its own wire load on sum is in the measured figures.
    cp_integrate = blocks["sum_cap_integrate"] - (c1 + c2 + c3) + analog_sum
    cp_hold = blocks["sum_cap_hold"] - c2 + analog_sum
    if cp_integrate <= 0 or cp_hold <= 0:
        raise BenchError(f"summing node below its capacitors: {cp_integrate:.4g} F integrating, {cp_hold:.4g} F holding")

    if not blocks["swing_low"] < VREF < blocks["swing_high"]:
        raise BenchError(f"output swing {blocks['swing_low']:.4g} to {blocks['swing_high']:.4g} V leaves out the reference")
    nonoverlap = HALF_PERIOD_NS - clock["integrate_window_ns"]
    if not 0 < nonoverlap < HALF_PERIOD_NS:
        raise BenchError(f"integrating window of {clock['integrate_window_ns']:.4g} ns in a {HALF_PERIOD_NS:g} ns half period")
    if not blocks["tie_ohm"] > 0:
        raise BenchError(f"tie resistance of {blocks['tie_ohm']:.4g} Ohm")
    q_cycle, q_hold = island_charges(clock, c1, c2, c3, cp_integrate, cp_hold)
    return {
        "C1": c1,
        "C2": c2,
        "C3": c3,
        "CP_INTEGRATE": cp_integrate,
        "CP_HOLD": cp_hold,
        "COUT": BENCH_LOAD + capacitors["units"]["load"] * unit + capacitors["fixed_out"],
        **ota_transfer(transfer, blocks["offset_code32"]),
        "GM": gm,
        "IOUT": min(abs(blocks["current_slew_plus"]), abs(blocks["current_slew_minus"])),
        "VOUT_MIN": blocks["swing_low"],
        "VOUT_MAX": blocks["swing_high"],
        "PRETRIM": blocks["offset_code32"],
        "STEP": (blocks["offset_code63"] - blocks["offset_code0"]) / 63.0,
        "CAL_UNIT": blocks["offset_cal"] - blocks["offset_code32"],
        "QCYCLE": q_cycle,
        "QHOLD": q_hold,
        "RTIE": blocks["tie_ohm"],
        "NONOVERLAP": nonoverlap,
    }


# FILTER-MODE OFFSET AT THE PINS

def pin_offset(data, skip=OFFSET_SKIP, readings=OFFSET_READINGS):
    """Offset at the input pins, (vout - vref) / 1.5 - (vin - vref), in mV.

    Each reading averages the three pins over one phi1 half (clock high), where vout is valid, and
    the offset is the settled value of the last readings.
    """
    time = data["time"]
    level = max(data["clk"]) / 2
    rises = measure.crossings(time, data["clk"], level)
    falls = measure.crossings(time, data["clk"], level, rising=False)
    windows = [(rise, min(fall for fall in falls if fall > rise)) for rise in rises if falls and rise < falls[-1]]
    if len(windows) < skip + readings:
        raise BenchError(f"{len(windows)} phi1 halves in the filter-mode run, and the reading needs {skip + readings}")
    found = []
    for start, stop in windows[-readings:]:
        vout, vin, vref = (measure.mean_between(time, data[name], start, stop) for name in ("vout", "vin", "vref"))
        found.append((vout - vref) / CHANNEL_GAIN - (vin - vref))
    return measure.settled_value(found) * 1e3


# MODEL

def run_model(parameters, folder, testbench="gain_tb", sources=("model/gain_tb.sv", "model/cunis_filter.sv")):
    binary = Path(folder) / f"{testbench}.vvp"
    overrides = [f"-P{testbench}.{name}={value:.9g}" for name, value in parameters.items()]
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *overrides,
                                  *[str(ROOT / source) for source in sources]],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed: {compile_run.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (Path(folder) / f"{testbench}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {testbench}")
    return result.stdout


def model_gain(text):
    return read_echoes(text, [r"model\.gain"])[r"model\.gain"]


def model_offset(text, pin_window_mv, kick_mv):
    """The model's offset at the input pins in mV, read as pin_offset reads the channel.

    The model's output is the settled one of each phase, so the output's mean through phi1 less
    its value as phi1 ends (kick_mv, at the output) is added to it. The model's vin sits at vref,
    and what C1 samples of the pins is in QCYCLE. The pins' own mean through phi1 (pin_window_mv,
    from the clock bench) differs from that sample by the network's kick on vin, and the reading
    subtracts it as it does on the channel.
    """
    values = read_echoes(text, [r"model\.vout_phi1", r"model\.vref"])
    output_mv = (values[r"model\.vout_phi1"] - values[r"model\.vref"]) * 1e3 + kick_mv
    return output_mv / CHANNEL_GAIN - pin_window_mv


def gain_error_pct(model, transistors):
    if transistors == 0 or not math.isfinite(model) or not math.isfinite(transistors):
        raise BenchError("no gain to compare")
    return abs(model - transistors) / abs(transistors) * 100.0


def offset_error_mv(model, transistors):
    """Model less transistors, signed."""
    if not math.isfinite(model) or not math.isfinite(transistors):
        raise BenchError("no offset to compare")
    return model - transistors


# MAIN

def channel_deck(folder, header, netlist, deck, title):
    """A fixture deck written in, with the buffer that the fixture's logic pins need."""
    text = f"{title}\n" + inline(ROOT / deck).split("\n", 1)[1]
    path = folder / (Path(deck).stem + "_channel.sp")
    write_deck(path, text, header, netlist, f".include {folder / 'buffer.spice'}\n")
    run_ngspice(path, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--skip-channel", action="store_true",
                        help="model only, for long records that need no transistor gain or offset")
    arguments = parser.parse_args(argv)
    try:
        header, netlist, folder = (os.environ[name] for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"Error: {missing} is not set", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        capacitors = network_capacitors(Path(netlist).read_text())
        analog_sum = analog_sum_load((ROOT / "spice/cunis_analog.spice").read_text())
        width, length = capacitors["unit_size"]
        blocks_deck = core_node_names((ROOT / "benches/model_blocks.sp").read_text(), Path(netlist).read_text())
        write_deck(folder / "blocks.sp", blocks_deck, header, netlist, f".param unit_w={width:g} unit_l={length:g}\n")
        output = run_ngspice(folder / "blocks.sp", folder)
        blocks, transfer = read_echoes(output, BLOCK_FIGURES), read_transfer(output)
        (folder / "buffer.spice").write_text(kit_subckt(BUFFER))
        if not 0 <= blocks["vref_current"] < 1e-3:
            raise BenchError(f"the core draws {blocks['vref_current']:.4g} A from vref")
        write_deck(folder / "clock.sp", inline(ROOT / "benches/model_clock.sp"), header, netlist,
                   f".param sum_start={VREF + blocks['offset_code32']:.6g}\n.include {folder / 'buffer.spice'}\n")
        clock = read_echoes(run_ngspice(folder / "clock.sp", folder), CLOCK_FIGURES)
        parameters = model_parameters(blocks, transfer, capacitors, clock, analog_sum)
        model_text = run_model(parameters, folder)
        model = model_gain(model_text)
        offset = model_offset(model_text, clock["pin_window_mv"], clock["out_kick_mv"])

        figures = {}
        if not arguments.skip_channel:
            channel_deck(folder, header, netlist, "benches/gain.sp", "gain run by the model bench")
            transistors = measure.gain(measure.load(folder / "gain.dat", measure.BENCHES["gain"][1]))["dc_gain"]
            figures["gain_error_pct"] = gain_error_pct(model, transistors)
            figures["channel_gain"] = transistors
            channel_deck(folder, header, netlist, "benches/model_offset.sp", "filter-mode offset run by the model bench")
            transistors = pin_offset(measure.load(folder / "filter_offset.dat", ["clk", "vin", "vout", "vref"]))
            figures["offset_error_mv"] = offset_error_mv(offset, transistors)
            figures["channel_offset_mv"] = transistors
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"Error: model bench: {error}", file=sys.stderr)
        return 1

    figures.update({
        "gain": model,
        "offset_mv": offset,
        "ratio": parameters["C1"] / parameters["C3"],
        "ota_gain": parameters["GAIN"],
        "ota_gm_ms": parameters["GM"] * 1e3,
        "ota_iout_ua": parameters["IOUT"] * 1e6,
        "pretrim_mv": parameters["PRETRIM"] * 1e3,
        "step_mv": parameters["STEP"] * 1e3,
        "cal_unit_steps": parameters["CAL_UNIT"] / parameters["STEP"],
        "cp_integrate_pf": parameters["CP_INTEGRATE"] * 1e12,
        "cp_hold_pf": parameters["CP_HOLD"] * 1e12,
        "vout_min_v": parameters["VOUT_MIN"],
        "vout_max_v": parameters["VOUT_MAX"],
        "tie_ohm": parameters["RTIE"],
        "nonoverlap_ns": parameters["NONOVERLAP"],
        "q_cycle_fc": parameters["QCYCLE"] * 1e15,
        "q_hold_fc": parameters["QHOLD"] * 1e15,
        "pin_window_mv": clock["pin_window_mv"],
        "out_kick_mv": clock["out_kick_mv"],
        "vref_current_ua": blocks["vref_current"] * 1e6,
    })
    core = "extracted" if core_is_flat(Path(netlist).read_text()) else "schematic"
    blocks_note = f"{core} core, the other blocks as the configuration gives them"
    print(f"# gain and offset_mv are the model's; channel_gain and channel_offset_mv are the transistors' ({blocks_note})")
    print(f"# the ota and trim figures are simulated on the {core} core and referred to the OTA input; the summing-node,"
          f" swing and tie figures on the {core} core with the network as the configuration gives it")
    print(f"# the clock, charge, pin and kick figures are simulated on the channel in filter mode at code 32 ({blocks_note})")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    (folder / "parameters.txt").write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
