import klayout.db as db

import devices as dev
from channels import SPINE, TAP_H, Channel, draw_row, draw_tracks, plan_row, stub, via_bar
from devices import Box

# ROWS
# Gate heads on top. Source and drain strips drop to met2 tracks in the channel below their
# row, gate heads rise to tracks in the channel above, and nets that leave a channel climb
# met3 spines on the right, which also reach the resistor ends above the rows.
SPINE_PITCH = 0.9
SPINE_MARGIN = 1.5

# n1 is first, so that its tracks cross no other spine, and AWAKE is last beside VSS, so that
# only its own track crosses the others. At wake 0.2 fF from AWAKE to n1 lifted n1 5 mV, and
# 1.8 fF from AWAKE to nrt on neighbouring spines lifted nrt, n1 and CS 16 mV over VDDA at
# ff_hot.
SPINE_ORDER = ["n1", "nx", "npu", "VBN", "nmg", "nda", "VG", "CS", "nrt", "VSS", "AWAKE"]

# Track order, bottom up, by channel. AWAKE, npu and WAKE_NEG swing 2 V at sleep entry and
# wake, so they keep away from nmg, nf1 and n1. With AWAKE beside nmg, nmg fell 110 mV at the
# AWAKE edge and pulled nf1 to -22 mV through the input stage's gates, which put 2.002 V on
# xf1a at ff_hot.
TRACK_ORDERS = {
    0: ["WAKE_NEG", "VSS", "nf1", "IREF", "nf1b", "VBN", "nmg", "nda", "n1", "nx", "nos", "VG", "nfr", "nrt"],
    1: ["AWAKE", "SLEEP", "VSTK", "nmg", "VBN", "CS", "nda", "n1"],
    3: ["n1", "VBP", "npu"],
}

NMOS_ROW = [
    ("tap", "p", "VSS"),
    ("xn", "nfet_01v8", 1.0, 4.0, 2, ["nda", "nf1", "n1"], "nmg"),  # xna and xnb
    ("xdd", "nfet_01v8", 0.42, 0.15, 1, ["nda", "nmg"], "AWAKE"),
    ("xsw1", "nfet_01v8", 0.42, 1.0, 1, ["VBN", "nmg"], "SLEEP"),
    ("xf1a", "nfet_01v8", 1.0, 0.5, 1, ["nf1", "nf1b"], "VSTK"),
    ("tap", "p", "VSS"),
    ("xos1", "nfet_01v8_lvt", 4.0, 0.5, 1, ["nx", "nos"], "VSTK"),
    ("xsk", "nfet_01v8", 1.0, 2.0, 3, ["VSS", "VG", "VSS", "VG"], "VBN"),  # xsk1 to xsk3
    ("xpd2", "nfet_01v8", 0.42, 0.5, 1, ["VG", "VSS"], "SLEEP"),
    ("xfr1", "nfet_01v8", 1.0, 0.5, 1, ["IREF", "nfr"], "VSTK"),
    ("tap", "p", "VSS"),
]

# Input pair: each device as two W = 0.5 units, ABBA with a dummy at each end and a well tap
# in the middle. Units left of the middle have the source on the left, those right of it are
# mirrored.
PAIR_UNIT = ("pfet_01v8_lvt", 0.5, 4.0)
PAIR_NETS = {"A": ("nda", "VREF"), "B": ("n1", "nrt")}
PAIR_ROW = "DAB|BAD"

PMOS_ROW = [
    ("tap", "n", "VDDA"),
    ("xtail", "pfet_01v8", 2.0, 4.0, 1, ["VDDA", "CS"], "VBP"),
    ("xdrv", "pfet_01v8", 2.0, 2.0, 1, ["VDDA", "nx"], "n1"),
    ("xkp", "pfet_01v8", 0.42, 4.0, 1, ["VDDA", "nx"], "VBP"),
    ("xpu", "pfet_01v8", 1.5, 0.15, 1, ["nx", "VDDA"], "npu"),
    ("tap", "n", "VDDA"),
]

# GATED DEVICES
# two fingers on a shared drain, sources joined over the top
GATED = [("xf1b", 1.0, "nf1b", "VSS"), ("xos2", 4.0, "nos", "VG"), ("xfr2", 1.0, "nfr", "nrt")]
GATED_PITCH = 2.6
GATED_SOURCE = 0.8
ISLAND_WIDTH = 8.0
ISLAND_CLEARANCE = 1.0

