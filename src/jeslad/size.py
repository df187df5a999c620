"""The segmented DAC sized from its matching budget, with the study of every fitted device.

For each device with a fit, each of the kit's fixed widths and each allocation of the ladder's
top bit and branch, the unit length is the shortest that meets the random budget, the switch
the smallest that meets the systematic budget at every corner, and the length grows if the VREF
current needs it. Settling and area are then judged, and the feasible candidate of least area is
the sizing. Every figure comes from the network model fed with the kit's own runs.
"""

import hashlib
import math
import re
import shutil
import tempfile
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, network
from .kit import CORNERS, TEMPS, VREF_LOW
from .mismatch import (DEVICES, FitError, kit_minimum, load_fit, ngspice_version, number,
                       progress)


class SizeError(Exception):
    """A sizing that cannot be made; the message says why."""


# the budget, as fractions of the DNL and INL rows: 3.7 sigma plus the systematic part fits
SIGMA_SHARE = 0.2
SWITCH_DNL_SHARE = 0.15
SWITCH_INL_SHARE = 0.17

ALLOCATIONS = tuple(network.Allocation(top, branch) for branch in (4, 1, 9) for top in (8, 2))
LENGTHS = (10.0, 100.0)
L_STEP = 0.1
L_MAX = 2000.0
DUMMIES = 4
# fingers either side of the equal on-resistance switch that the switch search tries
SWITCH_REACH = 3
THERM_COPIES = 3
FILTER_MAX = 1e-9
FILTER_STEP = 1e-3
# the filter leaves this share of the settling row for the layout's own wiring
FILTER_SETTLING = 0.9

# layout estimate, um: heads and ring at each strip end, each routing channel, the ring beside
# the row, and the drive under the array as dac10_drive is drawn: rows of switch cells with a
# gap between rows and between columns, the logic row with its channel and D buses below
# them, and the output jogs above
STRIP_END = 3.33
CHANNEL = 25.0
RING_SIDE = 1.01
SWITCH_ROW = 11.18 + 1.2
SWITCH_GAP = 0.8
SWITCH_BASE = 4.8
SWITCH_FINGER = 0.44
DRIVE_BELOW = 18.7
DRIVE_ABOVE = 9.4
# wiring, farad per um of met2 track; each net runs half the row, OUT the whole row
WIRE_PER_UM = 0.1e-15
# the kit's cap_mim_m3_1, farad per um²
MIM_PER_UM2 = 2e-15


@dataclass(frozen=True)
class Row:
    name: str
    unit: str
    scale: float


ROWS = (Row("sigma_dnl", "LSB", 1.0), Row("sigma_inl", "LSB", 1.0), Row("switch_dnl", "LSB", 1.0),
        Row("switch_inl", "LSB", 1.0), Row("iref", "uA", 1e6), Row("settling", "ns", 1e9),
        Row("area", "um2", 1.0))


@dataclass
class Request:
    name: str
    bits: int
    therm: int
    vref: float
    load: float
    dnl: float
    inl: float
    iref: float = 200e-6
    settle: float = 200e-9
    area: float = 60000.0
    fits: Path = Path("design/fits")
    jobs: int = 1
    # folder of earlier kit runs, or None to run every deck
    cache: Path = None

    def limits(self):
        return {"sigma_dnl": SIGMA_SHARE * self.dnl, "sigma_inl": SIGMA_SHARE * self.inl,
                "switch_dnl": SWITCH_DNL_SHARE * self.dnl,
                "switch_inl": SWITCH_INL_SHARE * self.inl,
                "iref": self.iref, "settling": self.settle, "area": self.area}


def check_request(request):
    bits, therm = request.bits, request.therm
    if not (isinstance(bits, int) and 2 <= bits <= 14):
        raise SizeError(f"--bits {bits} is not a whole number from 2 to 14")
    if not (isinstance(therm, int) and 1 <= therm <= min(bits - 1, 4)):
        raise SizeError(f"--therm {therm} must be from 1 to {min(bits - 1, 4)}, leaving a ladder "
                        f"of at least one bit")
    vdd_max = max(corner.vdd for corner in CORNERS)
    positive = {"--vref": request.vref, "--load": request.load, "--dnl": request.dnl,
                "--inl": request.inl, "--iref": request.iref, "--settle": request.settle,
                "--area": request.area}
    for option, value in positive.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SizeError(f"{option} {value} must be a positive number")
    if not VREF_LOW <= request.vref <= vdd_max:
        raise SizeError(f"--vref {request.vref:g} V lies outside the rated {VREF_LOW:g} to "
                        f"{vdd_max:g} V")
    if not re.fullmatch(r"[a-z][a-z0-9_]*", request.name):
        raise SizeError(f"block name {request.name!r} must be lower case letters, digits and _")


# inputs

@dataclass
class DeviceFit:
    device: str
    path: Path
    data: dict
    fit: object
    digest: str

    def sigma_relative(self, w, l, table):
        """sigma(R)/R of a w by l unit at tt and 27 C."""
        body = table.r_body[0] + table.r_body[1] * l
        sigma, _, _ = self.fit.sigma(w, l, body, table.r_head, self.data["heads"])
        return sigma / (body + table.r_head)


