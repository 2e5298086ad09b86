# Drawing helpers shared by the block scripts: primitives, the kit's Magic device generators, device tiles,
# placement and a net-checked record of routed shapes. Nothing here routes or places a block by itself.

import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")
DEVICES = os.path.join(OUT, "devices")
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.magicrc")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# cut between a metal and the next: size, space, enclosure below, enclosure above
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "met1": ("via1", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085, 0.065),
    "met3": ("via3", 0.20, 0.20, 0.09, 0.065),
    "met4": ("via4", 0.80, 0.80, 0.19, 0.31),
}
# least pad side, from the minimum width and area of each metal
PAD = {"li": 0.17, "met1": 0.32, "met2": 0.32, "met3": 0.5, "met4": 0.5, "met5": 1.6}
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}

layout = db.Layout()
layout.dbu = 0.001


def nm(value):
    return int(round(value * 200)) * 5


def layer(name, datatype=None):
    number, default = LAYERS[name]
    return layout.layer(number, default if datatype is None else datatype)


# primitives

def rect(cell, name, x1, y1, x2, y2):
    box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    cell.shapes(layer(name)).insert(box)


def grow(box, minimum):
    x1, y1, x2, y2 = box
    dx = max(0.0, (minimum - (x2 - x1)) / 2)
    dy = max(0.0, (minimum - (y2 - y1)) / 2)
    return x1 - dx, y1 - dy, x2 + dx, y2 + dy


def cuts(cell, lower, x1, y1, x2, y2, pad=True):
    """Cut array filling the box between metal lower and the next, with both metals drawn over it."""
    name, size, space, below, above = CUTS[lower]
    margin = max(below, above)
    columns = max(1, int((x2 - x1 - 2 * margin + space) / (size + space) + 1e-6))
    rows = max(1, int((y2 - y1 - 2 * margin + space) / (size + space) + 1e-6))
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    left = nm((x1 + x2 - span_x) / 2) / 1000
    bottom = nm((y1 + y2 - span_y) / 2) / 1000
    for column in range(columns):
        for row in range(rows):
            cx = left + column * (size + space)
            cy = bottom + row * (size + space)
            rect(cell, name, cx, cy, cx + size, cy + size)
    upper = METALS[METALS.index(lower) + 1]
    drawn = {}
    for metal, enclosure in ((lower, below), (upper, above)):
        box = (left - enclosure, bottom - enclosure, left + span_x + enclosure, bottom + span_y + enclosure)
        if pad:
            box = grow(box, PAD[metal])
        box = (min(box[0], x1), min(box[1], y1), max(box[2], x2), max(box[3], y2))
        rect(cell, metal, *box)
        drawn[metal] = box
    return drawn


def via(cell, lower, upper, x1, y1, x2, y2):
    """Cut stack from metal lower to metal upper filling the box, with pads on every metal between."""
    drawn = {}
    for index in range(METALS.index(lower), METALS.index(upper)):
        for metal, box in cuts(cell, METALS[index], x1, y1, x2, y2).items():
            drawn[metal] = box if metal not in drawn else tuple(f(a, b) for f, a, b in zip((min, min, max, max), drawn[metal], box))
    return drawn


def wire(cell, name, points, width=None):
    """Manhattan wire through the points, ends extended by half the width."""
    half = (width or WIDTH[name]) / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(cell, name, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def pin(cell, name, net, x1, y1, x2, y2):
    rect(cell, name, x1, y1, x2, y2)
    number, _ = LAYERS[name]
    cell.shapes(layout.layer(number, 16)).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    text = db.Text(net, db.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2)))
    cell.shapes(layout.layer(number, 5)).insert(text)


def tie(cell, x1, y1, x2, y2, well=False):
    """Substrate tap (or nwell tap) strip under li and met1, to be wired on met1."""
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "nsdm" if well else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if well:
        rect(cell, "nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    rect(cell, "li", x1, y1, x2, y2)
    pitch = 0.34
    count_x = max(1, int((x2 - x1 - 0.24 + 0.17) / pitch))
    count_y = max(1, int((y2 - y1 - 0.24 + 0.17) / pitch))
    left = (x1 + x2 - (count_x * pitch - 0.17)) / 2
    bottom = (y1 + y2 - (count_y * pitch - 0.17)) / 2
    for i in range(count_x):
        for j in range(count_y):
            rect(cell, "licon", left + i * pitch, bottom + j * pitch, left + i * pitch + 0.17, bottom + j * pitch + 0.17)
    cuts(cell, "li", x1, y1, x2, y2)


# device cache

GENERATORS = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}


def generator(kind, params):
    if kind == "res":
        return "sky130_fd_pr__res_high_po_" + ("%.2f" % params["w"]).replace(".", "p")
    return GENERATORS[kind]


