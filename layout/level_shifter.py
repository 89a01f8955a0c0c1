import klayout.db as db

import devices as dev
from devices import Box

# ROWS
# NMOS heads face up and PMOS heads face down, towards met3 tracks between the rows. Rail
# strips run on met1 to their taps, and every other terminal reaches its track on a met2
# column. A gate's column stands over the device's rail strip, clear of its signal strip.
NMOS = [
    # name, x, w, l, source/drain nets, gate
    ("xinn", 0.0, 0.42, 0.5, ["VSS", "inb"], "IN"),
    ("xna", 4.5, 0.42, 4.0, ["VNEG", "x"], "xb"),
    ("xnb", 10.08, 0.42, 4.0, ["xb", "VNEG"], "x"),
    ("xon", 15.66, 0.42, 1.0, ["VNEG", "OUT"], "xb"),
]
PMOS = [
    ("xinp", 0.0, 0.84, 0.5, ["VDDD", "inb"], "IN"),
    ("xpa", 8.0, 0.84, 0.5, ["VDDA", "x"], "inb"),
    ("xpb", 10.08, 0.84, 0.5, ["xb", "VDDA"], "IN"),
    ("xop", 14.66, 0.42, 2.0, ["VDDA", "OUT"], "xb"),
]
RAILS = ("VSS", "VNEG", "VDDA", "VDDD")
TRACKS = ["IN", "inb", "x", "xb", "OUT"]

# CHANNEL
COLUMN = 0.37
COLUMN_SPACE = 0.65
TRACK = 0.5
TRACK_PITCH = 0.9
TAP = 0.41
WELL_ENCLOSURE = 0.33
TAP_SPACE = 0.35
DEEP_NWELL_SPACE = 4.5


class Channel:
    """met2 columns from device terminals to met3 tracks, one track per net."""

    def __init__(self):
        self.columns = []
        self.tracks = {}

    def gate(self, canvas, device, net, x=None):
        """A column from the gate head, at x (default the head's centre) on a met1 jog."""
        x = dev.snap(device.gate.cx if x is None else x)
        y = dev.snap(device.gate.cy)
        canvas.rect("met1", Box(min(x - 0.185, device.gate.x1), device.gate.y1,
                                max(x + 0.185, device.gate.x2), device.gate.y2))
        dev.via_point(canvas, x, y, "met1", "met2")
        self.columns.append((net, x, y))

    def strip(self, canvas, strip, net):
        x, y = dev.snap(strip.cx), dev.snap(strip.cy)
        dev.via_point(canvas, x, y, "met1", "met2")
        self.columns.append((net, x, y))

    def pad(self, canvas, x, y, net):
        """A column from a met1 wire or tap at (x, y)."""
        x, y = dev.snap(x), dev.snap(y)
        dev.via_point(canvas, x, y, "met1", "met2")
        self.columns.append((net, x, y))

    def place(self, levels, bottom, pitch=TRACK_PITCH):
        """Tracks from `bottom` up, one level per entry; an entry may hold a tuple of nets that share it."""
        for index, nets in enumerate(levels):
            for net in nets if isinstance(nets, tuple) else (nets,):
                self.tracks[net] = dev.snap(bottom + index * pitch)

    def pack(self, nets, base, pitch, extend=None, gap=1.0):
        """Share track heights between nets whose spans do not meet, first fit from the left.

        Levels go from `base` in steps of `pitch`, downward when it is negative."""
        spans = []
        for net in nets:
            xs = [x for other, x, _ in self.columns if other == net] + list((extend or {}).get(net, []))
            spans.append((min(xs), max(xs), net))
        ends = []
        for start, end, net in sorted(spans):
            level = next((index for index, last in enumerate(ends) if last + gap <= start), len(ends))
            if level == len(ends):
                ends.append(end)
            ends[level] = end
            self.tracks[net] = dev.snap(base + level * pitch)
        return len(ends)

    def check(self, extend=None):
        """Refuse columns of different nets that would touch on met2, and tracks that would on met3."""
        spans = [(net, x, min(y, self.tracks[net]) - 0.25, max(y, self.tracks[net]) + 0.25)
                 for net, x, y in self.columns]
        for index, (net, x, low, high) in enumerate(spans):
            for other, x2, low2, high2 in spans[index + 1:]:
                if net != other and abs(x - x2) < COLUMN_SPACE and low < high2 and low2 < high:
                    raise ValueError(f"columns of {net} and {other} meet at x = {x:.3f}")
        reach = {}
        for net, x, _ in self.columns:
            reach.setdefault(net, []).append(x)
        for net, xs in (extend or {}).items():
            reach.setdefault(net, []).extend(xs)
        for net, xs in reach.items():
            for other, others in reach.items():
                if (net < other and abs(self.tracks[net] - self.tracks[other]) < TRACK + 0.3
                        and min(xs) < max(others) + 1.0 and min(others) < max(xs) + 1.0):
                    raise ValueError(f"tracks of {net} and {other} meet")

    def draw(self, canvas, extend=None):
        """Columns, via pads and tracks; `extend` maps a net to the xs its track must reach."""
        self.check(extend)
        ends = {}
        for net, x, y in self.columns:
            track = self.tracks[net]
            dev.wire(canvas, "met2", x, y, x, track, COLUMN)
            ends.setdefault(net, []).append(x)

        # one via per cluster of columns, which a met2 bar joins on the track
        for net, xs in ends.items():
            track = self.tracks[net]
            xs = sorted(set(xs))
            cluster = [xs[0]]
            for x in xs[1:] + [None]:
                if x is not None and x - cluster[-1] < COLUMN_SPACE:
                    cluster.append(x)
                    continue
                dev.via_point(canvas, cluster[0], track, "met2", "met3")
                if len(cluster) > 1:
                    dev.wire(canvas, "met2", cluster[0], track, cluster[-1], track, COLUMN)
                if x is not None:
                    cluster = [x]
        for net, xs in ends.items():
            xs = xs + list((extend or {}).get(net, []))
            if max(xs) - min(xs) > 0:
                dev.wire(canvas, "met3", min(xs), self.tracks[net], max(xs), self.tracks[net], TRACK)
        return ends


