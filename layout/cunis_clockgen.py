import sys

import klayout.db as db

from draw import RING, TRACK, Drawing, Floor, finger_row, group_width, mcon, ring, stack, via1, via2

# HALF NETS
# One half is drawn once and placed twice. Its outer nets, as phase 1 and phase 2 see them:
#   source  clk      clk_b     clock inverter input
#   clock   clk_b    clk_buf   inverter output, latch input
#   third   vss      cal_en    third latch input
#   other   phi2d    phi1d     feedback delay input
PHASES = ["phi", "phib", "phid", "phidb"]
GAP = 3.6                           # met4 lines below the halves
SPACE = 0.8                         # between the two halves


def inverter(kind, output, gate, w, l=0.15):
    return stack(output, gate, "vss" if kind == "n" else "vdd", 1, w, l)


# PACKED FLOOR
# Rows and channels as in draw.Floor, but nets whose spans do not overlap share a track, and each
# trunk stands near its own devices, which keeps the slow delay nodes short.

class PackedFloor(Floor):
    def __init__(self, d, trunk_x):
        super().__init__(d)
        self.trunk_x = trunk_x

    def _pack(self, stubs):
        spans = {}
        for x, net in stubs:
            spans.setdefault(net, []).append(x)
        slots, ends = {}, []
        for net, xs in spans.items():
            spans[net] = (min(xs + [self.trunk_x.get(net, xs[0])]) - 0.2, max(xs + [self.trunk_x.get(net, xs[0])]) + 0.2)
        for net in sorted(spans, key=lambda net: spans[net]):
            left, right = spans[net]
            index = next((index for index, end in enumerate(ends) if end + 0.3 <= left), len(ends))
            ends[index:index + 1] = [right]
            slots[net] = index
        return slots, spans, len(ends)

    def _channel(self, nets, stubs):
        d = self.d
        slots, spans, count = self._pack([(x, net) for x, _, net in stubs])
        places = {net: self.y + 0.5 + index * TRACK for net, index in slots.items()}
        for net, (left, right) in spans.items():
            self.tracks.append([net, places[net], left, right])
        for x, y, net in stubs:
            d.box("met1", x - 0.115, y, x + 0.115, places[net])
            via1(d, x, places[net])
        self.y += 0.5 + count * TRACK + 0.2
        return places

    def row(self, kind, groups, body):
        d, gap = self.d, 0.45
        width = sum(group_width(w, l, len(gates)) for w, l, _, gates in groups) + 0.8 * (len(groups) - 1)
        height = max(w for w, *_ in groups) + 0.22 + 0.33
        x1 = 1.0

        # bottom channel height from a dry run of the stubs
        probe, x0, down = Drawing("probe"), x1 + gap, [(x1 - RING / 2, body)]
        for group in groups:
            stubs, used, _ = finger_row(probe, x0, 0, kind, *group)
            down += [(x, net) for x, _, net, way in stubs if way == "down"]
            x0 += used + 0.8
        y1 = self.y + 0.5 + self._pack(down)[2] * TRACK + 0.2 + 0.4 + RING

        x0, y0 = x1 + gap, y1 + gap
        down, up = [], []
        for group in groups:
            stubs, used, _ = finger_row(d, x0, y0, kind, *group)
            down += [(x, y, net) for x, y, net, way in stubs if way == "down"]
            up += [(x, y, net) for x, y, net, way in stubs if way == "up"]
            x0 += used + 0.8
        x2, y2 = x1 + 2 * gap + width, y0 + height + 0.4
        tie_x, tie_y = ring(d, x1, y1, x2, y2, kind)
        mcon(d, tie_x, tie_y)
        down.append((tie_x, tie_y, body))
        self._channel(None, down)
        self.y = y2 + RING + 0.4
        self._channel(None, up)
        self.right = max(self.right, x2 + RING)

    def trunks(self, ports):
        d = self.d
        top = self.y + 0.5
        for net, x in self.trunk_x.items():
            ys = [track[1] for track in self.tracks if track[0] == net]
            high = top if net in ports else max(ys)
            d.box("met3", x - 0.2, min(ys) - 0.2, x + 0.2, high + 0.2)
            for y in ys:
                via2(d, x, y)
        for net, y, xmin, xmax in self.tracks:
            d.box("met2", xmin, y - 0.15, xmax, y + 0.15)
        return max([self.right] + list(self.trunk_x.values())) + 1.0, top + 0.2


# HALF

