import math

import klayout.db as db

# LAYERS
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "polyres": (66, 13),
    "rpm": (86, 20),
}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# CUTS
# size, space, and enclosure by the metal below and the metal above
CUTS = {
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.09),
    "via4": (0.80, 0.80, 0.19, 0.31),
}
# least enclosure by either metal, and the enclosure needed on one pair of opposite sides
CUT_MARGINS = {
    "mcon": (0.03, 0.06),
    "via": (0.055, 0.085),
    "via2": (0.065, 0.085),
    "via3": (0.065, 0.09),
    "via4": (0.31, 0.31),
}
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3", "met4": "via4"}

# smallest square pad on each metal that holds the cuts above and below
PAD = {"li": 0.33, "met1": 0.32, "met2": 0.37, "met3": 0.5, "met4": 0.5, "met5": 1.6}

GRID = 0.005
SD_LENGTH = 0.29


def snap(value):
    """Round a coordinate in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


class Box:
    """Axis-aligned rectangle in um, used for terminals and outlines."""

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1 = min(x1, x2), min(y1, y2)
        self.x2, self.y2 = max(x1, x2), max(y1, y2)

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def grown(self, dx, dy=None):
        """The box grown by dx sideways and dy (default dx) up and down."""
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def joined(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1),
                   max(self.x2, other.x2), max(self.y2, other.y2))

    def __repr__(self):
        return f"Box({self.x1:.3f}, {self.y1:.3f}, {self.x2:.3f}, {self.y2:.3f})"


class Canvas:
    """A cell being drawn, with its layers looked up by name."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.indexes = {}

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        key = (number, default if datatype is None else datatype)
        if key not in self.indexes:
            self.indexes[key] = self.layout.layer(*key)
        return self.indexes[key]

    def rect(self, name, box, datatype=None):
        """Draw a rectangle on a layer; the corners are snapped to the grid."""
        shape = db.DBox(snap(box.x1), snap(box.y1), snap(box.x2), snap(box.y2))
        self.cell.shapes(self.layer(name, datatype)).insert(shape)
        return box

    def region(self, name):
        """The merged shapes of one layer, in database units."""
        return db.Region(self.cell.begin_shapes_rec(self.layer(name)))

    def replace(self, name, region):
        """Replace every shape of a layer with a region."""
        self.cell.shapes(self.layer(name)).clear()
        self.cell.shapes(self.layer(name)).insert(region)

    def close_gaps(self, name, gap):
        """Fill notches and gaps under `gap` um on a layer, as implant and well rules need."""
        half = int(round(gap * 500)) + 1
        region = self.region(name).merged()
        closed = region.sized(half).sized(-half)
        self.replace(name, closed.merged())


def cut_positions(start, end, size, space):
    """Left edges of as many cuts as fit in [start, end], centred there."""
    count = int(math.floor((end - start + space) / (size + space) + 1e-9))
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = snap(start + (end - start - span) / 2)
    return [snap(first + index * (size + space)) for index in range(count)]


def cut_array(canvas, name, box, size, space):
    """Fill a box with an array of square cuts; returns the number drawn."""
    xs = cut_positions(box.x1, box.x2, size, space)
    ys = cut_positions(box.y1, box.y2, size, space)
    for x in xs:
        for y in ys:
            canvas.rect(name, Box(x, y, x + size, y + size))
    return len(xs) * len(ys)


def vias(canvas, box, bottom, top):
    """Connect metal `bottom` to metal `top` over a box, with every metal between drawn on it.

    A box as narrow as a source/drain strip (0.29 um) takes a via when it is long enough the
    other way; metals above met2 must still meet their minimum area."""
    low, high = METALS.index(bottom), METALS.index(top)
    for index in range(low, high + 1):
        canvas.rect(METALS[index], box)
    for index in range(low, high):
        cut = CUT_ABOVE[METALS[index]]
        size, space = CUTS[cut][:2]
        least, one_way = CUT_MARGINS[cut]
        margin_x = one_way if box.width - 2 * one_way >= size - 1e-9 else least
        margin_y = one_way if box.height - 2 * one_way >= size - 1e-9 else least
        if margin_x == least and margin_y == least:
            raise ValueError(f"{cut} does not fit in {box}")
        count = cut_array(canvas, cut, box.grown(-margin_x, -margin_y), size, space)
        if count == 0:
            raise ValueError(f"{cut} does not fit in {box}")
    return box


