"""Checks benches/settling.py against settle times in closed form on waveforms written here,
and runs benches/settling.sp on an ideal DAC behind a single RC. The waveforms are exponentials
and straight segments, so the script's straight line between samples finds the band within a
known chord error of the closed-form value."""

import importlib.util
import math
import shutil
import tomllib

import numpy as np
import pytest

from conftest import ROOT, deck_on_stand_in, post_without_folder, run_post

CASES = ROOT / "tests" / "cases" / "settling"
SCRIPT = ROOT / "benches" / "settling.py"

SPEC = importlib.util.spec_from_file_location("settling", SCRIPT)
settling = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(settling)
WAVES_SPEC = importlib.util.spec_from_file_location("waves", ROOT / "benches" / "waves.py")
waves = importlib.util.module_from_spec(WAVES_SPEC)
WAVES_SPEC.loader.exec_module(waves)

LIMITS = tomllib.loads((ROOT / "signoff" / "dac10.limits.toml").read_text())["spec"]
LIMIT_NS = next(row["max"] for row in LIMITS if row["name"] == "settling")

VREF = 1.8
LSB = VREF / 1024
BAND = LSB / 2
LOW, HIGH = 256 * LSB, 768 * LSB
SWING = HIGH - LOW

# times in ns: D9 crosses half swing at 5.05 and 255.05, and each hold ends 249.95 ns later at
# the last point before the next edge or at the end of the run
UP, DOWN = 5.05, 255.05
STEP = 1.0
GRID = [STEP * k for k in range(506)] + [5.1, 255.1]
HOLD = 255.0 - UP
# an edge whose last exit lies past this share of its hold has not settled
UNSETTLED_SHARE = 0.8


def exponential(tau_up, tau_down):
    """OUT stepping from 256 to 768 and back, each step a single time constant (ns)."""
    def out(t):
        if t < UP:
            return LOW
        if t < DOWN:
            return HIGH - SWING * math.exp(-(t - UP) / tau_up)
        return LOW + SWING * math.exp(-(t - DOWN) / tau_down)
    return out


def triangle(peak_at, height, half_width):
    """A triangular bump (times in ns) and the corners that the grid must hold."""
    corners = [peak_at - half_width, peak_at, peak_at + half_width]
    return (lambda t: height * max(0.0, 1 - abs(t - peak_at) / half_width)), corners


def write_run(folder, out, extra=()):
    times = sorted(set(GRID) | set(extra))
    rows = [" v-sweep v(out)", " 0 0", f" 1 {1023 * LSB:.12e}"]
    (folder / settling.ENDS_FILE).write_text("\n".join(rows) + "\n")
    rows = [" time v(out) v(d9)"]
    rows += [f" {t * 1e-9:.12e} {out(t):.12e} {VREF if 5.1 <= t <= 255.0 else 0.0:.12e}"
             for t in times]
    (folder / settling.TRAN_FILE).write_text("\n".join(rows) + "\n")


def post(folder):
    return run_post(SCRIPT, folder)


def judged(folder, out, extra=()):
    write_run(folder, out, extra)
    code, figures, printed, errors = post(folder)
    assert code == 0, errors
    return figures, printed


def settle_ns(tau):
    """tau ln(A / band), from the edge."""
    return tau * math.log(SWING / BAND)


def chord_ns(tau, step=STEP):
    """How late a straight line between grid points finds the band on an exponential, plus the
    printed digits."""
    return step ** 2 / (8 * tau) + 1e-3


# exponential edges, each entering the band once, unequal in both orders

