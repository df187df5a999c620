"""What the sizing measures in the kit: unit resistors and the leg switch at every corner.

Each corner is one ngspice deck with the same model files that sign-off loads for it, and the
deck steps through the three temperatures itself. Resistance and capacitance of a unit are exactly
linear in its length in the kit's model, so two lengths of each width serve every length.
A folder of earlier runs, when given, answers a deck that ngspice has already run on the same
kit, so that blocks sized one after another run each shared deck once.
"""

import fcntl
import functools
import hashlib
import math
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .mismatch import (DEVICES, FitError, inner_nodes, ngspice_version, pdk_name, pdk_root,
                       run_ngspice, write_atomic)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    res: str
    cap: str

    def __str__(self):
        passives = "" if self.res == "nom" else f", res {self.res}, cap {self.cap}"
        return f"{self.name} ({self.process}, {self.vdd:g} V{passives})"


# the specification's corners; VREF follows vdd
CORNERS = (Corner("tt", "tt", 1.8, "nom", "nom"),
           Corner("ss", "ss", 1.62, "high", "high"),
           Corner("ff", "ff", 1.98, "low", "low"),
           Corner("ss_lowres", "ss", 1.62, "low", "low"))
TEMPS = (-40, 27, 125)
VREF_LOW = 1.4
VOLTS = 0.01
AC_HZ = 1e6

# leg switch: finger widths and lengths of the switch, and the driver that the sizing keeps.
# The PMOS is longer than the minimum because an off PMOS finger at the minimum length leaks
# about 1 uA at ff, 125 C and 1.98 V, 433 uA from VREF over the whole switch row. 0.175 um
# leaks 18 nA and stays inside one of the kit's length bins, which change at 0.18 um.
# Every NMOS is at 0.175 um too, because the kit's nfet_01v8 at 0.15 um, on with little drain
# voltage at -40 C and full gate drive, does not converge by Newton from ngspice's initial
# guess, and every code of the linearity bench then falls back to gmin stepping.
SWITCH_NMOS_L = 0.175
SWITCH_PMOS_L = 0.175
NMOS_FINGER = 2.0
PMOS_FINGER = 6.0
NMOS_FINGERS = range(1, 41)
PMOS_FINGERS = range(1, 61)
DRIVER = {"l": 0.175, "nmos_nf": 1, "nmos_wf": 2.0, "pmos_nf": 2, "pmos_wf": 4.0}
DELAY_LOAD = 100e-15

FET = ("{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 L={l} W={w} nf={nf} "
       "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
       "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
       "{squares}sa=0 sb=0 sd=0 mult=1 m=1")
SCHEMATIC_SQUARES = "nrd='0.29 / W' nrs='0.29 / W' "

# Magic's contact, diffusion and wiring resistance of the drawn switch device, ohm, as
# k / fingers + c. Fitted to the extracted dac10_switch at 11 and 16 NMOS and 13 and 19 PMOS
# fingers, against the same devices without the resistors, at tt and 27 C.
EXTRACTED_WIRING = {"nfet": (157.44, 0.823), "pfet": (141.77, 0.941)}


def combined():
    return pdk_root() / pdk_name() / "libs.tech" / "combined"


def spinit():
    """The kit's ngspice settings. Without them the binned MOSFET models misread W and nf."""
    path = combined() / "spinit"
    try:
        return path.read_text()
    except OSError as error:
        raise FitError(f"cannot read the kit's ngspice settings {path}: {error.strerror}")


# the run cache

