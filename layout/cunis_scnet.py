import sys

import klayout.db as db

from draw import Drawing, Floor, stack

# DEVICE SIZES
# w and l in um a finger, and the finger count, which is the schematic's m.
SIZES = {
    "n_ref": (6, 0.15, 1),          # xn_c1_ref, xn_c3_ref
    "p_ref": (4, 0.35, 2),          # xp_c1_ref, xp_c3_ref
    "n_sum": (6, 0.15, 1),          # xn_c1_sum, xn_c3_sum
    "p_sum": (4, 0.35, 2),          # xp_c1_sum, xp_c3_sum
    "n_dummy": (2.6, 0.15, 1),      # xn_c1_dummy, xn_c3_dummy
    "p_dummy": (2, 0.35, 2),        # xp_c1_dummy, xp_c3_dummy
    "n_bottom": (6, 0.15, 1),       # xn_c1_in, xn_c1_dump, xn_c3_ref_bottom, xn_c3_out
    "p_bottom": (6, 0.35, 4),       # xp_c1_in, xp_c3_ref_bottom
    "p_series": (6, 0.35, 6),       # xp_c1_dump, xp_c3_out
    "n_tie": (6, 0.15, 3),
    "p_tie": (6, 0.35, 18),
    "n_reset": (6, 0.15, 6),
    "p_reset": (6, 0.35, 12),
    "n_inverter": (2, 0.15, 1),     # xn_cal_en_b, xn_out_rst_b
    "p_inverter": (4, 0.15, 1),     # xp_cal_en_b, xp_out_rst_b
}

PORTS = ["vdd", "vss", "vin", "vref", "sum", "out", "phi1", "phi1b", "phi1d", "phi1db",
         "phi2", "phi2b", "phi2d", "phi2db", "cal_en", "out_rst"]

# MIM ARRAY
# One letter a unit, top row first: C1 (A) and C3 (B) share the centre, C2 (S) and the load (L)
# surround them, and dummies (D) fill the ring.
ARRAY = [
    "DDDDDDD",
    "DSSSSSD",
    "DSLBDSD",
    "DSAAASD",
    "DSDBLSD",
    "DSSSSDD",
    "DDDDDDD",
]
PLATES = {"A": ("c1_top", "c1_bottom"), "B": ("c3_top", "c3_bottom"), "S": ("sum", "out"),
          "L": ("out", "vss"), "D": ("vss", "vss")}

UNIT = 12.76                        # capm side, w = l of the schematic's units
PLATE = UNIT + 0.28                 # met3 bottom plate, 0.14 um around capm
PLATE_SPACE = 1.2                   # capm.2b, also met3 of other nets to a plate
TRACK = 0.6
QUIET = ["c1_top", "c3_top", "sum", "vss", "out", "c1_bottom", "c3_bottom"]   # track order in a channel
TOP_X = UNIT / 2                    # met4 strip and top-plate stub
BOTTOM_X = UNIT / 2 + 3             # met3 finger of the bottom plate


def unit_nets():
    rows = len(ARRAY)
    return {(rows - 1 - line, column): PLATES[letter]
            for line, text in enumerate(ARRAY) for column, letter in enumerate(text)}


def channel_slots(tops, bottoms, gap):
    """Track heights above the lower plate, landings and fingers 1.34 um from the lower capm.

    C1 and C3 tops take the lowest tracks, then vss, which shields them from the driven nets.
    """
    low = PLATE_SPACE + 0.3
    slots = [low + index * TRACK for index in range(int((gap - 0.45 - low) / TRACK + 1e-6) + 1)]
    nets = sorted(tops | bottoms, key=QUIET.index)
    if len(nets) > len(slots) or any(slots[nets.index(net)] > gap - low for net in tops):
        return None
    return dict(zip(nets, slots))


