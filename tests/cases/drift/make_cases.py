"""Types out the inputs of the drift post script's tests at VREF = 1.8 V: drift.data and
drift_27.data, a full scale of 1023/1024 VREF at 27 C that rises 10 ppm/C and a VREF current of
21 uA at 27 C that falls 0.05 % a degree, then one fault in each other file. This script writes
every .data file here, so change it and run it from this folder rather than editing them."""

from pathlib import Path

HEADER = " temp-sweep v(out) v(vref) i(vvref)"
ROOM = 1.8 * 1023 / 1024


def line(temp, out=None):
    out = ROOM * (1 + 10e-6 * (temp - 27)) if out is None else out
    # 21 uA from VREF at 27 C, falling 0.05 % a degree
    current = -21e-6 * (1 - 5e-4 * (temp - 27))
    return f" {temp:.15e}  {out:.15e}  1.800000000000000e+00  {current:.15e}"


def write(name, lines, header=HEADER):
    Path(name).write_text("\n".join([header] + lines) + "\n")


write("drift.data", [line(-40), line(125)])
write("drift_27.data", [line(27)])

# the sweep stopped after -40 C
write("short.data", [line(-40)])

# an output that ngspice could not solve at 125 C
write("nan.data", [line(-40), line(125, float("nan"))])

# letters where a number belongs
write("garbled.data", [line(-40), line(125).replace("e+00", "e+O0", 1)])

# a sweep of a source where the deck sweeps temperature
write("header.data", [line(-40), line(125)], header=" v-sweep v(out) v(vref) i(vvref)")

# the sweep from 0 C
write("temps.data", [line(0), line(125)])

# the operating point at 27 C missing
write("empty.data", [])
