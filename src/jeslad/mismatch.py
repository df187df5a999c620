"""The kit's resistor mismatch, fitted from fixed-seed Monte Carlo in ngspice.

Each size is drawn many times in one deck: ngspice gives every instance its own draw, and
setseed with reset draws them all again, so one model load serves every run of a size. Every
draw is read across the model's own body and head elements, and the variance of R is fitted
as A²·R_body²/(w·l) + B²·R_head²/(h·w), h being the number of heads, by non-negative least
squares of each part on its own term. The two heads of res_xhigh_po are drawn apart, which
is why the head term divides by h.
"""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# scipy is imported where it is used, because loading it takes most of a second and every
# jeslad command, even one that fails at its first option, loads this module


class FitError(Exception):
    """A fit that cannot be made; the message says why."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    # node pairs inside the kit's subcircuit, r0 and r1 being its ports
    heads: tuple
    body: tuple

    @property
    def head_count(self):
        return len(self.heads)


DEVICES = {
    "res_high_po": Device("res_high_po", "sky130_fd_pr__res_high_po",
                          heads=(("r0", "rb"),), body=("rb", "r1")),
    "res_xhigh_po": Device("res_xhigh_po", "sky130_fd_pr__res_xhigh_po",
                           heads=(("r0", "t1"), ("t2", "r1")), body=("t1", "t2")),
}

TERMS = 2
VOLTS = 0.01
# ngspice takes a seed modulo 2^32, so a larger one repeats a smaller one's draws
SEED_MAX = 2 ** 31 - 1
TEMP_C = 27
Z95 = 1.959964

# limits of the checks
ZERO_SPREAD = 1e-7
HEAD_AGREEMENT = 0.005
MEAN_SE = 5.0
CORRELATION_SE = 4.0
SCATTER_LEVEL = 0.999


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def pdk_name():
    return os.environ.get("PDK", "sky130A")


def kit_library():
    return pdk_root() / pdk_name() / "libs.tech" / "combined" / "sky130.lib.spice"


def device(name):
    for entry in DEVICES.values():
        if name in (entry.name, entry.model):
            return entry
    known = ", ".join(DEVICES)
    raise FitError(f"unknown device {name!r}; the fit knows {known}")


def kit_minimum(entry, generator=None):
    """Smallest width and length, um, that the kit's Magic device generator allows."""
    path = Path(generator) if generator else (
        pdk_root() / pdk_name() / "libs.tech" / "magic" / f"{pdk_name()}.tcl")
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"cannot read the kit's device limits from {path}: {error.strerror}")
    widths, lengths = [], []
    for body in re.findall(rf"proc sky130::{entry.model}_\w+_defaults \{{\}} \{{(.*?)\n\}}",
                           text, re.S):
        wmin = re.search(r"\bwmin\s+([0-9.]+)", body)
        lmin = re.search(r"\blmin\s+([0-9.]+)", body)
        if wmin and lmin:
            widths.append(float(wmin.group(1)))
            lengths.append(float(lmin.group(1)))
    if not widths:
        raise FitError(f"{path} gives no minimum width and length for {entry.model}")
    return min(widths), min(lengths)


# sizes

NUMBER = r"(?:\d+(?:\.\d*)?|\.\d+)"
SIZE = re.compile(rf"^({NUMBER})x({NUMBER})$")


def size_name(w, l):
    return f"{w:g}x{l:g}"


def parse_sizes(text, minimum):
    """Sizes as (w, l) in um from 'WxL,WxL,...', each checked against the kit's minimum."""
    wmin, lmin = minimum
    sizes = []
    for item in text.split(","):
        item = item.strip()
        match = SIZE.match(item)
        if not match:
            raise FitError(f"size {item!r} is not WxL in um, as in 1.41x124")
        w, l = float(match.group(1)), float(match.group(2))
        if w < wmin:
            raise FitError(f"size {item}: width {w:g} um is below the kit's minimum of {wmin:g} um")
        if l < lmin:
            raise FitError(f"size {item}: length {l:g} um is below the kit's minimum of {lmin:g} um")
        if (w, l) in sizes:
            raise FitError(f"size {item} is repeated")
        sizes.append((w, l))
    if len(sizes) < TERMS + 1:
        raise FitError(f"{len(sizes)} distinct sizes cannot fit {TERMS} terms; give at least "
                       f"{TERMS + 1}, with more than one length")
    if len({w for w, _ in sizes}) < 2:
        raise FitError("every size has the same width, so the head's 1/w cannot be seen; "
                       "give at least two widths")
    if len({round(w * l, 9) for w, l in sizes}) < 2:
        raise FitError("every size has the same area, so the body's 1/(w·l) cannot be seen; "
                       "give at least two areas")
    return sizes