def array(d, x0, y0):
    """Units with x0, y0 the lower left of the lowest channel; gives the trunk places and spans."""
    units = unit_nets()
    rows, columns = len(ARRAY), len(ARRAY[0])

    # channel k lies below row k and takes the top plates of row k - 1 and the bottom plates of row k
    def channel_nets(k):
        tops = {units[(k - 1, c)][0] for c in range(columns) if k > 0 and ARRAY[rows - k][c] not in "DS"}
        bottoms = {units[(k, c)][1] for c in range(columns)} if k < rows else set()
        return tops, bottoms

    gap = PLATE_SPACE
    while any(channel_slots(*channel_nets(k), gap) is None for k in range(1, rows)):
        gap += 0.05
    pitch_x, pitch_y = PLATE + PLATE_SPACE, PLATE + gap
    first = 0.95 + (len(channel_nets(0)[1]) - 1) * TRACK

    def capm_origin(row, column):
        return x0 + 0.14 + column * pitch_x, y0 + first + 0.14 + row * pitch_y

    tracks = {}                     # (channel, net) -> [y, xmin]
    for k in range(rows + 1):
        tops, bottoms = channel_nets(k)
        if k == 0:
            place = {net: y0 + 0.5 + index * TRACK for index, net in enumerate(sorted(bottoms))}
        else:
            lower = capm_origin(k - 1, 0)[1] + UNIT + 0.14
            place = {net: lower + y for net, y in (channel_slots(tops, bottoms, gap) or {}).items()}
        for net, y in place.items():
            tracks[(k, net)] = [y, None]

    def reach(k, net, x):
        track = tracks[(k, net)]
        track[1] = x if track[1] is None else min(track[1], x)
        return track[0]

    for (row, column), (top, bottom) in units.items():
        x, y = capm_origin(row, column)
        d.box("capm", x, y, x + UNIT, y + UNIT)
        d.box("met3", x - 0.14, y - 0.14, x + UNIT + 0.14, y + UNIT + 0.14)
        via = 0.5
        while via + 0.2 <= UNIT - 0.5:
            d.box("via3", x + TOP_X - 0.1, y + via, x + TOP_X + 0.1, y + via + 0.2)
            via += 0.8

        # bottom plate finger down to its track
        track_y = reach(row, bottom, x + BOTTOM_X)
        d.box("met3", x + BOTTOM_X - 0.25, track_y - 0.25, x + BOTTOM_X + 0.25, y - 0.14)
        d.centred("via2", x + BOTTOM_X, track_y, 0.2, 0.2)

        letter = ARRAY[rows - 1 - row][column]
        if letter == "S":
            # C2 tops joined on met4 to their right and upper C2 neighbours
            d.box("met4", x + TOP_X - 0.3, y + 0.3, x + TOP_X + 0.3, y + UNIT - 0.3)
            if column + 1 < columns and ARRAY[rows - 1 - row][column + 1] == "S":
                d.box("met4", x + TOP_X - 0.3, y + UNIT - 1.0, x + pitch_x + TOP_X + 0.3, y + UNIT - 0.4)
            if row + 1 < rows and ARRAY[rows - 2 - row][column] == "S":
                d.box("met4", x + TOP_X - 0.3, y + 0.3, x + TOP_X + 0.3, y + pitch_y + UNIT - 0.3)
            continue

        if letter == "D":
            # dummy top plate tied to its own bottom plate on a met3 tab above the capm
            d.box("met4", x + TOP_X - 0.3, y + 0.3, x + TOP_X + 0.3, y + UNIT + 0.7)
            d.box("met3", x + TOP_X - 0.25, y + UNIT, x + TOP_X + 0.25, y + UNIT + 0.84)
            d.centred("via3", x + TOP_X, y + UNIT + 0.5, 0.2, 0.2)
            continue

        # top plate stub up to a landing on its track
        track_y = reach(row + 1, top, x + TOP_X)
        d.box("met4", x + TOP_X - 0.3, y + 0.3, x + TOP_X + 0.3, track_y + 0.3)
        d.centred("met3", x + TOP_X, track_y, 0.5, 0.5)
        d.centred("via3", x + TOP_X, track_y, 0.2, 0.2)
        d.centred("via2", x + TOP_X, track_y, 0.2, 0.2)

    # met3 trunks right of the array, one a net, and sum on met4
    right = x0 + columns * pitch_x + PLATE_SPACE
    trunk_x = {net: right + index * 0.8 for index, net in enumerate(LINKS)}
    row = rows // 2
    column = max(c for c in range(columns) if ARRAY[rows - 1 - row][c] == "S")
    x, y = capm_origin(row, column)
    exit_y = y + UNIT + 0.14 + 1.2
    d.box("met4", x + TOP_X - 0.3, y + 0.3, x + TOP_X + 0.3, exit_y + 0.3)
    d.box("met4", x + TOP_X - 0.3, exit_y - 0.3, trunk_x["sum"] + 0.3, exit_y + 0.3)
    spans = {"sum": (exit_y, exit_y)}
    for (k, net), (y, xmin) in tracks.items():
        x = trunk_x[net]
        d.box("met2", xmin - 0.3, y - 0.15, x + 0.2, y + 0.15)
        d.centred("via2", x, y, 0.2, 0.2)
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))
    return trunk_x, spans


# SWITCHES

def group(name, drain, gate, source):
    w, l, fingers = SIZES[name]
    return stack(drain, gate, source, fingers, w, l)


def mirrored(name, drain, gate, source):
    """As group, with the drain outside."""
    w, l, fingers = SIZES[name]
    columns = [drain if column % 2 == 0 else source for column in range(fingers + 1)]
    return (w, l, columns, [gate] * fingers)


