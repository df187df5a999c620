"""The linearity bench's short form: its code set, its figures against the full form's at the
same steps and codes, the rebuilt INL against every code, the budget limits just past and just
inside, inputs that must fail, and the deck's bit sources."""

import importlib.util
import os
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import ROOT, bench_deck, read_figures, run_ngspice

CASES = ROOT / "tests" / "cases" / "linearity_short"
SCRIPT = ROOT / "benches" / "linearity.py"
VREF = 1.8
LSB = VREF / 1024

SPEC = importlib.util.spec_from_file_location("linearity", SCRIPT)
linearity = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(linearity)
SET = linearity.SET
SHORT_DATA = linearity.data_file("short")
FULL_DATA = linearity.data_file("full")

# the budget rows' limits, and the specification's VREF current row
ROWS = {row["name"]: row for row in
        tomllib.loads((ROOT / "signoff" / "dac10.toml").read_text())["spec"]}
ROWS |= {row["name"]: row for row in
         tomllib.loads((ROOT / "signoff" / "dac10.limits.toml").read_text())["spec"]}
DNL_HIGH = ROWS["budget_dnl_high"]["max"]
DNL_LOW = ROWS["budget_dnl_low"]["min"]
INL_HIGH = ROWS["budget_inl_high"]["max"]
INL_LOW = ROWS["budget_inl_low"]["min"]
IREF_MAX = ROWS["iref"]["max"]


def transfer(steps=None, offset=0.0):
    """Output at every code from step sizes in LSB, ideal where not given."""
    sizes = np.ones(1023)
    for index, size in (steps or {}).items():
        sizes[index - 1] = size
    return offset + LSB * np.concatenate([[0.0], np.cumsum(sizes)])


def write_rows(path, values, current=None):
    """A wrdata file of the values, one row for each index of the sweep."""
    current = np.full(len(values), -100e-6) if current is None else current
    rows = [" v-sweep v(out) v(vref) i(vvref)"]
    rows += [f" {k} {v:.12e} {VREF} {i:.12e}" for k, (v, i) in enumerate(zip(values, current))]
    path.write_text("\n".join(rows) + "\n")


def write_data(folder, vout, current=None):
    """The set's codes of a transfer over every code, as the short deck writes them."""
    current = None if current is None else [current[code] for code in SET]
    write_rows(folder / SHORT_DATA, [vout[code] for code in SET], current)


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


def read_codes(path):
    """Code -> the other fields of a per-code file, as written."""
    lines = path.read_text().splitlines()
    return lines[0], {int(line.split(",")[0]): line.split(",")[1:] for line in lines[1:]}


# the code set and its judged steps

def test_code_set(note):
    assert SET == sorted(set(SET))
    assert SET[0] == 0 and SET[-1] == 1023
    into = [SET[i] for i in linearity.judged(SET)]
    assert into == ([1, 2, 3, 4, 8, 16] + [32 * k for k in range(1, 32)]
                    + [993, 1008, 1012, 1016, 1020, 1021, 1022, 1023])
    assert set(SET) == ({0, 1023} | {1, 2, 3, 4, 7, 8, 15, 16}
                        | {32 * k - 1 for k in range(1, 32)} | {32 * k for k in range(1, 32)}
                        | {1007, 1008, 1011, 1012, 1015, 1016, 1019, 1020, 1021}
                        | {469, 555, 725, 993, 1022})
    note(f"linearity short form: {len(SET)} codes, {len(into)} judged steps")


def test_every_step_has_its_twin():
    # the step into a code turns on its lowest set bit and turns off every bit below it; the
    # set holds such a step for each low bit at the bottom and at the top of the range, and
    # every thermometer and ladder carry itself
    into = {SET[i] for i in linearity.judged(SET)}
    for code in range(1, 1024):
        lowest = (code & -code).bit_length() - 1
        if lowest >= 5:
            assert code in into, code
        else:
            assert 2 ** lowest in into, code
            assert any(step >= 992 and (step & -step) == 2 ** lowest for step in into), code


