import klayout.db as db


LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "polyres": (66, 13), "rpm": (86, 20), "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
    "met3_pin": (70, 16), "boundary": (235, 4),
    "via3": (70, 44), "met4": (71, 20), "met4_label": (71, 5), "met4_pin": (71, 16), "capm": (89, 44),
}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(box)

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def write(self, path):
        self.layout.write(path)


class Sketch:
    """Stands in for a Drawing where only the places of stubs are wanted."""

    def box(self, *args):
        pass

    def centred(self, *args):
        pass


# CONTACT STACKS

def via1(d, x, y):
    d.centred("via1", x, y, 0.15, 0.15)
    d.centred("met1", x, y, 0.26, 0.32)
    d.centred("met2", x, y, 0.32, 0.26)


def via2(d, x, y):
    d.centred("via2", x, y, 0.2, 0.2)
    d.centred("met2", x, y, 0.37, 0.28)
    d.centred("met3", x, y, 0.33, 0.33)


def mcon(d, x, y):
    d.centred("mcon", x, y, 0.17, 0.17)
    d.centred("met1", x, y, 0.23, 0.29)
    d.centred("li", x, y, 0.17, 0.35)


def gate_npc(d, x1, x2, head):
    """npc over gate licons centred 0.165 um above head, the foot of their poly heads, and 0.22 um
    above the gate: 0.1 um past the licons (licon.15) and 0.2 um clear of the gate (npc.4, 0.09 um)."""
    d.box("npc", x1, head - 0.02, x2, head + 0.365)


# FINGER ROW
# A row of gate fingers on one diffusion. sd_nets has one net a diffusion column, gate_nets one a
# finger. Source and drain stubs go down on met1, gate stubs go up.

def finger_row(d, x0, y0, kind, w, l, sd_nets, gate_nets):
    sd = max(0.29, 0.55 - l)
    pitch = l + sd
    count = len(gate_nets)
    width = count * pitch + sd
    d.box("diff", x0, y0, x0 + width, y0 + w)
    implant = "psdm" if kind.startswith("p") else "nsdm"
    d.box(implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + w + 0.125)
    if kind.endswith("lvt"):
        d.box("lvtn", x0 - 0.18, y0 - 0.18, x0 + width + 0.18, y0 + w + 0.18)
    stubs = []
    licons = max(1, int((w - 0.12 - 0.17) / 0.36) + 1)
    span = (licons - 1) * 0.36
    for column, net in enumerate(sd_nets):
        x = x0 + column * pitch + sd / 2
        for index in range(licons):
            y = y0 + w / 2 - span / 2 + index * 0.36
            d.centred("licon", x, y, 0.17, 0.17)
            d.centred("mcon", x, y, 0.17, 0.17)
        d.box("li", x - 0.085, y0 + w / 2 - span / 2 - 0.165, x + 0.085, y0 + w / 2 + span / 2 + 0.165)
        d.box("met1", x - 0.115, y0 + w / 2 - span / 2 - 0.145, x + 0.115, y0 + w / 2 + span / 2 + 0.145)
        stubs.append((x, y0 + w / 2 - span / 2 - 0.145, net, "down"))
    head = y0 + w + 0.22
    for finger, net in enumerate(gate_nets):
        x = x0 + sd + finger * pitch
        d.box("poly", x, y0 - 0.13, x + l, head)
        centre = x + l / 2
        d.box("poly", centre - max(l, 0.33) / 2, head, centre + max(l, 0.33) / 2, head + 0.33)
        d.centred("licon", centre, head + 0.165, 0.17, 0.17)
        d.centred("li", centre, head + 0.165, 0.17, 0.35)
        d.centred("mcon", centre, head + 0.165, 0.17, 0.17)
        d.centred("met1", centre, head + 0.165, 0.23, 0.29)
        stubs.append((centre, head + 0.165, net, "up"))
    gate_npc(d, x0, x0 + width, head)
    return stubs, width, head + 0.33


# GUARD RING AND ROWS

RING = 0.41


