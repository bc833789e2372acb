import os
import sys
from collections import defaultdict

pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
os.environ["KLAYOUT_PATH"] = os.path.join(pdk, "libs.tech", "klayout")
sys.path += [
    os.path.join(pdk, "libs.tech", "klayout", "python"),
    os.path.join(pdk, "libs.tech", "klayout", "python", "pycell4klayout-api", "source", "python"),
]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("tokar_core")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0),
    "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
    "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "nwell": (31, 0), "tgo": (44, 0), "m4pin": (50, 2), "m4text": (50, 25),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

# the npn13G2 pcell fails the kit's deck, so the fixed cell is copied in
kit_gds = db.Layout()
kit_gds.read(os.path.join(pdk, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds"))
npn_cell = layout.create_cell("npn13G2")
npn_cell.copy_tree(kit_gds.cell("npn13G2"))

POWER = {"vdd", "vss", "vreg"}
PINS = ["vdd", "vreg", "vss", "ilim", "ip", "ib1", "base", "ib2",
        "trim0", "trim1", "trim2", "trim3", "trim4", "iok"]
PROBES = ["xvbe.e1a", "xvbe.e3", "xvbe.nc2", "sense", "xvrm.nc", "xvrm.nbc", "xvrm.nsu",
          "xvrm.ng", "xvrm.tap"]


def box(x0, y0, x1, y1):
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def square(x, y, half):
    return db.DBox(x - half, y - half, x + half, y + half)


def um(value):
    return f"{value:g}u"


class Pin:
    def __init__(self, net, x, y, dirs=("up", "down"), kind="m3"):
        self.net, self.x, self.y, self.dirs, self.kind = net, x, y, dirs, kind


class Item:
    def __init__(self):
        self.insts, self.shapes, self.pins, self.wells = [], [], [], []
        self.footprint = db.DBox()

    def add(self, name, shape, net=None):
        self.shapes.append((name, shape, net))
        self.footprint += shape

    def place(self, cell, x=0.0, y=0.0):
        self.insts.append((cell, x, y))
        self.footprint += cell.dbbox().moved(x, y)

    def merge(self, other, dx, dy):
        for cell, x, y in other.insts:
            self.place(cell, x + dx, y + dy)
        for name, shape, net in other.shapes:
            self.add(name, shape.moved(dx, dy), net)
        for pin in other.pins:
            self.pins.append(Pin(pin.net, pin.x + dx, pin.y + dy, pin.dirs, pin.kind))
        for name, shape in other.wells:
            self.wells.append((name, shape.moved(dx, dy)))


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


def via1_pad(item, x, y, net, m1_patch=False):
    if m1_patch:
        item.add("m1", box(x - 0.13, y - 0.145, x + 0.13, y + 0.145))
    item.add("v1", square(x, y, 0.095))


# devices

def mos(model, w, l, ng, d, g, s):
    item = Item()
    item.place(pcell(model, w=um(w), l=um(l), ng=ng))
    finger = w / ng
    pitch = l + 0.38
    strips = [0.15 + i * pitch for i in range(ng + 1)]
    gates = [0.34 + j * pitch + l / 2 for j in range(ng)]

    # gate bar on top
    gx = gates[0 if ng <= 2 else ng // 2]
    item.add("poly", box(min(0.34, gates[0] - 0.15), finger + 0.10,
                         max(0.34 + (ng - 1) * pitch + l, gates[-1] + 0.15), finger + 0.50))
    for cx in gates:
        item.add("cont", box(cx - 0.08, finger + 0.24, cx + 0.08, finger + 0.40))
    item.add("m1", box(min(gates[0] - 0.13, gx - 0.3), finger + 0.19,
                       max(gates[-1] + 0.13, gx + 0.3), finger + 0.45))
    item.add("v1", square(gx, finger + 0.32, 0.095))
    item.add("m2", box(gx - 0.3, finger + 0.17, gx + 0.3, finger + 0.47), g)
    item.pins.append(Pin(g, gx, finger + 0.32))

    if ng >= 2:
        source_x = strips[2] if pitch >= 0.8 else strips[4]
        for net, first, y, strap in ((s, 0, 0.75 * finger, source_x), (d, 1, 0.25 * finger, strips[1])):
            chosen = strips[first::2]
            reach = 0.15 if len(chosen) > 1 else 0.3
            item.add("m2", box(chosen[0] - reach, y - 0.15, chosen[-1] + reach, y + 0.15), net)
            for cx in chosen:
                via1_pad(item, cx, y, net, m1_patch=True)
            item.pins.append(Pin(net, strap, y))
    else:
        # short single fingers leave no room for three straps, so source and drain step outwards
        y = finger / 2
        step = 0.7 if l < 1 else 0.0
        for net, cx, sign in ((s, strips[0], -1), (d, strips[1], 1)):
            strap = cx + sign * step
            inner = 0.10 if step else 0.25
            item.add("m2", box(strap + sign * 0.25, y - 0.15, cx - sign * inner, y + 0.15), net)
            via1_pad(item, cx, y, net, m1_patch=True)
            item.pins.append(Pin(net, strap, y))
    return item


def pmos_hv(w, l, ng, d, g, s):
    return mos("pmosHV", w, l, ng, d, g, s)


def npn(c, b, e):
    item = Item()
    item.place(npn_cell)
    item.add("v1", square(0.6, 1.13, 0.095))
    item.add("m2", box(0.3, 1.03, 0.9, 1.28), c)
    item.add("v1", square(-0.6, -1.14, 0.095))
    item.add("m2", box(-0.9, -1.27, -0.3, -1.02), b)
    item.pins += [Pin(c, 0.6, 1.13), Pin(b, -0.6, -1.14), Pin(e, 0.0, 0.0)]
    return item


def rppd(w, l, bottom, top_net):
    item = Item()
    item.place(pcell("rppd", w=um(w), l=um(l), b=0))
    for net, y, side in ((bottom, -0.28, "down"), (top_net, l + 0.28, "up")):
        if net is None:
            continue
        via1_pad(item, w / 2, y, net)
        item.add("m2", box(w / 2 - 0.25, y - 0.15, w / 2 + 0.25, y + 0.15), net)
        item.pins.append(Pin(net, w / 2, y, (side,)))
    return item


def row_of(items, gap):
    group = Item()
    x = 0.0
    for item in items:
        group.merge(item, x - item.footprint.left, 0.0)
        x = group.footprint.right + gap
    return group


def with_tap(items, net, kind, side, gap=0.6, well=None, thick=False):
    group = row_of(items, gap)
    body = group.footprint
    # the strip overhangs both ends, so that its own straps clear the devices' straps
    length = round(body.width() + 2.4, 2)
    strip = pcell(kind, w=um(length), l="1u")
    y = body.top + 0.6 if side == "up" else body.bottom - 1.6
    x = body.left - 1.2
    group.place(strip, x, y)
    taken = [pin.x for pin in group.pins]
    spot = x + 0.6
    while spot < x + length - 0.5:
        if all(abs(spot - other) > 0.8 for other in taken):
            via1_pad(group, spot, y + 0.5, net)
            group.add("m2", box(spot - 0.3, y + 0.35, spot + 0.3, y + 0.65), net)
            group.pins.append(Pin(net, spot, y + 0.5, (side,)))
            spot += 8.0
        else:
            spot += 0.1
    outline = group.footprint.enlarged(0.5, 0.5)
    if well:
        group.wells.append(("nwell", outline))
    if thick:
        group.wells.append(("tgo", outline.enlarged(0.5, 0.5)))
    return group


# order lists (chain, unit), or None for a dummy; a chain enters its units at alternate ends
def resistor_array(order, gap):
    units = []
    for entry in order:
        if entry is None:
            units.append(None)
            continue
        chain, k = entry
        nodes = chain["nodes"]
        enter, leave = nodes[k], nodes[k + 1]
        units.append((chain, k, (enter, leave) if k % 2 == 0 else (leave, enter)))

    position = {(id(entry[0]), entry[1]): index for index, entry in enumerate(units) if entry}
    linked = set()
    for index, entry in enumerate(units):
        if entry is None:
            continue
        chain, k, _ = entry
        after = position.get((id(chain), k + 1))
        if after == index + 1:
            linked.add((index, "up" if k % 2 == 0 else "down"))

    group = Item()
    x = 0.0
    lefts = []
    for index, entry in enumerate(units):
        neighbour = units[index + 1] if index + 1 < len(units) else units[index - 1]
        w, l = (entry[0]["w"], entry[0]["l"]) if entry else (neighbour[0]["w"], neighbour[0]["l"])
        bottom, top_net = entry[2] if entry else ("vss", "vss")
        if (index, "down") in linked or (index - 1, "down") in linked:
            bottom = None
        if (index, "up") in linked or (index - 1, "up") in linked:
            top_net = None
        group.merge(rppd(w, l, bottom, top_net), x, 0.0)
        lefts.append((x, w, l))
        x += w + gap

    # adjacent units of one chain are joined on metal1 at their heads
    for index, side in linked:
        (x0, _, l0), (x1, w1, _) = lefts[index], lefts[index + 1]
        y0, y1 = (l0 + 0.13, l0 + 0.43) if side == "up" else (-0.43, -0.13)
        group.add("m1", box(x0 + 0.02, y0, x1 + w1 - 0.02, y1))
    return group


def chain(w, l, n, start, end, prefix):
    nodes = [start] + [f"{prefix}{k}" for k in range(1, n)] + [end]
    return {"w": w, "l": l, "nodes": nodes}


# placement groups
# row 0: follower mirror, sense mirror, amplifying mirror, vbe/r bias

def dummy_p(w, l, ng):
    return pmos_hv(w, l, ng, "vdd", "vdd", "vdd")


m8 = lambda: pmos_hv(10, 5, 1, "xvbe.nc2", "xvbe.nc2", "vdd")
m9 = lambda: pmos_hv(10, 5, 1, "ib1", "xvbe.nc2", "vdd")
m4 = lambda: pmos_hv(20, 1, 2, "sense", "sense", "vdd")
# the flag's unit sits beyond the dummy, since its ibias/10 needs no close match to m4
m4k = lambda: pmos_hv(2, 1, 1, "iok", "sense", "vdd")
m5 = lambda: pmos_hv(20, 1, 2, "ilim", "sense", "vdd")
m7 = lambda: pmos_hv(45, 0.5, 15, "vreg", "ilim", "vdd")

row0 = [
    with_tap([dummy_p(10, 5, 1), m8(), m9(), m9(), m8(), dummy_p(10, 5, 1)], "vdd", "ntap1", "up", well="vdd", thick=True),
    with_tap([dummy_p(20, 1, 2), m5(), m5(), m4(), m5(), m5(),
              dummy_p(20, 1, 2), m4k()], "vdd", "ntap1", "up", well="vdd", thick=True),
    with_tap([dummy_p(3, 0.5, 1), m7(), pmos_hv(3, 0.5, 1, "ilim", "ilim", "vdd"), m7(), dummy_p(3, 0.5, 1)],
             "vdd", "ntap1", "up", well="vdd", thick=True),
    with_tap([pmos_hv(20, 10, 2, "ib2", "ib2", "vdd"), pmos_hv(1, 10, 1, "xvrm.nc", "ib2", "vdd"),
              pmos_hv(0.5, 10, 1, "xvrm.nsi", "ib2", "vdd"), pmos_hv(4, 10, 1, "xvrm.nk", "ib2", "vdd"),
              pmos_hv(1, 1, 1, "xvrm.nc", "xvrm.nsi", "xvrm.nk")], "vdd", "ntap1", "up", well="vdd", thick=True),
]

# row 1: md, mc1 and mo interdigitated about md, and the start-up bias
unit = {"d": "xvrm.ng", "c": "xvrm.nbc", "o": "xvrm.tap"}  # md, mc1, mo
row1 = [
    with_tap([dummy_p(10, 10, 1)] + [pmos_hv(10, 10, 1, unit[key], "xvrm.ng", "vdd") for key in "codocddcodoc"] + [dummy_p(10, 10, 1)],
             "vdd", "ntap1", "up", well="vdd", thick=True),
    with_tap([pmos_hv(0.5, 40, 1, "xvrm.nsu", "ib2", "vdd")], "vdd", "ntap1", "up", well="vdd", thick=True),
]

# row 2: local loop nmos, shunt and sense npn row, follower and vbe/r npn
dummy_q = lambda: npn("vss", "vss", "vss")
row2 = [
    with_tap([mos("nmosHV", 20, 2, 2, "xvrm.ng", "xvrm.nc", "xvrm.ns"),
              mos("nmosHV", 1, 2, 1, "xvrm.nsi", "xvrm.nsu", "vss"),
              mos("nmosHV", 1, 2, 1, "vdd", "vreg", "xvrm.nsu")], "vss", "ptap1", "down", thick=True),
    with_tap([dummy_q(), npn("vreg", "base", "xvbe.e1a"), npn("vreg", "base", "xvbe.e1b"),
              npn("sense", "base", "xvbe.e3"), npn("vreg", "base", "xvbe.e1c"),
              npn("vreg", "base", "xvbe.e1d"), dummy_q()], "vss", "ptap1", "down", gap=0.8),
    with_tap([npn("xvbe.nc2", "ip", "vss"), npn("xvrm.nc", "xvrm.nbc", "vss"),
              npn("xvrm.nsu", "xvrm.nbc", "vss")], "vss", "ptap1", "down", gap=0.8),
]

# row 3: emitter resistors in the npn order, rf, trim units in code order
emitters = [chain(0.5, 25, 4, f"xvbe.{name}", "vss", f"xvbe.re_{name}_") for name in ("e1a", "e1b", "e3", "e1c", "e1d")]
bits = [chain(2, 4.1, 2 ** bit, f"xvrm.s{bit + 1}", f"xvrm.m{bit}", f"xvrm.u{bit}_") for bit in (4, 3, 2, 1, 0)]
rf = chain(1, 1, 1, "xvrm.tap", "xvrm.s5", "xvrm.rf_")
row3 = [
    resistor_array([None] + [(c, k) for c in emitters for k in range(4)] + [None], 1.0),
    resistor_array([(rf, 0)], 1.0),
    resistor_array([None] + [(c, k) for c in bits for k in range(len(c["nodes"]) - 1)] + [None], 1.0),
]

# row 4: r2 with rtop's units spread through it, then rs
r2 = chain(1, 20.38, 62, "xvrm.nbc", "vss", "xvrm.r2_")
rtop = chain(1, 20.38, 9, "vreg", "xvrm.tap", "xvrm.rt_")
rs = chain(1, 21.33, 9, "xvrm.ns", "vss", "xvrm.rs_")
slots = 62 + 9
spread = {round((k + 0.5) * slots / 9 - 0.5): k for k in range(9)}
mixed, next_r2 = [], 0
for slot in range(slots):
    if slot in spread:
        mixed.append((rtop, spread[slot]))
    else:
        mixed.append((r2, next_r2))
        next_r2 += 1
row4 = [resistor_array([None] + mixed + [None] + [(rs, k) for k in range(9)] + [None], 1.0)]

# row 5: trim switches, each in its own well tied to its source
row5 = []
for bit in (4, 3, 2, 1, 0):
    upper = f"xvrm.s{bit}" if bit else "ip"
    for gate, source in ((f"xvrm.g{bit}", f"xvrm.s{bit + 1}"), (f"xvrm.gn{bit}", f"xvrm.m{bit}")):
        row5.append(with_tap([mos("pmos", 400, 0.13, 40, upper, gate, source)], source, "ntap1", "up", well=source))

# row 6: trim pin buffers on vreg
row6 = []
for bit in range(5):
    a, gb, gs = f"trim{bit}", f"xvrm.g{bit}", f"xvrm.gn{bit}"
    an, ps, pb = (f"xvrm.xb{bit}.{name}" for name in ("an", "ps", "pb"))
    row6.append(with_tap([mos("pmos", 1, 0.13, 1, an, a, "vreg"), mos("pmos", 2, 1, 1, ps, a, "vreg"),
                          mos("pmos", 2, 1, 1, gs, gb, ps), mos("pmos", 2, 1, 1, pb, an, "vreg"),
                          mos("pmos", 2, 1, 1, gb, gs, pb)], "vreg", "ntap1", "up", well="vreg"))
    row6.append(with_tap([mos("nmos", 0.6, 0.13, 1, an, a, "vss"), mos("nmos", 0.6, 1, 1, gs, a, "vss"),
                          mos("nmos", 0.6, 1, 1, gs, gb, "vss"), mos("nmos", 0.6, 1, 1, gb, an, "vss"),
                          mos("nmos", 0.6, 1, 1, gb, gs, "vss")], "vss", "ptap1", "down"))

rows = [row_of(row0, 3.0), row_of(row1, 3.0), row_of(row2, 3.0), row_of(row3, 3.0),
        row_of(row4, 3.0), row_of(row5, 4.0), row_of(row6, 3.0)]

# capacitors over the rows: top plate, bottom plate, w, l, left edge, rows covered, side of
# the top plate's exit; each plate is joined in the channel above its lowest row
capacitors = [
    ("ib1", "vreg", 50, 50, 0.0, (3, 4), 1),
    ("vreg", "ip", 50, 50, 56.0, (3, 4), 1),
    ("xvrm.nc", "vss", 50, 100, 224.0, (1, 5), -1),
]


# wiring: every pin is strapped on metal3 to its net's metal4 track in the channel above or
# below its row, metal5 spines join a net's tracks, and the capacitor plates drop onto tracks

STRAP = 0.3
SPACE = 0.45


def width(net):
    return 1.0 if net in POWER else 0.4


pins = []
for index, row in enumerate(rows):
    for pin in row.pins:
        pin.row = index
        pins.append(pin)
for top_plate, bottom_plate, w, l, x, (first, last), side in capacitors:
    exit_x = x + w + 2.5 if side > 0 else x - 4.0
    for pin in (Pin(bottom_plate, x + 0.25 * w, 0.0, (), "plate"), Pin(top_plate, exit_x, 0.0, (), "exit")):
        pin.row = pin.channel = last
        pins.append(pin)

by_net = defaultdict(list)
for pin in pins:
    by_net[pin.net].append(pin)

channels_of = {}
for net, members in by_net.items():
    options = {id(pin): [pin.row + (0 if d == "up" else 1) for d in pin.dirs] or [pin.channel]
               for pin in members}
    chosen = {opts[0] for opts in options.values() if len(opts) == 1}
    for pin in sorted(members, key=lambda p: p.row):
        opts = options[id(pin)]
        common = [c for c in opts if c in chosen]
        pin.channel = common[0] if common else max(opts)
        chosen.add(pin.channel)
    channels_of[net] = sorted(chosen)

# metal5 spines, clear of the capacitor plates and of their plate straps
span = (min(row.footprint.left for row in rows), max(row.footprint.right for row in rows))
blocked = []
for top_plate, bottom_plate, w, l, x, (first, last), side in capacitors:
    blocked.append((x - 1.2, x + w + 1.2, 2 * first, 2 * last + 1))
for pin in pins:
    if pin.kind == "exit":
        blocked.append((pin.x - 1.0, pin.x + 1.4, 2 * pin.channel, 2 * pin.channel))

spine = {}
for net in sorted((n for n in by_net if len(channels_of[n]) > 1),
                  key=lambda n: (n not in POWER, -(channels_of[n][-1] - channels_of[n][0]), n)):
    low, high = 2 * channels_of[net][0], 2 * channels_of[net][-1]
    xs = sorted(pin.x for pin in by_net[net])
    preferred = xs[len(xs) // 2]
    half = width(net) / 2
    for step in range(40000):
        x = round(preferred + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1), 2)
        if not span[0] + 1 < x < span[1] - 1:
            continue
        if all(x + half + 0.5 <= left or x - half - 0.5 >= right or high < lo or low > hi
               for left, right, lo, hi in blocked):
            break
    else:
        raise RuntimeError(f"no room for the spine of {net}")
    spine[net] = x
    blocked.append((x - half, x + half, low, high))


def reach(pin):
    if pin.kind == "exit":
        return pin.x - 0.4, pin.x + 1.2
    return pin.x, pin.x


tracks = []
for channel in range(len(rows) + 1):
    extent = {}
    for pin in pins:
        if pin.channel == channel:
            left, right = reach(pin)
            old = extent.get(pin.net, (left, right))
            extent[pin.net] = (min(old[0], left), max(old[1], right))
    for net in extent:
        if net in spine:
            extent[net] = (min(extent[net][0], spine[net]), max(extent[net][1], spine[net]))

    # a strap from the row above must end above any strap from the row below at the same place
    above = defaultdict(set)
    from_above = [p for p in pins if p.channel == channel and p.row == channel - 1 and p.kind == "m3"]
    from_below = [p for p in pins if p.channel == channel and p.row == channel and p.kind == "m3"]
    for a in from_above:
        for b in from_below:
            if a.net != b.net and abs(a.x - b.x) < STRAP + 0.35:
                above[b.net].add(a.net)

    lanes, done = [], set()
    while len(done) < len(extent):
        ready = sorted((n for n in extent if n not in done and above[n] <= done), key=lambda n: extent[n][0])
        if not ready:
            raise RuntimeError(f"cyclic straps in channel {channel}: {sorted(set(extent) - done)}")
        lane, edge = [], None
        for net in ready:
            left = extent[net][0] - STRAP
            if edge is None or left > edge + SPACE + 0.2:
                lane.append(net)
                edge = extent[net][1] + STRAP
        done.update(lane)
        lanes.append(lane)
    tracks.append((lanes, extent))

# heights from the bottom up
MARGIN = 0.7
channel_box, row_y, track_y = {}, {}, {}
y = 0.0
for channel in range(len(rows), -1, -1):
    lanes, extent = tracks[channel]
    heights = [max(width(n) for n in lane) for lane in lanes]
    height = 2 * MARGIN + sum(heights) + SPACE * max(len(lanes) - 1, 0)
    cursor = y + height - MARGIN
    for lane, h in zip(lanes, heights):
        for net in lane:
            track_y[channel, net] = round(cursor - h / 2, 3)
        cursor -= h + SPACE
    channel_box[channel] = (y, y + height)
    y += height
    if channel > 0:
        row = rows[channel - 1]
        row_y[channel - 1] = y - row.footprint.bottom
        y += row.footprint.height()

shapes_of = defaultdict(list)


def draw(name, shape, net=None):
    top.shapes(layer[name]).insert(shape)
    if net is not None:
        shapes_of[name, net].append(shape)


for index, row in enumerate(rows):
    dy = row_y[index]
    for cell, x, y in row.insts:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y + dy)))
    for name, shape, net in row.shapes:
        draw(name, shape.moved(0, dy), net)
    for name, shape in row.wells:
        draw(name, shape.moved(0, dy))

