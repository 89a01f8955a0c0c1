import klayout.db as db

import devices as dev
from devices import Box

# MIRROR ARRAY
# Five rows of eight pfet_01v8 units. The outer ring holds dummies, and the two output units
# sit side by side at the centre, so both groups share one centroid.
COLUMNS = 8
ROWS = 5
UNIT_W = 1.0
UNIT_L = 8.0
UNIT_PITCH = 9.58
ROW_PITCH = 3.5
ARRAY_Y = 5.2
OUTPUT_UNITS = {(2, 3), (2, 4)}

# met2 tracks under each row, and the gate track over the contact heads
TRACK_VDDA = 0.385
TRACK_NSR = 0.935
TRACK_NSO = 1.485
DIFF_Y = 1.6
TRACK_GATE = DIFF_Y + UNIT_W + 0.385
TRACK = 0.37

# met3 spines beside the array
SPINE_VG = 77.0
SPINE_NSO = 78.0
SPINE_NSR = 79.0
SPINE_VDDA = 80.0
SPINE = 0.5

# CASCODE ROW
CASCODE_W = 2.0
CASCODE_L = 1.0
CASCODE_FINGERS = 8
CASCODE_NSR = 0.385
CASCODE_IREF = 0.935
CASCODE_NSO = 1.485
CASCODE_RAMP = 2.035
CASCODE_DIFF_Y = 2.4
CASCODE_GATE = CASCODE_DIFF_Y + CASCODE_W + 0.385
OUTPUT_CASCODE_X = 12.61

# CAPACITORS
RAMP_CAP = 35.2
RAMP_CAP_GAP = 2.0
DECAP = 31.5
CAP_TOP = -6.0
DECAP_X = 77.0
VSS_BUS = -3.0
RAMP_BUS = -2.0

# RESET DEVICES
GATED_X = 88.0
RESET_Y = 3.0
STACK_X = 93.5
RESET_X = 96.5


def row_base(row):
    return ARRAY_Y + row * ROW_PITCH


def via_pad(canvas, x, y, bottom, top, size=TRACK):
    """A via stack on a square pad of the given size."""
    return dev.vias(canvas, Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2), bottom, top)


def drop(canvas, strip, y, bottom="met1", top="met2"):
    """Extend a met1 strip to height y and put a via up to `top` there."""
    canvas.rect("met1", Box(strip.x1, min(strip.y1, y), strip.x2, max(strip.y2, y)))
    size = dev.PAD["met3"] if top in ("met3", "met4") else TRACK
    via_pad(canvas, strip.cx, y, bottom, top, size)


def draw_mirror(canvas):
    """The mirror units and their dummies, with row tracks out to the spines."""
    tracks = {"vdda": [], "nsr": [], "nso": [], "vg": []}
    for row in range(ROWS):
        base = row_base(row)
        units = []
        for column in range(COLUMNS):
            x = column * UNIT_PITCH
            unit = dev.pfet_01v8(canvas, x, base + DIFF_Y, UNIT_W, UNIT_L)
            dummy = row in (0, ROWS - 1) or column in (0, COLUMNS - 1)
            if dummy:
                dev.tie_dummy(canvas, unit)
            else:
                net = "nso" if (row, column) in OUTPUT_UNITS else "nsr"
                drop(canvas, unit.sd[1], base + (TRACK_NSO if net == "nso" else TRACK_NSR))
                via_pad(canvas, unit.gate.cx, base + TRACK_GATE, "met1", "met2")
            drop(canvas, unit.sd[0], base + TRACK_VDDA)
            units.append(unit)

        # row tracks
        left = units[0].sd[0].cx
        dev.wire(canvas, "met2", left, base + TRACK_VDDA, SPINE_VDDA, base + TRACK_VDDA, TRACK)
        tracks["vdda"].append(base + TRACK_VDDA)
        if row not in (0, ROWS - 1):
            dev.wire(canvas, "met2", units[1].sd[1].cx, base + TRACK_NSR, SPINE_NSR, base + TRACK_NSR, TRACK)
            dev.wire(canvas, "met2", units[1].gate.cx, base + TRACK_GATE, SPINE_VG, base + TRACK_GATE, TRACK)
            tracks["nsr"].append(base + TRACK_NSR)
            tracks["vg"].append(base + TRACK_GATE)
        if any(row == output_row for output_row, _ in OUTPUT_UNITS):
            first = min(column for _, column in OUTPUT_UNITS)
            dev.wire(canvas, "met2", units[first].sd[1].cx, base + TRACK_NSO, SPINE_NSO, base + TRACK_NSO, TRACK)
            tracks["nso"].append(base + TRACK_NSO)
    return tracks


