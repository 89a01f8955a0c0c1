import klayout.db as db

import devices as dev
from channels import SPINE, TAP_H, TRACK, Channel, draw_row, draw_tracks, plan_row, stub, via_bar
from devices import Box

# ROWS
# Every device has its gate head on top. Source and drain strips drop on met1 to met2 tracks
# in the channel below their row, gate heads rise to tracks in the channel above, and nets
# that reach more than one channel climb met3 spines on the right. The island, the resistor
# and the small capacitors hang below the first channel, the large capacitors sit over the
# last one, and each of them reaches its tracks through met3 stubs.
WELL_SPACE = 2.5

# Mirror units with a dummy at each end. The NMOS unit xmn1 sits at the centre of its four
# xmn2 units, and units left of the row's middle have the source on the left, those right of
# it are mirrored. xmp1 and xmp2 are two fingers round one VDDA source. Splitting them into
# W = 1 units for ABBA would put them in another model bin than the W = 2 loads on VBP, which
# cut the mirrored current by a third.
UNIT_W = 1.0
UNIT_L = 2.0
NMOS_MIRROR = ("DBBABBD", {"A": ("foot", "nd1"), "B": ("nrs", "nd2")}, "VSS")
PMOS_PAIR = [
    ("dummy", "pfet_01v8", 2.0, 2.0, 1, ["VDDA", "VDDA"], "VDDA"),
    ("xmp", "pfet_01v8", 2.0, 2.0, 2, ["nd1", "VDDA", "nd2"], "VBP"),
    ("dummy", "pfet_01v8", 2.0, 2.0, 1, ["VDDA", "VDDA"], "VDDA"),
]

NMOS_TAIL = [
    ("tap", "p", "VSS"),
    ("xmcn", "nfet_01v8", 1.0, 2.0, 1, ["foot", "ndc"], "VBN"),
    ("xsu2", "nfet_01v8", 2.0, 1.0, 1, ["foot", "nst"], "VBN"),
    ("xft1", "nfet_01v8", 4.0, 0.5, 1, ["nft", "foot"], "VSTK"),
    ("tap", "p", "VSS"),
    ("xsu3", "nfet_01v8", 1.0, 1.0, 1, ["VSS", "VBP"], "nst"),
    ("xpd1", "nfet_01v8", 0.42, 2.0, 1, ["VSS", "VBP"], "SLEEP"),
    ("xpd3", "nfet_01v8", 0.42, 0.5, 1, ["VSS", "VCAS"], "SLEEP"),
    ("tap", "p", "VSS"),
    ("xdn", "nfet_01v8", 0.42, 0.15, 1, ["nd1", "VBN"], "AWAKE"),
    ("xdp1", "nfet_01v8", 0.42, 0.5, 1, ["nd2", "sw2"], "VSTK"),
    ("xdc1", "nfet_01v8", 0.42, 0.5, 1, ["ndc", "sw3"], "VSTK"),
    ("xpu2", "nfet_01v8", 0.42, 1.0, 1, ["VDDA", "VBN"], "SLEEP"),
    ("xstd", "nfet_01v8", 1.0, 0.5, 1, ["VSTK", "VDDA"], "VDDA"),
    ("tap", "p", "VSS"),
]

PMOS_TAIL = [
    ("tap", "n", "VDDA"),
    ("xmc", "pfet_01v8", 1.0, 2.0, 1, ["VDDA", "ndc"], "VCAS"),
    ("xsu1", "pfet_01v8", 1.0, 20.0, 1, ["VDDA", "nst"], "VBN"),
    ("xstp", "pfet_01v8", 1.0, 0.5, 1, ["VDDA", "nstp"], "SLEEP"),
    ("xstw", "pfet_01v8", 1.0, 0.5, 1, ["nstp", "VSTK"], "wake_negb"),
    ("tap", "n", "VDDA"),
    ("space", WELL_SPACE),
    ("tap", "n", "VDDA", "thick"),
    ("xwip", "pfet_g5v0d10v5", 0.42, 0.5, 1, ["VDDA", "wake_negb"], "WAKE_NEG"),
    ("xwh", "pfet_g5v0d10v5", 0.42, 0.5, 1, ["VDDA", "WAKE_NEG"], "wake_negb"),
    ("tap", "n", "VDDA", "thick"),
]