# straps; straps of one net that meet a track from both sides at nearly the same place
# share one via3 and are bridged, because two overlapping vias are no legal via
landing = defaultdict(list)
for pin in pins:
    if pin.kind == "m3":
        landing[pin.channel, pin.net].append(pin.x)
for (channel, net), xs in landing.items():
    ty = track_y[channel, net]
    xs.sort()
    placed = []
    for x in xs:
        if placed and x - placed[-1] < 0.65:
            draw("m3", box(placed[-1] - STRAP / 2, ty - 0.15, x + STRAP / 2, ty + 0.15), net)
            continue
        draw("v3", square(x, ty, 0.095))
        placed.append(x)

for pin in pins:
    py = pin.y + row_y[pin.row]
    ty = track_y[pin.channel, pin.net]
    if pin.kind == "m3":
        draw("v2", square(pin.x, py, 0.095))
        draw("m3", box(pin.x - STRAP / 2, min(py, ty) - 0.15, pin.x + STRAP / 2, max(py, ty) + 0.15), pin.net)
    elif pin.kind == "plate":
        draw("v4", square(pin.x, ty, 0.095))
    else:
        draw("tv1", square(pin.x, ty, 0.21))
        draw("m5", box(pin.x - 0.4, ty - 0.4, pin.x + 1.2, ty + 0.4), pin.net)
        draw("v4", square(pin.x + 0.8, ty, 0.095))