def draw_cascodes(canvas):
    """xcr as eight fingers on one diffusion and xco beside it, with their tracks."""
    reference = dev.pfet_01v8(canvas, 0.0, CASCODE_DIFF_Y, CASCODE_W, CASCODE_L, CASCODE_FINGERS)
    output = dev.pfet_01v8(canvas, OUTPUT_CASCODE_X, CASCODE_DIFF_Y, CASCODE_W, CASCODE_L)

    for index, strip in enumerate(reference.sd):
        drop(canvas, strip, CASCODE_NSR if index % 2 == 0 else CASCODE_IREF)
    drop(canvas, output.sd[0], CASCODE_NSO)
    drop(canvas, output.sd[1], CASCODE_RAMP)

    dev.wire(canvas, "met2", reference.sd[0].cx, CASCODE_NSR, SPINE_NSR, CASCODE_NSR, TRACK)
    dev.wire(canvas, "met2", -1.0, CASCODE_IREF, reference.sd[-2].cx, CASCODE_IREF, TRACK)
    dev.label(canvas, "met2", "IREF", Box(-1.0, CASCODE_IREF - 0.185, -0.5, CASCODE_IREF + 0.185))
    dev.wire(canvas, "met2", output.sd[0].cx, CASCODE_NSO, SPINE_NSO, CASCODE_NSO, TRACK)

    # gate line
    via_pad(canvas, reference.gate.cx, CASCODE_GATE, "met1", "met2")
    via_pad(canvas, output.gate.cx, CASCODE_GATE, "met1", "met2")
    dev.wire(canvas, "met2", reference.gate.cx, CASCODE_GATE, output.gate.cx, CASCODE_GATE, TRACK)
    dev.label(canvas, "met2", "VCAS", Box(reference.gate.cx - 0.25, CASCODE_GATE - 0.185,
                                          reference.gate.cx + 0.25, CASCODE_GATE + 0.185))

    # RAMP leaves on met4 from the gap between the two cascodes
    ramp_x = (reference.diff.x2 + output.diff.x1) / 2
    ramp_y = CASCODE_DIFF_Y + 0.5
    dev.wire(canvas, "met2", ramp_x, CASCODE_RAMP, output.sd[1].cx, CASCODE_RAMP, TRACK)
    dev.wire(canvas, "met2", ramp_x, CASCODE_RAMP, ramp_x, ramp_y, TRACK)
    via_pad(canvas, ramp_x, ramp_y, "met2", "met4", dev.PAD["met3"])
    return ramp_x, ramp_y


def draw_pmos_well(canvas, tracks):
    """The n-well round the mirror and cascodes, its taps and the met3 spines."""
    top_y = row_base(ROWS - 1) + DIFF_Y + UNIT_W + 0.53 + 0.42
    bottom = dev.tap(canvas, Box(-1.0, -1.0, SPINE_VDDA + 0.5, -0.59), "n")
    top = dev.tap(canvas, Box(-1.0, top_y, SPINE_VDDA + 0.5, top_y + 0.41), "n")
    well = dev.nwell(canvas, Box(-1.2, -1.2, SPINE_VDDA + 0.7, top.y2 + 0.2))

    # spines
    via_pad(canvas, SPINE_VDDA, bottom.cy, "met1", "met3", dev.PAD["met3"])
    via_pad(canvas, SPINE_VDDA, top.cy, "met1", "met3", dev.PAD["met3"])
    dev.wire(canvas, "met3", SPINE_VDDA, top.cy, SPINE_VDDA, CAP_TOP + 2.2, SPINE)
    for y in tracks["vdda"]:
        via_pad(canvas, SPINE_VDDA, y, "met2", "met3")
    dev.wire(canvas, "met3", SPINE_NSR, CASCODE_NSR, SPINE_NSR, max(tracks["nsr"]), SPINE)
    for y in tracks["nsr"] + [CASCODE_NSR]:
        via_pad(canvas, SPINE_NSR, y, "met2", "met3")
    dev.wire(canvas, "met3", SPINE_NSO, CASCODE_NSO, SPINE_NSO, max(tracks["nso"]), SPINE)
    for y in tracks["nso"] + [CASCODE_NSO]:
        via_pad(canvas, SPINE_NSO, y, "met2", "met3")
    dev.wire(canvas, "met3", SPINE_VG, max(tracks["vg"]), SPINE_VG, CAP_TOP + 0.5, SPINE)
    for y in tracks["vg"]:
        via_pad(canvas, SPINE_VG, y, "met2", "met3")
    dev.label(canvas, "met3", "VG", Box(SPINE_VG - 0.25, -1.5, SPINE_VG + 0.25, -1.0))
    dev.label(canvas, "met1", "VDDA", Box(0.0, top.y1, 1.0, top.y2))
    return well


