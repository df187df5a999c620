"""The routing of a placed resistor row, as rectangles and as a resistor network.

A unit has one head in the channel above the row and one in the channel below. Each head
drops on met1 to its net's met2 track, a net with heads in both channels has a met3 strap
over one of its strips, every OUT head drops to a met3 spine below the bottom channel, and
each switch node leaves the array at one of its bottom heads, down past the spine and over
the guard ring on met2. `jeslad order` solves this description for the wiring figures of a
placement and `jeslad emit --magic` draws the array from it, so the estimate is of what is
drawn.
"""

import functools
import math
import re
from dataclasses import dataclass, field

import numpy as np

# scipy is imported where it is used, because loading it takes most of a second and every
# jeslad command, even one that fails at its first option, loads this module

from . import kit

OUT = "OUT"
TOP, BOTTOM = "top", "bottom"
CHANNELS = (TOP, BOTTOM)

# the kit generator's res_high_po strip: body ends inside l/2, and met1 head pads over the
# contacts, narrower than the strip
BODY_INSET = 0.08
PAD_FROM = 0.025
PAD_TO = 2.13
PAD_INSET = 0.1
# metal past a via box where the kit's rules want it on one side (via.5a, met2.5) or on
# every side (met3.4), um
OVERHANG = 0.06


class RoutingError(Exception):
    """A placement that cannot be routed, or kit rules that cannot be read."""


@dataclass(frozen=True)
class Rules:
    """Sheet resistance of met1 to met3 (ohm per square) and the via cuts as Magic writes
    them: border, size and spacing in um, and ohm a cut."""
    met1_ohm: float
    met2_ohm: float
    met3_ohm: float
    via1: tuple
    via2: tuple
    via1_ohm: float
    via2_ohm: float


def kit_rules():
    """The rules above, from the kit's Magic tech file."""
    path = kit.pdk_root() / kit.pdk_name() / "libs.tech" / "magic" / f"{kit.pdk_name()}.tech"
    try:
        text = path.read_text()
    except OSError as error:
        raise RoutingError(f"cannot read the kit's metal rules from {path}: {error.strerror}")
    found = {}
    patterns = {"met1": r"^\s*resist\s+\(allm1\)/metal1\s+(\d+)",
                "met2": r"^\s*resist\s+\(allm2\)/metal2\s+(\d+)",
                "met3": r"^\s*resist\s+\(allm3\)/metal3\s+(\d+)",
                "via1_ohm": r"^\s*contact\s+m2c\s+(\d+)",
                "via2_ohm": r"^\s*contact\s+m3c\s+(\d+)",
                "via1": r"^\s*layer\s+VIA1\s+via1\s*\n\s*squares-grid\s+(\d+)\s+(\d+)\s+(\d+)",
                "via2": r"^\s*layer\s+VIA2\s+via2\s*\n\s*squares-grid\s+(\d+)\s+(\d+)\s+(\d+)"}
    for key, pattern in patterns.items():
        match = re.search(pattern, text, re.M)
        if not match:
            raise RoutingError(f"{path} gives no {key} rule")
        found[key] = [int(value) for value in match.groups()]
    # resistance in milliohm; cut sizes in nm
    return Rules(found["met1"][0] / 1000, found["met2"][0] / 1000, found["met3"][0] / 1000,
                 tuple(v / 1000 for v in found["via1"]), tuple(v / 1000 for v in found["via2"]),
                 found["via1_ohm"][0] / 1000, found["via2_ohm"][0] / 1000)


@functools.lru_cache(maxsize=4096)
def cuts(rule, width, height):
    """Cuts that Magic's squares-grid rule places in a via box."""
    border, size, space = rule

    def count(length):
        return max(0, math.floor((length - 2 * border + space) / (size + space) + 1e-9))

    return count(width) * count(height)


