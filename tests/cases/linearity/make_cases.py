"""Types out the bad inputs of the linearity post script: an ideal transfer at VREF = 1.024 V,
1 mV a code, with one fault in each file. Run it from this folder to write them again."""

from pathlib import Path

HEADER = " v-sweep v(out) v(vref) i(vvref)"


def lines(codes=range(1024)):
    return [f" {k} {k / 1000:g} 1.024 -1e-4" for k in codes]


def write(name, rows):
    Path(name).write_text("\n".join([HEADER] + rows) + "\n")


# the last code missing
write("short.data", lines(range(1023)))

# one output that ngspice could not solve
rows = lines()
rows[512] = " 512 nan 1.024 -1e-4"
write("nan.data", rows)

# letters where a number belongs
rows = lines()
rows[300] = " 300 0.3OO 1.024 -1e-4"
write("garbled.data", rows)
