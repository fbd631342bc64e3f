import argparse
import os
import sys

import klayout.db as db

# device counts of circuits/kisbal_core.spice
M1_FINGERS = 24
M1C_FINGERS = 24
M2_FINGERS = 200
M3_FINGERS = 52
MC_FINGERS = 200
FOLLOWER_FINGERS = 72
SWITCH_FINGERS = 12
TAIL_FINGERS = 21
TAIL_ROWS = 3
R1_UNITS = 4
R2_UNITS = 11
CC2_UNITS = 7
CC3_UNITS = 3

# unit devices
FINGER_W = 4.0
FINGER_L = 0.15
SWITCH_L = 0.18
TAIL_L = 0.65
CLAMP_W = 1.0
RES_W = 2.85
RES_L = 5.6
RES_HEAD = 2.16
MIM_SIDE = 20.785

# follower column ties, from the column's left edge
OUT_TIES = (7.0, 12.0)
DRAIN_TIES = (13.5, 17.0)

# m2 and mc in five rows of 2 um fingers: 2 um fingers quarter m2's gate resistance against 4 um,
# and five rows keep each cx strap within its current at 105 c; met2 straps bottom to top: vss, cx, dn
CASCODE_ROWS = 5
CASCODE_W = 2.0
CASCODE_STRAPS = (0.3, 0.6, 0.3)

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20),
}

# cut above each metal: layer, size, spacing, enclosure
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.06),
    "met1": ("via1", 0.15, 0.17, 0.085),
    "met2": ("via2", 0.2, 0.2, 0.085),
    "met3": ("via3", 0.2, 0.2, 0.09),
    "met4": ("via4", 0.8, 0.8, 0.31),
}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# average-current limits of the kit's technology LEF at 90 C, in mA a cut or mA per um of width,
# halved for 105 C (Black's law with 0.9 eV and n = 2 gives 0.57 for the 15 K)
LIMITS_90C = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49,
              "met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8, "met5": 10.17}
DERATE_105C = 0.5

# highest dc currents at ff_cold and ff_hot (ac bench operating point), about 10% added, in mA:
# the r1 branch runs vdd, r1, m1c, m1 to rf_in; the r2 branch vdd, r2, mc, m2 and m3 at the top
# trim code to vss (m2 and m3 alone at the top code); each follower vdd, its switch, the follower and its tail to vss
CURRENTS_MA = {"r1": 2.3, "r2": 8.6, "m2": 7.9, "m3": 0.6, "follower": 2.0, "vdd": 14.4, "vss": 12.0}

GRID = 0.005
SD = 0.29
ROW_PITCH = FINGER_W + 1.9
BAR_ROOM = 0.9


def snap(value):
    return round(value / GRID) * GRID


class Box:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1 = snap(min(x1, x2)), snap(min(y1, y2))
        self.x2, self.y2 = snap(max(x1, x2)), snap(max(y1, y2))

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def joined(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))


def overlap(a, b):
    if min(a.x2, b.x2) <= max(a.x1, b.x1) or min(a.y2, b.y2) <= max(a.y1, b.y1):
        return None
    return Box(max(a.x1, b.x1), max(a.y1, b.y1), min(a.x2, b.x2), min(a.y2, b.y2))


class Sketch:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*gds) for key, gds in LAYERS.items()}
        self.carried = []

    def rect(self, layer, box):
        self.cell.shapes(self.index[layer]).insert(db.DBox(box.x1, box.y1, box.x2, box.y2))
        return box

    def cuts(self, layer, box, size, space, margin):
        # centred array, margin kept where there is room for more than one cut
        pitch = size + space
        nx, ny = [max(1, int((high - low - 2 * margin - size) / pitch + 1e-6) + 1)
                  for low, high in ((box.x1, box.x2), (box.y1, box.y2))]
        x0 = snap(box.cx - ((nx - 1) * pitch + size) / 2)
        y0 = snap(box.cy - ((ny - 1) * pitch + size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, Box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size))
        placed = Box(x0, y0, x0 + (nx - 1) * pitch + size, y0 + (ny - 1) * pitch + size)
        placed.count = nx * ny
        return placed

    def stack(self, box, bottom, top, branch=None, parts=1):
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for layer in levels:
            self.rect(layer, box)
        for layer in levels[:-1]:
            placed = self.cuts(CUTS[layer][0], box, *CUTS[layer][1:])
            if branch:
                self.carry(branch, CUTS[layer][0], placed.count, parts)
        return box

    def carry(self, branch, layer, amount, parts=1):
        # amount is a cut count, or the width in um across the current
        self.carried.append((branch, layer, amount, parts))

    def label(self, layer, text, box):
        self.cell.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(db.DVector(box.cx, box.cy))))


# connections

def tie(sketch, boxes, span):
    # met3 span, via2 onto each met2 box it crosses; the arrays are kept on the span
    sketch.rect("met3", span)
    span.arrays = [sketch.cuts("via2", overlap(box, span), 0.2, 0.2, 0.085) for box in boxes if overlap(box, span)]
    return span


def vertical(sketch, x, y1, y2, boxes, width=0.6):
    return tie(sketch, boxes, Box(x - width / 2, y1, x + width / 2, y2))


def riser(sketch, branch, parts, x, y1, y2, boxes, width):
    # a tie that carries one of parts equal shares of a branch, with via2 onto each strap it crosses
    span = vertical(sketch, x, y1, y2, boxes, width)
    sketch.carry(branch, "met3", width, parts)
    for placed in span.arrays:
        sketch.carry(branch, "via2", placed.count, parts * len(span.arrays))
    return span


def drop(sketch, upper, lower):
    return sketch.cuts("via1", overlap(upper, lower), 0.15, 0.17, 0.085)


def up(sketch, box):
    return sketch.cuts("via3", box, 0.2, 0.2, 0.09)


def supply_stack(sketch, strap, x1, x2, pad, branch, parts, upper=None):
    # met2 strap up to met5: a met3 pad over x1 to x2, pad tall about the strap, and a met4 pad for
    # via4 over upper (x1, x2), which may pass over met3 ties that the met3 pad must keep clear of
    y1, y2 = strap.cy - pad / 2, strap.cy + pad / 2
    box = sketch.rect("met3", Box(x1, y1, x2, y2))
    left, right = upper or (x1, x2)
    wide = sketch.rect("met4", Box(left, y1, right, y2))
    arrays = [sketch.cuts("via2", overlap(strap, box), 0.2, 0.2, 0.085), sketch.cuts("via3", box, 0.2, 0.2, 0.09),
              sketch.cuts("via4", wide, 0.8, 0.8, 0.31)]
    for layer, placed in zip(("via2", "via3", "via4"), arrays):
        sketch.carry(branch, layer, placed.count, parts)
    return wide