# seeds

@dataclass
class SizeRun:
    w: float
    l: float
    seeds: range

    @property
    def name(self):
        return size_name(self.w, self.l)


def plan_runs(sizes, runs, first_seed=1):
    """Each size, in order of width and length, gets its own range of runs seeds."""
    if runs < 2:
        raise FitError(f"--runs {runs}: at least 2 runs are needed")
    if first_seed < 1:
        raise FitError(f"--seed {first_seed}: seeds start at 1")
    plan = [SizeRun(w, l, range(first_seed + i * runs, first_seed + (i + 1) * runs))
            for i, (w, l) in enumerate(sorted(sizes))]
    check_seeds(plan)
    return plan


def check_seeds(plan):
    """Refuse two sizes that share a seed, because the kit would give them the same draws."""
    for run in plan:
        if run.seeds.start < 1 or run.seeds.stop - 1 > SEED_MAX:
            raise FitError(f"size {run.name}: seeds {run.seeds.start} to {run.seeds.stop - 1} "
                           f"leave 1 to {SEED_MAX}, and ngspice would repeat draws")
    for i, one in enumerate(plan):
        for other in plan[i + 1:]:
            first = max(one.seeds.start, other.seeds.start)
            last = min(one.seeds.stop, other.seeds.stop) - 1
            if first <= last:
                raise FitError(f"sizes {one.name} and {other.name} share seeds "
                               f"{first} to {last}; each size needs its own range")


# ngspice

def inner_nodes(entry):
    pairs = entry.heads + (entry.body,)
    return sorted({name for pair in pairs for name in pair} - {"r0", "r1"})


def deck(entry, library, section, sizes, seeds, title):
    """Each (w, l) of sizes as one instance with VOLTS across it, drawn once for every seed.

    A seed of None runs the circuit once, as loaded. Every run prints each instance's
    current and the voltage of the model's inner nodes.
    """
    lines = [f"* jeslad fit-mismatch: {title}", f'.lib "{library}" {section}',
             f".temp {TEMP_C}", f"v0 a 0 {VOLTS}"]
    for k, (w, l) in enumerate(sizes, 1):
        lines += [f"v{k} a n{k} 0", f"x{k} n{k} 0 0 {entry.model} w={w:g} l={l:g}"]
    vectors = " ".join(f"v{k}#branch " + " ".join(f"v(x{k}.{name})" for name in inner_nodes(entry))
                       for k in range(1, len(sizes) + 1))
    lines += [".control", "set numdgt=12"]
    for seed in seeds:
        if seed is not None:
            lines += [f"setseed {seed}", "reset"]
        lines += ["op", f"echo run {seed or 0}", f"print {vectors}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(text, folder, timeout=900, init=None):
    """One ngspice run in its own folder, one thread; its output, or a FitError with its tail.

    init, when given, goes into the folder's .spiceinit before the thread count.
    """
    title = re.sub(r"^\* jeslad [\w-]+: ", "", text.splitlines()[0])
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(text)
        # ngspice sets two OpenMP threads unless told otherwise, whatever OMP_NUM_THREADS says,
        # and two runs of two spinning threads on two cores take minutes where one takes seconds
        (folder / ".spiceinit").write_text((init or "") + "\nset num_threads=1\n")
    except OSError as error:
        raise FitError(f"cannot write the deck of {title} in {folder}: {error.strerror}")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise FitError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise FitError(f"ngspice did not finish {title} in {timeout} s")
    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or output.splitlines())[-8:])
        raise FitError(f"ngspice failed on the run of {title}:\n{tail}")
    return output


RUN = re.compile(r"^run (\d+)$")
VALUE = re.compile(r"^(v\((x\d+\.\w+)\)|v(\d+)#branch) = (\S+)$")


@dataclass
class Draws:
    """Resistance of every instance in every run, ohm, as arrays of runs by instances.

    heads has a last axis of one entry for each head of the model.
    """
    total: np.ndarray
    heads: np.ndarray
    body: np.ndarray

    @property
    def head(self):
        return self.heads.sum(axis=-1)


