import devices as dev
from devices import Box

HOLD_W = 87.0
HOLD_L = 87.0


def draw(layout):
    """Draw sample_hold: the sampling switch beside its hold capacitor."""
    canvas = dev.Canvas(layout, "sample_hold")

    # SWITCH
    switch = dev.nfet_01v8(canvas, 0.0, 40.0, 1.0, 0.15)
    substrate = dev.tap(canvas, Box(-0.2, 38.89, 0.93, 39.3), "p")

    # HOLD CAPACITOR
    # The bottom plate is VSS, the top plate HOLD.
    hold = dev.cap_mim_m3_1(canvas, 5.0, 0.0, HOLD_W, HOLD_L)

    # VIN
    dev.wire(canvas, "met1", switch.sd[0].cx, 40.5, -1.5, 40.5, 0.29)
    dev.label(canvas, "met1", "VIN", Box(-1.5, 40.355, -1.0, 40.645))

    # SAMPLE
    dev.label(canvas, "met1", "SAMPLE", switch.gate)

    # HOLD
    dev.wire(canvas, "met1", switch.sd[1].cx, 40.5, 2.5, 40.5, 0.29)
    dev.via_point(canvas, 2.5, 40.5, "met1", "met4")
    dev.wire(canvas, "met4", 2.5, 40.5, 2.5, hold.top.cy, 0.5)
    dev.wire(canvas, "met4", 2.5, hold.top.cy, hold.top.x1 + 1.0, hold.top.cy, 0.5)
    dev.label(canvas, "met1", "HOLD", Box(1.5, 40.355, 2.0, 40.645))

    # VSS
    dev.via_point(canvas, 2.5, substrate.cy, "met1", "met3")
    dev.wire(canvas, "met1", substrate.cx, substrate.cy, 2.5, substrate.cy, 0.41)
    dev.wire(canvas, "met3", 2.5, substrate.cy, hold.bottom.x1 + 0.25, substrate.cy, 0.5)
    dev.label(canvas, "met1", "VSS", substrate)

    canvas.close_gaps("nsdm", 0.38)
    canvas.close_gaps("psdm", 0.38)
    return canvas.cell


def wells():
    """Well junctions of sample_hold: none, its only device sits in the substrate."""
    return []
