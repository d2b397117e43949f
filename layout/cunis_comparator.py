import sys

from draw import Drawing, Floor, dummy, group_width, shared, stack

# MIRROR
# Every device on the left of a row has its twin on the right, drawn in reverse with these nets swapped.
TWINS = {"node_p": "node_n", "latch_n": "latch_p", "latch_n_b": "latch_p_b", "set_b": "reset_b",
         "set_mid": "reset_mid", "outp": "outn", "inp": "inn"}
TWINS.update({value: key for key, value in TWINS.items()})

PORTS = {"vdd", "vss", "inp", "inn", "clk", "outp"}

# TRUNKS
# Left to right, each net's twin at the mirror place about the cell's axis. The strobe runs on the
# axis between the supplies, so that it couples alike into both sides.
TRUNKS = ["set_b", "latch_n_b", "outp", "latch_n", "node_p", "inp", "vdd", "clk",
          "vss", "inn", "node_n", "latch_p", "outn", "latch_p_b", "reset_b"]
LEFT = {net: TWINS[net] for net in TRUNKS[:TRUNKS.index("vdd")]}


def twin(group):
    w, l, sd_nets, gate_nets = group
    return (w, l, [TWINS.get(net, net) for net in reversed(sd_nets)], [TWINS.get(net, net) for net in reversed(gate_nets)])


def mirrored(left):
    """Left half from the edge to the axis, then the right half as its twin."""
    return left + [twin(group) for group in reversed(left)]


def row_width(groups):
    return sum(group_width(w, l, len(gates)) for w, l, _, gates in groups) + 0.8 * (len(groups) - 1) + 0.9


# COMPARATOR ROWS

def comparator(d):

    # LATCH ROWS
    # The output inverters and the set-reset latch sit beside the cross-coupled pairs, each side
    # loading its own latch node alike.
    nmos = mirrored([
        (1, 0.15, ["vss", "set_mid", "outp"], ["set_b", "outn"]),
        stack("set_b", "latch_n_b", "vss", 1, 1, 0.15),
        stack("latch_n_b", "latch_n", "vss", 1, 1.5, 0.15),
        dummy(4, 0.5, "vss"),
        (4, 0.5, ["node_p", "latch_n"], ["latch_p"]),
    ])
    pmos = mirrored([
        (1, 0.15, ["vdd", "outp", "vdd"], ["set_b", "outn"]),
        stack("set_b", "latch_n_b", "vdd", 1, 2, 0.15),
        stack("latch_n_b", "latch_n", "vdd", 1, 0.42, 0.15),
        (1, 0.15, ["node_p", "vdd", "latch_n"], ["clk", "clk"]),
        (2, 0.5, ["vdd", "latch_n"], ["latch_p"]),
    ])
    full = max(row_width(nmos), row_width(pmos))

    # TAIL AND INPUT PAIR
    # Each half of the pair is one diffusion of four units, two fingers a unit around its own drain,
    # mirrored about the axis like the latch rows. Twin nets then share their track heights and
    # the clock couples alike into both sides. The tail's two fingers sit on the axis between the
    # halves, in the pair's row and threshold, so that the tail needs no trunk.
    half = [dummy(12, 0.5, "vss"), shared("tail", [("node_p", "inp")] * 4, 12, 0.5)]
    pair = half + [stack("tail", "clk", "vss", 2, 1.4, 0.15)] + [twin(group) for group in reversed(half)]

    axis = 1.0 + full / 2
    floor = Floor(d, twins=LEFT, axis=axis)
    for kind, groups, body in (("nfet_lvt", pair, "vss"), ("nfet", nmos, "vss"), ("pfet", pmos, "vdd")):
        floor.row(kind, groups, body, left=1.0 + round((full - row_width(groups)) / 2, 2))

    width, height = floor.trunks(PORTS, order=TRUNKS, start=round(axis - 0.8 * TRUNKS.index("clk"), 2))

    # MATCHED TRUNKS
    # A trunk ends at its last track, or at the top for a port. Each twin is drawn over the span of
    # both, and vdd over that of vss, so that every trunk has the same neighbours as its twin and
    # the strobe trunk has a supply on both sides over its whole length.
    def span(net):
        ys = [track[1] for track in floor.tracks if track[0] == net]
        return min(ys) - 0.2, (height - 0.2 if net in PORTS else max(ys) + 0.2)

    for left, right in list(LEFT.items()) + [("vdd", "vss")]:
        low = min(span(left)[0], span(right)[0])
        high = max(span(left)[1], span(right)[1])
        for net in (left, right):
            x = floor.trunk_x[net]
            d.box("met3", x - 0.2, low, x + 0.2, high)
    return width, height


if __name__ == "__main__":
    drawing = Drawing("cunis_comparator")
    width, height = comparator(drawing)
    drawing.box("boundary", 0, 0, width, height)
    drawing.write(sys.argv[1])