def switches(d):
    floor = Floor(d)
    floor.row("nfet", [group("n_inverter", "cal_en_b", "cal_en", "vss"),
                       group("n_inverter", "out_rst_b", "out_rst", "vss")], "vss")
    floor.row("pfet", [group("p_inverter", "cal_en_b", "cal_en", "vdd"),
                       group("p_inverter", "out_rst_b", "out_rst", "vdd")], "vdd")
    floor.row("nfet_lvt", [group("n_bottom", "c1_bottom", "phi1d", "vin"),
                           group("n_bottom", "c1_bottom", "phi2d", "vref"),
                           group("n_bottom", "c3_bottom", "phi1d", "vref"),
                           group("n_bottom", "c3_bottom", "phi2d", "out"),
                           group("n_reset", "out", "out_rst", "vref")], "vss")
    floor.row("pfet_lvt", [group("p_bottom", "c1_bottom", "phi1db", "vin"),
                           group("p_series", "c1_bottom", "phi2db", "vref"),
                           group("p_bottom", "c3_bottom", "phi1db", "vref"),
                           group("p_series", "c3_bottom", "phi2db", "out")], "vdd")
    floor.row("pfet_lvt", [group("p_reset", "out", "out_rst_b", "vref"), group("p_tie", "sum", "cal_en_b", "vref")], "vdd")

    # TOP-PLATE AND SUM-SIDE GATES
    # The C1 and C3 gates and their dummies are mirrored about the row's middle, plate ends outside.
    floor.row("pfet_lvt", [group("p_ref", "c1_top", "phi1b", "vref"), group("p_sum", "c1_top", "phi2b", "sum"),
                           group("p_dummy", "sum", "phi2", "sum"), group("p_dummy", "sum", "phi2", "sum"),
                           group("p_sum", "c3_top", "phi2b", "sum"), group("p_ref", "c3_top", "phi1b", "vref")], "vdd")
    floor.row("nfet_lvt", [group("n_tie", "sum", "cal_en", "vref"),
                           group("n_ref", "c1_top", "phi1", "vref"), mirrored("n_sum", "c1_top", "phi2", "sum"),
                           group("n_dummy", "sum", "phi2b", "sum"), group("n_dummy", "sum", "phi2b", "sum"),
                           group("n_sum", "c3_top", "phi2", "sum"), mirrored("n_ref", "c3_top", "phi1", "vref")], "vss")
    return floor


# Top plates and sum stand apart from the clocks, behind vss and vref.
LINKS = ["sum", "c1_top", "c3_top", "vss", "out", "c1_bottom", "c3_bottom"]
ORDER = LINKS[:4] + ["vref", "vin"] + LINKS[4:] + ["cal_en", "cal_en_b", "out_rst", "out_rst_b", "phi1", "phi1b",
                                                 "phi1d", "phi1db", "phi2", "phi2b", "phi2d", "phi2db", "vdd"]
PROBED = ["c1_top", "c1_bottom", "c3_top", "c3_bottom", "cal_en_b", "out_rst_b"]


def scnet(d):
    floor = switches(d)
    _, height = floor.trunks(set(PORTS) | set(LINKS), pins=set(PORTS), order=ORDER)

    # array left of the switches, joined through met4 links above them, sum on met4 throughout
    columns = len(ARRAY[0])
    array_width = columns * (PLATE + PLATE_SPACE) + 0.2 + len(LINKS) * 0.8 + 1.0
    trunk_x, spans = array(d, -array_width, 0.0)
    for index, net in enumerate(LINKS):
        y = height + 1.0 + index * 1.0
        left, right = trunk_x[net], floor.trunk_x[net]
        low, high = spans[net]
        d.box("met3", right - 0.2, height - 0.4, right + 0.2, y + 0.2)
        d.box("met4", left - 0.2, y - 0.2, right + 0.2, y + 0.2)
        d.centred("via3", right, y, 0.2, 0.2)
        if net == "sum":
            d.box("met4", left - 0.3, low - 0.3, left + 0.3, y + 0.2)
        else:
            d.box("met3", left - 0.2, low - 0.2, left + 0.2, max(high, y) + 0.2)
            d.centred("via3", left, y, 0.2, 0.2)

    for net in PROBED:
        for name, y, xmin, xmax in floor.tracks:
            if name == net:
                d.label("met2_label", (xmin + xmax) / 2, y, net)
                break

    bound = d.cell.dbbox()
    d.cell.transform(db.DTrans(-bound.left, -bound.bottom))
    d.box("boundary", 0, 0, bound.width(), bound.height())


if __name__ == "__main__":
    drawing = Drawing("cunis_scnet")
    scnet(drawing)
    drawing.write(sys.argv[1])
