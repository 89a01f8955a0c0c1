import klayout.db as db

import devices as dev
from columns import Columns
from devices import Box

# DEVICES
# name, w, l, source/drain nets, gate
KICK_1 = [("xi1n", 0.42, 0.5, ["VSS", "ph1b"], "PH1")]
ISLAND = [
    ("xn1h", 0.42, 2.0, ["VNEG", "ph1_hold"], "ph1_neg"),
    ("xn1", 0.42, 0.5, ["ph1_neg", "VNEG"], "ph1_hold"),
    ("xs1", 1.0, 0.5, ["VREF", "top1"], "ph1_neg"),
    ("xs2", 1.0, 0.5, ["bot1", "top2"], "ph1_neg"),
    ("xs3", 0.42, 0.5, ["bot2", "VSS"], "ph1_neg"),
    ("xs4", 0.42, 0.5, ["top1", "VSS"], "ph2_neg"),
    ("xs5", 0.42, 0.5, ["top2", "VSS"], "ph2_neg"),
    ("xs6", 0.42, 0.5, ["bot1", "VNEG"], "ph2_neg"),
    ("xs7", 0.42, 0.5, ["bot2", "VNEG"], "ph2_neg"),
    ("xn2", 0.42, 0.5, ["VNEG", "ph2_neg"], "ph2_hold"),
    ("xn2h", 0.42, 2.0, ["ph2_hold", "VNEG"], "ph2_neg"),
]
KICK_2 = [("xi2n", 0.42, 0.5, ["ph2b", "VSS"], "PH2")]

# The line pull-downs take their gate head below the row, on a met1 jog to the hold node's
# drain strip, so that each hold node rises to the channel on one column: device, the device
# whose strip it joins, and that strip.
JOINS = {"xn1": ("xn1h", 1), "xn2": ("xn2h", 0)}

# PMOS row, one list per n-well: each device stands over its anchor in the NMOS row, its first
# signal strip on the anchor's column of the same net
PMOS = [
    ("VDDD", [("xi1p", 0.84, 0.5, ["VDDD", "ph1b"], "PH1", "xi1n")]),
    ("VDDA", [("xp1", 2.0, 0.5, ["VDDA", "ph1_neg"], "ph1b", "xn1h"),
              ("xp1h", 0.84, 0.5, ["ph1_hold", "VDDA"], "PH1", "xn1h")]),
    ("VDDA", [("xp2h", 0.84, 0.5, ["VDDA", "ph2_hold"], "PH2", "xn2h"),
              ("xp2", 2.0, 0.5, ["ph2_neg", "VDDA"], "ph2b", "xn2h")]),
    ("VDDD", [("xi2p", 0.84, 0.5, ["ph2b", "VDDD"], "PH2", "xi2n")]),
]
WELL_NAMES = [("xpump_nw_vddd1", "phase 1 kick inverter"), ("xpump_nw_vdda1", "phase 1 drive pull-ups"),
              ("xpump_nw_vdda2", "phase 2 drive pull-ups"), ("xpump_nw_vddd2", "phase 2 kick inverter")]

# Kick capacitors over the hold node's pull-up, so that the hold node is one straight column
# from its NMOS drain to its PMOS drain with the top plate's drop on it: name, hold pull-up,
# hold net, kicked net and the side of the kick inverter.
KICKS = [("xk1", "xp1h", "ph1_hold", "ph1b", "left"), ("xk2", "xp2h", "ph2_hold", "ph2b", "right")]

SUPPLIES = ("VDDA", "VDDD")
PLATES = ("VREF", "top1", "bot1", "top2", "bot2", "VSS")
# Drive tracks from the bottom up, one level for each pair of phases. Nets that move the same
# way on an edge lie side by side, and the gate lines with most columns lie lowest.
DRIVE_LEVELS = [("ph1_neg", "ph2_neg"), ("PH1", "PH2"), ("ph1_hold", "ph2_hold"), ("ph1b", "ph2b")]
DRIVE = [net for level in DRIVE_LEVELS for net in level]
DRIVE_PITCH = 1.2