def via_point(canvas, x, y, bottom, top):
    """A single via stack centred on (x, y), sized for the metals it joins."""
    low, high = METALS.index(bottom), METALS.index(top)
    size = max(PAD[METALS[index]] for index in range(low, high + 1))
    return vias(canvas, Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2), bottom, top)


def wire(canvas, layer, x1, y1, x2, y2, width):
    """A straight horizontal or vertical wire with square ends half a width long."""
    half = width / 2
    if abs(y1 - y2) < 1e-9:
        box = Box(min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    elif abs(x1 - x2) < 1e-9:
        box = Box(x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    else:
        raise ValueError("wires run straight")
    return canvas.rect(layer, box)


def path(canvas, layer, points, width):
    """A Manhattan wire through a list of points."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        wire(canvas, layer, x1, y1, x2, y2, width)


def label(canvas, layer, text, box):
    """Mark a port: the text on the metal's label layer and a pin shape over the box."""
    x, y = snap(box.cx), snap(box.cy)
    for datatype in (5, 16):
        canvas.cell.shapes(canvas.layer(layer, datatype)).insert(db.DText(text, db.DTrans(x, y)))
    canvas.rect(layer, box, 16)


# TRANSISTORS
class Mos:
    """Terminals of a drawn transistor: sd[i] and gate are met1 boxes, outline holds every layer."""

    def __init__(self, sd, gate, diff, outline):
        self.sd = sd
        self.gate = gate
        self.diff = diff
        self.outline = outline


MOS_KINDS = {
    "nfet_01v8": ("nsdm", None),
    "pfet_01v8": ("psdm", None),
    "pfet_01v8_lvt": ("psdm", "lvtn"),
    "nfet_g5v0d10v5": ("nsdm", None),
    "pfet_g5v0d10v5": ("psdm", None),
}


def mos(canvas, x, y, kind, w, l, fingers=1, gate_side="top", sd_length=SD_LENGTH):
    """Draw a transistor with its diffusion's lower left corner at (x, y).

    Fingers share diffusion: source/drain strips sd[0] .. sd[fingers] alternate, and every
    gate is joined by one poly bar with a met1 contact head on the top or bottom side.
    Wells are left to the caller."""
    implant, threshold = MOS_KINDS[kind]
    length = fingers * l + (fingers + 1) * sd_length
    diff = canvas.rect("diff", Box(x, y, x + length, y + w))
    canvas.rect(implant, diff.grown(0.125))

    # source and drain strips
    sd = []
    for index in range(fingers + 1):
        x1 = x + index * (sd_length + l)
        strip = Box(x1, y, x1 + sd_length, y + w)
        middle = snap(strip.cx - 0.085)
        ys = cut_positions(y + 0.04, y + w - 0.04, 0.17, 0.17)
        for cut_y in ys:
            canvas.rect("licon", Box(middle, cut_y, middle + 0.17, cut_y + 0.17))
        li = canvas.rect("li", Box(middle, ys[0] - 0.08, middle + 0.17, ys[-1] + 0.25))
        mcons = cut_positions(li.y1, li.y2, 0.17, 0.19)
        for cut_y in mcons:
            canvas.rect("mcon", Box(middle, cut_y, middle + 0.17, cut_y + 0.17))
        metal = Box(strip.x1, mcons[0] - 0.06, strip.x2, mcons[-1] + 0.23)
        sd.append(canvas.rect("met1", metal))

    # gates and their poly bar
    gates = []
    for index in range(fingers):
        x1 = x + sd_length + index * (sd_length + l)
        gates.append(Box(x1, y - 0.13, x1 + l, y + w + 0.13))
    bar_x1, bar_x2 = gates[0].x1, gates[-1].x2
    if bar_x2 - bar_x1 < 0.33:
        middle = (bar_x1 + bar_x2) / 2
        bar_x1, bar_x2 = snap(middle - 0.165), snap(middle + 0.165)
    if gate_side == "top":
        cut_y = y + w + 0.30
        bar = Box(bar_x1, cut_y - 0.08, bar_x2, cut_y + 0.25)
        for index, gate in enumerate(gates):
            gates[index] = Box(gate.x1, gate.y1, gate.x2, bar.y1)
    else:
        cut_y = y - 0.47
        bar = Box(bar_x1, cut_y - 0.08, bar_x2, cut_y + 0.25)
        for index, gate in enumerate(gates):
            gates[index] = Box(gate.x1, bar.y2, gate.x2, gate.y2)
    for gate in gates:
        canvas.rect("poly", gate)
    canvas.rect("poly", bar)

    # gate contact head
    xs = cut_positions(bar.x1 + 0.05, bar.x2 - 0.05, 0.17, 0.17)
    for cut_x in xs:
        canvas.rect("licon", Box(cut_x, cut_y, cut_x + 0.17, cut_y + 0.17))
    row = Box(xs[0], cut_y, xs[-1] + 0.17, cut_y + 0.17)
    canvas.rect("npc", row.grown(0.1))
    li = canvas.rect("li", row.grown(0.08, 0.04))
    mcons = cut_positions(li.x1, li.x2, 0.17, 0.19)
    for cut_x in mcons:
        canvas.rect("mcon", Box(cut_x, cut_y, cut_x + 0.17, cut_y + 0.17))
    head = canvas.rect("met1", Box(mcons[0] - 0.06, cut_y - 0.06, mcons[-1] + 0.23, cut_y + 0.23))

    outline = diff.grown(0.125).joined(bar).joined(head).joined(row.grown(0.1))
    if threshold:
        canvas.rect(threshold, diff.joined(Box(gates[0].x1, gates[0].y1, gates[-1].x2, gates[-1].y2)).grown(0.18))
        outline = outline.joined(diff.grown(0.18))
    return Mos(sd, head, diff, outline)


def nfet_01v8(canvas, x, y, w, l, fingers=1, gate_side="top"):
    """An nfet_01v8 (thin oxide, nominal threshold) in the p-well or substrate."""
    return mos(canvas, x, y, "nfet_01v8", w, l, fingers, gate_side)


def pfet_01v8(canvas, x, y, w, l, fingers=1, gate_side="top"):
    """A pfet_01v8; the caller draws the n-well round it (at least 0.18 um past its diffusion)."""
    return mos(canvas, x, y, "pfet_01v8", w, l, fingers, gate_side)


def pfet_01v8_lvt(canvas, x, y, w, l, fingers=1, gate_side="top"):
    """A pfet_01v8_lvt (LVTN over the device); the caller draws the n-well."""
    return mos(canvas, x, y, "pfet_01v8_lvt", w, l, fingers, gate_side)


# THICK-OXIDE TRANSISTORS
# The hvi marker stands 0.185 um round thick-oxide diffusion, and HVNTM as far round the
# diffusion of an nfet, as in the GDS that Magic writes.
THICK_MARGIN = 0.185
THICK_WELL_ENCLOSURE = 0.33
THICK_TAP_SPACE = 0.35
DEEP_NWELL_SPACE = 4.5


def thick_oxide(canvas, device, tip=False):
    """Put a drawn transistor under the hvi marker, with HVNTM over it when `tip` is set."""
    marker = canvas.rect("hvi", device.diff.grown(THICK_MARGIN))
    if tip:
        canvas.rect("hvntm", marker)
    device.outline = device.outline.joined(marker)
    return device


def nfet_g5v0d10v5(canvas, x, y, w, l, fingers=1, gate_side="top"):
    """An nfet_g5v0d10v5 (thick oxide, L at least 0.5 um) in the p-well or substrate.

    Other thick-oxide diffusion keeps 0.3 um from its diffusion, a p-tap 0.37 um and an n-well
    0.34 um. Call finish_thick_oxide once the cell is drawn."""
    return thick_oxide(canvas, mos(canvas, x, y, "nfet_g5v0d10v5", w, l, fingers, gate_side), tip=True)


def pfet_g5v0d10v5(canvas, x, y, w, l, fingers=1, gate_side="top"):
    """A pfet_g5v0d10v5 (thick oxide, L at least 0.5 um); the caller draws its n-well with
    thick_oxide_well, at least 0.33 um past its diffusion. Any p-tap keeps 0.76 um from it."""
    return thick_oxide(canvas, mos(canvas, x, y, "pfet_g5v0d10v5", w, l, fingers, gate_side))


def thick_oxide_tap(canvas, box, kind):
    """A tap as tap() draws it, under the hvi marker. An n-well encloses such an n-tap by 0.33 um."""
    canvas.rect("hvi", box.grown(THICK_MARGIN))
    return tap(canvas, box, kind)


def thick_oxide_well(canvas, box):
    """An n-well for thick-oxide devices, wholly under the hvi marker as the deck requires.

    It keeps 2 um from every other n-well."""
    canvas.rect("hvi", box)
    return canvas.rect("nwell", box)


def finish_thick_oxide(canvas):
    """Merge hvi and HVNTM shapes closer than their 0.7 um spacing, and keep HVNTM 0.185 um off p-taps."""
    canvas.close_gaps("hvi", 0.7)
    canvas.close_gaps("hvntm", 0.7)
    margin = int(round(THICK_MARGIN / canvas.layout.dbu))
    ptaps = (canvas.region("tap") & canvas.region("psdm")).sized(margin)
    canvas.replace("hvntm", (canvas.region("hvntm") - ptaps).merged())


def tie_dummy(canvas, device, side="top"):
    """Short a dummy's gate, sources and drains together on met1, so that LVS drops it."""
    for strip in device.sd:
        if side == "top":
            canvas.rect("met1", Box(strip.x1, strip.y1, strip.x2, device.gate.y2))
        else:
            canvas.rect("met1", Box(strip.x1, device.gate.y1, strip.x2, strip.y2))
    canvas.rect("met1", Box(device.sd[0].x1, device.gate.y1, device.sd[-1].x2, device.gate.y2))


# TAPS AND WELLS
def tap(canvas, box, kind):
    """A substrate or p-well tap (kind "p") or an n-well tap (kind "n") up to met1.

    The box is the tap diffusion, at least 0.41 um in each direction."""
    canvas.rect("tap", box)
    canvas.rect("psdm" if kind == "p" else "nsdm", box.grown(0.125))
    cut_array(canvas, "licon", box.grown(-0.12), 0.17, 0.17)
    li = canvas.rect("li", box.grown(-0.04))
    cut_array(canvas, "mcon", li.grown(-0.03), 0.17, 0.19)
    return canvas.rect("met1", box)


def tap_ring(canvas, outer, width, kind):
    """A ring of taps whose outer edge is `outer`; returns the four met1 sides (bottom, top, left, right)."""
    bottom = tap(canvas, Box(outer.x1, outer.y1, outer.x2, outer.y1 + width), kind)
    top = tap(canvas, Box(outer.x1, outer.y2 - width, outer.x2, outer.y2), kind)
    left = tap(canvas, Box(outer.x1, outer.y1 + width, outer.x1 + width, outer.y2 - width), kind)
    right = tap(canvas, Box(outer.x2 - width, outer.y1 + width, outer.x2, outer.y2 - width), kind)

    # close the li gaps where the sides meet
    inner = outer.grown(-0.04)
    band = width - 0.08
    canvas.rect("li", Box(inner.x1, inner.y1, inner.x1 + band, inner.y2))
    canvas.rect("li", Box(inner.x2 - band, inner.y1, inner.x2, inner.y2))
    return bottom, top, left, right


def nwell(canvas, box):
    """An n-well rectangle."""
    return canvas.rect("nwell", box)


class Island:
    """A deep n-well island: the inner p-well region, the n-well ring's taps and the drawn wells."""

    def __init__(self, pwell, dnwell, ring_outer, ring_inner, ring_taps, pwell_taps):
        self.pwell = pwell
        self.dnwell = dnwell
        self.ring_outer = ring_outer
        self.ring_inner = ring_inner
        self.ring_taps = ring_taps
        self.pwell_taps = pwell_taps


ISLAND_RING = 1.43
ISLAND_OVERHANG = 0.4
ISLAND_TAP = 0.41


def deep_nwell_island(canvas, devices):
    """A p-well in deep n-well round the box `devices`, with a p-tap ring for the p-well and an
    n-well ring over the deep n-well's edge with its own n-tap ring.

    The n-well overlaps the deep n-well by 1.03 um inside and 0.4 um outside. Devices inside
    must keep 0.34 um (n-diffusion) from the p-tap ring's inner edge."""
    ptap_outer = devices.grown(0.34 + ISLAND_TAP)
    hole = ptap_outer.grown(0.3)
    dnwell = canvas.rect("dnwell", hole.grown(ISLAND_RING - ISLAND_OVERHANG))
    ring_outer = dnwell.grown(ISLAND_OVERHANG)
    for side in (Box(ring_outer.x1, ring_outer.y1, ring_outer.x2, hole.y1),
                 Box(ring_outer.x1, hole.y2, ring_outer.x2, ring_outer.y2),
                 Box(ring_outer.x1, hole.y1, hole.x1, hole.y2),
                 Box(hole.x2, hole.y1, ring_outer.x2, hole.y2)):
        canvas.rect("nwell", side)
    ring_taps = tap_ring(canvas, ring_outer.grown(-(ISLAND_RING - ISLAND_TAP) / 2), ISLAND_TAP, "n")
    pwell_taps = tap_ring(canvas, ptap_outer, ISLAND_TAP, "p")
    return Island(ptap_outer, dnwell, ring_outer, hole, ring_taps, pwell_taps)


def tie_island_ring(canvas, island, width=0.4):
    """Join the island's n-well ring to its p-tap ring on met1 across the left and right sides.

    The deep n-well then sits at the p-well's potential (VSS), so neither of its junctions is
    biased."""
    for ring, inner in ((island.ring_taps[2], island.pwell_taps[2]), (island.ring_taps[3], island.pwell_taps[3])):
        y = snap(inner.cy)
        canvas.rect("met1", Box(min(ring.x1, inner.x1), y - width / 2, max(ring.x2, inner.x2), y + width / 2))


# CAPACITORS
class Mim:
    """Terminals of a MIM capacitor: top (met4 over the via3 rows) and bottom (met3 plate)."""

    def __init__(self, top, bottom, capm):
        self.top = top
        self.bottom = bottom
        self.capm = capm


def cap_mim_m3_1(canvas, x, y, w, l, margin=0.5, rows=3):
    """A cap_mim_m3_1 of w by l um with its top plate's lower left corner at (x, y).

    The met3 bottom plate extends `margin` um past the top plate; the top plate is reached by
    `rows` rows of via3 along its upper edge, under a met4 strip. Unrelated met3 must stay
    1.34 um clear of the top plate."""
    capm = canvas.rect("capm", Box(x, y, x + w, y + l))
    bottom = canvas.rect("met3", capm.grown(margin))
    band = Box(x + 0.14, y + l - 0.14 - rows * 0.4 + 0.2, x + w - 0.14, y + l - 0.14)
    cut_array(canvas, "via3", band, 0.2, 0.2)
    top = canvas.rect("met4", band.grown(0.09))
    return Mim(top, bottom, capm)


# OUTLINE
def joined(boxes):
    """The smallest box round a list of boxes."""
    box = boxes[0]
    for other in boxes[1:]:
        box = box.joined(other)
    return box


def bounding_box(canvas):
    """The cell's bounding box in um."""
    box = canvas.cell.dbbox()
    return Box(box.left, box.bottom, box.right, box.top)


# WELL JUNCTIONS
def nwell_junctions(layout, cell, prefix, boxes, name_of):
    """Junctions of a cell's drawn n-wells to the substrate, largest well first, with areas in
    um^2 and perimeters in um; returns them with the merged n-well and deep n-well regions.

    `boxes` lists (key, box) with a box inside each n-well that is not a deep n-well's ring,
    and name_of(key) gives that well's instance name, cathode and description. Only the part
    of a ring outside its deep n-well faces the substrate, and the ring is tied to VSS."""
    nwell = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["nwell"]))).merged()
    dnwell = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["dnwell"]))).merged()
    area = layout.dbu ** 2
    length = layout.dbu

    junctions = []
    for polygon in sorted(nwell.each(), key=lambda polygon: -polygon.area()):
        piece = db.Region(polygon)
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        if not piece.interacting(dnwell).is_empty():
            junctions.append({
                "name": f"{prefix}_nw_ring", "model": "sky130_fd_pr__model__parasitic__diode_ps2nw",
                "anode": "VSS", "cathode": "VSS", "area": (piece - dnwell).area() * area,
                "perim": hull.perimeter() * length, "about": "n-well ring of the deep n-well, outside it"})
            continue
        key = next(key for key, box in boxes
                   if not piece.interacting(db.Region(db.DBox(box.x1, box.y1, box.x2, box.y2).to_itype(layout.dbu))).is_empty())
        name, cathode, about = name_of(key)
        junctions.append({
            "name": name, "model": "sky130_fd_pr__model__parasitic__diode_ps2nw",
            "anode": "VSS", "cathode": cathode, "area": piece.area() * area,
            "perim": hull.perimeter() * length, "about": about})
    return junctions, nwell, dnwell