def parse_runs(output, entry, instances, seeds, name):
    """Total, head and body resistance of every instance in every run that the deck printed."""
    printed = {}
    run = None
    for line in output.splitlines():
        line = line.strip()
        match = RUN.match(line)
        if match:
            run = printed.setdefault(int(match.group(1)), {})
            continue
        match = VALUE.match(line)
        if match and run is not None:
            try:
                run[match.group(2) or f"i{match.group(3)}"] = float(match.group(4))
            except ValueError:
                raise FitError(f"{name}: ngspice printed {line!r}, which is not a number")
    shape = (len(seeds), instances)
    draws = Draws(np.empty(shape), np.empty(shape + (entry.head_count,)), np.empty(shape))
    for i, seed in enumerate(seeds):
        values = printed.get(seed or 0)
        if values is None:
            raise FitError(f"{name}: ngspice printed nothing for seed {seed}")
        for k in range(1, instances + 1):
            def voltage(label):
                if label == "r0":
                    return VOLTS
                if label == "r1":
                    return 0.0
                return values[f"x{k}.{label}"]
            try:
                current = values[f"i{k}"]
                heads = [voltage(a) - voltage(b) for a, b in entry.heads]
                body = voltage(entry.body[0]) - voltage(entry.body[1])
            except KeyError as missing:
                key = missing.args[0]
                what = f"current of instance {k}" if key.startswith("i") else f"voltage of {key}"
                raise FitError(f"{name}: ngspice printed no {what} for seed {seed}")
            scale = 1.0 / current if current else math.inf
            draws.total[i, k - 1] = VOLTS * scale
            draws.heads[i, k - 1] = [head * scale for head in heads]
            draws.body[i, k - 1] = body * scale
    for part, values in (("total", draws.total), ("head", draws.heads.min(axis=-1)),
                         ("body", draws.body)):
        bad = ~np.isfinite(values) | (values <= 0)
        if bad.any():
            i, k = np.argwhere(bad)[0]
            raise FitError(f"{name}, seed {seeds[i]}: instance {k + 1} gave a {part} "
                           f"resistance of {values[i, k]:.6g} ohm")
    return draws


def nominal(entry, library, section, sizes, folder):
    """(w, l) -> total, head and body at that size, the split checked at twice the length."""
    cases = [(w, length) for w, l in sizes for length in (l, 2 * l)]
    output = run_ngspice(deck(entry, library, section, cases, [None], f"nominal {entry.name}"),
                         folder)
    draws = parse_runs(output, entry, len(cases), [None], "the nominal run")
    return split_nominal(draws, cases, sizes)


def split_nominal(draws, cases, sizes):
    """The nominal run's head and body at each size, with its twice as long twin as a check."""
    found = {}
    for k, (w, length) in enumerate(cases):
        heads = draws.heads[0, k]
        if np.ptp(heads) > 1e-6 * heads.max():
            raise FitError(f"the heads of {size_name(w, length)} differ, "
                           f"{', '.join(f'{head:.6g}' for head in heads)} ohm; the head term "
                           f"takes them equal")
        found[(w, length)] = (float(draws.total[0, k]), float(heads.sum()),
                              float(draws.body[0, k]))
    result = {}
    for w, l in sizes:
        total, head, body = found[(w, l)]
        _, head_long, body_long = found[(w, 2 * l)]
        check_split(size_name(w, l), head, head_long, body, body_long)
        result[(w, l)] = (total, head, body)
    return result


def check_split(name, head, head_long, body, body_long):
    """The head must not change with length and the body must grow with it."""
    if not abs(head_long - head) <= HEAD_AGREEMENT * head:
        raise FitError(f"the head of {name} moves from {head:.6g} to {head_long:.6g} ohm at "
                       f"twice the length; it is not a head")
    if not body_long > 1.5 * body:
        raise FitError(f"the body of {name} goes from {body:.6g} to only {body_long:.6g} ohm "
                       f"at twice the length; it is not a body")


# statistics

