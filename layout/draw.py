import math
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "circuits"))
import generate  # noqa: E402

OUT = ROOT / "build" / "gds"

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

FINGER_PITCH = round(generate.UNIT_L + 0.38, 3)  # nmos PCell gate pitch with a contact row between gates
STRIP_OFFSET = 0.15  # centre of the first source/drain strip
TRACK = 0.24
PAD = 0.29
GRID = 0.005


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (round(value / GRID) * GRID for value in (x1, y1, x2, y2))
        self.top.shapes(self.layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))

    def place(self, device, x, y, **params):
        # klayout -zz exits 0 on SystemExit, so failures raise RuntimeError.
        key = (device, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(device, "SG13_dev", params)
            if self.variants[key] is None:
                raise RuntimeError(f"the PCell {device} of SG13_dev is missing: is KLAYOUT_PATH the kit's?")
        self.top.insert(pya.DCellInstArray(self.variants[key].cell_index(), pya.DTrans(pya.DVector(x, y))))
        return self.variants[key].dbbox()

    def via1(self, x, y):
        self.centred(VIA1, x, y, 0.19, 0.19)
        self.centred(METAL1, x, y, PAD, PAD)
        self.centred(METAL2, x, y, PAD, PAD)

    def via2(self, x, y):
        self.centred(VIA2, x, y, 0.19, 0.19)
        self.centred(METAL2, x, y, PAD, PAD)
        self.centred(METAL3, x, y, PAD, PAD)

    def hline(self, layer, x1, x2, y, width=TRACK):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width=TRACK):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def ptap(self, x1, y1, x2, y2):
        """A substrate tie with Metal1 over the whole of its active, as the PCell's own stops short of the ends."""
        self.place("ptap1", x1, y1, w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u")
        self.box(METAL1, x1, y1, x2, y2)

    def ntap(self, x1, y1, x2, y2):
        self.place("ntap1", x1, y1, w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u")

    def write(self):
        OUT.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(OUT / f"{self.name}.gds"))


# PAIR ARRAY
# Each unit is one nmos PCell with a finger per stack level. Its source/drain strips carry no
# contact to each other, so the fingers form the series stack, and strip k is level k of the stack.
def pair_array():
    # The 7 by 7 array holds exactly M1, 24 M2 units and a ring of 24 dummies.
    if (generate.M2_UNITS, generate.DUMMY_UNITS) != (24, 24):
        raise RuntimeError("pair_array is drawn for 24 M2 units and 24 dummies; generate.py has other counts")
    drawing = Drawing("pair_array")
    levels = generate.LEVELS
    height = generate.UNIT_W
    width = levels * FINGER_PITCH + 0.30
    column_pitch = width + 0.8
    side = 7
    bar = height + 0.30, height + 0.60  # gate poly bar

    # level tracks
    # Levels that do not fit across the unit at the least track pitch take tracks in a channel below
    # it, reached by Metal1 stubs from their strips, and the tap row moves down below the channel.
    least_pitch = math.ceil((TRACK + 0.21 + (PAD - TRACK) / 2) * 100) / 100
    track_pitch = max((height - 0.7) / (levels - 1), least_pitch)
    tracks = [round(height - 0.35 - (levels - 1 - level) * track_pitch, 2) for level in range(levels)]
    tap_high = min(-0.50, math.floor((tracks[0] - PAD / 2 - 0.30) * 100) / 100)
    tap_low = tap_high - 0.60
    row_pitch = height + 1.70 - tap_high

    def strip(level):
        return STRIP_OFFSET + level * FINGER_PITCH

    def kind(row, column):
        if row in (0, side - 1) or column in (0, side - 1):
            return "dummy"
        return "m1" if (row, column) == (side // 2, side // 2) else "m2"

    unit = dict(w=f"{levels * generate.UNIT_W:g}u", l=f"{generate.UNIT_L:g}u", ng=str(levels))
    right = side * column_pitch - 0.8

    for row in range(side):
        y = row * row_pitch
        for column in range(side):
            x = column * column_pitch
            role = kind(row, column)
            drawing.place("nmos", x, y, **unit)

            # gate bar
            for finger in range(levels):
                gate = x + 0.34 + finger * FINGER_PITCH
                drawing.box(GATPOLY, gate, y + height, gate + generate.UNIT_L, y + bar[0])
                drawing.centred(CONT, gate + generate.UNIT_L / 2, y + sum(bar) / 2, 0.16, 0.16)
            drawing.box(GATPOLY, x + 0.28, y + bar[0], x + 0.58 + (levels - 1) * FINGER_PITCH, y + bar[1])
            far = strip(levels) + 0.08 if role == "dummy" else strip(levels) - 0.15
            drawing.box(METAL1, x + strip(0) - 0.08, y + bar[0] + 0.02, x + far, y + bar[1] - 0.02)

            # drain to gate, source to the tap row
            drawing.box(METAL1, x + strip(0) - 0.08, y + height, x + strip(0) + 0.08, y + bar[0] + 0.1)
            down = range(levels + 1) if role == "dummy" else [levels]
            for level in down:
                drawing.box(METAL1, x + strip(level) - 0.08, y + tap_high, x + strip(level) + 0.08, y)
            if role == "dummy":
                drawing.box(METAL1, x + strip(levels) - 0.08, y + height, x + strip(levels) + 0.08, y + bar[0] + 0.1)

            # levels of M2 onto the row's tracks
            if role == "m2":
                for level in range(levels):
                    drawing.via1(x + strip(level), y + tracks[level])
                    if tracks[level] < 0.35:
                        drawing.box(METAL1, x + strip(level) - 0.08, y + tracks[level], x + strip(level) + 0.08, y + 0.35)

        # tap row under every row of units
        drawing.ptap(-1.0, y + tap_low, right + 1.0, y + tap_high)
    top_tap = side * row_pitch
    drawing.ptap(-1.0, top_tap + tap_low, right + 1.0, top_tap + tap_high)

    # side straps join the tap rows
    for x1, x2 in ((-1.0, -0.4), (right + 0.4, right + 1.0)):
        drawing.box(METAL1, x1, tap_low, x2, top_tap + tap_high)
    drawing.label(METAL1, "vss", -0.7, row_pitch / 2)

    # level tracks of the five inner rows, joined by Metal3 over the right dummy column
    spine_x = [(side - 1) * column_pitch + strip(level) + 0.28 for level in range(levels)]
    for row in range(1, side - 1):
        y = row * row_pitch
        for level, offset in enumerate(tracks):
            drawing.hline(METAL2, column_pitch - 0.1, spine_x[-1] + PAD, y + offset)
            drawing.via2(spine_x[level], y + offset)
    for level, x in enumerate(spine_x):
        end = top_tap if level == 0 else (side - 2) * row_pitch + tracks[level] + PAD / 2
        drawing.vline(METAL3, x, row_pitch + tracks[level] - PAD / 2, end)
    drawing.label(METAL3, "x", spine_x[0], top_tap - 0.2)

    # M1's drain and gate out to the top edge
    centre = side // 2
    ax = centre * column_pitch + strip(0) + 0.3
    ay = centre * row_pitch + sum(bar) / 2
    drawing.centred(METAL1, ax, ay, 0.6, PAD)
    drawing.via1(ax, ay)
    drawing.via2(ax, ay)
    drawing.centred(METAL2, ax, ay, 0.6, PAD)
    drawing.vline(METAL3, ax, ay - PAD / 2, top_tap)
    drawing.label(METAL3, "a", ax, top_tap - 0.2)
    drawing.write()


# RESISTOR STRING
def interleave(counts):
    """Spreads each resistor's segments evenly over the row, so each centroid sits near the middle."""
    total = sum(counts.values())
    slots = sorted((((index + 0.5) * total / count, name, index) for name, count in counts.items() for index in range(count)))
    return [name for _, name, _ in slots]


def left_edge(spans):
    """Packs horizontal spans onto the fewest tracks."""
    tracks, ends = {}, []
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        for number, end in enumerate(ends):
            if end < low:
                break
        else:
            number = len(ends)
            ends.append(None)
        ends[number] = high
        tracks[net] = number
    return tracks, len(ends)


def res_string():
    drawing = Drawing("res_string")
    length = float(generate.SEGMENT.split("l=")[1].split("u")[0])
    width = float(generate.SEGMENT.split("w=")[1].split("u")[0])
    chains = {"R1": ("b", "x", generate.R1_SEGMENTS), "R2": ("z", "d", generate.R2_SEGMENTS),
              "RA": ("z", "vref", generate.RA_SEGMENTS), "RB": ("vref", "vss", generate.RB_SEGMENTS)}
    order = interleave({name: count for name, (_, _, count) in chains.items()})
    outer = generate.DUMMY_SEGMENTS // 2
    order = ["dummy"] * outer + order + ["dummy"] * (generate.DUMMY_SEGMENTS - outer)
    pitch = width + 0.9
    top_pin = length + 0.28
    bottom_pin = -0.28

    # nets at the segment ends
    pins = {}
    start_side = {"R1": "bottom", "R2": "bottom", "RA": "bottom"}
    for name, (start, end, count) in chains.items():
        positions = [slot for slot, each in enumerate(order) if each == name]
        side = start_side.get(name) or pins_side(pins, start)
        pins.setdefault(start, []).append((positions[0], side))
        for index in range(count - 1):
            side = "top" if side == "bottom" else "bottom"
            net = f"{name.lower()}_{index + 1}"
            pins.setdefault(net, []).extend([(positions[index], side), (positions[index + 1], side)])
        side = "top" if side == "bottom" else "bottom"
        pins.setdefault(end, []).append((positions[-1], side))
    for slot, each in enumerate(order):
        if each == "dummy":
            pins.setdefault("vss", []).extend([(slot, "top"), (slot, "bottom")])

    right = len(order) * pitch
    joined = [net for net, places in pins.items() if net != "vss" and len({side for _, side in places}) == 2]
    spans = {"top": {}, "bottom": {}}
    for net, places in pins.items():
        if net == "vss":
            continue
        for side in ("top", "bottom"):
            here = [slot * pitch + width / 2 for slot, each in places if each == side]
            if here:
                spans[side][net] = (min(here), right + 1.0 if net in joined else max(here + [min(here) + 0.35]))
    track_pitch = 0.56
    reach = {}
    for side, sign, base in (("top", 1, top_pin + 0.6), ("bottom", -1, bottom_pin - 0.6)):
        tracks, count = left_edge(spans[side])
        for net, number in tracks.items():
            y = base + sign * number * track_pitch
            low, high = spans[side][net]
            drawing.hline(METAL2, low - PAD / 2, high + PAD / 2, y)
            reach[net, side] = y
        reach["tap", side] = base + sign * (count * track_pitch + 0.4)

    # segments
    for slot, each in enumerate(order):
        drawing.place("rhigh", slot * pitch, 0, w=f"{width:g}u", l=f"{length:g}u", b="0")

    # stubs from the segment ends
    for net, places in pins.items():
        for slot, side in places:
            x = slot * pitch + width / 2
            pin_y = top_pin if side == "top" else bottom_pin
            end = reach["tap", side] if net == "vss" else reach[net, side]
            sign = 1 if side == "top" else -1
            drawing.box(METAL1, x - 0.15, pin_y, x + 0.15, end + sign * (0.3 if net == "vss" else PAD / 2))
            if net != "vss":
                drawing.via1(x, end)

    # nets on both sides meet at the right edge
    for number, net in enumerate(joined):
        x = right + 1.0 + number * track_pitch
        drawing.via2(x, reach[net, "top"])
        drawing.via2(x, reach[net, "bottom"])
        drawing.vline(METAL3, x, reach[net, "bottom"] - PAD / 2, reach[net, "top"] + PAD / 2)
        for side in ("top", "bottom"):
            drawing.hline(METAL2, right, x + PAD / 2, reach[net, side])

    # tap ring
    edge = right + 1.0 + len(joined) * track_pitch + 0.6
    low, high = reach["tap", "bottom"], reach["tap", "top"]
    drawing.ptap(-1.6, low - 0.6, edge + 0.6, low)
    drawing.ptap(-1.6, high, edge + 0.6, high + 0.6)
    for x1, x2 in ((-1.6, -1.0), (edge, edge + 0.6)):
        drawing.box(METAL1, x1, low - 0.6, x2, high + 0.6)
    drawing.label(METAL1, "vss", -1.3, length / 2)

    for net in ("b", "x", "z", "d", "vref"):
        side = next(side for side in ("bottom", "top") if (net, side) in reach)
        low, _ = spans[side][net]
        drawing.label(METAL2, net, low, reach[net, side])
    drawing.write()


def pins_side(pins, net):
    """The side of the segment end where a net already has a pin."""
    return next(side for _, side in pins[net])


# INPUT PAIR
def input_pair():
    drawing = Drawing("input_pair")
    finger_w, finger_l = 9.2, 2.3
    rows = ["ABBAAB", "BAABBA"]
    active_w = finger_l + 0.68
    pitch = active_w + 1.0
    columns = len(rows[0])
    gate_ext = 0.62  # poly beyond the active for the gate contacts
    channel = 2.0
    row_y = [2.3, 2.3 + finger_w + 2 * gate_ext + channel]
    source_x, drain_x = 0.15, active_w - 0.15
    net = {"A": ("inp", "dp"), "B": ("inn", "dn")}
    sd_tracks = {"dp": 0.8, "cs": finger_w / 2, "dn": finger_w - 0.8}
    gate_y = {"inp": row_y[0] + finger_w + gate_ext + 0.55, "inn": row_y[0] + finger_w + gate_ext + 1.35}
    right = columns * pitch - 1.0
    spine = {"dp": right + 0.8, "dn": right + 1.6}
    strap = (-1.6, -1.0), (right + 2.4, right + 3.0)

    for row, pattern in enumerate(rows):
        y = row_y[row]
        for column, side in enumerate(pattern):
            x = column * pitch
            gate, drain = net[side]
            drawing.place("pmos", x, y, w=f"{finger_w:g}u", l=f"{finger_l:g}u", ng="1")

            # gate contact row towards the channel
            inner = y + finger_w if row == 0 else y
            sign = 1 if row == 0 else -1
            drawing.box(GATPOLY, x + 0.34, inner, x + 0.34 + finger_l, inner + sign * gate_ext)
            contact_y = inner + sign * (gate_ext - 0.15)
            contacts = int((finger_l - 0.8) / 0.52) + 1
            first = x + 0.34 + (finger_l - (contacts - 1) * 0.52) / 2
            for index in range(contacts):
                drawing.centred(CONT, first + index * 0.52, contact_y, 0.16, 0.16)
            drawing.box(METAL1, x + 0.6, contact_y - 0.13, x + finger_l + 0.08, contact_y + 0.13)
            stub_x = x + (1.2 if row == 0 else finger_l - 0.5)
            drawing.box(METAL1, stub_x - 0.15, contact_y, stub_x + 0.15, gate_y[gate] - sign * 0.0)
            drawing.via1(stub_x, gate_y[gate])

            drawing.via1(x + source_x, y + sd_tracks["cs"])
            drawing.via1(x + drain_x, y + sd_tracks[drain])

        for name, offset in sd_tracks.items():
            end = strap[1][1] - 0.3 if name == "cs" else spine[name] + PAD / 2
            start = strap[0][0] + 0.3 if name == "cs" else -0.3
            drawing.hline(METAL2, start, end, y + offset)
            if name == "cs":
                drawing.via1(strap[0][0] + 0.3, y + offset)
                drawing.via1(strap[1][1] - 0.3, y + offset)
            else:
                drawing.via2(spine[name], y + offset)

    for name, y in gate_y.items():
        drawing.hline(METAL2, -0.3, right + 0.3, y)
        drawing.label(METAL2, name, -0.2, y)
    for name, x in spine.items():
        drawing.vline(METAL3, x, row_y[0] + sd_tracks[name] - PAD / 2, row_y[1] + sd_tracks[name] + PAD / 2)
        drawing.label(METAL3, name, x, row_y[1] + sd_tracks[name])

    # well ties on cs
    top = row_y[1] + finger_w + 1.2
    drawing.ntap(strap[0][0], 0, strap[1][1], 1.0)
    drawing.ntap(strap[0][0], top, strap[1][1], top + 1.0)
    for x1, x2 in strap:
        drawing.box(METAL1, x1, 0.1, x2, top + 0.9)
    drawing.box(NWELL, strap[0][0] - 0.24, -0.24, strap[1][1] + 0.24, top + 1.24)
    drawing.label(METAL1, "cs", strap[0][0] + 0.3, top / 2)
    drawing.write()


pair_array()
res_string()
input_pair()
