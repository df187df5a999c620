"""Types out the inputs of the glitch post script's tests at VREF = 1.8 V: clean.data, a run whose
carry 511 to 512 and back settles with a 10 ns time constant and no excursion, every bit and leg
switching with D9 on a 2.5 ns grid. Every other file holds one fault. This script writes every
.data file here, so change it and run it from this folder rather than editing them."""

import math
from pathlib import Path

VREF = 1.8
LSB = VREF / 1024
TAU_NS = 10.0
# every D input ramps over 100 ps at 5 and 155 ns, as in the deck, and OUT holds still until
# the ramp ends
TIMES_NS = sorted({2.5 * k for k in range(123)} | {5.1, 155.1})
HEADER = (" time v(out) v(d9) v(vref) v(xdut.leg3) v(xdut.bit6) v(xdut.bit5) v(xdut.bit4)"
          " v(xdut.bit3) v(xdut.bit2) v(xdut.bit1) v(xdut.bit0) v(xdut.leg0) v(xdut.leg1)"
          " v(xdut.leg2) v(xdut.leg4) v(xdut.leg5) v(xdut.leg6)")


def d9(t):
    return VREF if 5.1 <= t <= 155.0 else 0.0


def rise(t):
    return 512 * LSB - LSB * math.exp(-(t - 5.1) / TAU_NS)


def vout(t):
    if t < 5.1:
        return 511 * LSB
    if t < 155.1:
        return rise(min(t, 155.0))
    return 511 * LSB + (rise(155.0) - 511 * LSB) * math.exp(-(t - 155.1) / TAU_NS)


def row(t, out, data):
    # leg 3 follows D9, bits 6 to 0 its complement, legs 0 to 2 stay on and legs 4 to 6 off
    values = [out, data, VREF, data] + [VREF - data] * 7 + [VREF] * 3 + [0.0] * 3
    return f" {t * 1e-9:.12e} " + " ".join(f"{value:.12e}" for value in values)


def rows(times=TIMES_NS, out=vout, data=d9):
    return [row(t, out(t), data(t)) for t in times]


def write(name, lines, header=HEADER):
    Path(name).write_text("\n".join([header] + lines) + "\n")


write("clean.data", rows())

# the last line cut after its third value
lines = rows()
lines[-1] = " ".join(lines[-1].split()[:3])
write("cut_line.data", lines)

# the run stops 15 ns into the second hold
write("cut_hold.data", rows([t for t in TIMES_NS if t <= 170.0]))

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

# leg 4 probed where leg 3 belongs
write("header.data", rows(), header=HEADER.replace("leg3", "leg4"))

# D9 rises and stays high
write("one_edge.data", rows(data=lambda t: VREF if t >= 5.1 else 0.0))

# D9 falls first, from 512 to 511 and back
write("falling_first.data", rows(out=lambda t: 1023 * LSB - vout(t),
                                 data=lambda t: VREF - d9(t)))

# OUT held at 511 through both edges
write("flat.data", rows(out=lambda t: 511 * LSB))
