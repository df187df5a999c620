"""Types out the inputs of the settling post script's tests at VREF = 1.8 V: ends.data, OUT at
codes 0 and 1023, and clean.data, a run whose steps between 256 and 768 settle with a 10 ns time
constant on a 2.5 ns grid. Every other file holds one fault. This script writes every .data file
here, so change it and run it from this folder rather than editing them."""

import math
from pathlib import Path

VREF = 1.8
LSB = VREF / 1024
TAU_NS = 10.0
# D9 ramps over 100 ps at 5 and 255 ns, as in the deck
TIMES_NS = sorted({2.5 * k for k in range(203)} | {5.1, 255.1})
UP_NS, DOWN_NS = 5.05, 255.05


def d9(t):
    return VREF if 5.1 <= t <= 255.0 else 0.0


def vout(t):
    if t < UP_NS:
        return 256 * LSB
    if t < DOWN_NS:
        return 768 * LSB - 512 * LSB * math.exp(-(t - UP_NS) / TAU_NS)
    return 256 * LSB + 512 * LSB * math.exp(-(t - DOWN_NS) / TAU_NS)


def row(t, out, data):
    return f" {t * 1e-9:.12e}  {out:.12e}  {data:.12e}"


def rows(times=TIMES_NS, out=vout, data=d9):
    return [row(t, out(t), data(t)) for t in times]


def write(name, lines, header=" time v(out) v(d9)"):
    Path(name).write_text("\n".join([header] + lines) + "\n")


write("ends.data", [" 0.000000000000e+00  0.000000000000e+00",
                    f" 1.000000000000e+00  {1023 * LSB:.12e}"], header=" v-sweep v(out)")
write("clean.data", rows())

# the sweep stopped after code 0
write("ends_short.data", [" 0.000000000000e+00  0.000000000000e+00"], header=" v-sweep v(out)")

# the last line cut after its time
lines = rows()
lines[-1] = lines[-1].split()[0]
write("cut_line.data", lines)

# the run stops 15 ns into the second hold, with OUT far from 256
write("cut_hold.data", rows([t for t in TIMES_NS if t <= 270.0]))

# one output that ngspice could not solve, at 100 ns
lines = rows()
index = TIMES_NS.index(100.0)
lines[index] = row(100.0, math.nan, VREF)
write("nan.data", lines)

# letters where a number belongs, at 150 ns
lines = rows()
index = TIMES_NS.index(150.0)
lines[index] = lines[index].replace("e-07", "e-O7", 1)
write("garbled.data", lines)

# D8 written where D9 belongs
write("header.data", rows(), header=" time v(out) v(d8)")

# D9 rises and stays high
write("one_edge.data", rows(data=lambda t: VREF if t >= 5.1 else 0.0))

# D9 falls first, from 768 to 256 and back
write("falling_first.data", rows(out=lambda t: 1024 * LSB - vout(t),
                                 data=lambda t: VREF - d9(t)))

# OUT never leaves code 256
write("flat.data", rows(out=lambda t: 256 * LSB))