# CHANNELS
SPINE_PITCH = 0.9
SPINE_MARGIN = 1.5
STUB_PITCH = 0.9

# ISLAND
# gated devices with WAKE_NEG on the gate: name, kind, w, l, fingers, nets of the strips
GATED = [
    ("xft2", "nfet_01v8", 4.0, 0.15, 2, ["VSS", "nft", "VSS"]),
    ("xdp2", "nfet_01v8", 0.42, 0.15, 1, ["sw2", "VBP"]),
    ("xdc2", "nfet_01v8", 0.42, 0.15, 1, ["sw3", "VCAS"]),
    ("xwin", "nfet_g5v0d10v5", 0.42, 4.0, 1, ["VSS", "wake_negb"]),
]
GATED_GAP = 1.6
JOG = 0.6
ISLAND_X = 0.0
BLOCK_GAP = 3.0

# RESISTOR
# xrb as two horizontal segments joined at the right, across the top of the lower block.
# Each segment adds the resistance of its heads, about 0.96 kohm. Ten segments lowered the
# bias current by 14 % at tt and two lower it by 2 %, so the count is kept at two.
SEGMENT_W = 0.35
SEGMENT_L = 35.5
SEGMENT_PITCH = 1.0
RES_OFFSET = 2.0

# CAPACITORS
# Groups share one met3 bottom plate: bottom net, then (name, top net, side) for each
# capacitor. The netlist's first terminal is the top plate.
LOWER_CAPS = [
    ("VSS", [("xcwn", "wake_negb", 8.0), ("xcst", "nst", 5.0)]),
    ("VDDA", [("xcdc", "ndc", 10.0), ("xcnp", "nstp", 10.0)]),
    ("WAKE_NEG", [("xstk", "VSTK", 7.0), ("xcwk", "VBP", 9.0)]),
]
UPPER_CAPS = [
    ("VSS", [("xcbn", "VBN", 20.0), ("xcstk", "VSTK", 19.0)]),
    ("VBP", [("xcbp", "VDDA", 20.0)]),
    ("VCAS", [("xccs", "VDDA", 20.0)]),
]
CAP_MARGIN = 0.5
CAP_JOIN = 1.0
CAP_GAP = 2.5
CAP_CLEARANCE = 2.3
TOP_LANDING = 1.8
TOP_STUB = 1.2
BOTTOM_STUB = 0.25
CAP_WIRE = 0.8

PORTS = ["VDDA", "VSS", "SLEEP", "AWAKE", "WAKE_NEG", "VBP", "VBN", "VCAS", "VSTK"]


def nmos_row():
    pattern, nets, dummy = NMOS_MIRROR
    middle = len(pattern) / 2
    items = [("tap", "p", "VSS")]
    for index, letter in enumerate(pattern):
        if letter == "D":
            items.append(("dummy", "nfet_01v8", UNIT_W, UNIT_L, 1, [dummy, dummy], dummy))
            continue
        source, drain = nets[letter]
        strips = [source, drain] if index < middle else [drain, source]
        items.append((f"unit{letter}", "nfet_01v8", UNIT_W, UNIT_L, 1, strips, "VBN"))
    return items + NMOS_TAIL


def pmos_row():
    return [("tap", "n", "VDDA")] + PMOS_PAIR + PMOS_TAIL


def transistor(canvas, x, y, kind, w, l, fingers=1):
    return getattr(dev, kind)(canvas, x, y, w, l, fingers)


def device_height(item):
    if item[0] == "tap":
        return TAP_H
    if item[0] == "space":
        return 0.0
    return item[2] + 0.53


def row_top(items, y):
    return y + max(device_height(item) for item in items)


