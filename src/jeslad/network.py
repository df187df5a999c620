"""The segmented DAC as a linear network of its unit resistors and switches.

A Network holds the nodes, every unit as a conductance between two nodes, and every switch as a
conductance from its node to VREF or VSS that the code chooses. One batched nodal solve gives
the output at every code, and the adjoint of the same solve gives each code's sensitivity to
every unit. Settling comes from the poles of the network with its capacitances.
"""

import math
from dataclasses import dataclass, field

import numpy as np

# scipy is imported where it is used, because loading it takes most of a second and every
# jeslad command, even one that fails at its first option, loads this module

VREF, VSS = "VREF", "VSS"
FIXED = (VREF, VSS)


class NetworkError(Exception):
    """A network or a solve that cannot be made; the message says why."""


@dataclass
class Switch:
    node: str
    # parallel copies of the ladder switch
    copies: int
    # ("therm", j), ("ladder", k) or ("on",) for the always-on termination NMOS
    driven_by: tuple
    # wiring in series with the switch, ohm
    wire: float = 0.0

    def conductance(self, ron):
        return 1.0 / (ron / self.copies + self.wire)


@dataclass
class Network:
    bits: int
    therm: int
    nodes: list = field(default_factory=list)
    # unit i runs from node ends[i][0] to ends[i][1]
    ends: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    switches: list = field(default_factory=list)
    # the elimination of the inner nodes at equal units, kept by the first solve that needs it
    reduced: tuple = field(default=None, repr=False, compare=False)
    # the switch states of every code, kept by the first call that needs them
    every_state: np.ndarray = field(default=None, repr=False, compare=False)
    # where each unit lands in the nodal matrix, kept by the first matrix built
    places: tuple = field(default=None, repr=False, compare=False)

    def node(self, name):
        if name not in FIXED and name not in self.nodes:
            self.nodes.append(name)
        return name

    def unit(self, a, b, label):
        self.reduced = self.every_state = self.places = None
        self.ends.append((self.node(a), self.node(b)))
        self.labels.append(label)

    def switch(self, node, copies, driven_by, wire=0.0):
        self.reduced = self.every_state = self.places = None
        self.switches.append(Switch(self.node(node), copies, driven_by, wire))

    @property
    def ladder_bits(self):
        return self.bits - self.therm

    @property
    def codes(self):
        return 2 ** self.bits

    @property
    def units(self):
        return len(self.ends)

    def states(self, codes=None):
        """Switch states, codes by switches: True where the switch connects to VREF.

        The states of every code are read-only, since one array serves every call.
        """
        every = np.arange(self.codes)
        if codes is None or (np.shape(codes) == every.shape and np.array_equal(codes, every)):
            if self.every_state is None:
                self.every_state = self.code_states(every)
                self.every_state.flags.writeable = False
            return self.every_state
        return self.code_states(np.asarray(codes))

    def code_states(self, codes):
        if np.any((codes < 0) | (codes >= self.codes)):
            raise NetworkError(f"a code lies outside 0 to {self.codes - 1}")
        segment = codes >> self.ladder_bits
        columns = []
        for switch in self.switches:
            kind = switch.driven_by[0]
            if kind == "therm":
                columns.append(segment > switch.driven_by[1])
            elif kind == "ladder":
                columns.append((codes >> switch.driven_by[1]) & 1 == 1)
            else:
                columns.append(np.zeros(codes.shape, dtype=bool))
        return np.stack(columns, axis=1)


def groups(network, a, b, count, parallel, label):
    """count series groups of parallel units from a to b."""
    nodes = [a] + [f"{label}.n{k}" for k in range(1, count)] + [b]
    for group in range(count):
        for side in range(parallel):
            network.unit(nodes[group], nodes[group + 1], f"{label}.u{parallel * group + side + 1}")


