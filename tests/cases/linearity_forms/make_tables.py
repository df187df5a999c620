"""Types out tables of the linearity bench's runs, as `linearity.py table` writes them, for the
reader's tests: good.csv, two full runs of a DAC with a bowed transfer, and copies with one fault
each. Run it from this folder to write them again."""

import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[3] / "benches" / "linearity.py"
SPEC = importlib.util.spec_from_file_location("linearity", SCRIPT)
linearity = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(linearity)

HEADER = linearity.TABLE_HEADER


def row(run, vref, bow):
    lsb = vref / 1024
    vout = [lsb * (code + bow * code * (1023 - code) / 1023 ** 2 * 4) for code in range(1024)]
    current = [-(100e-6 + 1e-8 * code) for code in range(1024)]
    found = linearity.full_figures(vout, current)[0]
    found["dnl_min"] = -0.0366
    return ([run, "full"] + [f"{found[name]:.9g}" for name in linearity.FIGURES]
            + [f"{vout[code]:.12e}" for code in linearity.SET]
            + [f"{current[code]:.9e}" for code in linearity.SET])


def write(name, rows, header=HEADER):
    lines = ["# typed out by make_tables.py", ",".join(header)] + [",".join(r) for r in rows]
    Path(name).write_text("\n".join(lines) + "\n")


good = [row("tt_temp_27", 1.8, 0.2), row("tt_temp_27_vref_1.4", 1.4, 0.3)]
write("good.csv", good)
write("header.csv", good, HEADER[:-1])
garbled = [list(r) for r in good]
garbled[1][5] = "0.0O1"
write("garbled.csv", garbled)
write("short_row.csv", [good[0], good[1][:-1]])
nan = [list(r) for r in good]
nan[0][12] = "nan"
write("nan.csv", nan)
write("repeated.csv", [good[0], good[0]])
write("empty.csv", [])
