#!/usr/bin/env python3
"""The simulation benchmark of the extracted dac10: what one code of the linearity bench costs.

It runs the full form of the linearity bench on the netlist that `signoff extract` writes, at one
thread and under the kit's ngspice settings, as sign-off runs it, but over a range of codes
instead of all 1024. It reads ngspice's own counts: the equations, the Newton iterations, the
codes that fell back to gmin stepping and the analysis time. One settling transient of the
steps between codes 256 and 768 gives the time points and seconds of a .tran.
"""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from jeslad import kit  # noqa: E402
from jeslad.mismatch import FitError, run_ngspice  # noqa: E402

BENCH = ROOT / "benches" / "linearity_full.sp"
NETLIST = ROOT / "build" / "extracted" / "dac10.spice"
FOLDER = ROOT / "build" / "simbench"
CODES = 1024
SWEEP = re.compile(r"^dc vcode 0 1023 1$", re.M)
OPTIONS = re.compile(r"^\.option .*$", re.M)
TIMEOUT = 7200

# what ngspice prints: its rusage counts, the rows of each sweep and its fallback notes
COUNTS = {"equations": "Circuit Equations",
          "iterations": "Total iterations",
          "seconds": "Total analysis time (seconds)"}
TRAN_COUNTS = {"points": "Transient timepoints",
               "iterations": "Transient iterations",
               "seconds": "Transient analysis time"}
ROWS = re.compile(r"^No\. of Data Rows : (\S+)\s*$", re.M)
GMIN = re.compile(r"^Note: Starting dynamic gmin stepping\s*$", re.M)
SOURCE = re.compile(r"^Note: Starting (?:true gmin stepping|source stepping)", re.M)
FAILED = re.compile(r"(?im)^\s*(?:error|fatal)\b.*$|^.*(?:simulation\(s\) aborted|"
                    r"timestep too small|source stepping failed).*$")


class BenchError(Exception):
    """A run that cannot be judged, with the reason."""


@dataclass
class Run:
    """One run's counts and times."""
    point: str
    codes: int
    equations: int
    iterations: int
    fallbacks: int
    seconds: float
    wall: float

    @property
    def per_code(self):
        return self.iterations / self.codes

    @property
    def seconds_per_code(self):
        return self.seconds / self.codes

    @property
    def full_run_minutes(self):
        """A 1024-code run: the same loading time and the same cost a code."""
        return (self.wall - self.seconds + CODES * self.seconds_per_code) / 60