@dataclass(frozen=True)
class Shape:
    """The drawn sizes of the row and its routing, um."""
    pitch: float
    unit_w: float
    unit_l: float
    track: float = 1.0
    space: float = 0.14
    tracks_max: int = 22
    # from the pad's outer edge to the first track, and between spine, exits and ring
    gap: float = 0.5
    strap: float = 1.2
    spine: float = 5.0
    # the exit's via box and the port pad below the ring
    exit_via: float = 1.0
    port_pad: float = 2.0
    ring: float = 0.6
    ring_gap: float = 1.0

    @property
    def body(self):
        return self.unit_l / 2 - BODY_INSET

    @property
    def pad_w(self):
        return self.unit_w - PAD_INSET

    @property
    def pad_low(self):
        return self.body + PAD_FROM

    @property
    def pad_high(self):
        return self.body + PAD_TO

    @property
    def strap_width(self):
        """The strap, narrowed where the strips are too close for it, so that two straps on
        neighbouring strips keep the kit's met3 spacing."""
        return min(self.strap, self.pitch - 0.4)

    @property
    def via2_width(self):
        """A via2 box inside its strap on every side and no wider than the pad and the track
        end that hold it."""
        return min(self.strap_width - 2 * OVERHANG, self.pad_w)

    def track_y(self, channel, index):
        """The track's lower and upper edge."""
        low = self.pad_high + self.gap + index * (self.track + self.space)
        if channel == TOP:
            return low, low + self.track
        return -(low + self.track), -low


@dataclass(slots=True)
class Rect:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    # the net that the shape carries, for the tests of crossings
    net: str = None

    def __post_init__(self):
        if self.x1 > self.x2:
            self.x1, self.x2 = self.x2, self.x1
        if self.y1 > self.y2:
            self.y1, self.y2 = self.y2, self.y1

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1


@dataclass
class Track:
    node: str
    channel: str
    index: int
    low: float
    high: float


@dataclass
class Routing:
    """Every drawn rectangle by kind, the ports with their pads, and the wiring as resistors
    between named nodes. A unit runs between its two pad nodes ("pad", strip, channel)."""
    shape: Shape
    strips: int
    rects: dict = field(default_factory=dict)
    ports: dict = field(default_factory=dict)
    tracks: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    units: list = field(default_factory=list)
    ring: tuple = None

    def add(self, kind, rect, net):
        rect.net = net
        self.rects.setdefault(kind, []).append(rect)

    def wire(self, a, b, ohm, what):
        self.wires.append((a, b, ohm, what))

    def count(self, channel):
        return 1 + max((t.index for t in self.tracks if t.channel == channel), default=-1)


def port_name(node):
    """legJ, bitK or term for a switch node legJ.sw."""
    return node[:-3] if node.endswith(".sw") else None


def strip_x(shape, strips, strip):
    return (strip - (strips - 1) / 2) * shape.pitch


def left_edge(spans):
    """Track index of each net by the left-edge rule: spans taken by their left end, then by
    name, each on the lowest track whose last span ends to its left."""
    ends, index = [], {}
    for name, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for k, end in enumerate(ends):
            if low > end:
                ends[k] = high
                index[name] = k
                break
        else:
            index[name] = len(ends)
            ends.append(high)
    return index


