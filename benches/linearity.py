#!/usr/bin/env python3
"""The post script of the dac10 linearity bench and the arithmetic that judges a transfer.

`linearity.py post` runs in $SIGNOFF_DIR after each run of benches/linearity.sp. It reads the
output voltage and the VREF source current that the deck wrote for every code, prints DNL and INL
against the endpoint line, the steps that do not rise and the highest VREF current, and keeps
every code's figures in linearity_codes.csv for the commands that gather mismatch samples.
"""

import math
import os
import sys
from pathlib import Path

DATA_FILE = "linearity.data"
CODES_FILE = "linearity_codes.csv"
COLUMNS = ["v-sweep", "v(out)", "v(vref)", "i(vvref)"]
CODES = 1024
INL_LIMIT = 1.0
# a written code may sit this far from its integer
CODE_SLACK = 1e-6


class BenchError(Exception):
    """A run that cannot be judged, with the reason."""


def read_data(path, count=CODES, point="code", points="codes"):
    """Output voltage and VREF source current at every point of the sweep, from the deck's wrdata
    file. The sweep runs over the codes from 0, or over another deck's count of points."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {Path(path).name}: {error.strerror}")
    name = Path(path).name
    if lines[0].split() != COLUMNS:
        raise BenchError(f"{name} does not start with the header {' '.join(COLUMNS)}")

    codes, vout, current = [], [], []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(COLUMNS):
            raise BenchError(f"{name} line {number} has {len(words)} values of {len(COLUMNS)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{name} line {number} is garbled: {line.strip()}")
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"{name} line {number} holds a value that is not finite: "
                             f"{line.strip()}")
        codes.append(row[0])
        vout.append(row[1])
        current.append(row[3])

    if len(codes) != count:
        raise BenchError(f"{name} holds {len(codes)} {points} of {count}")
    for k, code in enumerate(codes):
        if abs(code - k) > CODE_SLACK:
            raise BenchError(f"{name} holds {point} {code:g} where {point} {k} belongs")
    return vout, current


def held(vout, codes):
    """The codes that vout holds, every code from 0 unless others are given."""
    return range(len(vout)) if codes is None else codes


def judged(codes):
    """Positions in codes of each step that is judged, the step into a code whose code below is
    held too."""
    return [i for i in range(1, len(codes)) if codes[i] - codes[i - 1] == 1]


def endpoint_lsb(vout, codes=None):
    codes = held(vout, codes)
    lsb = (vout[-1] - vout[0]) / (codes[-1] - codes[0])
    if not lsb > 0:
        raise BenchError(f"the endpoint LSB is {lsb:.6g} V, so the output does not rise "
                         "from the first code to the last")
    return lsb


def dnl(vout, codes=None):
    """DNL of each judged step, in endpoint LSB. With every code held, that is the step into
    each code from 1 on."""
    codes = held(vout, codes)
    lsb = endpoint_lsb(vout, codes)
    return [(vout[k] - vout[k - 1]) / lsb - 1 for k in judged(codes)]


def inl(vout, codes=None):
    """INL of every code held against the line through the first and last, in endpoint LSB."""
    codes = held(vout, codes)
    lsb = endpoint_lsb(vout, codes)
    return [(vout[k] - vout[0]) / lsb - (codes[k] - codes[0]) for k in range(len(vout))]


def reversals(vout, codes=None):
    """Judged steps that do not rise; a flat step counts."""
    return sum(1 for k in judged(held(vout, codes)) if vout[k] <= vout[k - 1])


def iref_ua(current):
    """Current out of VREF in uA. The source's own current flows into its positive pin, so it
    reads negative while VREF supplies the DAC."""
    return [-value * 1e6 for value in current]


def inl_ok(values, limit=INL_LIMIT):
    return int(all(abs(value) <= limit for value in values))


def figures(vout, current):
    """The printed figures of one transfer."""
    steps, levels, supplied = dnl(vout), inl(vout), iref_ua(current)
    return {"dnl_max": max(steps),
            "dnl_min": min(steps),
            "inl_max": max(levels),
            "inl_min": min(levels),
            "reversals": reversals(vout),
            "iref_max_ua": max(supplied),
            "inl_ok": inl_ok(levels)}


def write_codes(path, vout, steps, levels, supplied):
    """Every code's output, DNL, INL and VREF current. Code 0 has no step into it, so its DNL
    is left empty."""
    try:
        with open(path, "w") as out:
            out.write("code,vout,dnl,inl,iref_ua\n")
            for k in range(len(vout)):
                step = f"{steps[k - 1]:.9g}" if k else ""
                out.write(f"{k},{vout[k]:.12e},{step},{levels[k]:.9g},{supplied[k]:.9g}\n")
    except OSError as error:
        raise BenchError(f"cannot write {Path(path).name}: {error.strerror}")


def post(folder):
    folder = Path(folder)
    vout, current = read_data(folder / DATA_FILE)
    found = figures(vout, current)
    steps, levels = dnl(vout), inl(vout)
    write_codes(folder / CODES_FILE, vout, steps, levels, iref_ua(current))

    for name in ("dnl_max", "dnl_min", "inl_max", "inl_min", "iref_max_ua"):
        print(f"{name} = {found[name]:.6g}")
    for name in ("reversals", "inl_ok"):
        print(f"{name} = {found[name]}")
    print(f"* dnl_max at the step into code {steps.index(found['dnl_max']) + 1}, "
          f"dnl_min at the step into code {steps.index(found['dnl_min']) + 1}")
    print(f"* inl_max at code {levels.index(found['inl_max'])}, "
          f"inl_min at code {levels.index(found['inl_min'])}")


def main(argv):
    try:
        if argv != ["post"]:
            print("usage: linearity.py post", file=sys.stderr)
            return 2
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set")
        post(folder)
    except BenchError as error:
        print(f"linearity.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
