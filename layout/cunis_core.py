import sys

from draw import RING, TRACK, Drawing, Floor, dummy, gate_npc, mcon, resistor, ring, shared, stack, via1, via2


# GROUPS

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


# DENSE BLOCKS
# The DAC units and the divider are too slim for a ringed row each, so each set sits in one ring
# of its own, with its nets brought out to the channels below and above like a row's.

UNIT_PITCH = 0.8
DIVIDER_PITCH = 1.2


class CoreFloor(Floor):
    def block(self, kind, body, size, bottom_nets, draw, left=1.0):
        d = self.d
        width, height = size
        gap = 1.0 if kind == "res" else 0.45
        x1 = left
        y1 = self.y + 0.5 + len(set([body] + bottom_nets)) * TRACK + 0.2 + 0.4 + RING
        x2, y2 = x1 + 2 * gap + width, y1 + 2 * gap + height
        down, up = draw(d, x1 + gap, y1 + gap, y1 - RING - 0.3)
        tie_x, tie_y = ring(d, x1, y1, x2, y2, kind)
        if kind == "res":
            d.box("psdm", x1, y1, x2, y2)
        mcon(d, tie_x, tie_y)
        down.append((tie_x, tie_y, body))
        self._channel([body] + bottom_nets, down)
        self.y = y2 + RING + 0.4
        if up:
            self._channel([net for _, _, net in up], up)
        self.right = max(self.right, x2 + RING)