# The gate columns of the kick inverters and the hold pull-ups stand off the outer side of their
# devices, away from the node that they drive, which moves the other way.
OUTSIDE = {"xi1n": -0.65, "xi1p": -0.65, "xi2n": 0.65, "xi2p": 0.65, "xp1": -0.65, "xp2": 0.65,
           "xp1h": 0.65, "xp2h": -0.65}
GAP = 0.8
ISLAND_X = 4.6
WELL_SPACE = 2.0
RISER_SPACE = 2.0

# CAPACITORS
FLYING = 50.0
FLYING_GAP = 3.0
RESERVOIR = 100.0
KICK = 2.0
CAP_SPACE = 1.2
DROP = 0.5
TAB = 0.6


def gate_x(device, nets, rails):
    """A gate's column stands over the rail strip, or over the gate when no strip is a rail."""
    for strip, net in zip(device.sd, nets):
        if net in rails:
            return strip.cx
    return device.gate.cx


def place(canvas, channel, row, x, y, draw, gate_side, rails, tied, columns):
    """Devices of a row from x, GAP apart; returns the devices by name and the next free x.

    Strips on a net of `tied` go to the list `rails`, for the caller to run to their taps, and
    the column of every other terminal is noted in `columns` by device and net."""
    devices = {}
    for name, w, l, nets, gate in row:
        device = draw(canvas, x, y, w, l, gate_side="bottom" if name in JOINS else gate_side)
        columns[name] = {}
        for strip, net in zip(device.sd, nets):
            if net in tied:
                rails.append((net, strip))
            else:
                channel.strip(canvas, strip, net)
                columns[name][net] = dev.snap(strip.cx)
        if name not in JOINS:
            columns[name][gate] = dev.snap(gate_x(device, nets, tied) + OUTSIDE.get(name, 0.0))
            channel.gate(canvas, device, gate, columns[name][gate])
        devices[name] = device
        x = dev.snap(device.diff.x2 + GAP)

    # gate heads joined to a drain strip
    for name, (target, index) in JOINS.items():
        if name in devices:
            head, strip = devices[name].gate, devices[target].sd[index]
            canvas.rect("met1", Box(min(head.x1, strip.x1), head.y1, max(head.x2, strip.x2), head.y2))
            canvas.rect("met1", Box(strip.x1, head.y1, strip.x2, strip.y1 + 0.1))
    return devices, x


def mim(canvas, x, y, side, margin=0.5, bottom_band=False):
    """A cap_mim_m3_1 from devices.py, with a second via3 band along its lower edge if asked."""
    cap = dev.cap_mim_m3_1(canvas, x, y, side, side, margin)
    if bottom_band:
        band = Box(x + 0.14, y + 0.14, x + side - 0.14, y + 0.14 + 2 * 0.4 + 0.2)
        dev.cut_array(canvas, "via3", band, 0.2, 0.2)
        canvas.rect("met4", band.grown(0.09))
    return cap


def tab(canvas, plate, x, y):
    """A met3 tab from a bottom plate out to a via3 pad at (x, y)."""
    canvas.rect("met3", Box(x - DROP / 2, min(y, plate.cy), x + DROP / 2, max(y, plate.cy)))
    return dev.via_point(canvas, x, y, "met3", "met4")


