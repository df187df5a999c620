"""Orders of unit resistors under linear and quadratic gradients, and the placement of a DAC's
units in one row, scored in its network model.

The first half is the ordering argument of the reference paper ("Design and Implementation of
a High-Precision, Low-Cost 10-bit Digital-to-Analog Converter", section 3): N units with
errors along a row, taken one per segment in some order, and the INL of the running sum. The
second half places every unit of a sized DAC in a row with two dummies at each end, applies a
gradient to every unit and scores the DNL and INL over every code, together with the wiring
that the placement needs in its two routing channels.
"""

import hashlib
import itertools
import dataclasses
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, network, routing
from .emit import load_sizing
from .mismatch import DEVICES, read_toml
from .size import CHANNEL, DUMMIES, STRIP_END, res_spacing

GRADIENTS = ("linear", "quadratic")
# the paper's table: errors of -7 to +7 % over eight units
PAPER_G = 0.07
# the gradient that a placement is scored under, each shape on its own
PLACE_G = 0.003
# aims for a placement under each gradient, LSB
AIM_DNL = 0.01
AIM_INL = 0.02
# wiring budget of the architecture, section 1.3: ohm in series with an element, leg spread
WIRE_MAX = 20.0
LEG_SPREAD = 10.0
# the array's own row: the legs and the ladder branch seen from OUT within 5 ohm (review A4)
ARRAY_SPREAD = 5.0
# dummy strips at each end of the row, half of those that the sizing's area counts
END_DUMMIES = DUMMIES // 2
DUMMY = "dummy"
# relative margin within which two scores count as equal
TOLERANCE = 1e-8
# significant digits of the figures in a placement file
DIGITS = 9
# elements' wiring that a scorer keeps before it starts afresh
WIRE_MEMO = 200000

# most units of the paper's table, where the search over orders stays short
TABLE_MAX = 64

SEARCH = "seeded annealing of pair swaps, then swap descent"
ROUTED_SEARCH = ("seeded annealing of pair swaps and swap descent on the series estimate, then "
                 "swap descent on the routed network")
SMALL_SEARCH = "every permutation"
LARGE_SEARCH = "swap descent with seeded restarts"


class OrderError(Exception):
    """An order, a set of errors or a placement that cannot be scored; the message says why."""


# the paper's table

def gradient_errors(units, gradient, g):
    """Errors of units at evenly spaced positions centred on the row, a fraction each."""
    if gradient not in GRADIENTS:
        raise OrderError(f"unknown gradient {gradient!r}; give linear, quadratic or both")
    check_count(units)
    if not (math.isfinite(g) and g != 0):
        raise OrderError(f"the gradient must be a finite number other than zero, not "
                         f"{g * 100:g} %")
    x = np.arange(units) - (units - 1) / 2
    ratio = x / x.max()
    return g * (ratio if gradient == "linear" else ratio ** 2)


def check_count(units):
    if not 2 <= units <= TABLE_MAX:
        raise OrderError(f"an order takes 2 to {TABLE_MAX} units, not {units}")


def parse_list(text, what, kind):
    words = [word for word in re.split(r"[,\s]+", text.strip()) if word]
    if not words:
        raise OrderError(f"{what} is empty")
    for word in words:
        try:
            kind(word)
        except ValueError:
            raise OrderError(f"cannot read {what} {text!r}: {word!r} is not a "
                             f"{'whole ' if kind is int else ''}number")
    return [kind(word) for word in words]


def parse_errors(text, units=None):
    """Unit errors in %, by position, as fractions."""
    values = np.array(parse_list(text, "the errors", float)) / 100
    if not np.all(np.isfinite(values)):
        raise OrderError(f"the errors {text!r} hold a value that is not finite")
    if units is not None and len(values) != units:
        raise OrderError(f"{len(values)} errors given for {units} units")
    check_count(len(values))
    return values


def parse_order(text, units):
    """Positions 1 to units in the order that segments take them."""
    order = parse_list(text, "the order", int)
    if sorted(order) != list(range(1, units + 1)):
        raise OrderError(f"the order {text!r} is not a permutation of the positions 1 to "
                         f"{units}")
    return order


def order_inl(errors, order):
    """INL after each segment, as fractions of a unit: the running sum of the errors taken in
    order, less the share of the total that an ideal line through the last segment holds."""
    errors = np.asarray(errors, dtype=float)
    taken = errors[np.asarray(order) - 1]
    count = len(taken)
    return np.cumsum(taken) - np.arange(1, count + 1) / count * taken.sum()


def consecutive(units):
    return list(range(1, units + 1))


def symmetric(units):
    """From the centre outwards, lower side first: 4 5 3 6 2 7 1 8 for eight units."""
    half = units // 2
    order = [half + 1] if units % 2 else []
    for k in range(half):
        low = half - k
        high = units - half + 1 + k
        order += [low, high]
    return order


# the paper's new order, by position, for eight units
PAPER_ORDER = [6, 1, 8, 3, 5, 2, 7, 4]


def order_peak(error_sets, order):
    """The largest |INL| of an order over every set of errors."""
    return max(float(np.abs(order_inl(errors, order)).max()) for errors in error_sets)


