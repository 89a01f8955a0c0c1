import klayout.db as db

import devices as dev
from channels import SPINE, TAP_H, Channel, draw_row, draw_tracks, plan_row, stub, via_bar
from devices import Box

# ROWS
# Every device has its gate head on top. Source and drain strips drop on met1 to met2 tracks
# in the channel below their row, gate heads rise to tracks in the channel above, and nets
# that reach more than one channel climb met3 spines on the right.
WELL_SPACE = 2.5

NMOS_ROW = [
    ("tap", "p", "VSS"),
    ("xsnk1", "nfet_01v8", 6.0, 6.0, 1, ["sn", "d1"], "gn"),
    ("xcas1", "nfet_01v8", 2.0, 1.0, 1, ["d1", "o1"], "vcn"),
    ("xgng", "nfet_01v8", 1.0, 0.15, 1, ["o1", "gn"], "AWAKE"),
    ("xgnu", "nfet_01v8", 0.42, 1.0, 1, ["gn", "VDDA"], "SLEEP"),
    ("tap", "p", "VSS"),
    ("xoff", "nfet_01v8", 1.0, 5.0, 1, ["d2", "sn"], "VBN"),
    ("xsnk2", "nfet_01v8", 6.0, 6.0, 1, ["sn", "d2"], "gn"),
    ("xcas2", "nfet_01v8", 2.0, 1.0, 1, ["d2", "o2"], "vcn"),
    ("xclamp", "nfet_01v8", 0.42, 0.5, 1, ["o2", "sn"], "RESET"),
    ("xsfk", "nfet_01v8", 4.0, 0.15, 1, ["sn", "sfm"], "VSTK"),
    ("tap", "p", "VSS"),
    ("xvcu", "nfet_01v8", 0.42, 1.0, 1, ["VDDA", "vcn"], "SLEEP"),
    ("xvcg", "nfet_01v8", 1.0, 0.15, 1, ["vcn", "vcd"], "AWAKE"),
    ("xvcd", "nfet_01v8", 1.0, 6.0, 1, ["vcd", "vs"], "vcn"),
    ("xvfk", "nfet_01v8", 1.0, 0.15, 1, ["vs", "vfm"], "VSTK"),
    ("tap", "p", "VSS"),
    ("xn2", "nfet_01v8", 1.0, 1.0, 1, ["x", "s2"], "o2"),
    ("xs2k", "nfet_01v8", 2.0, 0.15, 1, ["s2", "s2m"], "VSTK"),
    ("xon", "nfet_01v8", 0.42, 0.5, 1, ["COMP", "VSS"], "x"),
    ("tap", "p", "VSS"),
]

# Input pair: four W=8 units of each device, ABBA over BAAB, a dummy at each row end. Units
# left of the row's middle have the source on the left, those right of it are mirrored.
PAIR_UNIT = ("pfet_01v8_lvt", 8.0, 3.0)
PAIR_NETS = {"A": ("d1", "RAMP"), "B": ("d2", "HOLD")}
PAIR_ROWS = ["DABBAD", "DBAABD"]

TAIL_NETS = ["VDDA", "cs"] * 4 + ["VDDA"]
STAGE_NETS = ["VDDA", "x"] * 2 + ["VDDA"]
PMOS_ROW = [
    ("tap", "n", "VDDA"),
    ("xtail", "pfet_01v8", 2.0, 2.0, 8, TAIL_NETS, "VBP"),
    ("tap", "n", "VDDA"),
    ("xld1", "pfet_01v8", 4.0, 8.0, 1, ["VDDA", "o1"], "VBP"),
    ("xld2", "pfet_01v8", 4.0, 8.0, 1, ["o2", "VDDA"], "VBP"),
    ("xvcp", "pfet_01v8", 2.0, 2.0, 1, ["VDDA", "vcd"], "VBP"),
    ("tap", "n", "VDDA"),
    ("xp2", "pfet_01v8", 2.0, 2.0, 4, STAGE_NETS, "VBP"),
    ("xhys", "pfet_01v8", 1.0, 20.0, 1, ["VDDA", "hs"], "VBP"),
    ("xhsw", "pfet_01v8", 1.0, 0.15, 1, ["hs", "d2"], "x"),
    ("tap", "n", "VDDA"),
    ("space", WELL_SPACE),
    ("tap", "n", "VDDD"),
    ("xop", "pfet_01v8", 0.84, 0.5, 1, ["VDDD", "COMP"], "x"),
]

# CHANNELS
SPINE_PITCH = 0.9
SPINE_MARGIN = 1.5

# GATED FOOTERS
# two fingers on a shared drain, in one deep n-well island below the bottom channel
FOOTERS = [("xsfg", 4.0, "sfm"), ("xvfg", 1.0, "vfm"), ("xs2g", 2.0, "s2m")]
FOOTER_X = 40.0
FOOTER_PITCH = 2.4
ISLAND_CLEARANCE = 1.0