@dataclass
class SizeResult:
    w: float
    l: float
    seeds: range
    draws: int
    heads: int
    r_ohm: float
    r_head_ohm: float
    r_body_ohm: float
    mean_ohm: float
    sigma_ohm: float
    sigma_head_ohm: float
    sigma_body_ohm: float
    deviations: np.ndarray = field(repr=False, default=None)

    @property
    def name(self):
        return size_name(self.w, self.l)

    @property
    def sigma_relative(self):
        return self.sigma_ohm / self.r_ohm

    def terms(self):
        return terms(self.w, self.l, self.r_body_ohm, self.r_head_ohm, self.heads)


def terms(w, l, r_body, r_head, heads=1):
    """Body and head variance of R, ohm², for A = B = 1, with the heads drawn apart."""
    return np.array([r_body ** 2 / (w * l), r_head ** 2 / (heads * w)])


def correlation_limit(count):
    return CORRELATION_SE / math.sqrt(count)


def check_uncorrelated(name, first, second, what):
    """Two sets of draws that should be independent must not correlate beyond chance."""
    first, second = np.ravel(first), np.ravel(second)
    count = min(first.size, second.size)
    correlation = float(np.corrcoef(first[:count], second[:count])[0, 1])
    if not abs(correlation) <= correlation_limit(count):
        raise FitError(f"{name} correlate by {correlation:.3f}, beyond the "
                       f"{correlation_limit(count):.3f} of chance; {what}")


def size_result(run, nominal_split, draws):
    total, head, body = nominal_split
    count = draws.total.size
    mean = float(draws.total.mean())
    sigma = float(draws.total.std(ddof=1))
    name = run.name
    if not sigma > ZERO_SPREAD * mean:
        raise FitError(f"{name}: the draws spread by {sigma / mean:.3g} of R; the model or "
                       f"section has no mismatch to fit")
    standard_error = sigma / math.sqrt(count)
    if not abs(mean - total) <= MEAN_SE * standard_error:
        raise FitError(f"{name}: the Monte Carlo mean {mean:.6g} ohm is "
                       f"{abs(mean - total) / standard_error:.1f} standard errors from the "
                       f"nominal {total:.6g} ohm")
    for part, values in (("head", draws.heads), ("body", draws.body)):
        if np.any(values.reshape(count, -1).std(axis=0) == 0):
            raise FitError(f"{name}: the {part} does not vary; the model has no {part} "
                           f"mismatch to fit")
    check_uncorrelated(f"the head and body of {name}", draws.head, draws.body,
                       "the form takes them drawn apart")
    heads = draws.heads.shape[-1]
    for j in range(1, heads):
        check_uncorrelated(f"heads 1 and {j + 1} of {name}", draws.heads[..., 0],
                           draws.heads[..., j], "the head term takes them drawn apart")
    return SizeResult(run.w, run.l, run.seeds, count, heads, total, head, body, mean, sigma,
                      float(draws.head.std(ddof=1)), float(draws.body.std(ddof=1)),
                      deviations=(draws.total - mean) / sigma)


def check_independent(results):
    """Two sizes whose draws correlate beyond chance were drawn from the same random numbers."""
    for i, one in enumerate(results):
        for other in results[i + 1:]:
            check_uncorrelated(f"the draws of {one.name} and {other.name}", one.deviations,
                               other.deviations, "the kit gave them the same random numbers")


@dataclass
class Fit:
    body: float
    head: float
    covariance: np.ndarray
    scatter: tuple

    def interval(self, index):
        """95 % interval of A (0) or B (1) from the interval of its square."""
        square = (self.body, self.head)[index] ** 2
        spread = Z95 * math.sqrt(self.covariance[index, index])
        return math.sqrt(max(square - spread, 0.0)), math.sqrt(square + spread)

    def sigma(self, w, l, r_body, r_head, heads=1):
        """Predicted sigma of R, ohm, with its 95 % interval."""
        column = terms(w, l, r_body, r_head, heads)
        variance = float(column @ np.array([self.body ** 2, self.head ** 2]))
        spread = Z95 * math.sqrt(float(column @ self.covariance @ column))
        return (math.sqrt(variance), math.sqrt(max(variance - spread, 0.0)),
                math.sqrt(variance + spread))