def side(units, per_group):
    """k where units = per_group·k², so that k series groups of k parallel hold them."""
    k = math.isqrt(units // per_group) if units % per_group == 0 else 0
    return k if k and per_group * k * k == units else 0


def leg(network, top, bottom, units, label):
    """A 2R leg of 2k² units, as 2k series groups of k parallel: 2, 8, 18 and so on."""
    k = side(units, 2)
    if not k:
        raise NetworkError(f"a 2R leg is 2k² units (2, 8, 18 ...), not {units}")
    groups(network, top, bottom, 2 * k, k, label)


def series(network, a, b, units, label):
    """An R of k² units, as k series groups of k parallel: 1, 4, 9 and so on."""
    k = side(units, 1)
    if not k:
        raise NetworkError(f"an R is k² units (1, 4, 9 ...), not {units}")
    groups(network, a, b, k, k, label)


@dataclass(frozen=True)
class Allocation:
    """Units of the top ladder bit's leg and of the series R from the ladder to OUT."""
    top_bit: int = 8
    branch: int = 4

    @property
    def name(self):
        return f"top bit {self.top_bit}, branch {self.branch}"


def segmented(bits, therm, allocation=Allocation(), copies=3, leg_wire=0.0):
    """The block: 2^therm − 1 thermometer legs and an R-2R ladder of the other bits, all to OUT.

    With therm = 0 the ladder alone drives OUT through its branch R, which is how the tests build
    a plain R-2R. leg_wire puts wiring in series with each thermometer leg's switch.
    """
    ladder = bits - therm
    if not (isinstance(bits, int) and isinstance(therm, int)) or therm < 0 or ladder < 1:
        raise NetworkError(f"{bits} bits with {therm} thermometer bits leave no ladder")
    network = Network(bits, therm)
    network.node("OUT")

    # thermometer legs
    for j in range(2 ** therm - 1):
        network.switch(f"leg{j}.sw", copies, ("therm", j), leg_wire)
        leg(network, f"leg{j}.sw", "OUT", 8, f"leg{j}")

    # ladder legs and series units
    for k in range(ladder):
        network.switch(f"bit{k}.sw", 1, ("ladder", k))
        units = allocation.top_bit if k == ladder - 1 and ladder > 1 else 2
        leg(network, f"bit{k}.sw", f"n{k}", units, f"bit{k}")
        if k:
            network.unit(f"n{k - 1}", f"n{k}", f"series{k}.u1")

    # termination through an always-on NMOS
    leg(network, "n0", "term.sw", 2, "term")
    network.switch("term.sw", 1, ("on",))

    series(network, f"n{ladder - 1}", "OUT", allocation.branch, "branch")
    return network


@dataclass
class Solution:
    """Node voltages at each code, and the adjoint of OUT, codes by nodes."""
    network: Network
    codes: np.ndarray
    voltages: np.ndarray
    adjoint: np.ndarray
    vref: float

    @property
    def out(self):
        return self.voltages[:, self.network.nodes.index("OUT")]

    def node_voltages(self):
        """Voltages with VREF and VSS appended as the last two columns."""
        extra = np.tile([self.vref, 0.0], (len(self.codes), 1))
        return np.hstack([self.voltages, extra])

    def sensitivity(self, conductance):
        """dV_out/deps_i, volts, codes by units, where eps_i = dR_i/R_i."""
        if self.adjoint is None:
            raise NetworkError("the solve left out the adjoint that sensitivities need")
        index = {name: k for k, name in enumerate(self.network.nodes)}
        fixed = len(self.network.nodes)
        a = np.array([index.get(x, fixed + FIXED.index(x) if x in FIXED else -1)
                      for x, _ in self.network.ends])
        b = np.array([index.get(y, fixed + FIXED.index(y) if y in FIXED else -1)
                      for _, y in self.network.ends])
        v = self.node_voltages()
        lam = np.hstack([self.adjoint, np.zeros((len(self.codes), 2))])
        return conductance * (lam[:, a] - lam[:, b]) * (v[:, a] - v[:, b])


def check_values(name, values, count=None):
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if count is not None and values.shape != (count,):
        raise NetworkError(f"{name} has {values.size} values for {count}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise NetworkError(f"{name} must be positive and finite")
    return values


def unit_values(network, r_unit):
    """One positive resistance per unit, from one value or one for each."""
    values = np.asarray(r_unit, dtype=float)
    if values.ndim == 0:
        values = np.full(network.units, float(values))
    return check_values("the unit resistance", values, network.units)


def solve(network, r_unit, ron_p, ron_n, vref, codes=None, adjoint=True):
    """Every node at every code. r_unit is one value or one per unit; Ron in ohm, one switch.

    Only the switch nodes change from code to code, so every other node is eliminated once and
    each code solves a system the size of the switch count. The adjoint, which only the
    sensitivities need, can be left out.
    """
    equal = np.ndim(r_unit) == 0
    r_unit = unit_values(network, r_unit)
    ron_p, ron_n = check_values("Ron_p", ron_p)[0], check_values("Ron_n", ron_n)[0]
    if not (math.isfinite(vref) and vref > 0):
        raise NetworkError(f"VREF must be positive, not {vref}")
    codes = np.arange(network.codes) if codes is None else np.asarray(codes)
    nodes = {name: k for k, name in enumerate(network.nodes)}
    # with equal units the elimination scales with 1/R, so one at R = 1 serves every R
    if equal and network.reduced is None:
        network.reduced = eliminate(network, np.ones(network.units))
    switched, inner, k, a_out, schur = (network.reduced if equal
                                        else eliminate(network, r_unit))
    if equal:
        a_out, schur = a_out * r_unit[0], schur / r_unit[0]
    out = np.zeros(len(inner))
    out[inner.index(nodes["OUT"])] = 1.0

    states = network.states(codes)
    g = np.where(states, [switch.conductance(ron_p) for switch in network.switches],
                 [switch.conductance(ron_n) for switch in network.switches])
    # schur with g on the diagonal; adding zero elsewhere, as g times the identity would
    size = len(switched)
    reduced = np.empty((len(codes), size, size))
    reduced[:] = schur + 0.0
    reduced.reshape(len(codes), size * size)[:, ::size + 1] += g
    rhs = np.where(states, g * vref, 0.0)
    columns = [rhs] + ([np.broadcast_to(-k.T @ out, rhs.shape)] if adjoint else [])
    try:
        found = np.linalg.solve(reduced, np.stack(columns, axis=-1))
    except np.linalg.LinAlgError:
        raise NetworkError("the network has a floating node")
    voltages = np.empty((len(codes), len(nodes)))
    voltages[:, switched] = found[..., 0]
    voltages[:, inner] = -found[..., 0] @ k.T
    lam = None
    if adjoint:
        lam = np.empty_like(voltages)
        lam[:, switched] = found[..., 1]
        lam[:, inner] = a_out[None] - found[..., 1] @ k.T
    return Solution(network, codes, voltages, lam, vref)


def eliminate(network, r_unit):
    """Switch and inner node indices, A^-1 B, A^-1 e_out and the Schur complement on the
    switch nodes, of the units alone."""
    places = placing(network)
    if places.out is None:
        raise KeyError("OUT")
    matrix = base_matrix(network, r_unit)
    a = matrix[places.inner_block]
    b = matrix[places.coupling]
    d = matrix[places.switch_block]
    out = np.zeros(len(places.inner))
    out[places.out] = 1.0
    try:
        reach = np.linalg.solve(a, np.column_stack([b, out]))
    except np.linalg.LinAlgError:
        raise NetworkError("the network has a floating node")
    k = reach[:, :-1]
    return list(places.switched), list(places.inner), k, reach[:, -1], d - b.T @ k


def out_transfers(network, r_units):
    """The OUT row of A^-1 B of eliminate for each set of unit resistances, sets by switches.

    The sets are solved in one batch, each exactly as eliminate solves it alone.
    """
    places = placing(network)
    if places.out is None:
        raise KeyError("OUT")
    matrices = [base_matrix(network, r_unit) for r_unit in r_units]
    a = np.stack([matrix[places.inner_block] for matrix in matrices])
    out = np.zeros(len(places.inner))
    out[places.out] = 1.0
    rhs = np.stack([np.column_stack([matrix[places.coupling], out]) for matrix in matrices])
    try:
        reach = np.linalg.solve(a, rhs)
    except np.linalg.LinAlgError:
        raise NetworkError("the network has a floating node")
    return reach[:, places.out, :-1]


@dataclass
class Places:
    """Each unit's entries in the nodal matrix, in the order that a loop over the units adds
    them, and the switch and inner nodes with the index blocks that eliminate takes."""
    size: int
    rows: np.ndarray
    columns: np.ndarray
    units: np.ndarray
    signs: np.ndarray
    switched: tuple
    inner: tuple
    out: int
    inner_block: tuple
    coupling: tuple
    switch_block: tuple


def placing(network):
    if network.places is None:
        nodes = {name: k for k, name in enumerate(network.nodes)}
        rows, columns, units, signs = [], [], [], []
        for unit, (x, y) in enumerate(network.ends):
            for p, q in ((x, y), (y, x)):
                if p in nodes:
                    rows.append(nodes[p])
                    columns.append(nodes[p])
                    units.append(unit)
                    signs.append(1.0)
                    if q in nodes:
                        rows.append(nodes[p])
                        columns.append(nodes[q])
                        units.append(unit)
                        signs.append(-1.0)
        switched = [nodes[switch.node] for switch in network.switches]
        inner = [k for k in range(len(nodes)) if k not in switched]
        network.places = Places(len(nodes), np.array(rows, dtype=np.intp),
                                np.array(columns, dtype=np.intp), np.array(units, dtype=np.intp),
                                np.array(signs), tuple(switched), tuple(inner),
                                inner.index(nodes["OUT"]) if "OUT" in nodes else None,
                                np.ix_(inner, inner), np.ix_(inner, switched),
                                np.ix_(switched, switched))
    return network.places


def vref_current(solution, ron_p):
    """Current out of VREF at each code, amperes."""
    network = solution.network
    states = network.states(solution.codes)
    current = np.zeros(len(solution.codes))
    for s, switch in enumerate(network.switches):
        k = network.nodes.index(switch.node)
        current += np.where(states[:, s],
                            (solution.vref - solution.voltages[:, k]) * switch.conductance(ron_p),
                            0.0)
    return current


# linearity

def dnl_inl(out):
    """DNL of each step and endpoint INL of each code, LSB, from the output at every code."""
    out = np.asarray(out, dtype=float)
    lsb = (out[-1] - out[0]) / (len(out) - 1)
    if not lsb > 0:
        raise NetworkError("the output does not rise from the first code to the last")
    dnl = np.diff(out) / lsb - 1.0
    inl = (out - out[0]) / lsb - np.arange(len(out))
    return dnl, inl


def linearity_sigma(out, sensitivity, sigma_unit):
    """First-order sigma of each step's DNL and each code's INL, LSB.

    out holds the nominal output at every code and sensitivity its change per unit of dR/R,
    codes by units. Both figures are taken against the endpoint LSB, whose own change counts.
    """
    out = np.asarray(out, dtype=float)
    codes = len(out)
    lsb = (out[-1] - out[0]) / (codes - 1)
    d_lsb = (sensitivity[-1] - sensitivity[0]) / (codes - 1)
    step = np.diff(out)[:, None]
    d_dnl = np.diff(sensitivity, axis=0) / lsb - step * d_lsb / lsb ** 2
    rise = (out - out[0])[:, None]
    d_inl = (sensitivity - sensitivity[0]) / lsb - rise * d_lsb / lsb ** 2
    return (sigma_unit * np.sqrt((d_dnl ** 2).sum(axis=1)),
            sigma_unit * np.sqrt((d_inl ** 2).sum(axis=1)))


# settling

@dataclass
class Capacitance:
    """Farads: each unit's p2ps capacitance (half at each end), per switch copy, per net, OUT."""
    unit: float
    switch: float = 0.0
    wire: float = 0.0
    out: float = 0.0


def capacitances(network, capacitance):
    nodes = {name: k for k, name in enumerate(network.nodes)}
    c = np.full(len(nodes), float(capacitance.wire))
    for x, y in network.ends:
        for end in (x, y):
            if end in nodes:
                c[nodes[end]] += capacitance.unit / 2
    for switch in network.switches:
        c[nodes[switch.node]] += switch.copies * capacitance.switch
    c[nodes["OUT"]] += capacitance.out
    if np.any(c <= 0):
        raise NetworkError(f"node {network.nodes[int(np.argmin(c))]} has no capacitance")
    return c


def settling_time(network, r_unit, ron_p, ron_n, vref, capacitance, start, end, band):
    """Seconds after the switches move from code start to end until OUT stays within band volts."""
    from scipy.linalg import eigh
    from scipy.optimize import brentq
    solution = solve(network, r_unit, ron_p, ron_n, vref, codes=[start, end], adjoint=False)
    matrix = conductance_matrix(network, r_unit, ron_p, ron_n, end)
    c = capacitances(network, capacitance)
    # G x = s C x with a diagonal C is the ordinary symmetric problem of C^-1/2 G C^-1/2, which
    # LAPACK's generalised solver sometimes refuses at femtofarad scale
    scale = 1.0 / np.sqrt(c)
    rates, vectors = eigh(scale[:, None] * matrix * scale[None, :])
    modes = scale[:, None] * vectors
    if np.any(rates <= 0):
        raise NetworkError("the network has a pole that does not decay")
    offset = solution.voltages[0] - solution.voltages[1]
    out = network.nodes.index("OUT")
    weights = modes[out] * (modes.T @ (c * offset))

    def error(t):
        return float(weights @ np.exp(-rates * t))

    # the bound sum |a_k| e^(-s_k t) falls below the band by this time; a response inside the
    # band at t = 0 can still swing out of it later, as at a major carry
    bound = np.abs(weights)
    last = 0.0
    for rate, size in zip(rates, bound):
        if size > band / len(rates):
            last = max(last, math.log(size * len(rates) / band) / rate)
    grid = np.linspace(0.0, last, 2001)
    values = np.abs(np.exp(-np.outer(grid, rates)) @ weights)
    outside = np.nonzero(values > band)[0]
    if not outside.size:
        return 0.0
    i = outside[-1]
    if i + 1 >= len(grid):
        return float(grid[-1])
    sign = 1.0 if error(grid[i]) > 0 else -1.0
    return float(brentq(lambda t: sign * error(t) - band, grid[i], grid[i + 1], xtol=1e-15))


def step_area(network, r_unit, ron_p, ron_n, vref, capacitance, start, end):
    """Volt-seconds of OUT against its final value after the switches move from code start to
    end, the integral of OUT(t) - OUT(end) from the step on.

    For C dv/dt = -G (v - v_end) the integral is G^-1 C (v_start - v_end): the charge that each
    node's capacitance gives up, through the resistance from that node to OUT. A glitch at a
    carry is this area less the part that a clean step of the same size would have.
    """
    solution = solve(network, r_unit, ron_p, ron_n, vref, codes=[start, end], adjoint=False)
    matrix = conductance_matrix(network, r_unit, ron_p, ron_n, end)
    charge = capacitances(network, capacitance) * (solution.voltages[0] - solution.voltages[1])
    return float(np.linalg.solve(matrix, charge)[network.nodes.index("OUT")])


def base_matrix(network, r_unit):
    """Nodal conductance matrix of the units alone.

    Each entry takes its units' conductances in unit order, as a loop over the units would add
    them, so that every sum rounds the same.
    """
    places = placing(network)
    r_unit = unit_values(network, r_unit)
    matrix = np.zeros((places.size, places.size))
    np.add.at(matrix, (places.rows, places.columns), (1.0 / r_unit)[places.units] * places.signs)
    return matrix


def conductance_matrix(network, r_unit, ron_p, ron_n, code):
    """Nodal conductance matrix at one code, switches included."""
    nodes = {name: k for k, name in enumerate(network.nodes)}
    matrix = base_matrix(network, r_unit)
    states = network.states([code])[0]
    for high, switch in zip(states, network.switches):
        matrix[nodes[switch.node], nodes[switch.node]] += switch.conductance(ron_p if high
                                                                             else ron_n)
    return matrix