# LOWER BLOCK
def island_nets():
    nets = {"WAKE_NEG", "VSS"}
    for item in GATED:
        nets.update(item[5])
    return nets


def draw_island(canvas, top, x):
    """The gated devices in a deep n-well island whose top edge is at `top`; returns the island
    and its stubs as (x, y, net)."""
    head_top = top - dev.ISLAND_RING - 0.3 - dev.ISLAND_TAP - 0.34 - 1.0
    devices = []
    for name, kind, w, l, fingers, nets in GATED:
        device = transistor(canvas, x, head_top - 0.53 - w, kind, w, l, fingers)
        devices.append((device, nets))
        x = dev.snap(device.outline.x2 + GATED_GAP)

    # WAKE_NEG heads on one met2 bar, leaving on met3 from its left end
    stubs = []
    bar_y = dev.snap(max(device.gate.cy for device, _ in devices))
    gate_x = dev.snap(devices[0][0].diff.x1 - 0.8)
    for device, _ in devices:
        head_x = dev.snap(device.gate.cx)
        canvas.rect("met1", Box(head_x - 0.145, device.gate.y1, head_x + 0.145, bar_y + 0.185))
        via_bar(canvas, head_x - 0.145, head_x + 0.145, bar_y, "met1", "met2")
    dev.wire(canvas, "met2", gate_x, bar_y, dev.snap(devices[-1][0].gate.cx), bar_y, TRACK)
    gate_pad = dev.via_point(canvas, gate_x, bar_y, "met2", "met3")
    stubs.append((gate_x, bar_y, "WAKE_NEG"))

    # room on the right for the VSS stub beside the last drain stub
    box = gate_pad
    for device, _ in devices:
        box = box.joined(device.outline)
    box = Box(box.x1, box.y1, box.x2 + STUB_PITCH, box.y2)
    island = dev.deep_nwell_island(canvas, box)
    dev.tie_island_ring(canvas, island)

    # VSS strips down to the p-tap ring, the others up on met3
    bottom = island.pwell_taps[0]
    for device, nets in devices:
        routed = [(strip, net) for strip, net in zip(device.sd, nets) if net != "VSS"]
        for strip, net in zip(device.sd, nets):
            if net == "VSS":
                canvas.rect("met1", Box(strip.x1, bottom.y1 + 0.1, strip.x2, strip.y1 + 0.1))
        for index, (strip, net) in enumerate(routed):
            y = dev.snap(strip.cy)
            x = dev.snap(strip.cx)
            if len(routed) > 1 and index == 0:
                # The strips of a short device are too close for two stubs, so the first jogs left.
                x = dev.snap(strip.cx - JOG)
                canvas.rect("met1", Box(x - 0.145, y - TRACK / 2, strip.x2, y + TRACK / 2))
            via_bar(canvas, x - 0.145, x + 0.145, y, "met1", "met2")
            dev.vias(canvas, Box(x - 0.2, y - 0.2, x + 0.2, y + 0.2), "met2", "met3")
            stubs.append((x, y, net))

    # VSS from the p-tap ring's top side
    ring_top = island.pwell_taps[1]
    vss_x = dev.snap(ring_top.x2 - 0.6)
    dev.via_point(canvas, vss_x, dev.snap(ring_top.cy), "met1", "met3")
    stubs.append((vss_x, dev.snap(ring_top.cy), "VSS"))
    return island, stubs


def draw_resistor(canvas, top, x):
    """xrb as two segments under `top` from x rightward; returns its two stubs, which leave
    from the left ends at different x."""
    upper_y = dev.snap(top - 0.5 - SEGMENT_W)
    lower_y = dev.snap(upper_y - SEGMENT_PITCH)
    lower = dev.res_high_po(canvas, x, lower_y, SEGMENT_L, SEGMENT_W, vertical=False)
    upper = dev.res_high_po(canvas, x, upper_y, SEGMENT_L, SEGMENT_W, vertical=False)
    canvas.rect("met1", Box(upper[1].x2 - 0.5, lower[1].y1, upper[1].x2, upper[1].y2))

    stubs = []
    for head, offset, net in ((upper[0], 0.4, "nrs"), (lower[0], 1.6, "foot")):
        stub_x = dev.snap(head.x1 + offset)
        stub_y = dev.snap(head.cy)
        via_bar(canvas, stub_x - 0.2, stub_x + 0.2, stub_y, "met1", "met2")
        dev.vias(canvas, Box(stub_x - 0.25, stub_y - 0.25, stub_x + 0.25, stub_y + 0.25), "met2", "met3")
        stubs.append((stub_x, stub_y, net))
    return stubs