# capacitors, bottom plate on metal5 at the foot of the lowest row covered; the top plate
# leaves sideways on topmetal1 to a via stack beside the plate
for top_plate, bottom_plate, w, l, x, (first, last), side in capacitors:
    bottom = row_y[last] + rows[last].footprint.bottom + 0.6
    if bottom + l + 0.6 > channel_box[first][1]:
        raise RuntimeError(f"capacitor {top_plate}/{bottom_plate} overhangs row {first}")
    top.insert(db.DCellInstArray(pcell("cmim", w=um(w), l=um(l)).cell_index(), db.DTrans(x, bottom)))
    shapes_of["m5", bottom_plate].append(box(x - 0.6, bottom - 0.6, x + w + 0.6, bottom + l + 0.6))
    shapes_of["tm1", top_plate].append(box(x + 0.43, bottom + 0.43, x + w - 0.43, bottom + l - 0.43))
    ty = track_y[last, top_plate]
    exit_x = x + w + 2.5 if side > 0 else x - 4.0
    inner = x + w - 2.0 if side > 0 else x + 2.0
    draw("tm1", box(inner, ty - 1.0, exit_x + side * 1.0, ty + 1.0), top_plate)
    for net in (top_plate, bottom_plate):
        if not bottom + 1.5 < track_y[last, net] < bottom + l - 1.5:
            raise RuntimeError(f"track of {net} misses its capacitor plate")