def route(elements, sides, slot, strips, shape, rules, draw=True):
    """The routing of one placement: elements and the channel of each node along them, as
    order.elements and order.channel_sides give them, and the strip of each unit.

    Without draw, the shapes that only the layout needs are left out, and the wires, tracks
    and ports are the same.
    """
    routing = Routing(shape, strips)
    x = {strip: strip_x(shape, strips, strip) for strip in range(strips)}
    half = shape.pad_w / 2
    pad_low, pad_high = shape.pad_low, shape.pad_high
    track_y = functools.cache(shape.track_y)
    drops = DROPS.setdefault((shape, rules, strips), {})

    # every head: (node, channel) -> strips
    heads = {}
    unit_nodes = []
    for element, side in zip(elements, sides):
        for g, group in enumerate(element.groups):
            for unit in group:
                strip = int(slot[unit])
                ends = []
                for end in (g, g + 1):
                    heads.setdefault((element.nodes[end], side[end]), []).append(strip)
                    ends.append(("pad", strip, side[end]))
                unit_nodes.append((unit, ends[0], ends[1]))
    routing.units = sorted(unit_nodes)

    # straps: from a head on the side with fewer elements, nearest the middle of the other side
    elements_on = {}
    for element, side in zip(elements, sides):
        for node, channel in zip(element.nodes, side):
            if node != OUT:
                elements_on.setdefault(node, {TOP: set(), BOTTOM: set()})[channel].add(
                    element.name)
    straps = {}
    for node, by_side in sorted(elements_on.items()):
        if not (by_side[TOP] and by_side[BOTTOM]):
            continue
        start = min(CHANNELS, key=lambda c: (len(by_side[c]), len(heads[(node, c)]), c))
        other = BOTTOM if start == TOP else TOP
        middle = (min(x[s] for s in heads[(node, other)])
                  + max(x[s] for s in heads[(node, other)])) / 2
        strip = min(heads[(node, start)], key=lambda s: (abs(x[s] - middle), s))
        straps[node] = (strip, start, other)

    # port exits: the bottom head of the group beside the switch nearest that group's middle
    exits = {}
    for element, side in zip(elements, sides):
        for end, group in ((0, element.groups[0]), (len(element.groups), element.groups[-1])):
            node = element.nodes[end]
            if port_name(node) and node not in exits:
                if side[end] != BOTTOM:
                    raise RoutingError(f"the switch node {node} lands in the top channel")
                columns = sorted(int(slot[u]) for u in group)
                middle = (x[columns[0]] + x[columns[-1]]) / 2
                exits[node] = min(columns, key=lambda s: (abs(x[s] - middle), s))

    # taps on each channel's net, and the tracks by the left-edge rule
    taps = {}
    for (node, channel), columns in heads.items():
        if node != OUT:
            taps.setdefault((node, channel), set()).update(columns)
    for node, (strip, start, other) in straps.items():
        taps[(node, other)].add(strip)
    spans = {key: (min(x[s] for s in columns), max(x[s] for s in columns))
             for key, columns in taps.items() if len(columns) > 1}
    for channel in CHANNELS:
        index = left_edge({node: span for (node, c), span in spans.items() if c == channel})
        if index and max(index.values()) + 1 > shape.tracks_max:
            raise RoutingError(f"the {channel} channel needs {max(index.values()) + 1} tracks, "
                               f"more than the {shape.tracks_max} it holds")
        for node, k in sorted(index.items(), key=lambda item: item[1]):
            low, high = spans[(node, channel)]
            routing.tracks.append(Track(node, channel, k, low, high))
    track_of = {(t.node, t.channel): t for t in routing.tracks}

    def pad_rect(strip, channel, layer="metal1"):
        y1, y2 = pad_low, pad_high
        if channel == BOTTOM:
            y1, y2 = -y2, -y1
        return Rect(layer, x[strip] - half, y1, x[strip] + half, y2)

    def pad_y(channel):
        y = (pad_low + pad_high) / 2
        return y if channel == TOP else -y

    def tap(node, channel, strip):
        return ("tap", node, channel, strip)

    # tracks, with a resistor between neighbouring taps
    for t in routing.tracks:
        if draw:
            y1, y2 = track_y(t.channel, t.index)
            routing.add("track", Rect("metal2", t.low - half - OVERHANG, y1,
                                      t.high + half + OVERHANG, y2), t.node)
        columns = sorted(taps[(t.node, t.channel)])
        for a, b in zip(columns, columns[1:]):
            routing.wire(tap(t.node, t.channel, a), tap(t.node, t.channel, b),
                         rules.met2_ohm * (x[b] - x[a]) / shape.track, f"track {t.node}")

    # bottom edge of the bottom tracks, then the spine, the exit vias and the ring
    bottom_tracks = routing.count(BOTTOM)
    top_tracks = routing.count(TOP)
    # the outer edge of each channel's last track, or the pads where it has none
    edge = {c: shape.pad_high + (shape.gap + n * (shape.track + shape.space) - shape.space
                                 if n else 0.0)
            for c, n in ((TOP, top_tracks), (BOTTOM, bottom_tracks))}
    spine_high = -(edge[BOTTOM] + shape.gap)
    spine_low = spine_high - shape.spine
    exit_high = spine_low - shape.gap
    exit_low = exit_high - shape.exit_via

    # drops from each head to its track, or to the spine
    out_columns = sorted(heads.get((OUT, BOTTOM), []))
    for (node, channel), columns in sorted(heads.items()):
        for strip in columns:
            pad = ("pad", strip, channel)
            if draw:
                routing.add("pad", pad_rect(strip, channel), node)
            if node == OUT:
                # a drop's resistance depends only on its strip, its channel and where the
                # spine or its track lies, so each is worked out once
                ohm = drops.get((strip, channel, OUT, spine_low))
                if ohm is None or draw:
                    box = Rect("via1", x[strip] - half, spine_low, x[strip] + half, spine_high)
                    upper = Rect("via2", box.x1 + OVERHANG, box.y1 + OVERHANG,
                                 box.x2 - OVERHANG, box.y2 - OVERHANG)
                    length = abs(pad_y(channel) - (spine_low + spine_high) / 2)
                    ohm = (rules.met1_ohm * length / shape.pad_w
                           + rules.via1_ohm / cuts(rules.via1, box.width, box.height)
                           + rules.via2_ohm / cuts(rules.via2, upper.width, upper.height))
                    drops[(strip, channel, OUT, spine_low)] = ohm
                if draw:
                    routing.add("drop", Rect("metal1", x[strip] - half, pad_y(channel),
                                             x[strip] + half, spine_low - OVERHANG), OUT)
                    routing.add("via1", box, OUT)
                    routing.add("stack", Rect("metal2", box.x1, box.y1 - OVERHANG, box.x2,
                                              box.y2 + OVERHANG), OUT)
                    routing.add("via2", upper, OUT)
                routing.wire(pad, ("spine", strip), ohm, "drop to the spine")
                continue
            t = track_of.get((node, channel))
            if t is None:
                continue
            ohm = drops.get((strip, channel, t.index))
            if ohm is None or draw:
                y1, y2 = track_y(channel, t.index)
                box = Rect("via1", x[strip] - half, y1, x[strip] + half, y2)
                length = abs(pad_y(channel) - (y1 + y2) / 2)
                ohm = (rules.met1_ohm * length / shape.pad_w
                       + rules.via1_ohm / cuts(rules.via1, box.width, box.height))
                drops[(strip, channel, t.index)] = ohm
            if draw:
                far = y2 + OVERHANG if channel == TOP else y1 - OVERHANG
                routing.add("drop", Rect("metal1", x[strip] - half, pad_y(channel),
                                         x[strip] + half, far), node)
                routing.add("via1", box, node)
            routing.wire(pad, tap(node, channel, strip), ohm, f"drop {node}")

    # a head on no track is its net's only tap there: its pad is the tap
    for (node, channel), columns in taps.items():
        if (node, channel) not in track_of:
            (strip,) = columns
            routing.wire(("pad", strip, channel), tap(node, channel, strip), 0.0, "pad")

    # straps: via1 and via2 on the start pad, met3 over the strip to the other track
    for node, (strip, start, other) in sorted(straps.items()):
        pad = pad_rect(strip, start)
        lower = Rect("via1", pad.x1, pad.y1 + OVERHANG, pad.x2, pad.y2 - OVERHANG)
        routing.add("via1", lower, node)
        routing.add("stack", Rect("metal2", pad.x1, pad.y1, pad.x2, pad.y2), node)
        inset = shape.via2_width / 2
        strap = shape.strap_width
        stack = Rect("via2", x[strip] - inset, pad.y1 + 2 * OVERHANG, x[strip] + inset,
                     pad.y2 - 2 * OVERHANG)
        routing.add("via2", stack, node)
        t = track_of[(node, other)]
        y1, y2 = shape.track_y(other, t.index)
        far = y2 + OVERHANG if other == TOP else y1 - OVERHANG
        routing.add("strap", Rect("metal3", x[strip] - strap / 2, pad.y2 if start == TOP
                                  else pad.y1, x[strip] + strap / 2, far), node)
        landing = Rect("via2", x[strip] - inset, y1, x[strip] + inset, y2)
        routing.add("via2", landing, node)
        length = abs(pad_y(start) - (y1 + y2) / 2)
        ohm = (rules.via1_ohm / cuts(rules.via1, lower.width, lower.height)
               + rules.via2_ohm / cuts(rules.via2, stack.width, stack.height)
               + rules.met3_ohm * length / strap
               + rules.via2_ohm / cuts(rules.via2, landing.width, landing.height))
        routing.wire(("pad", strip, start), tap(node, other, strip), ohm, f"strap {node}")

    # the spine and the OUT pin at the row's middle
    if not out_columns:
        raise RoutingError("no element ends at OUT")
    pin_x = 0.0
    low = min(x[out_columns[0]] - half, pin_x - 1.0)
    high = max(x[out_columns[-1]] + half, pin_x + 1.0)
    routing.add("spine", Rect("metal3", low, spine_low, high, spine_high), OUT)
    points = sorted([(x[s], ("spine", s)) for s in out_columns] + [(pin_x, OUT)],
                    key=lambda point: point[0])
    for (xa, a), (xb, b) in zip(points, points[1:]):
        routing.wire(a, b, rules.met3_ohm * (xb - xa) / shape.spine, "spine")

    # the ring's inner and outer edges
    inner = (x[0] - shape.unit_w / 2 - shape.ring_gap, exit_low - OVERHANG - shape.gap,
             x[strips - 1] + shape.unit_w / 2 + shape.ring_gap,
             edge[TOP] + shape.ring_gap)
    outer = (inner[0] - shape.ring, inner[1] - shape.ring, inner[2] + shape.ring,
             inner[3] + shape.ring)
    routing.ring = (inner, outer)

    # port exits: met1 down to a via1 inside the ring, met2 over the ring to the port pad
    pad_low_y = outer[1] - shape.gap - shape.port_pad
    for node, strip in sorted(exits.items()):
        name = port_name(node)
        t = track_of.get((node, BOTTOM))
        start_y = shape.track_y(BOTTOM, t.index)[1] if t else pad_y(BOTTOM)
        start_mid = sum(shape.track_y(BOTTOM, t.index)) / 2 if t else pad_y(BOTTOM)
        routing.add("exit", Rect("metal1", x[strip] - half, start_y, x[strip] + half,
                                 exit_low - OVERHANG), node)
        box = Rect("via1", x[strip] - half, exit_low, x[strip] + half, exit_high)
        routing.add("via1", box, node)
        stub = Rect("metal2", x[strip] - half, pad_low_y, x[strip] + half,
                    exit_high + OVERHANG)
        routing.add("exit", stub, node)
        port = Rect("metal2", x[strip] - half, pad_low_y, x[strip] + half,
                    pad_low_y + shape.port_pad)
        routing.ports[name] = port
        port_y = (port.y1 + port.y2) / 2
        ohm = (rules.met1_ohm * (start_mid - (exit_low + exit_high) / 2) / shape.pad_w
               + rules.via1_ohm / cuts(rules.via1, box.width, box.height)
               + rules.met2_ohm * ((exit_low + exit_high) / 2 - port_y) / shape.pad_w)
        routing.wire(tap(node, BOTTOM, strip), ("port", name), ohm, f"exit {name}")
    routing.ports[OUT] = Rect("metal3", pin_x - 1.0, spine_low, pin_x + 1.0, spine_high)

    # dummies: both pads on met1 out to the ring
    for strip in dummy_strips(slot, strips) if draw else ():
        for channel in CHANNELS:
            pad = pad_rect(strip, channel)
            routing.add("pad", pad, "VSS")
            if channel == TOP:
                routing.add("dummy", Rect("metal1", pad.x1, pad.y1, pad.x2, outer[3]), "VSS")
            else:
                routing.add("dummy", Rect("metal1", pad.x1, outer[1], pad.x2, pad.y2), "VSS")
    return routing