def draw_cap_group(canvas, x, edge, bottom_net, caps, upward):
    """A row of capacitors on one bottom plate. With `upward` the top plates sit at `edge` and
    the stubs leave upward, otherwise the bottom edges sit there and the stubs leave downward.
    Returns the right edge of the plate and the stubs as (x, y, net)."""
    mims = []
    for name, net, side in caps:
        y = edge - side if upward else edge
        mims.append((dev.cap_mim_m3_1(canvas, x + CAP_MARGIN, y, side, side, CAP_MARGIN), net))
        x = dev.snap(x + side + CAP_JOIN)
    plate = mims[0][0].bottom
    for mim, _ in mims[1:]:
        plate = plate.joined(mim.bottom)
    canvas.rect("met3", plate)

    stubs = []
    if upward:
        stubs.append((dev.snap(plate.x1 + BOTTOM_STUB), plate.y2 - 0.5, bottom_net))
    else:
        stubs.append((dev.snap(plate.x1 + BOTTOM_STUB), plate.y1 + 0.5, bottom_net))
    for mim, net in mims:
        stub_x = dev.snap(mim.capm.x1 + TOP_STUB)
        landing = mim.capm.y2 + TOP_LANDING if upward else mim.capm.y1 - TOP_LANDING
        dev.wire(canvas, "met4", stub_x, mim.top.cy, stub_x, landing, CAP_WIRE)
        dev.via_point(canvas, stub_x, landing, "met3", "met4")
        stubs.append((stub_x, landing, net))
    return plate.x2, stubs


def draw_caps(canvas, groups, x, edge, upward):
    stubs = []
    for bottom_net, caps in groups:
        right, group_stubs = draw_cap_group(canvas, x, edge, bottom_net, caps, upward)
        stubs += group_stubs
        x = dev.snap(right + CAP_GAP)
    return stubs


def cap_nets(groups):
    nets = set()
    for bottom_net, caps in groups:
        nets.add(bottom_net)
        nets.update(net for _, net, _ in caps)
    return nets