def fit_parts(columns, body_variances, head_variances, draws):
    """A² and B² by non-negative least squares of each part's variance on its own term.

    columns holds one row (body, head) of terms() per size. A variance from n normal draws
    has a relative standard error of sqrt(2/(n − 1)), and each row is weighted by the
    inverse of the standard error that the fitted term predicts for it. A part whose sizes
    scatter about its term beyond chance does not follow the form, and fails.
    """
    try:
        columns = np.asarray(columns, dtype=float)
        measured = np.column_stack([body_variances, head_variances]).astype(float)
        draws = np.asarray(draws, dtype=float)
    except ValueError:
        raise FitError("the fit needs a body and a head term and variance for every size")
    if columns.ndim != 2 or columns.shape[1] != TERMS or measured.shape != columns.shape \
            or draws.shape != (len(columns),):
        raise FitError("the fit needs a body and a head term and variance for every size")
    if len(columns) < TERMS + 1:
        raise FitError(f"{len(columns)} sizes cannot fit {TERMS} terms with a check; give at "
                       f"least {TERMS + 1}")
    if not (np.all(np.isfinite(columns)) and np.all(np.isfinite(measured))):
        raise FitError("a size has no finite variance or resistance to fit")
    if np.any(columns <= 0) or np.any(measured < 0) or np.any(draws < 3):
        raise FitError("every size needs positive terms, a variance and 3 draws")
    relative = np.sqrt(2.0 / (draws - 1))
    count = len(columns)
    matrix = np.zeros((TERMS * count, TERMS))
    target = np.zeros(TERMS * count)
    for term in range(TERMS):
        rows = slice(term * count, (term + 1) * count)
        matrix[rows, term] = 1.0 / relative
        target[rows] = measured[:, term] / columns[:, term] / relative
    from scipy.optimize import nnls
    from scipy.stats import chi2
    solution, _ = nnls(matrix, target)
    names = ("body coefficient A", "head coefficient B")
    for value, name in zip(solution, names):
        if not value > 0:
            raise FitError(f"the fitted {name} is zero; the draws do not show that term")
    covariance = np.zeros((TERMS, TERMS))
    scatter = []
    limit = chi2.ppf(SCATTER_LEVEL, count - 1) / (count - 1)
    for term, part in enumerate(("body", "head")):
        ratios = measured[:, term] / columns[:, term]
        residual = (ratios - solution[term]) / (solution[term] * relative)
        spread = float(residual @ residual / (count - 1))
        if not spread <= limit:
            raise FitError(f"the {part} variances scatter about their fitted term {spread:.3g} "
                           f"times as much as chance allows ({limit:.3g}); the {part} does not "
                           f"follow the form")
        scatter.append(spread)
        covariance[term, term] = solution[term] ** 2 / np.sum(1.0 / relative ** 2) \
            * max(1.0, spread)
    return Fit(math.sqrt(solution[0]), math.sqrt(solution[1]), covariance, tuple(scatter))


def sigma_interval(sigma, draws):
    """95 % chi-square interval of a sample sigma from draws normal draws."""
    from scipy.stats import chi2
    freedom = draws - 1
    return (sigma * math.sqrt(freedom / chi2.ppf(0.975, freedom)),
            sigma * math.sqrt(freedom / chi2.ppf(0.025, freedom)))


# the whole fit

@dataclass
class Options:
    device: Device
    runs: int = 40
    instances: int = 100
    library: Path = None
    section: str = "tt_mm"
    jobs: int = 1

    @property
    def nominal_section(self):
        if not self.section.endswith("_mm"):
            raise FitError(f"section {self.section!r} is not a mismatch section; the kit's end "
                           f"in _mm, and the others draw no mismatch or draw process variation")
        return self.section[:-3]


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired):
        raise FitError("ngspice is not on PATH or does not answer -v")
    match = re.search(r"\b(ngspice-\S+)", result.stdout + result.stderr)
    if not match:
        raise FitError("ngspice -v printed no version")
    return match.group(1)


def progress(message):
    print(message, file=sys.stderr, flush=True)