def island_junctions(prefix, nwell, dnwell, dbu, about, pwell_net="VSS"):
    """Junctions of a deep n-well island tied to VSS: its p-well to the deep n-well and the deep
    n-well to the substrate, with areas in um^2 and perimeters in um. `about` describes the
    devices that the p-well holds.

    A p-well on a net other than VSS (VNEG) takes the kit's junction without its series
    resistance, through which the transient loses charge on a node other than ground."""
    pwell = dnwell - nwell
    model = "pw2dn" if pwell_net == "VSS" else "pw2dn_noresistor"
    return [
        {"name": f"{prefix}_pw", "model": f"sky130_fd_pr__model__parasitic__diode_{model}",
         "anode": pwell_net, "cathode": "VSS", "area": pwell.area() * dbu ** 2,
         "perim": pwell.perimeter() * dbu, "about": f"p-well round {about}"},
        {"name": f"{prefix}_dnw", "model": "sky130_fd_pr__model__parasitic__diode_ps2dn",
         "anode": "VSS", "cathode": "VSS", "area": dnwell.area() * dbu ** 2,
         "perim": dnwell.perimeter() * dbu, "about": "deep n-well round that p-well"},
    ]


# RESISTORS
RES_HEAD = 2.08
RES_CONTACT = 2.16
RPM_WIDTH = 1.27