def draw_all(layout):
    """Draw the bias cell; returns the canvas and the n-well boxes by purpose."""
    canvas = dev.Canvas(layout, "bias")
    rows = [nmos_row(), pmos_row()]
    channels = [Channel() for _ in range(len(rows) + 1)]
    for index, items in enumerate(rows):
        plan_row(items, channels[index], channels[index + 1])
    lower_nets = island_nets() | cap_nets(LOWER_CAPS) | {"nrs", "foot"}
    for net in sorted(lower_nets):
        channels[0].need("sd", net)
    for net in sorted(cap_nets(UPPER_CAPS)):
        channels[-1].need("sd", net)

    # heights, bottom up from the first channel
    channels[0].place(0.0)
    row_ys = []
    for index, items in enumerate(rows):
        y = dev.snap(channels[index].top + 0.3)
        row_ys.append(y)
        channels[index + 1].place(dev.snap(row_top(items, y) + 0.2))

    groups = []
    for index, items in enumerate(rows):
        groups.append(draw_row(canvas, items, row_ys[index], channels[index], channels[index + 1], transistor))
    right = max(box.x2 for row in groups for group in row for box in group)

    # lower block: the resistor across its top, the island and the small capacitors below
    lower_top = channels[0].base - 0.5
    resistor_bottom = dev.snap(lower_top - 0.5 - SEGMENT_W - SEGMENT_PITCH - 0.5)
    island, island_stubs = draw_island(canvas, dev.snap(resistor_bottom - 0.5), ISLAND_X)
    resistor_x = dev.snap(island.ring_outer.x1 - RES_OFFSET)
    resistor_stubs = draw_resistor(canvas, lower_top, resistor_x)
    cap_stubs = draw_caps(canvas, LOWER_CAPS, dev.snap(island.ring_outer.x2 + BLOCK_GAP),
                          dev.snap(resistor_bottom - 1.5), True)
    lower_stubs = island_stubs + resistor_stubs + cap_stubs
    for stub_x, stub_y, net in lower_stubs:
        stub(canvas, channels[0], stub_x, stub_y, net)

    # large capacitors over the last channel
    upper_stubs = draw_caps(canvas, UPPER_CAPS, 0.0, dev.snap(channels[-1].top + CAP_CLEARANCE), False)
    for stub_x, stub_y, net in upper_stubs:
        stub(canvas, channels[-1], stub_x, stub_y, net)

    # spines for nets in more than one channel, right of every row and stub
    counts = {}
    for channel in channels:
        for _, net in channel.keys:
            counts[net] = counts.get(net, 0) + 1
    spine_nets = sorted(net for net, count in counts.items() if count > 1)
    stub_right = max(stub_x for stub_x, _, _ in lower_stubs + upper_stubs)
    first = dev.snap(max(right, stub_right) + SPINE_MARGIN)
    spine_x = {net: dev.snap(first + index * SPINE_PITCH) for index, net in enumerate(spine_nets)}

    # tracks
    spans = draw_tracks(canvas, channels, spine_x)

    # spines
    for net, x in spine_x.items():
        ys = [y for _, y in spans.get(net, [])]
        dev.wire(canvas, "met3", x, min(ys), x, max(ys), SPINE)
        for y in ys:
            via_bar(canvas, x - 0.185, x + 0.185, y, "met2", "met3")

    # n-wells: thin PMOS on VDDA, and the thick-oxide PMOS apart
    wells = {}
    pmos_groups = groups[1]
    for purpose, parts in (("thin", pmos_groups[0]), ("thick", pmos_groups[1])):
        box = parts[0]
        for part in parts[1:]:
            box = box.joined(part)
        draw_well = dev.thick_oxide_well if purpose == "thick" else dev.nwell
        wells[purpose] = draw_well(canvas, box.grown(0.4))

    # ports
    for net in PORTS:
        if net in spine_x:
            x = spine_x[net]
            top = max(y for _, y in spans[net])
            dev.label(canvas, "met3", net, Box(x - SPINE / 2, top - 0.185, x + SPINE / 2, top + 0.185))
        else:
            x1, y = min(spans[net])
            dev.label(canvas, "met2", net, Box(x1 - 0.185, y - 0.185, x1 + 0.185, y + 0.185))

    for layer in ("nsdm", "psdm", "npc"):
        canvas.close_gaps(layer, 0.38)
    dev.finish_thick_oxide(canvas)
    return canvas, wells


def draw(layout):
    """Draw the bias: mirror and start-up rows, the gated island, the resistor and the capacitors."""
    canvas, _ = draw_all(layout)
    return canvas.cell


# WELL JUNCTIONS
def wells():
    """Junctions of the drawn wells: each n-well to substrate, the p-well in deep n-well, and the
    deep n-well to substrate. Areas in um^2 and perimeters in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    canvas, boxes = draw_all(layout)
    names = {"thin": ("xbias_nw", "n-well of the PMOS on VDDA"),
             "thick": ("xbias_nw_thick", "n-well of the thick-oxide PMOS on VDDA")}
    junctions, nwell, dnwell = dev.nwell_junctions(
        layout, canvas.cell, "xbias", list(boxes.items()), lambda purpose: (names[purpose][0], "VDDA", names[purpose][1]))
    return junctions + dev.island_junctions("xbias", nwell, dnwell, layout.dbu, "the gated footers and switches")
