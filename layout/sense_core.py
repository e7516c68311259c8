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
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}
LABEL = {3: (30, 25), 4: (50, 25)}

PITCH = 0.52        # rail and spine pitch, via pads 0.29 apart by 0.23
PAD = 0.145         # half a via landing
GAP = 0.5           # between devices in a row
FINGER_PITCH = 0.62 # trim fingers stacked in a column
COLUMN_GAP = 0.3    # between trim columns
GATE_Y = -0.40      # gate contact centre, below the active
TRACK0 = 0.40       # first rail beyond the devices
ROW_SPACE = 0.6     # between the outer rails of neighbouring rows
SPACED = 2          # track step of the matched rails

# matched pairs from the outside in, each net on the side of its partner's mirror image
MIRRORED = [("set", "clr"), ("INP", "INN"), ("outn", "outp"), ("dp", "dn")]
CENTRE = "tail"
# nets of the SR latch and output stage that are each other's mirror images, left one first
LOGIC_PAIRS = [("seti", "clri"), ("ns1", "nc1"), ("qb", "q"), ("nqb", "nq")]
# nets with two spines mirrored about the axis, at these columns, so that they couple alike to both sides
TWIN = {"SAE": 32}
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
                    "w": quantity(values["w"]), "l": quantity(values["l"]), "ng": int(values.get("ng", "1"))}
            else:
                current["instances"].append((words[0], nodes[:-1], nodes[-1]))
    if "sense_core" not in circuits or "sense_core_slice" not in circuits:
        fail(f"{path} lacks sense_core or sense_core_slice")
    return circuits


# draw through a placement
class Canvas:
    def __init__(self, layout, cell, dx=0.0, dy=0.0, flip=False):
        self.layout, self.cell, self.dx, self.dy, self.flip = layout, cell, dx, dy, flip

    def y(self, y):
        return self.dy - y if self.flip else self.dy + y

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


def gate_contact(canvas, x0, x1):
    """Join gate poly from x0 to x1 down to a contact below the active."""
    centre = (x0 + x1) / 2
    canvas.box(GATPOLY, min(x0, centre - 0.15), GATE_Y - 0.15, max(x1, centre + 0.15), GATE_Y + 0.15)
    canvas.box(CONT, centre - 0.08, GATE_Y - 0.08, centre + 0.08, GATE_Y + 0.08)
    canvas.box(METAL[1], centre - 0.17, GATE_Y - 0.15, centre + 0.17, GATE_Y + 0.15)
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
        """Swap the source and drain sides, so that neighbouring columns face strips of one net."""
        self.turned = turned
        source, drain, gate = self.nets
        self.terminals = [(source, self.x((self.source[0] + self.source[2]) / 2), "sd", self.top),
                          (drain, self.x((self.drain[0] + self.drain[2]) / 2), "sd", self.top),
                          (gate, self.x((self.poly[0] + self.poly[2]) / 2), "g", GATE_Y - 0.15)]

    def x(self, x):
        return 2 * self.centre - x if self.turned else x

    def sides(self):
        source, drain, _ = self.nets
        return (drain, source) if self.turned else (source, drain)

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


class TieRow:
    """A substrate tie across the slice, with its Metal1 on VSS."""

    def __init__(self, kit, x0, x1):
        self.x0, self.x1 = x0, x1
        self.cell, _ = kit.get("ptap1", w=f"{x1 - x0:g}u", l="0.3u")


# plan a slice
def finger_quadrants(net, count):
    """Quadrants (top or bottom, left or right) for each finger of a half.

    The a halves (gap, gan) take the top row and the b halves (gbp, gbn) the bottom one, so each gate
    net stays in one row beside its own switches; each half is split evenly to the left and right of
    the pair's axis, so its centroid lies on that axis, and a weight's two halves centre on the pair.
    """
    vertical = "top" if net[:3] in ("gap", "gan") else "bottom"
    if count == 1:
        left = net[:3] in ("gap", "gbn")
        return [(vertical, "left" if left else "right")]
    return [(vertical, ("left", "right")[index % 2]) for index in range(count)]


