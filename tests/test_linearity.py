"""The linearity post script on the full form: its arithmetic against hand calculations, a worst picked in both
orders, limits just past and just inside, inputs that must fail, and the deck's bit sources."""

import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, bench_deck, read_figures, run_ngspice

CASES = ROOT / "tests" / "cases" / "linearity"
SCRIPT = ROOT / "benches" / "linearity.py"
VREF = 1.8
LSB = VREF / 1024

SPEC = importlib.util.spec_from_file_location("linearity", SCRIPT)
linearity = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(linearity)
DATA_FILE = linearity.data_file("full")


def transfer(steps=None, offset=0.0):
    """Output at every code from step sizes in LSB, ideal where not given."""
    sizes = np.ones(1023)
    for index, size in (steps or {}).items():
        sizes[index - 1] = size
    return offset + LSB * np.concatenate([[0.0], np.cumsum(sizes)])


def write_data(folder, vout, current=None):
    current = np.full(len(vout), -100e-6) if current is None else current
    rows = [" v-sweep v(out) v(vref) i(vvref)"]
    rows += [f" {k} {v:.12e} {VREF} {i:.12e}" for k, (v, i) in enumerate(zip(vout, current))]
    (folder / DATA_FILE).write_text("\n".join(rows) + "\n")


def post(folder):
    """Run the post script in the folder: exit code, figures printed and stderr."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT), "post"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, read_figures(result.stdout), result.stderr


def judged(folder, vout, current=None):
    write_data(folder, vout, current)
    code, figures, errors = post(folder)
    assert code == 0, errors
    return figures


# the arithmetic, by hand

def test_hand_calculated():
    # codes 0 to 4 on a 0.25 V offset, every value exact in binary:
    #   endpoint LSB = (1.25 - 0.25) / 4 = 0.25 V
    #   steps 0.375, 0.125, 0.125, 0.375 V = 1.5, 0.5, 0.5, 1.5 LSB, so DNL 0.5, -0.5, -0.5, 0.5
    #   INL = (V(k) - 0.25) / 0.25 - k = 0, 1.5 - 1, 2 - 2, 2.5 - 3, 4 - 4 = 0, 0.5, 0, -0.5, 0
    #   i(vvref) of -2^-16, -2^-14, -2^-15, +2^-15, -2^-16 A reads 15625/1024, 15625/256,
    #   15625/512, -15625/512, 15625/1024 uA out of VREF, the highest 61.03515625 uA
    vout = [0.25, 0.625, 0.75, 0.875, 1.25]
    current = [-2 ** -16, -2 ** -14, -2 ** -15, 2 ** -15, -2 ** -16]
    assert linearity.endpoint_lsb(vout) == 0.25
    assert linearity.dnl(vout) == [0.5, -0.5, -0.5, 0.5]
    assert linearity.inl(vout) == [0.0, 0.5, 0.0, -0.5, 0.0]
    assert linearity.iref_ua(current) == [15.2587890625, 61.03515625, 30.517578125,
                                          -30.517578125, 15.2587890625]
    assert linearity.figures(vout, current) == {
        "dnl_max": 0.5, "dnl_min": -0.5, "inl_max": 0.5, "inl_min": -0.5,
        "reversals": 0, "iref_max_ua": 61.03515625, "inl_ok": 1}


# a wide and a narrow step in both orders, the endpoint LSB unchanged

@pytest.mark.parametrize("steps", [{300: 1.51, 301: 0.49}, {300: 0.49, 301: 1.51}])
def test_dnl_pair(tmp_path, steps):
    vout = transfer(steps)
    assert linearity.endpoint_lsb(vout) == pytest.approx(LSB, rel=1e-12)
    figures = judged(tmp_path, vout)
    assert figures["dnl_max"] == pytest.approx(0.51, abs=1e-6)
    assert figures["dnl_min"] == pytest.approx(-0.51, abs=1e-6)
    assert figures["reversals"] == 0


# an INL bow of ten steps up and ten back, just past and just inside 1 LSB either way

@pytest.mark.parametrize("bow, ok", [(1.01, 0), (-1.01, 0), (0.99, 1), (-0.99, 1)])
def test_inl_limit(tmp_path, bow, ok):
    steps = {k: 1 + bow / 10 for k in range(400, 410)}
    steps |= {k: 1 - bow / 10 for k in range(600, 610)}
    figures = judged(tmp_path, transfer(steps))
    assert figures["inl_max"] == pytest.approx(max(bow, 0), abs=1e-6)
    assert figures["inl_min"] == pytest.approx(min(bow, 0), abs=1e-6)
    assert figures["inl_ok"] == ok


def test_inl_at_the_limit_passes():
    assert linearity.inl_ok([0.0, 1.0, -1.0]) == 1
    assert linearity.inl_ok([0.0, 1.0 + 1e-9]) == 0


# reversals

def test_no_reversal(tmp_path):
    figures = judged(tmp_path, transfer(offset=3e-4))
    assert figures["reversals"] == 0
    assert figures["dnl_max"] == pytest.approx(0, abs=1e-6)
    assert figures["dnl_min"] == pytest.approx(0, abs=1e-6)
    assert figures["inl_ok"] == 1


def test_one_reversal(tmp_path):
    figures = judged(tmp_path, transfer({500: -0.2, 501: 2.2}))
    assert figures["reversals"] == 1
    assert figures["dnl_min"] == pytest.approx(-1.2, abs=1e-6)
    assert figures["dnl_max"] == pytest.approx(1.2, abs=1e-6)


def test_flat_step_is_a_reversal(tmp_path):
    vout = transfer({700: 0.0, 701: 2.0})
    assert linearity.dnl(vout)[699] == -1.0
    figures = judged(tmp_path, vout)
    assert figures["reversals"] == 1
    assert figures["dnl_min"] == -1.0


def test_falling_step_is_a_reversal(tmp_path):
    figures = judged(tmp_path, transfer({700: -0.5, 701: 2.5}))
    assert figures["reversals"] == 1
    assert figures["dnl_min"] == pytest.approx(-1.5, abs=1e-6)


def test_reversals_count_every_step():
    assert linearity.reversals([0, 1, 1, 2, 1.5, 3]) == 2


# VREF current, the highest in both orders and positive while VREF supplies

@pytest.mark.parametrize("current", [[-100e-6, -130e-6, -120e-6], [-120e-6, -130e-6, -100e-6],
                                     [-130e-6, -120e-6, -100e-6]])
def test_iref_highest(current):
    assert linearity.figures([0.0, 1.0, 2.0], current)["iref_max_ua"] == pytest.approx(130)


def test_iref_sign(tmp_path):
    current = np.full(1024, -100e-6)
    current[300], current[700] = -146e-6, 20e-6
    figures = judged(tmp_path, transfer(), current)
    assert figures["iref_max_ua"] == pytest.approx(146, abs=1e-6)


# the per-code file

def test_codes_file(tmp_path):
    vout = transfer({300: 1.51, 301: 0.49})
    judged(tmp_path, vout)
    lines = (tmp_path / linearity.CODES_FILE).read_text().splitlines()
    assert lines[0] == "code,simulated,vout,dnl,inl,iref_ua"
    assert len(lines) == 1025
    assert lines[1].split(",")[:4] == ["0", "1", f"{vout[0]:.12e}", ""]
    assert all(line.split(",")[1] == "1" for line in lines[1:])
    code, _, _, dnl, inl, iref = lines[301].split(",")
    assert int(code) == 300
    assert float(dnl) == pytest.approx(0.51, abs=1e-6)
    assert float(inl) == pytest.approx(0.51, abs=1e-6)
    assert float(iref) == pytest.approx(100, abs=1e-6)


# inputs that must fail, with no figure printed and no per-code file

def failed(folder, says):
    code, figures, errors = post(folder)
    assert code != 0
    assert figures == {}
    assert len(errors.strip().splitlines()) == 1
    assert says in errors
    assert not (folder / linearity.CODES_FILE).exists()


def copy_case(folder, name):
    (folder / DATA_FILE).write_text((CASES / name).read_text())


def test_missing_file(tmp_path):
    failed(tmp_path, "cannot read linearity_full.data or linearity_short.data")


def test_short_file(tmp_path):
    copy_case(tmp_path, "short.data")
    failed(tmp_path, "holds 1023 codes of 1024")


def test_nan(tmp_path):
    copy_case(tmp_path, "nan.data")
    failed(tmp_path, "line 514 holds a value that is not finite")


def test_garbled_line(tmp_path):
    copy_case(tmp_path, "garbled.data")
    failed(tmp_path, "line 302 is garbled")


def test_infinite_current(tmp_path):
    current = np.full(1024, -100e-6)
    current[10] = -np.inf
    write_data(tmp_path, transfer(), current)
    failed(tmp_path, "not finite")


def test_codes_out_of_order(tmp_path):
    write_data(tmp_path, transfer())
    path = tmp_path / DATA_FILE
    lines = path.read_text().splitlines()
    lines[11], lines[12] = lines[12], lines[11]
    path.write_text("\n".join(lines) + "\n")
    failed(tmp_path, "holds code 11 where code 10 belongs")


def test_missing_column(tmp_path):
    write_data(tmp_path, transfer())
    path = tmp_path / DATA_FILE
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    failed(tmp_path, "line 6 has 3 values of 4")


@pytest.mark.parametrize("vout", [np.zeros(1024), transfer()[::-1]])
def test_lsb_not_positive(tmp_path, vout):
    write_data(tmp_path, vout)
    failed(tmp_path, "endpoint LSB")


def test_no_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT), "post"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert read_figures(result.stdout) == {}
    assert "SIGNOFF_DIR is not set" in result.stderr


# the deck's bit sources, on an ideal DAC in place of the cell

IDEAL_DAC = """.subckt dac10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vdd vss out
bout out vss v = v(vref) * (512 * v(d9) + 256 * v(d8) + 128 * v(d7) + 64 * v(d6) + 32 * v(d5)
+ + 16 * v(d4) + 8 * v(d3) + 4 * v(d2) + 2 * v(d1) + v(d0)) / v(vdd) / 1024
rload vref vss 10k
.ends
"""


def test_deck_counts_in_binary(tmp_path):
    cell = tmp_path / "ideal.spice"
    cell.write_text(IDEAL_DAC)
    deck = bench_deck((ROOT / linearity.deck_path("full")).read_text(), cell)
    _, output = run_ngspice(deck, tmp_path)
    vout, current = linearity.read_data(tmp_path / DATA_FILE)
    assert vout == pytest.approx([VREF * k / 1024 for k in range(1024)], abs=1e-9), output[-2000:]
    assert linearity.figures(vout, current)["iref_max_ua"] == pytest.approx(180, rel=1e-6)
    assert linearity.reversals(vout) == 0