# CAPACITORS
# top net, bottom net, side; the top plate is the netlist's first terminal
CAPS = [("xcbp", "VBP", "VDDA", 30.0), ("xcbn", "VBN", "VSS", 20.0),
        ("xcgn", "gn", "VSS", 22.0), ("xcvc", "vcn", "VSS", 15.0)]
CAP_GAP = 2.5
CAP_CLEARANCE = 3.0
CAP_WIRE = 0.8
CAP_LANE = 1.2

PORTS = ["VDDA", "VDDD", "VSS", "RAMP", "HOLD", "COMP", "RESET", "SLEEP", "AWAKE", "WAKE_NEG", "VSTK", "VBP", "VBN", "cs"]


def device_height(item):
    if item[0] == "tap":
        return TAP_H
    if item[0] == "space":
        return 0.0
    return item[2] + 0.53


def pair_items(pattern):
    """Row items of the input pair for one row pattern such as DABBAD."""
    kind, w, l = PAIR_UNIT
    middle = len(pattern) / 2
    items = [("tap", "n", "cs")]
    for index, letter in enumerate(pattern):
        if letter == "D":
            items.append(("dummy", kind, w, l, 1, ["cs", "cs"], "cs"))
            continue
        drain, gate = PAIR_NETS[letter]
        nets = ["cs", drain] if index < middle else [drain, "cs"]
        items.append((f"unit{letter}", kind, w, l, 1, nets, gate))
    items.append(("tap", "n", "cs"))
    return items


def row_top(items, y):
    return y + max(device_height(item) for item in items)


def draw_island(canvas, channel, top):
    """The gated footers in a deep n-well island whose top edge is at `top`."""
    footers = []
    head_top = top - dev.ISLAND_RING - 0.3 - dev.ISLAND_TAP - 0.34 - ISLAND_CLEARANCE
    diff_top = head_top - 0.53
    x = FOOTER_X
    for name, w, net in FOOTERS:
        footers.append((dev.nfet_01v8(canvas, x, diff_top - w, w, 0.15, fingers=2), net))
        x += FOOTER_PITCH

    # WAKE_NEG joins the heads and leaves on met3 from the left end
    first, last = footers[0][0], footers[-1][0]
    gate_x = first.diff.x1 - 0.8
    canvas.rect("met1", Box(gate_x - 0.25, first.gate.y1, last.gate.x2, first.gate.y2))
    gate_pad = dev.via_point(canvas, gate_x, dev.snap(first.gate.cy), "met1", "met3")
    box = gate_pad
    for device, _ in footers:
        box = box.joined(device.outline)
    island = dev.deep_nwell_island(canvas, box)
    dev.tie_island_ring(canvas, island)
    stub(canvas, channel, gate_x, dev.snap(first.gate.cy), "WAKE_NEG")

    # sources down to the p-tap ring, drains up to the channel
    bottom = island.pwell_taps[0]
    for device, net in footers:
        for strip in (device.sd[0], device.sd[2]):
            canvas.rect("met1", Box(strip.x1, bottom.y1 + 0.1, strip.x2, strip.y1 + 0.1))
        drain = device.sd[1]
        y = dev.snap(drain.cy)
        via_bar(canvas, drain.x1, drain.x2, y, "met1", "met2")
        dev.vias(canvas, Box(drain.cx - 0.2, y - 0.2, drain.cx + 0.2, y + 0.2), "met2", "met3")
        stub(canvas, channel, dev.snap(drain.cx), y, net)

    # VSS from the p-tap ring's top side
    ring_top = island.pwell_taps[1]
    vss_x = dev.snap(ring_top.x2 - 0.6)
    dev.via_point(canvas, vss_x, dev.snap(ring_top.cy), "met1", "met3")
    stub(canvas, channel, vss_x, dev.snap(ring_top.cy), "VSS")
    return island


def draw_caps(canvas, channel, top, spine_x):
    """The four MIM capacitors in a row with their top plates at height `top`."""
    x = 0.0
    caps = []
    for name, upper, lower, side in CAPS:
        caps.append((dev.cap_mim_m3_1(canvas, x, top - side, side, side), upper, lower))
        x += side + CAP_GAP

    # bottom plates: VDDA alone, the other three on one VSS plate
    vdda = caps[0][0].bottom
    vss = caps[1][0].bottom
    for mim, _, _ in caps[2:]:
        vss = vss.joined(mim.bottom)
    canvas.rect("met3", vss)
    for plate, net in ((vdda, "VDDA"), (vss, "VSS")):
        x = dev.snap(plate.x1 + 0.5)
        track = channel.y("sd", net)
        dev.wire(canvas, "met3", x, plate.y2 - 0.5, x, track, SPINE)
        via_bar(canvas, x - 0.3, x + 0.3, track, "met2", "met3")
        channel.touch("sd", net, x)

    # top plates on met4 lanes out to the spines, the leftmost lane highest
    ends = []
    for index, (mim, upper, _) in enumerate(caps):
        x = dev.snap(mim.capm.x1 + 1.0)
        lane = top + CAP_CLEARANCE + (len(caps) - 1 - index) * CAP_LANE
        dev.wire(canvas, "met4", x, mim.top.cy, x, lane, CAP_WIRE)
        dev.wire(canvas, "met4", x, lane, spine_x[upper], lane, CAP_WIRE)
        ends.append((upper, lane))
    return caps, ends