def best_order(error_sets, seed=1, restarts=20):
    """The order of least peak over every set of errors, with the name of the search.

    Eight units or fewer are tried in every permutation, and ties go to the first in
    lexicographic order. Larger counts take a swap descent from the symmetric order and from
    seeded random orders, bounded by the count of restarts.
    """
    units = len(error_sets[0])
    if units <= 8:
        orders = np.array(list(itertools.permutations(range(units))))
        peaks = np.zeros(len(orders))
        for errors in error_sets:
            taken = np.asarray(errors)[orders]
            inl = np.cumsum(taken, axis=1) - np.arange(1, units + 1) / units * taken.sum(
                axis=1, keepdims=True)
            peaks = np.maximum(peaks, np.abs(inl).max(axis=1))
        index = first_least(peaks)
        return [int(p) + 1 for p in orders[index]], float(peaks[index]), SMALL_SEARCH
    rng = np.random.default_rng(seed)
    starts = [symmetric(units)] + [[int(p) + 1 for p in rng.permutation(units)]
                                   for _ in range(restarts)]
    best, best_peak = None, math.inf
    for start in starts:
        order, peak = descend_order(error_sets, start)
        if peak < best_peak * (1 - TOLERANCE):
            best, best_peak = order, peak
    return best, best_peak, f"{LARGE_SEARCH} ({restarts} restarts, seed {seed})"


def first_least(values):
    """Index of the least value, ties within the tolerance going to the first."""
    values = np.asarray(values, dtype=float)
    least = values.min()
    return int(np.nonzero(values <= least * (1 + TOLERANCE) + 1e-300)[0][0])


def descend_order(error_sets, order):
    order = list(order)
    peak = order_peak(error_sets, order)
    improved = True
    while improved:
        improved = False
        for a, b in itertools.combinations(range(len(order)), 2):
            order[a], order[b] = order[b], order[a]
            trial = order_peak(error_sets, order)
            if trial < peak * (1 - TOLERANCE):
                peak, improved = trial, True
            else:
                order[a], order[b] = order[b], order[a]
    return order, peak


def parallel(a, b):
    return a * b / (a + b)


def series(a, b):
    return a + b


# the paper's section 3.2: its figure for 0.99R with 1.01R, which does not recompute
PAPER_PARALLEL = 0.5049495


def signed(values, digits=2):
    """Percentages with their sign, as the paper prints them."""
    # adding zero turns -0.0, the rounding of a sum that cancels, into 0.0
    return " ".join(f"{round(v * 100, digits) + 0.0:+.{digits}f}" for v in values)


def table(error_sets, about, given=None, seed=1, restarts=20):
    """The paper's three orders, a given one and the best one found, with the INL after each
    segment under each set of errors, %."""
    sets = list(error_sets.values())
    units = len(sets[0])
    orders = [("consecutive", consecutive(units)), ("symmetric", symmetric(units))]
    if units == len(PAPER_ORDER):
        orders.append(("paper's new", PAPER_ORDER))
    if given is not None:
        orders.append(("given", given))
    best, _, how = best_order(sets, seed, restarts)
    orders.append(("best", best))
    lines = [f"{units} units, {about}"]
    for name, errors in error_sets.items():
        lines.append(f"errors by position ({name}), %: {signed(errors)}")
    lines.append(f"best order by {how}; peaks are the largest |INL| of every error set")
    for name, taken in orders:
        peak = order_peak(sets, taken)
        lines.append(f"{name:<12} order {' '.join(map(str, taken))}   peak {peak * 100:.2f} %")
        for set_name, errors in error_sets.items():
            picked = np.asarray(errors)[np.asarray(taken) - 1]
            lines.append(f"{'':<12} {set_name:<9} taken {signed(picked)}   INL "
                         f"{signed(order_inl(errors, taken))}")
    return "\n".join(lines)


def combinations():
    """The parallel and series pairs of the paper's section 3.2, recomputed."""
    lines = ["pairs of units, section 3.2 of the paper, recomputed:"]
    for a, b in ((1.05, 0.95), (0.99, 1.01)):
        both = parallel(a, b)
        lines.append(f"{a:g}R parallel {b:g}R = {both:.8g}R, {(both / 0.5 - 1) * 100:+.4f} % "
                     f"from 0.5R")
    for a, b in ((1.05, 0.95), (1.01, 0.99)):
        lines.append(f"{a:g}R series {b:g}R = {series(a, b):.8g}R")
    lines.append(f"the paper prints {PAPER_PARALLEL:.8g}R for 0.99R parallel 1.01R, "
                 f"{(PAPER_PARALLEL / 0.5 - 1) * 100:+.4f} % from 0.5R; shown for comparison, "
                 f"since the pair gives {parallel(0.99, 1.01):.8g}R")
    return "\n".join(lines)


# placement of a DAC's units

def element_of(label):
    """The element that a unit belongs to: leg3 for leg3.u5, series2 for series2.u1."""
    return label.rsplit(".", 1)[0]


@dataclass
class Element:
    name: str
    # the nodes along its chain, from the end that the network builds first to the last
    nodes: list
    # units of each series group, by unit index
    groups: list


def elements(net):
    """Every element of a network with its chain of series groups, in network order."""
    found = {}
    for unit, (label, (a, b)) in enumerate(zip(net.labels, net.ends)):
        name = element_of(label)
        element = found.get(name)
        if element is None:
            found[name] = Element(name, [a, b], [[unit]])
        elif (a, b) == tuple(element.nodes[-2:]):
            element.groups[-1].append(unit)
        elif a == element.nodes[-1]:
            element.nodes.append(b)
            element.groups.append([unit])
        else:
            raise OrderError(f"unit {label} does not continue the chain of {name}")
    return list(found.values())