def draw_capacitors(canvas, ramp_x, ramp_y):
    """Four ramp capacitors on one VSS plate, and the gate-line decoupling capacitor."""
    caps = []
    for row in range(2):
        for column in range(2):
            x = column * (RAMP_CAP + RAMP_CAP_GAP)
            y = CAP_TOP - RAMP_CAP - row * (RAMP_CAP + RAMP_CAP_GAP)
            caps.append(dev.cap_mim_m3_1(canvas, x, y, RAMP_CAP, RAMP_CAP))
    plate = Box(caps[0].bottom.x1, caps[-1].bottom.y1, caps[-1].bottom.x2, caps[0].bottom.y2)
    canvas.rect("met3", plate)

    # top plates joined on met4
    middle = RAMP_CAP + RAMP_CAP_GAP / 2
    for upper, lower in ((caps[0], caps[1]), (caps[2], caps[3])):
        dev.wire(canvas, "met4", upper.top.x2 - 0.5, upper.top.cy, lower.top.x1 + 0.5, upper.top.cy, 0.8)
    dev.wire(canvas, "met4", middle, caps[0].top.cy, middle, caps[2].top.cy, 0.8)
    dev.wire(canvas, "met4", ramp_x, ramp_y, ramp_x, caps[0].top.cy, 0.8)

    # decoupling with VG on the bottom plate and VDDA on the top
    decap = dev.cap_mim_m3_1(canvas, DECAP_X, CAP_TOP - DECAP, DECAP, DECAP)
    via_pad(canvas, SPINE_VDDA, CAP_TOP + 2.2, "met3", "met4", dev.PAD["met3"])
    dev.wire(canvas, "met4", SPINE_VDDA, CAP_TOP + 2.2, SPINE_VDDA, decap.top.cy, 0.5)

    # VSS plate up to the bus
    tab_x = plate.x2 - 0.5
    dev.wire(canvas, "met3", tab_x, plate.y2, tab_x, VSS_BUS, 0.5)
    via_pad(canvas, tab_x, VSS_BUS, "met2", "met3", dev.PAD["met3"])
    return caps, decap


def draw_reset(canvas):
    """The reset switch, its stack device and the gated pair in a deep n-well island."""
    gated = dev.nfet_01v8(canvas, GATED_X, RESET_Y, 1.0, 0.15, fingers=2, gate_side="bottom")
    stack = dev.nfet_01v8(canvas, STACK_X, RESET_Y, 1.0, 0.5, gate_side="bottom")
    switch = dev.nfet_01v8(canvas, RESET_X, RESET_Y, 1.0, 1.0, gate_side="bottom")

    # gated pair with drain up and gate down on met2
    drain = gated.sd[1]
    drain_y = drain.y2 + 0.4
    canvas.rect("met1", Box(drain.x1, drain.y1, drain.x2, drain_y))
    drain_pad = via_pad(canvas, drain.cx, drain_y, "met1", "met2")
    gate_pad = via_pad(canvas, gated.gate.cx, gated.gate.cy, "met1", "met2")
    island = dev.deep_nwell_island(canvas, gated.outline.joined(drain_pad).joined(gate_pad))

    # sources to the p-well taps
    _, _, left, right = island.pwell_taps
    dev.wire(canvas, "met1", left.cx, RESET_Y + 0.5, gated.sd[0].cx, RESET_Y + 0.5, 0.29)
    dev.wire(canvas, "met1", gated.sd[2].cx, RESET_Y + 0.5, right.cx, RESET_Y + 0.5, 0.29)

    # nrs and nrm
    canvas.rect("met1", Box(stack.sd[0].x1, stack.sd[0].y1, stack.sd[0].x2, drain_y))
    via_pad(canvas, stack.sd[0].cx, drain_y, "met1", "met2")
    dev.wire(canvas, "met2", drain.cx, drain_y, stack.sd[0].cx, drain_y, TRACK)
    dev.wire(canvas, "met1", stack.sd[1].cx, RESET_Y + 0.5, switch.sd[0].cx, RESET_Y + 0.5, 0.29)

    # substrate tap above the substrate devices
    substrate = dev.tap(canvas, Box(STACK_X - 0.5, RESET_Y + 1.9, RESET_X + 3.0, RESET_Y + 2.31), "p")
    vss_x = substrate.x2 - 0.3
    via_pad(canvas, vss_x, substrate.cy, "met1", "met2")
    dev.wire(canvas, "met2", vss_x, substrate.cy, vss_x, VSS_BUS, TRACK)

    # p-well taps to the bus
    bottom = island.pwell_taps[0]
    pwell_x = bottom.x1 + 0.3
    via_pad(canvas, pwell_x, bottom.cy, "met1", "met2")
    dev.wire(canvas, "met2", pwell_x, bottom.cy, pwell_x, VSS_BUS, TRACK)

    # WAKE_NEG leaves downward
    dev.wire(canvas, "met2", gated.gate.cx, gated.gate.cy, gated.gate.cx, -1.0, TRACK)
    dev.label(canvas, "met2", "WAKE_NEG", Box(gated.gate.cx - 0.185, -1.2, gated.gate.cx + 0.185, -0.8))

    # RAMP from the switch on met4
    via_pad(canvas, switch.sd[1].cx, RESET_Y + 0.5, "met1", "met4", dev.PAD["met3"])
    dev.label(canvas, "met1", "RESET", switch.gate)
    dev.label(canvas, "met1", "VSTK", stack.gate)
    return island, switch, vss_x


