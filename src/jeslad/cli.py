"""The jeslad command line.

Each subcommand of the tool has its own parser here. A command whose model is not
written yet still parses its name, refuses to run and exits non-zero, so that a make
rule or script that calls it stops rather than going on without its output.
"""

import argparse
import os
import shlex
import sys
from pathlib import Path

from jeslad import __version__, mismatch
from jeslad.mismatch import FitError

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


RUNNERS = {"fit-mismatch": (add_fit_options, fit_mismatch)}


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
    except FitError as error:
        print(f"jeslad {args.command}: error: {error}", file=sys.stderr)
        return FAILED


if __name__ == "__main__":
    raise SystemExit(main())