# RESISTOR ARRAY
# Horizontal 120 um segments at a 1 um pitch, bottom up: xrz, a dummy, eleven matched segments
# with xrg at 2, 5 and 8, a dummy, then xrpu as two 60 um halves round a third dummy. Every
# external end is on the right. The dummies keep xrz (n1) off xrpu and the AWAKE half off the
# npu half, because 3 fF from AWAKE to npu bypassed the pull-up's RC and lifted n1 at wake.
RES_PITCH = 1.0
RES_LENGTH = 120.0
MATCHED = "RRGRRGRRGRR"
ARRAY_GAP = 1.5
LINK_A = 0.5
LINK_B = 1.2
SPINE_OFFSET = 2.2
VSS_LINE = 1.3

# CAPACITORS
CC_SIDE = 57.0
CPU_SIDE = 5.0
CAP_GAP = 3.0
CAP_WIRE = 0.8
NX_TAB = 1.0

PORTS = ["VDDA", "VSS", "VREF", "SLEEP", "AWAKE", "WAKE_NEG", "VBP", "VBN", "VSTK", "VG", "IREF", "CS"]


def pair_items():
    kind, w, l = PAIR_UNIT
    middle = len(PAIR_ROW) // 2
    items = [("tap", "n", "CS")]
    for index, letter in enumerate(PAIR_ROW):
        if letter == "|":
            items.append(("tap", "n", "CS"))
            continue
        if letter == "D":
            items.append(("dummy", kind, w, l, 1, ["CS", "CS"], "CS"))
            continue
        drain, gate = PAIR_NETS[letter]
        nets = ["CS", drain] if index < middle else [drain, "CS"]
        items.append((f"xp{letter.lower()}", kind, w, l, 1, nets, gate))
    items.append(("tap", "n", "CS"))
    return items


def item_height(item):
    if item[0] == "tap":
        return TAP_H
    return item[2] + 0.53


def transistor(canvas, x, y, kind, w, l, fingers):
    """dev.mos, with the nfet_01v8_lvt drawn as an nfet_01v8 under LVTN."""
    if kind != "nfet_01v8_lvt":
        return dev.mos(canvas, x, y, kind, w, l, fingers)
    device = dev.mos(canvas, x, y, "nfet_01v8", w, l, fingers)
    canvas.rect("lvtn", Box(device.diff.x1, device.diff.y1 - 0.13, device.diff.x2, device.diff.y2 + 0.22).grown(0.18))
    device.outline = device.outline.joined(device.diff.grown(0.18))
    return device


def draw_island(canvas, channel, left, top):
    """The gated devices in a deep n-well island, the first device at `left` and the top edge
    at `top`."""
    ring = dev.ISLAND_RING + 0.3 + dev.ISLAND_TAP + 0.34 + ISLAND_CLEARANCE
    tallest = max(w for _, w, _, _ in GATED)
    diff_y = dev.snap(top - ring - 0.9 - tallest)
    placed = []
    x = left
    for name, w, drain, source in GATED:
        placed.append((dev.nfet_01v8(canvas, x, diff_y, w, 0.15, fingers=2, gate_side="bottom"), drain, source))
        x += GATED_PITCH

    # sources joined over the drain, drains out on met3
    box = None
    risers = []
    for device, drain, source in placed:
        first_source, middle, last_source = device.sd
        bar_y = dev.snap(device.diff.y2 + 0.3)
        for strip in (first_source, last_source):
            canvas.rect("met1", Box(strip.x1, strip.y2 - 0.1, strip.x2, bar_y + 0.3))
        bar = canvas.rect("met1", Box(first_source.x1 - GATED_SOURCE, bar_y, last_source.x2, bar_y + 0.3))
        y = dev.snap(middle.cy)
        via_bar(canvas, middle.x1, middle.x2, y, "met1", "met2")
        dev.vias(canvas, Box(middle.cx - 0.2, y - 0.2, middle.cx + 0.2, y + 0.2), "met2", "met3")
        risers.append((dev.snap(middle.cx), y, drain))
        if source != "VSS":
            pad = dev.via_point(canvas, dev.snap(bar.x1 + 0.25), dev.snap(bar.cy), "met1", "met3")
            risers.append((dev.snap(pad.cx), dev.snap(pad.cy), source))
            bar = bar.joined(pad)
        outline = device.outline.joined(bar)
        box = outline if box is None else box.joined(outline)

    # WAKE_NEG joins the heads and leaves on met3 from the right end
    first, last = placed[0][0], placed[-1][0]
    gate_x = dev.snap(last.diff.x2 + 0.8)
    canvas.rect("met1", Box(first.gate.x1, first.gate.y1, gate_x + 0.25, first.gate.y2))
    gate_pad = dev.via_point(canvas, gate_x, dev.snap(first.gate.cy), "met1", "met3")
    risers.append((gate_x, dev.snap(first.gate.cy), "WAKE_NEG"))
    island = dev.deep_nwell_island(canvas, box.joined(gate_pad))
    dev.tie_island_ring(canvas, island)

    # VSS sources to the left side of the p-tap ring
    first_bar_y = dev.snap(first.diff.y2 + 0.3)
    canvas.rect("met1", Box(island.pwell_taps[2].x1, first_bar_y, first.sd[0].x1, first_bar_y + 0.3))
    ring_top = island.pwell_taps[1]
    vss_x = dev.snap(ring_top.x1 + 0.6)
    dev.via_point(canvas, vss_x, dev.snap(ring_top.cy), "met1", "met3")
    risers.append((vss_x, dev.snap(ring_top.cy), "VSS"))

    for x, y, net in risers:
        stub(canvas, channel, x, y, net)
    return island