def run(text, folder, cache=None):
    """ngspice's output for a deck, from the cache folder where it holds this run."""
    init = spinit()
    if cache is None:
        return run_ngspice(text, folder, init=init)
    cache = Path(cache)
    key = run_key(text, init)
    path = cache / f"{key}.out"
    try:
        cache.mkdir(parents=True, exist_ok=True)
        # another process on the same deck waits here for its output rather than run it again
        with open(cache / f"{key}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if path.is_file():
                return path.read_text()
            output = run_ngspice(text, folder, init=init)
            write_atomic(path, output)
            return output
    except OSError as error:
        raise FitError(f"cannot use the run cache {cache}: {error.strerror}")


INCLUDE = re.compile(r'^[ \t]*\.(?:inc|include)[ \t]+"?([^"\s]+)"?', re.I | re.M)
LIBRARY = re.compile(r'^[ \t]*\.lib[ \t]+"?([^"\s]+)"?[ \t]+\S', re.I | re.M)


def included(text, folder):
    """Paths of the files that SPICE text includes or reads a library section of."""
    found = INCLUDE.findall(text) + LIBRARY.findall(text)
    return [(Path(folder) / name).resolve() for name in found]


@functools.cache
def model_file(path):
    """sha256 of one file and the files that it names in turn, or None where it is missing.
    A process reads each file once."""
    try:
        data = path.read_bytes()
    except OSError:
        return None, ()
    return hashlib.sha256(data).hexdigest(), tuple(included(data.decode("latin-1"), path.parent))


@functools.cache
def simulator():
    """ngspice's version and where and when its binary was installed."""
    binary = shutil.which("ngspice")
    stat = os.stat(binary) if binary else None
    return (f"{ngspice_version()} {binary} {stat.st_size if stat else 0} "
            f"{stat.st_mtime_ns if stat else 0}")


def run_key(text, init):
    """What an ngspice run depends on, as one digest: the simulator, its settings, the deck, and
    the contents of every model file that the deck reaches."""
    files, waiting = {}, included(text, "/")
    while waiting:
        path = waiting.pop()
        if path not in files:
            files[path], names = model_file(path)
            waiting.extend(names)
    digest = hashlib.sha256()
    parts = [simulator(), init, text] + [f"{path} {files[path]}" for path in sorted(files)]
    for part in parts:
        digest.update(part.encode() + b"\0")
    return digest.hexdigest()


def header(corner, temp=27):
    """Title and model files of a corner, as sign-off writes them."""
    root = combined()
    rescap = ("res_typical__cap_typical" if corner.res == "nom"
              else f"res_{corner.res}__cap_{corner.cap}")
    lines = [f"* jeslad size: {corner.name}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {root}/continuous/parameters_fet_{corner.process}.spice",
             f".include {root}/continuous/parameters_res_{corner.res}.spice",
             f".include {root}/continuous/parameters_cap_{corner.cap}.spice"]
    lines += [f".include {root}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {root}/corners/{corner.process}.spice",
              f".include {root}/corners/{corner.process}/specialized_cells.spice",
              f".include {root}/rescap/{rescap}.spice",
              f".include {root}/rescap/{rescap}__lin.spice",
              f".temp {temp}"]
    for path in re.findall(r"^\.include (\S+)$", "\n".join(lines), re.M):
        if not Path(path).is_file():
            raise FitError(f"the kit has no model file {path} for corner {corner.name}")
    return lines


def extracted_wiring(kind, fingers):
    k, c = EXTRACTED_WIRING[kind]
    return k / fingers + c


def switch(suffix, d, leg, vref, nmos, pmos):
    """The leg switch with its driver, as sign-off simulates the extracted cell.

    The driver's devices are written as the schematic writes them. The switch devices carry no
    nrd or nrs, as extracted, and Magic's resistance of each sits half in its drain and half in
    its source. Each copy is typed out flat with literal sizes, because the kit's binned models
    read W and nf wrongly through subcircuit parameters.
    """
    driver = DRIVER
    gate = f"db{suffix}"
    lines = [FET.format(name=f"XMDP{suffix}", d=gate, g=d, s="vdd", b="vdd", kind="pfet",
                        l=driver["l"], w=f"{driver['pmos_nf'] * driver['pmos_wf']:g}",
                        nf=driver["pmos_nf"], squares=SCHEMATIC_SQUARES),
             FET.format(name=f"XMDN{suffix}", d=gate, g=d, s="0", b="0", kind="nfet",
                        l=driver["l"], w=f"{driver['nmos_nf'] * driver['nmos_wf']:g}",
                        nf=driver["nmos_nf"], squares=SCHEMATIC_SQUARES)]
    for name, supply, kind, fingers, finger in (("MSP", vref, "pfet", pmos, PMOS_FINGER),
                                                ("MSN", "0", "nfet", nmos, NMOS_FINGER)):
        half = extracted_wiring(kind, fingers) / 2
        drain, source = f"{name.lower()}d{suffix}", f"{name.lower()}s{suffix}"
        length = SWITCH_PMOS_L if kind == "pfet" else SWITCH_NMOS_L
        lines += [FET.format(name=f"X{name}{suffix}", d=drain, g=gate, s=source, b=supply,
                             kind=kind, l=length, w=f"{fingers * finger:g}", nf=fingers,
                             squares=""),
                  f"R{name}D{suffix} {leg} {drain} {half:.6g}",
                  f"R{name}S{suffix} {source} {supply} {half:.6g}"]
    return lines


POINT = re.compile(r"^point (-?\d+)$")
VALUE = re.compile(r"^(\S+) = (\S+)$")


def parse_points(output, title):
    """The values printed after each 'point TEMP' line, by temperature."""
    points, current = {}, None
    for line in output.splitlines():
        line = line.strip()
        match = POINT.match(line)
        if match:
            current = points.setdefault(int(match.group(1)), {})
            continue
        match = VALUE.match(line)
        if match and current is not None:
            try:
                current[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise FitError(f"{title}: ngspice printed {line!r}, which is not a number")
    missing = [temp for temp in TEMPS if temp not in points]
    if missing:
        raise FitError(f"{title}: ngspice printed nothing at {missing[0]} C")
    return points


def value(points, temp, name, title):
    try:
        result = points[temp][name.lower()]
    except KeyError:
        raise FitError(f"{title}: ngspice printed no {name} at {temp} C")
    if not math.isfinite(result):
        raise FitError(f"{title}: ngspice gave {name} = {result} at {temp} C")
    return result


def control(lines_at_temp):
    lines = [".control", "set numdgt=12"]
    for temp in TEMPS:
        lines += [f"option temp={temp}", f"echo point {temp}"] + lines_at_temp(temp)
    return lines + [".endc", ".end"]


# units

@dataclass
class UnitTable:
    """Unit resistance and capacitance of one width, linear in l: value = a + b·l."""
    device: str
    w: float
    # temp -> (a, b), ohm and ohm/um; farad and farad/um
    r: dict
    c: dict
    # tt 27 C only: head and body of the unit, ohm, body as (a, b)
    r_head: float = None
    r_body: tuple = None

    def resistance(self, l, temp):
        a, b = self.r[temp]
        return a + b * l

    def capacitance(self, l, temp):
        a, b = self.c[temp]
        return a + b * l


def unit_deck(corner, cases):
    """Each (device, w, l) with VOLTS across it, and a twin with both ends on an AC source."""
    lines = header(corner) + [f"v0 a 0 {VOLTS}"]
    prints = []
    for k, (name, w, l) in enumerate(cases, 1):
        model = DEVICES[name].model
        lines += [f"v{k} a n{k} 0", f"x{k} n{k} 0 0 {model} w={w:g} l={l:g}",
                  f"vc{k} c{k} 0 dc 0 ac 1", f"xc{k} c{k} c{k} 0 {model} w={w:g} l={l:g}"]
        prints.append((f"v{k}#branch", [f"v(x{k}.{node})" for node in inner_nodes(DEVICES[name])],
                       f"imag(vc{k}#branch)"))
    at_temp = lambda temp: (["op"] + [f"print {i} {' '.join(nodes)}" for i, nodes, _ in prints]
                            + [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
                            + [f"print {c}" for _, _, c in prints])
    return "\n".join(lines + control(at_temp)) + "\n"


def unit_tables(corner, devices, widths, lengths, folder, cache=None):
    """UnitTable of every (device, w) at one corner, from two lengths."""
    cases = [(name, w, l) for name in devices for w in widths[name] for l in lengths]
    title = f"the unit runs at {corner.name}"
    output = run(unit_deck(corner, cases), folder, cache)
    points = parse_points(output, title)
    tables = []
    for name in devices:
        entry = DEVICES[name]
        for w in widths[name]:
            r, c = {}, {}
            head = body = None
            for temp in TEMPS:
                rs, cs = [], []
                for l in lengths:
                    k = cases.index((name, w, l)) + 1
                    current = value(points, temp, f"v{k}#branch", title)
                    if not current > 0:
                        raise FitError(f"{title}: {name} {w:g}x{l:g} draws {current:g} A")
                    rs.append(VOLTS / current)
                    cs.append(-value(points, temp, f"imag(vc{k}#branch)", title)
                              / (2 * math.pi * AC_HZ))
                    if temp == 27 and corner.name == "tt":
                        volts = {node: value(points, temp, f"v(x{k}.{node})", title)
                                 for node in inner_nodes(entry)}
                        volts.update(r0=VOLTS, r1=0.0)
                        heads = sum(volts[a] - volts[b] for a, b in entry.heads) / current
                        bodies = (volts[entry.body[0]] - volts[entry.body[1]]) / current
                        head = heads if head is None else head
                        body = (body or []) + [bodies]
                r[temp] = line(lengths, rs)
                c[temp] = line(lengths, cs)
                if min(cs) <= 0:
                    raise FitError(f"{title}: {name} at w = {w:g} has no capacitance")
            table = UnitTable(name, w, r, c)
            if body:
                table.r_head = head
                table.r_body = line(lengths, body)
            tables.append(table)
    return tables


def line(x, y):
    """Intercept and slope through two points."""
    (x0, x1), (y0, y1) = x, y
    slope = (y1 - y0) / (x1 - x0)
    return (y0 - slope * x0, slope)


# switches

@dataclass
class SwitchTable:
    """Ron and output capacitance of the switch by finger count, at one corner, by temperature,
    and the leakage of one off finger of each device with VREF at vdd."""
    corner: Corner
    # temp -> array indexed by fingers − 1
    ron_n: dict
    ron_p: dict
    ron_p_low: dict
    c_n: dict
    c_p: dict
    # temp -> amperes from VREF through one off finger
    leak_n: dict = field(default_factory=dict)
    leak_p: dict = field(default_factory=dict)

    def at(self, temp, nmos, pmos, low=False):
        """(Ron_p, Ron_n, C_out) of a switch of nmos and pmos fingers."""
        n, p = NMOS_FINGERS.index(nmos), PMOS_FINGERS.index(pmos)
        ron_p = (self.ron_p_low if low else self.ron_p)[temp][p]
        return ron_p, self.ron_n[temp][n], self.c_n[temp][n] + self.c_p[temp][p]


def switch_deck(corner):
    """Every finger count of each device, on, with VOLTS across it and an AC source in series."""
    lines = header(corner)
    lines += [f"vdd vdd 0 {corner.vdd}", f"vref vref 0 {corner.vdd}", f"vrefl vrefl 0 {VREF_LOW}"]
    names = []
    for n in NMOS_FINGERS:
        lines += switch(f"n{n}", "0", f"ln{n}", "vref", n, PMOS_FINGERS[0])
        lines.append(f"vn{n} ln{n} 0 dc {VOLTS} ac 1")
        names.append(f"vn{n}")
    for n in PMOS_FINGERS:
        lines += switch(f"p{n}", "vdd", f"lp{n}", "vref", NMOS_FINGERS[0], n)
        lines += switch(f"q{n}", "vdd", f"lq{n}", "vrefl", NMOS_FINGERS[0], n)
        lines += [f"vp{n} vref lp{n} dc {VOLTS} ac 1", f"vq{n} vrefl lq{n} dc {VOLTS}"]
        names += [f"vp{n}", f"vq{n}"]
    # one off finger of each device: the PMOS of a low switch with its gate on VDD = VREF, and
    # the NMOS of a high one with its drain at VREF
    lines += [FET.format(name="XLP", d="lpd", g="vref", s="vref", b="vref", kind="pfet",
                         l=SWITCH_PMOS_L, w=f"{PMOS_FINGER:g}", nf=1, squares=""),
              "vlp lpd 0 0",
              FET.format(name="XLN", d="lnd", g="0", s="0", b="0", kind="nfet",
                         l=SWITCH_NMOS_L, w=f"{NMOS_FINGER:g}", nf=1, squares=""),
              "vln vref lnd 0"]
    names += ["vlp", "vln"]
    ac = [name for name in names if not name.startswith(("vq", "vl"))]
    at_temp = lambda temp: (["op"] + [f"print {name}#branch" for name in names]
                            + [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
                            + [f"print imag({name}#branch)" for name in ac])
    return "\n".join(lines + control(at_temp)) + "\n"


def switch_table(corner, folder, cache=None):
    title = f"the switch runs at {corner.name}"
    points = parse_points(run(switch_deck(corner), folder, cache), title)
    table = SwitchTable(corner, {}, {}, {}, {}, {})

    def ron(name, temp):
        current = abs(value(points, temp, f"{name}#branch", title))
        if not current > 0:
            raise FitError(f"{title}: no current through {name} at {temp} C")
        return VOLTS / current

    def cap(name, temp):
        return abs(value(points, temp, f"imag({name}#branch)", title)) / (2 * math.pi * AC_HZ)

    def leak(name, temp):
        return abs(value(points, temp, f"{name}#branch", title))

    for temp in TEMPS:
        table.ron_n[temp] = np.array([ron(f"vn{n}", temp) for n in NMOS_FINGERS])
        table.ron_p[temp] = np.array([ron(f"vp{n}", temp) for n in PMOS_FINGERS])
        table.ron_p_low[temp] = np.array([ron(f"vq{n}", temp) for n in PMOS_FINGERS])
        # each reading holds the other device at its fewest fingers, so half of that smallest
        # pair comes off each side and the sum of the two sides is exact
        c_n = np.array([cap(f"vn{n}", temp) for n in NMOS_FINGERS])
        c_p = np.array([cap(f"vp{n}", temp) for n in PMOS_FINGERS])
        table.c_n[temp] = c_n - (c_p[0] + c_n[0]) / 4
        table.c_p[temp] = c_p - (c_p[0] + c_n[0]) / 4
        table.leak_p[temp] = leak("vlp", temp)
        table.leak_n[temp] = leak("vln", temp)
    return table


def delay_deck(corner, pairs):
    """Driver and switch delay from D to LEG at half swing into DELAY_LOAD, each finger pair."""
    lines = header(corner)
    half = corner.vdd / 2
    lines += [f"vdd vdd 0 {corner.vdd}", f"vref vref 0 {corner.vdd}",
              f"vd d 0 pulse(0 {corner.vdd} 1n 50p 50p 4n 10n)"]
    for k, (nmos, pmos) in enumerate(pairs, 1):
        lines += switch(f"s{k}", "d", f"l{k}", "vref", nmos, pmos)
        lines.append(f"cl{k} l{k} 0 {DELAY_LOAD:g}")

    def at_temp(temp):
        body = ["tran 5p 12n"]
        for k in range(1, len(pairs) + 1):
            body += [f"meas tran rise{k} trig v(d) val={half} rise=1 targ v(l{k}) val={half} rise=1",
                     f"meas tran fall{k} trig v(d) val={half} fall=1 targ v(l{k}) val={half} fall=1",
                     f"print rise{k} fall{k}"]
        return body

    return "\n".join(lines + control(at_temp)) + "\n"


def switch_delays(corner, pairs, folder, cache=None):
    """temp -> worst-edge delay of each pair, seconds."""
    title = f"the delay runs at {corner.name}"
    points = parse_points(run(delay_deck(corner, pairs), folder, cache), title)
    return {temp: np.array([max(value(points, temp, f"rise{k}", title),
                                value(points, temp, f"fall{k}", title))
                            for k in range(1, len(pairs) + 1)])
            for temp in TEMPS}


def run_corners(work, task, jobs):
    """task(corner, folder) at every corner on a pool of workers, in corner order."""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(task, corner, Path(work) / corner.name) for corner in CORNERS]
        return [future.result() for future in futures]
