#!/usr/bin/env python3
"""Judges a run of benches/drift.sp: the full-scale output's change from -40 to 125 C, over the
output at 27 C and the 165 C between, in ppm/C. It also prints the VREF current at -40 and
125 C, which at code 1023 flows through the termination's NMOS."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import BenchError, read_columns, run_post  # noqa: E402

SPAN_FILE = "drift.data"
ROOM_FILE = "drift_27.data"
HEADER = ["temp-sweep", "v(out)", "v(vref)", "i(vvref)"]
COLD, ROOM, HOT = -40.0, 27.0, 125.0


def drift(cold, room, hot):
    """ppm/C of full scale from its values at -40, 27 and 125 C."""
    if not room > 0:
        raise BenchError(f"the full-scale output at 27 C is {room:.6g} V")
    return (hot - cold) / room / (HOT - COLD) * 1e6


def outputs(path, temps):
    """OUT and the VREF source's current at each temperature that a sweep file must hold."""
    temp, vout, _, current = read_columns(path, HEADER, least=len(temps), most=len(temps))
    if temp != temps:
        raise BenchError(f"{Path(path).name} holds the temperatures {temp} where the deck "
                         f"sweeps {temps}")
    return vout, current


def figures(folder):
    (cold, hot), (cold_current, hot_current) = outputs(Path(folder) / SPAN_FILE, [COLD, HOT])
    (room,), _ = outputs(Path(folder) / ROOM_FILE, [ROOM])
    # ngspice gives the current into the source's positive end, so VREF supplies -i(vvref)
    return {"fs_drift_ppm_per_c": drift(cold, room, hot),
            "fs_change_uv": (hot - cold) * 1e6,
            "iref_cold_ua": -cold_current * 1e6,
            "iref_hot_ua": -hot_current * 1e6}


def post(folder):
    for name, value in figures(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(run_post(sys.argv[1:], "drift.py", post))