# the drops worked out for each row and kit, by strip, channel and track or spine
DROPS = {}


def dummy_strips(slot, strips):
    used = {int(s) for s in slot}
    return [s for s in range(strips) if s not in used]


# the routing as a network

def port_of_switch(node):
    return ("port", port_name(node))


@dataclass
class Solved:
    """Each port's transfer to OUT with every other port at 0 V and OUT open, and each
    port's current with OUT at 1 V and every port at 0 V, by port name."""
    transfer: dict
    current: dict


def solve(routing, r_unit, ports, contract=False):
    """The wiring and the units as one network. With contract, every wire is a short, which
    gives the same network without wiring."""
    from scipy import sparse
    from scipy.sparse.linalg import splu
    names = {}
    parent = {}

    def find(a):
        while parent.get(a, a) != a:
            a = parent[a]
        return a

    for a, b, ohm, what in routing.wires:
        if ohm < 0 or not math.isfinite(ohm):
            raise RoutingError(f"the wire {what} has a resistance of {ohm!r} ohm")
        # a zero wire joins two names of one node
        if contract or ohm == 0:
            ra, rb = find(a), find(b)
            if ra != rb:
                parent[ra] = rb
    # every joined name to its node; any other name is a node of its own
    root = {name: find(name) for name in parent}
    edges = [(root.get(a, a), root.get(b, b), 1.0 / r_unit) for _, a, b in routing.units]
    if not contract:
        edges += [(root.get(a, a), root.get(b, b), 1.0 / ohm)
                  for a, b, ohm, _ in routing.wires if ohm > 0]
    fixed = [find(("port", p)) for p in ports] + [find(OUT)]
    for a, b, _ in edges:
        for n in (a, b):
            if n not in names:
                names[n] = len(names)
    for n in fixed:
        if n not in names:
            raise RoutingError(f"the routing does not reach {n}")
    size = len(names)
    a = np.array([names[e[0]] for e in edges])
    b = np.array([names[e[1]] for e in edges])
    c = np.array([e[2] for e in edges])
    g = sparse.coo_matrix((np.concatenate([c, c, -c, -c]),
                           (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))),
                          shape=(size, size)).tocsc()
    driven = [names[n] for n in fixed]
    if len(set(driven)) < len(driven):
        raise RoutingError("OUT or a port is shorted to another port")

    def held(nodes, sources):
        """Voltages of every node with the nodes held at the columns of sources."""
        mask = np.ones(size, dtype=bool)
        mask[nodes] = False
        free = np.nonzero(mask)[0]
        try:
            lu = splu(submatrix(g, free, free))
        except RuntimeError:
            raise RoutingError("the routed network has a floating part")
        v = lu.solve(np.asarray(-(submatrix(g, free, nodes) @ sources)))
        if not np.all(np.isfinite(v)):
            raise RoutingError("the routed network has a floating part")
        full = np.zeros((size, sources.shape[1]))
        full[free] = v
        full[nodes] = sources
        return full

    # each port at 1 V, the others at 0 V, OUT open
    each = held(driven[:-1], np.eye(len(driven) - 1))
    transfer = {p: float(each[names[find(OUT)], k]) for k, p in enumerate(ports)}
    # OUT at 1 V, every port at 0 V: the current into each port
    column = held(driven, np.eye(len(driven))[:, -1:])
    flow = -(g @ column)[:, 0]
    current = {p: float(flow[driven[k]]) for k, p in enumerate(ports)}
    return Solved(transfer, current)


