import sys

from draw import Drawing, Floor, dummy, stack


# GROUPS

def shared(source, units, w, l):
    """Two fingers a unit around its own drain, sources shared: units is a list of (drain, gate)."""
    columns, gates = [source], []
    for drain, gate in units:
        columns += [drain, source]
        gates += [gate, gate]
    return (w, l, columns, gates)


def centroid(groups, rows, columns):
    """Units of each named group spread point-symmetrically over a rows x columns array."""
    middle = ((rows - 1) / 2, (columns - 1) / 2)
    places = sorted(((r, c) for r in range(rows) for c in range(columns)),
                    key=lambda place: ((place[0] - middle[0]) ** 2 + (place[1] - middle[1]) ** 2, place))
    pairs, seen = [], set()
    for place in places:
        if place in seen:
            continue
        mirror = (rows - 1 - place[0], columns - 1 - place[1])
        seen |= {place, mirror}
        pairs.append([place] if mirror == place else [place, mirror])
    left = dict(groups)
    grid = {}
    # odd groups take single places next to the centre first
    odd = [name for name in left if left[name] % 2]
    while odd:
        for place in pairs.pop(0):
            if odd:
                name = odd.pop(0)
                grid[place] = name
                left[name] -= 1
    total = sum(left.values())
    given = {name: 0 for name in left}
    for pair in pairs:
        # the group furthest behind its share takes the next pair
        name = max((name for name in left if left[name] >= len(pair)),
                   key=lambda name: (groups[name] * (sum(given.values()) + len(pair)) / total - given[name], name),
                   default=None)
        if name is None:
            break
        for place in pair:
            grid[place] = name
        left[name] -= len(pair)
        given[name] += len(pair)
    return [[grid.get((r, c)) for c in range(columns)] for r in range(rows)]


# CORE ROWS