# a wide and a narrow judged step in both orders, the endpoint LSB unchanged

@pytest.mark.parametrize("steps", [{64: 1.51, 128: 0.49}, {64: 0.49, 128: 1.51}])
def test_dnl_pair(tmp_path, steps):
    vout = transfer(steps)
    assert linearity.endpoint_lsb([vout[code] for code in SET], SET) == pytest.approx(
        LSB, rel=1e-12)
    figures = judged(tmp_path, vout)
    assert figures["dnl_max"] == pytest.approx(0.51, abs=1e-6)
    assert figures["dnl_min"] == pytest.approx(-0.51, abs=1e-6)
    assert figures["reversals"] == 0


# the budget limits, a DNL step into code 256 and an INL bow peaking at code 512, each a
# thousandth of the limit past it and inside it

@pytest.mark.parametrize("share", [1.001, 0.999])
@pytest.mark.parametrize("limit", [DNL_HIGH, DNL_LOW])
def test_dnl_limit(tmp_path, limit, share):
    error = limit * share
    figures = judged(tmp_path, transfer({256: 1 + error, 257: 1 - error}))
    found = figures["dnl_max"] if limit > 0 else figures["dnl_min"]
    assert found == pytest.approx(error, abs=1e-6)
    assert (abs(found) > abs(limit)) == (share > 1)


@pytest.mark.parametrize("share", [1.001, 0.999])
@pytest.mark.parametrize("limit", [INL_HIGH, INL_LOW])
def test_inl_limit(tmp_path, limit, share):
    bow = limit * share
    steps = {k: 1 + bow / 16 for k in range(497, 513)}
    steps |= {k: 1 - bow / 16 for k in range(513, 529)}
    figures = judged(tmp_path, transfer(steps))
    found = figures["inl_max"] if limit > 0 else figures["inl_min"]
    assert found == pytest.approx(bow, abs=1e-6)
    assert (abs(found) > abs(limit)) == (share > 1)
    assert abs(figures["dnl_max"]) < abs(DNL_HIGH) and abs(figures["dnl_min"]) < abs(DNL_LOW)


# the VREF current: the highest over the set, two unequal peaks in both orders, and the row's
# limit a thousandth past and inside; the source reads negative while it supplies the DAC

def currents(peaks, base=100.0):
    """Source current at every code, in A, with the given codes' supplied current in uA."""
    supplied = np.full(1024, base)
    for code, value in peaks.items():
        supplied[code] = value
    return -supplied * 1e-6


@pytest.mark.parametrize("peaks, code", [({469: 120.0, 555: 110.0}, 469),
                                         ({469: 110.0, 555: 120.0}, 555)])
def test_iref_highest(tmp_path, peaks, code):
    assert post_iref(tmp_path, currents(peaks)) == (120.0, code)


@pytest.mark.parametrize("share", [1.001, 0.999])
def test_iref_limit(tmp_path, share):
    value, code = post_iref(tmp_path, currents({555: IREF_MAX * share}))
    assert value == pytest.approx(IREF_MAX * share, rel=1e-6)
    assert code == 555
    assert (value > IREF_MAX) == (share > 1)


def test_iref_outside_the_set_is_not_seen(tmp_path):
    value, code = post_iref(tmp_path, currents({554: 150.0, 556: 150.0, 32: 101.0}))
    assert (value, code) == (101.0, 32)