def free_spans(low, high, blocked, space=0.3):
    # parts of low to high that keep space from every blocked (x1, x2)
    spans, start = [], low
    for x1, x2 in sorted(blocked):
        if x2 + space <= start or x1 - space >= high:
            continue
        if x1 - space > start:
            spans.append((start, x1 - space))
        start = max(start, x2 + space)
    if high > start:
        spans.append((start, high))
    return spans


# current capacity

def capacity_ma(layer, amount):
    return LIMITS_90C[layer] * DERATE_105C * amount


def shortfalls(carried, currents):
    """Every drawn dc path whose cut count or width falls short of its share of its branch current."""
    problems = []
    for branch, layer, amount, parts in carried:
        if branch not in currents:
            problems.append(f"{branch}: no current in the table")
            continue
        if layer not in LIMITS_90C:
            problems.append(f"{branch}: no current limit for {layer}")
            continue
        need, have = currents[branch] / parts, capacity_ma(layer, amount)
        if have < need:
            unit = "cuts" if layer.startswith("via") or layer == "mcon" else "um"
            problems.append(f"{branch}: {layer} of {amount:g} {unit} carries {have:.3g} mA at 105 C, "
                            f"{need:.3g} mA needed")
    for branch in currents:
        if not any(record[0] == branch for record in carried):
            problems.append(f"{branch}: no path drawn")
    return problems


# taps and wells

def tap_strip(sketch, box, kind="p"):
    sketch.rect("tap", box)
    sketch.rect("psdm" if kind == "p" else "nsdm", box.grown(0.125))
    sketch.cuts("licon", box, 0.17, 0.17, 0.12)
    sketch.rect("li", box)
    sketch.cuts("mcon", box, 0.17, 0.19, 0.06)
    return sketch.rect("met1", box)


def ring_sides(outer, inner):
    return [Box(outer.x1, outer.y1, outer.x2, inner.y1), Box(outer.x1, inner.y2, outer.x2, outer.y2),
            Box(outer.x1, inner.y1, inner.x1, inner.y2), Box(inner.x2, inner.y1, outer.x2, inner.y2)]


def tap_ring(sketch, outer, kind="p"):
    return [tap_strip(sketch, side, kind) for side in ring_sides(outer, outer.grown(-0.5))]


def isolated_well(sketch, box):
    # deep n-well with an n-well ring 0.4 outside and 1.03 inside its edge; returns the hole and the n-tap ring
    sketch.rect("dnwell", box)
    for side in ring_sides(box.grown(0.4), box.grown(-1.03)):
        sketch.rect("nwell", side)
    return box.grown(-1.03), tap_ring(sketch, box.grown(-0.065), "n")


# transistors

class Row:
    pass


def chain(*parts, dummies=False):
    # runs of (count, gate, first net, other net) that meet on a shared column
    gates, nets = [], [parts[0][2]]
    for count, gate, first, other in parts:
        assert nets[-1] == first, "runs must meet on one net"
        for i in range(count):
            gates.append(gate)
            nets.append(other if i % 2 == 0 else first)
    if dummies:
        gates, nets = [None] + gates + [None], nets[:1] + nets + nets[-1:]
    return gates, nets


def finger_row(sketch, x, y, gates, nets, w=FINGER_W, l=FINGER_L, pmos=False, bars=("top",), heights=None,
               branch=None):
    pitch = l + SD
    n = len(gates)
    gap = 0.155 if pmos else 0.13
    row = Row()
    row.diff = sketch.rect("diff", Box(x, y, x + n * pitch + SD, y + w))
    row.x1, row.x2 = x, row.diff.x2
    sketch.rect("psdm" if pmos else "nsdm", row.diff.grown(0.125))

    # met2 strap for each net, or a pad on each side of a single finger
    row.straps = {}
    if n == 1:
        for i, net in enumerate(nets):
            centre = x + i * pitch + SD / 2
            row.straps[net] = sketch.rect("met2", Box(centre - 0.13 - 0.6 * (i == 0), y + 0.1,
                                                      centre + 0.13 + 0.6 * (i == 1), y + w - 0.1))
    else:
        order = list(dict.fromkeys(nets))
        height = snap((w - 0.2 - 0.3 * (len(order) - 1)) / len(order))
        heights = heights or [height] * len(order)
        assert abs(sum(heights) + 0.3 * (len(order) - 1) - (w - 0.2)) < 1e-6, "straps must fill the row"
        y1 = y + 0.1
        for net, height in zip(order, heights):
            row.straps[net] = sketch.rect("met2", Box(x, y1, row.x2, y1 + height))
            y1 = snap(y1 + height + 0.3)

    # source and drain columns; with a branch, each column carries the row's share over its net's columns
    for i, net in enumerate(nets):
        centre = x + i * pitch + SD / 2
        column = Box(centre - 0.085, y, centre + 0.085, y + w)
        placed = sketch.cuts("licon", column, 0.17, 0.17, 0.06)
        sketch.rect("li", column.joined(placed.grown(0, 0.08)))
        contacts = sketch.cuts("mcon", column, 0.17, 0.19, 0.06)
        metal = sketch.rect("met1", column.grown(0.045, 0))
        vias = drop(sketch, row.straps[net], metal)
        if branch:
            parts = nets.count(net) / branch[1]
            sketch.carry(branch[0], "mcon", contacts.count, parts)
            sketch.carry(branch[0], "via1", vias.count, parts)

    # a contacted poly bar over each run of gates on one net, on each side named
    runs = []
    for j, net in enumerate(gates):
        if net is not None and runs and runs[-1][0] == net and runs[-1][2] == j - 1:
            runs[-1][2] = j
        elif net is not None:
            runs.append([net, j, j])
    row.bars = []
    reach = {"top": y + w + 0.13, "bottom": y - 0.13}
    for side in bars:
        y1 = y + w + gap if side == "top" else y - gap - 0.33
        reach[side] = y1 + 0.33 if side == "top" else y1
        sketch.rect("npc", Box(x, y1 - 0.02, row.x2, y1 + 0.35))
        for net, first, last in runs:
            bar = Box(x + SD + first * pitch, y1, x + SD + last * pitch + l, y1 + 0.33)
            if first == last:
                bar = bar.grown(max(0, (0.33 - l) / 2), 0)
            sketch.rect("poly", bar)
            placed = sketch.cuts("licon", bar.grown(-0.05, -0.08), 0.17, 0.17, 0)
            li = sketch.rect("li", placed.grown(0.08, 0))
            sketch.cuts("mcon", li, 0.17, 0.19, 0.06)
            metal = sketch.rect("met1", li.grown(0, 0.045))
            sketch.cuts("via1", metal, 0.15, 0.17, 0.085)
            strap = Box(metal.x1, metal.y1, metal.x2, metal.y2 + 0.35) if side == "top" else \
                Box(metal.x1, metal.y1 - 0.35, metal.x2, metal.y2)
            row.bars.append((net, sketch.rect("met2", strap)))

    # fingers; a dummy's pad lies over the diffusion outside it, to which li ties it
    for j, net in enumerate(gates):
        gx = x + SD + j * pitch
        if net is None:
            pad = Box(gx + l - 0.33 if j == 0 else gx, y + w + gap, gx + l if j == 0 else gx + 0.33, y + w + gap + 0.33)
            sketch.rect("poly", pad)
            contact = sketch.rect("licon", pad.grown(-0.08))
            sketch.rect("npc", Box(x, pad.y1 - 0.02, row.x2, pad.y2 + 0.02))
            sketch.rect("li", contact.grown(0.08, 0))
            centre = x + (j if j == 0 else j + 1) * pitch + SD / 2
            sketch.rect("li", Box(centre - 0.085, y, centre + 0.085, contact.y2))
            sketch.rect("poly", Box(gx, y - 0.13, gx + l, pad.y2))
        else:
            sketch.rect("poly", Box(gx, reach["bottom"], gx + l, reach["top"]))
    row.top = max([y + w + 0.13] + [strap.y2 for _, strap in row.bars])
    return row