def measure(options, plan, report=progress):
    """Nominal and Monte Carlo runs of every size in the plan, on a pool of workers."""
    library = Path(options.library or kit_library())
    if not library.is_file():
        raise FitError(f"no model library at {library}")
    library = library.resolve()
    entry = options.device
    sizes = [(run.w, run.l) for run in plan]
    section = options.nominal_section
    work = Path(tempfile.mkdtemp(prefix="jeslad-fit-"))
    try:
        with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            split = pool.submit(nominal, entry, library, section, sizes, work / "nominal")
            jobs = {split: "nominal"}
            for i, run in enumerate(plan):
                text = deck(entry, library, options.section, [(run.w, run.l)] * options.instances,
                            run.seeds, f"{entry.name} {run.name}, {options.instances} instances")
                jobs[pool.submit(run_ngspice, text, work / f"size{i}")] = run
            outputs = {}
            for done, future in enumerate(as_completed(jobs), 1):
                what = jobs[future]
                try:
                    outputs[future] = future.result()
                except FitError:
                    for other in jobs:
                        other.cancel()
                    raise
                label = what if what == "nominal" else what.name
                report(f"  {done} of {len(jobs)} runs done ({label})")
        results = []
        for future, run in jobs.items():
            if run == "nominal":
                continue
            draws = parse_runs(outputs[future], entry, options.instances, run.seeds, run.name)
            results.append(size_result(run, outputs[split][(run.w, run.l)], draws))
    finally:
        shutil.rmtree(work, ignore_errors=True)
    check_independent(results)
    return results


def fit_results(results):
    return fit_parts([result.terms() for result in results],
                     [result.sigma_body_ohm ** 2 for result in results],
                     [result.sigma_head_ohm ** 2 for result in results],
                     [result.draws for result in results])


# the fit file

def library_text(library):
    """The library's path with the kit root written as $PDK_ROOT, so that the file is portable."""
    library = Path(library)
    try:
        return "$PDK_ROOT/" + str(library.resolve().relative_to(pdk_root().resolve()))
    except ValueError:
        return str(library)


def number(value):
    """A TOML float with six significant digits."""
    text = f"{value:.6g}"
    return text if re.search(r"[.en]", text) else text + ".0"


def fit_file(options, command, version, results, fit):
    library = library_text(options.library or kit_library())
    body_low, body_high = fit.interval(0)
    head_low, head_high = fit.interval(1)
    lines = [f"# generated by `{command}`; do not edit",
             f'device = "{options.device.name}"',
             f'model = "{options.device.model}"',
             f'library = "{library}"',
             f'section = "{options.section}"',
             f'nominal_section = "{options.nominal_section}"',
             f"temp_c = {TEMP_C}",
             f"heads = {options.device.head_count}",
             f'ngspice = "{version}"',
             f"instances = {options.instances}",
             f"runs = {options.runs}",
             "",
             "# var(R) = A^2 R_body^2 / (w l) + B^2 R_head^2 / (heads w), w and l in um",
             "[fit]",
             f"body_coefficient = {number(fit.body)}",
             f"body_interval = [{number(body_low)}, {number(body_high)}]",
             f"head_coefficient = {number(fit.head)}",
             f"head_interval = [{number(head_low)}, {number(head_high)}]",
             "covariance = [[{}, {}], [{}, {}]]".format(*map(number, fit.covariance.ravel())),
             f"scatter = [{number(fit.scatter[0])}, {number(fit.scatter[1])}]"]
    for result in results:
        predicted, _, _ = fit.sigma(result.w, result.l, result.r_body_ohm, result.r_head_ohm,
                                    result.heads)
        lines += ["",
                  "[[size]]",
                  f"w_um = {number(result.w)}",
                  f"l_um = {number(result.l)}",
                  f"seeds = [{result.seeds.start}, {result.seeds.stop - 1}]",
                  f"draws = {result.draws}",
                  f"r_ohm = {number(result.r_ohm)}",
                  f"r_body_ohm = {number(result.r_body_ohm)}",
                  f"r_head_ohm = {number(result.r_head_ohm)}",
                  f"mean_ohm = {number(result.mean_ohm)}",
                  f"sigma_ohm = {number(result.sigma_ohm)}",
                  f"sigma_body_ohm = {number(result.sigma_body_ohm)}",
                  f"sigma_head_ohm = {number(result.sigma_head_ohm)}",
                  f"sigma_relative = {number(result.sigma_relative)}",
                  f"sigma_fit_relative = {number(predicted / result.r_ohm)}"]
    return "\n".join(lines) + "\n"