def core(d):
    floor = Floor(d)

    # DAC UNITS
    # The 64 units of the bits and the calibration and the 47 units of the vdac diode share one
    # common-centroid array, so that gradients cancel in every bit's ratio to the diode.
    unit_groups = {"unit5": 32, "unit4": 16, "unit3": 8, "unit2": 4, "unit1": 2, "unit0": 1,
                   "unit_cal": 1, "dac_diode": 47}
    for line in centroid(unit_groups, 14, 8):
        floor.row("nfet", [stack(net, "vdac", "vss", 1, 0.5, 20) if net else dummy(0.5, 20, "vss")
                           for net in line], "vss")

    # DAC CASCODES AND STEERING
    floor.row("nfet", [stack("bit5", "vcn", "unit5", 32, 4, 0.5), stack("bit4", "vcn", "unit4", 16, 4, 0.5)], "vss")
    floor.row("nfet", [stack("bit3", "vcn", "unit3", 8, 4, 0.5), stack("bit2", "vcn", "unit2", 4, 4, 0.5),
                       stack("bit1", "vcn", "unit1", 2, 4, 0.5), stack("bit0", "vcn", "unit0", 1, 4, 0.5),
                       stack("cal", "vcn", "unit_cal", 1, 4, 0.5),
                       stack("vdac", "vcn", "dac_diode", 47, 4, 0.5)], "vss")
    steering = []
    for bit in range(5, -1, -1):
        steering += [stack("fold_p", f"trim{bit}", f"bit{bit}", 1, 1, 0.15),
                     stack("fold_n", f"trim{bit}_b", f"bit{bit}", 1, 1, 0.15)]
    steering += [stack("fold_n", "cal_en", "cal", 1, 1, 0.15), stack("vdd", "cal_en_b", "cal", 1, 1, 0.15)]
    floor.row("nfet", steering, "vss")
    logic = [f"trim{bit}" for bit in range(5, -1, -1)] + ["cal_en"]
    floor.row("nfet", [stack(f"{net}_b", net, "vss", 1, 0.42, 0.15) for net in logic], "vss")
    floor.row("pfet", [stack(f"{net}_b", net, "vdd", 1, 0.84, 0.15) for net in logic], "vdd")

    # TRIM REFERENCE
    taps = ["vref", "vlow"] + [f"div{index}" for index in range(2, 30)] + ["vss"]
    for first in range(0, 30, 6):
        floor.row("res", [(20, (taps[index], taps[index + 1]), 0.69) for index in range(first, first + 6)], "vss")
    floor.row("nfet", [stack("ref_tail", "ibias", "vss", 4, 5.31, 1)], "vss")
    floor.row("nfet_lvt", [dummy(5, 0.5, "vss"),
                           (5, 0.5, ["fold_high", "ref_tail", "fold_low"], ["vref", "vlow"]),
                           dummy(5, 0.5, "vss")], "vss")
    floor.row("nfet", [stack("ref_mirror", "vcn", "ref_sink_in", 1, 4, 0.5),
                       stack("vdac", "vcn", "ref_sink_out", 1, 4, 0.5),
                       shared("vss", [("ref_sink_in", "ref_mirror"), ("ref_sink_out", "ref_mirror"),
                                      ("ref_sink_out", "ref_mirror"), ("ref_sink_in", "ref_mirror")], 1.5, 2)], "vss")
    floor.row("pfet", [shared("vdd", [("fold_high", "vbp"), ("fold_low", "vbp"), ("fold_low", "vbp"), ("fold_high", "vbp")] * 3
                              + [("fold_high", "vbp"), ("fold_low", "vbp")], 6.25, 1)], "vdd")
    floor.row("pfet", [stack("ref_mirror", "vcp", "fold_high", 2, 8.65, 0.5),
                       stack("vdac", "vcp", "fold_low", 6, 6.2, 0.5)], "vdd")

    # BIAS AND OTA NMOS
    floor.row("nfet", [
        stack("ibias", "ibias", "vss", 1, 5, 1),
        stack("vbp", "ibias", "vss", 1, 5, 1),
        stack("vcp", "ibias", "vss", 1, 2.5, 1),
        stack("tail", "ibias", "vss", 17, 5, 1),
        stack("vcn", "vcn", "vss", 1, 0.6, 2),
    ], "vss")
    # input pair in ABBA order, two fingers a unit around its drain
    floor.row("nfet_lvt", [
        dummy(5, 0.5, "vss"),
        shared("tail", [("fold_p", "vref"), ("fold_n", "sum"), ("fold_n", "sum"), ("fold_p", "vref")], 5, 0.5),
        dummy(5, 0.5, "vss"),
    ], "vss")
    floor.row("nfet", [
        stack("mirror", "vcn", "sink_p", 2, 8, 0.5),
        stack("out", "vcn", "sink_n", 2, 8, 0.5),
        shared("vss", [("sink_p", "mirror"), ("sink_n", "mirror"), ("sink_n", "mirror"), ("sink_p", "mirror")], 3, 0.5),
    ], "vss")

    # OTA AND BIAS PMOS
    # folding sources in ABBA units of two fingers, 28 units of 25 um a side
    for _ in range(2):
        floor.row("pfet", [shared("vdd", [("fold_p", "vbp"), ("fold_n", "vbp"), ("fold_n", "vbp"), ("fold_p", "vbp")] * 3
                                  + [("fold_p", "vbp"), ("fold_n", "vbp")], 12.5, 1)], "vdd")
    floor.row("pfet", [stack("mirror", "vcp", "fold_p", 14, 6, 0.5), stack("out", "vcp", "fold_n", 14, 6, 0.5)], "vdd")
    floor.row("pfet", [
        stack("cp_x", "vcp", "vdd", 1, 0.7, 0.5),
        stack("vcp", "vcp", "cp_x", 2, 5.675, 0.5),
        stack("bp_x", "vbp", "vdd", 4, 7, 1),
        stack("vbp", "vcp", "bp_x", 4, 5.675, 0.5),
        stack("cn_x", "vbp", "vdd", 2, 7, 1),
        stack("vcn", "vcp", "cn_x", 2, 5.675, 0.5),
    ], "vdd")

    ports = {"vdd", "vss", "ibias", "vref", "sum", "out", "cal_en"} | {f"trim{bit}" for bit in range(6)}
    return floor.trunks(ports)


if __name__ == "__main__":
    drawing = Drawing("cunis_core")
    width, height = core(drawing)
    drawing.box("boundary", 0, 0, width, height)
    drawing.write(sys.argv[1])
