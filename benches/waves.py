"""What the dac10 benches in time share: reading the columns that a deck writes with wrdata, the
edges of a data input and the values of a waveform between its points.

The settling, glitch and drift scripts import it from benches/. Every reader fails with the
file's name and line on a missing file, another header, a short or garbled line or a value that is
not finite, so a run that cannot be judged never gives a figure.
"""

import math
import os
import sys
from pathlib import Path

# the last hold of a run must last this share of the one before it, or the run stopped early
HOLD_SHARE = 0.99


class BenchError(Exception):
    """A run that cannot be judged, with the reason."""


def read_columns(path, header, least=1, most=None):
    """Each column of a wrdata file under its header, as lists of floats."""
    name = Path(path).name
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {name}: {error.strerror}")
    if lines[0].split() != header:
        raise BenchError(f"{name} does not start with the header {' '.join(header)}")

    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise BenchError(f"{name} line {number} has {len(words)} values of {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{name} line {number} is garbled: {line.strip()}")
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"{name} line {number} holds a value that is not finite: "
                             f"{line.strip()}")
        for column, value in zip(columns, row):
            column.append(value)

    count = len(columns[0])
    if count < least or (most is not None and count > most):
        wanted = str(least) if most == least else f"at least {least}"
        raise BenchError(f"{name} holds {count} rows where it needs {wanted}")
    return columns


def read_transient(path, header):
    """Columns of a transient whose first column is time, which must rise at every point."""
    columns = read_columns(path, header, least=3)
    time = columns[0]
    for k in range(1, len(time)):
        if not time[k] > time[k - 1]:
            raise BenchError(f"{Path(path).name} line {k + 2}: time {time[k]:g} s does not "
                             f"follow {time[k - 1]:g} s")
    return columns


def crossings(time, values, level):
    """(time, +1 or -1) at each crossing of level, linear between points."""
    found = []
    for k in range(1, len(time)):
        a, b = values[k - 1] - level, values[k] - level
        if (a < 0) != (b < 0):
            at = time[k - 1] + (time[k] - time[k - 1]) * a / (a - b)
            found.append((at, 1 if b >= 0 else -1))
    return found


def data_edges(time, values, senses, name):
    """Times of a data input's edges at half its swing, which must run in the order of senses."""
    low, high = min(values), max(values)
    if not high - low > 0.5:
        raise BenchError(f"{name} swings {high - low:.3g} V, so it has no edges")
    found = crossings(time, values, (low + high) / 2)
    if [sense for _, sense in found] != list(senses):
        words = {1: "rise", -1: "fall"}
        raise BenchError(f"{name} has the edges {', '.join(words[s] for _, s in found) or 'none'}"
                         f" where the deck steps {', '.join(words[s] for s in senses)}")
    return [at for at, _ in found]


def hold_ends(time, edges, name):
    """The end of each edge's hold: the next edge, and for the last edge the end of the run,
    given as infinity. The last hold must last as long as the one before it."""
    ends = edges[1:] + [time[-1]]
    holds = [end - start for start, end in zip(edges, ends)]
    if len(holds) > 1 and holds[-1] < HOLD_SHARE * holds[-2]:
        raise BenchError(f"{name} stops {holds[-1] * 1e9:.4g} ns into the last hold, where the "
                         f"one before lasts {holds[-2] * 1e9:.4g} ns")
    return edges[1:] + [math.inf]


def value_at(time, values, at):
    """The waveform at a time within its span, linear between points."""
    if not time[0] <= at <= time[-1]:
        raise BenchError(f"{at:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    for k in range(1, len(time)):
        if time[k] >= at:
            share = (at - time[k - 1]) / (time[k] - time[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def window(time, start, end):
    """Indices of the points from the last at or before start to the last before end."""
    first = max(k for k in range(len(time)) if time[k] <= start)
    last = max(k for k in range(len(time)) if time[k] < end)
    if last - first < 2:
        raise BenchError(f"the run holds {last - first + 1} points from {start:g} to {end:g} s")
    return first, last


def run_post(argv, script, post):
    """The command line of a bench script: `post` judges the run in $SIGNOFF_DIR."""
    if argv != ["post"]:
        print(f"usage: {script} post", file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set")
        post(folder)
    except BenchError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    return 0
