import devices as dev
from devices import Box

# TRACKS
TRACK = 0.37
PITCH = 0.55
EDGE = 0.45
SPINE = 0.4


class Channel:
    """Horizontal met2 tracks between two rows: gate tracks of the row below come first, source
    and drain tracks of the row above last, so rising and dropping met1 never meet."""

    def __init__(self):
        self.keys = []
        self.points = {}
        self.ys = {}
        self.base = self.top = 0.0

    def need(self, kind, net):
        if (kind, net) not in self.keys:
            self.keys.append((kind, net))

    def place(self, base):
        self.keys.sort(key=lambda key: 1 if key[0] == "sd" else 0)
        self.base = base
        for index, key in enumerate(self.keys):
            self.ys[key] = dev.snap(base + EDGE + index * PITCH)
        self.top = base + 2 * EDGE + (len(self.keys) - 1) * PITCH

    def y(self, kind, net):
        return self.ys[(kind, net)]

    def touch(self, kind, net, x):
        self.points.setdefault((kind, net), []).append(x)


def via_bar(canvas, x1, x2, y, bottom, top):
    """Vias on a pad as tall as a track, from x1 to x2."""
    return dev.vias(canvas, Box(dev.snap(x1), y - TRACK / 2, dev.snap(x2), y + TRACK / 2), bottom, top)


def drop(canvas, channel, strip, net):
    """A source or drain strip down to its track in the channel below."""
    y = channel.y("sd", net)
    canvas.rect("met1", Box(strip.x1, y, strip.x2, strip.y1 + 0.1))
    via_bar(canvas, strip.x1, strip.x2, y, "met1", "met2")
    channel.touch("sd", net, dev.snap(strip.cx))


def rise(canvas, channel, head, net):
    """A gate head up to its track in the channel above."""
    y = channel.y("gate", net)
    x = dev.snap(head.cx)
    canvas.rect("met1", Box(x - 0.145, head.y1, x + 0.145, y))
    via_bar(canvas, x - 0.145, x + 0.145, y, "met1", "met2")
    channel.touch("gate", net, x)


def stub(canvas, channel, x, y, net):
    """A met3 riser from (x, y) to the net's track; met3 crosses the other tracks freely."""
    track = channel.y("sd", net)
    dev.wire(canvas, "met3", x, y, x, track, SPINE)
    via_bar(canvas, x - 0.3, x + 0.3, track, "met2", "met3")
    channel.touch("sd", net, x)


# ROWS
GAP = 1.0
TAP_W = 0.41
TAP_H = 1.0


def plan_row(items, below, above):
    """Ask the channels round a row for the tracks that its items need."""
    for item in items:
        if item[0] == "space":
            continue
        if item[0] == "tap":
            below.need("sd", item[2])
            continue
        for net in item[5]:
            below.need("sd", net)
        if item[0] != "dummy":
            above.need("gate", item[6])


def draw_row(canvas, items, y, below, above, transistor=dev.mos):
    """Place one row left to right from x = 0; returns the outlines, in groups split at spaces.

    A tap item whose last field is "thick" is drawn under the thick-oxide marker, and
    `transistor` draws each device, called as dev.mos is."""
    x = 0.0
    groups = [[]]
    for item in items:
        if item[0] == "space":
            x += item[1]
            groups.append([])
            continue
        if item[0] == "tap":
            draw_tap = dev.thick_oxide_tap if item[-1] == "thick" else dev.tap
            box = draw_tap(canvas, Box(x, y, x + TAP_W, y + TAP_H), item[1])
            x = dev.snap(x + TAP_W + GAP)
            strip = Box(dev.snap(box.cx) - 0.145, box.y1, dev.snap(box.cx) + 0.145, box.y2)
            drop(canvas, below, strip, item[2])
            groups[-1].append(box)
            continue
        name, kind, w, l, fingers, nets, gate = item
        device = transistor(canvas, x, y, kind, w, l, fingers)
        x = dev.snap(device.diff.x2 + GAP)
        if name == "dummy":
            dev.tie_dummy(canvas, device)
            drop(canvas, below, device.sd[0], nets[0])
        else:
            for strip, net in zip(device.sd, nets):
                drop(canvas, below, strip, net)
            rise(canvas, above, device.gate, gate)
        groups[-1].append(device.outline)
    return groups


def draw_tracks(canvas, channels, spine_x):
    """Draw every track from its first to its last touch, out to its net's spine where it has
    one; returns each net's track ends as (x, y), for the spines to join."""
    spans = {}
    for channel in channels:
        for key in channel.keys:
            kind, net = key
            y = channel.y(kind, net)
            xs = list(channel.points.get(key, []))
            if net in spine_x:
                xs.append(spine_x[net])
            if not xs:
                continue
            x1, x2 = min(xs), max(xs)
            if x2 - x1 < 1.0:
                x2 = x1 + 1.0
            dev.wire(canvas, "met2", x1, y, x2, y, TRACK)
            spans.setdefault(net, []).append((x1, y))
    return spans