# passives

def resistor(sketch, x, y):
    # heads of four licon slots, at least 2.16 long, ending at the poly.res edge
    top = y + 2 * RES_HEAD + RES_L
    sketch.rect("poly", Box(x, y, x + RES_W, top))
    sketch.rect("polyres", Box(x, y + RES_HEAD, x + RES_W, y + RES_HEAD + RES_L))
    heads = []
    for y1, edge, reach in ((y, y + RES_HEAD, -2.0), (top - RES_HEAD, top - RES_HEAD, 2.0)):
        for k in range(4):
            centre = x + RES_W / 2 + (k - 1.5) * 0.71
            sketch.rect("licon", Box(centre - 0.095, edge, centre + 0.095, edge + reach))
        head = sketch.rect("li", Box(x, y1, x + RES_W, y1 + RES_HEAD))
        sketch.cuts("mcon", head, 0.17, 0.19, 0.06)
        heads.append(sketch.rect("met1", head))
    return heads


def resistor_implants(sketch, box):
    sketch.rect("rpm", box.grown(0.2))
    sketch.rect("psdm", box.grown(0.11))
    sketch.rect("npc", box.grown(0.095))


def interdigitated(first, second):
    # 1 for a unit of the first resistor, 2 for the second, the first spread about the centre
    count = first + second
    places = set()
    for k in range(first):
        ideal = (2 * k + 1) * count / (2 * first) - 0.5
        places.add(int(ideal + 0.5) if ideal <= (count - 1) / 2 else count - 1 - int(count - 1 - ideal + 0.5))
    assert len(places) == first
    return [1 if k in places else 2 for k in range(count)]


def mim_columns(x):
    count = int((MIM_SIDE - 0.73) / 2.0) + 1
    return [snap(x + MIM_SIDE / 2 - (count - 1) * 1.0) + 2.0 * k for k in range(count)]


def mim(sketch, x, y):
    # met4 only in strips over the via3 columns, because Magic counts met4 over the met3 plate as wiring
    plate = sketch.rect("capm", Box(x, y, x + MIM_SIDE, y + MIM_SIDE))
    inner = plate.grown(-0.2)
    for centre in mim_columns(x):
        strip = sketch.rect("met4", Box(centre - 0.165, inner.y1, centre + 0.165, inner.y2))
        sketch.cuts("via3", strip, 0.2, 0.2, 0.065)
    return [sketch.rect("met4", Box(inner.x1, inner.y1, inner.x2, inner.y1 + 1.6)),
            sketch.rect("met4", Box(inner.x1, inner.y2 - 1.6, inner.x2, inner.y2))]


def mim_array(sketch, x, y):
    # two rows; cc3 in the middle of the upper row, cc2 around it and along the lower row
    columns = (CC2_UNITS + CC3_UNITS + 1) // 2
    pitch = snap(MIM_SIDE + 1.615)
    first = (columns - CC3_UNITS) // 2
    assert first >= 1 and 2 * columns - CC3_UNITS >= CC2_UNITS
    upper = ["g3" if first <= c < first + CC3_UNITS else "g2" for c in range(columns)]
    lower = ["g2" if c < CC2_UNITS - upper.count("g2") else None for c in range(columns)]
    nets, plates, bands = {}, {"g2": [], "g3": []}, {}
    for r, line in enumerate((lower, upper)):
        for c, net in enumerate(line):
            if net:
                nets[(r, c)] = net
                bands[(r, c)] = mim(sketch, x + c * pitch, y + r * pitch)
                unit = Box(x + c * pitch, y + r * pitch, x + c * pitch + MIM_SIDE, y + r * pitch + MIM_SIDE)
                plates[net].append(sketch.rect("met3", unit.grown(0.2)))

    # bottom plates joined across the gaps, top plates by their bands
    for (r, c), net in nets.items():
        x1, y1 = x + c * pitch, y + r * pitch
        if nets.get((r, c + 1)) == net:
            sketch.rect("met3", Box(x1 + MIM_SIDE, y1 - 0.2, x1 + pitch, y1 + MIM_SIDE + 0.2))
        if nets.get((r + 1, c)) == net:
            sketch.rect("met3", Box(x1 - 0.2, y1 + MIM_SIDE, x1 + MIM_SIDE + 0.2, y1 + pitch))
        if (r, c + 1) in nets:
            for band, next_band in zip(bands[(r, c)], bands[(r, c + 1)]):
                sketch.rect("met4", band.joined(next_band))
    spine = Box(x + 0.2, y + 0.2, mim_columns(x)[2] + 0.165, y + pitch + MIM_SIDE - 0.2)
    between = Box(x + (first + 1) * pitch - 1.615, y + pitch, x + (first + 1) * pitch, y + pitch + MIM_SIDE)
    return plates, spine, between


# one output: tails and clamp, the follower in its isolated well, the drain switch above