def draw_array(canvas, x_right, y_bottom, spine_x):
    """The resistor array with its right heads ending at x_right; returns the head of xrz on nc,
    the heights at which each spine is reached, and the array's outline."""
    total = RES_LENGTH + 2 * dev.RES_HEAD
    x_left = dev.snap(x_right - total)
    rows = [("xrz", 90.0), ("dummy", RES_LENGTH)] + [(letter, RES_LENGTH) for letter in MATCHED]
    rows += [("dummy", RES_LENGTH), ("xrpu", 60.0), ("dummy", RES_LENGTH), ("xrpu", 60.0)]
    ends = []
    for index, (name, length) in enumerate(rows):
        y = dev.snap(y_bottom + index * RES_PITCH)
        ends.append(dev.res_high_po(canvas, dev.snap(x_right - length - 2 * dev.RES_HEAD), y, length, vertical=False))

    # one RPM over the whole array, as the short rows leave gaps under the 0.84 um spacing
    margin = (dev.RPM_WIDTH - 0.35) / 2
    last_y = y_bottom + (len(rows) - 1) * RES_PITCH
    canvas.rect("rpm", Box(x_left - 0.2, y_bottom - margin, x_right + 0.2, last_y + 0.35 + margin))

    def to_spine(index, net):
        head = ends[index][1]
        x = spine_x[net]
        canvas.rect("met1", Box(head.x1, head.y1, x + 0.25, head.y2))
        dev.via_point(canvas, x, dev.snap(head.cy), "met1", "met3")
        touched.setdefault(net, []).append(dev.snap(head.cy))

    def link(first, second, x, side):
        pads = []
        for index in (first, second):
            head = ends[index][side]
            if side == 1:
                canvas.rect("met1", Box(head.x1, head.y1, x + 0.185, head.y2))
            else:
                canvas.rect("met1", Box(x - 0.185, head.y1, head.x2, head.y2))
            pads.append(dev.via_point(canvas, x, dev.snap(head.cy), "met1", "met2"))
        canvas.rect("met2", Box(x - 0.15, pads[0].cy, x + 0.15, pads[1].cy))

    def join_left(first, second):
        lower, upper = ends[first][0], ends[second][0]
        canvas.rect("met1", Box(lower.x1, lower.y1, lower.x1 + 0.35, upper.y2))

    touched = {}
    matched = 2
    top = len(rows) - 1
    r_rows = [matched + index for index, letter in enumerate(MATCHED) if letter == "R"]
    g_rows = [matched + index for index, letter in enumerate(MATCHED) if letter == "G"]

    # R_REF from nrt at the right end of its first segment, in series to VSS
    to_spine(r_rows[0], "nrt")
    for step, (first, second) in enumerate(zip(r_rows, r_rows[1:])):
        if step % 2 == 0:
            join_left(first, second)
        else:
            link(first, second, x_right + LINK_A, 1)
    to_spine(r_rows[-1], "VSS")

    # the 0.36 Mohm sink from VG, ending on the left VSS line
    to_spine(g_rows[0], "VG")
    link(g_rows[0], g_rows[1], x_left - 0.5, 0)
    link(g_rows[1], g_rows[2], x_right + LINK_B, 1)

    # xrz, xrpu and the dummies
    to_spine(0, "n1")
    to_spine(top, "AWAKE")
    link(top - 2, top, dev.snap(ends[top][0].x1 - 0.5), 0)
    to_spine(top - 2, "npu")
    left_vss = [g_rows[-1]]
    for index in (1, top - 3, top - 1):
        to_spine(index, "VSS")
        left_vss.append(index)

    # substrate taps on the left and along the top, at VSS
    top_y = dev.snap(y_bottom + len(rows) * RES_PITCH + 0.6)
    line_x = dev.snap(x_left - VSS_LINE)
    left_tap = dev.tap(canvas, Box(line_x - 0.205, y_bottom + RES_PITCH - 0.5, line_x + 0.205, top_y - 0.3), "p")
    top_tap = dev.tap(canvas, Box(line_x - 0.205, top_y, spine_x["VSS"] + 0.4, top_y + 0.41), "p")
    canvas.rect("met1", Box(left_tap.x1, left_tap.y1, left_tap.x2, top_tap.y2))
    for index in left_vss:
        head = ends[index][0]
        canvas.rect("met1", Box(left_tap.x1, head.y1, head.x2, head.y2))
    dev.via_point(canvas, spine_x["VSS"], dev.snap(top_tap.cy), "met1", "met3")
    touched["VSS"].append(dev.snap(top_tap.cy))
    return ends[0][0], touched, Box(line_x - 0.205, y_bottom - 0.5, x_right, top_tap.y2)


