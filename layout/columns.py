import devices as dev
from devices import Box

# COLUMNS AND TRACKS
# Terminals rise on met2 columns to met3 tracks, one track per net, as the thick-oxide cells
# draw them.
COLUMN = 0.37
COLUMN_SPACE = 0.65
TRACK = 0.5
TRACK_PITCH = 0.9


class Columns:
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
