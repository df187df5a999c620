"""The jeslad command line.

Each subcommand of the tool has its own parser here. A command whose model is not
written yet still parses its name, refuses to run and exits non-zero, so that a make
rule or script that calls it stops rather than going on without its output.
"""

import argparse
import sys

from jeslad import __version__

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


def build_parser():
    parser = argparse.ArgumentParser(
        prog="jeslad",
        description="Sizes a segmented resistor DAC from its matching budget.",
    )
    parser.add_argument("--version", action="version", version=f"jeslad {__version__}")
    commands = parser.add_subparsers(dest="command", metavar="COMMAND")
    for name, purpose in COMMANDS:
        commands.add_parser(name, help=purpose, description=purpose)
    return parser


def main(argv=None):
    parser = build_parser()
    # an unbuilt command takes no options yet, so whatever follows its name is left unread
    args, _ = parser.parse_known_args(argv)
    if args.command is None:
        parser.print_usage(sys.stderr)
        print("jeslad: error: a command is required, one of: "
              + ", ".join(name for name, _ in COMMANDS), file=sys.stderr)
        return 2
    print(f"jeslad {args.command}: not built yet", file=sys.stderr)
    return NOT_BUILT


if __name__ == "__main__":
    raise SystemExit(main())