def draw(layout):
    """Draw the ramp: mirror array, cascodes, capacitors and the reset branch."""
    canvas = dev.Canvas(layout, "ramp")
    tracks = draw_mirror(canvas)
    ramp_x, ramp_y = draw_cascodes(canvas)
    draw_pmos_well(canvas, tracks)
    draw_capacitors(canvas, ramp_x, ramp_y)
    island, switch, vss_x = draw_reset(canvas)

    # island's n-well ring on its own p-tap ring, at VSS
    dev.tie_island_ring(canvas, island)

    # VSS bus and RAMP line
    dev.wire(canvas, "met2", dev.snap(2 * RAMP_CAP + RAMP_CAP_GAP), VSS_BUS, vss_x, VSS_BUS, TRACK)
    dev.label(canvas, "met2", "VSS", Box(vss_x - 0.185, VSS_BUS - 0.185, vss_x + 0.185, VSS_BUS + 0.185))
    dev.wire(canvas, "met4", ramp_x, RAMP_BUS, switch.sd[1].cx, RAMP_BUS, 0.5)
    dev.wire(canvas, "met4", switch.sd[1].cx, RAMP_BUS, switch.sd[1].cx, RESET_Y + 0.5, 0.5)
    dev.label(canvas, "met4", "RAMP", Box(ramp_x - 0.25, RAMP_BUS - 0.25, ramp_x + 0.25, RAMP_BUS + 0.25))

    for layer in ("nsdm", "psdm", "npc"):
        canvas.close_gaps(layer, 0.38)
    return canvas.cell


# WELL JUNCTIONS
def wells():
    """Junctions of the drawn wells: each n-well to substrate, the p-well in deep n-well, and the
    deep n-well to substrate. Areas in um^2 and perimeters in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    nwell = db.Region(cell.begin_shapes_rec(layout.layer(*dev.LAYERS["nwell"]))).merged()
    dnwell = db.Region(cell.begin_shapes_rec(layout.layer(*dev.LAYERS["dnwell"]))).merged()
    area = layout.dbu ** 2
    length = layout.dbu

    junctions = []
    polygons = sorted(nwell.each(), key=lambda polygon: -polygon.area())
    for index, polygon in enumerate(polygons, start=1):
        piece = db.Region(polygon)
        if piece.interacting(dnwell).is_empty():
            about = "n-well round the mirror and cascodes"
            cathode = "VDDA"
        else:
            # Only the ring's part outside the deep n-well faces the substrate.
            piece = piece - dnwell
            about = "n-well ring of the deep n-well, outside it"
            cathode = "VSS"
        junctions.append({
            "name": f"xramp_nw{index}", "model": "sky130_fd_pr__model__parasitic__diode_ps2nw",
            "anode": "VSS", "cathode": cathode, "area": piece.area() * area,
            "perim": db.Region(db.Polygon(list(polygon.each_point_hull()))).perimeter() * length, "about": about})

    junctions += dev.island_junctions("xramp", nwell, dnwell, layout.dbu, "the gated reset devices")
    return junctions