def ring(d, x1, y1, x2, y2, kind):
    """Tap frame outside x1..x2, y1..y2, of the body type of kind."""
    tap_implant = "nsdm" if kind.startswith("p") else "psdm"
    for bx1, by1, bx2, by2 in ((x1 - RING, y1 - RING, x2 + RING, y1), (x1 - RING, y2, x2 + RING, y2 + RING),
                               (x1 - RING, y1, x1, y2), (x2, y1, x2 + RING, y2)):
        d.box("tap", bx1, by1, bx2, by2)
    d.box(tap_implant, x1 - RING - 0.125, y1 - RING - 0.125, x2 + RING + 0.125, y1 + 0.125)
    d.box(tap_implant, x1 - RING - 0.125, y2 - 0.125, x2 + RING + 0.125, y2 + RING + 0.125)
    d.box(tap_implant, x1 - RING - 0.125, y1, x1 + 0.125, y2)
    d.box(tap_implant, x2 - 0.125, y1, x2 + RING + 0.125, y2)
    if kind.startswith("p"):
        d.box("nwell", x1 - RING - 0.18, y1 - RING - 0.18, x2 + RING + 0.18, y2 + RING + 0.18)
    half = RING / 2
    for cx1, cy1, cx2, cy2 in ((x1 - half, y1 - half, x2 + half, y1 - half), (x1 - half, y2 + half, x2 + half, y2 + half),
                               (x1 - half, y1 - half, x1 - half, y2 + half), (x2 + half, y1 - half, x2 + half, y2 + half)):
        d.box("li", cx1 - 0.085, cy1 - 0.085, cx2 + 0.085, cy2 + 0.085)
        length = max(cx2 - cx1, cy2 - cy1)
        margin = 0.2 if cy1 == cy2 else 0.6
        count = int((length - 2 * margin) / 0.5)
        for index in range(count + 1):
            share = (margin + index * 0.5) / length
            d.centred("licon", cx1 + share * (cx2 - cx1), cy1 + share * (cy2 - cy1), 0.17, 0.17)
    return (x1 - half, y1 - half)


# FLOOR OF ROWS AND CHANNELS
# Every row of devices has a channel of met2 tracks below it for source and drain nets and one
# above it for gate nets, one track a net. Nets that leave a channel run on met3 trunks at the right.

TRACK = 0.6


