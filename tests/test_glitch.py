"""Checks benches/glitch.py against impulse areas in closed form on piecewise-linear
waveforms written here, and runs benches/glitch.sp on an ideal DAC behind a single RC. A clean
step, however slow, must count nothing."""

import importlib.util
import shutil

import numpy as np
import pytest

from conftest import ROOT, deck_on_stand_in, post_without_folder, run_post

CASES = ROOT / "tests" / "cases" / "glitch"
SCRIPT = ROOT / "benches" / "glitch.py"

SPEC = importlib.util.spec_from_file_location("glitch", SCRIPT)
glitch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(glitch)
WAVES_SPEC = importlib.util.spec_from_file_location("waves", ROOT / "benches" / "waves.py")
waves = importlib.util.module_from_spec(WAVES_SPEC)
WAVES_SPEC.loader.exec_module(waves)

VREF = 1.8
LSB = VREF / 1024
LOW, HIGH = 511 * LSB, 512 * LSB

# times in ns: every D input ramps over 100 ps at 5 and 155 ns, as in the deck
GRID = [0.5 * k for k in range(611)] + [5.1, 155.1]


def pulse(times, delay=0.0):
    """0 to 1 with D9, later by delay ns."""
    return np.interp(times, [0, 5 + delay, 5.1 + delay, 155 + delay, 155.1 + delay, 305],
                     [0, 0, 1, 1, 0, 0])


def step(up_at=5.1, down_at=155.1):
    """Corners of OUT: 511, a 1 ns ramp to 512 from up_at and back from down_at."""
    return [(0, LOW), (up_at, LOW), (up_at + 1, HIGH), (down_at, HIGH), (down_at + 1, LOW),
            (305, LOW)]


def triangle(peak_at, height, half_width):
    """Corners of a triangular bump, whose area is height * half_width."""
    return [(peak_at - half_width, 0), (peak_at, height), (peak_at + half_width, 0)]


def plateau(start, end, height, edge=0.05):
    """Corners of a flat-topped bump with sloped edges, whose area is height * (end - start -
    edge)."""
    return [(start, 0), (start + edge, height), (end - edge, height), (end, 0)]


def grid(*shapes):
    return np.array(sorted(set(GRID) | {t for shape in shapes for t, _ in shape}))


def curve(times, shape):
    return np.interp(times, *zip(*shape))


def nodes(times, out):
    """Every column but time: the cell's nodes switching with D9 and OUT as given."""
    d9 = VREF * pulse(times)
    found = {"out": out, "d9": d9, "vref": np.full(len(times), VREF), "leg3": d9}
    found |= {name: VREF - d9 for name in glitch.BITS}
    found |= {name: np.full(len(times), VREF) for name in glitch.HELD}
    found |= {name: np.zeros(len(times)) for name in glitch.IDLE}
    return found


def write_run(folder, times, columns):
    names = ["out", "d9", "vref", *glitch.LEGS]
    rows = [" " + " ".join(glitch.TRAN_HEADER)]
    rows += [" ".join(f"{value:.12e}" for value in [t * 1e-9] + [columns[name][k]
                                                                    for name in names])
             for k, t in enumerate(times)]
    (folder / glitch.TRAN_FILE).write_text("\n".join(rows) + "\n")


def post(folder):
    return run_post(SCRIPT, folder)


def judged(folder, times, columns):
    write_run(folder, times, columns)
    code, figures, _, errors = post(folder)
    assert code == 0, errors
    return figures


def with_bumps(folder, base, *bumps):
    times = grid(base, *bumps)
    out = curve(times, base) + sum(curve(times, bump) for bump in bumps)
    return judged(folder, times, nodes(times, out))


# one excursion on each edge, away from the span, unequal in both orders; areas in pV.s are
# mV times ns