def post_iref(folder, current):
    """The printed VREF current and the code it names."""
    write_data(folder, transfer(), current)
    result = subprocess.run([sys.executable, str(SCRIPT), "post"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    at = [line for line in result.stdout.splitlines() if line.startswith("* iref_max_ua at code")]
    assert len(at) == 1, result.stdout
    return read_figures(result.stdout)["iref_max_ua"], int(at[0].split()[-1])


# reversals, on judged steps only

def test_no_reversal(tmp_path):
    figures = judged(tmp_path, transfer(offset=3e-4))
    assert figures["reversals"] == 0
    for name in ("dnl_max", "dnl_min", "inl_max", "inl_min", "inl_max_set", "inl_min_set"):
        assert figures[name] == pytest.approx(0, abs=1e-6), name
    assert figures["inl_ok"] == 1


def test_one_reversal(tmp_path):
    figures = judged(tmp_path, transfer({96: -0.2, 97: 2.2}))
    assert figures["reversals"] == 1
    assert figures["dnl_min"] == pytest.approx(-1.2, abs=1e-6)


def test_flat_step_is_a_reversal(tmp_path):
    figures = judged(tmp_path, transfer({160: 0.0, 161: 2.0}))
    assert figures["reversals"] == 1
    assert figures["dnl_min"] == pytest.approx(-1.0, abs=1e-9)


# an error at codes outside the set: the set's outputs are the same floats, so every figure and
# every line of the per-code file must be the same

def test_error_outside_the_set(tmp_path):
    clean = transfer()
    faulted = clean.copy()
    faulted[300] += 0.4 * LSB
    faulted[700] -= 1.7 * LSB
    assert max(linearity.dnl(faulted)) == pytest.approx(1.7, abs=1e-6)
    assert min(linearity.dnl(faulted)) == pytest.approx(-1.7, abs=1e-6)
    assert max(linearity.inl(faulted)) == pytest.approx(0.4, abs=1e-6)
    assert linearity.reversals(faulted) == 1

    (tmp_path / "clean").mkdir()
    (tmp_path / "faulted").mkdir()
    assert judged(tmp_path / "clean", clean) == judged(tmp_path / "faulted", faulted)
    assert ((tmp_path / "clean" / linearity.CODES_FILE).read_text()
            == (tmp_path / "faulted" / linearity.CODES_FILE).read_text())


# the per-code file: every code, the set's simulated and the others rebuilt

def test_codes_file(tmp_path):
    vout = transfer({64: 1.51, 128: 0.49})
    judged(tmp_path, vout)
    header, rows = read_codes(tmp_path / linearity.CODES_FILE)
    assert header == "code,simulated,vout,dnl,inl,iref_ua"
    assert list(rows) == list(range(1024))
    assert [code for code, row in rows.items() if row[0] == "1"] == SET
    assert rows[0] == ["1", f"{vout[0]:.12e}", "", "0", "100"]
    assert rows[7][2] == ""
    assert rows[5][0] == "0" and rows[5][2] == "" and rows[5][4] == ""
    assert float(rows[5][1]) == pytest.approx(vout[5], abs=1e-12)
    assert float(rows[64][2]) == pytest.approx(0.51, abs=1e-6)
    assert float(rows[64][3]) == pytest.approx(0.51, abs=1e-6)
    assert float(rows[100][3]) == pytest.approx(0.51, abs=1e-6)
    assert float(rows[127][3]) == pytest.approx(0.51, abs=1e-6)
    assert float(rows[128][3]) == pytest.approx(0, abs=1e-6)


# the key check: a transfer over every code with a known error pattern, judged in both forms;
# at the set's steps and codes the short form must print and keep what the full form gives

def known_errors():
    """Output at every code of a DAC with uneven thermometer legs, off-weight ladder bits and a
    small fixed-seed ripple on every code. The fourth leg is so short that the step into 512
    falls, and code 700 sits low enough that the step into it falls too."""
    codes = np.arange(1024)
    legs = [0.012, -0.03, 0.02, -1.3, 0.0, 0.025, -0.018]
    bits = [0.004, -0.006, 0.01, -0.012, 0.02, -0.035, 0.03]
    error = np.random.default_rng(1).normal(0, 0.01, 1024)
    for j, leg in enumerate(legs):
        error += np.where(codes >> 7 > j, leg, 0.0)
    for k, bit in enumerate(bits):
        error += ((codes >> k) & 1) * bit
    error[700] -= 1.5
    return LSB * (codes + error)


def test_same_as_the_full_form(tmp_path):
    vout = known_errors()
    (tmp_path / "full").mkdir()
    (tmp_path / "set").mkdir()
    write_rows(tmp_path / "full" / FULL_DATA, vout)
    write_data(tmp_path / "set", vout)
    full_code, full, errors = post(tmp_path / "full")
    assert full_code == 0, errors
    code, figures, errors = post(tmp_path / "set")
    assert code == 0, errors

    # the full form's values at the judged steps and the set's codes, as it reads them
    read, _ = linearity.read_data(tmp_path / "full" / FULL_DATA)
    steps, levels = linearity.dnl(read), linearity.inl(read)
    into = [SET[i] for i in linearity.judged(SET)]
    expected = {"dnl_max": max(steps[k - 1] for k in into),
                "dnl_min": min(steps[k - 1] for k in into),
                "inl_max_set": max(levels[k] for k in SET),
                "inl_min_set": min(levels[k] for k in SET)}
    for name, value in expected.items():
        assert figures[name] == float(f"{value:.6g}"), name
    assert figures["reversals"] == sum(1 for k in into if read[k] <= read[k - 1]) == 1

    # the pattern reaches past the set, so the set's figures differ from the full form's
    assert full["reversals"] == 2
    assert full["inl_max"] > figures["inl_max_set"]

    # the set's codes of the short form's file against the same codes of the full form's
    _, whole = read_codes(tmp_path / "full" / linearity.CODES_FILE)
    _, rows = read_codes(tmp_path / "set" / linearity.CODES_FILE)
    for k, (simulated, value, step, level, supplied) in rows.items():
        if simulated == "1":
            assert value == whole[k][1], k
            assert step == (whole[k][2] if k in into else ""), k
            assert level == whole[k][3], k
            assert supplied == whole[k][4], k


# the rebuilt INL against the INL of every code, on transfers typed out in tests/cases: where
# the output is a sum of bit and leg weights with errors of both signs, the rebuild is exact;
# where one bit's weight depends on another bit, the rebuild must miss

def case_transfer(name):
    vout, current = linearity.read_data(CASES / name)
    return vout, current


def short_of(vout, current):
    return linearity.short_figures([vout[k] for k in SET], [current[k] for k in SET])


def test_rebuild_of_a_superposed_transfer_is_exact():
    vout, current = case_transfer("superposed.data")
    full = linearity.full_figures(vout, current)[0]
    found, _, rebuilt, levels, _ = short_of(vout, current)
    assert rebuilt == pytest.approx(vout, abs=1e-12)
    assert levels == pytest.approx(linearity.inl(vout), abs=1e-9)
    for name in ("inl_max", "inl_min", "dnl_max", "dnl_min"):
        assert found[name] == pytest.approx(full[name], abs=1e-9), name
    # the errors are large enough that a rebuild from ideal weights would miss
    assert full["inl_max"] > 0.3 and full["inl_min"] < -0.3
    assert max(linearity.inl([vout[k] for k in SET], SET)) < full["inl_max"] - 0.05


def test_rebuild_of_a_transfer_with_an_interaction_misses():
    vout, current = case_transfer("interaction.data")
    full = linearity.full_figures(vout, current)[0]
    found, _, rebuilt, levels, _ = short_of(vout, current)
    every = linearity.inl(vout)
    # bit 0 weighs 0.3 LSB more where bit 5 is set, so code 33 sits 0.3 LSB high in the
    # transfer, while the rebuild spreads that across the segment at 1/31 of it per LSB
    assert every[33] - levels[33] == pytest.approx(0.3 - 0.3 / 31, abs=0.005)
    assert max(abs(a - b) for a, b in zip(every, levels)) == pytest.approx(0.3 - 0.3 / 31,
                                                                          abs=0.005)
    # and the printed figure misses too, by 0.03 LSB at this pattern
    assert full["inl_max"] - found["inl_max"] > 0.02


# inputs that must fail, with no figure printed and no per-code file

def failed(folder, says):
    code, figures, errors = post(folder)
    assert code == 1
    assert figures == {}
    assert len(errors.strip().splitlines()) == 1
    assert says in errors
    assert not (folder / linearity.CODES_FILE).exists()


def copy_case(folder, name):
    (folder / SHORT_DATA).write_text((CASES / name).read_text())


def test_missing_file(tmp_path):
    failed(tmp_path, "cannot read linearity_full.data or linearity_short.data")


def test_both_forms_in_one_folder(tmp_path):
    write_data(tmp_path, transfer())
    write_rows(tmp_path / FULL_DATA, transfer())
    failed(tmp_path, "holds the data of both forms")


def test_short_file(tmp_path):
    copy_case(tmp_path, "short.data")
    failed(tmp_path, f"holds {len(SET) - 1} indices of {len(SET)}")


def test_nan(tmp_path):
    copy_case(tmp_path, "nan.data")
    failed(tmp_path, f"line {SET.index(512) + 2} holds a value that is not finite")


def test_garbled_line(tmp_path):
    copy_case(tmp_path, "garbled.data")
    failed(tmp_path, f"line {SET.index(320) + 2} is garbled")


def test_infinite_value(tmp_path):
    vout = transfer()
    vout[992] = np.inf
    write_data(tmp_path, vout)
    failed(tmp_path, "not finite")


def test_current_not_finite(tmp_path):
    current = currents({})
    current[555] = np.nan
    write_data(tmp_path, transfer(), current)
    failed(tmp_path, f"line {SET.index(555) + 2} holds a value that is not finite")


def test_all_codes_is_too_many(tmp_path):
    write_rows(tmp_path / SHORT_DATA, transfer())
    failed(tmp_path, f"holds 1024 indices of {len(SET)}")


def test_indices_out_of_order(tmp_path):
    write_data(tmp_path, transfer())
    path = tmp_path / SHORT_DATA
    lines = path.read_text().splitlines()
    lines[11], lines[12] = lines[12], lines[11]
    path.write_text("\n".join(lines) + "\n")
    failed(tmp_path, "holds index 11 where index 10 belongs")


@pytest.mark.parametrize("vout", [np.zeros(1024), transfer()[::-1]])
def test_lsb_not_positive(tmp_path, vout):
    write_data(tmp_path, vout)
    failed(tmp_path, "endpoint LSB")


def test_low_bits_that_do_not_rise(tmp_path):
    vout = transfer()
    for code in (1, 2, 4, 8, 16):
        vout[code] = vout[0] - LSB
    write_data(tmp_path, vout)
    failed(tmp_path, "low 5 bits' weights sum to")


def test_rebuild_needs_each_segment_end():
    codes = [code for code in SET if code != 351]
    vout = [LSB * code for code in codes]
    with pytest.raises(linearity.BenchError, match="the set lacks codes 351"):
        linearity.rebuild(vout, codes)


def test_no_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT), "post"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert read_figures(result.stdout) == {}
    assert "SIGNOFF_DIR is not set" in result.stderr


# the decks: as typed out, and the short form's bit sources on an ideal DAC in place of the cell

@pytest.mark.parametrize("form", ["full", "short"])
def test_deck_is_current(form):
    assert (ROOT / linearity.deck_path(form)).read_text() == linearity.deck(form)


IDEAL_DAC = """.subckt dac10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vdd vss out
bout out vss v = v(vref) * (512 * v(d9) + 256 * v(d8) + 128 * v(d7) + 64 * v(d6) + 32 * v(d5)
+ + 16 * v(d4) + 8 * v(d3) + 4 * v(d2) + 2 * v(d1) + v(d0)) / v(vdd) / 1024
rload vref vss 10k
.ends
"""


def test_deck_sets_the_codes(tmp_path):
    cell = tmp_path / "ideal.spice"
    cell.write_text(IDEAL_DAC)
    deck = bench_deck((ROOT / linearity.deck_path("short")).read_text(), cell)
    _, output = run_ngspice(deck, tmp_path)
    vout, _ = linearity.read_data(tmp_path / SHORT_DATA, len(SET), "index", "indices")
    assert vout == pytest.approx([VREF * code / 1024 for code in SET], abs=1e-9), output[-2000:]


# the short form against the network model of the sizing: with a spread of switch on-resistance
# and resistances in series with VREF and VSS, the short form's figures must come within
# 0.001 LSB of the full form's over every code, and its VREF current within 0.1 uA. The linear
# network's current from VREF is G(c) times the voltage across it, and the same current returns
# through VSS, so with feeds R_ref and R_ss the voltage across the network is
# VREF / (1 + (R_ref + R_ss) G) and OUT sits R_ss G times it above VSS besides.

# the gate's spread: on-resistance about the sizing's corners with the PMOS as strong as the
# NMOS or weaker, as drawn, and feeds up to 0.2 ohm to VREF and 0.1 ohm to VSS. The extracted
# top cell behaves as if about 0.05 ohm were shared by every switch on each side (eleventh
# review, R1), and the drive's drops to its farthest switch, 18.2 uV on VREF and 37.4 uV on VSS
# at tt 27 C, bound them at 0.08 and 0.17 ohm
SPREAD_NMOS = [30.0, 45.0, 60.0]
SPREAD_RATIO = [1.0, 1.3, 1.65, 2.0]
FEEDS = [(0.0, 0.0), (0.1, 0.0), (0.2, 0.0), (0.0, 0.1), (0.1, 0.1)]
# past it, listed and not gated: a PMOS stronger than the NMOS or four times weaker, larger
# on-resistance, and feeds up to what the drive's 70 uV rows let through and beyond
WIDE_NMOS = [120.0]
WIDE_RATIO = [0.5, 0.75, 4.0]
LARGE_FEEDS = [(0.0, 0.2), (0.1, 0.2), (0.3, 0.0), (0.0, 0.3), (1.0, 0.0), (0.0, 1.0),
               (2.0, 2.0)]
AGREEMENT_LSB = linearity.AGREEMENT_LSB
AGREEMENT_UA = linearity.AGREEMENT_UA
# mismatch samples of the units at tt-like switches and feeds, listed where they miss; a miss
# past this bound fails, since the rebuild would then be broken rather than approximate
SAMPLES = 40
SAMPLE_POINT = (45.0, 1.15, (0.05, 0.05))
BROKEN_LSB = 0.01


def gated(key):
    ron_n, ratio, feeds = key
    return ron_n in SPREAD_NMOS and ratio in SPREAD_RATIO and feeds in FEEDS


def sizing_network():
    from jeslad import network
    from jeslad.mismatch import read_toml

    sizing = read_toml(ROOT / "design" / "dac10" / "sizing.toml", "sizing")
    allocation = network.Allocation(sizing["allocation"]["top_bit_units"],
                                    sizing["allocation"]["branch_units"])
    net = network.segmented(10, 3, allocation, copies=sizing["switch"]["therm_copies"])
    return network, net, sizing


def with_feeds(network, solution, ron_p, feeds):
    """OUT and the VREF current at every code with the feeds in series."""
    per_volt = network.vref_current(solution, ron_p) / VREF
    out_per_volt = solution.out / VREF
    ref, ss = feeds
    across = VREF / (1 + (ref + ss) * per_volt)
    return across * (out_per_volt + ss * per_volt), across * per_volt


@pytest.fixture(scope="module")
def model_transfers():
    network, net, sizing = sizing_network()
    found = {}
    for ron_n in SPREAD_NMOS + WIDE_NMOS:
        for ratio in SPREAD_RATIO + WIDE_RATIO:
            solution = network.solve(net, sizing["unit"]["r_ohm"], ron_n * ratio, ron_n, VREF,
                                     adjoint=False)
            for feeds in FEEDS + LARGE_FEEDS:
                found[ron_n, ratio, feeds] = with_feeds(network, solution, ron_n * ratio, feeds)
    return found


def misses(vout, supplied):
    """The figures where the short form misses the full form: (name, full, short)."""
    vout, current = list(vout), [-value for value in supplied]
    return linearity.form_misses(linearity.full_figures(vout, current)[0],
                                 short_of(vout, current)[0])


def test_feeds_against_a_direct_solve():
    # the closed form of the feeds against the network solved with the feeds as resistors in
    # series: one code, worked as a divider of the Thevenin source that the network shows
    network, net, sizing = sizing_network()
    ron_n, ron_p, feeds = 45.0, 58.5, (0.7, 1.3)
    code = 555
    solution = network.solve(net, sizing["unit"]["r_ohm"], ron_p, ron_n, VREF, codes=[code],
                             adjoint=False)
    vout, current = with_feeds(network, solution, ron_p, feeds)
    conductance = network.vref_current(solution, ron_p)[0] / VREF
    # the network between its VREF and VSS sides is one conductance at a given code
    across = VREF - current[0] * sum(feeds)
    assert current[0] == pytest.approx(conductance * across, rel=1e-12)
    assert vout[0] == pytest.approx(current[0] * feeds[1] + across * solution.out[0] / VREF,
                                    rel=1e-12)
    # and a factor of 2 in either feed would show
    assert abs(vout[0] - with_feeds(network, solution, ron_p, (1.4, 1.3))[0][0]) > 1e-6
    assert abs(vout[0] - with_feeds(network, solution, ron_p, (0.7, 2.6))[0][0]) > 1e-6


def test_set_holds_the_models_extremes(model_transfers, note):
    missed = {key: misses(vout, supplied)
              for key, (vout, supplied) in model_transfers.items() if gated(key)}
    assert {key: found for key, found in missed.items() if found} == {}
    note(f"short form against the model: {len(missed)} cases held within {AGREEMENT_LSB} LSB")


def test_carries_alone_miss_the_feed(model_transfers):
    # without 469, 555, 725 and 993 a 2 ohm VREF feed moves the lowest INL and the highest
    # VREF current off the carries
    network, net, sizing = sizing_network()
    solution = network.solve(net, sizing["unit"]["r_ohm"], 45.0 * 1.3, 45.0, VREF,
                             adjoint=False)
    vout, supplied = with_feeds(network, solution, 45.0 * 1.3, (2.0, 0.0))
    codes = sorted(linearity.CARRIES)
    part = [vout[k] for k in codes]
    assert max(supplied[k] for k in codes) < max(supplied) - AGREEMENT_UA * 1e-6
    assert min(linearity.inl(part, codes)) - min(linearity.inl(list(vout))) > AGREEMENT_LSB


def test_past_the_spread(model_transfers, note):
    listed = 0
    for key, (vout, supplied) in model_transfers.items():
        if not gated(key):
            for name, full, part in misses(vout, supplied):
                listed += 1
                note(f"listed miss: with NMOS {key[0]:g} ohm, PMOS {key[1]:g} times it and "
                     f"feeds of {key[2][0]:g} ohm to VREF and {key[2][1]:g} ohm to VSS the "
                     f"short form's {name} is {part:.4f} against {full:.4f} over every code")
    note(f"short form against the model past the spread: {listed} listed misses")


def test_mismatch_samples(note):
    network, net, sizing = sizing_network()
    ron_n, ratio, feeds = SAMPLE_POINT
    rng = np.random.default_rng(1)
    listed, worst = 0, 0.0
    for sample in range(1, SAMPLES + 1):
        units = sizing["unit"]["r_ohm"] * (1 + sizing["unit"]["sigma_relative"]
                                           * rng.standard_normal(net.units))
        solution = network.solve(net, units, ron_n * ratio, ron_n, VREF, adjoint=False)
        vout, supplied = with_feeds(network, solution, ron_n * ratio, feeds)
        for name, full, part in misses(vout, supplied):
            listed += 1
            if name != "reversals":
                worst = max(worst, abs(full - part) if "iref" not in name else 0.0)
            note(f"listed miss: mismatch sample {sample} of the model, NMOS {ron_n:g} ohm, PMOS "
                 f"{ratio:g} times it, feeds of {feeds[0]:g} and {feeds[1]:g} ohm: the short "
                 f"form's {name} is {part:.5f} against {full:.5f} over every code")
            assert name != "reversals", "the short form missed a reversal"
    note(f"short form against {SAMPLES} mismatch samples of the model: {listed} listed misses, "
         f"worst {worst:.5f} LSB")
    assert worst < BROKEN_LSB
