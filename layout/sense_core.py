# Arksense sense core layout

import math
import os
import re
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "spice", "sense_core.spice")
GDS = os.path.join(ROOT, "build", "gds", "sense_core.gds")
PNG = os.path.join(ROOT, "doc", "sense_core_layout.png")
TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
SALBLOCK, EXTBLOCK = (28, 0), (111, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}
LABEL = {3: (30, 25), 4: (50, 25)}

PITCH = 0.50        # rail and spine pitch, via pads 0.29 apart by 0.21
PAD = 0.145         # half a via landing
GAP = 0.5           # between devices in a row
FINGER_PITCH = 0.62 # trim fingers stacked in a column
COLUMN_GAP = 0.3    # between trim columns
GATE_Y = -0.40      # gate contact centre, below the active
TRACK0 = 0.34       # first rail beyond the devices
ROW_SPACE = 0.3     # between the outer rails of neighbouring rows
SPACED = 1          # track step of the matched rails
SEGMENT_PITCH = 0.9 # between the upright segments of a poly resistor, whose salicide blocks merge
SEGMENTS = 80       # segments of the bias resistor, an even count so both ends are at the top
SOURCE_ROWS = 4     # rows of the tail current source

# matched pairs from the outside in, each net on the side of its partner's mirror image
MIRRORED = [("set", "clr"), ("INP", "INN"), ("outn", "outp"), ("dp", "dn")]
CENTRE = "tail"
# nets of the SR latch and output stage that are each other's mirror images, left one first
LOGIC_PAIRS = [("seti", "clri"), ("setx", "clrx"), ("qb", "q"), ("nqb", "nq")]
# nets with two spines mirrored about the axis, at these columns, so that they couple alike to both sides
TWIN = {"SAE": 13}
NESTED = [pair[0] for pair in MIRRORED] + [CENTRE] + [pair[1] for pair in reversed(MIRRORED)]


def fail(message):
    print(f"sense_core.py: {message}", file=sys.stderr)
    sys.exit(1)


def snap(value):
    return round(value * 200) / 200


def um(value):
    return int(round(value * 1000))


