"""Types out the bad inputs of the linearity post script's short form: an ideal transfer at
VREF = 1.024 V, 1 mV a code, at each code of the bench's set, with one fault in each file. Run it
from this folder to write them again."""

import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[3] / "benches" / "linearity.py"
SPEC = importlib.util.spec_from_file_location("linearity", SCRIPT)
linearity = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(linearity)

HEADER = " v-sweep v(out) v(vref) i(vvref)"


def lines(codes=linearity.SET):
    return [f" {index} {code / 1000:g} 1.024 -1e-4" for index, code in enumerate(codes)]


def write(name, rows):
    Path(name).write_text("\n".join([HEADER] + rows) + "\n")


# the last code missing
write("short.data", lines(linearity.SET[:-1]))

# one output that ngspice could not solve, at code 512
rows = lines()
index = linearity.SET.index(512)
rows[index] = f" {index} nan 1.024 -1e-4"
write("nan.data", rows)

# letters where a number belongs, at code 320
rows = lines()
index = linearity.SET.index(320)
rows[index] = f" {index} 0.32O 1.024 -1e-4"
write("garbled.data", rows)