EXCURSIONS = {
    "triangles, up larger": (triangle(12, 20e-3, 1), triangle(162, -5e-3, 1), 20, 5, 20, 5),
    "triangles, down larger": (triangle(12, 5e-3, 1), triangle(162, -20e-3, 1), 5, 20, 5, 20),
    "plateaus, up larger": (plateau(10, 14, 3e-3), plateau(160, 162, -2e-3), 11.85, 3.9, 3, 2),
    "plateaus, down larger": (plateau(10, 12, 2e-3), plateau(160, 164, -3e-3), 3.9, 11.85, 2,
                              3),
}


@pytest.mark.parametrize("up, down, area_up, area_down, peak_up, peak_down",
                         EXCURSIONS.values(), ids=EXCURSIONS.keys())
def test_excursion_areas(tmp_path, up, down, area_up, area_down, peak_up, peak_down):
    figures = with_bumps(tmp_path, step(), up, down)
    assert figures["glitch_up_pvs"] == pytest.approx(area_up, rel=1e-5)
    assert figures["glitch_down_pvs"] == pytest.approx(area_down, rel=1e-5)
    assert figures["glitch_area_pvs"] == max(figures["glitch_up_pvs"],
                                             figures["glitch_down_pvs"])
    assert figures["glitch_peak_up_mv"] == pytest.approx(peak_up, rel=1e-5)
    assert figures["glitch_peak_down_mv"] == pytest.approx(peak_down, rel=1e-5)


def test_both_signs_add(tmp_path):
    # the step waits until 20 ns: a 4 mV dip below 511 before it and a 4 mV spike above 512
    # after it, each 4 pV.s, whose signed sum is zero
    figures = with_bumps(tmp_path, step(up_at=20), triangle(10, -4e-3, 1), triangle(30, 4e-3, 1))
    assert figures["glitch_up_pvs"] == pytest.approx(8, rel=1e-5)
    assert figures["glitch_peak_up_mv"] == pytest.approx(4, rel=1e-5)
    assert figures["glitch_down_pvs"] == 0


def test_excursion_inside_the_span(tmp_path):
    # 1 mV above 511 before a late step stays within the LSB between the codes
    figures = with_bumps(tmp_path, step(up_at=20), triangle(10, 1e-3, 1))
    assert figures["glitch_up_pvs"] == 0
    assert figures["glitch_peak_up_mv"] == 0


def test_clean_slow_step(tmp_path):
    # one LSB with a 30 ns time constant; its area to the final value would be 52.7 pV.s
    times = grid()
    rise = HIGH - LSB * np.exp(-(np.minimum(times, 155) - 5.1) / 30)
    fall = LOW + (rise[times == 155][0] - LOW) * np.exp(-(times - 155.1) / 30)
    out = np.where(times <= 5.1, LOW, np.where(times < 155.1, rise, fall))
    figures = judged(tmp_path, times, nodes(times, out))
    for edge in ("up", "down"):
        assert figures[f"glitch_{edge}_pvs"] == 0
        assert figures[f"glitch_peak_{edge}_mv"] == 0
    assert figures["glitch_area_pvs"] == 0
    # the net area is the step's own: below the value at the end of the hold rising, above it
    # falling, with the D9 edge 50 ps before OUT starts to move
    hold, tau = 155 - 5.1, 30
    tail = np.exp(-hold / tau)
    own = LSB * (0.05 * (1 - tail) + tau * (1 - tail) - hold * tail) * 1e3
    assert figures["glitch_net_up_pvs"] == pytest.approx(-own, rel=0.01)
    assert figures["glitch_net_down_pvs"] == pytest.approx(own, rel=0.01)


# skew at the carry and dips of the held legs

