"""The network model against ngspice on a netlist typed out apart from it."""

import os
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import ROOT, need
from jeslad import kit, network

CASES = ROOT / "tests" / "cases"
SCRIPT = CASES / "dac_network_netlist.py"
NETLIST = CASES / "dac10_network.spice"
BITS, THERM = 10, 3
SIZING = tomllib.loads((ROOT / "design" / "dac10" / "sizing.toml").read_text())
W, L = SIZING["unit"]["w_um"], SIZING["unit"]["l_um"]
ALLOCATION = network.Allocation(SIZING["allocation"]["top_bit_units"],
                                SIZING["allocation"]["branch_units"])
RON = 20.0
# The outputs are compared at a Ron far above the switch's own, because at 20 ohm a leg switch
# with the wrong number of copies moves OUT by less than the tolerance.
RON_HIGH = 2000.0
VREF = 1.8
LSB = VREF / 2 ** BITS
CODES = (0, 1, 63, 64, 127, 128, 255, 256, 511, 512, 767, 768, 895, 1022, 1023)
STEP = (256, 768)
C_OUT = 1e-12
MAX_STEP = 0.05e-9

SWITCH = re.compile(r"^\.param b_(leg|bit)(\d+)=0$", re.M)
POINT = re.compile(r"^code (\d+)\s*\nv\(out\) = (\S+)$", re.M)


def generate(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True,
                          check=True).stdout


def switches(text):
    """(param, kind, index) of every switch that the code drives."""
    return [(f"b_{kind}{index}", kind, int(index)) for kind, index in SWITCH.findall(text)]


def high(kind, index, code, ladder):
    if kind == "leg":
        return int(code >> ladder > index)
    return (code >> index) & 1


def run(deck, folder):
    """One ngspice run of deck in folder with the kit's settings; its output."""
    need("ngspice")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spinit() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines() if re.match(r"\s*error\b", line, re.I)]
    assert result.returncode == 0 and not errors, output[-2000:]
    return output


def operating_points(text, codes, ladder, folder):
    """v(out) of the netlist at each code, from one deck that sets the switches in a loop."""
    body = []
    for param, kind, index in switches(text):
        if kind == "leg":
            body.append(f"let bit = floor($code / {2 ** ladder}) gt {index}")
        else:
            body.append(f"let bit = floor($code / {2 ** index}) "
                        f"- 2 * floor($code / {2 ** (index + 1)})")
        body.append(f"alterparam {param} = $&bit")
    control = [".control", "set numdgt=12", f"alterparam ron={RON_HIGH}", f"alterparam vref={VREF}",
               f"foreach code {' '.join(map(str, codes))}", *body, "reset", "op",
               "echo code $code", "print v(out)", "end", ".endc", ".end"]
    deck = "\n".join(kit.header(kit.CORNERS[0]) + [text] + control) + "\n"
    output = run(deck, folder)
    return {int(code): float(volts) for code, volts in POINT.findall(output)}


@pytest.fixture(scope="module")
def unit(tmp_path_factory):
    folder = tmp_path_factory.mktemp("unit")
    return kit.unit_tables(kit.CORNERS[0], ["res_high_po"], {"res_high_po": [W]}, (10.0, 100.0),
                           folder)[0]


def test_netlist_is_current():
    """The committed netlist is what the script writes now."""
    assert generate() == NETLIST.read_text()


def test_netlist_has_every_unit():
    """As many kit units as the dac10 sizing's network, and one parameter for each switch."""
    text = NETLIST.read_text()
    net = network.segmented(BITS, THERM, ALLOCATION)
    units = re.findall(r"^x\S+ \S+ \S+ 0 sky130_fd_pr__res_high_po ", text, re.M)
    assert len(units) == net.units == SIZING["allocation"]["units"]
    assert f".param unit_w={W:g} unit_l={L:g}" in text
    assert len(switches(text)) == len(net.switches) - 1


def test_outputs_match_ngspice(unit, tmp_path):
    """v(out) of the netlist in ngspice at tt and 27 C is the model's within 0.01 LSB."""
    net = network.segmented(BITS, THERM, ALLOCATION)
    r = unit.resistance(L, 27)
    model = network.solve(net, r, RON_HIGH, RON_HIGH, VREF, codes=CODES, adjoint=False).out
    spice = operating_points(NETLIST.read_text(), CODES, BITS - THERM, tmp_path)

    assert sorted(spice) == sorted(CODES)
    errors = np.array([spice[code] - volts for code, volts in zip(CODES, model)]) / LSB
    assert np.max(np.abs(errors)) < 0.01, dict(zip(CODES, errors.round(4)))


def test_small_case_matches_at_every_code(unit, tmp_path):
    """The script's smaller network agrees with the model's at all of its codes."""
    bits, therm = 5, 2
    text = generate("--bits", str(bits), "--therm", str(therm), "--branch", "2", "--top", "8")
    net = network.segmented(bits, therm, network.Allocation(8, 4))
    codes = range(2 ** bits)
    model = network.solve(net, unit.resistance(L, 27), RON_HIGH, RON_HIGH, VREF,
                           adjoint=False).out
    spice = operating_points(text, codes, bits - therm, tmp_path)

    assert len(re.findall(r"^x", text, re.M)) == net.units
    assert sorted(spice) == list(codes)
    errors = np.array([spice[code] for code in codes]) - model
    assert np.max(np.abs(errors)) < 0.01 * VREF / 2 ** bits


def settle(time, volts, final, band):
    """Last time, interpolated, that |volts - final| exceeds band."""
    error = np.abs(volts - final)
    i = np.nonzero(error > band)[0][-1]
    return time[i] + (error[i] - band) / (error[i] - error[i + 1]) * (time[i + 1] - time[i])


def test_settling_matches_transient(unit, tmp_path):
    """Settling from code 256 to 768 into 1 pF, model against an ngspice transient, within 5 %."""
    start, end = STEP
    band = 0.5 * LSB
    net = network.segmented(BITS, THERM, ALLOCATION)
    r = unit.resistance(L, 27)
    capacitance = network.Capacitance(unit=unit.capacitance(L, 27), out=C_OUT)
    model = network.settling_time(net, r, RON, RON, VREF, capacitance, start, end, band)
    final = network.solve(net, r, RON, RON, VREF, codes=[end], adjoint=False).out[0]

    # switches step at t = 0
    text = NETLIST.read_text()
    ladder = BITS - THERM
    for param, kind, index in switches(text):
        name = param[2:]
        levels = [VREF * high(kind, index, code, ladder) for code in STEP]
        text, count = re.subn(rf"^(vdrv_{name} drv_{name} 0) .*$",
                              rf"\1 pwl(0 {levels[0]} 1p {levels[1]})", text, flags=re.M)
        assert count == 1
    stop = 2 * model
    control = [".control", "set numdgt=12", "set wr_singlescale", f"alterparam ron={RON}",
               "reset", f"tran {MAX_STEP} {stop} 0 {MAX_STEP}", "wrdata out.txt v(out)",
               ".endc", ".end"]
    deck = "\n".join(kit.header(kit.CORNERS[0]) + [text, f"cout out 0 {C_OUT}"] + control) + "\n"
    run(deck, tmp_path)
    time, volts = np.loadtxt(tmp_path / "out.txt", unpack=True)

    assert np.max(np.diff(time)) <= MAX_STEP * 1.001
    assert abs(volts[-1] - final) < 0.01 * LSB
    spice = settle(time, volts, volts[-1], band)
    assert abs(model / spice - 1) < 0.05, (model, spice)