def unit_array(grid, w=0.5, l=20):
    """Units of one gate in column pairs, sources inward on either side of a substrate tap.

    Each column's drains run out sideways on met1 to met2 lines of their own, one a net.
    """
    grid = [[net or "vss" for net in line] for line in grid]
    rows, columns = len(grid), len(grid[0])
    side = 2 * 0.29 + l
    span = 2 * side + 2 * 0.27 + RING
    lines = [sorted({line[column] for line in grid}) for column in range(columns)]
    places, x = [], 0.0
    for pair in range(columns // 2):
        left, right = lines[2 * pair], lines[2 * pair + 1]
        left_x = [x + 0.3 + index * TRACK for index in range(len(left))]
        x += len(left) * TRACK + 0.5
        diff_x = x
        x += span + 0.5
        right_x = [x + 0.3 + index * TRACK for index in range(len(right))]
        x += len(right) * TRACK + 0.3
        places.append((diff_x, dict(zip(left, left_x)), dict(zip(right, right_x))))
    top = (rows - 1) * UNIT_PITCH + w
    height = top + 0.22 + 0.33

    def draw_units(d, x0, y0, stub_y):
        down, up = [], []
        head = y0 + top + 0.22
        for pair, (diff_x, left_x, right_x) in enumerate(places):
            xd = x0 + diff_x
            tap = xd + side + 0.27
            starts = (xd, tap + RING + 0.27)
            ends = (xd + 0.145, xd + span - 0.145)
            sources = (xd + side - 0.145, starts[1] + 0.145)

            # tap between the two columns, so that no unit lies far from one
            d.box("tap", tap, y0, tap + RING, y0 + top)
            d.box("psdm", tap - 0.125, y0 - 0.45, tap + RING + 0.125, y0 + top + 0.125)
            d.box("li", tap + RING / 2 - 0.085, y0, tap + RING / 2 + 0.085, y0 + top)
            d.box("met1", sources[0] - 0.115, y0 + w / 2 - 0.145, sources[1] + 0.115, y0 + top - w / 2 + 0.145)
            down.append((tap + RING / 2, y0 + w / 2, "vss"))

            for start in starts:
                d.box("nsdm", start - 0.125, y0 - 0.125, start + side + 0.125, y0 + top + 0.125)
                sheet = start + 0.29
                d.box("poly", sheet, y0 - 0.13, sheet + l, head + 0.33)
                gate_npc(d, sheet, sheet + l, head)
                for index in range(4):
                    x = sheet + 2.5 + index * (l - 5) / 3
                    d.centred("licon", x, head + 0.165, 0.17, 0.17)
                    mcon(d, x, head + 0.165)
                    up.append((x, head + 0.165, "vdac"))
            reach = {}
            for row in range(rows):
                y = y0 + row * UNIT_PITCH
                centre = y + w / 2
                for start in starts:
                    d.box("diff", start, y, start + side, y + w)
                for x in (*ends, *sources):
                    d.centred("licon", x, centre, 0.17, 0.17)
                    mcon(d, x, centre)
                d.centred("licon", tap + RING / 2, centre, 0.17, 0.17)
                mcon(d, tap + RING / 2, centre)
                for end, lines_x, column in ((ends[0], left_x, 2 * pair), (ends[1], right_x, 2 * pair + 1)):
                    net = grid[row][column]
                    line = x0 + lines_x[net]
                    d.box("met1", min(line, end) - 0.115, centre - 0.115, max(line, end) + 0.115, centre + 0.115)
                    via1(d, line, centre)
                    reach[line, net] = centre
            for (line, net), high in reach.items():
                d.box("met2", line - 0.15, stub_y, line + 0.15, high + 0.13)
                via1(d, line, stub_y)
                down.append((line, stub_y, net))
        return down, up

    nets = sorted({net for column in lines for net in column})
    return (x, height), nets, draw_units


def divider(taps, length=20, width=0.69):
    """Resistors stacked and joined end to end, so that only the first two taps and the last leave."""
    count = len(taps) - 1
    height = (count - 1) * DIVIDER_PITCH + width

    def draw_divider(d, x0, y0, stub_y):
        down, up = [], []
        heads = []
        for index in range(count):
            nets = (taps[index], taps[index + 1]) if index % 2 == 0 else (taps[index + 1], taps[index])
            stubs, used, _ = resistor(d, x0, y0 + index * DIVIDER_PITCH, length, nets, width)
            heads.append(stubs)
        middle = width / 2
        for index in range(count - 1):
            x = heads[index][1 if index % 2 == 0 else 0][0]
            d.box("met1", x - 0.115, y0 + index * DIVIDER_PITCH + middle,
                  x + 0.115, y0 + (index + 1) * DIVIDER_PITCH + middle)
        d.box("rpm", x0 - 0.2, y0 - 0.46, x0 + used + 0.2, y0 + height + 0.46)
        down += [(x, y, net) for x, y, net, _ in heads[0]]
        last = heads[-1][0 if (count - 1) % 2 else 1]
        up.append((last[0], last[1] + 0.29, last[2]))
        return down, up

    return (2 * 2.16 + length, height), [taps[0], taps[1]], draw_divider


# CROSS-COLUMN JOINS
# Each column has its own trunks. Nets in more than one column meet on met2 tracks above the
# tallest column, and the ports end there as met3 pins.

def join(d, floors, tops, ports):
    columns = {}
    for index, floor in enumerate(floors):
        for net in floor.trunk_x:
            columns.setdefault(net, []).append(index)
    shared_nets = sorted(net for net in columns if len(columns[net]) > 1)
    base = max(tops) + 0.5
    places = {net: base + index * TRACK for index, net in enumerate(shared_nets)}
    pin_y = base + len(shared_nets) * TRACK + 0.5
    for net in shared_nets:
        xs = [floors[index].trunk_x[net] for index in columns[net]]
        d.box("met2", min(xs) - 0.2, places[net] - 0.15, max(xs) + 0.2, places[net] + 0.15)
        for index in columns[net]:
            x = floors[index].trunk_x[net]
            d.box("met3", x - 0.2, tops[index] - 0.4, x + 0.2, places[net] + 0.2)
            via2(d, x, places[net])
    for net in sorted(ports):
        index = columns[net][-1]
        x = floors[index].trunk_x[net]
        d.box("met3", x - 0.2, tops[index] - 0.4, x + 0.2, pin_y + 0.2)
        d.box("met3_pin", x - 0.2, pin_y - 0.2, x + 0.2, pin_y + 0.2)
        d.label("met3_label", x, pin_y, net)
    return pin_y + 0.4


# CORE

PORTS = {"vdd", "vss", "ibias", "vref", "sum", "out", "cal_en"} | {f"trim{bit}" for bit in range(6)}
UNITS = {"unit5": 32, "unit4": 16, "unit3": 8, "unit2": 4, "unit1": 2, "unit0": 1, "unit_cal": 1, "diode": 47}


def reference(floor, left):
    taps = ["vref", "vlow"] + [f"div{index}" for index in range(2, 30)] + ["vss"]
    floor.block("res", "vss", *divider(taps), left=left)
    floor.row("nfet", [stack("ref_tail", "ibias", "vss", 4, 5.31, 1)], "vss", left=left)
    floor.row("nfet_lvt", [dummy(5, 2, "vss"),
                           shared("ref_tail", [("fold_high", "vref"), ("fold_low", "vlow"),
                                               ("fold_low", "vlow"), ("fold_high", "vref")], 5, 2),
                           dummy(5, 2, "vss")], "vss", left=left)
    floor.row("nfet", [stack("ref_mirror", "vcn", "ref_sink_in", 1, 4, 0.5),
                       stack("vdac", "vcn", "ref_sink_out", 1, 4, 0.5),
                       shared("vss", [("ref_sink_in", "ref_mirror"), ("ref_sink_out", "ref_mirror"),
                                      ("ref_sink_out", "ref_mirror"), ("ref_sink_in", "ref_mirror")], 1.5, 2)],
              "vss", left=left)
    # folding sources over two rows, each side's centroid in the middle of the pair of rows
    high, low = ("fold_high", "vbp"), ("fold_low", "vbp")
    for units in ([high, low, low, high, high, low, low], [low, high, high, low, low, high, high]):
        floor.row("pfet", [shared("vdd", units, 6.25, 1)], "vdd", left=left)
    floor.row("pfet", [stack("ref_mirror", "vcp", "fold_high", 2, 8.65, 0.5),
                       stack("vdac", "vcp", "fold_low", 6, 6.2, 0.5)], "vdd", left=left)


def amplifier(floor, left):
    floor.row("nfet", [
        stack("mirror", "vcn", "sink_p", 2, 8, 0.5),
        stack("out", "vcn", "sink_n", 2, 8, 0.5),
        shared("vss", [("sink_p", "mirror"), ("sink_n", "mirror"), ("sink_n", "mirror"), ("sink_p", "mirror")], 3, 0.5),
    ], "vss", left=left)
    logic = [f"trim{bit}" for bit in range(5, -1, -1)] + ["cal_en"]

    # steering pairs and their inverters, next to the folding nodes
    steering = []
    for bit in range(5, -1, -1):
        steering += [stack("fold_p", f"trim{bit}", f"bit{bit}", 1, 1, 0.15),
                     stack("fold_n", f"trim{bit}_b", f"bit{bit}", 1, 1, 0.15)]
    steering += [stack("fold_n", "cal_en", "cal", 1, 1, 0.15), stack("vdd", "cal_en_b", "cal", 1, 1, 0.15)]
    steering += [stack(f"{net}_b", net, "vss", 1, 0.42, 0.15) for net in logic]
    floor.row("nfet", steering, "vss", left=left)

    floor.row("pfet", [stack("mirror", "vcp", "fold_p", 14, 6, 0.5), stack("out", "vcp", "fold_n", 14, 6, 0.5)],
              "vdd", left=left)
    # folding sources in ABBA units of two fingers, 14 units of 25 um a side
    for _ in range(2):
        floor.row("pfet", [shared("vdd", [("fold_p", "vbp"), ("fold_n", "vbp"), ("fold_n", "vbp"), ("fold_p", "vbp")] * 3
                                  + [("fold_p", "vbp"), ("fold_n", "vbp")], 12.5, 1)], "vdd", left=left)
    # input pair in ABBA order, two fingers a unit around its drain
    floor.row("nfet_lvt", [
        dummy(5, 0.5, "vss"),
        shared("tail", [("fold_p", "vref"), ("fold_n", "sum"), ("fold_n", "sum"), ("fold_p", "vref")], 5, 0.5),
        dummy(5, 0.5, "vss"),
    ], "vss", left=left)
    floor.row("nfet", [
        stack("ibias", "ibias", "vss", 1, 5, 1),
        stack("vbp", "ibias", "vss", 1, 5, 1),
        stack("vcp", "ibias", "vss", 1, 2.5, 1),
        stack("tail", "ibias", "vss", 17, 5, 1),
        stack("vcn", "vcn", "vss", 1, 0.6, 2),
    ], "vss", left=left)


def converter(floor, left):
    # The 64 units of the bits and the calibration and the 47 units of the vdac diode share one
    # common-centroid array, so that gradients cancel in every bit's ratio to the diode. Its one
    # spare place, next to the centre, holds a dummy unit.
    floor.block("nfet", "vss", *unit_array(centroid(UNITS, 56, 2)), left=left)
    floor.row("nfet", [stack("vdac", "vcn", "diode", 47, 4, 0.5)], "vss", left=left)
    floor.row("nfet", [stack("bit5", "vcn", "unit5", 16, 8, 0.5), stack("bit4", "vcn", "unit4", 8, 8, 0.5),
                       stack("bit3", "vcn", "unit3", 4, 8, 0.5), stack("bit2", "vcn", "unit2", 2, 8, 0.5),
                       stack("bit1", "vcn", "unit1", 1, 8, 0.5), stack("bit0", "vcn", "unit0", 1, 4, 0.5),
                       stack("cal", "vcn", "unit_cal", 1, 4, 0.5)], "vss", left=left)

    # the steering inverters' PMOS and the bias PMOS fill the column above the DAC
    logic = [f"trim{bit}" for bit in range(5, -1, -1)] + ["cal_en"]
    floor.row("pfet", [stack(f"{net}_b", net, "vdd", 1, 0.84, 0.15) for net in logic], "vdd", left=left)
    floor.row("pfet", [
        stack("cp_x", "vcp", "vdd", 1, 0.7, 0.5),
        stack("vcp", "vcp", "cp_x", 1, 11.35, 0.5),
        stack("bp_x", "vbp", "vdd", 4, 7, 1),
        stack("vbp", "vcp", "bp_x", 2, 11.35, 0.5),
        stack("cn_x", "vbp", "vdd", 2, 7, 1),
        stack("vcn", "vcp", "cn_x", 1, 11.35, 0.5),
    ], "vdd", left=left)


COLUMNS = (reference, amplifier, converter)


def core(d):
    # 124.4 x 143.0 um, 17,787 um2 over 3,378 um2 of diffusion: reference, OTA, DAC and bias side by side
    # A trial drawing finds the nets in more than one column, which need a trunk in each.
    probe = Drawing("probe")
    owners = {}
    for index, place in enumerate(COLUMNS):
        floor = CoreFloor(probe)
        place(floor, 1.0)
        for net, *_ in floor.tracks:
            owners.setdefault(net, set()).add(index)
    crossing = {net for net, columns in owners.items() if len(columns) > 1}

    floors, tops, left = [], [], 1.0
    for place in COLUMNS:
        floor = CoreFloor(d)
        place(floor, left)
        own = {net for net, *_ in floor.tracks}
        right, top = floor.trunks(own & (PORTS | crossing), pins=())
        floors.append(floor)
        tops.append(top)
        left = right + RING + 0.7
    return right, join(d, floors, tops, PORTS)


if __name__ == "__main__":
    drawing = Drawing("cunis_core")
    width, height = core(drawing)
    drawing.box("boundary", 0, 0, width, height)
    drawing.write(sys.argv[1])