class Floor:
    def __init__(self, d, twins=None, axis=None):
        """twins maps a net whose trunk stands left of the vertical line x = axis to its mirror net."""
        self.d = d
        self.y = 0.0
        self.right = 0.0
        self.tracks = []            # (net, y, xmin, xmax)
        self.twins = twins or {}
        self.axis = axis

    def _slots(self, nets, stubs):
        """One track height a net, shared by twins whose stubs lie on their own halves of the axis."""
        lefts = {right: left for left, right in self.twins.items()}
        slots, taken = [], set()
        for net in nets:
            if net in taken:
                continue
            left, right = (net, self.twins[net]) if net in self.twins else (lefts.get(net), net)
            if left in nets and right in nets and not {left, right} & taken:
                xs = [x for x, _, name in stubs if name == left]
                others = [x for x, _, name in stubs if name == right]
                if max(xs) < self.axis - 0.3 and min(others) > self.axis + 0.3:
                    slots.append([left, right])
                    taken.update((left, right))
                    continue
            slots.append([net])
            taken.add(net)
        return slots

    def _channel(self, nets, stubs):
        d = self.d
        nets = sorted(set(nets))
        slots = self._slots(nets, stubs)
        places = {net: self.y + 0.5 + index * TRACK for index, slot in enumerate(slots) for net in slot}
        for net in nets:
            xs = [x for x, _, other in stubs if other == net]
            self.tracks.append([net, places[net], min(xs) - 0.2, max(xs) + 0.2])
        for x, y, net in stubs:
            d.box("met1", x - 0.115, y, x + 0.115, places[net])
            via1(d, x, places[net])
        self.y += 0.5 + len(slots) * TRACK + 0.2
        return places

    def row(self, kind, groups, body, left=1.0):
        """One ringed row: fet groups (w, l, sd_nets, gate_nets), or for kind "res" (length, nets, width).

        left is the x of the ring's inner edge, so that a narrow row can be centred under a wider one.
        """
        d = self.d
        resistors = kind == "res"
        gap = 1.0 if resistors else 0.45
        if resistors:
            width = sum(2 * HEAD + group[0] for group in groups) + 0.8 * (len(groups) - 1)
            height = max(group[2] for group in groups)
            bottom_nets = [body] + [net for group in groups for net in group[1]]
        else:
            width = sum(group_width(w, l, len(gates)) for w, l, _, gates in groups) + 0.8 * (len(groups) - 1)
            height = max(w for w, *_ in groups) + 0.22 + 0.33
            bottom_nets = [body] + [net for _, _, sds, _ in groups for net in sds]
        count = len(set(bottom_nets))
        if self.twins and not resistors:
            count = len(self._slots(sorted(set(bottom_nets)), self._sketch(groups, kind, left + gap) + [(left - RING / 2, 0, body)]))
        x1, y1 = left, self.y + 0.5 + count * TRACK + 0.2 + 0.4 + RING
        x0, y0 = x1 + gap, y1 + gap
        down, up = [], []
        for group in groups:
            if resistors:
                stubs, used, _ = resistor(d, x0, y0, *group)
            else:
                stubs, used, _ = finger_row(d, x0, y0, kind, *group)
            down += [(x, y, net) for x, y, net, way in stubs if way == "down"]
            up += [(x, y, net) for x, y, net, way in stubs if way == "up"]
            x0 += used + 0.8
        x2, y2 = x1 + 2 * gap + width, y0 + height + 0.4 + (gap - 0.45)
        tie_x, tie_y = ring(d, x1, y1, x2, y2, kind)
        if resistors:
            d.box("rpm", x1 + gap - 0.2, y0 - 0.46, x2 - gap + 0.2, y0 + height + 0.46)
            d.box("psdm", x1, y1, x2, y2)
        mcon(d, tie_x, tie_y)
        down.append((tie_x, tie_y, body))
        self._channel(bottom_nets, down)
        self.y = y2 + RING + 0.4
        if up:
            self._channel([net for _, _, net in up], up)
        self.right = max(self.right, x2 + RING)

    def _sketch(self, groups, kind, x0):
        """Source and drain stubs of a row of fet groups, found without drawing them."""
        stubs = []
        for group in groups:
            found, used, _ = finger_row(Sketch(), x0, 0.0, kind, *group)
            stubs += [(x, y, net) for x, y, net, way in found if way == "down"]
            x0 += used + 0.8
        return stubs

    def trunks(self, ports, pins=None, order=None, start=1.0):
        """met3 trunk for every net in more than one channel or at a port, each near its stubs.

        With order, the trunks stand side by side in that order from x = start instead.
        """
        d = self.d
        spans = {}
        for net, _, xmin, xmax in self.tracks:
            spans.setdefault(net, []).append((xmin + xmax) / 2)
        nets = [net for net in spans if len(spans[net]) > 1 or net in ports]
        wanted = {net: sorted(spans[net])[len(spans[net]) // 2] for net in nets}
        top = self.y + 0.5
        place, last = {}, -1.0
        if order is None:
            for net in sorted(nets, key=wanted.get):
                place[net] = last = max(wanted[net], last + 0.8)
        else:
            for net in sorted(nets, key=lambda net: (order.index(net) if net in order else len(order), net)):
                place[net] = last = max(start, last + 0.8)
        for net, x in place.items():
            ys = [track[1] for track in self.tracks if track[0] == net]
            high = top if net in ports else max(ys)
            d.box("met3", x - 0.2, min(ys) - 0.2, x + 0.2, high + 0.2)
            for track in self.tracks:
                if track[0] == net:
                    track[2], track[3] = min(track[2], x - 0.2), max(track[3], x + 0.2)
                    via2(d, x, track[1])
            if net in (ports if pins is None else pins):
                d.box("met3_pin", x - 0.2, high - 0.2, x + 0.2, high + 0.2)
                d.label("met3_label", x, high, net)
        for net, y, xmin, xmax in self.tracks:
            d.box("met2", xmin, y - 0.15, xmax, y + 0.15)
        self.trunk_x = place
        return max([self.right] + list(place.values())) + 1.0, top + 0.2


def group_width(w, l, fingers):
    sd = max(0.29, 0.55 - l)
    return fingers * (l + sd) + sd


# POLY RESISTOR
# res_high_po of width 0.35 um laid along x, a 0.19 x 2.0 um contact slot in each head.

HEAD = 2.16


def resistor(d, x0, y0, length, nets, width=0.35):
    body = (x0 + HEAD, x0 + HEAD + length)
    d.box("poly", x0, y0, x0 + 2 * HEAD + length, y0 + width)
    d.box("polyres", body[0], y0, body[1], y0 + width)
    d.box("npc", x0 - 0.095, y0 - 0.095, x0 + 2 * HEAD + length + 0.095, y0 + width + 0.095)
    stubs = []
    middle = y0 + width / 2
    for start, net in ((x0, nets[0]), (x0 + HEAD + length, nets[1])):
        d.box("licon", start + 0.08, middle - 0.095, start + 2.08, middle + 0.095)
        d.box("li", start, middle - 0.175, start + HEAD, middle + 0.175)
        x = start + HEAD / 2
        mcon(d, x, middle)
        stubs.append((x, middle - 0.145, net, "down"))
    return stubs, 2 * HEAD + length, y0 + width


# GROUPS

def stack(drain, gate, source, fingers, w, l):
    """Fingers of one device on one diffusion, sources outside."""
    return (w, l, [source if column % 2 == 0 else drain for column in range(fingers + 1)], [gate] * fingers)


def shared(source, units, w, l):
    """Two fingers a unit around its own drain, sources shared: units is a list of (drain, gate)."""
    columns, gates = [source], []
    for drain, gate in units:
        columns += [drain, source]
        gates += [gate, gate]
    return (w, l, columns, gates)


def dummy(w, l, body):
    return (w, l, [body, body], [body])