def test_carry_skew(tmp_path):
    # leg 3 switches 50 ps late and bit 6 127 ps late: the bits' mean moves 64 * 127 / 127 ps,
    # so leg 3 leads it by 14 ps on both edges
    times = grid([(t + delay, 0) for t in (5, 5.1, 155, 155.1) for delay in (0.05, 0.127)])
    columns = nodes(times, curve(times, step()))
    columns["leg3"] = VREF * pulse(times, 0.05)
    columns["bit6"] = VREF * (1 - pulse(times, 0.127))
    figures = judged(tmp_path, times, columns)
    assert figures["carry_skew_up_ps"] == pytest.approx(-14, abs=1e-3)
    assert figures["carry_skew_down_ps"] == pytest.approx(-14, abs=1e-3)


def test_leg_dip(tmp_path):
    bump = triangle(160, -40e-3, 0.5)
    times = grid(bump)
    columns = nodes(times, curve(times, step()))
    columns["leg1"] = VREF + curve(times, bump)
    figures = judged(tmp_path, times, columns)
    assert figures["leg_dip_up_mv"] == 0
    assert figures["leg_dip_down_mv"] == pytest.approx(40, rel=1e-5)


@pytest.mark.parametrize("first, second", [(30e-3, 12e-3), (12e-3, 30e-3)])
def test_leg_rise_picks_the_highest_idle_leg(tmp_path, first, second):
    # legs 4 and 6 pulse high on the way up, by unequal amounts in both orders
    bump4, bump6 = triangle(10, first, 0.5), triangle(12, second, 0.5)
    times = grid(bump4, bump6)
    columns = nodes(times, curve(times, step()))
    columns["leg4"] = curve(times, bump4)
    columns["leg6"] = curve(times, bump6)
    figures = judged(tmp_path, times, columns)
    assert figures["leg_rise_up_mv"] == pytest.approx(30, rel=1e-5)
    assert figures["leg_rise_down_mv"] == 0


def test_clean_case_file(tmp_path):
    # the base of the bad inputs below
    shutil.copy(CASES / "clean.data", tmp_path / glitch.TRAN_FILE)
    code, figures, _, errors = post(tmp_path)
    assert code == 0, errors
    assert figures["glitch_area_pvs"] == 0
    assert figures["carry_skew_up_ps"] == pytest.approx(0, abs=1e-3)
    assert figures["carry_skew_down_ps"] == pytest.approx(0, abs=1e-3)


# inputs that must fail, with no figure printed

def failed(folder, *says):
    code, figures, printed, errors = post(folder)
    assert code == 1, printed + errors
    assert figures == {}
    assert len(errors.strip().splitlines()) == 1
    assert errors.startswith("glitch.py: ")
    for words in says:
        assert words in errors


def copy_case(folder, name):
    shutil.copy(CASES / name, folder / glitch.TRAN_FILE)


def test_missing_file(tmp_path):
    failed(tmp_path, "cannot read glitch.data")


@pytest.mark.parametrize("name, says", [("cut_line.data", "line 126 has 3 values of 18"),
                                        ("nan.data", "line 43 holds a value that is not finite"),
                                        ("garbled.data", "line 63 is garbled"),
                                        ("header.data", "does not start with the header")])
def test_bad_file(tmp_path, name, says):
    copy_case(tmp_path, name)
    failed(tmp_path, "glitch.data", says)


@pytest.mark.parametrize("name, says", [
    ("one_edge.data", "D9 in glitch.data has the edges rise where"),
    ("falling_first.data", "D9 in glitch.data has the edges fall, rise")])
def test_wrong_edges(tmp_path, name, says):
    copy_case(tmp_path, name)
    failed(tmp_path, says)


def test_run_cut_in_the_second_hold(tmp_path):
    # ngspice writes the rows it has when a transient stops early, and such a run cannot be
    # judged
    copy_case(tmp_path, "cut_hold.data")
    failed(tmp_path, "glitch.data stops 14.95 ns into the last hold")


def test_output_that_never_steps(tmp_path):
    # OUT held at 511 through both edges
    copy_case(tmp_path, "flat.data")
    failed(tmp_path, "OUT moves 0 LSB at the step up, where the deck steps one")