def load_fits(folder):
    folder = Path(folder)
    paths = sorted(folder.glob("*.toml"))
    if not paths:
        raise SizeError(f"no fit in {folder}; run jeslad fit-mismatch first")
    fits = {}
    for path in paths:
        try:
            data, fit = load_fit(path)
        except FitError as error:
            raise SizeError(str(error))
        name = DEVICES[data["device"]].name if data["device"] in DEVICES else data["device"]
        if name in fits:
            raise SizeError(f"{path} and {fits[name].path} both fit {name}")
        fits[name] = DeviceFit(name, path, data, fit, hashlib.sha256(path.read_bytes()).hexdigest())
    return fits


STALE_MATCH = 1e-4
STALE_COEFFICIENT = 0.05


def kit_coefficients(device, path=None):
    """The body and head mismatch coefficients that the kit's model states for a device."""
    path = Path(path) if path else kit.combined() / "continuous" / "models_global.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise SizeError(f"cannot read the kit's mismatch parameters from {path}: "
                        f"{error.strerror}")
    values = []
    for name in (f"sw_mm_{DEVICES[device].model}", "sw_mm_sky130_fd_pr__res_generic_po_head"):
        found = re.search(rf"^\+?\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not found:
            raise SizeError(f"{path} gives no {name}")
        values.append(float(found.group(1)))
    return tuple(values)


def check_fresh(fits, version, nominal, coefficients):
    """A fit made by another ngspice, or on a kit that has moved since, is stale.

    nominal maps each device to the resistance of its fit's first size now, at tt and 27 C,
    and coefficients to the body and head mismatch coefficients that the kit now states. The
    fit measures them for itself, so they only tell whether the kit changed under it.
    """
    for name, entry in fits.items():
        for part, fitted, stated in (("body", entry.fit.body, coefficients[name][0]),
                                     ("head", entry.fit.head, coefficients[name][1])):
            if not abs(fitted - stated) <= STALE_COEFFICIENT * stated:
                raise SizeError(f"the fit {entry.path} is stale: its {part} coefficient is "
                                f"{100 * fitted:.4g} %, and the kit now states "
                                f"{100 * stated:.4g} %")
        if entry.data.get("ngspice") != version:
            raise SizeError(f"the fit {entry.path} is stale: it was made with "
                            f"{entry.data.get('ngspice')}, and this machine runs {version}")
        recorded = float(entry.data["size"][0]["r_ohm"])
        if not abs(nominal[name] - recorded) <= STALE_MATCH * recorded:
            size = entry.data["size"][0]
            raise SizeError(f"the fit {entry.path} is stale: the kit now gives "
                            f"{nominal[name]:.6g} ohm at {size['w_um']:g}x{size['l_um']:g}, and "
                            f"the fit recorded {recorded:.6g}")


def kit_widths(device):
    """The kit's fixed widths of a device, um, from its fixed-width subcircuits."""
    path = kit.combined() / "rescap" / "sky130_fd_pr__model__res.model.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise SizeError(f"cannot read the kit's resistor widths from {path}: {error.strerror}")
    model = DEVICES[device].model
    widths = sorted({float(f"{a}.{b}") for a, b in
                     re.findall(rf"^\.subckt {model}_(\d+)p(\d+) ", text, re.M)})
    wmin, _ = kit_minimum(DEVICES[device])
    widths = [w for w in widths if w >= wmin]
    if not widths:
        raise SizeError(f"the kit has no fixed width of {device} at least {wmin:g} um")
    return widths


def res_spacing(device):
    """The kit's spacing between resistor strips, um, from its Magic device generator."""
    path = kit.pdk_root() / kit.pdk_name() / "libs.tech" / "magic" / f"{kit.pdk_name()}.tcl"
    try:
        text = path.read_text()
    except OSError as error:
        raise SizeError(f"cannot read the kit's spacing rules from {path}: {error.strerror}")
    model = DEVICES[device].model
    found = re.search(rf"proc sky130::{model}_\w+_draw .*?res_spacing\s+([0-9.]+)", text, re.S)
    if not found:
        raise SizeError(f"{path} gives no strip spacing for {model}")
    return float(found.group(1))


@dataclass
class Kit:
    """Everything measured in the kit: units by (device, w), switches by corner, and the
    driver delay of each switch that a sizing chose, by (nmos, pmos), corner and temperature."""
    units: dict
    switches: dict
    spacing: dict
    widths: dict
    nominal: dict
    coefficients: dict
    delays: dict = field(default_factory=dict)

    def measure_delays(self, pairs, work, jobs=1, cache=None):
        pairs = sorted(set(pairs) - set(self.delays))
        if not pairs:
            return
        try:
            found = kit.run_corners(work, lambda corner, folder: kit.switch_delays(
                corner, pairs, folder / "delay", cache), jobs)
        except FitError as error:
            raise SizeError(str(error))
        for k, pair in enumerate(pairs):
            self.delays[pair] = {corner.name: {temp: float(table[temp][k]) for temp in TEMPS}
                                 for corner, table in zip(CORNERS, found)}


def measure(fits, work, jobs=1, report=progress, cache=None):
    devices = sorted(fits)
    widths = {name: kit_widths(name) for name in devices}
    spacing = {name: res_spacing(name) for name in devices}
    firsts = {name: (float(fits[name].data["size"][0]["w_um"]),
                     float(fits[name].data["size"][0]["l_um"])) for name in devices}
    report(f"  unit and switch runs at {len(CORNERS)} corners")
    try:
        tables = kit.run_corners(work, lambda corner, folder: (
            kit.unit_tables(corner, devices, widths, LENGTHS, folder / "units", cache),
            kit.switch_table(corner, folder / "switch", cache)), jobs)
        units, switches = {}, {}
        for corner, (unit_list, table) in zip(CORNERS, tables):
            switches[corner.name] = table
            for entry in unit_list:
                units.setdefault((entry.device, entry.w), {})[corner.name] = entry
        # the stale check: each fit's first size, now
        nominal = {}
        for name in devices:
            w, l = firsts[name]
            table = kit.unit_tables(CORNERS[0], [name], {name: [w]}, (l, 2 * l),
                                    Path(work) / f"fresh_{name}", cache)[0]
            nominal[name] = table.resistance(l, 27)
    except FitError as error:
        raise SizeError(str(error))
    return Kit(units, switches, spacing, widths, nominal,
               {name: kit_coefficients(name) for name in devices})


def leakage(net, codes, table, temp, nmos, pmos):
    """Current from VREF through the off devices at each code, amperes.

    A low switch's PMOS and a high switch's NMOS are off, and the termination's PMOS is always
    off. The leakage is the one measured with VREF at vdd, which errs high at a lower VREF,
    where the off PMOS gate sits above its source.
    """
    states = net.states(codes)
    copies = np.array([switch.copies for switch in net.switches])
    pmos_off = ((~states) * copies).sum(axis=1) * pmos
    nmos_off = (states * copies).sum(axis=1) * nmos
    return pmos_off * table.leak_p[temp] + nmos_off * table.leak_n[temp]


def matching_pmos(table, nmos):
    """PMOS fingers whose Ron at tt, 27 C and VREF = vdd is nearest the NMOS's."""
    target = table.ron_n[27][kit.NMOS_FINGERS.index(nmos)]
    return kit.PMOS_FINGERS[int(np.argmin(np.abs(table.ron_p[27] - target)))]


# one candidate

@dataclass
class Point:
    """One corner and temperature, at VREF = vdd or at the lowest VREF."""
    corner: str
    temp: int
    vref: float

    def __str__(self):
        return f"{self.corner} {self.temp} C, VREF {self.vref:g} V"


def worst(values):
    """The (key, value) of greatest value; the first of equals wins."""
    best = None
    for key, value in values:
        if not math.isfinite(value):
            raise SizeError(f"{key} gave {value}")
        if best is None or value > best[1]:
            best = (key, value)
    if best is None:
        raise SizeError("nothing to pick a worst case from")
    return best


@dataclass
class Candidate:
    device: str
    w: float
    allocation: network.Allocation
    l: float = None
    nmos: int = None
    pmos: int = None
    units: int = 0
    figures: dict = field(default_factory=dict)
    where: dict = field(default_factory=dict)
    sigma_unit: float = None
    sigma_dnl: np.ndarray = None
    sigma_inl: np.ndarray = None
    points: list = field(default_factory=list)
    settling: list = field(default_factory=list)
    # (corner, temp) -> seconds with the driver delay, VREF at vdd
    settling_each: dict = field(default_factory=dict)
    filter: float = None

    @property
    def name(self):
        return f"{self.device} {self.w:g}x{self.l:g} um, {self.allocation.name}"


def misses(figures, limits):
    """Each row over its limit, by the fraction it is over."""
    return {row: figures[row] / limits[row] - 1 for row in limits
            if row in figures and figures[row] > limits[row]}


class Sizer:
    def __init__(self, request, fits, measured):
        self.request = request
        self.fits = fits
        self.kit = measured
        self.limits = request.limits()
        self.codes = 2 ** request.bits
        self.networks = {}
        # the points solved on each network, which the search asks for again and again
        self.solved = {}

    # the pieces

    def network(self, allocation):
        """The block's network of an allocation, built once for every candidate that shares it."""
        if allocation not in self.networks:
            self.networks[allocation] = network.segmented(self.request.bits, self.request.therm,
                                                          allocation, THERM_COPIES)
        return self.networks[allocation]

    def tables(self, candidate):
        return self.kit.units[(candidate.device, candidate.w)]

    def sigma_unit(self, candidate, l):
        return self.fits[candidate.device].sigma_relative(candidate.w, l,
                                                          self.tables(candidate)["tt"])

    def sigma_factors(self, net, candidate, l, nmos, pmos):
        """sigma(DNL) of each step and sigma(INL) of each code per unit of sigma_u, tt 27 C."""
        r = self.tables(candidate)["tt"].resistance(l, 27)
        ron_p, ron_n, _ = self.kit.switches["tt"].at(27, nmos, pmos)
        solution = network.solve(net, r, ron_p, ron_n, self.request.vref)
        return network.linearity_sigma(solution.out, solution.sensitivity(1.0 / r), 1.0)

    def systematic(self, net, candidate, l, nmos, pmos, lowest=True):
        """(point, DNL min, DNL max, INL min, INL max, iref) at every point.

        Every corner and temperature runs at VREF = vdd, and with lowest also at VREF_LOW.
        """
        return list(self.points(net, candidate, l, nmos, pmos, lowest))

    def points(self, net, candidate, l, nmos, pmos, lowest=True, order=None):
        # the network is kept beside its points, so that its id cannot pass to another
        _, solved = self.solved.setdefault(id(net), (net, {}))
        for corner, temp, low in order or [(corner, temp, low) for corner in CORNERS
                                           for temp in TEMPS
                                           for low in ((False, True) if lowest else (False,))]:
            key = (candidate.device, candidate.w, l, nmos, pmos, corner.name, temp, low)
            if key not in solved:
                solved[key] = self.point(net, candidate, l, nmos, pmos, corner, temp, low)
            yield solved[key]

    def point(self, net, candidate, l, nmos, pmos, corner, temp, low):
        """(point, DNL min, DNL max, INL min, INL max, iref) at one corner and temperature."""
        units = self.tables(candidate)[corner.name]
        r = units.resistance(l, temp)
        vref = VREF_LOW if low else corner.vdd
        table = self.kit.switches[corner.name]
        ron_p, ron_n, _ = table.at(temp, nmos, pmos, low=low)
        solution = network.solve(net, r, ron_p, ron_n, vref, adjoint=False)
        dnl, inl = network.dnl_inl(solution.out)
        current = (network.vref_current(solution, ron_p)
                   + leakage(net, solution.codes, table, temp, nmos, pmos)).max()
        return (Point(corner.name, temp, vref), dnl.min(), dnl.max(), inl.min(), inl.max(),
                current)

    def switch_figures(self, rows):
        dnl = worst((str(p), max(-low, high)) for p, low, high, _, _, _ in rows)
        inl = worst((str(p), max(-low, high)) for p, _, _, low, high, _ in rows)
        iref = worst((str(p), current) for p, _, _, _, _, current in rows if p.vref != VREF_LOW)
        return dnl, inl, iref

    def settling_points(self, net, candidate, l, nmos, pmos, extra=0.0):
        """(corner, temp, seconds) of the worse edge at every corner and temperature."""
        start, end = self.codes // 4, 3 * self.codes // 4
        width = self.row_width(candidate.device, candidate.w, net.units)
        found = []
        for corner in CORNERS:
            table = self.kit.switches[corner.name]
            units = self.tables(candidate)[corner.name]
            for temp in TEMPS:
                ron_p, ron_n, c_switch = table.at(temp, nmos, pmos)
                caps = network.Capacitance(unit=units.capacitance(l, temp), switch=c_switch,
                                           wire=WIRE_PER_UM * width / 2,
                                           out=self.request.load + extra + WIRE_PER_UM * width)
                band = 0.5 * corner.vdd / self.codes
                r = units.resistance(l, temp)
                edges = [network.settling_time(net, r, ron_p, ron_n, corner.vdd, caps, a, b, band)
                         for a, b in ((start, end), (end, start))]
                found.append((corner, temp, max(edges)))
        return found

    def settling_each(self, candidate, points):
        """(corner name, temp) -> seconds of each settling point with the driver delay added.

        Without the delay of this switch measured yet, the delay counts as zero.
        """
        delays = self.kit.delays.get((candidate.nmos, candidate.pmos))
        return {(corner.name, temp): seconds + (delays[corner.name][temp] if delays else 0.0)
                for corner, temp, seconds in points}

    def settling(self, candidate, points):
        """Worst (point, seconds) of the settling points with the driver delay added."""
        vdd = {corner.name: corner.vdd for corner, _, _ in points}
        return worst((str(Point(name, temp, vdd[name])), seconds)
                     for (name, temp), seconds in self.settling_each(candidate, points).items())

    def row_width(self, device, w, units):
        return (units + DUMMIES) * (w + self.kit.spacing[device]) + 2 * RING_SIDE

    def area(self, candidate, l, nmos, pmos, units):
        """The array over the drive: one column of switches for each leg, ladder bit and the
        termination, three rows high for the thermometer legs' copies."""
        columns = 2 ** self.request.therm - 1 + self.request.bits - self.request.therm + 1
        width = max(self.row_width(candidate.device, candidate.w, units),
                    columns * (switch_width(nmos, pmos) + SWITCH_GAP))
        height = (l + 2 * STRIP_END + 2 * CHANNEL + THERM_COPIES * SWITCH_ROW + DRIVE_BELOW
                  + DRIVE_ABOVE)
        return width * height

    # the search

    def shortest(self, candidate, target):
        """Shortest l on the grid whose unit sigma meets target, or None."""
        _, lmin = kit_minimum(DEVICES[candidate.device])
        low, high = lmin, L_MAX
        if self.sigma_unit(candidate, high) > target:
            return None
        if self.sigma_unit(candidate, low) <= target:
            return grid(low)
        while high - low > L_STEP / 4:
            middle = (low + high) / 2
            if self.sigma_unit(candidate, middle) <= target:
                high = middle
            else:
                low = middle
        l = grid(high)
        while self.sigma_unit(candidate, l) > target:
            l = round(l + L_STEP, 6)
        return l

    def switch_meets(self, net, candidate, l, nmos, pmos):
        """Whether the systematic DNL and INL meet their share at every point.

        The points where the switch is weakest against the unit come first, so that most
        switches that miss are seen to miss after one or two solves.
        """
        for _, dnl_low, dnl_high, inl_low, inl_high, _ in self.points(
                net, candidate, l, nmos, pmos, order=SWITCH_ORDER):
            if (max(-dnl_low, dnl_high) > self.limits["switch_dnl"]
                    or max(-inl_low, inl_high) > self.limits["switch_inl"]):
                return False
        return True

    def smallest_switch(self, net, candidate, l):
        """The narrowest switch whose systematic DNL and INL meet their share.

        The fewest NMOS fingers with the PMOS of equal on-resistance at tt give a start, and
        the NMOS and PMOS counts around it are then tried apart, since an unequal pair can be
        narrower. The narrowest cell wins, then the least gate width.
        """
        fingers = list(kit.NMOS_FINGERS)
        if not self.switch_meets(net, candidate, l, fingers[-1], self.pmos(fingers[-1])):
            return fingers[-1], self.pmos(fingers[-1])
        low, high = 0, len(fingers) - 1
        while low < high:
            middle = (low + high) // 2
            if self.switch_meets(net, candidate, l, fingers[middle], self.pmos(fingers[middle])):
                high = middle
            else:
                low = middle + 1
        start = (fingers[low], self.pmos(fingers[low]))
        best = start
        for nmos in range(max(fingers[0], start[0] - SWITCH_REACH), start[0] + 2):
            if nmos not in kit.NMOS_FINGERS:
                continue
            for pmos in range(max(kit.PMOS_FINGERS[0], start[1] - SWITCH_REACH),
                              start[1] + SWITCH_REACH):
                if pmos not in kit.PMOS_FINGERS or switch_cost(nmos, pmos) >= switch_cost(*best):
                    continue
                if self.switch_meets(net, candidate, l, nmos, pmos):
                    best = (nmos, pmos)
                    break
        return best

    def evaluate(self, device, w, allocation):
        """The length for the random budget and the VREF current, then the switch.

        The length is taken afresh from both rows with the switch of the last pass, and the
        switch afresh at that length, until neither moves. Settling and area are judged on the
        result.
        """
        candidate = Candidate(device, w, allocation)
        net = self.network(allocation)
        candidate.units = net.units
        nmos = kit.NMOS_FINGERS[-1]
        pmos = self.pmos(nmos)
        l = None
        for _ in range(8):
            dnl, inl = self.sigma_factors(net, candidate, l or LENGTHS[-1], nmos, pmos)
            target = min(self.limits["sigma_dnl"] / dnl.max(),
                         self.limits["sigma_inl"] / inl.max())
            shortest = self.shortest(candidate, target)
            if shortest is None:
                candidate.l = L_MAX
                return self.judge(candidate, net, nmos, pmos)
            length = self.iref_length(net, candidate, shortest, nmos, pmos)
            pair = self.smallest_switch(net, candidate, length)
            if (length, pair) == (l, (nmos, pmos)):
                break
            l, (nmos, pmos) = length, pair
        candidate.l = l
        return self.judge(candidate, net, nmos, pmos)

    def pmos(self, nmos):
        return matching_pmos(self.kit.switches["tt"], nmos)

    def iref(self, net, candidate, l, nmos, pmos):
        """Worst (point, amperes) of the VREF current, VREF at each corner's vdd."""
        rows = self.systematic(net, candidate, l, nmos, pmos, lowest=False)
        return self.switch_figures(rows)[2]

    def iref_length(self, net, candidate, l, nmos, pmos):
        """l, or the shortest longer l on the grid whose VREF current meets its row."""
        def meets(length):
            return self.iref(net, candidate, length, nmos, pmos)[1] <= self.limits["iref"]

        if meets(l):
            return l
        low, high = l, 2 * l
        while not meets(high):
            low, high = high, 2 * high
            if high > L_MAX:
                return l
        while high - low > L_STEP / 2:
            middle = (low + high) / 2
            if meets(middle):
                high = middle
            else:
                low = middle
        # the shortest grid length that meets lies between low and high rounded up; high
        # rounded up alone can be one step too long
        length = grid(low)
        while not meets(length):
            length = grid(length + L_STEP)
        return length

    def judge(self, candidate, net, nmos, pmos):
        l = candidate.l
        candidate.nmos, candidate.pmos = nmos, pmos
        candidate.sigma_unit = self.sigma_unit(candidate, l)
        dnl, inl = self.sigma_factors(net, candidate, l, nmos, pmos)
        candidate.sigma_dnl = candidate.sigma_unit * dnl
        candidate.sigma_inl = candidate.sigma_unit * inl
        rows = self.systematic(net, candidate, l, nmos, pmos)
        candidate.points = rows
        (dnl_at, dnl_worst), (inl_at, inl_worst), (iref_at, iref_worst) = self.switch_figures(rows)
        candidate.settling = self.settling_points(net, candidate, l, nmos, pmos)
        settle_at, settle_worst = self.settling(candidate, candidate.settling)
        candidate.figures = {
            "sigma_dnl": float(candidate.sigma_dnl.max()),
            "sigma_inl": float(candidate.sigma_inl.max()),
            "switch_dnl": float(dnl_worst), "switch_inl": float(inl_worst),
            "iref": float(iref_worst), "settling": float(settle_worst),
            "area": self.area(candidate, l, nmos, pmos, net.units)}
        candidate.where = {
            "sigma_dnl": f"step {int(np.argmax(candidate.sigma_dnl))} to "
                         f"{int(np.argmax(candidate.sigma_dnl)) + 1}, tt 27 C",
            "sigma_inl": f"code {int(np.argmax(candidate.sigma_inl))}, tt 27 C",
            "switch_dnl": dnl_at, "switch_inl": inl_at, "iref": iref_at,
            "settling": settle_at, "area": ""}
        return candidate

    def add_delay(self, candidate):
        """Settling with the measured delay of the candidate's switch."""
        at, seconds = self.settling(candidate, candidate.settling)
        candidate.where["settling"] = at
        candidate.figures["settling"] = float(seconds)
        candidate.settling_each = self.settling_each(candidate, candidate.settling)

    def largest_filter(self, candidate):
        """Largest capacitance at OUT that settles within FILTER_SETTLING of the row and whose
        cap_mim_m3_1 fits in the area row beside the block."""
        net = self.network(candidate.allocation)
        limit = FILTER_SETTLING * self.limits["settling"]
        room = (self.limits["area"] - candidate.figures["area"]) * MIM_PER_UM2

        def fits(extra):
            if extra > room:
                return False
            points = self.settling_points(net, candidate, candidate.l, candidate.nmos,
                                          candidate.pmos, extra)
            return self.settling(candidate, points)[1] <= limit

        if not fits(0.0):
            return 0.0
        low, high = 0.0, 1e-12
        while fits(high):
            low, high = high, 2 * high
            if high > FILTER_MAX:
                return low
        while high - low > FILTER_STEP * high:
            middle = (low + high) / 2
            if fits(middle):
                low = middle
            else:
                high = middle
        return low


# every point, the slow corner with low-resistance passives, cold and at the lowest VREF first
SWITCH_ORDER = sorted(((corner, temp, low) for corner in CORNERS for temp in TEMPS
                       for low in (False, True)),
                      key=lambda point: (not point[2], point[0].name != "ss_lowres",
                                         point[0].process != "ss", point[1]))


def switch_width(nmos, pmos):
    """Width of a drawn switch cell, um: both devices' fingers run along it."""
    return SWITCH_BASE + SWITCH_FINGER * max(nmos, pmos)


def switch_cost(nmos, pmos):
    """Cell width first, then gate width, of a switch."""
    return (max(nmos, pmos), nmos * kit.NMOS_FINGER + pmos * kit.PMOS_FINGER)


def grid(l):
    return math.ceil(round(l / L_STEP, 6)) * L_STEP


def choose(candidates, limits):
    """The feasible candidate of least area, or None; ties go to the first."""
    feasible = [c for c in candidates if not misses(c.figures, limits)]
    if not feasible:
        return None
    return min(feasible, key=lambda c: c.figures["area"])


def closest(candidates, limits):
    """The candidate whose worst miss is least, with that row and miss."""
    best = None
    for candidate in candidates:
        over = misses(candidate.figures, limits)
        row, miss = max(over.items(), key=lambda item: item[1]) if over else (None, 0.0)
        if best is None or miss < best[2]:
            best = (candidate, row, miss)
    return best


SHARED = {}


def share(sizer):
    SHARED["sizer"] = sizer


def evaluate_case(case):
    return SHARED["sizer"].evaluate(*case)


@dataclass
class Result:
    request: Request
    chosen: Candidate
    study: dict
    candidates: list
    version: str
    fits: dict
    chosen_tables: dict = None


def size(request, report=progress):
    check_request(request)
    fits = load_fits(request.fits)
    version = ngspice_version_or_fail()
    work = Path(tempfile.mkdtemp(prefix="jeslad-size-"))
    try:
        measured = measure(fits, work, request.jobs, report, request.cache)
    finally:
        shutil.rmtree(work, ignore_errors=True)
    check_fresh(fits, version, measured.nominal, measured.coefficients)
    sizer = Sizer(request, fits, measured)
    cases = [(device, w, allocation) for device in sorted(fits)
             for w in measured.widths[device] for allocation in ALLOCATIONS]
    report(f"  {len(cases)} candidates")
    if request.jobs > 1:
        # processes, since the small solves hold the interpreter lock for much of their time
        with ProcessPoolExecutor(max_workers=request.jobs, initializer=share,
                                 initargs=(sizer,)) as pool:
            candidates = list(pool.map(evaluate_case, cases))
    else:
        candidates = [sizer.evaluate(*case) for case in cases]
    report("  driver delay runs")
    work = Path(tempfile.mkdtemp(prefix="jeslad-size-"))
    try:
        measured.measure_delays([(c.nmos, c.pmos) for c in candidates], work, request.jobs,
                                request.cache)
    finally:
        shutil.rmtree(work, ignore_errors=True)
    for candidate in candidates:
        sizer.add_delay(candidate)
    study = {}
    for device in sorted(fits):
        mine = [c for c in candidates if c.device == device]
        study[device] = choose(mine, sizer.limits) or closest(mine, sizer.limits)
    chosen = choose(candidates, sizer.limits)
    if chosen is None:
        candidate, row, miss = closest(candidates, sizer.limits)
        raise SizeError(f"no sizing meets every row; {row} binds, {100 * miss:.1f} % over its "
                        f"limit at the closest, {candidate.name}")
    chosen.filter = sizer.largest_filter(chosen)
    return Result(request, chosen, study, candidates, version, fits,
                  measured.units[(chosen.device, chosen.w)])


def ngspice_version_or_fail():
    try:
        return ngspice_version()
    except FitError as error:
        raise SizeError(str(error))


# output

def quote(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def array(values, digits=4):
    """Values to a few digits. Rounding noise far below the smallest figure is written as 0,
    so that a rebuilt file does not differ from the committed one in it."""
    return "[" + ", ".join("0" if abs(value) < 1e-12 else f"{value:.{digits}g}"
                           for value in values) + "]"


def allocation_counts(request, allocation):
    legs = 2 ** request.therm - 1
    ladder = request.bits - request.therm
    counts = {"therm_legs": legs, "therm_units": 8 * legs,
              "ladder_units": 2 * (ladder - 1) + allocation.top_bit if ladder > 1 else 2,
              "top_bit_units": allocation.top_bit if ladder > 1 else 2,
              "series_units": ladder - 1, "branch_units": allocation.branch,
              "termination_units": 2}
    counts["units"] = (counts["therm_units"] + counts["ladder_units"] + counts["series_units"]
                       + counts["branch_units"] + counts["termination_units"])
    return counts


def sizing_file(result, command):
    request, chosen = result.request, result.chosen
    limits = request.limits()
    counts = allocation_counts(request, chosen.allocation)
    typical = result.chosen_tables["tt"]
    lines = [f"# generated by `{command}`; do not edit",
             f"name = {quote(request.name)}",
             f"bits = {request.bits}",
             f"therm = {request.therm}",
             f"vref_v = {number(request.vref)}",
             f"load_f = {number(request.load)}",
             f"ngspice = {quote(result.version)}",
             "",
             "# the fits read, with their digests",
             "[fits]"]
    for name, entry in sorted(result.fits.items()):
        lines.append(f"{name} = {{ file = {quote(entry.path.as_posix())}, sha256 = "
                     f"{quote(entry.digest)} }}")
    lines += ["",
              "[unit]",
              f"device = {quote(chosen.device)}",
              f"model = {quote(DEVICES[chosen.device].model)}",
              f"w_um = {number(chosen.w)}",
              f"l_um = {number(chosen.l)}",
              f"r_ohm = {number(typical.resistance(chosen.l, 27))}",
              f"c_f = {number(typical.capacitance(chosen.l, 27))}",
              f"sigma_relative = {number(chosen.sigma_unit)}",
              f"dummies = {DUMMIES}",
              "",
              "[allocation]"]
    lines += [f"{key} = {value}" for key, value in counts.items()]
    lines += ["",
              "# one ladder switch; a thermometer leg has three in parallel",
              "[switch]",
              f"nmos_l_um = {number(kit.SWITCH_NMOS_L)}",
              f"pmos_l_um = {number(kit.SWITCH_PMOS_L)}",
              f"nmos_fingers = {chosen.nmos}",
              f"nmos_finger_um = {number(kit.NMOS_FINGER)}",
              f"pmos_fingers = {chosen.pmos}",
              f"pmos_finger_um = {number(kit.PMOS_FINGER)}",
              f"therm_copies = {THERM_COPIES}",
              f"driver_l_um = {number(kit.DRIVER['l'])}",
              f"driver_nmos_fingers = {kit.DRIVER['nmos_nf']}",
              f"driver_nmos_finger_um = {number(kit.DRIVER['nmos_wf'])}",
              f"driver_pmos_fingers = {kit.DRIVER['pmos_nf']}",
              f"driver_pmos_finger_um = {number(kit.DRIVER['pmos_wf'])}",
              "",
              "# predicted figures against the budget, each at its worst case",
              "[rows]"]
    for row in ROWS:
        value = chosen.figures[row.name]
        lines.append(f"{row.name} = {{ value = {number(value * row.scale)}, limit = "
                     f"{number(limits[row.name] * row.scale)}, unit = {quote(row.unit)}, at = "
                     f"{quote(chosen.where[row.name])} }}")
    lines += ["",
              "# the largest cap_mim_m3_1 at OUT that settles within a share of the row and",
              "# fits beside the block in the area row",
              "[filter]",
              f"c_max_f = {number(chosen.filter)}",
              f"area_um2 = {number(chosen.filter / MIM_PER_UM2)}",
              f"settling_share = {number(FILTER_SETTLING)}",
              "",
              "# first-order sigma at tt and 27 C, LSB: DNL of each step, INL of each code",
              "[sigma]",
              f"dnl = {array(chosen.sigma_dnl)}",
              f"inl = {array(chosen.sigma_inl)}"]
    for point, dnl_low, dnl_high, inl_low, inl_high, current in chosen.points:
        lines += ["",
                  "[[point]]",
                  f"corner = {quote(point.corner)}",
                  f"temp_c = {point.temp}",
                  f"vref_v = {number(point.vref)}",
                  f"dnl_lsb = [{number(dnl_low)}, {number(dnl_high)}]",
                  f"inl_lsb = [{number(inl_low)}, {number(inl_high)}]",
                  f"iref_ua = {number(current * 1e6)}"]
        settle = chosen.settling_each.get((point.corner, point.temp))
        if settle is not None and point.vref != VREF_LOW:
            lines.append(f"settling_ns = {number(settle * 1e9)}")
    for device, found in sorted(result.study.items()):
        lines += ["", "[[study]]"] + study_lines(device, found, limits)
    lines += ["", "# every candidate that the search judged, with the rows it misses",
              "[search]", "candidates = ["]
    for candidate in result.candidates:
        over = misses(candidate.figures, limits)
        lines.append(f"  {{ device = {quote(candidate.device)}, w_um = {number(candidate.w)}, "
                     f"l_um = {number(candidate.l)}, top_bit_units = "
                     f"{candidate.allocation.top_bit}, branch_units = "
                     f"{candidate.allocation.branch}, nmos_fingers = {candidate.nmos}, "
                     f"pmos_fingers = {candidate.pmos}, area_um2 = "
                     f"{number(candidate.figures['area'])}, over = "
                     f"[{', '.join(map(quote, sorted(over)))}] }},")
    lines.append("]")
    return "\n".join(lines) + "\n"


def study_lines(device, found, limits):
    if isinstance(found, Candidate):
        candidate, row, miss = found, None, 0.0
    else:
        candidate, row, miss = found
    lines = [f"device = {quote(device)}",
             f"w_um = {number(candidate.w)}",
             f"l_um = {number(candidate.l)}",
             f"top_bit_units = {candidate.allocation.top_bit}",
             f"branch_units = {candidate.allocation.branch}",
             f"nmos_fingers = {candidate.nmos}",
             f"area_um2 = {number(candidate.figures['area'])}",
             f"settling_ns = {number(candidate.figures['settling'] * 1e9)}",
             f"iref_ua = {number(candidate.figures['iref'] * 1e6)}",
             f"meets = {'true' if row is None else 'false'}"]
    if row is not None:
        over = misses(candidate.figures, limits)
        lines += [f"binding = {quote(row)}",
                  "over = { " + ", ".join(f"{name} = {number(value)}"
                                          for name, value in sorted(over.items())) + " }"]
    return lines


def report(result):
    """A short table of the chosen sizing and of each device's best."""
    request, chosen = result.request, result.chosen
    limits = request.limits()
    lines = [f"{request.name}: {request.bits} bits, {request.therm} thermometer, "
             f"{chosen.units} units of {chosen.device} {chosen.w:g} x {chosen.l:g} um, "
             f"{chosen.allocation.name}",
             f"switch: NMOS {chosen.nmos} x {kit.NMOS_FINGER:g} um, L {kit.SWITCH_NMOS_L:g} um, "
             f"PMOS {chosen.pmos} x {kit.PMOS_FINGER:g} um, L {kit.SWITCH_PMOS_L:g} um; "
             "thermometer legs three in parallel",
             f"{'row':<11} {'predicted':>10} {'limit':>9}  unit  worst case"]
    for row in ROWS:
        digits = ".0f" if row.name == "area" else ".4g"
        lines.append(f"{row.name:<11} {chosen.figures[row.name] * row.scale:>10{digits}} "
                     f"{limits[row.name] * row.scale:>9{digits}}  {row.unit:<5} "
                     f"{chosen.where[row.name]}".rstrip())
    lines.append(f"largest output filter: {chosen.filter * 1e12:.3g} pF of cap_mim_m3_1, "
                 f"{chosen.filter / MIM_PER_UM2:.0f} um2, settling within "
                 f"{100 * FILTER_SETTLING:.0f} % of its row")
    lines.append("device study:")
    for device, found in sorted(result.study.items()):
        if isinstance(found, Candidate):
            lines.append(f"  {device}: {found.w:g} x {found.l:g} um, {found.allocation.name}, "
                         f"{found.figures['area']:.0f} um2, meets every row")
        else:
            candidate, row, miss = found
            others = [f"{name} {100 * value:.1f} %" for name, value in
                      sorted(misses(candidate.figures, limits).items()) if name != row]
            lines.append(f"  {device}: no sizing meets every row; {row} binds, "
                         f"{100 * miss:.1f} % over at {candidate.w:g} x {candidate.l:g} um, "
                         f"{candidate.allocation.name}"
                         + (f" (also over: {', '.join(others)})" if others else ""))
    return "\n".join(lines)