def device(kind, **params):
    """Kit device cell, generated by Magic once per distinct parameter set."""
    name = kind + "_" + "_".join("%s%s" % (key, str(value).replace(".", "p")) for key, value in sorted(params.items()))
    if layout.has_cell(name):
        return layout.cell(name)
    os.makedirs(DEVICES, exist_ok=True)
    gds = os.path.join(DEVICES, name + ".gds")
    if not os.path.exists(gds):
        script = os.path.join(DEVICES, name + ".tcl")
        gen = generator(kind, params)
        settings = "".join("dict set p %s %s\n" % (key, value) for key, value in params.items() if not (kind == "res" and key == "w"))
        with open(script, "w") as tcl:
            tcl.write("load %s_wrap\nbox 0 0 0 0\nset p [sky130::%s_defaults]\n%s" % (name, gen, settings))
            tcl.write("magic::gencell sky130::%s %s {*}$p\ngds write %s\nquit -noprompt\n" % (gen, name, gds))
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
                             cwd=DEVICES, capture_output=True, text=True)
        if not os.path.exists(gds):
            sys.exit("magic did not write %s:\n%s" % (gds, run.stdout[-2000:] + run.stderr[-2000:]))

    # The wrapper cell holds the generated cell at an offset; keep the inner one, flat, at its own origin.
    source = db.Layout()
    source.read(gds)
    wrapper = source.cell(name + "_wrap")
    inner = source.cell(next(wrapper.each_inst()).cell_index)
    inner.flatten(True)
    target = layout.create_cell(name)
    for index in source.layer_indexes():
        info = source.get_info(index)
        target.shapes(layout.layer(info.layer, info.datatype)).insert(inner.shapes(index))
    return target