def count(text, label):
    """The one number that ngspice prints after 'label ='; a missing, repeated or garbled count
    fails."""
    found = re.findall(rf"^\s*{re.escape(label)}\s*=(.*)$", text, re.M)
    if not found:
        raise BenchError(f"ngspice printed no '{label}'")
    if len(found) > 1:
        raise BenchError(f"ngspice printed '{label}' {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"'{label}' is garbled: {found[0].strip()}")
    if not value >= 0:
        raise BenchError(f"'{label}' is {found[0].strip()}")
    return value


def sweep_counts(text, codes):
    """Equations, iterations, analysis seconds and gmin fallbacks of a run over that many codes.
    A run that wrote fewer rows than codes ended early."""
    if match := FAILED.search(text):
        raise BenchError(f"ngspice failed: {match.group(0).strip()}")
    rows = ROWS.findall(text)
    try:
        written = sum(int(row) for row in rows)
    except ValueError:
        raise BenchError(f"a row count is garbled: {' '.join(rows)}")
    if written < codes:
        raise BenchError(f"the sweeps wrote {written} rows of {codes} codes, so the run ended "
                         "early")
    if written > codes:
        raise BenchError(f"the sweeps wrote {written} rows for {codes} codes")
    if SOURCE.search(text):
        raise BenchError("a code needed source stepping after gmin stepping")
    found = {name: count(text, label) for name, label in COUNTS.items()}
    found["fallbacks"] = len(GMIN.findall(text))
    if found["fallbacks"] > codes:
        raise BenchError(f"{found['fallbacks']} fallbacks to gmin stepping in {codes} codes")
    if found["iterations"] < codes:
        raise BenchError(f"{found['iterations']:g} Newton iterations cannot solve {codes} codes")
    return found


def transient_counts(text):
    """Time points, Newton iterations and seconds of the transient."""
    if match := FAILED.search(text):
        raise BenchError(f"ngspice failed: {match.group(0).strip()}")
    found = {name: count(text, label) for name, label in TRAN_COUNTS.items()}
    if not found["points"] > 0:
        raise BenchError("the transient has no time points")
    return found


def parse_ranges(text):
    """'0-191' or '60-67,124-131' as (first, last) pairs."""
    ranges = []
    for part in text.split(","):
        match = re.fullmatch(r"\s*(\d+)\s*-\s*(\d+)\s*", part)
        if not match:
            raise BenchError(f"a code range is 'first-last', not '{part}'")
        first, last = int(match.group(1)), int(match.group(2))
        if not first <= last < CODES:
            raise BenchError(f"codes {first} to {last} are not a range of codes 0 to {CODES - 1}")
        ranges.append((first, last))
    return ranges


def parse_points(text):
    """'tt:27,ff:-40' as (corner, temperature) pairs of the specification's corners."""
    names = {corner.name for corner in kit.CORNERS}
    points = []
    for part in text.split(","):
        match = re.fullmatch(r"\s*(\w+):(-?\d+)\s*", part)
        if not match or match.group(1) not in names:
            raise BenchError(f"a point is a corner of {sorted(names)} and a temperature, such as "
                             f"tt:27, not '{part}'")
        points.append((match.group(1), int(match.group(2))))
    return points


def corner(name):
    return next(corner for corner in kit.CORNERS if corner.name == name)


def header(name, temp, title):
    """The title, the corner's model files as sign-off includes them, temperature and vdd."""
    lines = kit.header(corner(name), temp)
    return [f"* {title}", *lines[1:], f".param vdd={corner(name).vdd}"]


def sweep_deck(bench_text, netlist, name, temp, ranges):
    """The bench at one point over the ranges, one dc sweep each, with ngspice's counts."""
    if len(SWEEP.findall(bench_text)) != 1:
        raise BenchError(f"{BENCH.name} has no single line 'dc vcode 0 1023 1' to narrow")
    lines = bench_text.splitlines()
    sweeps = "\n".join(f"dc vcode {first} {last} 1" for first, last in ranges)
    body = SWEEP.sub(sweeps, "\n".join(lines[1:]))
    body = body.replace("\n.endc", "\nrusage all\n.endc", 1)
    title = f"jeslad bench-sim: {name} {temp} C, codes " + \
        ", ".join(f"{first} to {last}" for first, last in ranges)
    return "\n".join([*header(name, temp, title), f".include {netlist}", body]) + "\n"


def transient_deck(bench_text, netlist, name, temp):
    """A plain .tran of the steps 256 to 768 and back into 1 pF, with the bench's options. Only
    D9 changes between the two codes."""
    options = OPTIONS.findall(bench_text)
    if len(options) != 1:
        raise BenchError(f"{BENCH.name} has no single .option line to take")
    title = f"jeslad bench-sim: {name} {temp} C, steps 256 to 768 and back"
    low = " ".join(f"d{bit}" for bit in range(7, -1, -1))
    lines = [*header(name, temp, title), f".include {netlist}", options[0],
             "vvdd vdd 0 {vdd}",
             "vvref vref 0 {vdd}",
             "vd9 d9 0 pwl(0 0 200n 0 200.1n {vdd} 700n {vdd} 700.1n 0)",
             "vd8 d8 0 {vdd}",
             *[f"vd{bit} d{bit} 0 0" for bit in range(7, -1, -1)],
             f"xdut d9 d8 {low} vref vdd 0 out dac10",
             "cload out 0 1p",
             ".control",
             "tran 1n 1.2u",
             "rusage all",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def init():
    """The kit's ngspice settings, one thread, no progress lines."""
    return kit.spinit() + "\nset num_threads=1\nset norefvalue\n"


def ngspice(text, folder):
    """One run in its own folder, as the sizing runs the kit: its output and wall seconds."""
    start = time.monotonic()
    try:
        output = run_ngspice(text, folder, timeout=TIMEOUT, init=init())
    except FitError as error:
        raise BenchError(str(error))
    wall = time.monotonic() - start
    (folder / "run.log").write_text(output)
    return output, wall


def measure(netlist, name, temp, ranges, folder, bench=BENCH):
    """The counts and times of the bench at one point over the ranges."""
    bench_text = read(bench)
    codes = sum(last - first + 1 for first, last in ranges)
    output, wall = ngspice(sweep_deck(bench_text, netlist, name, temp, ranges),
                          folder / f"{name}_{temp}")
    found = sweep_counts(output, codes)
    return Run(f"{name} {temp} C", codes, int(found["equations"]), int(found["iterations"]),
               found["fallbacks"], found["seconds"], wall)


def measure_transient(netlist, name, temp, folder, bench=BENCH):
    output, wall = ngspice(transient_deck(read(bench), netlist, name, temp),
                           folder / f"tran_{name}_{temp}")
    found = transient_counts(output)
    return {"point": f"{name} {temp} C", "points": int(found["points"]),
            "iterations": int(found["iterations"]), "seconds": found["seconds"], "wall": wall}


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")


def report(runs, transient):
    lines = ["point       equations  codes  iterations a code  gmin fallbacks  s a code  "
             "1024 codes, min"]
    for run in runs:
        lines.append(f"{run.point:<10}  {run.equations:>9}  {run.codes:>5}  "
                     f"{run.per_code:>17.1f}  {run.fallbacks:>14}  {run.seconds_per_code:>8.3f}  "
                     f"{run.full_run_minutes:>15.1f}")
    if transient:
        lines.append(f"transient at {transient['point']}, steps 256 to 768 and back into 1 pF: "
                     f"{transient['points']} time points, {transient['iterations']} Newton "
                     f"iterations, {transient['seconds']:.1f} s of analysis, "
                     f"{transient['wall']:.1f} s in all")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="simbench.py", description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=str(NETLIST), help="the extracted top cell")
    parser.add_argument("--points", default="tt:27,ff:-40", help="corner:temperature, ...")
    parser.add_argument("--codes", default="0-191", help="code ranges, such as 60-67,124-131")
    parser.add_argument("--folder", default=str(FOLDER), help="one run folder a point")
    parser.add_argument("--no-transient", action="store_true", help="leave the .tran out")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once, one thread each")
    args = parser.parse_args(argv)
    try:
        netlist = Path(args.netlist).resolve()
        if not netlist.is_file():
            raise BenchError(f"no extracted netlist {netlist}; `make build/extracted/dac10.spice`"
                             " writes it")
        points, ranges = parse_points(args.points), parse_ranges(args.codes)
        folder = Path(args.folder)
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            runs = [pool.submit(measure, netlist, name, temp, ranges, folder)
                    for name, temp in points]
            tran = None if args.no_transient else \
                pool.submit(measure_transient, netlist, *points[0], folder)
            runs = [run.result() for run in runs]
            transient = tran.result() if tran else None
    except (BenchError, FitError) as error:
        print(f"simbench.py: {error}", file=sys.stderr)
        return 1
    print(report(runs, transient))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