# tracks and spines
for channel, (lanes, extent) in enumerate(tracks):
    for net, (left, right) in extent.items():
        ty = track_y[channel, net]
        half = width(net) / 2
        draw("m4", box(left - STRAP, ty - half, right + STRAP, ty + half), net)
for net, x in spine.items():
    ys = [track_y[c, net] for c in channels_of[net]]
    half = width(net) / 2
    draw("m5", box(x - half, min(ys) - half, x + half, max(ys) + half), net)
    for ty in ys:
        draw("v4", square(x, ty, 0.095))


# labels: pins under their own name, inner nets under their schematic path
def label(net):
    channel = channels_of[net][0]
    ty = track_y[channel, net]
    left, right = tracks[channel][1][net]
    x = round((left + right) / 2, 2)
    if spine.get(net) is not None:
        x = spine[net]
    draw("m4pin", square(x, ty, 0.2))
    top.shapes(layer["m4text"]).insert(db.DText(net, db.DTrans(x, ty)))


for net in PINS + PROBES:
    label(net)


# no two nets may touch on the routing metals
def check():
    problems = []
    for name in ("m2", "m3", "m4", "m5", "tm1"):
        regions = {net: db.Region([s.to_itype(layout.dbu) for s in shapes])
                   for (lname, net), shapes in shapes_of.items() if lname == name}
        everything = db.Region()
        for region in regions.values():
            everything += region
        for net, region in regions.items():
            close = (everything - region).interacting(region.sized(200))
            if not close.is_empty():
                problems.append(f"{name} {net} near {close.bbox()}")
    return problems


problems = check()
for problem in problems:
    print("clash:", problem)

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tokar_core.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
area = top.dbbox()
print(f"{out}: {area.width():.1f} um x {area.height():.1f} um")
if problems:
    sys.exit(1)

if len(sys.argv) > 2:
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(out, True)
    view.load_layer_props(os.path.join(pdk, "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(sys.argv[2], 1100, round(1100 * area.height() / area.width()))