def boxes(cell, name):
    """Boxes of one layer of a device cell, in um."""
    found = []
    for shape in cell.shapes(layer(name)).each():
        box = shape.bbox()
        found.append((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
    return found


def place(parent, child, x, y, mirror=False):
    """Instance of child with its origin at (x, y), mirrored about its own vertical axis if asked."""
    trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, nm(x), nm(y))
    parent.insert(db.CellInstArray(child.cell_index(), trans))


def write(cell, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(path, options)


# device sizes, read from the schematic so that the drawing follows it

def sizes(block):
    """Parameters (w, l, nf) of every device instance of a block's schematic, by instance name."""
    found = {}
    with open(os.path.join(ROOT, "circuits", block + ".sp")) as netlist:
        lines = []
        for line in netlist:
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        found[words[0]] = {key: float(params[key]) for key in ("w", "l", "nf") if key in params}
    return found


def fingers(size, parts=1):
    """Finger width, length and fingers per part of a MOSFET split into equal parts."""
    nf = int(size["nf"])
    if nf % parts:
        sys.exit("%d fingers do not split into %d parts" % (nf, parts))
    return round(size["w"] / nf, 3), size["l"], nf // parts


def split(size, parts):
    """Finger width, length and fingers of each part of a MOSFET split as evenly as its fingers allow, smaller parts first."""
    w, l, nf = fingers(size)
    least, extra = divmod(nf, parts)
    return [(w, l, least + (1 if index >= parts - extra else 0)) for index in range(parts)]


# device tiles: every terminal brought to a met2 bar across the device

class Tile:
    def __init__(self, cell, bars):
        self.cell = cell
        self.bars = bars
        self.ring = bars["ring"]


class Placed:
    def __init__(self, tile, x, y, mirror=False):
        self.tile, self.x, self.y, self.mirror = tile, x, y, mirror

    def bar(self, name):
        x1, y1, x2, y2 = self.tile.bars[name]
        if self.mirror:
            x1, x2 = -x2, -x1
        return (self.x + x1, self.y + y1, self.x + x2, self.y + y2)


TILES = {}


def tile_of(key, build):
    if key not in TILES:
        TILES[key] = build()
    return TILES[key]


def ring_box(cell):
    li = boxes(cell, "li")
    return (min(b[0] for b in li), min(b[1] for b in li), max(b[2] for b in li), max(b[3] for b in li))


def mos(kind, w, l, nf, ends=1):
    """MOSFET of nf fingers of width w, bars g (top), d, s and b (guard ring) on met2.

    ends=2 contacts every finger at both ends, for a quarter of the gate resistance."""
    params = {"w": w, "l": l, "nf": nf, "viagb": 100}
    if l >= 0.26 and ends == 1:
        params["botc"] = 0
    if ends == 2 and l < 0.26 and nf > 1:
        # The generator alternates the contacts of gates under 0.26 um, because the poly heads of
        # neighbouring fingers would be too close. A finger pitch of 0.54 um, up from 0.44, gives
        # room for a head on every finger (poly spacing 0.25 um).
        params["min_allc"] = 0
        params["gate_to_diffcont"] = 0.175

    def build():
        dev = device(kind, **params)
        cell = layout.create_cell("tile_" + dev.name)
        place(cell, dev, 0, 0)
        diff = boxes(dev, "diff")[0]
        met1 = boxes(dev, "met1")
        strips = sorted((b for b in met1 if b[1] >= diff[1] - 0.01 and b[3] <= diff[3] + 0.01), key=lambda b: b[0])
        top = [b for b in met1 if b[1] > diff[3]]
        bottom = [b for b in met1 if b[3] < diff[1] and b[2] - b[0] < 1.0]
        guard = [b for b in met1 if b[3] < diff[1] and b[2] - b[0] >= 1.0][0]
        left, right = strips[0][0], strips[-1][2]
        bars = {"ring": ring_box(dev)}

        # gate bars, and a side join where the fingers alternate top and bottom contacts
        gate_y = min(b[1] for b in top)
        join = left - 0.37 if bottom and nf > 1 else min(b[0] for b in top)
        rect(cell, "met1", join, gate_y, max(b[2] for b in top), gate_y + 0.32)
        if bottom and nf > 1:
            low = max(b[3] for b in bottom)
            rect(cell, "met1", join, low - 0.32, max(b[2] for b in bottom), low)
            rect(cell, "met1", join, low - 0.32, join + 0.17, gate_y + 0.32)
            if ends == 2:
                east = right + 0.2
                rect(cell, "met1", min(b[0] for b in bottom), low - 0.32, east + 0.17, low)
                rect(cell, "met1", east, low - 0.32, east + 0.17, gate_y + 0.32)
                rect(cell, "met1", join, gate_y, east + 0.17, gate_y + 0.32)
        cuts(cell, "met1", join, gate_y, right, gate_y + 0.32)
        bars["g"] = (join, gate_y, right, gate_y + 0.32)
        if bottom and nf == 1:
            # a single finger's bottom contact is a lone pad under the met1 minimum area
            pad = bottom[0]
            rect(cell, "met1", pad[0] - 0.06, pad[1], pad[2] + 0.06, pad[3])

        # source and drain bars over the diffusion
        middle = (diff[1] + diff[3]) / 2
        height = min(1.0, w / 2 - 0.3)
        bars["d"] = (left, middle + 0.2, right, middle + 0.2 + height)
        bars["s"] = (left, middle - 0.2 - height, right, middle - 0.2)
        for index, strip in enumerate(strips):
            bar = bars["s" if index % 2 == 0 else "d"]
            cuts(cell, "met1", strip[0], bar[1], strip[2], bar[3])
        for name in ("d", "s"):
            rect(cell, "met2", *bars[name])

        # A single finger's bars take one line each. Widened to the ring, they take two, at +-0.32 um.
        if nf == 1:
            reach = bars["ring"][2] - 0.32
            for name in ("g", "d", "s"):
                x1, y1, x2, y2 = bars[name]
                bars[name] = (min(x1, -reach), y1, max(x2, reach), y2)
                rect(cell, "met2", *bars[name])

        drawn = cuts(cell, "met1", *guard)
        rail = (bars["ring"][0], drawn["met2"][1], bars["ring"][2], drawn["met2"][3])
        rect(cell, "met1", *rail)
        rect(cell, "met2", *rail)
        bars["b"] = rail
        return Tile(cell, bars)

    return tile_of((kind, w, l, nf, ends), build)


def res(w, l):
    """res_high_po of the kit width w, bars a (top end), b (bottom end) and sub (guard ring)."""
    def build():
        dev = device("res", w=w, l=l, viagb=100)
        cell = layout.create_cell("tile_" + dev.name)
        place(cell, dev, 0, 0)
        met1 = sorted(boxes(dev, "met1"), key=lambda b: b[1])
        guard, low, high = met1[0], met1[1], met1[2]
        bars = {"ring": ring_box(dev)}
        for name, box in (("a", high), ("b", low), ("sub", guard)):
            cuts(cell, "met1", *box)
            bars[name] = box
        return Tile(cell, bars)

    return tile_of(("res", w, l), build)


def mim(w, l):
    """MIM unit, bars top (met4 over the plate) and bottom (the met4 strip at its east side)."""
    def build():
        dev = device("mim", w=w, l=l)
        cell = layout.create_cell("tile_" + dev.name)
        place(cell, dev, 0, 0)
        met4 = sorted(boxes(dev, "met4"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        bars = {"top": met4[-1], "bottom": met4[0], "ring": boxes(dev, "met3")[0]}
        return Tile(cell, bars)

    return tile_of(("mim", w, l), build)


def put(parent, tile, x, y, mirror=False):
    place(parent, tile.cell, x, y, mirror)
    return Placed(tile, x, y, mirror)


def row(parent, tiles, x, y, gap=-0.17, mirror_east=False):
    """Tiles side by side sharing their guard-ring edges (or gap apart), centred on x, with origins at height y.

    mirror_east mirrors every tile whose centre lies east of x = 0."""
    offsets, position = [0.0], 0.0
    for previous, tile in zip(tiles, tiles[1:]):
        position += previous.ring[2] + gap - tile.ring[0]
        offsets.append(position)
    shift = x - (offsets[0] + tiles[0].ring[0] + offsets[-1] + tiles[-1].ring[2]) / 2
    return [put(parent, tile, shift + offset, y, mirror_east and shift + offset > 0.01) for tile, offset in zip(tiles, offsets)]


def tracks(bottom, names, pitch=0.8):
    """Heights of horizontal tracks one pitch apart above bottom, by net name."""
    return {name: bottom + pitch * (index + 1) for index, name in enumerate(names)}


# routing: met3 runs vertically, met4 horizontally, and every routed shape belongs to a net

SPACE = {"met3": 0.3, "met4": 0.3, "met5": 1.6}


def apart(a, b):
    return max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])


class Router:
    def __init__(self, cell):
        self.cell = cell
        self.owned = []

    def claim(self, metal, net, box):
        for other_metal, other_net, other in list(self.owned):
            if other_metal != metal or apart(box, other) >= SPACE[metal] - 1e-6:
                continue
            if other_net == net:
                self.bridge(metal, box, other)
                continue
            raise ValueError("%s of %s at %s is too close to %s at %s" % (
                metal, net, tuple(round(v, 3) for v in box), other_net, tuple(round(v, 3) for v in other)))
        self.owned.append((metal, net, box))

    def bridge(self, metal, a, b):
        """Fill the notch between two nearby shapes of one net, which would otherwise break the spacing rule."""
        if apart(a, b) <= 0:
            return
        low, high = max(a[1], b[1]), min(a[3], b[3])
        if low < high:
            rect(self.cell, metal, min(a[2], b[2]), low, max(a[0], b[0]), high)
            return
        low, high = max(a[0], b[0]), min(a[2], b[2])
        if low < high:
            rect(self.cell, metal, low, min(a[3], b[3]), high, max(a[1], b[1]))
            return
        raise ValueError("%s shapes %s and %s of one net meet at a corner" % (metal, a, b))

    def fill(self, metal, net, box):
        self.claim(metal, net, box)
        rect(self.cell, metal, *box)

    def line(self, net, x, y1, y2, bars=(), ends=(), width=0.3):
        """Vertical met3 at x from y1 to y2, dropping a via2 on each (placed, bar) and a via3 at each end height."""
        self.fill("met3", net, (x - width / 2, min(y1, y2), x + width / 2, max(y1, y2)))
        half = max(0.15, width / 2 - 0.065)
        for placed, name in bars:
            bar = placed.bar(name)
            drawn = cuts(self.cell, "met2", x - half, bar[1], x + half, bar[3], pad=False)
            self.claim("met3", net, drawn["met3"])
        for y in ends:
            self.step(net, x, y, width)

    def step(self, net, x, y, width=0.3, height=0.3):
        """Via3 from a met3 line onto a met4 track; a wide line on a wide track gets a cut array."""
        half = max(0.15, width / 2)
        drawn = cuts(self.cell, "met3", x - half, y - height / 2, x + half, y + height / 2, pad=False)
        self.claim("met3", net, drawn["met3"])
        self.claim("met4", net, drawn["met4"])

    def track(self, net, y, x1, x2, width=0.4):
        self.fill("met4", net, (min(x1, x2) - 0.25, y - width / 2, max(x1, x2) + 0.25, y + width / 2))

    def tap(self, net, x, y, x_span=1.2):
        """Via4 from a met4 track up to a met5 strap."""
        drawn = via(self.cell, "met4", "met5", x - x_span / 2, y - 0.6, x + x_span / 2, y + 0.6)
        self.claim("met4", net, drawn["met4"])

    def plate(self, net, placed, name, metal):
        self.claim(metal, net, placed.bar(name))


# block pins and rows

def pins(cell):
    """Labelled pins of a block cell, as net name to (metal, box in um)."""
    found = {}
    for metal in METALS[1:]:
        number, _ = LAYERS[metal]
        shapes = [shape.bbox() for shape in cell.shapes(layout.layer(number, 16)).each()]
        for text in cell.shapes(layout.layer(number, 5)).each():
            point = db.Point(text.text.trans.disp.x, text.text.trans.disp.y)
            for box in shapes:
                if box.contains(point):
                    found[text.text.string] = (metal, (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
    return found


def span(tiles, gap=-0.17):
    """Width of a row of tiles, ring to ring."""
    return sum(t.ring[2] - t.ring[0] for t in tiles) + gap * (len(tiles) - 1)