def trim_gate(net):
    return re.fullmatch(r"g[ab][pn]\d+", net) is not None


def build_slice(layout, kit, circuit, index):
    devices = circuit["devices"]
    used = set()

    def take(*names):
        for name in names:
            if name not in devices:
                fail(f"sense_core_slice has no device {name}")
            used.add(name)
        return [devices[name] for name in names]

    def mos(device):
        return Mos(kit, device["kind"], device["w"], device["l"], device["ng"], device["d"], device["g"], device["s"])

    def island(device, fingers, dummy=None):
        w = device["w"] / device["ng"] * fingers
        if dummy:
            return Mos(kit, device["kind"], w, device["l"], fingers, dummy, dummy, dummy)
        return Mos(kit, device["kind"], w, device["l"], fingers, device["d"], device["g"], device["s"])

    def matched(first, second, rows, supply, fingers=1, interdigitated=False):
        """Letters of both devices in the order A B B A (the next row B A A B), or A B A B (the next row
        B A B A) where the mirror image about the axis must take each A to a B, with a dummy at each end."""
        if first["ng"] != second["ng"] or first["ng"] % (rows * fingers):
            fail(f"{first['name']} and {second['name']} need equal finger counts divisible by {rows * fingers}")
        letters = first["ng"] // rows // fingers
        result = []
        for row in range(rows):
            if interdigitated:
                order = ["A" if (slot % 2 == 0) != (row % 2 == 1) else "B" for slot in range(2 * letters)]
            else:
                order = ["A" if (slot % 4 in (0, 3)) != (row % 2 == 1) else "B" for slot in range(2 * letters)]
            items = [island(first, 1, supply)]
            items += [island(first if letter == "A" else second, fingers) for letter in order]
            items.append(island(first, 1, supply))
            result.append(items)
        return result

    def centred(row, items, axis):
        width = sum(item.width for item in items) + GAP * (len(items) - 1)
        row.pack(items, axis - width / 2)

        # mirror the right half onto the left
        for item, x in row.items:
            if isinstance(item, Mos) and x + item.width / 2 > axis + 0.01:
                item.turn(True)

    # pick the device groups
    pair = take("XN0", "XN1")
    tail = take("XN2")[0]
    latch_n = take("XN3", "XN4")
    latch_p = take("XP0", "XP1")
    reset = take("XP4", "XP2", "XP76", "XP75", "XP74", "XP81", "XP82", "XP3", "XP5")
    output_n = take("XN5", "XN217", "XN218", "XN9", "XN10", "XN11", "XN8", "XN7", "XN220", "XN219", "XN6")
    output_p = take("XP6", "XP77", "XP78", "XP10", "XP11", "XP12", "XP9", "XP8", "XP80", "XP79", "XP7")
    trims = [d for name, d in devices.items() if d["d"] in ("dp", "dn") and d["s"] == "tail" and d["g"] not in ("INP", "INN")]
    used.update(d["name"] for d in trims)
    strip = [d for name, d in devices.items() if name not in used]

    # spread the trim columns over four quadrants
    nets = {}
    for finger in trims:
        nets.setdefault(finger["g"], []).append(finger)

    def weight_order(net):
        return (-len(nets[net]), ["gap", "gbp", "gan", "gbn"].index(net[:3]) if net[:3] in ("gap", "gbp", "gan", "gbn") else 9, net)

    quadrants = {}
    for net in sorted(nets, key=weight_order):
        places = finger_quadrants(net, len(nets[net]))
        fingers = list(nets[net])
        for place in places:
            quadrants.setdefault(place, {}).setdefault(net, []).append(fingers.pop(0))

    # order the right quadrants as the mirror images of the left ones, each dp net facing its dn net
    def mirrored(net):
        return {"gap": "gan", "gan": "gap", "gbp": "gbn", "gbn": "gbp"}[net[:3]] + net[3:]

    for (vertical, horizontal), by_net in quadrants.items():
        if horizontal == "right":
            quadrants[(vertical, horizontal)] = dict(sorted(by_net.items(), key=lambda entry: weight_order(mirrored(entry[0]))))
    columns = {place: [Column(kit, group) for group in by_net.values()] for place, by_net in quadrants.items()}
    trim_side = max(sum(c.width + COLUMN_GAP for c in columns.get((v, h), [])) for v in ("top", "bottom") for h in ("left", "right"))

    def length(items):
        return sum(item.width for item in items) + GAP * (len(items) - 1)

    def taps_between(items, every=12.0):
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

    # each gate net's switches stand in two rows beside the trim row of its fingers, the P input's
    # halves left of the axis and the N input's mirrored to the right, so that a gate net reaches its
    # fingers within one row and the two inputs' rails do not run side by side
    def gate_net(device):
        return next((net for net in (device["d"], device["s"]) if trim_gate(net)), None)

    switches = [d for d in strip if gate_net(d)]
    select = [d for d in strip if not gate_net(d)]
    weights = sorted({int(gate_net(d)[3:]) for d in switches})

    def switch_items(vertical, kind):
        left_prefix, right_prefix = ("gap", "gan") if vertical == "top" else ("gbp", "gbn")

        def group(net):
            found = [d for d in switches if gate_net(d) == net and d["kind"] == kind]
            # the pass device beside the pull-down, pass device outermost
            return sorted(found, key=lambda d: (d["s"] == "VSS" or d["d"] == "VSS", d["name"]))

        left = [mos(d) for weight in weights for d in group(f"{left_prefix}{weight}")]
        right = [mos(d) for weight in reversed(weights) for d in reversed(group(f"{right_prefix}{weight}"))]
        if kind == "n":
            return left + right
        # PMOS: a tap at each end and one on the axis, so the row stays its own mirror image
        return [Tap(kit, "VDD")] + left + [Tap(kit, "VDD")] * (length(left) > 6.0) + right + [Tap(kit, "VDD")]

    switch_rows = {(vertical, kind): switch_items(vertical, kind) for vertical in ("top", "bottom") for kind in ("n", "p")}
    # the latch pairs interdigitated, so that the mirror image of each outn finger is an outp finger
    latch_items = matched(latch_n[0], latch_n[1], 1, "VSS", interdigitated=True)[0]
    latch_p_items = [Tap(kit, "VDD")] + matched(latch_p[0], latch_p[1], 1, "VDD", interdigitated=True)[0] + [Tap(kit, "VDD")]
    reset_items = [Tap(kit, "VDD")] + [mos(d) for d in reset] + [Tap(kit, "VDD")]
    output_n_items = [mos(d) for d in output_n]
    output_p_items = [Tap(kit, "VDD")] + [mos(d) for d in output_p] + [Tap(kit, "VDD")]
    fixed = [latch_items, latch_p_items, reset_items, output_n_items, output_p_items]
    fixed += list(switch_rows.values())

    # set the slice width and axis
    margin = 1.2
    # four spare spine columns a side keep the columns beside SAE's twin spines clear
    width = snap(max(2 * trim_side + 0.6, max(length(items) for items in fixed)) + 2 * margin + 8 * PITCH)
    axis = snap(width / 2)

    def trim_row(vertical, flip):
        row = Row("n", flip=flip)
        x = axis - 0.3
        for column in columns.get((vertical, "left"), []):
            x -= column.width
            row.add(column, x)
            x -= COLUMN_GAP
        x = axis + 0.3
        for column in columns.get((vertical, "right"), []):
            row.add(column, x)
            x += column.width + COLUMN_GAP

        # turn the left columns so that facing strips share a net where they can, and the right ones
        # as their mirror images
        facing = None
        left = columns.get((vertical, "left"), [])
        right = columns.get((vertical, "right"), [])
        for column in reversed(left):
            column.turn(column.nets[1] == facing)
            facing = column.sides()[1]
        if len(right) != len(left):
            fail(f"the {vertical} trim row has {len(left)} columns left of the axis and {len(right)} right of it")
        for column, image in zip(right, left):
            column.turn(not image.turned)
        return row

    rows = []

    def tie():
        rows.append(TieRow(kit, margin, width - margin))

    def logic_rows(kind, devices_in_order, flip):
        """Pack devices left to right into rows of the slice's width."""
        packed, current = [], []
        for device in devices_in_order:
            trial = current + [mos(device)]
            if current and length(taps_between(trial) if kind == "p" else trial) > width - 2 * margin:
                packed.append(current)
                trial = trial[-1:]
            current = trial
        packed.append(current)
        result = []
        for items in packed:
            row = Row(kind, flip=flip)
            row.pack(taps_between(items) if kind == "p" else items, margin)
            result.append(row)
        return result

    def switch_row(vertical, kind, flip):
        row = Row(kind, flip=flip)
        centred(row, switch_rows[(vertical, kind)], axis)
        return row

    # stack the bottom switches, bottom trim block, tail, pair, top trim block and top switches
    tie()
    rows.append(switch_row("bottom", "p", False))
    rows.append(switch_row("bottom", "n", True))
    tie()
    rows.append(trim_row("bottom", False))
    tie()
    tail_row = Row("n")
    centred(tail_row, [mos(tail)], axis)
    rows.append(tail_row)
    # the pair as A B A B over B A B A: still a common centroid, and its mirror image about the axis
    # takes each INP finger to an INN finger, as it does every other matched net of the slice
    upper, lower = matched(pair[0], pair[1], 2, "VSS", 2 if pair[0]["ng"] % 4 == 0 else 1, interdigitated=True)
    for items, flip in ((lower, True), (upper, False)):
        row = Row("n", flip=flip)
        centred(row, items, axis)
        rows.append(row)
    tie()
    rows.append(trim_row("top", True))
    tie()
    rows.append(switch_row("top", "n", False))
    rows.append(switch_row("top", "p", True))
    tie()

    # stack the latch, reset, SR latch and output driver
    # The source and drain rails of the latch NMOS and of the reset row take fixed orders, each
    # drain beside a source of the other side: of the orders tried on the extracted core, these
    # brought its nominal offset at code 0 and tt from 5.4 mV to 0.3 mV (doc/failures.md).
    for kind, items, nest in (("n", latch_items, ("outp", "dn", "dp", "outn")), ("p", latch_p_items, None),
                              ("p", reset_items, ("outn", "dn", "tail", "dp", "outp"))):
        row = Row(kind, nest=nest)
        centred(row, items, axis)
        rows.append(row)
    tie()
    for kind, items in (("n", output_n_items), ("p", output_p_items)):
        row = Row(kind)
        centred(row, items, axis)
        rows.append(row)
    tie()

    # pack the select logic into a strip at the top edge, away from the inputs; its outputs are
    # static in a read
    strip_n = logic_rows("n", [d for d in select if d["kind"] == "n"], False)
    strip_p = logic_rows("p", [d for d in select if d["kind"] == "p"], True)
    for position in range(max(len(strip_n), len(strip_p))):
        if position < len(strip_n):
            rows.append(strip_n[position])
        if position < len(strip_p):
            rows.append(strip_p[position])
        tie()

    for row in rows:
        if not isinstance(row, TieRow) and (row.extent()[0] < margin - 0.01 or row.extent()[1] > width - margin + 0.01):
            fail(f"a {row.kind} row of slice {index} spans {row.extent()}, beyond the slice's {width} um")

    return wire_slice(layout, rows, width, axis, circuit, index)


