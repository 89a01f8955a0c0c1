import klayout.db as db

import devices as dev
from columns import TRACK_PITCH, Columns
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
    ("xbl", 18.24, 0.42, 8.0, ["OUT", "VSS"], "OUT"),
]
PMOS = [
    ("xinp", 0.0, 0.84, 0.5, ["VDDD", "inb"], "IN"),
    ("xpa", 8.0, 0.84, 0.5, ["VDDA", "x"], "inb"),
    ("xpb", 10.08, 0.84, 0.5, ["xb", "VDDA"], "IN"),
    ("xop", 14.66, 0.42, 2.0, ["VDDA", "OUT"], "xb"),
]
RAILS = ("VSS", "VNEG", "VDDA", "VDDD")
TRACKS = ["IN", "inb", "x", "xb", "OUT"]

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


def draw_all(layout):
    """Draw the level shifter; returns the canvas and the n-well boxes by net."""
    canvas = dev.Canvas(layout, "level_shifter")
    channel = Columns()
    rails = []

    # NMOS ROW
    nmos = place_row(canvas, channel, NMOS, 0.0, "n", "top", rails)
    inner = [nmos[name] for name in ("xna", "xnb", "xon", "xbl")]
    island = dev.deep_nwell_island(canvas, dev.joined([device.outline for device in inner]))
    canvas.rect("hvi", island.ring_outer)
    pwell_bottom = island.pwell_taps[0]
    substrate = dev.thick_oxide_tap(canvas, Box(-0.2, -0.45 - dev.ISLAND_TAP, island.ring_outer.x1 - 0.3, -0.45), "p")
    ring_right = island.ring_taps[3]
    for net, strip in rails:
        if net == "VSS" and strip.x1 > island.pwell.x1:
            # the bleeder's source crosses the p-tap ring on met2 to the n-well ring, at VSS
            y = dev.snap(strip.cy)
            dev.via_point(canvas, strip.cx, y, "met1", "met2")
            dev.via_point(canvas, ring_right.cx, y, "met1", "met2")
            dev.wire(canvas, "met2", strip.cx, y, ring_right.cx, y, 0.37)
            continue
        low = pwell_bottom.y1 if net == "VNEG" else substrate.y1
        canvas.rect("met1", Box(strip.x1, low + 0.1, strip.x2, strip.y1 + 0.1))

    # substrate tap to the island's n-well ring, both at VSS
    ring_left = island.ring_taps[2]
    canvas.rect("met1", Box(substrate.x2 - 0.4, substrate.y1, ring_left.x2, substrate.y2))

    # PMOS ROW
    y = dev.snap(island.dnwell.y2 + dev.DEEP_NWELL_SPACE + dev.THICK_WELL_ENCLOSURE)
    rails = []
    pmos = place_row(canvas, channel, PMOS, y, "p", "bottom", rails)
    wells = {}
    taps = {}
    for net, names in (("VDDD", ["xinp"]), ("VDDA", ["xpa", "xpb", "xop"])):
        diff = dev.joined([pmos[name].diff for name in names])
        top = dev.snap(max(pmos[name].diff.y2 for name in names) + dev.THICK_TAP_SPACE)
        taps[net] = dev.thick_oxide_tap(canvas, Box(diff.x1, top, diff.x2, top + dev.ISLAND_TAP), "n")
        wells[net] = dev.thick_oxide_well(canvas, Box(diff.x1, diff.y1, diff.x2, top + dev.ISLAND_TAP).grown(dev.THICK_WELL_ENCLOSURE))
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
    return junctions + dev.island_junctions("xshift", nwell, dnwell, layout.dbu, "the latch, driver pull-downs and bleeder", "VNEG")