def quantity(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([unpm]?)", text)
    if not match:
        fail(f"cannot read the size {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


# read the netlist
def read_netlist(path):
    cards, circuits, current = [], {}, None
    for line in open(path):
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            cards.append(line.strip())
    for card in cards:
        words = card.split()
        if words[0].lower() == ".subckt":
            current = circuits[words[1]] = {"ports": words[2:], "devices": {}, "instances": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Xx":
            values = dict(word.split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes[-1].startswith("sg13_lv_"):
                d, g, s, b = nodes[:4]
                current["devices"][words[0]] = {
                    "name": words[0], "d": d, "g": g, "s": s, "b": b,
                    "kind": "p" if "pmos" in nodes[4] else "n",
                    "w": quantity(values["w"]), "l": quantity(values["l"]), "ng": int(values.get("ng", "1")),
                    "m": int(values.get("m", "1"))}
            elif nodes[-1] == "rppd":
                current["devices"][words[0]] = {
                    "name": words[0], "kind": "r", "ends": nodes[:2], "b": nodes[2],
                    "w": quantity(values["w"]), "l": quantity(values["l"])}
            else:
                current["instances"].append((words[0], nodes[:-1], nodes[-1]))
    if not {"sense_core", "sense_core_slice", "sense_tail_bias"} <= set(circuits):
        fail(f"{path} lacks sense_core, sense_core_slice or sense_tail_bias")
    return circuits


# draw through a placement
class Canvas:
    def __init__(self, layout, cell, dx=0.0, dy=0.0, flip=False):
        self.layout, self.cell, self.dx, self.dy, self.flip = layout, cell, dx, dy, flip

    def y(self, y):
        return self.dy - y if self.flip else self.dy + y

    def local(self, y):
        return self.dy - y if self.flip else y - self.dy

    def box(self, layer, x0, y0, x1, y1):
        ya, yb = sorted((self.y(y0), self.y(y1)))
        shape = db.Box(um(snap(self.dx + min(x0, x1))), um(snap(ya)), um(snap(self.dx + max(x0, x1))), um(snap(yb)))
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def place(self, pcell, x, y, turned=False):
        if turned:
            mirror = db.Trans.R180 if self.flip else db.Trans.M90
        else:
            mirror = db.Trans.M0 if self.flip else db.Trans.R0
        self.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(mirror, um(snap(self.dx + x)), um(snap(self.y(y))))))

    def via(self, level, x, y, long=False):
        half = 0.25 if long else PAD
        self.box(METAL[level], x - PAD, y - half, x + PAD, y + half)
        self.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL[level + 1], x - PAD, y - half, x + PAD, y + half)


class Kit:
    """The kit's PCells, one variant for each size, with the geometry that wiring needs."""

    def __init__(self, layout):
        self.layout, self.cache = layout, {}

    def get(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                fail(f"no PCell {name} in the library SG13_dev (is KLAYOUT_PATH the kit's klayout folder?)")
            boxes = {}
            for layer in (ACTIV, GATPOLY, METAL[1]):
                region = db.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
                boxes[layer] = sorted(([p.bbox().left / 1000, p.bbox().bottom / 1000, p.bbox().right / 1000, p.bbox().top / 1000]
                                       for p in region.each()), key=lambda b: b[0])
            self.cache[key] = (cell, boxes)
        return self.cache[key]

    def mos(self, kind, w, l, ng):
        finger = w / ng
        if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
            fail(f"a {finger:.4f} um finger is under 0.3 um and no multiple of 10 nm, which the PCell draws without contacts")
        return self.get("nmos" if kind == "n" else "pmos", w=f"{w:g}u", l=f"{l:g}u", ng=ng)


# describe the row items
class Item:
    """A group of devices in a row, drawn from x = 0, with its terminals as (net, x, band, y)."""

    width, top = 0.0, 0.0

    def __init__(self):
        self.terminals = []


def gate_contact(canvas, x0, x1, narrow=False):
    """Join gate poly from x0 to x1 down to a contact below the active."""
    centre = (x0 + x1) / 2
    # Neighbouring single fingers put their contacts 0.51 um apart, too close for the wide pad.
    half = 0.13 if narrow else 0.17
    canvas.box(GATPOLY, min(x0, centre - 0.15), GATE_Y - 0.15, max(x1, centre + 0.15), GATE_Y + 0.15)
    canvas.box(CONT, centre - 0.08, GATE_Y - 0.08, centre + 0.08, GATE_Y + 0.08)
    canvas.box(METAL[1], centre - half, GATE_Y - 0.15, centre + half, GATE_Y + 0.15)
    return centre


class Mos(Item):
    """One PCell device: strips alternate between source and drain, and the gates join in one contact."""

    def __init__(self, kit, kind, w, l, ng, d, g, s):
        super().__init__()
        self.cell, boxes = kit.mos(kind, w, l, ng)
        active = boxes[ACTIV]
        self.width = max(b[2] for b in active) - min(b[0] for b in active)
        self.strips = boxes[METAL[1]]
        self.polys = boxes[GATPOLY]
        self.top = max(b[3] for b in self.strips)
        self.centre = (min(b[0] for b in active) + max(b[2] for b in active)) / 2
        self.upright = [(s if index % 2 == 0 else d, (strip[0] + strip[2]) / 2, "sd", strip[3]) for index, strip in enumerate(self.strips)]
        self.upright.append((g, (self.polys[0][0] + self.polys[-1][2]) / 2, "g", GATE_Y - 0.15))
        self.turn(False)

    def turn(self, turned):
        """Mirror the device about its own centre."""
        self.turned = turned
        self.terminals = [(net, self.x(x), band, y) for net, x, band, y in self.upright]

    def x(self, x):
        return 2 * self.centre - x if self.turned else x

    def draw(self, canvas):
        canvas.place(self.cell, 2 * self.centre if self.turned else 0, 0, self.turned)
        for poly in self.polys:
            canvas.box(GATPOLY, self.x(poly[0]), GATE_Y, self.x(poly[2]), poly[1] + 0.01)
        gate_contact(canvas, *sorted((self.x(self.polys[0][0]), self.x(self.polys[-1][2]))))


class Column(Item):
    """Trim fingers of one gate net stacked with a shared source strip, drain strip and gate poly."""

    def __init__(self, kit, fingers):
        super().__init__()
        first = fingers[0]
        if any((f["w"], f["l"], f["ng"]) != (first["w"], first["l"], 1) for f in fingers):
            fail(f"the trim fingers on {first['g']} differ in size or have more than one finger")
        self.count = len(fingers)
        self.cell, boxes = kit.mos("n", first["w"], first["l"], 1)
        active = boxes[ACTIV]
        self.width = max(b[2] for b in active) - min(b[0] for b in active)
        self.source, self.drain = boxes[METAL[1]]
        self.poly = boxes[GATPOLY][0]
        self.top = (self.count - 1) * FINGER_PITCH + self.source[3]
        self.centre = (min(b[0] for b in active) + max(b[2] for b in active)) / 2
        self.nets = first["s"], first["d"], first["g"]
        self.turn(False)

    def turn(self, turned):
        """Mirror the column about its own centre."""
        self.turned = turned
        source, drain, gate = self.nets
        self.terminals = [(source, self.x((self.source[0] + self.source[2]) / 2), "sd", self.top),
                          (drain, self.x((self.drain[0] + self.drain[2]) / 2), "sd", self.top),
                          (gate, self.x((self.poly[0] + self.poly[2]) / 2), "g", GATE_Y - 0.15)]

    def x(self, x):
        return 2 * self.centre - x if self.turned else x

    def draw(self, canvas):
        span = (self.count - 1) * FINGER_PITCH
        for index in range(self.count):
            canvas.place(self.cell, 2 * self.centre if self.turned else 0, index * FINGER_PITCH, self.turned)
        for strip in (self.source, self.drain):
            canvas.box(METAL[1], self.x(strip[0]), strip[1], self.x(strip[2]), strip[3] + span)
        canvas.box(GATPOLY, self.x(self.poly[0]), GATE_Y, self.x(self.poly[2]), self.poly[3] + span)
        gate_contact(canvas, *sorted((self.x(self.poly[0]), self.x(self.poly[2]))))


class Tap(Item):
    """An ntap1 in a PMOS row, tied to the supply."""

    def __init__(self, kit, net):
        super().__init__()
        self.cell, boxes = kit.get("ntap1", w="1u", l="1u")
        self.width = 1.0
        strip = boxes[METAL[1]][0]
        self.top = strip[3]
        self.terminals = [(net, 0.5, "sd", strip[3])]

    def draw(self, canvas):
        canvas.place(self.cell, 0, 0)


class Part:
    """One side of a logic gate: a multi-finger device, or single fingers in series or parallel that
    share their diffusion, drawn from x = 0 with its gate polys and its strips' nets."""

    def __init__(self, kit, devices):
        first = devices[0]
        if any((d["kind"], d["w"], d["l"]) != (first["kind"], first["w"], first["l"]) for d in devices):
            fail(f"the chain {[d['name'] for d in devices]} mixes device kinds or sizes")
        if len(devices) == 1:
            self.cell, boxes = kit.mos(first["kind"], first["w"], first["l"], first["ng"])
            self.places = [0.0]
            strips = boxes[METAL[1]]
            self.nets = [first["s"] if index % 2 == 0 else first["d"] for index in range(len(strips))]
            self.polys = boxes[GATPOLY]
            self.gates = [first["g"]] * len(self.polys)
        else:
            if any(d["ng"] != 1 for d in devices):
                fail(f"the chain {[d['name'] for d in devices]} holds a device of more than one finger")
            self.cell, boxes = kit.mos(first["kind"], first["w"], first["l"], 1)
            one = boxes[METAL[1]]
            pitch = snap((one[1][0] + one[1][2]) / 2 - (one[0][0] + one[0][2]) / 2)
            self.places = [index * pitch for index in range(len(devices))]
            strips = [[one[0][0] + index * pitch, one[0][1], one[0][2] + index * pitch, one[0][3]] for index in range(len(devices) + 1)]
            self.nets = self.chain(devices)
            self.polys = [[b[0] + place, b[1], b[2] + place, b[3]] for place in self.places for b in boxes[GATPOLY]]
            self.gates = [d["g"] for d in devices]
        self.strips = strips
        self.active = [min(b[0] for b in boxes[ACTIV]), max(b[2] + self.places[-1] for b in boxes[ACTIV])]
        self.top = max(b[3] for b in strips)

    @staticmethod
    def chain(devices):
        ends = [{d["d"], d["s"]} for d in devices]
        first = devices[0]
        start = (ends[0] - ends[1]).pop() if len(ends[0] - ends[1]) == 1 else first["s"]
        nets = [start, first["d"] if start == first["s"] else first["s"]]
        for device, pair in zip(devices[1:], ends[1:]):
            if nets[-1] not in pair:
                fail(f"{device['name']} does not continue the chain at {nets[-1]}")
            nets.append((pair - {nets[-1]}).pop() if len(pair) == 2 else nets[-1])
        return nets

    def gate_x(self, index):
        return (self.polys[index][0] + self.polys[index][2]) / 2

    def strip_x(self, index):
        return (self.strips[index][0] + self.strips[index][2]) / 2

    def draw(self, canvas, dx, y):
        for place in self.places:
            canvas.place(self.cell, dx + place, y)


class Cmos(Item):
    """A logic gate with its NMOS below and its PMOS above a band of rails, on shared gate polys.

    The NMOS strips reach up into the middle band, and so do the PMOS strips that carry the output;
    the other PMOS strips reach up into the band above. Gates contact below the NMOS. Aligned
    chains join finger by finger; a single-input gate joins all its fingers on bars.
    """

    def __init__(self, kit, n_devices, p_devices, local=()):
        super().__init__()
        self.n = Part(kit, n_devices) if n_devices else None
        self.p = Part(kit, p_devices) if p_devices else None
        self.p_base = 0.0
        if self.n and self.p:
            self.single = len(set(self.n.gates + self.p.gates)) == 1
            shift = self.n.gate_x(0) - self.p.gate_x(0)
            if self.single:
                # Line up the first output strips instead, so that the vias of the output meet exactly.
                output = (set(self.n.nets) & set(self.p.nets)).pop()
                shift = self.n.strip_x(self.n.nets.index(output)) - self.p.strip_x(self.p.nets.index(output))
            self.n_dx, self.p_dx = snap(max(0.0, -shift)), snap(max(0.0, shift))
            if not self.single and (self.n.gates != self.p.gates or any(
                    abs(self.n_dx + self.n.gate_x(index) - self.p_dx - self.p.gate_x(index)) > 0.005 for index in range(len(self.n.gates)))):
                fail(f"the gates of {[d['name'] for d in n_devices + p_devices]} do not pair finger by finger")
        else:
            self.n_dx = self.p_dx = 0.0
            self.single = True
        parts = [(part, dx) for part, dx in ((self.n, self.n_dx), (self.p, self.p_dx)) if part]
        self.width = max(dx + part.active[1] for part, dx in parts)
        self.n_top = self.n.top if self.n else 0.0
        self.p_height = self.p.top if self.p else 0.0
        outputs = set(self.n.nets) & set(self.p.nets) if self.n and self.p else set()
        self.local = set(local)
        terminals = []
        if self.n:
            terminals += [(net, self.n_dx + (s[0] + s[2]) / 2, "m", s[3]) for net, s in zip(self.n.nets, self.n.strips) if net not in local]
            if self.single:
                terminals.append((self.n.gates[0], self.n_dx + (self.n.polys[0][0] + self.n.polys[-1][2]) / 2, "g", GATE_Y - 0.15))
            else:
                terminals += [(gate, self.n_dx + self.n.gate_x(index), "g", GATE_Y - 0.15) for index, gate in enumerate(self.n.gates)]
        if self.p:
            for net, s in zip(self.p.nets, self.p.strips):
                if net in local:
                    continue
                if net in outputs:
                    terminals.append((net, self.p_dx + (s[0] + s[2]) / 2, "m", ("p", s[1])))
                else:
                    terminals.append((net, self.p_dx + (s[0] + s[2]) / 2, "sd", ("p", s[3])))
        self.terminals = terminals

    def draw(self, canvas):
        n, p, y = self.n, self.p, self.p_base
        if n:
            n.draw(canvas, self.n_dx, 0)
            for poly in n.polys:
                canvas.box(GATPOLY, self.n_dx + poly[0], GATE_Y, self.n_dx + poly[2], poly[1] + 0.01)
            if self.single:
                gate_contact(canvas, self.n_dx + n.polys[0][0], self.n_dx + n.polys[-1][2])
            else:
                for poly in n.polys:
                    gate_contact(canvas, self.n_dx + poly[0], self.n_dx + poly[2], narrow=True)
        if p:
            p.draw(canvas, self.p_dx, y)

        # lengthen the inner strips of a chain, which no rail reaches, to the least Metal1 area
        for part, dx, dy in ((n, self.n_dx, 0.0), (p, self.p_dx, y)):
            for net, strip in zip(part.nets if part else [], part.strips if part else []):
                if net in self.local:
                    canvas.box(METAL[1], dx + strip[0], dy + strip[1], dx + strip[2], dy + strip[3] + 0.35)
        if not (n and p):
            return

        # join the gates across the middle band
        if self.single:
            bar = y + min(poly[1] for poly in p.polys)
            poly = n.polys[0]
            canvas.box(GATPOLY, min(self.p_dx + p.polys[0][0], self.n_dx + poly[0]), bar - 0.2,
                       max(self.p_dx + p.polys[-1][2], self.n_dx + poly[2]), bar + 0.01)
            canvas.box(GATPOLY, self.n_dx + poly[0], poly[3] - 0.01, self.n_dx + poly[2], bar - 0.19)
        else:
            for lower, upper in zip(n.polys, p.polys):
                canvas.box(GATPOLY, self.n_dx + lower[0], lower[3] - 0.01, self.n_dx + lower[2], y + upper[1] + 0.01)


class CmosTap(Item):
    """An ntap in the PMOS part of a logic row."""

    def __init__(self, kit):
        super().__init__()
        self.cell, boxes = kit.get("ntap1", w="1u", l="1u")
        self.width = 1.0
        self.n_top, self.p_height, self.p_base = 0.0, 1.0, 0.0
        self.terminals = [("VDD", 0.5, "sd", ("p", boxes[METAL[1]][0][3]))]

    def draw(self, canvas):
        canvas.place(self.cell, 0, self.p_base)


class Row:
    """Devices on one baseline, with source and drain rails on one side and gate rails on the other."""

    def __init__(self, kind, flip=False, nest=None):
        self.kind, self.flip, self.items = kind, flip, []
        self.nest = nest  # a fixed order of the matched rails in the source and drain band, innermost first

    def add(self, item, x):
        self.items.append((item, x))

    def pack(self, items, start, gap=GAP):
        x = start
        for item in items:
            self.add(item, x)
            x += item.width + gap
        return x - gap

    def terminals(self):
        for item, x in self.items:
            for net, offset, band, y in item.terminals:
                yield net, snap(x + offset), band, y

    @property
    def top(self):
        return max(item.top for item, _ in self.items)

    def runs(self):
        """Spans of neighbouring transistors between taps, which share one pSD."""
        found, current = [], []
        for item, x in self.items + [(None, 0)]:
            if isinstance(item, Mos):
                current.append((item, x))
            elif current:
                found.append((current[0][1], current[-1][1] + current[-1][0].width, [i for i, _ in current]))
                current = []
        return found

    def extent(self):
        return min(x for _, x in self.items), max(x + item.width for item, x in self.items)


class Resistor(Item):
    """A poly resistor cut into upright segments in series, joined at alternate ends, both ends at the top."""

    def __init__(self, kit, device, count):
        super().__init__()
        self.length = snap(device["l"] / count)
        if count % 2 or abs(self.length * count - device["l"]) > 1e-3 * device["l"]:
            fail(f"{device['name']} needs an even count of segments that divides its length")
        self.count, self.body = count, device["w"]
        self.cell, boxes = kit.get("rppd", w=f"{device['w']:g}u", l=f"{self.length:g}u")
        bbox = self.cell.dbbox()
        self.lift, self.side = -bbox.bottom, -bbox.left
        heads = boxes[METAL[1]]
        self.low = (self.lift + min(b[1] for b in heads), self.lift + min(b[3] for b in heads))
        self.top = self.lift + max(b[3] for b in heads)
        self.high = (self.lift + max(b[1] for b in heads), self.top)
        self.width = (count - 1) * SEGMENT_PITCH + bbox.width()
        first, last = device["ends"]
        self.terminals = [(first, self.x(0), "sd", self.top), (last, self.x(count - 1), "sd", self.top)]

    def x(self, index):
        return self.side + index * SEGMENT_PITCH + self.body / 2

    def draw(self, canvas):
        for index in range(self.count):
            canvas.place(self.cell, self.side + index * SEGMENT_PITCH, self.lift)

        # fill the implant and blocks between the segments, which stand closer than their spaces
        right = self.side + (self.count - 1) * SEGMENT_PITCH + self.body
        canvas.box(PSD, self.side - 0.18, 0.0, right + 0.18, 2 * self.lift + self.length)
        canvas.box(EXTBLOCK, 0.0, 0.0, self.width, 2 * self.lift + self.length)
        canvas.box(SALBLOCK, 0.0, self.lift, self.width, self.lift + self.length)

        # join the segments at alternate ends
        for index in range(self.count - 1):
            y0, y1 = self.low if index % 2 == 0 else self.high
            canvas.box(METAL[1], self.x(index) - self.body / 2 + 0.02, y0, self.x(index + 1) + self.body / 2 - 0.02, y1)


class TieRow:
    """A substrate tie across the slice, with its Metal1 on VSS."""

    def __init__(self, kit, x0, x1):
        self.x0 = x0
        self.cell, _ = kit.get("ptap1", w=f"{x1 - x0:g}u", l="0.3u")


# plan the rows
def length(items):
    return sum(item.width for item in items) + GAP * (len(items) - 1)


def taps_between(kit, items, every=12.0):
    """An ntap at each end of a PMOS row and at least every 12 um along it."""
    result, run = [Tap(kit, "VDD")], 0.0
    left = sum(item.width + GAP for item in items)
    for item in items:
        # Taps closer than 2 um would put their nBuLay inside the 1.5 um space of NBL.b.
        if run + item.width > every and left > 3.0:
            result.append(Tap(kit, "VDD"))
            run = 0.0
        result.append(item)
        run += item.width + GAP
        left -= item.width + GAP
    return result + [Tap(kit, "VDD")] * (run >= 1.6)


def mos(kit, device):
    return Mos(kit, device["kind"], device["w"], device["l"], device["ng"], device["d"], device["g"], device["s"])


def packed_rows(kit, kind, devices, width, margin, flip):
    """Pack devices left to right into rows of the given width."""
    packed, current = [], []
    for device in devices:
        trial = current + [mos(kit, device)]
        if current and length(taps_between(kit, trial) if kind == "p" else trial) > width - 2 * margin:
            packed.append(current)
            trial = trial[-1:]
        current = trial
    packed.append(current)
    result = []
    for items in packed:
        row = Row(kind, flip=flip)
        row.pack(taps_between(kit, items) if kind == "p" else items, margin)
        result.append(row)
    return result


def centred(row, items, axis):
    row.pack(items, axis - length(items) / 2)

    # mirror the right half onto the left
    for item, x in row.items:
        if isinstance(item, Mos) and x + item.width / 2 > axis + 0.01:
            item.turn(True)


def check_rows(rows, width, margin, name):
    for row in rows:
        if not isinstance(row, TieRow) and (row.extent()[0] < margin - 0.01 or row.extent()[1] > width - margin + 0.01):
            fail(f"a {row.kind} row of {name} spans {row.extent()}, beyond its {width} um")


# plan a slice
def build_slice(layout, kit, circuit, index):
    devices = circuit["devices"]
    used = set()

    def take(*names):
        for name in names:
            if name not in devices:
                fail(f"sense_core_slice has no device {name}")
            used.add(name)
        return [devices[name] for name in names]

    def island(device, fingers, dummy=None):
        w = device["w"] / device["ng"] * fingers
        if dummy:
            return Mos(kit, device["kind"], w, device["l"], fingers, dummy, dummy, dummy)
        return Mos(kit, device["kind"], w, device["l"], fingers, device["d"], device["g"], device["s"])

    def matched(first, second, rows, supply, fingers=1):
        """Islands of both devices as A B A B (the next row B A B A), so that the mirror image about the
        axis takes each A to a B, with a dummy at each end."""
        if first["ng"] != second["ng"] or first["ng"] % (rows * fingers):
            fail(f"{first['name']} and {second['name']} need equal finger counts divisible by {rows * fingers}")
        letters = first["ng"] // rows // fingers
        result = []
        for row in range(rows):
            order = [first if (slot % 2 == 0) != (row % 2 == 1) else second for slot in range(2 * letters)]
            result.append([island(first, 1, supply)] + [island(device, fingers) for device in order] + [island(first, 1, supply)])
        return result

    # pick the device groups
    pair = take("XN0", "XN1")
    tail = take("XN2")[0]
    source = take("XN3")[0]
    latch_n = take("XN4", "XN5")
    latch_p = take("XP0", "XP1")
    reset = take("XP4", "XP2", "XP9", "XP7", "XP6", "XP8", "XP10", "XP3", "XP5")
    centre = reset[len(reset) // 2]

    # which devices touch each net, so that a chain's inner diffusion needs no rail
    touching = {}
    for name, device in devices.items():
        for net in (device["d"], device["g"], device["s"]):
            touching.setdefault(net, set()).add(name)

    def gate(n_names, p_names):
        names = set(n_names) | set(p_names)
        local = {net for net, found in touching.items() if found <= names and net not in circuit["ports"]}
        return Cmos(kit, [fingers_of(device) for device in take(*n_names)], take(*p_names), local)

    def fingers_of(device):
        """A driver's NMOS in fingers of 0.3 um where the schematic has more of 0.15 um, so that its
        strips keep the pitch of the PMOS above; LVS sees the same total width."""
        finger = device["w"] / device["ng"]
        if device["ng"] > 1 and finger < 0.3 and device["ng"] % 2 == 0 and abs(finger * 2 - 0.3) < 1e-6:
            return dict(device, ng=device["ng"] // 2)
        return device

    # the output stage and SR latch as gates, each gate's twin at its mirror position
    output_gates = [gate(["XN6"], ["XP11"]), gate(["XN8", "XN9"], ["XP13", "XP14"]), gate(["XN14", "XN15"], ["XP19", "XP20"]),
                    gate(["XN16"], ["XP21"]), gate(["XN17"], ["XP22"]),
                    gate(["XN12", "XN13"], ["XP17", "XP18"]), gate(["XN10", "XN11"], ["XP15", "XP16"]), gate(["XN7"], ["XP12"])]
    units = {name: device for name, device in devices.items() if re.fullmatch(r"XU[pn]\d+[abc]", name)}
    used.update(units)
    weights = sorted({int(re.fullmatch(r"XU[pn](\d+)[abc]", name).group(1)) for name in units})

    # split the current source into equal rows
    if source["ng"] % (2 * SOURCE_ROWS):
        fail(f"{source['name']} has {source['ng']} fingers, not an even count in each of {SOURCE_ROWS} rows")
    source_items = [island(source, source["ng"] // SOURCE_ROWS) for _ in range(SOURCE_ROWS)]

    # cut each trim weight into columns of unit devices
    def columns(side, weight, parts):
        found = []
        for letter in "abc":
            device = units.get(f"XU{side}{weight}{letter}")
            if device is None:
                fail(f"sense_core_slice lacks XU{side}{weight}{letter}")
            if device["m"] % parts:
                fail(f"{device['name']} has m={device['m']}, which does not split in {parts}")
            found.append(Column(kit, [device] * (device["m"] // parts)))
        return found

    def trim_sides(weight):
        """Columns left and right of the axis, from the axis out, each weight's units split evenly
        between both sides; a single unit goes left for dp and right for dn."""
        if units[f"XUp{weight}a"]["m"] == 1:
            return columns("p", weight, 1), columns("n", weight, 1)
        sides = []
        for _ in range(2):
            p, n = columns("p", weight, 2), columns("n", weight, 2)
            sides.append([column for both in zip(p, n) for column in both])
        return sides

    # a row for each weight, the two smallest sharing one
    trim_groups = [[weight] for weight in reversed(weights[2:])] + [list(reversed(weights[:2]))]
    trim_plans = []
    for group in trim_groups:
        left, right = [], []
        for weight in group:
            sides = trim_sides(weight)
            left += sides[0]
            right += sides[1]
        trim_plans.append((left, right))
    trim_side = max(sum(column.width + COLUMN_GAP for column in side) for plan in trim_plans for side in plan)

    # build the select gates weight by weight, a NAND of the bit and the sign and its driver
    select_gates = []
    for weight in weights:
        for side in "pn":
            prefix = f"XS{side}{weight}"
            select_gates.append(gate([prefix + "c", prefix + "d"], [prefix + "a", prefix + "b"]))
            select_gates.append(gate([prefix + "f"], [prefix + "e"]))
    stray = [name for name in devices if name not in used]
    if stray:
        fail(f"sense_core_slice has devices the layout does not place: {stray}")

    # the latch pairs interdigitated, so that the mirror image of each outn finger is an outp finger
    latch_items = matched(latch_n[0], latch_n[1], 1, "VSS")[0]
    # the latch PMOS between the reset devices, the tail's reset on the axis between its two halves
    latch_p_items = matched(latch_p[0], latch_p[1], 1, "VDD")[0]
    half = len(latch_p_items) // 2
    latch_p_items[half:half] = [mos(kit, centre)]
    outer = [mos(kit, device) for device in reset if device is not centre]
    reset_items = [Tap(kit, "VDD")] + outer[:len(outer) // 2] + latch_p_items + outer[len(outer) // 2:] + [Tap(kit, "VDD")]
    output_items = [CmosTap(kit)] + output_gates + [CmosTap(kit)]
    # the pair as A B A B over B A B A in islands of two fingers: a common centroid whose two rows
    # cross, and whose mirror image about the axis takes each INP finger to an INN finger
    upper, lower = matched(pair[0], pair[1], 2, "VSS", 2 if pair[0]["ng"] % 4 == 0 else 1)
    fixed = [latch_items, reset_items, output_items, upper, source_items[:1]]

    # set the slice width and axis
    margin = 0.9
    width = snap(max(2 * trim_side + 0.6, max(length(items) for items in fixed)) + 2 * margin + 4 * PITCH)
    axis = snap(width / 2)

    rows = []

    def tie():
        rows.append(TieRow(kit, margin, width - margin))

    def add(kind, items, flip=False, nest=None):
        row = Row(kind, flip=flip, nest=nest)
        centred(row, items, axis)
        rows.append(row)

    def trim_row(plan, flip):
        row = Row("n", flip=flip)
        left, right = plan
        x = axis - 0.3
        for column in left:
            x -= column.width
            row.add(column, x)
            x -= COLUMN_GAP
        x = axis + 0.3
        for column in right:
            column.turn(True)
            row.add(column, x)
            x += column.width + COLUMN_GAP
        rows.append(row)

    # stack the current source, tail switch and pair
    tie()
    for number, item in enumerate(source_items):
        add("n", [item], flip=number % 2 == 1)
    add("n", [mos(kit, tail)])
    add("n", lower, flip=True)
    add("n", upper)
    tie()

    # stack the trim rows beside the pair, so that dp and dn stay short
    for number, plan in enumerate(trim_plans):
        trim_row(plan, number % 2 == 0)
    tie()

    # stack the latch, reset, output stage and SR latch
    # The source and drain rails of the latch NMOS and of the reset row keep the orders that the
    # earlier drawing's offset study chose, each drain beside a source of the other side.
    add("n", latch_items, nest=("outp", "dn", "dp", "outn"))
    add("p", reset_items, nest=("outn", "dn", "tail", "dp", "outp"))
    add("c", output_items)
    tie()

    # pack the select logic into rows at the top edge, away from the inputs; its outputs are static
    # in a read
    packed, current = [], []
    for item in select_gates:
        if current and length([CmosTap(kit)] + current + [item, CmosTap(kit)]) > width - 2 * margin:
            packed.append(current)
            current = []
        current.append(item)
    packed.append(current)
    for items in packed:
        row = Row("c")
        row.pack([CmosTap(kit)] + items + [CmosTap(kit)], margin)
        rows.append(row)
    tie()

    check_rows(rows, width, margin, f"slice {index}")
    # the inputs enter from below, where the column mux stands, so that no input spine passes the
    # latch, output or select rows; the trim bits enter from above
    return wire(layout, f"sense_core_slice_{index}", rows, width, axis, circuit["ports"], {"INP", "INN"})


# plan the bias cell
def build_bias(layout, kit, circuit, width, crossing):
    """A strip as wide as the slices, whose Metal3 keeps clear of the slices' spines that cross it."""
    devices = circuit["devices"]
    resistors = [device for device in devices.values() if device["kind"] == "r"]
    if len(resistors) != 1:
        fail(f"sense_tail_bias holds {len(resistors)} resistors, where its layout draws one")
    # Split fingers wider than 2 um beside the resistor, and than 1 um in the PMOS row, so that no
    # device stands taller than its row needs; LVS sees the same total width.
    transistors = []
    for device in sorted((device for device in devices.values() if device["kind"] != "r"), key=lambda device: -device["l"] * device["w"]):
        fingers = device["ng"]
        while device["w"] / fingers > (2.0 if device["kind"] == "n" else 1.0):
            fingers *= 2
        transistors.append(dict(device, ng=fingers))
    margin = 1.2
    axis = snap(width / 2)

    # stack the resistor beside the NMOS, then the PMOS
    # The strip needs no tie row of its own: the slices' top tie row runs just below it.
    rows = []
    row = Row("n")
    row.pack([Resistor(kit, resistors[0], SEGMENTS)] + [mos(kit, device) for device in transistors if device["kind"] == "n"], margin)
    rows.append(row)
    rows += packed_rows(kit, "p", [device for device in transistors if device["kind"] == "p"], width, margin, True)

    check_rows(rows, width, margin, "the bias cell")
    # the ports run the full height, so that the buses can cross them anywhere
    return wire(layout, "sense_tail_bias", rows, width, axis, circuit["ports"], set(), matched=False, crossing=crossing,
                through=set(circuit["ports"]))


def facing(lower, upper):
    """Whether two facing rows can share a band: no two terminals of different nets that both rows
    reach stand in line, and no net meets itself off line, where their vias would overlap."""
    both = {net for net, *_ in lower} & {net for net, *_ in upper}
    for net, x, *_ in lower:
        for other, x_other, *_ in upper:
            if abs(x - x_other) < 0.5:
                if net == other and abs(x - x_other) > 0.001:
                    return False
                if net != other and net in both and other in both:
                    return False
    return True


# wire the rows
def wire(layout, name, rows, width, axis, ports, bottom_ports, matched=True, crossing=(), through=()):
    cell = layout.create_cell(name)

    # list the bands from the bottom
    bands, where = [], {}
    for number, row in enumerate(rows):
        if isinstance(row, TieRow):
            where[number] = {"tie": len(bands)}
            bands.append({"row": number, "side": "tie", "terminals": []})
            continue
        sides = ("g", "m", "sd") if row.kind == "c" else ("sd", "g") if row.flip else ("g", "sd")
        where[number] = {}
        found = {side: [] for side in sides}
        for net, x, side, y in row.terminals():
            found[side].append((net, x, y, number))
        for side in sides:
            last = bands[-1] if bands else None
            if side == sides[0] and row.kind != "c" and last and last["side"] == side and "merged" not in last \
                    and rows[last["row"]].kind != "c" and facing(last["terminals"], found[side]):
                last["merged"] = number
                where[number][side] = len(bands) - 1
            else:
                where[number][side] = len(bands)
                bands.append({"row": number, "side": side, "terminals": []})
            bands[where[number][side]]["terminals"] += found[side]

    # give each net a spine over the bands it reaches
    reach = {}
    for number, band in enumerate(bands):
        for net, x, _, _ in band["terminals"]:
            reach.setdefault(net, []).append((number, x))
    for number, band in enumerate(bands):
        if band["side"] == "tie":
            reach.setdefault("VSS", []).append((number, None))
    spans = {}
    for net, found in reach.items():
        low, high = min(n for n, _ in found), max(n for n, _ in found)
        if net in ports:
            if net in bottom_ports:
                low = -1
            else:
                high = len(bands)
        if net in through:
            low, high = -1, len(bands)
        if high > low:
            spans[net] = (low, high)

    columns = {}
    first, last = math.ceil((0.6 - axis) / PITCH), math.floor((width - 0.6 - axis) / PITCH)

    # keep clear of the Metal3 that crosses the cell
    for column in range(first, last + 1):
        if any(abs(axis + column * PITCH - x) < PITCH - 0.01 for x in crossing):
            columns[column] = [(-2, len(bands) + 1)]

    # reserve mirrored spines for the matched nets, every other column, and keep all others a column
    # clear of them along their run
    reserved = {CENTRE: 0} if matched else {}
    for depth, (left, right) in enumerate(reversed(MIRRORED) if matched else []):
        reserved[left], reserved[right] = -2 * (depth + 1), 2 * (depth + 1)
    for net, column in reserved.items():
        if net in spans:
            for beside in (column - 1, column, column + 1):
                columns.setdefault(beside, []).append((spans[net][0] - 1, spans[net][1] + 1))

    # and three columns beyond the outermost analog pair clear along the analog nets' run, so that no
    # supply or select spine couples to one side alone
    analog = [spans[net] for net in reserved if net in spans and net not in MIRRORED[0]]
    for column in range(-2 * len(MIRRORED) - 3, 2 * len(MIRRORED) + 4) if analog else []:
        columns.setdefault(column, []).append((min(low for low, _ in analog) - 1, max(high for _, high in analog) + 1))

    # the output leaves on the axis above the tail's spine, clear of the select rows' spines
    if matched and "SO" in spans and CENTRE in spans:
        if spans["SO"][0] <= spans[CENTRE][1]:
            fail("the output's spine would overlap the tail's on the axis")
        reserved["SO"] = 0

    def free(column, span):
        return all(span[1] < other[0] or span[0] > other[1] for other in columns.get(column, []))

    # the trim select and source nets pair up as mirror images too, selp with seln and srcp with srcn
    nets = {net for band in bands for net, _, _, _ in band["terminals"]}
    gate_pairs = sorted(((net, net[:3] + "n" + net[4:]) for net in nets
                         if re.fullmatch(r"(sel|src)p\d+", net) and net[:3] + "n" + net[4:] in nets),
                        key=lambda pair: (-int(pair[0][4:]), pair[0])) if matched else []
    gate_pairs += [pair for pair in LOGIC_PAIRS if set(pair) <= nets]
    pairs = MIRRORED + gate_pairs
    nested = [pair[0] for pair in gate_pairs] + NESTED + [pair[1] for pair in reversed(gate_pairs)]

    spine = {}
    twins = [n for n in TWIN if n in spans and matched]
    paired = {net for pair in gate_pairs for net in pair}
    others = sorted((n for n in spans if n not in reserved and n not in twins and n not in paired), key=lambda n: spans[n][0] - spans[n][1])

    # twin spines first, mirrored about the axis
    for net in twins:
        span = spans[net]
        for column in (-TWIN[net], TWIN[net]):
            if not first <= column <= last or (abs(column) > 2 * len(MIRRORED) + 3 and not free(column, span)):
                fail(f"no room for the twin spines of {net} at columns {TWIN[net]} either side")
            columns.setdefault(column, []).append(span)
            # and two columns either side stay clear along its run: select spines beside it coupled
            # 31 fF each to SAE in every slice, and one column away still 8 fF
            for beside in (column - 2, column - 1, column + 1, column + 2):
                columns.setdefault(beside, []).append(span)
        spine[net] = [snap(axis + side * TWIN[net] * PITCH) for side in (-1, 1)]

    # mirrored spines for each pair of trim gate nets and of latch nets, at the first free columns either side
    for left, right in gate_pairs:
        if left not in spans or right not in spans:
            continue
        span = (min(spans[left][0], spans[right][0]), max(spans[left][1], spans[right][1]))
        xs = sorted(x for _, x in reach[left] if x is not None)
        target = abs(round((sum(xs) / len(xs) - axis) / PITCH))
        for step in range(0, 2 * (last - first) + 2):
            column = max(1, target + (step + 1) // 2 * (1 if step % 2 else -1))
            if first <= -column and column <= last and free(-column, span) and free(column, span):
                break
        else:
            fail(f"no room for mirrored spines of {left} and {right}")
        side = -1 if sum(xs) / len(xs) < axis else 1
        for net, column_here in ((left, side * column), (right, -side * column)):
            columns.setdefault(column_here, []).append(span)
            spine[net] = [snap(axis + column_here * PITCH)]

    for net in [n for n in reserved if n in spans] + others:
        span = spans[net]
        if net in reserved:
            column = reserved[net]
        else:
            xs = sorted(x for _, x in reach[net] if x is not None)
            target = round((xs[len(xs) // 2] - axis) / PITCH) if xs else 0
            for step in range(0, 2 * (last - first) + 2):
                column = target + (step + 1) // 2 * (1 if step % 2 else -1)
                if first <= column <= last and free(column, span):
                    break
            else:
                fail(f"no room for a spine of {net}")
        columns.setdefault(column, []).append(span)
        spine[net] = [snap(axis + column * PITCH)]

    # pack the rails of each band left to right
    stubs, exposure = {}, {}
    for number, band in enumerate(bands):
        if band["side"] == "tie":
            continue
        xs = {}
        for net, x, _, _ in band["terminals"]:
            xs.setdefault(net, []).append(x)
        intervals = {}
        for net, points in xs.items():
            if net in spine:
                points = points + spine[net]
            x0, x1 = min(points) - PAD, max(points) + PAD
            if x1 - x0 < 0.8:
                x0, x1 = (x0 + x1) / 2 - 0.4, (x0 + x1) / 2 + 0.4
            intervals[net] = (x0, x1)

        # the middle band of a logic row, and a band that two facing rows share, stack the nets reached
        # from below only, then those reached from both sides, then those from above only, so that no
        # stub from below crosses one from above
        if band["side"] == "m" or "merged" in band:
            lower = {net for net, _, y, row in band["terminals"] if row == band["row"] and not isinstance(y, tuple)}
            upper = {net for net, _, y, row in band["terminals"] if row != band["row"] or isinstance(y, tuple)}
            lower, upper = lower - upper, upper - lower
            track, count = {}, 0
            for group in (lower, set(intervals) - lower - upper, upper):
                ends = []
                for net in sorted(group, key=lambda n: intervals[n]):
                    x0, x1 = intervals[net]
                    free_track = next((t for t, end in enumerate(ends) if x0 >= end + 0.25), None)
                    if free_track is None:
                        ends.append(x1)
                        free_track = len(ends) - 1
                    ends[free_track] = x1
                    track[net] = (count + free_track, x0, x1)
                count += len(ends)
            band["tracks"], band["count"] = track, count
            continue

        # give both nets of a matched pair one span, mirrored about the axis
        for left, right in pairs + [(CENTRE, CENTRE)]:
            spans_here = [intervals[n] if n == left else (2 * axis - intervals[n][1], 2 * axis - intervals[n][0])
                          for n in (left, right) if n in intervals]
            if spans_here:
                x0, x1 = min(a for a, _ in spans_here), max(b for _, b in spans_here)
                for net in {left, right} & set(intervals):
                    intervals[net] = (x0, x1) if net == left else (2 * axis - x1, 2 * axis - x0)

        # nest the matched rails innermost; each pair takes its two places in the
        # order that keeps its stubs, and the run of the outermost rail beside the other nets' rails,
        # summed over the bands so far, nearest equal between its two nets
        # a band that nests a matched pair on two tracks gets a ground rail beyond them, so that its
        # outermost rail faces a quiet net and no neighbour's edge such as SAE
        nest = [intervals[net] for pair in MIRRORED if pair[0] in intervals and pair[1] in intervals
                and intervals[pair[0]][1] + 0.25 > intervals[pair[1]][0] for net in pair]
        if nest and "VSS" not in intervals and "VDD" not in intervals and "VSS" in spine:
            points = [x for span in nest for x in span] + spine["VSS"]
            intervals["VSS"] = (min(points), max(points))

        # a pair whose two rails lie on either side of the axis shares one track, as a mirror image
        shared = {pair[1]: pair[0] for pair in pairs
                  if pair[0] in intervals and pair[1] in intervals and intervals[pair[0]][1] + 0.25 <= intervals[pair[1]][0]}
        order = [net for net in nested if net in intervals and net not in shared]
        counts = {net: len(points) for net, points in xs.items()}
        outermost = len(order) - 1
        fixed = rows[band["row"]].nest if band["side"] == "sd" else None
        if fixed:
            if set(fixed) != set(order):
                fail(f"the fixed rail order {fixed} does not hold the band's matched nets {order}")
            order = list(fixed)
        for pair in pairs:
            places = [order.index(net) for net in pair if net in order]
            if len(places) < 2:
                continue

            def cost(first, second):
                stub = stubs.get(pair, 0) + SPACED * (counts[pair[0]] * first - counts[pair[1]] * second)
                run = exposure.get(pair, 0.0)
                run += (intervals[pair[0]][1] - intervals[pair[0]][0]) * ((first == outermost) - (second == outermost))
                return stub, run, 0.015 * PITCH * abs(stub) + 0.04 * abs(run)

            if fixed:
                stubs[pair], exposure[pair] = cost(*places)[:2]
                continue
            inner, outer = sorted(places)
            kept, swapped = cost(inner, outer), cost(outer, inner)
            if swapped[2] < kept[2]:
                order[inner], order[outer] = order[outer], order[inner]
                kept = swapped
            stubs[pair], exposure[pair] = kept[0], kept[1]
        track = {net: (SPACED * position, *intervals[net]) for position, net in enumerate(order)}
        track.update({right: (track[left][0], *intervals[right]) for right, left in shared.items()})
        ends = [math.inf] * (SPACED * len(order))
        for net in sorted((n for n in intervals if n not in track), key=lambda n: intervals[n]):
            x0, x1 = intervals[net]
            for number_track, end in enumerate(ends):
                if x0 >= end + 0.25:
                    ends[number_track] = x1
                    track[net] = (number_track, x0, x1)
                    break
            else:
                ends.append(x1)
                track[net] = (len(ends) - 1, x0, x1)
        if order and len(ends) == SPACED * len(order):
            ends = ends[:SPACED * (len(order) - 1) + 1]
        band["tracks"], band["count"] = track, len(ends)

    # stack the rows from the bottom
    y = 1.0
    placed = []
    for number, row in enumerate(rows):
        if isinstance(row, TieRow):
            base = y + 0.3
            placed.append(base)
            bands[where[number]["tie"]]["y"] = base + 0.15
            y = base + 0.3 + 0.3 + ROW_SPACE
            continue
        gate = bands[where[number]["g"]]
        sd = bands[where[number]["sd"]]
        gate_depth = -GATE_Y + 0.15 + (TRACK0 + (gate["count"] - 1) * PITCH + PAD if gate["count"] else 0.0)
        gate_depth = max(gate_depth, 0.8)
        middle = None
        top = row.top
        if row.kind == "c":
            middle = bands[where[number]["m"]]
            n_top = max(item.n_top for item, _ in row.items)
            row.p_base = n_top + (2 * TRACK0 + (middle["count"] - 1) * PITCH if middle["count"] else 0.8)
            for item, _ in row.items:
                item.p_base = row.p_base
            top = row.p_top = row.p_base + max(item.p_height for item, _ in row.items)
        sd_height = top + (TRACK0 + (sd["count"] - 1) * PITCH + PAD if sd["count"] else 0.4)
        below, above = (sd_height, gate_depth) if row.flip else (gate_depth, sd_height)
        edges = {"g": -GATE_Y + 0.15, "sd": top}
        lower, upper = (sd, gate) if row.flip else (gate, sd)
        lower_side, upper_side = ("sd", "g") if row.flip else ("g", "sd")
        if lower.get("merged") == number:
            # a band shared with the row below: its rails are already placed
            count = lower["count"]
            base = (lower["start"] + (count - 1) * PITCH + TRACK0 if count else lower["start"] - TRACK0 + 0.8) + edges[lower_side]
        else:
            base = y + below
        placed.append(base)
        y = base + above + ROW_SPACE
        canvas = Canvas(layout, cell, 0, base, row.flip)

        # place the rails of each band, numbered from the devices out, or up through a shared band
        starts = [(lower, -1), (upper, 1)]
        if row.kind == "c":
            starts = [(gate, -1), (middle, 1), (sd, 1)]
        for band, step in starts:
            if band.get("merged") == number:
                continue
            if band is middle:
                start = base + n_top + TRACK0
            elif band is upper:
                start = base + edges[upper_side] + TRACK0
            else:
                start = base - edges[lower_side] - TRACK0
            if row.kind == "c" and band is sd:
                start = base + top + TRACK0
            band["start"] = start
            band["rail_y"] = {net: start + step * PITCH * t for net, (t, _, _) in band["tracks"].items()}
    height = y + 0.2

    # draw devices, strips and rails
    for number, row in enumerate(rows):
        base = placed[number]
        if isinstance(row, TieRow):
            Canvas(layout, cell, 0, base).place(row.cell, row.x0, 0)
            continue
        canvas = Canvas(layout, cell, 0, base, row.flip)
        for item, x in row.items:
            item.draw(Canvas(layout, cell, x, base, row.flip))
        if row.kind == "p":
            x0, x1 = row.extent()
            canvas.box(NWELL, x0 - 0.5, GATE_Y - 0.3, x1 + 0.5, row.top + 0.4)
            for run in row.runs():
                canvas.box(PSD, run[0] - 0.18, -0.3, run[1] + 0.18, max(item.top for item in run[2]) + 0.3)
        if row.kind == "c":
            parts = [(x + item.p_dx + item.p.active[0], x + item.p_dx + item.p.active[1], item.p_height)
                     for item, x in row.items if isinstance(item, Cmos) and item.p]
            taps = [x for item, x in row.items if isinstance(item, CmosTap)]
            x0, x1 = min([a for a, _, _ in parts] + taps), max([b for _, b, _ in parts] + [x + 1.0 for x in taps])
            canvas.box(NWELL, x0 - 0.5, row.p_base - 0.31, x1 + 0.5, row.p_top + 0.31)
            canvas.box(PSD, min(a for a, _, _ in parts) - 0.18, row.p_base - 0.3, max(b for _, b, _ in parts) + 0.18,
                       row.p_base + max(h for _, _, h in parts) + 0.3)
        for side in ("g", "m", "sd") if row.kind == "c" else ("g", "sd"):
            band = bands[where[number][side]]
            for net, x, y_attach, owner in band["terminals"]:
                if owner != number:
                    continue
                if isinstance(y_attach, tuple):
                    y_attach = row.p_base + y_attach[1]
                rail = canvas.local(band["rail_y"][net])
                half = 0.1 if side == "g" else 0.08
                canvas.box(METAL[1], x - half, min(y_attach, rail), x + half, max(y_attach, rail))
                canvas.via(1, x, rail)
            if band["row"] == number:
                for net, (t, x0, x1) in band["tracks"].items():
                    rail = canvas.local(band["rail_y"][net])
                    canvas.box(METAL[2], x0, rail - PAD, x1, rail + PAD)

    # draw spines on Metal3, with a via at each rail of their net
    flat = Canvas(layout, cell)
    ends = {}
    for net, x in [(net, x) for net, xs in spine.items() for x in xs]:
        ys = []
        for band in bands:
            if band["side"] == "tie":
                if net == "VSS":
                    flat.via(1, x, band["y"], long=True)
                    flat.via(2, x, band["y"], long=True)
                    ys.append(band["y"])
                continue
            if net in band["tracks"]:
                rail = band["rail_y"][net]
                flat.via(2, x, rail)
                ys.append(rail)
        low, high = min(ys), max(ys)
        if net in through:
            low = 0.0
        if net in ports:
            if net in bottom_ports:
                low = 0.0
            else:
                high = height
        flat.box(METAL[3], x - PAD, low, x + PAD, high)
        ends.setdefault(net, []).append((x, low if net in bottom_ports else high))

    unrouted = [net for net in ports if net not in ends]
    if unrouted:
        fail(f"ports with no spine: {unrouted}")
    return cell, width, height, ends


# build the top cell
def main():
    circuits = read_netlist(NETLIST)
    core, slice_circuit, bias_circuit = circuits["sense_core"], circuits["sense_core_slice"], circuits["sense_tail_bias"]
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    kit = Kit(layout)
    top = layout.create_cell("sense_core")
    shared = {"SAE", "VDD", "VSS", "VTAIL"}

    def place(cell, circuit, nodes, x, y, ends, top_y):
        for local, outer in zip(circuit["ports"], nodes):
            if local in shared:
                buses.setdefault(outer, []).extend((x + spine_x, top_y) for spine_x, _ in ends[local])
            else:
                if len(ends[local]) > 1:
                    fail(f"the port {local} has more than one spine but is not joined above the cells")
                spine_x, spine_y = ends[local][0]
                ports.append((outer, x + spine_x, y + spine_y))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(snap(x)), um(snap(y)))))

    # place the slices side by side
    x, ports, buses = 0.0, [], {}
    instances = [entry for entry in core["instances"] if entry[2] == "sense_core_slice"]
    for index, (name, nodes, _) in enumerate(instances):
        print(f"sense_core.py: drawing slice {index}")
        cell, width, height, ends = build_slice(layout, kit, slice_circuit, index)
        place(cell, slice_circuit, nodes, x, 0, ends, height)
        x += width

    # place the bias cell above the slices, clear of their spines
    biases = [entry for entry in core["instances"] if entry[2] == "sense_tail_bias"]
    if len(biases) != 1:
        fail(f"sense_core holds {len(biases)} bias cells, where its layout draws one")
    print("sense_core.py: drawing the bias cell")
    crossing = [spine_x for drops in buses.values() for spine_x, _ in drops] + [spine_x for _, spine_x, spine_y in ports if spine_y > 1]
    cell, _, bias_height, ends = build_bias(layout, kit, bias_circuit, x, crossing)
    place(cell, bias_circuit, biases[0][1], 0, height, ends, height + bias_height)

    # carry the slices' upper ports across the bias cell
    canvas = Canvas(layout, top)
    for order, (net, spine_x, spine_y) in enumerate(ports):
        if spine_y > 1:
            canvas.box(METAL[3], spine_x - PAD, spine_y - 0.5, spine_x + PAD, height + bias_height)
            ports[order] = (net, spine_x, height + bias_height)
    height += bias_height

    # join shared nets on Metal4 across the top of the bias cell
    for order, net in enumerate(sorted(buses)):
        y = height - 0.8 - order * 1.0
        drops = buses[net]
        xs = [spine_x for spine_x, _ in drops]
        canvas.box(METAL[4], min(xs) - 0.3, y - 0.3, max(xs) + 0.3, y + 0.3)
        for spine_x, spine_top in drops:
            canvas.box(METAL[3], spine_x - PAD, spine_top - 0.5, spine_x + PAD, y + 0.3)
            canvas.via(3, spine_x, y)
        if net in core["ports"]:
            top.shapes(layout.layer(*LABEL[4])).insert(db.Text(net, um(snap(xs[0])), um(snap(y))))

    # label the other ports at their spine ends
    for net, spine_x, spine_y in ports:
        inside = spine_y - 0.2 if spine_y > 1 else spine_y + 0.2
        top.shapes(layout.layer(*LABEL[3])).insert(db.Text(net, um(snap(spine_x)), um(snap(inside))))

    missing = [p for p in core["ports"] if p not in buses and p not in [n for n, _, _ in ports]]
    if missing:
        fail(f"ports left unlabelled: {missing}")

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    bbox = top.dbbox()
    print(f"sense_core.py: wrote {GDS}, {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")

    # save a picture
    # The port labels stand 0.5 um apart at the top edge, where their text would only overlap.
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 900, round(900 * bbox.height() / bbox.width()) + 40)
    print(f"sense_core.py: wrote {PNG}")


main()
