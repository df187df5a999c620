"""The jeslad command line.

Each subcommand of the tool has its own parser here. A command whose model is not
written yet still parses its name, refuses to run and exits non-zero, so that a make
rule or script that calls it stops rather than going on without its output.
"""

import argparse
import os
import re
import shlex
import sys
from pathlib import Path

from jeslad import __version__, emit, layoutcheck, mismatch, order, size
from jeslad.emit import EmitError
from jeslad.layoutcheck import LayoutError
from jeslad.mismatch import FitError
from jeslad.network import NetworkError
from jeslad.order import OrderError
from jeslad.size import SizeError

# name, one-line purpose
COMMANDS = [
    ("fit-mismatch", "fit the kit's resistor mismatch from fixed-seed Monte Carlo"),
    ("order", "score unit placement orders under linear and quadratic gradients"),
    ("size", "size a segmented DAC from its matching budget"),
    ("emit", "write schematics, benches and layout scripts from a sizing"),
    ("verify", "compare the sizing's predictions with simulation"),
    ("check-layout", "check end dummies and guard ring closure in a GDS"),
]

NOT_BUILT = 3
FAILED = 1


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def positive(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number")
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is not positive")
    return value


def add_fit_options(parser):
    parser.add_argument("--device", required=True,
                        help="res_high_po or res_xhigh_po, or the kit's full subcircuit name")
    parser.add_argument("--sizes", required=True,
                        help="comma-separated WxL in um, at least three, as in 1x4,2x8,4x16")
    parser.add_argument("--runs", type=positive, default=40,
                        help="seeds per size, each drawing every instance anew (default 40)")
    parser.add_argument("--instances", type=positive, default=100,
                        help="instances of a size in its deck (default 100)")
    parser.add_argument("--seed", type=positive, default=1,
                        help="first seed; each size gets the next RUNS seeds (default 1)")
    parser.add_argument("--lib", type=Path,
                        help="model library (default the kit's combined sky130.lib.spice)")
    parser.add_argument("--section", default="tt_mm",
                        help="library section with mismatch (default tt_mm); the nominal runs "
                             "use it without _mm")
    parser.add_argument("--out", type=Path,
                        help="fit file to write (default design/fits/DEVICE.toml)")
    parser.add_argument("--jobs", type=positive, default=cores(),
                        help="ngspice runs at once (default the cores this process may use)")


def fit_command(args):
    """The command line that the fit file names: every option that changes its contents."""
    words = ["jeslad", "fit-mismatch", "--device", args.device, "--sizes", args.sizes,
             "--runs", str(args.runs)]
    if args.instances != 100:
        words += ["--instances", str(args.instances)]
    if args.seed != 1:
        words += ["--seed", str(args.seed)]
    if args.lib is not None:
        words += ["--lib", str(args.lib)]
    if args.section != "tt_mm":
        words += ["--section", args.section]
    return shlex.join(words)


def fit_mismatch(args):
    entry = mismatch.device(args.device)
    sizes = mismatch.parse_sizes(args.sizes, mismatch.kit_minimum(entry))
    plan = mismatch.plan_runs(sizes, args.runs, args.seed)
    options = mismatch.Options(entry, runs=args.runs, instances=args.instances,
                               library=args.lib, section=args.section, jobs=args.jobs)
    out = args.out or Path("design") / "fits" / f"{entry.name}.toml"
    version = mismatch.ngspice_version()
    mismatch.progress(f"jeslad fit-mismatch: {entry.name}, {len(plan)} sizes, "
                      f"{args.runs} runs of {args.instances} instances each, {args.jobs} at once")
    results = mismatch.measure(options, plan)
    fit = mismatch.fit_results(results)
    text = mismatch.fit_file(options, fit_command(args), version, results, fit)
    print(mismatch.table(results, fit))
    mismatch.write_atomic(out, text)
    print(f"wrote {out}")
    return 0


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def quantity(text):
    """A number with an optional SI suffix, as SPICE writes it: 1p, 200u, 0.5."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumk]?)", text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number, with or without an SI suffix")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def number(text):
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number")


def whole(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number")


# the project's blocks by bits and thermometer bits
BLOCKS = {(10, 3): "dac10", (8, 2): "trim8"}


def add_size_options(parser):
    parser.add_argument("--bits", type=whole, required=True, help="resolution, 2 to 14")
    parser.add_argument("--therm", type=whole, required=True,
                        help="thermometer-coded MSBs, each leg 8 units")
    parser.add_argument("--vref", type=number, default=1.8,
                        help="reference at the typical corner, V (default 1.8)")
    parser.add_argument("--load", type=quantity, default=1e-12,
                        help="capacitance on OUT, F (default 1p)")
    parser.add_argument("--dnl", type=number, default=0.5, help="DNL row, LSB (default 0.5)")
    parser.add_argument("--inl", type=number, default=1.0, help="INL row, LSB (default 1.0)")
    parser.add_argument("--iref", type=quantity, default=200e-6,
                        help="VREF current row, A (default 200u)")
    parser.add_argument("--settle", type=quantity, default=200e-9,
                        help="settling row, s (default 200n)")
    parser.add_argument("--area", type=number, default=60000.0,
                        help="area row, um2 (default 60000)")
    parser.add_argument("--fits", type=Path, default=Path("design") / "fits",
                        help="folder of fit files (default design/fits)")
    parser.add_argument("--name", help="block name (default dac10 for 10 bits with 3 "
                                       "thermometer bits, trim8 for 8 with 2)")
    parser.add_argument("--out", type=Path,
                        help="sizing file to write (default design/NAME/sizing.toml)")
    parser.add_argument("--jobs", type=positive, default=cores(),
                        help="ngspice runs and candidates at once (default the cores this "
                             "process may use)")
    parser.add_argument("--cache", type=Path,
                        help="folder that keeps each kit run, so that a later sizing on the "
                             "same kit and ngspice reads it instead of running the deck again "
                             "(default none)")


def si(value):
    """A quantity as SPICE writes it, 1p rather than 1e-12, where a suffix makes it whole."""
    for suffix, scale in sorted(SUFFIX.items(), key=lambda item: -item[1]):
        scaled = value / scale
        if abs(scaled) >= 1 - 1e-9 and abs(scaled - round(scaled, 6)) < 1e-9:
            return f"{round(scaled, 6):g}{suffix}"
    return f"{value:g}"


def size_command(args, name):
    """The command line that the sizing names: every option that changes its contents."""
    words = ["jeslad", "size", "--bits", str(args.bits), "--therm", str(args.therm),
             "--vref", f"{args.vref:g}", "--load", si(args.load), "--dnl", f"{args.dnl:g}",
             "--inl", f"{args.inl:g}"]
    defaults = {"--iref": (args.iref, 200e-6), "--settle": (args.settle, 200e-9),
                "--area": (args.area, 60000.0)}
    for option, (value, default) in defaults.items():
        if value != default:
            words += [option, si(value) if option != "--area" else f"{value:g}"]
    if args.fits != Path("design") / "fits":
        words += ["--fits", str(args.fits)]
    if args.name is not None:
        words += ["--name", args.name]
    return shlex.join(words)


def size_block(args):
    name = args.name or BLOCKS.get((args.bits, args.therm), f"dac{args.bits}t{args.therm}")
    request = size.Request(name, args.bits, args.therm, args.vref, args.load, args.dnl,
                           args.inl, args.iref, args.settle, args.area, args.fits, args.jobs,
                           args.cache)
    size.check_request(request)
    out = args.out or Path("design") / name / "sizing.toml"
    mismatch.progress(f"jeslad size: {name}, {args.bits} bits, {args.therm} thermometer")
    result = size.size(request)
    text = size.sizing_file(result, size_command(args, name))
    print(size.report(result))
    mismatch.write_atomic(out, text)
    print(f"wrote {out}")
    return 0


def add_emit_options(parser):
    parser.add_argument("--magic", action="store_true",
                        help="layout/NAME/sizes.tcl, which the hand-written layout and "
                             "schematics read, layout/NAME/array.tcl, the array's script, and "
                             "layout/NAME/ports.tcl, its port pads for the drive cell")
    parser.add_argument("--xschem", action="store_true",
                        help="xschem/NAME_array.sch and .sym, and the array's bench "
                             "benches/NAME/array.sp")
    parser.add_argument("--name", action="append",
                        help="block to write, from design/NAME/sizing.toml and placement.toml "
                             "(default every block that has both); may be given again")
    parser.add_argument("--out", type=Path, default=Path("."),
                        help="folder that the views are written under, in the project's "
                             "layout (default the project's root)")


def emit_views(args):
    if not (args.magic or args.xschem):
        print("jeslad emit: error: say which views, --magic, --xschem or both", file=sys.stderr)
        return 2
    names = args.name or emit.blocks("design")
    # every view is made before any is written, so that a refusal writes nothing
    views = {}
    for name in names:
        placed = emit.load_placed("design", name)
        if args.magic:
            views[Path("layout") / name / "sizes.tcl"] = emit.sizes_tcl(
                placed.sizing, "jeslad emit --magic" + ("" if name == "dac10" else
                                                        f" --name {name}"),
                f"the {name} sizing")
            views[Path("layout") / name / "array.tcl"] = emit.array_tcl(placed,
                                                                       "jeslad emit --magic")
            views[Path("layout") / name / "ports.tcl"] = emit.ports_tcl(placed,
                                                                       "jeslad emit --magic")
        if args.xschem:
            views[Path("xschem") / f"{placed.cell}.sch"] = emit.array_schematic(
                placed, "jeslad emit --xschem")
            views[Path("xschem") / f"{placed.cell}.sym"] = emit.array_symbol(
                placed, "jeslad emit --xschem")
            views[Path("benches") / name / "array.sp"] = emit.array_bench(
                placed, "jeslad emit --xschem")
    for path, text in views.items():
        mismatch.write_atomic(args.out / path, text)
        print(f"wrote {args.out / path}")
    return 0


def add_order_options(parser):
    parser.add_argument("--units", type=whole,
                        help="units in the row of the paper's table (default 8, or the count "
                             "of --errors)")
    parser.add_argument("--gradient", default=None,
                        help="linear, quadratic or both (default linear)")
    parser.add_argument("--g", type=number,
                        help="gradient at the row's ends, %% (default 7 for a table, which gives "
                             "the paper's -7 to +7 %% over eight units, and 0.3 for --place)")
    parser.add_argument("--errors", help="unit errors by position, %%, as in -7,-5,-3,-1,1,3,5,7")
    parser.add_argument("--order", dest="given",
                        help="positions, from 1, in the order that segments take them")
    parser.add_argument("--restarts", type=positive,
                        help="seeded restarts of the search for more than eight units "
                             "(default 20)")
    parser.add_argument("--place", type=Path, metavar="SIZING",
                        help="place every unit of this sizing in one row and write the placement")
    parser.add_argument("--out", type=Path,
                        help="placement to write (default design/NAME/placement.toml)")
    parser.add_argument("--seed", type=positive, default=1, help="seed of the search (default 1)")
    parser.add_argument("--steps", type=positive,
                        help="annealing steps of --place (default 30000)")
    parser.add_argument("--passes", type=positive,
                        help="most swap descent passes of --place (default 40)")
    parser.add_argument("--track", type=number,
                        help="met2 track width of the routing channels, um (default 1)")
    parser.add_argument("--sheet", type=number,
                        help="sheet resistance of the channel tracks, ohm per square (default "
                             "the kit's met2 figure)")
    parser.add_argument("--check", type=Path, metavar="FILE",
                        help="rescore a placement and fail if its score is above the one "
                             "recorded in it")


# options of each way to run order, with their defaults
TABLE_OPTIONS = {"--units": "units", "--gradient": "gradient", "--errors": "errors",
                 "--order": "given", "--restarts": "restarts"}
PLACE_OPTIONS = {"--out": "out", "--steps": "steps", "--passes": "passes", "--track": "track",
                 "--sheet": "sheet"}
ORDER_DEFAULTS = {"restarts": 20, "steps": 30000, "passes": 40, "track": 1.0}


def order_units(args):
    """The paper's table, a placement of a sizing's units, or the check of a placement."""
    if args.place is not None and args.check is not None:
        raise OrderError("give --place or --check, not both")
    placing = args.place is not None or args.check is not None
    mode = "--place" if args.place is not None else "--check" if placing else "the table"
    for options, refused in ((TABLE_OPTIONS, placing), (PLACE_OPTIONS, args.place is None)):
        for option, name in options.items():
            if refused and getattr(args, name) is not None:
                raise OrderError(f"{option} does not belong with {mode}")
    for name, value in ORDER_DEFAULTS.items():
        if getattr(args, name) is None:
            setattr(args, name, value)
    if placing:
        return place_units(args) if args.place is not None else check_placement(args)
    if args.errors is not None and args.gradient is not None:
        raise OrderError("give --errors or --gradient, not both")
    if args.errors is not None:
        errors = order.parse_errors(args.errors, args.units)
        sets = {"given": errors}
        about = "errors as given"
    else:
        units = 8 if args.units is None else args.units
        gradient = args.gradient or "linear"
        names = order.GRADIENTS if gradient == "both" else (gradient,)
        g = order.PAPER_G if args.g is None else args.g / 100
        sets = {name: order.gradient_errors(units, name, g) for name in names}
        about = (f"{' and '.join(names)} gradient{'s' if len(names) > 1 else ''}, "
                 f"g {g * 100:g} % at the ends")
    units = len(next(iter(sets.values())))
    given = order.parse_order(args.given, units) if args.given is not None else None
    print(order.table(sets, about, given, args.seed, args.restarts))
    print()
    print(order.combinations())
    return 0


def place_command(args):
    words = ["jeslad", "order", "--place", args.place.as_posix()]
    for option, value, default in (("--seed", args.seed, 1),
                                   ("--steps", args.steps, ORDER_DEFAULTS["steps"]),
                                   ("--passes", args.passes, ORDER_DEFAULTS["passes"]),
                                   ("--track", args.track, ORDER_DEFAULTS["track"]),
                                   ("--g", args.g, None), ("--sheet", args.sheet, None)):
        if value != default:
            words += [option, f"{value:g}"]
    return shlex.join(words)


def place_units(args):
    scorer, sizing = order.place_inputs(args.place, args.track,
                                        g=order.PLACE_G if args.g is None else args.g / 100,
                                        sheet_ohm=args.sheet)
    name = sizing.get("name", args.place.parent.name)
    out = args.out or Path("design") / name / "placement.toml"
    mismatch.progress(f"jeslad order: placing {scorer.units} units of {name}, "
                      f"{args.steps} annealing steps, seed {args.seed}")
    slot, found = order.search(scorer, args.seed, args.steps, args.passes, mismatch.progress)
    slot, routed_passes, raising, equal = order.polish(scorer, slot, args.passes,
                                                       mismatch.progress)
    found = order.Search(order.ROUTED_SEARCH, found.seed, found.steps, found.passes,
                         found.swaps, raising, equal, routed_passes)
    score = scorer.routed(slot)
    text = order.placement_file(scorer, slot, score, found, place_command(args), name,
                                args.place)
    print(order.report(score, found))
    mismatch.write_atomic(out, text)
    print(f"wrote {out}")
    return 0


def check_placement(args):
    data, scorer, slot, recorded = order.load_placement(args.check)
    score = scorer.routed(slot)
    print(order.report(score))
    now = score.key()
    names = ("tracks over", "ohm over", "primary", "rms")
    print("score now " + ", ".join(f"{n} {v:.6g}" for n, v in zip(names, now)))
    print("recorded  " + ", ".join(f"{n} {v:.6g}" for n, v in zip(names, recorded)))
    if order.compare(now, recorded) > 0:
        raise OrderError(f"the score of {args.check} rose above the one recorded in it")
    print(f"{args.check}: the score is not above the recorded one")
    return 0


def add_check_layout_options(parser):
    parser.add_argument("gds", type=Path, metavar="GDS", help="layout to check")
    parser.add_argument("--placement", type=Path, required=True,
                        help="placement the row was drawn from; only its [row] strips are read")
    parser.add_argument("--cell", help="cell to check, flattened (default the only top cell)")


def check_layout(args):
    result = layoutcheck.check(args.gds, args.placement, args.cell)
    print(layoutcheck.report(result))
    return 0


RUNNERS = {"fit-mismatch": (add_fit_options, fit_mismatch),
           "order": (add_order_options, order_units),
           "size": (add_size_options, size_block),
           "emit": (add_emit_options, emit_views),
           "check-layout": (add_check_layout_options, check_layout)}


def build_parser():
    parser = argparse.ArgumentParser(
        prog="jeslad",
        description="Sizes a segmented resistor DAC from its matching budget.",
    )
    parser.add_argument("--version", action="version", version=f"jeslad {__version__}")
    commands = parser.add_subparsers(dest="command", metavar="COMMAND")
    for name, purpose in COMMANDS:
        command = commands.add_parser(name, help=purpose, description=purpose)
        if name in RUNNERS:
            RUNNERS[name][0](command)
    return parser


def main(argv=None):
    parser = build_parser()
    # an unbuilt command takes no options yet, so whatever follows its name is left unread
    args, rest = parser.parse_known_args(argv)
    if args.command is None:
        parser.print_usage(sys.stderr)
        print("jeslad: error: a command is required, one of: "
              + ", ".join(name for name, _ in COMMANDS), file=sys.stderr)
        return 2
    if args.command not in RUNNERS:
        print(f"jeslad {args.command}: not built yet", file=sys.stderr)
        return NOT_BUILT
    if rest:
        parser.error(f"unrecognized arguments: {' '.join(rest)}")
    try:
        return RUNNERS[args.command][1](args)
    except (FitError, SizeError, NetworkError, EmitError, OrderError, LayoutError) as error:
        print(f"jeslad {args.command}: error: {error}", file=sys.stderr)
        return FAILED


if __name__ == "__main__":
    raise SystemExit(main())