def draw_all(layout):
    """Draw ramp_ref; returns the canvas and the n-well boxes by net."""
    canvas = dev.Canvas(layout, "ramp_ref")
    rows = [NMOS_ROW, pair_items(), PMOS_ROW]
    channels = [Channel() for _ in range(len(rows) + 1)]
    for index, items in enumerate(rows):
        plan_row(items, channels[index], channels[index + 1])
    for net in ("nf1b", "nos", "nfr", "VG", "nrt", "WAKE_NEG", "VSS"):
        channels[0].need("sd", net)

    # Two empty tracks between the pair's gate lines. The loop's phase margin fell 4 degrees
    # with 1.8 fF between VREF and nrt on neighbouring tracks.
    for _ in range(2):
        channels[2].keys.insert(channels[2].keys.index(("gate", "nrt")), ("space", ""))

    for index, order in TRACK_ORDERS.items():
        channels[index].keys.sort(key=lambda key: order.index(key[1]))

    # heights, bottom up from the first channel
    channels[0].place(0.0)
    row_ys = []
    for index, items in enumerate(rows):
        y = dev.snap(channels[index].top + 0.3)
        row_ys.append(y)
        channels[index + 1].place(dev.snap(y + max(item_height(item) for item in items) + 0.2))

    outlines = []
    for index, items in enumerate(rows):
        outlines.append(draw_row(canvas, items, row_ys[index], channels[index], channels[index + 1], transistor)[0])
    right = max(box.x2 for row in outlines for box in row)

    # spines: nets in more than one channel and the nets of the resistor ends
    counts = {}
    for channel in channels:
        for kind, net in channel.keys:
            if kind != "space":
                counts[net] = counts.get(net, 0) + 1
    spine_nets = sorted(set(net for net, count in counts.items() if count > 1)
                        | {"VSS", "n1", "AWAKE", "npu", "nrt", "VG"}, key=SPINE_ORDER.index)
    spine_x = {net: dev.snap(right + SPINE_MARGIN + index * SPINE_PITCH) for index, net in enumerate(spine_nets)}

    # VBP runs on between n1 and npu in the top channel as far as the npu spine, because
    # 1.6 fF from npu to n1 lifted n1 at wake
    channels[3].touch("gate", "VBP", dev.snap(spine_x["npu"] + SPINE_PITCH / 2))

    # resistor array above the rows
    array_y = dev.snap(channels[-1].top + ARRAY_GAP)
    x_right = dev.snap(right + SPINE_MARGIN - SPINE_OFFSET)
    nc_head, array_ends, array_box = draw_array(canvas, x_right, array_y, spine_x)

    # gated devices below the first channel, near the spines
    island = draw_island(canvas, channels[0], dev.snap(right - ISLAND_WIDTH), channels[0].base - 0.5)

    # xcc under the array's left part, nc from the xrz head on met4
    cc_x = dev.snap(array_box.x1 + 1.0)
    cc_top = dev.snap(array_y - 0.5 - CAP_GAP)
    cc = dev.cap_mim_m3_1(canvas, cc_x, cc_top - CC_SIDE, CC_SIDE, CC_SIDE)
    nc_x = dev.snap(nc_head.x1 + 0.25)
    canvas.rect("met1", Box(nc_head.x1, array_y - 0.8, nc_head.x1 + 0.35, nc_head.y2))
    dev.via_point(canvas, nc_x, dev.snap(array_y - 0.6), "met1", "met4")
    dev.wire(canvas, "met4", nc_x, array_y - 0.6, nc_x, cc.top.cy, CAP_WIRE)

    # nx from the channel under the PMOS row onto a tab of the bottom plate
    nx_y = channels[2].y("sd", "nx")
    tab = canvas.rect("met3", Box(cc.bottom.x2 - 0.5, nx_y - 0.3, cc.bottom.x2 + NX_TAB, nx_y + 0.3))
    dev.via_point(canvas, dev.snap(tab.x2 - 0.25), nx_y, "met2", "met3")
    channels[2].touch("sd", "nx", dev.snap(tab.x2 - 0.25))

    # xcpu left of the island, npu on a met4 lane to its spine
    cpu_x = dev.snap(island.ring_outer.x1 - CAP_GAP - CPU_SIDE)
    cpu_top = dev.snap(island.ring_outer.y2 - 1.0)
    cpu = dev.cap_mim_m3_1(canvas, cpu_x, cpu_top - CPU_SIDE, CPU_SIDE, CPU_SIDE)
    plate_x = dev.snap(cpu.bottom.x1 + 0.5)
    stub(canvas, channels[0], plate_x, dev.snap(cpu.bottom.y2 - 0.5), "VSS")
    lane = dev.snap(cpu.top.cy)
    dev.wire(canvas, "met4", cpu.top.x1 + 0.5, lane, spine_x["npu"], lane, CAP_WIRE)
    dev.vias(canvas, Box(spine_x["npu"] - 0.25, lane - 0.4, spine_x["npu"] + 0.25, lane + 0.4), "met3", "met4")
    array_ends.setdefault("npu", []).append(lane)

    # tracks
    spans = draw_tracks(canvas, channels, spine_x)

    # spines
    for net, x in spine_x.items():
        ys = [y for _, y in spans.get(net, [])]
        ends = array_ends.get(net, [])
        dev.wire(canvas, "met3", x, min(ys + ends), x, max(ys + ends), SPINE)
        for y in ys:
            via_bar(canvas, x - 0.185, x + 0.185, y, "met2", "met3")

    # n-wells: the pair on CS, the PMOS row on VDDA
    wells = {}
    for net, parts in (("CS", outlines[1]), ("VDDA", outlines[2])):
        box = parts[0]
        for part in parts[1:]:
            box = box.joined(part)
        wells[net] = dev.nwell(canvas, box.grown(0.4))

    # ports
    for net in PORTS:
        if net in spine_x:
            x = spine_x[net]
            top = max([y for _, y in spans.get(net, [])] + array_ends.get(net, []))
            dev.label(canvas, "met3", net, Box(x - SPINE / 2, top - 0.185, x + SPINE / 2, top + 0.185))
        else:
            x1, y = min(spans[net])
            dev.label(canvas, "met2", net, Box(x1 - 0.185, y - 0.185, x1 + 0.185, y + 0.185))

    for layer in ("nsdm", "psdm", "npc", "lvtn"):
        canvas.close_gaps(layer, 0.38)
    return canvas, wells


def draw(layout):
    """Draw ramp_ref: NMOS row, the common-centroid pair, PMOS row, gated devices, the
    resistor array and the two capacitors."""
    canvas, _ = draw_all(layout)
    return canvas.cell


# WELL JUNCTIONS
def wells():
    """Junctions of the drawn wells: each n-well to substrate, the p-well in deep n-well, and the
    deep n-well to substrate. Areas in um^2 and perimeters in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    canvas, boxes = draw_all(layout)
    about = {"VDDA": "n-well round the tail, driver, keeper and pull-up",
             "CS": "n-well of the input pair on its common source"}
    junctions, nwell, dnwell = dev.nwell_junctions(
        layout, canvas.cell, "xref", list(boxes.items()), lambda net: (f"xref_nw_{net.lower()}", net, about[net]))
    return junctions + dev.island_junctions("xref", nwell, dnwell, layout.dbu, "the gated footers")