def draw_all(layout):
    """Draw the comparator; returns the canvas and the n-well boxes by net."""
    canvas = dev.Canvas(layout, "comparator")
    rows = [NMOS_ROW, pair_items(PAIR_ROWS[0]), pair_items(PAIR_ROWS[1]), PMOS_ROW]
    channels = [Channel() for _ in range(len(rows) + 1)]
    for index, items in enumerate(rows):
        plan_row(items, channels[index], channels[index + 1])
    for net in ("WAKE_NEG", "sfm", "vfm", "s2m", "VSS", "VDDA"):
        channels[0].need("sd", net)

    # vcd on the PMOS row's top track, beside VDDA alone. Its only pull-up is weak while VBP
    # falls at sleep entry, and between the o2 and x tracks it was lifted 15 mV over VDDA.
    for key in (("sd", "VDDA"), ("sd", "vcd")):
        channels[3].keys.remove(key)
        channels[3].keys.append(key)

    # heights, bottom up from the first channel
    channels[0].place(0.0)
    row_ys = []
    for index, items in enumerate(rows):
        y = dev.snap(channels[index].top + 0.3)
        row_ys.append(y)
        channels[index + 1].place(dev.snap(row_top(items, y) + 0.2))

    # rows
    groups = []
    for index, items in enumerate(rows):
        groups.append(draw_row(canvas, items, row_ys[index], channels[index], channels[index + 1]))
    right = max(box.x2 for row in groups for group in row for box in group)

    # spines for nets in more than one channel, and for the capacitor top plates
    counts = {}
    for channel in channels:
        for _, net in channel.keys:
            counts[net] = counts.get(net, 0) + 1
    spine_nets = sorted(net for net, count in counts.items() if count > 1)
    for _, upper, _, _ in CAPS:
        if upper not in spine_nets:
            spine_nets.append(upper)
    spine_x = {net: dev.snap(right + SPINE_MARGIN + index * SPINE_PITCH) for index, net in enumerate(spine_nets)}

    # island and capacitors below the first channel
    island = draw_island(canvas, channels[0], channels[0].base - 0.5)
    cap_top = dev.snap(island.ring_outer.y1 - CAP_CLEARANCE - len(CAPS) * CAP_LANE - 1.0)
    _, cap_ends = draw_caps(canvas, channels[0], cap_top, spine_x)

    # tracks
    spans = draw_tracks(canvas, channels, spine_x)

    # spines
    for net, x in spine_x.items():
        ys = [y for _, y in spans.get(net, [])]
        lanes = [lane for upper, lane in cap_ends if upper == net]
        dev.wire(canvas, "met3", x, min(ys + lanes), x, max(ys + lanes), SPINE)
        for y in ys:
            via_bar(canvas, x - 0.185, x + 0.185, y, "met2", "met3")
        for lane in lanes:
            dev.vias(canvas, Box(x - 0.25, lane - 0.4, x + 0.25, lane + 0.4), "met3", "met4")

    # n-wells: the pair on cs, the PMOS row on VDDA up to its gap, the output PMOS on VDDD
    wells = {}
    for net, parts in (("cs", groups[1][0] + groups[2][0]), ("VDDA", groups[3][0]), ("VDDD", groups[3][1])):
        box = parts[0]
        for part in parts[1:]:
            box = box.joined(part)
        wells[net] = dev.nwell(canvas, box.grown(0.4))

    # ports
    for net in PORTS:
        if net in spine_x:
            x = spine_x[net]
            top = max(y for _, y in spans[net])
            dev.label(canvas, "met3", net, Box(x - SPINE / 2, top - 0.185, x + SPINE / 2, top + 0.185))
        else:
            x1, y = min(spans[net])
            dev.label(canvas, "met2", net, Box(x1 - 0.185, y - 0.185, x1 + 0.185, y + 0.185))

    for layer in ("nsdm", "psdm", "npc", "lvtn"):
        canvas.close_gaps(layer, 0.38)
    return canvas, wells


def draw(layout):
    """Draw the comparator: NMOS row, the common-centroid pair, PMOS row, footers and capacitors."""
    canvas, _ = draw_all(layout)
    return canvas.cell


# WELL JUNCTIONS
def wells():
    """Junctions of the drawn wells: each n-well to substrate, the p-well in deep n-well, and the
    deep n-well to substrate. Areas in um^2 and perimeters in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    canvas, boxes = draw_all(layout)
    about = {"VDDA": "n-well round the PMOS on VDDA", "cs": "n-well of the input pair on its common source",
             "VDDD": "n-well of the output inverter's PMOS"}
    junctions, nwell, dnwell = dev.nwell_junctions(
        layout, canvas.cell, "xcomp", list(boxes.items()), lambda net: (f"xcomp_nw_{net.lower()}", net, about[net]))
    return junctions + dev.island_junctions("xcomp", nwell, dnwell, layout.dbu, "the gated footers")