def place_row(canvas, channel, rows, y, kind, gate_side, rails):
    """Draw one row of devices and their columns; returns the devices by name.

    Rail strips are left to the caller through `rails`, a list of (net, strip)."""
    draw = dev.nfet_g5v0d10v5 if kind == "n" else dev.pfet_g5v0d10v5
    devices = {}
    for name, x, w, l, nets, gate in rows:
        device = draw(canvas, x, y, w, l, gate_side=gate_side)
        rail_x = None
        for strip, net in zip(device.sd, nets):
            if net in RAILS:
                rails.append((net, strip))
                rail_x = strip.cx
            else:
                channel.strip(canvas, strip, net)
        channel.gate(canvas, device, gate, rail_x)
        devices[name] = device
    return devices


def joined(boxes):
    box = boxes[0]
    for other in boxes[1:]:
        box = box.joined(other)
    return box


def draw_all(layout):
    """Draw the level shifter; returns the canvas and the n-well boxes by net."""
    canvas = dev.Canvas(layout, "level_shifter")
    channel = Channel()
    rails = []

    # NMOS ROW
    nmos = place_row(canvas, channel, NMOS, 0.0, "n", "top", rails)
    inner = [nmos[name] for name in ("xna", "xnb", "xon")]
    island = dev.deep_nwell_island(canvas, joined([device.outline for device in inner]))
    canvas.rect("hvi", island.ring_outer)
    pwell_bottom = island.pwell_taps[0]
    substrate = dev.thick_oxide_tap(canvas, Box(-0.2, -0.45 - TAP, island.ring_outer.x1 - 0.3, -0.45), "p")
    for net, strip in rails:
        low = pwell_bottom.y1 if net == "VNEG" else substrate.y1
        canvas.rect("met1", Box(strip.x1, low + 0.1, strip.x2, strip.y1 + 0.1))

    # substrate tap to the island's n-well ring, both at VSS
    ring_left = island.ring_taps[2]
    canvas.rect("met1", Box(substrate.x2 - 0.4, substrate.y1, ring_left.x2, substrate.y2))

    # PMOS ROW
    y = dev.snap(island.dnwell.y2 + DEEP_NWELL_SPACE + WELL_ENCLOSURE)
    rails = []
    pmos = place_row(canvas, channel, PMOS, y, "p", "bottom", rails)
    wells = {}
    taps = {}
    for net, names in (("VDDD", ["xinp"]), ("VDDA", ["xpa", "xpb", "xop"])):
        diff = joined([pmos[name].diff for name in names])
        top = dev.snap(max(pmos[name].diff.y2 for name in names) + TAP_SPACE)
        taps[net] = dev.thick_oxide_tap(canvas, Box(diff.x1, top, diff.x2, top + TAP), "n")
        wells[net] = dev.thick_oxide_well(canvas, Box(diff.x1, diff.y1, diff.x2, top + TAP).grown(WELL_ENCLOSURE))
    for net, strip in rails:
        canvas.rect("met1", Box(strip.x1, strip.y2 - 0.1, strip.x2, taps[net].y2 - 0.1))

    # CHANNEL
    low = island.ring_outer.y2 + 0.5
    high = y - 1.0
    channel.place(TRACKS, dev.snap((low + high) / 2 - (len(TRACKS) - 1) * TRACK_PITCH / 2))
    left = island.ring_outer.x1 - 1.0
    right = island.ring_outer.x2
    channel.draw(canvas, {"IN": [left], "OUT": [right]})

    # PORTS
    for net, x in (("IN", left), ("OUT", right)):
        track = channel.tracks[net]
        dev.label(canvas, "met3", net, Box(x - 0.25, track - 0.25, x + 0.25, track + 0.25))
    dev.label(canvas, "met1", "VSS", substrate)
    dev.label(canvas, "met1", "VNEG", pwell_bottom)
    for net, tap in taps.items():
        dev.label(canvas, "met1", net, tap)

    for name in ("nsdm", "psdm", "npc"):
        canvas.close_gaps(name, 0.38)
    dev.finish_thick_oxide(canvas)
    return canvas, wells


def draw(layout):
    """Draw the level shifter: PMOS row on VDDD and VDDA over the VNEG island and the input NMOS."""
    canvas, _ = draw_all(layout)
    return canvas.cell


# WELL JUNCTIONS
def wells():
    """Junctions of the drawn wells: the n-wells on VDDA and VDDD, the island's n-well ring, its
    p-well at VNEG and its deep n-well. Areas in um^2 and perimeters in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    canvas, boxes = draw_all(layout)
    names = {"VDDA": ("xshift_nw", "latch and driver pull-ups"), "VDDD": ("xshift_nw_vddd", "input inverter")}
    junctions, nwell, dnwell = dev.nwell_junctions(
        layout, canvas.cell, "xshift", list(boxes.items()), lambda net: (names[net][0], net, names[net][1]))
    island = dev.island_junctions("xshift", nwell, dnwell, layout.dbu, "the latch and driver pull-downs")
    island[0].update(model="sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor", anode="VNEG")
    return junctions + island