def follower(sketch, x, y, gate, out, drain):
    side = {}
    counts = [TAIL_FINGERS // TAIL_ROWS + (k >= TAIL_ROWS - TAIL_FINGERS % TAIL_ROWS) for k in range(TAIL_ROWS)]
    tail_width = max(counts) * (TAIL_L + SD) + SD
    row_width = FOLLOWER_FINGERS // 2 * (FINGER_L + SD) + SD
    well_width = row_width + 2 * (1.2 + 1.03)
    assert FOLLOWER_FINGERS % 4 == 0, "followers must be a multiple of 4"

    # tails and clamp on the substrate; the shortest tail row is at the bottom, with the clamp beside it
    tail_x = x + (well_width - tail_width) / 2
    tails = [finger_row(sketch, tail_x, y + k * ROW_PITCH, *chain((count, "vbf", "vss", out)), l=TAIL_L,
                        branch=("follower", count / TAIL_FINGERS)) for k, count in enumerate(counts)]
    clamp = finger_row(sketch, tails[0].x2 + 0.65, y + 2.5, ["pd"], [out, "vss"], w=CLAMP_W)
    sketch.rect("met2", Box(tails[0].x2 - 0.5, clamp.straps[out].y1, clamp.straps[out].x2, clamp.straps[out].y2))
    edge = max([clamp.x2] + [row.x2 for row in tails])
    strips = [Box(tail_x - 0.9, y - 1.4, edge + 1.4, y - 0.9)]
    strips += [tap_strip(sketch, Box(tail_x - 0.9, y + 4.7 + k * ROW_PITCH, edge + 1.4, y + 5.2 + k * ROW_PITCH))
               for k in range(TAIL_ROWS)]
    between = list(zip(strips, strips[1:]))
    left = [tap_strip(sketch, Box(tail_x - 0.9, low.y2, tail_x - 0.4, high.y1)) for low, high in between]
    right = [tap_strip(sketch, Box(edge + 0.9, low.y2, edge + 1.4, high.y1)) for low, high in between]
    for row, post in zip(tails, left):
        strap = row.straps["vss"]
        drop(sketch, sketch.rect("met2", Box(post.x1, strap.y1, row.x1, strap.y2)), post)
    strap = clamp.straps["vss"]
    drop(sketch, sketch.rect("met2", Box(strap.x1, strap.y1, right[0].x2, strap.y2)), right[0])

    # follower rows, with the body on the source through a p-tap ring in the hole
    # gates contacted at both ends, which halves their poly resistance in the signal path
    well = Box(x, strips[-1].y2 + 0.9, x + well_width, strips[-1].y2 + 0.9 + 2 * FINGER_W + 6.66 + 2 * BAR_ROOM)
    hole, ring = isolated_well(sketch, well)
    body = tap_ring(sketch, hole.grown(-0.3))
    rows = [finger_row(sketch, hole.x1 + 1.2, hole.y1 + 1.2 + BAR_ROOM + k * (ROW_PITCH + BAR_ROOM),
                       *chain((FOLLOWER_FINGERS // 2, gate, out, drain)), bars=("top", "bottom"),
                       branch=("follower", 0.5)) for k in range(2)]
    for row in rows:
        reach = sketch.rect("met2", Box(body[2].x1, row.straps[out].y1, body[3].x2, row.straps[out].y2))
        drop(sketch, reach, body[2])
        drop(sketch, reach, body[3])

    # drain switch, its n-well joined to the well's ring
    switch_x = rows[1].x2 - (SWITCH_FINGERS * (SWITCH_L + SD) + SD)
    switch = finger_row(sketch, switch_x, well.y2 + 0.7, *chain((SWITCH_FINGERS, "pd", "vdd", drain)),
                        l=SWITCH_L, pmos=True, branch=("follower", 1))
    sketch.rect("nwell", Box(switch.x1 - 1.2, well.y2, switch.x2 + 0.3, switch.top + 0.2))
    strap = switch.straps["vdd"]
    sketch.rect("met2", Box(switch.x1 - 1.0, strap.y1, switch.x1, strap.y2))
    side["vdd"] = sketch.rect("met2", Box(switch.x1 - 1.0, ring[1].y1, switch.x1 - 0.4, strap.y2))
    drop(sketch, side["vdd"], ring[1])

    # met3 ties, placed across the column
    bar = switch.bars[0][1]
    pd_x = well.x2 + 0.9
    sketch.rect("met2", Box(bar.x1, bar.y1, pd_x + 0.3, bar.y2))
    side["pd"] = vertical(sketch, pd_x, clamp.bars[0][1].y1, bar.y2, [Box(pd_x - 0.3, bar.y1, pd_x + 0.3, bar.y2)])
    side["pd_clamp"] = clamp.bars[0][1]
    side["vbf"] = vertical(sketch, tail_x + tail_width - 0.6, tails[0].bars[0][1].y1, tails[-1].bars[0][1].y2,
                           [row.bars[0][1] for row in tails])
    outs = [row.straps[out] for row in tails + rows] + [clamp.straps[out]]
    side["out"] = [riser(sketch, "follower", 2, x + dx, tails[0].straps[out].y1, rows[1].straps[out].y2, outs, 1.0)
                   for dx in OUT_TIES]
    drains = [row.straps[drain] for row in rows] + [switch.straps[drain]]
    for dx in DRAIN_TIES:
        riser(sketch, "follower", 2, x + dx, rows[0].straps[drain].y1, switch.straps[drain].y2, drains, 1.0)

    # tail sources and the switch source up to the supply straps on met5
    blocked = [(x + dx - 0.5, x + dx + 0.5) for dx in OUT_TIES] + [(side["vbf"].x1, side["vbf"].x2)]
    for row, count in zip(tails, counts):
        strap = row.straps["vss"]
        spans = [span for span in free_spans(row.x1, row.x2, blocked) if span[1] - span[0] >= 1.42]
        for x1, x2 in spans:
            supply_stack(sketch, strap, x1, x2, strap.y2 - strap.y1, "follower", TAIL_FINGERS / count * len(spans))
    strap = switch.straps["vdd"]
    blocked = [(x + dx - 0.5, x + dx + 0.5) for dx in DRAIN_TIES]
    spans = [span for span in free_spans(switch.x1, switch.x2, blocked) if span[1] - span[0] >= 1.42]
    assert len(spans) == 1, "the switch source needs one free span between the drain ties"
    side["vdd_pads"] = [supply_stack(sketch, strap, *spans[0], strap.y2 - strap.y1, "follower", 1,
                                     upper=(switch.x1, switch.x2))]
    side["gate"] = [(x + dx, [box for row in rows for _, box in row.bars]) for dx in (4.0, 10.0)]
    side["top"] = switch.top
    side["tails"] = tails
    side["right"] = max(pd_x + 0.3, edge + 1.4)
    return side


# input: m1 with its cascode m1c in the row above, joined on d1 by met3 ties left of the gate ties,
# and the d1 clamp below m1 at clamp_y

def input_pair(sketch, x, y, clamp_y):
    m1 = finger_row(sketch, x, y, *chain((M1_FINGERS, "vg1", "rf_in", "d1"), dummies=True), bars=("top", "bottom"),
                    branch=("r1", 1))
    m1c = finger_row(sketch, x, y + ROW_PITCH, *chain((M1C_FINGERS, "vcas", "d1", "dp"), dummies=True),
                     bars=("top", "bottom"), branch=("r1", 1))
    straps = [m1.straps["d1"], m1c.straps["d1"]]
    width = min(m1.x2, m1c.x2) - x
    d1_x = [x + 2.0 + k * 3.25 for k in range(int((width - 5.2) / 3.25) + 1)]
    for tie_x in d1_x:
        riser(sketch, "r1", len(d1_x), tie_x, straps[0].y1, straps[1].y2, straps, 0.6)
    ties = {}
    for row, net, tie_x in ((m1, "vg1", m1.x2 - 1.25), (m1c, "vcas", m1c.x2 - 2.23)):
        bars = [box for _, box in row.bars]
        ties[net] = vertical(sketch, tie_x, min(b.y1 for b in bars), max(b.y2 for b in bars), bars)

    # d1 clamp; its drain runs right on met2 to a middle tie, clear of the pd stack on its gate
    tie_x = d1_x[len(d1_x) // 2]
    md1 = finger_row(sketch, tie_x - 1.9, clamp_y, ["pd"], ["vss", "d1"], w=CLAMP_W)
    pad = md1.straps["d1"]
    reach = sketch.rect("met2", Box(pad.x1, pad.y1, tie_x + 0.3, pad.y2))
    vertical(sketch, tie_x, reach.y1, straps[0].y2, [reach])

    # m1 sources to a met4 strap over the row, clear of the clamp and vg1 ties
    strap = m1.straps["rf_in"]
    blocked = [(tie_x - 0.3, tie_x + 0.3), (ties["vg1"].x1, ties["vg1"].x2)]
    pads = [sketch.rect("met3", Box(x1, strap.y1, x2, strap.y2)) for x1, x2 in free_spans(m1.x1, m1.x2, blocked)]
    ties["rf_in"] = sketch.rect("met4", strap)
    sketch.carry("r1", "met4", strap.y2 - strap.y1)
    for layer, size, margin in (("via2", 0.085, 0.085), ("via3", 0.09, 0.09)):
        total = sum(sketch.cuts(layer, pad, 0.2, 0.2, margin).count for pad in pads)
        sketch.carry("r1", layer, total)
    return m1, m1c, md1, ties


def core(sketch):
    pitch = FINGER_L + SD

    # mim array at the bottom
    plates, spine, between = mim_array(sketch, 0.2, 0.2)
    top = max(p.y2 for p in plates["g2"] + plates["g3"])

    # m3, then rows of m2 | mc | m2 that share cx, with m1 and m1c beside them; each m2 run is odd so
    # that it ends on cx beside mc and on vss at the row end
    assert M2_FINGERS % (2 * CASCODE_ROWS) == 0 and MC_FINGERS % (2 * CASCODE_ROWS) == 0, \
        "M2 and MC must fill the rows evenly"
    assert M3_FINGERS % 2 == 0, "M3 must be even"
    half = M2_FINGERS // (2 * CASCODE_ROWS)
    m2_runs = (half, half) if half % 2 else (half - 1, half + 1)
    mc_run = MC_FINGERS // CASCODE_ROWS
    cascode = chain((m2_runs[0], "g2", "vss", "cx"), (mc_run, "vcas", "cx", "dn"), (m2_runs[1], "g2", "cx", "vss"),
                    dummies=True)
    m1_x = 1.5
    y3 = top + 2.4
    y_a = y3 + 6.2
    cascode_pitch = CASCODE_W + 1.9
    m1, m1c, md1, input_ties = input_pair(sketch, m1_x, y_a, y3 + 2.5)
    rows_x = max(m1.x2, m1c.x2) + 1.6
    rows_width = len(cascode[0]) * pitch + SD
    m3_x = snap(rows_x + (1 + m2_runs[0] + mc_run / 2) * pitch - (M3_FINGERS + 2) * pitch / 2)
    m3 = finger_row(sketch, m3_x, y3, *chain((M3_FINGERS, "g3", "vss", "cx"), dummies=True), bars=("bottom",),
                    branch=("m3", 1))
    # cx carries each m2 run's current along the row into mc, so it gets the tallest strap
    rows = [finger_row(sketch, rows_x, y_a + k * cascode_pitch, *cascode, w=CASCODE_W, bars=("top", "bottom"),
                       heights=CASCODE_STRAPS, branch=("r2", 1 / CASCODE_ROWS)) for k in range(CASCODE_ROWS)]
    for row in rows:
        sketch.carry("m2", "met2", row.straps["cx"].y2 - row.straps["cx"].y1, 2 * CASCODE_ROWS)
    mcx = finger_row(sketch, m3.x2 + 0.65, y3 + 2.5, ["pd"], ["cx", "vss"], w=CLAMP_W)
    sketch.rect("met2", Box(m3.x2 - 0.5, mcx.straps["cx"].y1, mcx.straps["cx"].x2, mcx.straps["cx"].y2))

    # substrate taps between the rows; a p-tap keeps 0.235 from the poly contacts of the bars. The input
    # pair has its own strips, which reach the ring on the left, since its rows are taller
    left, right = rows_x - 1.05, rows_x + rows_width + 0.55
    strips = [Box(m3.x1 - 0.9, y3 - 1.4, mcx.x2 + 1.4, y3 - 0.9)]
    strips.append(tap_strip(sketch, Box(-0.7, y3 + FINGER_W + 0.9, right + 0.5, y3 + FINGER_W + 1.4)))
    strips += [tap_strip(sketch, Box(left, row.diff.y2 + 0.7, right + 0.5, row.diff.y2 + 1.2)) for row in rows]
    inputs = [tap_strip(sketch, Box(-0.7, row.diff.y2 + 0.7, left - 0.65, row.diff.y2 + 1.2)) for row in (m1, m1c)]
    posts = [tap_strip(sketch, Box(x1, low.y2, x1 + 0.5, high.y1))
             for x1, low, high in ((m3.x1 - 0.9, strips[0], strips[1]), (mcx.x2 + 0.9, strips[0], strips[1]),
                                   (md1.x1 - 1.4, strips[0], strips[1]))]
    for row, low, high in zip(rows, strips[1:], strips[2:]):
        sides_of_row = [tap_strip(sketch, Box(x1, low.y2, x1 + 0.5, high.y1)) for x1 in (left, right)]
        strap = sketch.rect("met2", Box(left, row.straps["vss"].y1, right + 0.5, row.straps["vss"].y2))
        for post in sides_of_row:
            drop(sketch, strap, post)
    strap = md1.straps["vss"]
    drop(sketch, sketch.rect("met2", Box(posts[2].x1, strap.y1, strap.x2, strap.y2)), posts[2])
    strap = m3.straps["vss"]
    drop(sketch, sketch.rect("met2", Box(posts[0].x1, strap.y1, m3.x1, strap.y2)), posts[0])
    strap = mcx.straps["vss"]
    drop(sketch, sketch.rect("met2", Box(strap.x1, strap.y1, posts[1].x2, strap.y2)), posts[1])

    # load resistors with a dummy at each end
    order = [0] + interdigitated(R1_UNITS, R2_UNITS) + [0]
    res_pitch = RES_W + 1.0
    channel = max(strip.y2 for strip in strips + inputs) + 0.5
    y_r = channel + 4.5
    heads = [resistor(sketch, m1_x + k * res_pitch, y_r) for k in range(len(order))]
    resistor_implants(sketch, Box(m1_x, y_r, m1_x + len(order) * res_pitch - 1.0, y_r + 2 * RES_HEAD + RES_L))
    gaps = [m1_x + k * res_pitch - 0.5 for k in range(1, len(order))]

    # followers on the right
    x_p = max(right + 2.4, m1_x + len(order) * res_pitch + 1.4)
    sides = {"p": follower(sketch, x_p, y3, "dp", "outp", "fdp")}
    sides["n"] = follower(sketch, sides["p"]["right"] + 5.1, y3, "dn", "outn", "fdn")

    # dp and dn on met4 in a channel below the resistors, both as long; each unit's lower head
    # reaches its line on met1
    far = max(x for x, _ in sides["n"]["gate"]) + 1.0
    bus = {"dp": sketch.rect("met4", Box(m1_x, channel, far, channel + 1.2)),
           "dn": sketch.rect("met4", Box(m1_x, channel + 1.6, far, channel + 4.2))}
    sketch.carry("r1", "met4", 1.2)
    sketch.carry("r2", "met4", 2.6)
    for unit, (lower, upper) in zip(order, heads):
        if unit:
            line = bus["dp" if unit == 1 else "dn"]
            branch, units = ("r1", R1_UNITS) if unit == 1 else ("r2", R2_UNITS)
            sketch.rect("met1", Box(lower.x1, line.y1, lower.x2, lower.y1 + 0.5))
            sketch.carry(branch, "met1", RES_W, units)
            sketch.stack(Box(lower.x1 + 0.35, line.y1, lower.x2 - 0.35, line.y2), "met1", "met4", branch, units)
        else:
            strip = sketch.rect("met2", Box(lower.x1, lower.y1, lower.x2, upper.y2))
            drop(sketch, strip, lower)
            drop(sketch, strip, upper)
    for side, net in (("p", "dp"), ("n", "dn")):
        for x, bars in sides[side]["gate"]:
            gate = vertical(sketch, x, min([b.y1 for b in bars] + [bus[net].y1]),
                            max([b.y2 for b in bars] + [bus[net].y2]), bars)
            up(sketch, overlap(gate, bus[net]))

    # vdd across the top: a bus from met1 to met5 under a wider met5 strap, which the switches
    # reach from their source pads
    y_v = max(heads[0][1].y2, sides["p"]["top"], sides["n"]["top"]) + 0.6
    vdd = sketch.stack(Box(0.5, y_v, sides["n"]["right"], y_v + 2.0), "met1", "met5", "vdd")
    vdd_strap = sketch.rect("met5", Box(0.5, y_v - 0.6, sides["n"]["right"], y_v + 2.4))
    sketch.carry("vdd", "met5", vdd_strap.y2 - vdd_strap.y1)
    for unit, (_, upper) in zip(order, heads):
        sketch.rect("met1", Box(upper.x1, upper.y2 - 0.2, upper.x2, vdd.y1 + 0.2))
        if unit:
            sketch.carry("r1" if unit == 1 else "r2", "met1", RES_W, R1_UNITS if unit == 1 else R2_UNITS)
    for side in sides.values():
        sketch.rect("met2", Box(side["vdd"].x1, side["vdd"].y1, side["vdd"].x2, vdd.y2))
        for pad in side["vdd_pads"]:
            sketch.rect("met5", Box(pad.x1, pad.y1, pad.x2, vdd_strap.y1 + 0.5))
            sketch.carry("follower", "met5", pad.x2 - pad.x1, len(side["vdd_pads"]))

    # m1 and m1c: rf_in on met4 down to the top plates, dp up to its bus
    strap = m1.straps["rf_in"]
    link = Box(spine.x1, spine.y1, mim_columns(0.2)[1] + 0.165, strap.y2)
    sketch.rect("met4", spine)
    sketch.rect("met4", link)
    dp_x = [x for x in gaps if x < m1c.x2 - 0.6]
    for x in dp_x:
        span = riser(sketch, "r1", len(dp_x), x, m1c.straps["dp"].y1, bus["dp"].y2, [m1c.straps["dp"]], 1.0)
        sketch.carry("r1", "via3", up(sketch, overlap(span, bus["dp"])).count, len(dp_x))
    sketch.carry("r1", "met2", m1c.straps["dp"].y2 - m1c.straps["dp"].y1, 2)
    vg1 = input_ties["vg1"]

    # g2: a strap over the array, joined to the upper g2 plates along their edges, to wide ties at
    # both ends of both rows; the signal crosses it into m2's gates, so its resistance adds noise
    upper = [p for p in plates["g2"] if p.y2 == top]
    g2_bars = [box for row in rows for net, box in row.bars if net == "g2"]
    g2_ties = [rows_x + 1.73, rows_x + rows_width - 1.73]
    g2 = sketch.rect("met3", Box(min(p.x1 for p in upper), top + 1.2, g2_ties[1] + 0.6, top + 2.2))
    for plate in upper:
        if plate.x1 < g2.x2 - 1.0:
            sketch.rect("met3", Box(plate.x1, top - 0.5, min(plate.x2, g2.x2), g2.y1))
    doubled = sketch.rect("met4", Box(link.x2 + 0.5, g2.y1, g2.x2, g2.y2))
    up(sketch, doubled)
    for x in g2_ties:
        vertical(sketch, x, g2.y1, max(b.y2 for b in g2_bars), g2_bars, width=2.0)

    # g3: a met2 riser from the plate between two cc3 units to the m3 bar
    g3_bar = m3.bars[0][1]
    g3 = sketch.rect("met2", Box(between.cx - 0.3, between.y2 - 3.0, between.cx + 0.3, g3_bar.y2))
    sketch.rect("met2", g3_bar.joined(Box(g3.x1, g3_bar.y1, g3.x2, g3_bar.y2)))
    sketch.cuts("via2", Box(g3.x1, g3.y1, g3.x2, between.y2), 0.2, 0.2, 0.085)

    # cx, dn and vcas ties over the mc run; dn rises in the gaps between resistors
    mc_x1, mc_x2 = rows_x + (1 + m2_runs[0]) * pitch, rows_x + (1 + m2_runs[0] + mc_run) * pitch
    dn_x = [x for x in gaps if max(m3.x1, mc_x1) + 1.0 < x < min(m3.x2, mc_x2) - 1.0]
    cx_x = [(a + b) / 2 for a, b in zip(dn_x, dn_x[1:])]
    vcas_x, cx_x = cx_x[1::2], cx_x[0::2]
    dn_straps = [row.straps["dn"] for row in rows]
    for x in dn_x:
        span = riser(sketch, "r2", len(dn_x), x, dn_straps[0].y1 - 0.1, bus["dn"].y2, dn_straps, 1.0)
        sketch.carry("r2", "via3", up(sketch, overlap(span, bus["dn"])).count, len(dn_x))
    cx_straps = [m3.straps["cx"]] + [row.straps["cx"] for row in rows]
    for x in cx_x:
        vertical(sketch, x, cx_straps[0].y1, cx_straps[-1].y2, cx_straps)
    vcas_bars = [box for row in rows for net, box in row.bars if net == "vcas"]
    vcas = [vertical(sketch, x, min(b.y1 for b in vcas_bars), max(b.y2 for b in vcas_bars), vcas_bars) for x in vcas_x]

    # m1c gates to the first mc tie, on met4 halfway between the vss pads of the second and third rows
    middle = (rows[1].straps["vss"].cy + rows[2].straps["vss"].cy) / 2
    line = sketch.rect("met4", Box(input_ties["vcas"].x1, middle - 0.3, vcas[0].x2, middle + 0.3))
    for tie_box in (input_ties["vcas"], vcas[0]):
        up(sketch, overlap(tie_box, line))

    # pd and vbf on met4; the pd line starts at the d1 clamp and passes over m3 to the cx clamp
    md1_bar, mcx_bar = md1.bars[0][1], mcx.bars[0][1]
    assert md1_bar.y1 == mcx_bar.y1, "the clamps on d1 and cx must share one pd line"
    pd = sketch.rect("met4", Box(md1_bar.x1, mcx_bar.y1, sides["n"]["right"], mcx_bar.y2))
    for bar in (md1_bar, mcx_bar):
        sketch.stack(bar.grown(0.1, 0), "met2", "met4")
    for side in sides.values():
        sketch.stack(side["pd_clamp"].grown(0.1, 0), "met2", "met4")
        up(sketch, overlap(side["pd"], pd))
    vbf = sketch.rect("met4", Box(sides["p"]["vbf"].x1, y3 + ROW_PITCH + 2.55, sides["n"]["vbf"].x2,
                                  y3 + ROW_PITCH + 3.15))
    for side in sides.values():
        up(sketch, overlap(side["vbf"], vbf))

    # vss: every m2 run, m3 and the tails rise to one met5 plate over the rows; m2's runs carry
    # equal shares, and the port sits among them, so m2's replica sees m2's source potential
    runs = [(rows_x + pitch, rows_x + (1 + m2_runs[0]) * pitch + SD),
            (rows_x + (1 + m2_runs[0] + mc_run) * pitch, rows_x + rows_width - pitch)]
    blocked = [(x - 1.0, x + 1.0) for x in g2_ties]
    pads = []
    for row in rows:
        for low, high in runs:
            spans = [span for span in free_spans(low, high, blocked) if span[1] - span[0] >= 1.42]
            pads += [supply_stack(sketch, row.straps["vss"], x1, x2, 1.42, "r2", 2 * CASCODE_ROWS * len(spans))
                     for x1, x2 in spans]
    strap = m3.straps["vss"]
    supply_stack(sketch, strap, m3.x1 + pitch, m3.x2 - pitch, 1.42, "m3", 1)
    tails = [row for side in sides.values() for row in side["tails"]]
    plate = sketch.rect("met5", Box(rows_x - 0.3, min(row.straps["vss"].y1 for row in tails + [m3]),
                                    sides["n"]["right"], max(box.y2 for box in pads + [row.straps["vss"] for row in tails])))
    sketch.carry("vss", "met5", plate.y2 - plate.y1)
    centre = sum(row.straps["vss"].cy for row in rows) / len(rows)
    vss = Box(rows_x + rows_width / 2 - 0.5, centre - 0.5, rows_x + rows_width / 2 + 0.5, centre + 0.5)
    resistors = Box(m1_x, vdd_strap.y1, m1_x + len(order) * res_pitch - 1.0, vdd_strap.y2)

    # substrate ring; every vss tap must reach it by metal, so a strip runs below the rows from side to side
    edge = max([sides["n"]["right"]] + [p.x2 for p in plates["g2"] + plates["g3"]])
    ring = tap_ring(sketch, Box(0, 0, edge, vdd_strap.y2).grown(1.2))
    tap_strip(sketch, Box(ring[2].x2, strips[0].y1, ring[3].x1, strips[0].y2))

    # ports
    for layer, name, box in (("met4", "rf_in", input_ties["rf_in"]), ("met3", "vg1", vg1), ("met3", "g2", g2),
                             ("met2", "g3", g3),
                             ("met3", "vcas", vcas[0]), ("met4", "vbf", vbf), ("met4", "pd", pd),
                             ("met3", "outp", sides["p"]["out"][0]), ("met3", "outn", sides["n"]["out"][0]),
                             ("met5", "vdd", resistors), ("met5", "vss", vss)):
        sketch.label(layer, name, box)


# unit devices alone, each with its own schematic in layout/units

def tied(sketch, row, net, tap):
    strap = row.straps[net]
    reach = sketch.rect("met2", Box(tap.x1, strap.y1, max(strap.x2, row.x1), strap.y2))
    drop(sketch, reach, tap)


def unit_cells():
    cells = {}

    sketch = cells["unit_nfet"] = Sketch("unit_nfet")
    row = finger_row(sketch, 0, 0, *chain((2, "g", "vss", "d"), dummies=True), bars=("top", "bottom"))
    tap = tap_strip(sketch, Box(-0.9, 0, -0.4, FINGER_W))
    tied(sketch, row, "vss", tap)
    upper, lower = (strap for _, strap in row.bars)
    tie(sketch, [upper, lower], Box(upper.x1, lower.y1, upper.x1 + 0.5, upper.y2))
    for layer, name, box in (("met2", "d", row.straps["d"]), ("met2", "g", upper), ("met1", "vss", tap)):
        sketch.label(layer, name, box)

    sketch = cells["unit_tail"] = Sketch("unit_tail")
    row = finger_row(sketch, 0, 0, *chain((2, "g", "vss", "d")), l=TAIL_L)
    tap = tap_strip(sketch, Box(-0.9, 0, -0.4, FINGER_W))
    tied(sketch, row, "vss", tap)
    for layer, name, box in (("met2", "d", row.straps["d"]), ("met2", "g", row.bars[0][1]), ("met1", "vss", tap)):
        sketch.label(layer, name, box)

    sketch = cells["unit_input"] = Sketch("unit_input")
    m1, m1c, md1, ties = input_pair(sketch, 0, 0, -3.7)
    tap = tap_strip(sketch, Box(-0.9, md1.diff.y1, -0.4, ROW_PITCH + FINGER_W))
    tied(sketch, md1, "vss", tap)
    for layer, name, box in (("met2", "rf_in", m1.straps["rf_in"]), ("met2", "dp", m1c.straps["dp"]),
                             ("met3", "vg1", ties["vg1"]), ("met3", "vcas", ties["vcas"]),
                             ("met2", "pd", md1.bars[0][1]), ("met1", "vss", tap)):
        sketch.label(layer, name, box)

    sketch = cells["unit_cascode"] = Sketch("unit_cascode")
    row = finger_row(sketch, 0, 0, *chain((3, "g2", "vss", "cx"), (2, "vcas", "cx", "dn"), (3, "g2", "cx", "vss"),
                                          dummies=True), w=CASCODE_W, bars=("top", "bottom"), heights=CASCODE_STRAPS)
    tap = tap_strip(sketch, Box(-0.9, 0, -0.4, CASCODE_W))
    tied(sketch, row, "vss", tap)

    # the 0.3 um vss strap runs past the last column, as in the core, to enclose its via1
    strap = row.straps["vss"]
    sketch.rect("met2", Box(strap.x2 - 0.5, strap.y1, strap.x2 + 0.5, strap.y2))
    g2 = [strap for net, strap in row.bars if net == "g2"]
    vcas = [strap for net, strap in row.bars if net == "vcas"]
    high = max(b.y2 for b in g2) + 0.8
    for bars, x1, y2 in ((g2, g2[0].x1, high), (g2, g2[-1].x2 - 0.5, high), (vcas, vcas[0].x1, vcas[0].y2)):
        tie(sketch, bars, Box(x1, min(b.y1 for b in bars), x1 + 0.5, y2))
    sketch.rect("met3", Box(g2[0].x1, high - 0.5, g2[-1].x2, high))
    for layer, name, box in (("met2", "cx", row.straps["cx"]), ("met2", "dn", row.straps["dn"]), ("met2", "g2", g2[0]),
                             ("met2", "vcas", vcas[0]), ("met1", "vss", tap)):
        sketch.label(layer, name, box)

    sketch = cells["unit_clamp"] = Sketch("unit_clamp")
    row = finger_row(sketch, 0, 0, ["g"], ["vss", "d"], w=CLAMP_W)
    tap = tap_strip(sketch, Box(-1.3, -0.5, -0.8, CLAMP_W + 0.5))
    tied(sketch, row, "vss", tap)
    for layer, name, box in (("met2", "d", row.straps["d"]), ("met2", "g", row.bars[0][1]), ("met1", "vss", tap)):
        sketch.label(layer, name, box)

    sketch = cells["unit_pfet"] = Sketch("unit_pfet")
    row = finger_row(sketch, 0, 0, *chain((2, "g", "vdd", "d")), l=SWITCH_L, pmos=True)
    tap = tap_strip(sketch, Box(-0.9, 0, -0.4, FINGER_W), "n")
    sketch.rect("nwell", Box(tap.x1 - 0.18, -0.18, row.x2 + 0.18, FINGER_W + 0.18))
    tied(sketch, row, "vdd", tap)
    ptap = tap_strip(sketch, Box(-0.9, -2.0, row.x2, -1.5))
    for layer, name, box in (("met2", "d", row.straps["d"]), ("met2", "g", row.bars[0][1]), ("met1", "vdd", tap),
                             ("met1", "vss", ptap)):
        sketch.label(layer, name, box)

    sketch = cells["unit_follower"] = Sketch("unit_follower")
    hole, ring = isolated_well(sketch, Box(0, 0, 6.0, 8.0))
    body = tap_strip(sketch, Box(hole.x1 + 0.3, hole.y1 + 0.4, hole.x1 + 0.8, hole.y2 - 0.4))
    row = finger_row(sketch, body.x2 + 0.4, hole.y1 + 1.2, *chain((2, "g", "s", "d")))
    tied(sketch, row, "s", body)
    outside = tap_strip(sketch, Box(-3.0, 0, -2.5, 8.0))
    for layer, name, box in (("met2", "d", row.straps["d"]), ("met2", "s", row.straps["s"]),
                             ("met2", "g", row.bars[0][1]), ("met1", "vdd", ring[0]), ("met1", "vss", outside)):
        sketch.label(layer, name, box)

    sketch = cells["unit_resistor"] = Sketch("unit_resistor")
    pitch = RES_W + 1.0
    heads = [resistor(sketch, k * pitch, 0) for k in range(3)]
    resistor_implants(sketch, Box(0, 0, 2 * pitch + RES_W, 2 * RES_HEAD + RES_L))
    for lower, upper in (heads[0], heads[2]):
        strip = sketch.rect("met2", Box(lower.x1, lower.y1, lower.x2, upper.y2))
        drop(sketch, strip, lower)
        drop(sketch, strip, upper)
    bus = sketch.rect("met1", Box(0, heads[0][1].y2, 2 * pitch + RES_W, heads[0][1].y2 + 0.5))
    for _, upper in heads:
        sketch.rect("met1", Box(upper.x1, upper.y2 - 0.1, upper.x2, bus.y1))
    ptap = tap_strip(sketch, Box(0, -1.5, 2 * pitch + RES_W, -1.0))
    for layer, name, box in (("met1", "a", heads[1][0]), ("met1", "b", bus), ("met1", "vss", ptap)):
        sketch.label(layer, name, box)

    sketch = cells["unit_mim"] = Sketch("unit_mim")
    step = MIM_SIDE + 1.2
    bands = [mim(sketch, k * step, 0) for k in range(2)]
    sketch.rect("met3", Box(-0.2, -0.2, step + MIM_SIDE + 0.2, MIM_SIDE + 0.2))
    sketch.rect("met4", bands[0][0].joined(bands[1][0]))
    contact = sketch.stack(Box(-2.0, 2.0, -0.2, 4.0), "met2", "met3")
    sketch.rect("met3", Box(contact.x1, contact.y1, 0, contact.y2))
    sketch.label("met4", "t", bands[0][0])
    sketch.label("met2", "b", contact)
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the kisbal core, or its unit devices alone.")
    parser.add_argument("-o", "--output", default="build/layout/kisbal_core.gds")
    parser.add_argument("--units", metavar="FOLDER", help="write each unit device to FOLDER/NAME.gds instead")
    args = parser.parse_args(argv)
    if args.units:
        os.makedirs(args.units, exist_ok=True)
        for name, sketch in unit_cells().items():
            sketch.layout.write(os.path.join(args.units, name + ".gds"))
        return 0
    sketch = Sketch("kisbal_core")
    core(sketch)
    problems = shortfalls(sketch.carried, CURRENTS_MA)
    if problems:
        for problem in problems:
            print(f"kisbal_core: {problem}", file=sys.stderr)
        print(f"kisbal_core: {len(problems)} dc paths fall short, no GDS written", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    sketch.layout.write(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
