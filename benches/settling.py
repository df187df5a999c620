#!/usr/bin/env python3
"""Judges a run of benches/settling.sp: the time from each D9 edge until OUT stays within half an
LSB of the value it holds at the end of the step.

The LSB is the endpoint LSB of the linearity bench, (OUT at 1023 - OUT at 0) / 1023, from the two
operating points that the deck takes first. An edge that leaves the band in the last fifth of its
hold has not settled, and its figure is the whole hold.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import (BenchError, data_edges, hold_ends, read_columns, read_transient,  # noqa: E402
                   run_post, value_at, window)

ENDS_FILE = "settling_ends.data"
TRAN_FILE = "settling.data"
ENDS_HEADER = ["v-sweep", "v(out)"]
TRAN_HEADER = ["time", "v(out)", "v(d9)"]
# 256 to 768 is D9 rising, 768 to 256 D9 falling
EDGES = {"up": 1, "down": -1}
STEP_LSB = 512
# an edge that moves OUT by less than half the step or more than one and a half did not step
# those codes; one that moves less than the whole step is judged and has not settled
STEP_SHARE = 0.5
BAND_LSB = 0.5
UNSETTLED_SHARE = 0.8


def endpoint_lsb(code, vout):
    """The linearity bench's LSB from OUT at codes 0 and 1023."""
    if code != [0.0, 1.0]:
        raise BenchError(f"{ENDS_FILE} holds the points {code} where the deck sweeps 0 and 1")
    lsb = (vout[1] - vout[0]) / 1023
    if not lsb > 0:
        raise BenchError(f"the endpoint LSB is {lsb:.6g} V, so OUT does not rise from code 0 "
                         "to 1023")
    return lsb


def settle(time, vout, start, end, band):
    """(seconds, settled) from start until vout last leaves the band around its value at the
    last point before end. An edge whose last exit falls in the last fifth of the time to end
    has not settled, and then the time to end is returned."""
    first, last = window(time, start, end)
    final = vout[last]
    excess = [abs(vout[k] - final) - band for k in range(first, last + 1)]
    outside = [k for k, value in enumerate(excess) if value > 0]
    if not outside:
        return 0.0, True
    k = outside[-1]
    t0, t1 = time[first + k], time[first + k + 1]
    at = t0 + (t1 - t0) * excess[k] / (excess[k] - excess[k + 1])
    seconds = max(at - start, 0.0)
    hold = time[last] - start
    if seconds > UNSETTLED_SHARE * hold:
        return hold, False
    return seconds, True


def figures(folder):
    """Name -> value of each printed figure, and the notes on edges that did not settle."""
    code, vout_ends = read_columns(Path(folder) / ENDS_FILE, ENDS_HEADER, least=2, most=2)
    lsb = endpoint_lsb(code, vout_ends)
    time, vout, d9 = read_transient(Path(folder) / TRAN_FILE, TRAN_HEADER)
    edges = data_edges(time, d9, list(EDGES.values()), f"D9 in {TRAN_FILE}")

    found, notes = {}, []
    ends = hold_ends(time, edges, TRAN_FILE)
    for name, start, end in zip(EDGES, edges, ends):
        step = abs(vout[window(time, start, end)[1]] - value_at(time, vout, start)) / lsb
        if abs(step - STEP_LSB) > STEP_SHARE * STEP_LSB:
            raise BenchError(f"OUT moves {step:.4g} LSB at the step {name}, where the deck "
                             f"steps {STEP_LSB}")
        seconds, settled = settle(time, vout, start, end, BAND_LSB * lsb)
        found[f"t_settle_{name}_ns"] = seconds * 1e9
        if not settled:
            notes.append(f"the step {name} did not settle within its {seconds * 1e9:.4g} ns hold")
    found["t_settle_ns"] = max(found[f"t_settle_{name}_ns"] for name in EDGES)
    found["lsb_mv"] = lsb * 1e3
    return found, notes


def post(folder):
    found, notes = figures(folder)
    for note in notes:
        print(f"settling.py: {note}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(run_post(sys.argv[1:], "settling.py", post))