def submatrix(g, rows, columns):
    """g[rows][:, columns] of a CSC matrix with sorted indices, for increasing rows, with
    every kept entry as it stands and in the same order, without scipy's general indexing."""
    from scipy import sparse
    index = np.full(g.shape[0], -1)
    index[rows] = np.arange(len(rows))
    columns = np.asarray(columns, dtype=np.intp)
    starts, ends = g.indptr[columns], g.indptr[columns + 1]
    counts = ends - starts
    before = np.cumsum(counts) - counts
    positions = np.arange(counts.sum()) + np.repeat(starts - before, counts)
    kept = index[g.indices[positions]]
    keep = kept >= 0
    column_of = np.repeat(np.arange(len(columns)), counts)[keep]
    indptr = np.concatenate([[0], np.cumsum(np.bincount(column_of, minlength=len(columns)))])
    return sparse.csc_matrix((g.data[positions][keep], kept[keep], indptr),
                             shape=(len(rows), len(columns)))


def switch_ports(net):
    """The port of every switch of a network, in its order."""
    return [port_name(switch.node) for switch in net.switches]


def dac_output(net, solved):
    """OUT over VREF at every code, with ideal switches on the ports."""
    ports = switch_ports(net)
    weights = np.array([solved.transfer[p] for p in ports])
    return net.states().astype(float) @ weights


@dataclass
class Resistances:
    """Each leg and the ladder branch seen from OUT, ohm, with every port at 0 V."""
    legs: dict
    branch: float

    def all(self):
        return {**self.legs, "branch": self.branch}

    @property
    def spread(self):
        values = list(self.all().values())
        return max(values) - min(values)


def resistances(net, solved):
    legs, ladder = {}, 0.0
    for switch in net.switches:
        name = port_name(switch.node)
        if switch.driven_by[0] == "therm":
            legs[name] = 1.0 / solved.current[name]
        else:
            ladder += solved.current[name]
    return Resistances(legs, 1.0 / ladder)