@pytest.mark.parametrize("tau_up, tau_down", [(15.0, 10.0), (10.0, 15.0), (12.0, 12.0)])
def test_exponential_edges(tmp_path, tau_up, tau_down):
    figures, printed = judged(tmp_path, exponential(tau_up, tau_down))
    assert figures["t_settle_up_ns"] == pytest.approx(settle_ns(tau_up), abs=chord_ns(tau_up))
    assert figures["t_settle_down_ns"] == pytest.approx(settle_ns(tau_down),
                                                        abs=chord_ns(tau_down))
    assert figures["t_settle_ns"] == max(figures["t_settle_up_ns"], figures["t_settle_down_ns"])
    assert figures["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-5)
    assert "did not settle" not in printed


# a ring out of the band after the edge has entered it, above and below

@pytest.mark.parametrize("edge, sign", [("up", 1), ("down", -1)])
def test_last_exit_counts(tmp_path, edge, sign):
    # a bump of twice the band, peaking 105 ns after the edge, leaves the band last at 110 ns;
    # the exponential entered it at 34.7 ns
    start = UP if edge == "up" else DOWN
    bump, corners = triangle(start + 105.0, sign * 2 * BAND, 10.0)
    base = exponential(5.0, 5.0)
    figures, _ = judged(tmp_path, lambda t: base(t) + bump(t), corners)
    other = "down" if edge == "up" else "up"
    assert figures[f"t_settle_{edge}_ns"] == pytest.approx(110.0, abs=1e-3)
    assert figures[f"t_settle_{other}_ns"] == pytest.approx(settle_ns(5), abs=chord_ns(5))
    assert figures["t_settle_ns"] == figures[f"t_settle_{edge}_ns"]


# an edge too slow for its hold

@pytest.mark.parametrize("edge", ["up", "down"])
def test_never_settles(tmp_path, edge):
    taus = (100.0, 10.0) if edge == "up" else (10.0, 100.0)
    figures, printed = judged(tmp_path, exponential(*taus))
    assert figures[f"t_settle_{edge}_ns"] == pytest.approx(HOLD, abs=1e-3)
    assert figures["t_settle_ns"] > LIMIT_NS
    assert f"the step {edge} did not settle" in printed


# the last exit just inside and just past 0.8 of the hold

@pytest.mark.parametrize("edge", ["up", "down"])
@pytest.mark.parametrize("offset, settled", [(-0.1, True), (0.1, False)])
def test_unsettled_share(tmp_path, edge, offset, settled):
    start = UP if edge == "up" else DOWN
    exit_ns = UNSETTLED_SHARE * HOLD + offset
    # the bump falls through the band halfway down its trailing side
    bump, corners = triangle(start + exit_ns - 5.0, 2 * BAND, 10.0)
    base = exponential(5.0, 5.0)
    figures, printed = judged(tmp_path, lambda t: base(t) + bump(t), corners)
    expected = exit_ns if settled else HOLD
    assert figures[f"t_settle_{edge}_ns"] == pytest.approx(expected, abs=1e-3)
    assert ("did not settle" in printed) != settled


def test_clean_case_file(tmp_path):
    # the base of the bad inputs below, on its coarser 2.5 ns grid
    shutil.copy(CASES / "ends.data", tmp_path / settling.ENDS_FILE)
    shutil.copy(CASES / "clean.data", tmp_path / settling.TRAN_FILE)
    code, figures, _, errors = post(tmp_path)
    assert code == 0, errors
    for name in ("t_settle_up_ns", "t_settle_down_ns", "t_settle_ns"):
        assert figures[name] == pytest.approx(settle_ns(10), abs=chord_ns(10, step=2.5))


# inputs that must fail, with no figure printed

def failed(folder, *says):
    code, figures, printed, errors = post(folder)
    assert code == 1, printed + errors
    assert figures == {}
    assert len(errors.strip().splitlines()) == 1
    assert errors.startswith("settling.py: ")
    for words in says:
        assert words in errors


def copy_case(folder, ends="ends.data", tran="clean.data"):
    if ends:
        shutil.copy(CASES / ends, folder / settling.ENDS_FILE)
    if tran:
        shutil.copy(CASES / tran, folder / settling.TRAN_FILE)


def test_missing_ends(tmp_path):
    copy_case(tmp_path, ends=None)
    failed(tmp_path, "cannot read settling_ends.data")


def test_missing_transient(tmp_path):
    copy_case(tmp_path, tran=None)
    failed(tmp_path, "cannot read settling.data")


def test_short_ends(tmp_path):
    copy_case(tmp_path, ends="ends_short.data")
    failed(tmp_path, "settling_ends.data holds 1 rows")


def test_cut_line(tmp_path):
    copy_case(tmp_path, tran="cut_line.data")
    failed(tmp_path, "settling.data line 206 has 1 values of 3")


@pytest.mark.parametrize("tran, says", [("nan.data", "line 43 holds a value that is not finite"),
                                        ("garbled.data", "line 63 is garbled"),
                                        ("header.data", "does not start with the header")])
def test_bad_transient(tmp_path, tran, says):
    copy_case(tmp_path, tran=tran)
    failed(tmp_path, "settling.data", says)


@pytest.mark.parametrize("tran, says", [
    ("one_edge.data", "D9 in settling.data has the edges rise where"),
    ("falling_first.data", "D9 in settling.data has the edges fall, rise")])
def test_wrong_edges(tmp_path, tran, says):
    copy_case(tmp_path, tran=tran)
    failed(tmp_path, says)


def test_run_cut_in_the_second_hold(tmp_path):
    # ngspice writes the rows it has when a transient stops early, and such a run cannot be
    # judged
    copy_case(tmp_path, tran="cut_hold.data")
    failed(tmp_path, "settling.data stops 14.95 ns into the last hold")


def test_output_that_never_steps(tmp_path):
    # a dead step must not pass the row with 0 ns
    copy_case(tmp_path, tran="flat.data")
    failed(tmp_path, "OUT moves 0 LSB at the step up, where the deck steps 512")


def test_no_folder():
    code, errors = post_without_folder(SCRIPT)
    assert code == 1
    assert "SIGNOFF_DIR is not set" in errors


# the deck on an ideal DAC behind 20 kohm into the deck's 1 pF

R_OUT = 20e3
C_LOAD = 1e-12
# the code switches within 2 ps centred on half VDD, where the script finds the D9 edge
STAND_IN = f""".subckt dac10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vdd vss out
.func on(x) pwl(x / v(vdd), -1, 0, 0.49, 0, 0.51, 1, 2, 1)
bcode ideal vss v = v(vref) * (512 * on(v(d9)) + 256 * on(v(d8)) + 128 * on(v(d7))
+ + 64 * on(v(d6)) + 32 * on(v(d5)) + 16 * on(v(d4)) + 8 * on(v(d3)) + 4 * on(v(d2))
+ + 2 * on(v(d1)) + on(v(d0))) / 1024
rout ideal out {R_OUT:g}
.ends
"""


def test_deck_on_a_single_rc(tmp_path):
    code, figures, printed, errors, output = deck_on_stand_in("settling", STAND_IN, tmp_path)
    assert code == 0, errors + output

    hand_ns = R_OUT * C_LOAD * math.log(512 / 0.5) * 1e9
    assert figures["t_settle_up_ns"] == pytest.approx(hand_ns, rel=0.02)
    assert figures["t_settle_down_ns"] == pytest.approx(hand_ns, rel=0.02)
    assert figures["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-5)

    # codes 0 and 1023, then 256 and 768 at the end of each hold
    _, ends = waves.read_columns(tmp_path / settling.ENDS_FILE, settling.ENDS_HEADER)
    assert np.array(ends) / LSB == pytest.approx([0, 1023], abs=1e-3)
    time, vout, _ = waves.read_transient(tmp_path / settling.TRAN_FILE, settling.TRAN_HEADER)
    held = [waves.value_at(time, vout, at) for at in (5e-9, 255e-9, 505e-9)]
    assert np.array(held) / LSB == pytest.approx([256, 768, 256], abs=0.01)


# the step and hold checks just inside and just past their shares

@pytest.mark.parametrize("swing_lsb, moves", [(255, False), (257, True), (767, True),
                                              (769, False)])
def test_step_share(tmp_path, swing_lsb, moves):
    # OUT steps up by swing_lsb with a 10 ns time constant from 5.1 ns, after the D9 edge, so
    # that it still holds code 256 at the edge, and comes back down by as much
    def out(t):
        if t < 5.1:
            return LOW
        top = LOW + swing_lsb * LSB * (1 - math.exp(-(min(t, DOWN) - 5.1) / 10))
        if t < DOWN:
            return top
        return LOW + (top - LOW) * math.exp(-(t - DOWN) / 10)
    write_run(tmp_path, out)
    code, figures, _, errors = post(tmp_path)
    if moves:
        assert code == 0, errors
        assert figures["t_settle_up_ns"] > 0
    else:
        assert code == 1
        assert "where the deck steps 512" in errors


@pytest.mark.parametrize("share, stops", [(0.985, True), (0.995, False)])
def test_last_hold_share(tmp_path, share, stops):
    end = DOWN + share * HOLD
    times = [t for t in sorted(set(GRID) | {end}) if t <= end]
    write_run(tmp_path, exponential(10, 10), extra=[end])
    lines = (tmp_path / settling.TRAN_FILE).read_text().splitlines()
    kept = lines[:1] + [line for line in lines[1:] if float(line.split()[0]) <= end * 1e-9 + 1e-18]
    (tmp_path / settling.TRAN_FILE).write_text("\n".join(kept) + "\n")
    assert len(kept) == len(times) + 1
    code, _, _, errors = post(tmp_path)
    if stops:
        assert code == 1
        assert "stops" in errors and "into the last hold" in errors
    else:
        assert code == 0, errors