# wire a slice
def wire_slice(layout, rows, width, axis, circuit, index):
    cell = layout.create_cell(f"sense_core_slice_{index}")
    ports = circuit["ports"]
    # the inputs enter from below, where the column mux stands, so that no input spine passes the
    # latch, output or select rows; the trim bits enter from above
    bottom_ports = {p for p in ports if re.fullmatch(r"INP|INN", p)}

    # list the bands from the bottom
    bands, where = [], {}
    for number, row in enumerate(rows):
        if isinstance(row, TieRow):
            where[number] = {"tie": len(bands)}
            bands.append({"row": number, "side": "tie", "terminals": []})
            continue
        sides = ("sd", "g") if row.flip else ("g", "sd")
        where[number] = {}
        for side in sides:
            where[number][side] = len(bands)
            bands.append({"row": number, "side": side, "terminals": []})
        for net, x, side, y in row.terminals():
            bands[where[number][side]]["terminals"].append((net, x, y))

    # give each net a spine over the bands it reaches
    reach = {}
    for number, band in enumerate(bands):
        for net, x, y in band["terminals"]:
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
        if high > low:
            spans[net] = (low, high)

    columns = {}
    first, last = math.ceil((0.6 - axis) / PITCH), math.floor((width - 0.6 - axis) / PITCH)

    # reserve mirrored spines for the matched nets, every other column, and keep all others two columns clear
    reserved = {CENTRE: 0}
    for depth, (left, right) in enumerate(reversed(MIRRORED)):
        reserved[left], reserved[right] = -2 * (depth + 1), 2 * (depth + 1)
    for column in range(-2 * len(MIRRORED) - 3, 2 * len(MIRRORED) + 4):
        columns[column] = [(-2, len(bands) + 1)]

    # the output leaves on the axis above the tail's spine, clear of the select rows' spines
    if "SO" in spans and CENTRE in spans:
        if spans["SO"][0] <= spans[CENTRE][1]:
            fail("the output's spine would overlap the tail's on the axis")
        reserved["SO"] = 0

    def free(column, span):
        return all(span[1] < other[0] or span[0] > other[1] for other in columns.get(column, []))

    # the trim gate nets pair up as mirror images too: gap with gan and gbp with gbn, weight by weight
    nets = {net for band in bands for net, _, _ in band["terminals"]}
    gate_pairs = sorted(((net, net[:2] + "n" + net[3:]) for net in nets
                         if trim_gate(net) and net[2] == "p" and net[:2] + "n" + net[3:] in nets),
                        key=lambda pair: (-int(pair[0][3:]), pair[0]))
    gate_pairs += [pair for pair in LOGIC_PAIRS if set(pair) <= nets]
    pairs = MIRRORED + gate_pairs
    nested = [pair[0] for pair in gate_pairs] + NESTED + [pair[1] for pair in reversed(gate_pairs)]

    spine = {}
    twins = [n for n in TWIN if n in spans]
    paired = {net for pair in gate_pairs for net in pair}
    others = sorted((n for n in spans if n not in reserved and n not in TWIN and n not in paired), key=lambda n: spans[n][0] - spans[n][1])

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

    for net in [n for n in reserved if n in spans] + twins + others:
        span = spans[net]
        if net in TWIN:
            for column in (-TWIN[net], TWIN[net]):
                if not first <= column <= last or (abs(column) > 2 * len(MIRRORED) + 3 and not free(column, span)):
                    fail(f"no room for the twin spines of {net} at columns {TWIN[net]} either side")
                columns.setdefault(column, []).append(span)
                # and two columns either side stay clear along its run: select spines beside it coupled
                # 31 fF each to SAE in every slice, and one column away still 8 fF
                for beside in (column - 2, column - 1, column + 1, column + 2):
                    columns.setdefault(beside, []).append(span)
            spine[net] = [snap(axis + side * TWIN[net] * PITCH) for side in (-1, 1)]
            continue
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
        for net, x, y in band["terminals"]:
            xs.setdefault(net, []).append(x)
        intervals = {}
        for net, points in xs.items():
            if net in spine:
                points = points + spine[net]
            x0, x1 = min(points) - PAD, max(points) + PAD
            if x1 - x0 < 0.8:
                x0, x1 = (x0 + x1) / 2 - 0.4, (x0 + x1) / 2 + 0.4
            intervals[net] = (x0, x1)

        # give both nets of a matched pair one span, mirrored about the axis
        for left, right in pairs + [(CENTRE, CENTRE)]:
            spans_here = [intervals[n] if n == left else (2 * axis - intervals[n][1], 2 * axis - intervals[n][0])
                          for n in (left, right) if n in intervals]
            if spans_here:
                x0, x1 = min(a for a, _ in spans_here), max(b for _, b in spans_here)
                for net in {left, right} & set(intervals):
                    intervals[net] = (x0, x1) if net == left else (2 * axis - x1, 2 * axis - x0)

        # nest the matched rails innermost, every other track; each pair takes its two places in the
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
        sd_height = row.top + (TRACK0 + (sd["count"] - 1) * PITCH + PAD if sd["count"] else 0.4)
        below, above = (sd_height, gate_depth) if row.flip else (gate_depth, sd_height)
        base = y + below
        placed.append(base)
        y = base + above + ROW_SPACE
        canvas = Canvas(layout, cell, 0, base, row.flip)
        for band, start, step in ((gate, GATE_Y - 0.15 - TRACK0, -PITCH), (sd, row.top + TRACK0, PITCH)):
            band["canvas"] = canvas
            band["rail_y"] = {net: start + step * t for net, (t, _, _) in band["tracks"].items()}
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
        for side in ("g", "sd"):
            band = bands[where[number][side]]
            for net, x, y_attach in band["terminals"]:
                rail = band["rail_y"][net]
                half = 0.1 if side == "g" else 0.08
                canvas.box(METAL[1], x - half, min(y_attach, rail), x + half, max(y_attach, rail))
                canvas.via(1, x, rail)
            for net, (t, x0, x1) in band["tracks"].items():
                rail = band["rail_y"][net]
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
                rail = band["canvas"].y(band["rail_y"][net])
                flat.via(2, x, rail)
                ys.append(rail)
        low, high = min(ys), max(ys)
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
    core, slice_circuit = circuits["sense_core"], circuits["sense_core_slice"]
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    kit = Kit(layout)
    top = layout.create_cell("sense_core")
    shared = {"SAE", "VDD", "VSS"}

    # place the slices side by side
    x, ports, buses = 0.0, [], {}
    instances = [entry for entry in core["instances"] if entry[2] == "sense_core_slice"]
    for index, (name, nodes, _) in enumerate(instances):
        cell, width, height, ends = build_slice(layout, kit, slice_circuit, index)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(snap(x)), 0)))
        for local, outer in zip(slice_circuit["ports"], nodes):
            if local in shared:
                buses.setdefault(outer, []).extend(x + spine_x for spine_x, _ in ends[local])
            else:
                if len(ends[local]) > 1:
                    fail(f"the port {local} has more than one spine but is not joined above the slices")
                spine_x, spine_y = ends[local][0]
                ports.append((outer, x + spine_x, spine_y))
        x += width
    core_width = x

    # join shared ports on Metal4 above the slices
    canvas = Canvas(layout, top)
    for order, net in enumerate(sorted(buses)):
        y = height + 0.6 + order * 1.0
        xs = buses[net]
        canvas.box(METAL[4], min(xs) - 0.3, y - 0.3, max(xs) + 0.3, y + 0.3)
        for spine_x in xs:
            canvas.box(METAL[3], spine_x - PAD, height - 0.5, spine_x + PAD, y + 0.3)
            canvas.via(3, spine_x, y)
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
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 1200, 800)
    print(f"sense_core.py: wrote {PNG}")


main()