def rows(floor):
    floor.row("nfet", [
        inverter("n", "clock", "source", 0.65),
        stack("set", "clock", "vss", 1, 0.65, 0.15),
        stack("set", "feedback", "vss", 1, 0.65, 0.15),
        stack("set", "third", "vss", 1, 0.65, 0.15),
        inverter("n", "phi_pre", "set", 0.65),
        inverter("n", "phi", "phi_pre", 1.5),
        stack("phib_pre", "vdd", "set", 1, 0.42, 0.15),
        inverter("n", "phib", "phib_pre", 4),
        inverter("n", "set_delay1", "set", 0.42, 0.5),
        inverter("n", "set_delay2", "set_delay1", 0.42, 0.5),
        inverter("n", "phid_pre", "set_delay2", 0.65),
        inverter("n", "phid", "phid_pre", 1),
        stack("phidb_pre", "vdd", "set_delay2", 1, 0.65, 0.15),
        inverter("n", "phidb", "phidb_pre", 4),
        inverter("n", "feedback_delay1", "other", 0.42, 0.55),
        inverter("n", "feedback", "feedback_delay1", 0.42, 0.55),
    ], "vss")
    floor.row("pfet", [
        inverter("p", "clock", "source", 1.3),
        stack("nor_p1", "clock", "vdd", 1, 2, 0.15),
        stack("nor_p2", "feedback", "nor_p1", 1, 2, 0.15),
        stack("set", "third", "nor_p2", 1, 2, 0.15),
        inverter("p", "phi_pre", "set", 1.3),
        inverter("p", "phi", "phi_pre", 3),
        stack("phib_pre", "vss", "set", 1, 0.84, 0.15),
        inverter("p", "phib", "phib_pre", 8),
        inverter("p", "set_delay1", "set", 0.84, 0.5),
        inverter("p", "set_delay2", "set_delay1", 0.84, 0.5),
        inverter("p", "phid_pre", "set_delay2", 1.3),
        inverter("p", "phid", "phid_pre", 2),
        stack("phidb_pre", "vss", "set_delay2", 1, 1.3, 0.15),
        inverter("p", "phidb", "phidb_pre", 8),
        inverter("p", "feedback_delay1", "other", 0.84, 0.55),
        inverter("p", "feedback", "feedback_delay1", 0.84, 0.55),
    ], "vdd")


def half(d):
    """One phase's devices; trunk places, lowest track of each trunk, width and height."""
    ports = set(PHASES) | {"other"}

    # trunk places from the stubs of a plain floor, pushed apart in their order
    probe = Floor(Drawing("probe"))
    rows(probe)
    spans = {}
    for net, _, xmin, xmax in probe.tracks:
        spans.setdefault(net, []).append((xmin + xmax) / 2)
    wanted = {net: sorted(xs)[len(xs) // 2] for net, xs in spans.items() if len(xs) > 1 or net in ports}
    trunk_x, last = {}, 0.2
    for net in sorted(wanted, key=wanted.get):
        trunk_x[net] = last = round(max(wanted[net], last + 0.8), 2)

    floor = PackedFloor(d, trunk_x)
    rows(floor)
    width, height = floor.trunks(ports)
    lows = {net: min(y for name, y, _, _ in floor.tracks if name == net) for net in trunk_x}
    return trunk_x, lows, width, height


def clockgen(d):
    top = d.cell
    d.cell = d.layout.create_cell("cunis_clockgen_half")
    trunk_x, lows, width, height = half(d)
    halves, d.cell = d.cell, top
    pitch = width + SPACE
    for offset in (0, pitch):
        top.insert(db.DCellInstArray(halves.cell_index(), db.DTrans(offset, GAP)))
    top.flatten(-1, True)

    def x(side, net):
        return side * pitch + trunk_x[net]

    def down(side, net, y):
        """met3 from the lowest track of a half's trunk down to y, a via3 there."""
        d.box("met3", x(side, net) - 0.2, y - 0.2, x(side, net) + 0.2, GAP + lows[net])
        d.centred("via3", x(side, net), y, 0.2, 0.2)

    # PHASE LINKS
    # Each half's delayed phase feeds the other half's feedback delay, on met4 just under the pins.
    for side in (0, 1):
        y = GAP + height - 0.6 - side * 0.8
        start, end = x(side, "phid"), x(1 - side, "other")
        d.box("met4", min(start, end) - 0.2, y - 0.2, max(start, end) + 0.2, y + 0.2)
        for point in (start, end):
            d.centred("via3", point, y, 0.2, 0.2)

    # SUPPLIES, CLOCK AND CALIBRATION ENABLE
    # Phase 1 takes vss on its third input, phase 2 cal_en.
    lines = {"vss": 0.8, "vdd": 1.6, "clk_b": 2.4}
    taps = {"vss": [(0, "vss"), (1, "vss"), (0, "third")], "vdd": [(0, "vdd"), (1, "vdd")],
            "clk_b": [(0, "clock"), (1, "source")]}
    for net, y in lines.items():
        points = [x(side, name) for side, name in taps[net]]
        d.box("met4", min(points) - 0.2, y - 0.2, max(points) + 0.2, y + 0.2)
        for side, name in taps[net]:
            down(side, name, y)
    for net, (side, name) in {"clk": (0, "source"), "cal_en": (1, "third")}.items():
        d.box("met3", x(side, name) - 0.2, 0, x(side, name) + 0.2, GAP + lows[name])
        d.box("met3_pin", x(side, name) - 0.2, 0, x(side, name) + 0.2, 0.4)
        d.label("met3_label", x(side, name), 0.2, net)
    for net in ("vss", "vdd"):
        d.box("met3_pin", x(0, net) - 0.2, lines[net] - 0.2, x(0, net) + 0.2, lines[net] + 0.2)
        d.label("met3_label", x(0, net), lines[net], net)

    # PHASE PINS
    top_y = GAP + height - 0.2
    for side in (0, 1):
        for net in PHASES:
            name = net.replace("phi", f"phi{side + 1}")
            d.box("met3_pin", x(side, net) - 0.2, top_y - 0.2, x(side, net) + 0.2, top_y + 0.2)
            d.label("met3_label", x(side, net), top_y, name)
    return pitch + width, GAP + height


if __name__ == "__main__":
    drawing = Drawing("cunis_clockgen")
    width, height = clockgen(drawing)
    drawing.box("boundary", 0, 0, width, height)
    drawing.write(sys.argv[1])
