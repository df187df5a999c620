#!/usr/bin/env python3
"""Judges a run of benches/glitch.sp: the glitch impulse of the major carry, 511 to 512 and back.

The impulse of an edge is the area that OUT spends outside the span between its value at the D9
edge and its value at the end of the edge's hold, both signs added, from the edge to the end of
the hold. A clean step of one LSB stays inside that span however slowly it settles, so only the
carry's disturbance counts. The script also prints the skew at the carry on the top cell (when
leg 3 crosses half VREF against the mean time of the seven bits, weighted as the ladder weighs
them), the deepest dip of legs 0 to 2 and the highest rise of legs 4 to 6, which hold still
across the carry unless the decoder's hazard pulses them, and the net area of OUT against its
final value, which the second calculation of the glitch checks.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import (BenchError, crossings, data_edges, hold_ends, read_transient,  # noqa: E402
                   run_post, value_at, window)

TRAN_FILE = "glitch.data"
BITS = [f"bit{k}" for k in range(6, -1, -1)]
# legs 0 to 2 stay on and legs 4 to 6 off across the carry, unless the decoder's hazard pulses
# them
HELD = ["leg0", "leg1", "leg2"]
IDLE = ["leg4", "leg5", "leg6"]
LEGS = ["leg3", *BITS, *HELD, *IDLE]
TRAN_HEADER = (["time", "v(out)", "v(d9)", "v(vref)"]
               + [f"v(xdut.{name})" for name in LEGS])
# 511 to 512 is D9 rising, 512 to 511 D9 falling
EDGES = {"up": 1, "down": -1}
# each edge must move OUT by one LSB of VREF / 1024 within this share, or the deck did not step
# those codes
STEP_SHARE = 0.5


def span_from(time, values, start, end):
    """Times and values from start, taken between points, to the last point before end."""
    first, last = window(time, start, end)
    return ([start] + time[first + 1:last + 1],
            [value_at(time, values, start)] + values[first + 1:last + 1])


def excess_area(time, values, low, high):
    """Integral of how far the waveform lies outside [low, high], linear between points, and
    the farthest it goes."""
    def part(a, b, span):
        # the area above zero of a line from a to b over span
        if a >= 0 and b >= 0:
            return (a + b) / 2 * span
        if a <= 0 and b <= 0:
            return 0.0
        top = max(a, b)
        return top * top / (abs(a) + abs(b)) / 2 * span

    area = 0.0
    for k in range(len(time) - 1):
        span = time[k + 1] - time[k]
        a, b = values[k], values[k + 1]
        # above high and below low are taken apart, so that a segment that crosses the whole
        # span counts both of its ends
        area += part(a - high, b - high, span) + part(low - a, low - b, span)
    peak = max(max(value - high, low - value, 0.0) for value in values)
    return area, peak


def impulse(time, vout, start, end):
    """(volt-seconds, peak volts) of OUT outside the span between its value at start and its
    value at the last point before end, from start on."""
    times, values = span_from(time, vout, start, end)
    low, high = min(values[0], values[-1]), max(values[0], values[-1])
    return excess_area(times, values, low, high)


def net_area(time, vout, start, end):
    """Volt-seconds of OUT against its value at the last point before end, from start on."""
    times, values = span_from(time, vout, start, end)
    final = values[-1]
    return sum((values[k] + values[k + 1] - 2 * final) / 2 * (times[k + 1] - times[k])
               for k in range(len(times) - 1))


def carry_skew(time, leg, bits, half, start, end):
    """Seconds from the bits' weighted mean crossing of half VREF to leg 3's, within a window."""
    def crossing(values, name):
        found = [at for at, _ in crossings(time, values, half) if start <= at < end]
        if len(found) != 1:
            raise BenchError(f"{name} crosses half VREF {len(found)} times after the edge at "
                             f"{start * 1e9:.4g} ns where it should once")
        return found[0]

    weights = [2 ** int(name[3:]) for name in BITS]
    mean = sum(w * crossing(values, name) for w, values, name in zip(weights, bits, BITS))
    return crossing(leg, "leg3") - mean / sum(weights)


def figures(folder):
    columns = read_transient(Path(folder) / TRAN_FILE, TRAN_HEADER)
    time, vout, d9, vref = columns[:4]
    nodes = dict(zip(LEGS, columns[4:]))
    edges = data_edges(time, d9, list(EDGES.values()), f"D9 in {TRAN_FILE}")
    half = vref[0] / 2
    lsb = vref[0] / 1024

    found = {}
    ends = hold_ends(time, edges, TRAN_FILE)
    for name, start, end in zip(EDGES, edges, ends):
        step = abs(vout[window(time, start, end)[1]] - value_at(time, vout, start)) / lsb
        if abs(step - 1) > STEP_SHARE:
            raise BenchError(f"OUT moves {step:.4g} LSB at the step {name}, where the deck "
                             "steps one")
        area, peak = impulse(time, vout, start, end)
        found[f"glitch_{name}_pvs"] = area * 1e12
        found[f"glitch_peak_{name}_mv"] = peak * 1e3
        found[f"glitch_net_{name}_pvs"] = net_area(time, vout, start, end) * 1e12
        found[f"carry_skew_{name}_ps"] = carry_skew(
            time, nodes["leg3"], [nodes[bit] for bit in BITS], half, start, end) * 1e12
        first, last = window(time, start, end)
        found[f"leg_dip_{name}_mv"] = max(vref[k] - nodes[leg][k] for leg in HELD
                                          for k in range(first, last + 1)) * 1e3
        found[f"leg_rise_{name}_mv"] = max(nodes[leg][k] for leg in IDLE
                                           for k in range(first, last + 1)) * 1e3
    found["glitch_area_pvs"] = max(found[f"glitch_{name}_pvs"] for name in EDGES)
    return found


def post(folder):
    for name, value in figures(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(run_post(sys.argv[1:], "glitch.py", post))