def test_no_folder():
    code, errors = post_without_folder(SCRIPT)
    assert code == 1
    assert "SIGNOFF_DIR is not set" in errors


# the deck on an ideal DAC behind 20 kohm into the deck's 1 pF, with the nodes that it probes

STAND_IN = """.subckt dac10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vdd vss out
.func on(x) pwl(x / v(vdd), -1, 0, 0.49, 0, 0.51, 1, 2, 1)
.func top() 4 * on(v(d9)) + 2 * on(v(d8)) + on(v(d7))
* thermometer legs
bleg0 leg0 vss v = v(vref) * pwl(top(), -1, 0, 0, 0, 1, 1, 8, 1)
bleg1 leg1 vss v = v(vref) * pwl(top(), -1, 0, 1, 0, 2, 1, 8, 1)
bleg2 leg2 vss v = v(vref) * pwl(top(), -1, 0, 2, 0, 3, 1, 8, 1)
bleg3 leg3 vss v = v(vref) * pwl(top(), -1, 0, 3, 0, 4, 1, 8, 1)
bleg4 leg4 vss v = v(vref) * pwl(top(), -1, 0, 4, 0, 5, 1, 8, 1)
bleg5 leg5 vss v = v(vref) * pwl(top(), -1, 0, 5, 0, 6, 1, 8, 1)
bleg6 leg6 vss v = v(vref) * pwl(top(), -1, 0, 6, 0, 7, 1, 8, 1)
* binary bits
bbit6 bit6 vss v = v(vref) * on(v(d6))
bbit5 bit5 vss v = v(vref) * on(v(d5))
bbit4 bit4 vss v = v(vref) * on(v(d4))
bbit3 bit3 vss v = v(vref) * on(v(d3))
bbit2 bit2 vss v = v(vref) * on(v(d2))
bbit1 bit1 vss v = v(vref) * on(v(d1))
bbit0 bit0 vss v = v(vref) * on(v(d0))
bcode ideal vss v = (128 * top() * v(vref) + 64 * v(bit6) + 32 * v(bit5) + 16 * v(bit4)
+ + 8 * v(bit3) + 4 * v(bit2) + 2 * v(bit1) + v(bit0)) / 1024
rout ideal out 20k
.ends
"""


def test_deck_on_a_single_rc(tmp_path):
    code, figures, _, errors, output = deck_on_stand_in("glitch", STAND_IN, tmp_path)
    assert code == 0, errors + output

    # a 20 ns step of one LSB would hold 35 pV.s to its final value; only the sampling of the
    # edge itself shows here
    assert figures["glitch_area_pvs"] < 1e-3
    assert abs(figures["carry_skew_up_ps"]) < 1
    assert abs(figures["carry_skew_down_ps"]) < 1
    assert figures["leg_dip_up_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["leg_dip_down_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["leg_rise_up_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["leg_rise_down_mv"] == pytest.approx(0, abs=1e-6)

    # codes 511 and 512 at the end of each hold
    time, vout = waves.read_transient(tmp_path / glitch.TRAN_FILE, glitch.TRAN_HEADER)[:2]
    held = [waves.value_at(time, vout, at) for at in (5e-9, 155e-9, 305e-9)]
    assert np.array(held) / LSB == pytest.approx([511, 512, 511], abs=0.01)


@pytest.mark.parametrize("size, moves", [(0.49, False), (0.51, True), (1.49, True),
                                         (1.51, False)])
def test_step_share(tmp_path, size, moves):
    # OUT steps by size LSB of VREF / 1024 each way
    shape = [(0, LOW), (5.1, LOW), (6.1, LOW + size * LSB), (155.1, LOW + size * LSB),
             (156.1, LOW), (305, LOW)]
    times = grid(shape)
    write_run(tmp_path, times, nodes(times, curve(times, shape)))
    code, _, _, errors = post(tmp_path)
    if moves:
        assert code == 0, errors
    else:
        assert code == 1
        assert "where the deck steps one" in errors