def res_high_po(canvas, x, y, l, w=0.35, vertical=True):
    """Draw a straight sky130_fd_pr__res_high_po of w by l um with its poly's lower left corner
    at (x, y), running up (vertical) or to the right.

    The POLYRES marker is exactly l long and each end holds a 0.19 by 2.0 um licon that starts
    at the marker's edge, which is the length that Magic extracts. The poly is 2 * 2.08 um
    longer than l. RPM is drawn at least 1.27 um wide round the poly, so neighbours at a pitch
    under 1.27 um share it and others keep their RPM 0.84 um apart. Other poly and diffusion
    must stay 0.48 um from the resistor's poly. The body terminal is the well or substrate
    below. Returns the met1 boxes of the two ends, lower or left end first."""

    def place(along1, across1, along2, across2):
        if vertical:
            return Box(x + across1, y + along1, x + across2, y + along2)
        return Box(x + along1, y + across1, x + along2, y + across2)

    total = l + 2 * RES_HEAD
    poly = canvas.rect("poly", place(0.0, 0.0, total, w))
    canvas.rect("polyres", place(RES_HEAD, 0.0, RES_HEAD + l, w))
    canvas.rect("psdm", poly.grown(0.11))
    canvas.rect("npc", poly.grown(0.095))
    rpm = max(RPM_WIDTH, w + 0.4)
    canvas.rect("rpm", place(-0.2, (w - rpm) / 2, total + 0.2, (w + rpm) / 2))

    # end contacts
    ends = []
    for start in (0.0, total - RES_CONTACT):
        head = place(start, 0.0, start + RES_CONTACT, w)
        for across in cut_positions(0.08, w - 0.08, 0.19, 0.52):
            canvas.rect("licon", place(start + 0.08, across, start + RES_CONTACT - 0.08, across + 0.19))
        canvas.rect("li", head)
        cut_array(canvas, "mcon", head.grown(-0.06), 0.17, 0.19)
        ends.append(canvas.rect("met1", head))
    return ends[0], ends[1]