def table(results, fit):
    rows = [f"{'size, um':>12} {'R, ohm':>10} {'sigma, %':>9} {'fit, %':>7} {'draws':>6}"]
    for result in results:
        predicted, _, _ = fit.sigma(result.w, result.l, result.r_body_ohm, result.r_head_ohm,
                                    result.heads)
        rows.append(f"{result.name:>12} {result.r_ohm:>10.1f} "
                    f"{100 * result.sigma_relative:>9.4f} "
                    f"{100 * predicted / result.r_ohm:>7.4f} {result.draws:>6}")
    body_low, body_high = fit.interval(0)
    head_low, head_high = fit.interval(1)
    rows.append(f"A = {100 * fit.body:.4f} %·um (95 %: {100 * body_low:.4f} to "
                f"{100 * body_high:.4f})")
    rows.append(f"B = {100 * fit.head:.4f} %·um^0.5 (95 %: {100 * head_low:.4f} to "
                f"{100 * head_high:.4f})")
    return "\n".join(rows)


def write_atomic(path, text):
    """Write the whole file or nothing, so that a failed write leaves no half fit behind."""
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    except OSError as error:
        raise FitError(f"cannot write {path}: {error.strerror}")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except OSError as error:
        Path(temporary).unlink(missing_ok=True)
        raise FitError(f"cannot write {path}: {error.strerror}")
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def read_toml(path, what, error_class=None, hint=""):
    """A TOML file's data, or an error that names it as what it should have been."""
    error_class = error_class or FitError
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise error_class(f"cannot read the {what} {path}: {error.strerror}{hint}")
    except tomllib.TOMLDecodeError as error:
        raise error_class(f"the {what} {path} is not valid TOML: {error}")


def load_fit(path):
    """A fit file, checked for what the sizing relies on."""
    path = Path(path)
    data = read_toml(path, "fit")
    try:
        device(data["device"])
        fit = data["fit"]
        for key in ("body_coefficient", "head_coefficient"):
            if not (isinstance(fit[key], float) and fit[key] > 0):
                raise FitError(f"the fit {path} has {key} = {fit[key]!r}, not a positive number")
        plan = []
        for entry in data["size"]:
            first, last = entry["seeds"]
            plan.append(SizeRun(float(entry["w_um"]), float(entry["l_um"]),
                                range(int(first), int(last) + 1)))
        if not plan:
            raise FitError(f"the fit {path} has no size")
        if not (isinstance(data["heads"], int) and data["heads"] > 0):
            raise FitError(f"the fit {path} has heads = {data['heads']!r}, not a count")
        covariance = np.array(fit["covariance"], dtype=float)
        if covariance.shape != (TERMS, TERMS) or not np.all(np.isfinite(covariance)):
            raise FitError(f"the fit {path} has no 2 by 2 covariance")
        result = Fit(fit["body_coefficient"], fit["head_coefficient"], covariance,
                     tuple(float(value) for value in fit["scatter"]))
    except KeyError as error:
        raise FitError(f"the fit {path} has no {error.args[0]}")
    except (TypeError, ValueError) as error:
        raise FitError(f"the fit {path} is garbled: {error}")
    check_seeds(plan)
    return data, result


@dataclass
class UnitCheck:
    name: str
    draws: int
    sigma_relative: float
    low_relative: float
    high_relative: float
    fit_relative: float
    fit_low_relative: float
    fit_high_relative: float

    @property
    def passed(self):
        return self.low_relative <= self.fit_relative <= self.high_relative


def check_unit(path, w, l, samples=400, instances=100, library=None, section="tt_mm", jobs=1,
               report=progress):
    """The fit's sigma at one unit against a fresh Monte Carlo of that unit, seeds after the fit's."""
    data, fit = load_fit(path)
    if samples % instances:
        raise FitError(f"{samples} samples are not a whole number of runs of {instances}")
    first = 1 + max(entry["seeds"][1] for entry in data["size"])
    plan = [SizeRun(w, l, range(first, first + samples // instances))]
    options = Options(device(data["device"]), runs=samples // instances,
                      instances=instances, library=library, section=section, jobs=jobs)
    result, = measure(options, plan, report=report)
    low, high = sigma_interval(result.sigma_ohm, result.draws)
    predicted, fit_low, fit_high = fit.sigma(w, l, result.r_body_ohm, result.r_head_ohm,
                                             result.heads)
    return UnitCheck(result.name, result.draws, result.sigma_relative, low / result.r_ohm,
                     high / result.r_ohm, predicted / result.r_ohm, fit_low / result.r_ohm,
                     fit_high / result.r_ohm)