@dataclass(frozen=True)
class Geometry:
    """The row and its wiring: strip pitch, met2 sheet resistance, track width and spacing,
    the height of each routing channel and the resistance of a strap between the channels,
    um, ohm per square and ohm."""
    pitch_um: float
    sheet_ohm: float
    track_um: float
    space_um: float
    channel_um: float
    # a met3 strap over the array, from one channel to the other
    strap_ohm: float
    g: float = PLACE_G

    @property
    def ohm_per_um(self):
        return self.sheet_ohm / self.track_um

    @property
    def tracks_max(self):
        """Tracks that one channel holds at this track width and spacing."""
        return int((self.channel_um + self.space_um) // (self.track_um + self.space_um))


def met2_rules():
    """Sheet resistance (ohm per square), least width and spacing (um) of met2, the wide
    spacing with the width past which it holds, and the sheet resistance of met3, from the
    kit's Magic tech file; the first of its resistance variants is the typical one."""
    path = kit.pdk_root() / kit.pdk_name() / "libs.tech" / "magic" / f"{kit.pdk_name()}.tech"
    try:
        text = path.read_text()
    except OSError as error:
        raise OrderError(f"cannot read the kit's metal rules from {path}: {error.strerror}")
    patterns = {"sheet": r"^\s*resist\s+\(allm2\)/metal2\s+(\d+)",
                "strap": r"^\s*resist\s+\(allm3\)/metal3\s+(\d+)",
                "width": r"^\s*width\s+allm2\S*\s+(\d+)",
                "space": r"^\s*spacing\s+allm2\s+\S+\s+(\d+)",
                "wide": r"^\s*widespacing\s+allm2\s+(\d+)\s+\S+\s+(\d+)"}
    found = {}
    for key, pattern in patterns.items():
        match = re.search(pattern, text, re.M)
        if not match:
            raise OrderError(f"{path} gives no {'met3' if key == 'strap' else 'met2'} {key} "
                             f"rule")
        found[key] = [int(value) for value in match.groups()]
    # resistance in milliohm per square; DRC distances at scalefactor 10, nm
    return {"sheet_ohm": found["sheet"][0] / 1000, "strap_sheet_ohm": found["strap"][0] / 1000,
            "width_um": found["width"][0] / 1000,
            "space_um": found["space"][0] / 1000, "wide_um": found["wide"][0] / 1000,
            "wide_space_um": found["wide"][1] / 1000}


def track_spacing(rules, track_um):
    if track_um < rules["width_um"]:
        raise OrderError(f"a track of {track_um:g} um is narrower than the kit's met2 least "
                         f"width, {rules['width_um']:g} um")
    return rules["wide_space_um"] if track_um > rules["wide_um"] else rules["space_um"]


@dataclass
class Linearity:
    """Peak |DNL| and |INL| with the step and code where each lies, and their RMS, LSB."""
    dnl: float
    dnl_at: int
    inl: float
    inl_at: int
    dnl_rms: float
    inl_rms: float


def linearity(out):
    dnl, inl = network.dnl_inl(out)
    step, code = peak_at(dnl), peak_at(inl)
    return Linearity(abs(float(dnl[step])), step, abs(float(inl[code])), code,
                     float(np.sqrt(np.mean(dnl ** 2))), float(np.sqrt(np.mean(inl ** 2))))


def peak_at(values):
    """Index of the largest |value|; ties go to the first."""
    return int(np.argmax(np.abs(np.asarray(values))))


@dataclass
class Score:
    """The figures under each gradient, the wiring of each element (ohm) with the tracks
    of each channel, and the DNL and INL of the wiring alone. The series estimate holds the
    legs within LEG_SPREAD of each other; the routed network holds the legs and the ladder
    branch within ARRAY_SPREAD, as the array bench measures them."""
    figures: dict
    wire: dict
    tracks: dict
    tracks_max: int
    wiring: Linearity
    spread_names: tuple = ("leg",)
    spread_max: float = LEG_SPREAD

    @property
    def tracks_over(self):
        return sum(max(0, count - self.tracks_max) for count in self.tracks.values())

    @property
    def spread(self):
        matched = [ohm for name, ohm in self.wire.items() if name.startswith(self.spread_names)]
        return max(matched) - min(matched) if matched else 0.0

    @property
    def wire_over(self):
        over = sum(max(0.0, ohm - WIRE_MAX) for ohm in self.wire.values())
        return over + max(0.0, self.spread - self.spread_max)

    def sources(self):
        """The figures under each gradient and under the wiring estimate alone, by name."""
        return list(self.figures.items()) + [("wiring", self.wiring)]

    @property
    def primary(self):
        return max(max(f.dnl / AIM_DNL, f.inl / AIM_INL) for _, f in self.sources())

    @property
    def rms(self):
        return sum(f.dnl_rms / AIM_DNL + f.inl_rms / AIM_INL for _, f in self.sources())

    def misses(self):
        """Every figure above its aim and every part of the budget that is broken."""
        found = []
        for name, f in self.sources():
            if f.dnl > AIM_DNL:
                found.append(f"{name} DNL")
            if f.inl > AIM_INL:
                found.append(f"{name} INL")
        if self.wire_over > 0:
            found.append("wiring budget")
        if self.tracks_over > 0:
            found.append("channel tracks")
        return found

    def key(self):
        """Compared in this order: tracks over the channel, ohm over the wiring budget, the
        largest figure against its aim, and the RMS as a tie-break."""
        return (float(self.tracks_over), self.wire_over, self.primary, self.rms)

    def energy(self):
        """One number for the annealing, in which the budget dominates."""
        return 100.0 * (self.tracks_over + self.wire_over) + self.primary + 1e-3 * self.rms


def compare(a, b):
    """-1 where key a is lower than key b beyond the tolerance, 1 where higher, else 0."""
    for x, y in zip(a, b):
        margin = TOLERANCE * max(abs(x), abs(y))
        if x < y - margin:
            return -1
        if x > y + margin:
            return 1
    return 0


class Scorer:
    """Scores placements of one network's units in a row of its units and four dummies."""

    def __init__(self, net, geometry, r_unit, shape=None, rules=None):
        self.net = net
        self.geometry = geometry
        self.r_unit = r_unit
        # the drawn row and the kit's metal, for the routed network
        self.shape = shape
        self.rules = rules
        self.ports = routing.switch_ports(net)
        self.ideal = None
        self.units = net.units
        self.strips = net.units + 2 * END_DUMMIES
        self.elements = elements(net)
        self.element_index = np.zeros(net.units, dtype=int)
        for k, element in enumerate(self.elements):
            for group in element.groups:
                self.element_index[group] = k
        self.states = net.states().astype(float)
        x = np.arange(self.strips) - (self.strips - 1) / 2
        ratio = x / x.max()
        self.errors = {"linear": geometry.g * ratio, "quadratic": geometry.g * ratio ** 2}
        self.out_index = net.nodes.index("OUT")
        self.switch_nodes = {switch.node for switch in net.switches}
        self.sides = [channel_sides(element) for element in self.elements]
        self.straps = straps(self.elements, self.sides)
        # each element's share of its wire added to each of its units, per ohm of wire
        self.wire_share = np.zeros(net.units)
        for element in self.elements:
            count = len(element.groups)
            for group in element.groups:
                self.wire_share[group] = len(group) / count
        # the heads of each net in each channel, and the shared end nodes of each element
        heads = {}
        for element, sides in zip(self.elements, self.sides):
            for g, group in enumerate(element.groups):
                for end in (g, g + 1):
                    if element.nodes[end] != "OUT":
                        heads.setdefault((element.nodes[end], sides[end]), []).extend(group)
        self.head_keys = list(heads)
        self.head_units = np.array([u for units in heads.values() for u in units], dtype=int)
        self.head_starts = np.cumsum([0] + [len(units) for units in heads.values()])[:-1]
        self.element_units = [[u for group in element.groups for u in group]
                              for element in self.elements]
        self.shared_ends = [[(element.nodes[end], sides[end])
                             for end in (0, len(element.groups))
                             if element.nodes[end] not in ("OUT", *self.switch_nodes)]
                            for element, sides in zip(self.elements, self.sides)]
        self.wire_memo = {}

    def out(self, r):
        """OUT at every code over VREF, with ideal switches: the sum of each high switch
        node's transfer to OUT with every other switch node at VSS."""
        return self.outs([r])[0]

    def outs(self, resistances):
        """out of each set of unit resistances, from one batched solve."""
        return [self.states @ -row for row in network.out_transfers(self.net, resistances)]

    def check(self, slot):
        slot = np.asarray(slot)
        inner = set(range(END_DUMMIES, self.strips - END_DUMMIES))
        if slot.shape != (self.units,) or set(slot.tolist()) != inner:
            raise OrderError("a placement must put each unit on its own strip between the "
                             "dummies")
        return slot

    def gradient_figures(self, slot, wired=None):
        """The figures under each gradient, and with wired, the output of those unit
        resistances too, from the same batch."""
        names = list(self.errors)
        sets = [1.0 + self.errors[name][slot] for name in names]
        outs = self.outs(sets + ([wired] if wired is not None else []))
        figures = {name: linearity(out) for name, out in zip(names, outs)}
        return figures if wired is None else (figures, outs[-1])

    def route(self, slot, draw=True):
        if self.shape is None or self.rules is None:
            raise OrderError("the scorer has no drawn row to route")
        return routing.route(self.elements, self.sides, self.check(slot), self.strips,
                             self.shape, self.rules, draw)

    def routed(self, slot):
        """The score with the wiring of the routed network: its DNL and INL at every code
        with ideal switches, and the wiring of each leg and of the ladder branch seen from
        OUT, over the same network without wiring."""
        slot = self.check(slot)
        drawn = self.route(slot, draw=False)
        solved = routing.solve(drawn, self.r_unit, self.ports)
        if self.ideal is None:
            self.ideal = routing.resistances(
                self.net, routing.solve(drawn, self.r_unit, self.ports, contract=True)).all()
        measured = routing.resistances(self.net, solved).all()
        wire = {name: ohm - self.ideal[name] for name, ohm in measured.items()}
        tracks = {channel: drawn.count(channel) for channel in routing.CHANNELS}
        return Score(self.gradient_figures(slot), wire, tracks, self.geometry.tracks_max,
                     linearity(routing.dac_output(self.net, solved)), ("leg", "branch"),
                     ARRAY_SPREAD)

    def score(self, slot):
        """The score with the series estimate of the wiring, which ranks placements in the
        search."""
        slot = self.check(slot)
        wire, tracks = self.wiring(slot)
        r = self.r_unit + self.wire_share * np.array(
            [wire[self.elements[k].name] for k in self.element_index])
        figures, out = self.gradient_figures(slot, r / self.r_unit)
        return Score(figures, wire, tracks, self.geometry.tracks_max, linearity(out))

    def wiring(self, slot):
        """Each element's series wiring, ohm, and the tracks that each channel needs.

        OUT is the met3 spine along the bottom channel and has no track. Every other net runs
        one met2 track in each channel where it has heads, from its leftmost to its rightmost
        head. The current of an element splits equally between parallel units, enters at one
        group's heads and leaves at the next group's; at a switch node it leaves at the middle
        of the span of the group beside it (the switch row lies under the bottom channel), and
        at a ladder node shared with other elements at the middle of that node's track. Each
        strap that its current crosses (see straps) comes on top.

        An element's wiring depends only on its own strips and the spans of its shared end
        nodes, so it is kept by those and taken again where a swap left them.
        """
        x = self.geometry.pitch_um * np.asarray(slot, dtype=float)
        heads = x[self.head_units]
        spans = dict(zip(self.head_keys,
                         zip(np.minimum.reduceat(heads, self.head_starts),
                             np.maximum.reduceat(heads, self.head_starts))))
        strips = np.asarray(slot).tolist()
        if len(self.wire_memo) > WIRE_MEMO:
            self.wire_memo.clear()
        wire = {}
        for k, (element, sides) in enumerate(zip(self.elements, self.sides)):
            key = (k, tuple([strips[u] for u in self.element_units[k]]),
                   tuple([spans[end] for end in self.shared_ends[k]]))
            ohm = self.wire_memo.get(key)
            if ohm is None:
                ohm = self.wire_memo[key] = self.element_wire(element, sides, x, spans)
            wire[element.name] = ohm
        tracks = {side: most_overlapping([span for (node, c), span in spans.items()
                                          if c == side])
                  for side in ("top", "bottom")}
        return wire, tracks

    def element_wire(self, element, sides, x, spans):
        total = 0.0
        last = len(element.groups)
        for end, node in enumerate(element.nodes):
            if node == "OUT":
                continue
            taps = []
            if end > 0:
                group = element.groups[end - 1]
                taps += [(x[u], 1.0 / len(group)) for u in group]
            if end < last:
                group = element.groups[end]
                taps += [(x[u], -1.0 / len(group)) for u in group]
            if end == 0 or end == last:
                if node in self.switch_nodes:
                    beside = x[element.groups[0 if end == 0 else -1]]
                    low, high = min(beside), max(beside)
                else:
                    low, high = spans[(node, sides[end])]
                taps.append(((low + high) / 2, -sum(q for _, q in taps)))
            total += line_resistance(taps)
        return (total * self.geometry.ohm_per_um
                + self.straps[element.name] * self.geometry.strap_ohm)


def channel_sides(element):
    """The channel of each node along an element's chain.

    A unit has one head in each channel, so the chain alternates. It starts in the bottom
    channel, where the switch row lies, except that an element that ends at OUT starts where
    its OUT end lands in the bottom channel, beside the spine.
    """
    count = len(element.groups)
    start = count % 2 if element.nodes[-1] == "OUT" else 0
    return ["bottom" if (end + start) % 2 == 0 else "top" for end in range(count + 1)]


def straps(elements, sides):
    """Straps that each element's current crosses, by element.

    A net with heads in both channels has a strap over the array between its two tracks. The
    strap carries the current of the elements on one side; it is counted in each element of
    the side with fewer elements, which is exact where that side holds one element.
    """
    found = {element.name: 0 for element in elements}
    nets = {}
    for element, side in zip(elements, sides):
        for node, channel in zip(element.nodes, side):
            if node != "OUT":
                nets.setdefault(node, {"top": [], "bottom": []})[channel].append(element.name)
    for node, by_side in nets.items():
        if by_side["top"] and by_side["bottom"]:
            fewer = min(by_side.values(), key=len)
            for name in fewer:
                found[name] += 1
    return found


def line_resistance(taps):
    """Resistance, per um of track, that unit current sees along a track with currents
    entering at the taps (x, share), the shares summing to zero."""
    taps = sorted(taps)
    flowing, total = 0.0, 0.0
    for (x0, share), (x1, _) in zip(taps, taps[1:]):
        flowing += share
        total += (x1 - x0) * flowing ** 2
    return total


def most_overlapping(spans):
    """The largest count of spans that share one point; spans of one point take no track."""
    edges = sorted([(low, 1) for low, high in spans if high > low]
                   + [(high, -1) for low, high in spans if high > low],
                   key=lambda edge: (edge[0], edge[1]))
    count = most = 0
    for _, step in edges:
        count += step
        most = max(most, count)
    return most


@dataclass
class Search:
    name: str
    seed: int
    steps: int
    passes: int
    swaps: int
    raising: int
    equal: int
    # passes of the swap descent on the routed network, after the series estimate's
    routed_passes: int = 0


def different_pairs(scorer):
    kinds = scorer.element_index
    return [(a, b) for a, b in itertools.combinations(range(scorer.units), 2)
            if kinds[a] != kinds[b]]


def search(scorer, seed=1, steps=30000, passes=40, progress=None):
    """A placement from a seeded annealing of swaps of two units of different elements, then
    swap descent until no such swap lowers the score. Fails when the passes run out first."""
    rng = np.random.default_rng(seed)
    units = scorer.units
    slot = END_DUMMIES + rng.permutation(units)
    kinds = scorer.element_index
    energy = scorer.score(slot).energy()
    best, best_energy = slot.copy(), energy
    hot, cold = 2.0, 1e-3
    for step in range(steps):
        a, b = (int(v) for v in rng.integers(units, size=2))
        temperature = hot * (cold / hot) ** (step / steps)
        if kinds[a] == kinds[b]:
            continue
        slot[[a, b]] = slot[[b, a]]
        trial = scorer.score(slot).energy()
        if trial < energy or rng.random() < math.exp((energy - trial) / temperature):
            energy = trial
            if energy < best_energy:
                best, best_energy = slot.copy(), energy
        else:
            slot[[a, b]] = slot[[b, a]]
        if progress and (step + 1) % 10000 == 0:
            progress(f"annealing step {step + 1} of {steps}, best {best_energy:.4g}")
    slot, done, raising, equal = descend(scorer, best, scorer.score, passes, "", progress)
    return slot, Search(SEARCH, seed, steps, done, raising + equal, raising, equal)


def trial_key(scoring, slot):
    """The score key of a trial placement, or None where its tracks overflow a channel, so
    that the placement cannot be drawn and the swap counts as one that raises the score."""
    try:
        return scoring(slot).key()
    except routing.RoutingError:
        return None


def descend(scorer, slot, scoring, passes, what, progress=None):
    """Swap descent from a placement under one scoring, until a whole pass over every swap of
    two units of different elements takes nothing: the placement, the passes, and the swaps
    of the last pass that raise the score and that leave it equal. Fails when the passes run
    out first."""
    slot = np.array(slot)
    pairs = different_pairs(scorer)
    key = scoring(slot).key()
    # trial keys of swaps from the placement as it stands; the next pass meets them again up
    # to its first taken swap
    known = {}
    for done in range(1, passes + 1):
        taken = raising = 0
        for a, b in pairs:
            if (a, b) not in known:
                slot[[a, b]] = slot[[b, a]]
                known[(a, b)] = trial_key(scoring, slot)
                slot[[a, b]] = slot[[b, a]]
            trial = known[(a, b)]
            sense = 1 if trial is None else compare(trial, key)
            if sense < 0:
                slot[[a, b]] = slot[[b, a]]
                key, taken = trial, taken + 1
                known.clear()
            elif sense > 0:
                raising += 1
        if progress:
            progress(f"{what}descent pass {done}: {taken} swaps taken of {len(pairs)}")
        if not taken:
            return slot, done, raising, len(pairs) - raising
    raise OrderError(f"the {what}swap descent still lowered the score after {passes} passes; "
                     f"give more --passes")


def swap_scores(scorer, slot, key, routed=False):
    """For every swap of two units of different elements: the pair and the sense of its score
    against key (-1 lower, 0 equal within the tolerance, 1 higher)."""
    scoring = scorer.routed if routed else scorer.score
    slot = np.array(slot)
    result = []
    for a, b in different_pairs(scorer):
        slot[[a, b]] = slot[[b, a]]
        trial = trial_key(scoring, slot)
        result.append(((a, b), 1 if trial is None else compare(trial, key)))
        slot[[a, b]] = slot[[b, a]]
    return result


def polish(scorer, slot, passes=40, progress=None):
    """Swap descent on the routed network from a placement."""
    return descend(scorer, slot, scorer.routed, passes, "routed ", progress)


# C2: ladder bit 6 and the branch in the middle of the row

def centre_placement(scorer, middle=("bit6", "branch")):
    """The placement of review case C2: the named elements on the central strips, then the
    legs in mirrored pairs outwards, one pair to each leg in turn and the turn reversed each
    round so that every leg straddles the centre at nearly the same spread, then the other
    units of the ladder at the ends of the row."""
    names = [element.name for element in scorer.elements]
    for name in middle:
        if name not in names:
            raise OrderError(f"the network has no element {name}")

    def units_of(element):
        return [u for group in element.groups for u in group]

    centre = [u for e in scorer.elements if e.name in middle for u in units_of(e)]
    legs = [units_of(e) for e in scorer.elements if e.name.startswith("leg")]
    rest = [u for e in scorer.elements
            if e.name not in middle and not e.name.startswith("leg") for u in units_of(e)]
    dealt = []
    for turn in range(max(len(units) for units in legs) // 2):
        ring = legs if turn % 2 == 0 else legs[::-1]
        for units in ring:
            dealt += units[2 * turn:2 * turn + 2]
    middle_strip = (scorer.strips - 1) / 2
    outwards = sorted(range(END_DUMMIES, scorer.strips - END_DUMMIES),
                      key=lambda s: (abs(s - middle_strip), s))
    slot = np.zeros(scorer.units, dtype=int)
    for unit, strip in zip(centre + dealt + rest, outwards):
        slot[unit] = strip
    return slot


# placement files

@dataclass
class Sized:
    """What a placement needs of a sizing: its network, and its unit's resistance, width,
    length and device."""
    net: network.Network
    r_unit: float
    w_um: float
    l_um: float
    device: str


def sizing_network(sizing):
    try:
        allocation = network.Allocation(int(sizing["allocation"]["top_bit_units"]),
                                        int(sizing["allocation"]["branch_units"]))
        net = network.segmented(int(sizing["bits"]), int(sizing["therm"]), allocation)
        unit = sizing["unit"]
        sized = Sized(net, float(unit["r_ohm"]), float(unit["w_um"]), float(unit["l_um"]),
                      unit["device"])
        units = int(sizing["allocation"]["units"])
    except KeyError as error:
        raise OrderError(f"the sizing has no {error.args[0]}")
    except (TypeError, ValueError, AttributeError) as error:
        raise OrderError(f"the sizing is garbled: {error}")
    if net.units != units:
        raise OrderError(f"the sizing allocates {units} units, its network holds {net.units}")
    for name in ("r_unit", "w_um", "l_um"):
        if not (math.isfinite(getattr(sized, name)) and getattr(sized, name) > 0):
            raise OrderError(f"the sizing gives its unit a {name} of {getattr(sized, name)!r}")
    if sized.device not in DEVICES:
        raise OrderError(f"the sizing names no device that the tool knows: {sized.device!r}")
    return sized


def digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise OrderError(f"cannot read {path}: {error.strerror}")


def place_inputs(sizing_path, track_um, g=PLACE_G, sheet_ohm=None):
    """The scorer for a sizing, with the kit's strip spacing and met2 rules, the channel
    height of the sizing's area estimate, and the sizing's data. sheet_ohm replaces the
    kit's met2 sheet resistance."""
    sizing = load_sizing(sizing_path)
    sized = sizing_network(sizing)
    if not (math.isfinite(track_um) and track_um > 0):
        raise OrderError(f"the track width must be positive, not {track_um:g} um")
    if not (math.isfinite(g) and g > 0):
        raise OrderError(f"the gradient must be positive, not {g * 100:g} %")
    rules = met2_rules()
    if sheet_ohm is not None and not (math.isfinite(sheet_ohm) and sheet_ohm > 0):
        raise OrderError(f"the sheet resistance must be positive, not {sheet_ohm:g} ohm")
    # a strap as wide as a track, over the strip and its two heads
    strap = rules["strap_sheet_ohm"] * (sized.l_um + 2 * STRIP_END) / track_um
    sheet = rules["sheet_ohm"] if sheet_ohm is None else sheet_ohm
    geometry = Geometry(sized.w_um + res_spacing(sized.device), sheet, track_um,
                        track_spacing(rules, track_um), CHANNEL, strap, g)
    shape = routing.Shape(geometry.pitch_um, sized.w_um, sized.l_um, track_um,
                          geometry.space_um, geometry.tracks_max)
    metal = dataclasses.replace(routing.kit_rules(), met2_ohm=sheet)
    return Scorer(sized.net, geometry, sized.r_unit, shape, metal), sizing


def number(value, digits=DIGITS):
    return f"{float(value):.{digits}g}"


def placement_file(scorer, slot, score, found, command, name, sizing_path):
    geometry = scorer.geometry
    strips = [DUMMY] * scorer.strips
    for unit, strip in enumerate(slot):
        strips[strip] = scorer.net.labels[unit]
    lines = [f"# generated by `{command}`; do not edit",
             f"name = \"{name}\"",
             f"sizing = {{ file = \"{Path(sizing_path).as_posix()}\", sha256 = "
             f"\"{digest(sizing_path)}\" }}",
             "",
             "# the search that found this placement: no swap of two units of different",
             "# elements lowers its score on the routed network, and `raising` of them raise it",
             "[search]",
             f"name = \"{found.name}\"",
             f"seed = {found.seed}",
             f"steps = {found.steps}",
             f"passes = {found.passes}",
             f"routed_passes = {found.routed_passes}",
             f"swaps = {found.swaps}",
             f"raising = {found.raising}",
             f"equal = {found.equal}",
             "",
             "# the gradient on every unit, the row, its met2 tracks and a met3 strap, um and ohm",
             "[inputs]",
             f"g = {number(geometry.g)}",
             f"pitch_um = {number(geometry.pitch_um)}",
             f"sheet_ohm = {number(geometry.sheet_ohm)}",
             f"track_um = {number(geometry.track_um)}",
             f"space_um = {number(geometry.space_um)}",
             f"channel_um = {number(geometry.channel_um)}",
             f"strap_ohm = {number(geometry.strap_ohm)}",
             "",
             "# the drawn row and its routing, um, and the kit's metal and vias, ohm, for the",
             "# routed network",
             "[shape]"]
    for item in dataclasses.fields(scorer.shape):
        lines.append(f"{item.name} = {number(getattr(scorer.shape, item.name))}")
    lines += ["",
              "[metal]"]
    for item in dataclasses.fields(scorer.rules):
        value = getattr(scorer.rules, item.name)
        lines.append(f"{item.name} = " + (f"[{', '.join(number(v) for v in value)}]"
                                          if isinstance(value, tuple) else number(value)))
    lines += ["",
             "# strip by strip from the left end of the row, the dummies tied to VSS",
             "[row]",
             "strips = ["]
    for start in range(0, len(strips), 6):
        lines.append("    " + ", ".join(f"\"{s}\"" for s in strips[start:start + 6]) + ",")
    lines += ["]",
              "",
              "# met2 tracks that each routing channel needs, and the most it holds",
              "[tracks]",
              f"top = {score.tracks['top']}",
              f"bottom = {score.tracks['bottom']}",
              f"most = {score.tracks_max}",
              "",
              "# the score, compared in this order: tracks over the channel, ohm over the wiring",
              "# budget, the largest figure against its aim, the RMS against the aims",
              "[score]",
              f"tracks_over = {score.tracks_over}",
              f"wire_over_ohm = {number(score.wire_over)}",
              f"primary = {number(score.primary)}",
              f"rms = {number(score.rms)}",
              "",
              "# peak |DNL| and |INL|, LSB, with the step and code where each lies, under each",
              "# gradient and under the wiring of the routed network alone",
              "[figures]"]
    for gradient, f in score.sources():
        lines.append(f"{gradient} = {{ dnl = {number(f.dnl)}, dnl_step = {f.dnl_at}, "
                     f"inl = {number(f.inl)}, inl_code = {f.inl_at}, "
                     f"dnl_rms = {number(f.dnl_rms)}, inl_rms = {number(f.inl_rms)} }}")
    lines += ["",
              "# wiring of each leg and of the ladder branch seen from OUT, with every port at",
              "# 0 V, over the same network without wiring, ohm",
              "[wire]"]
    for element, ohm in score.wire.items():
        lines.append(f"{element} = {number(ohm, 6)}")
    return "\n".join(lines) + "\n"


def load_placement(path):
    """A placement file: its data, the scorer of its sizing and the slot of each unit."""
    data = read_toml(path, "placement", OrderError)
    try:
        sizing_path = Path(data["sizing"]["file"])
        if digest(sizing_path) != data["sizing"]["sha256"]:
            raise OrderError(f"the placement {path} was made for another {sizing_path}; run "
                             f"jeslad order --place again")
        inputs = data["inputs"]
        sized = sizing_network(read_toml(sizing_path, "sizing", OrderError))
        geometry = Geometry(*(positive_number(path, "inputs", key, inputs[key]) for key in
                              ("pitch_um", "sheet_ohm", "track_um", "space_um",
                               "channel_um", "strap_ohm", "g")))
        shape = routing.Shape(**{item.name: positive_number(path, "shape", item.name,
                                                            data["shape"][item.name])
                                 for item in dataclasses.fields(routing.Shape)})
        metal = {}
        for item in dataclasses.fields(routing.Rules):
            value = data["metal"][item.name]
            metal[item.name] = (tuple(positive_number(path, "metal", item.name, v, zero=True)
                                      for v in value) if isinstance(value, list)
                                else positive_number(path, "metal", item.name, value))
        shape = dataclasses.replace(shape, tracks_max=int(shape.tracks_max))
        scorer = Scorer(sized.net, geometry, sized.r_unit, shape, routing.Rules(**metal))
        slot = read_slots(path, data["row"]["strips"], scorer)
        recorded = tuple(positive_number(path, "score", key, data["score"][key], zero=True)
                         for key in ("tracks_over", "wire_over_ohm", "primary", "rms"))
    except KeyError as error:
        raise OrderError(f"the placement {path} has no {error.args[0]}")
    except (TypeError, AttributeError) as error:
        raise OrderError(f"the placement {path} is garbled: {error}")
    return data, scorer, slot, recorded


def positive_number(path, table, key, value, zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (
            math.isfinite(value) and (value > 0 or (zero and value == 0))):
        raise OrderError(f"the placement {path} has [{table}] {key} = {value!r}, not a "
                         f"{'non-negative' if zero else 'positive'} number")
    return float(value)


def read_slots(path, strips, scorer):
    """The strip of each unit, from the row's names; refused unless the two outer strips at
    each end are dummies and every unit of the sizing stands on one strip between them."""
    if not isinstance(strips, list) or not all(isinstance(s, str) for s in strips):
        raise OrderError(f"the placement {path} has a row that is not a list of names")
    ends = strips[:END_DUMMIES] + strips[-END_DUMMIES:]
    if len(strips) < 2 * END_DUMMIES or any(s != DUMMY for s in ends):
        raise OrderError(f"the placement {path} must have {END_DUMMIES} dummies at each end "
                         f"of the row")
    index = {label: u for u, label in enumerate(scorer.net.labels)}
    slot = np.full(scorer.units, -1)
    for strip, label in enumerate(strips[END_DUMMIES:-END_DUMMIES], start=END_DUMMIES):
        if label == DUMMY:
            raise OrderError(f"the placement {path} has a dummy at strip {strip}, inside the "
                             f"row")
        if label not in index:
            raise OrderError(f"the placement {path} names unit {label}, which its sizing "
                             f"does not have")
        if slot[index[label]] >= 0:
            raise OrderError(f"the placement {path} places unit {label} twice")
        slot[index[label]] = strip
    missing = [scorer.net.labels[u] for u in np.nonzero(slot < 0)[0]]
    if missing:
        raise OrderError(f"the placement {path} leaves out unit {missing[0]}"
                         + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return slot


def report(score, found=None):
    lines = []
    if found:
        lines.append(f"search: {found.name}, seed {found.seed}, {found.steps} steps, "
                     f"{found.passes} descent passes and {found.routed_passes} on the routed "
                     f"network; of {found.swaps} swaps of units of different elements, "
                     f"{found.raising} raise the score and none lowers it")
    lines.append(f"{'gradient':<10} {'peak DNL':>9} {'at step':>8} {'peak INL':>9} "
                 f"{'at code':>8}  LSB, aims {AIM_DNL:g} and {AIM_INL:g}")
    for name, f in score.sources():
        lines.append(f"{name:<10} {f.dnl:>9.4f} {f.dnl_at:>8} {f.inl:>9.4f} {f.inl_at:>8}")
    legs = {k: v for k, v in score.wire.items() if k.startswith("leg")}
    worst = max(score.wire, key=score.wire.get)
    lines.append(f"wiring: most {score.wire[worst]:.1f} ohm ({worst}), legs "
                 f"{min(legs.values()):.1f} to {max(legs.values()):.1f} ohm, spread "
                 f"{score.spread:.2f} ohm; budget {WIRE_MAX:g} ohm, spread within "
                 f"{score.spread_max:g}" if legs else
                 f"wiring: most {score.wire[worst]:.1f} ohm ({worst})")
    lines.append(f"tracks: top {score.tracks['top']}, bottom {score.tracks['bottom']}, a "
                 f"channel holds {score.tracks_max}")
    return "\n".join(lines)
