"""Model bench: block parameters from ngspice at the corner, the model's gain from Icarus, and the
transistors' gain from the channel, compared."""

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
TRANSFER_POINTS = 4
BLOCK_FIGURES = ("offset_code32", "offset_code0",
                 "offset_code63", "offset_cal", "current_plus", "current_minus", "current_slew_plus",
                 "current_slew_minus", "sum_cap", "unit_cap")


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


# BLOCK SIMULATIONS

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


def model_parameters(blocks, transfer, capacitors):
    """Model parameters from the block bench, in SI units."""
    unit = blocks["unit_cap"]
    gm = abs(blocks["current_plus"] - blocks["current_minus"]) / 2e-3
    if gm <= 0:
        raise BenchError("no transconductance")
    return {
        "C1": capacitors["units"]["c1"] * unit,
        "C2": capacitors["units"]["c2"] * unit,
        "C3": capacitors["units"]["c3"] * unit,
        "CP": blocks["sum_cap"] + capacitors["fixed_sum"],
        "COUT": BENCH_LOAD + capacitors["units"]["load"] * unit + capacitors["fixed_out"],
        **ota_transfer(transfer, blocks["offset_code32"]),
        "GM": gm,
        "IOUT": min(abs(blocks["current_slew_plus"]), abs(blocks["current_slew_minus"])),
        "PRETRIM": blocks["offset_code32"],
        "STEP": (blocks["offset_code63"] - blocks["offset_code0"]) / 63.0,
        "CAL_UNIT": blocks["offset_cal"] - blocks["offset_code32"],
    }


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


def gain_error_pct(model, transistors):
    if transistors == 0 or not math.isfinite(model) or not math.isfinite(transistors):
        raise BenchError("no gain to compare")
    return abs(model - transistors) / abs(transistors) * 100.0


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--skip-channel", action="store_true",
                        help="model only, for long records that need no transistor gain")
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
        width, length = capacitors["unit_size"]
        write_deck(folder / "blocks.sp", (ROOT / "benches/model_blocks.sp").read_text(), header, netlist,
                   f".param unit_w={width:g} unit_l={length:g}\n")
        output = run_ngspice(folder / "blocks.sp", folder)
        parameters = model_parameters(read_echoes(output, BLOCK_FIGURES), read_transfer(output), capacitors)
        model = model_gain(run_model(parameters, folder))

        figures = {}
        if not arguments.skip_channel:
            (folder / "buffer.spice").write_text(kit_subckt(BUFFER))
            channel_deck = "gain run by the model bench\n" + inline(ROOT / "benches/gain.sp").split("\n", 1)[1]
            write_deck(folder / "channel.sp", channel_deck, header, netlist, f".include {folder / 'buffer.spice'}\n")
            run_ngspice(folder / "channel.sp", folder)
            transistors = measure.gain(measure.load(folder / "gain.dat", measure.BENCHES["gain"][1]))["dc_gain"]
            figures["gain_error_pct"] = gain_error_pct(model, transistors)
            figures["channel_gain"] = transistors
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"Error: model bench: {error}", file=sys.stderr)
        return 1

    figures.update({
        "gain": model,
        "ratio": parameters["C1"] / parameters["C3"],
        "ota_gain": parameters["GAIN"],
        "ota_gm_ms": parameters["GM"] * 1e3,
        "ota_iout_ua": parameters["IOUT"] * 1e6,
        "pretrim_mv": parameters["PRETRIM"] * 1e3,
        "step_mv": parameters["STEP"] * 1e3,
        "cal_unit_steps": parameters["CAL_UNIT"] / parameters["STEP"],
    })
    print("# gain is the model's; channel_gain is the transistors' (extracted core, schematic network)")
    print("# the ota and trim figures are the extracted core's, referred to the OTA input")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    (folder / "parameters.txt").write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