def draw_all(layout):
    """Draw the pump; returns the canvas and the n-wells as (net, box) in WELL_NAMES order."""
    canvas = dev.Canvas(layout, "pump")
    channel = Columns()
    rails = []

    # NMOS ROW
    columns = {}
    nmos, _ = place(canvas, channel, KICK_1, 0.0, 0.0, dev.nfet_g5v0d10v5, "top", rails, ["VSS"], columns)
    island_devices, _ = place(canvas, channel, ISLAND, ISLAND_X, 0.0, dev.nfet_g5v0d10v5, "top", rails,
                              ["VNEG"], columns)
    nmos.update(island_devices)
    box = dev.joined([device.outline for device in island_devices.values()])
    island = dev.deep_nwell_island(canvas, box)
    canvas.rect("hvi", island.ring_outer)
    x = dev.snap(nmos["xn2h"].diff.x2 + ISLAND_X - nmos["xi1n"].diff.width)
    kick_2, _ = place(canvas, channel, KICK_2, x, 0.0, dev.nfet_g5v0d10v5, "top", rails, ["VSS"], columns)
    nmos.update(kick_2)

    # substrate taps under the kick inverters, tied to the island's n-well ring
    pwell_bottom = island.pwell_taps[0]
    substrate = {}
    left = island.ring_taps[2]
    right = island.ring_taps[3]
    first, last = nmos["xi1n"].diff, nmos["xi2n"].diff
    substrate["xi1n"] = dev.thick_oxide_tap(canvas, Box(first.x1 - 0.2, -0.45 - dev.ISLAND_TAP, island.ring_outer.x1 - 0.3, -0.45), "p")
    substrate["xi2n"] = dev.thick_oxide_tap(canvas, Box(island.ring_outer.x2 + 0.3, -0.45 - dev.ISLAND_TAP, last.x2 + 0.2, -0.45), "p")
    canvas.rect("met1", Box(substrate["xi1n"].x2 - 0.4, substrate["xi1n"].y1, left.x2, substrate["xi1n"].y2))
    canvas.rect("met1", Box(right.x1, substrate["xi2n"].y1, substrate["xi2n"].x1 + 0.4, substrate["xi2n"].y2))

    # rails down to their taps, or up to the p-tap ring where the gate head is below
    upward = [strip for name in JOINS for strip in nmos[name].sd]
    for net, strip in rails:
        if any(strip is other for other in upward):
            canvas.rect("met1", Box(strip.x1, strip.y2 - 0.1, strip.x2, island.pwell_taps[1].y2 - 0.1))
            continue
        if net == "VNEG":
            low = pwell_bottom.y1
        else:
            low = substrate["xi1n" if strip.cx < box.x1 else "xi2n"].y1
        canvas.rect("met1", Box(strip.x1, low + 0.1, strip.x2, strip.y1 + 0.1))

    # the island's VSS sources reach the n-well ring through their own column
    vss_x = dev.snap(nmos["xs4"].sd[1].cx)
    channel.pad(canvas, vss_x, island.ring_taps[0].cy, "VSS")

    # PMOS ROW
    y = dev.snap(island.dnwell.y2 + dev.DEEP_NWELL_SPACE + dev.THICK_WELL_ENCLOSURE)
    rails = []
    pmos = {}
    wells = []
    taps = []
    tallest = max(w for _, row in PMOS for _, w, _, _, _, _ in row)
    for net, row in PMOS:
        devices = {}
        for name, w, l, nets, gate, anchor in row:
            index, signal = next((index, other) for index, other in enumerate(nets) if other not in SUPPLIES)
            x = dev.snap(columns[anchor][signal] - index * (dev.SD_LENGTH + l) - dev.SD_LENGTH / 2)
            placed, _ = place(canvas, channel, [(name, w, l, nets, gate)], x, y,
                              dev.pfet_g5v0d10v5, "bottom", rails, SUPPLIES, columns)
            devices.update(placed)
        pmos.update(devices)

        # n-well and tap row, every tap at one height so that VDDD can cross the VDDA tap on met2
        diff = dev.joined([device.diff for device in devices.values()])
        top = dev.snap(y + tallest + dev.THICK_TAP_SPACE)
        taps.append((net, dev.thick_oxide_tap(canvas, Box(diff.x1, top, diff.x2, top + dev.ISLAND_TAP), "n")))
        well = Box(diff.x1, diff.y1, diff.x2, top + dev.ISLAND_TAP).grown(dev.THICK_WELL_ENCLOSURE)
        if wells and well.x1 - wells[-1][1].x2 < WELL_SPACE:
            raise ValueError(f"the n-wells on {wells[-1][0]} and {net} are closer than {WELL_SPACE} um")
        wells.append((net, dev.thick_oxide_well(canvas, well)))
    for net, strip in rails:
        tap = next(tap for other, tap in taps if other == net and tap.x1 <= strip.cx <= tap.x2)
        canvas.rect("met1", Box(strip.x1, strip.y2 - 0.1, strip.x2, tap.y2 - 0.1))

    # VDDA taps joined on met1, VDDD taps on met2 over them
    vdda = [tap for net, tap in taps if net == "VDDA"]
    canvas.rect("met1", vdda[0].joined(vdda[-1]))
    vddd = [tap for net, tap in taps if net == "VDDD"]
    for tap in vddd:
        dev.via_point(canvas, tap.cx, tap.cy, "met1", "met2")
    dev.wire(canvas, "met2", vddd[0].cx, vddd[0].cy, vddd[-1].cx, vddd[-1].cy, 0.37)

    # KICK CAPACITORS
    # the kicked plate's drop on the side of the kick inverter, clear of the hold column
    places = []
    extend = {}
    for _, pull_up, hold, kicked, side in KICKS:
        hold_x = columns[pull_up][hold]
        kicked_x = hold_x - 1.0 if side == "left" else hold_x + 1.0
        x = dev.snap(kicked_x - 0.4 if side == "left" else kicked_x + 0.4 - KICK)
        places.append((x, hold, kicked))
        extend[hold] = [hold_x]
        extend[kicked] = [dev.snap(kicked_x)]

    # CHANNELS
    # drive nets above the NMOS row, plate nets below it
    head = max(device.gate.y2 for device in nmos.values())
    channel.place(DRIVE_LEVELS, dev.snap(head + 0.7), DRIVE_PITCH)
    top_track = max(channel.tracks[net] for net in DRIVE)
    if y - 0.9 < top_track:
        raise ValueError("drive tracks reach the PMOS row")
    channel.pack(PLATES, dev.snap(island.ring_outer.y1 + 0.2), -1.2)
    channel.draw(canvas, extend)

    # the kicked plate's tab and pad keep the met3 space above the top track
    kick_y = dev.snap(top_track + 0.25 + 0.3 + 0.25 + TAB + 0.5)
    kicks = []
    for x, hold, kicked in places:
        cap = mim(canvas, x, kick_y, KICK)
        kicks.append(cap)
        hold_x = extend[hold][0]
        dev.wire(canvas, "met4", hold_x, cap.top.cy, hold_x, channel.tracks[hold], DROP)
        dev.via_point(canvas, hold_x, channel.tracks[hold], "met3", "met4")
        kicked_x = extend[kicked][0]
        pad_y = dev.snap(cap.bottom.y1 - TAB)
        tab(canvas, cap.bottom, kicked_x, pad_y)
        dev.wire(canvas, "met4", kicked_x, pad_y, kicked_x, channel.tracks[kicked], DROP)
        dev.via_point(canvas, kicked_x, channel.tracks[kicked], "met3", "met4")

    # FLYING CAPACITORS
    # below the plate tracks, split between the two drops of each capacitor
    drops = {}
    for net in ("top1", "bot1"):
        drops[net] = min(x for other, x, _ in channel.columns if other == net)
    for net in ("top2", "bot2"):
        drops[net] = max(x for other, x, _ in channel.columns if other == net)
    split = dev.snap((max(drops["top1"], drops["bot1"]) + min(drops["top2"], drops["bot2"])) / 2)
    bottom_track = min(channel.tracks[net] for net in PLATES)
    flying_top = dev.snap(bottom_track - 0.25 - CAP_SPACE - 0.5 - TAB - 0.5)
    flying = {
        "xc1": (mim(canvas, split - FLYING_GAP / 2 - FLYING, flying_top - FLYING, FLYING), "top1", "bot1"),
        "xc2": (mim(canvas, split + FLYING_GAP / 2, flying_top - FLYING, FLYING), "top2", "bot2"),
    }
    for cap, top, bottom in flying.values():
        x = drops[top]
        dev.wire(canvas, "met4", x, cap.top.cy, x, channel.tracks[top], DROP)
        dev.via_point(canvas, x, channel.tracks[top], "met3", "met4")
        x = drops[bottom]
        pad_y = dev.snap(cap.bottom.y2 + TAB)
        tab(canvas, cap.bottom, x, pad_y)
        dev.wire(canvas, "met4", x, pad_y, x, channel.tracks[bottom], DROP)
        dev.via_point(canvas, x, channel.tracks[bottom], "met3", "met4")

    # RESERVOIR
    # over the PMOS row, its VSS plate reached from a substrate tap and its VNEG plate from the
    # p-tap ring, on met4 risers beside the rows
    vneg_x = dev.snap(min(nmos["xi1n"].diff.x1, wells[0][1].x1) - RISER_SPACE)
    vss_riser_x = dev.snap(max(nmos["xi2n"].diff.x2, wells[-1][1].x2) + RISER_SPACE)
    vneg_y = dev.snap(island.pwell_taps[2].cy)
    vss_y = dev.snap(substrate["xi2n"].cy)
    for start, end, riser_y in ((island.pwell_taps[2].cx, vneg_x, vneg_y), (substrate["xi2n"].x2 - 0.25, vss_riser_x, vss_y)):
        dev.via_point(canvas, start, riser_y, "met1", "met3")
        dev.wire(canvas, "met3", start, riser_y, end, riser_y, DROP)
        dev.via_point(canvas, end, riser_y, "met3", "met4")
    ceiling = max(max(tap.y2 for _, tap in taps), max(cap.top.y2 for cap in kicks))
    reservoir_y = dev.snap(ceiling + CAP_SPACE + 2 * TAB + 1.0)
    middle = (flying["xc1"][0].capm.x1 + flying["xc2"][0].capm.x2) / 2
    reservoir = mim(canvas, dev.snap(middle - RESERVOIR / 2), reservoir_y, RESERVOIR, bottom_band=True)
    pad_y = dev.snap(reservoir.bottom.y1 - TAB)
    tab(canvas, reservoir.bottom, vneg_x, pad_y)
    dev.wire(canvas, "met4", vneg_x, vneg_y, vneg_x, pad_y, DROP)
    dev.wire(canvas, "met4", vss_riser_x, vss_y, vss_riser_x, reservoir_y + 0.5, DROP)

    # PORTS
    for net in ("PH1", "PH2", "VREF"):
        xs = [x for other, x, _ in channel.columns if other == net]
        x = min(xs) if net != "PH2" else max(xs)
        dev.label(canvas, "met3", net, Box(x - 0.25, channel.tracks[net] - 0.25, x + 0.25, channel.tracks[net] + 0.25))
    dev.label(canvas, "met1", "VSS", substrate["xi1n"])
    dev.label(canvas, "met1", "VNEG", pwell_bottom)
    dev.label(canvas, "met1", "VDDD", vddd[0])
    dev.label(canvas, "met1", "VDDA", next(tap for net, tap in taps if net == "VDDA"))

    for name in ("nsdm", "psdm", "npc"):
        canvas.close_gaps(name, 0.38)
    dev.finish_thick_oxide(canvas)
    return canvas, wells


def draw(layout):
    """Draw the pump: switches and drive pull-downs in a VNEG island between the flying
    capacitors below and the drive pull-ups and reservoir above."""
    canvas, _ = draw_all(layout)
    return canvas.cell


# WELL JUNCTIONS
def wells():
    """Junctions of the drawn wells: the n-wells on VDDA and VDDD, the island's n-well ring, its
    p-well at VNEG and its deep n-well. Areas in um^2 and perimeters in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    canvas, boxes = draw_all(layout)
    indexed = [(index, box) for index, (_, box) in enumerate(boxes)]
    junctions, nwell, dnwell = dev.nwell_junctions(
        layout, canvas.cell, "xpump", indexed, lambda index: (WELL_NAMES[index][0], boxes[index][0], WELL_NAMES[index][1]))
    return junctions + dev.island_junctions("xpump", nwell, dnwell, layout.dbu, "the switches and drive pull-downs", "VNEG")
