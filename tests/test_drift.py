"""Checks benches/drift.py against full scales whose drift is known, and runs benches/drift.sp
on a divider of VREF whose lower resistor has a known temperature coefficient."""

import importlib.util
import shutil

import pytest

from conftest import ROOT, deck_on_stand_in, post_without_folder, run_post

CASES = ROOT / "tests" / "cases" / "drift"
SCRIPT = ROOT / "benches" / "drift.py"

SPEC = importlib.util.spec_from_file_location("drift", SCRIPT)
drift = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(drift)

VREF = 1.8
ROOM = VREF * 1023 / 1024


def write_run(folder, outputs, currents=None):
    """Both sweep files from OUT at -40, 27 and 125 C, and the VREF source's current."""
    currents = currents or {-40: -22e-6, 27: -21e-6, 125: -20e-6}

    def rows(temps):
        lines = [" temp-sweep v(out) v(vref) i(vvref)"]
        lines += [f" {temp:.15e} {outputs[temp]:.15e} {VREF:.15e} {currents[temp]:.15e}"
                  for temp in temps]
        return "\n".join(lines) + "\n"

    (folder / drift.SPAN_FILE).write_text(rows([-40, 125]))
    (folder / drift.ROOM_FILE).write_text(rows([27]))


def post(folder):
    return run_post(SCRIPT, folder)


def judged(folder, outputs):
    write_run(folder, outputs)
    code, figures, _, errors = post(folder)
    assert code == 0, errors
    return figures


# V = V27 (1 + k (T - 27)) drifts k per C

@pytest.mark.parametrize("slope", [40e-6, -25e-6])
def test_linear(tmp_path, slope):
    outputs = {temp: ROOM * (1 + slope * (temp - 27)) for temp in (-40, 27, 125)}
    figures = judged(tmp_path, outputs)
    assert figures["fs_drift_ppm_per_c"] == pytest.approx(slope * 1e6, rel=1e-5)
    assert figures["fs_change_uv"] == pytest.approx(ROOM * slope * 165 * 1e6, rel=1e-5)


def test_flat(tmp_path):
    figures = judged(tmp_path, {-40: ROOM, 27: ROOM, 125: ROOM})
    assert figures["fs_drift_ppm_per_c"] == 0
    assert figures["fs_change_uv"] == 0


def test_vref_current_at_each_end(tmp_path):
    # ngspice's current into the source's positive end is what VREF supplies, negated
    write_run(tmp_path, {-40: ROOM, 27: ROOM, 125: ROOM}, {-40: -23e-6, 27: -1.0, 125: -19e-6})
    code, figures, _, errors = post(tmp_path)
    assert code == 0, errors
    assert figures["iref_cold_ua"] == pytest.approx(23)
    assert figures["iref_hot_ua"] == pytest.approx(19)


def copy_case(folder, span="drift.data", room="drift_27.data"):
    if span:
        shutil.copy(CASES / span, folder / drift.SPAN_FILE)
    if room:
        shutil.copy(CASES / room, folder / drift.ROOM_FILE)


def test_case_files(tmp_path):
    # the base of the bad inputs below, 10 ppm/C
    copy_case(tmp_path)
    code, figures, _, errors = post(tmp_path)
    assert code == 0, errors
    assert figures["fs_drift_ppm_per_c"] == pytest.approx(10, rel=1e-5)
    assert figures["iref_cold_ua"] == pytest.approx(21 * (1 + 5e-4 * 67), rel=1e-9)
    assert figures["iref_hot_ua"] == pytest.approx(21 * (1 - 5e-4 * 98), rel=1e-9)


# inputs that must fail, with no figure printed

def failed(folder, *says):
    code, figures, printed, errors = post(folder)
    assert code == 1, printed + errors
    assert figures == {}
    assert len(errors.strip().splitlines()) == 1
    assert errors.startswith("drift.py: ")
    for words in says:
        assert words in errors


def test_missing_span(tmp_path):
    copy_case(tmp_path, span=None)
    failed(tmp_path, "cannot read drift.data")


def test_missing_room(tmp_path):
    copy_case(tmp_path, room=None)
    failed(tmp_path, "cannot read drift_27.data")


@pytest.mark.parametrize("span, says", [
    ("short.data", "holds 1 rows where it needs 2"),
    ("nan.data", "line 3 holds a value that is not finite"),
    ("garbled.data", "line 3 is garbled"),
    ("header.data", "does not start with the header temp-sweep"),
    ("temps.data", "holds the temperatures [0.0, 125.0]"),
])
def test_bad_span(tmp_path, span, says):
    copy_case(tmp_path, span=span)
    failed(tmp_path, "drift.data", says)


def test_empty_room(tmp_path):
    copy_case(tmp_path, room="empty.data")
    failed(tmp_path, "drift_27.data holds 0 rows where it needs 1")


def test_room_not_positive(tmp_path):
    write_run(tmp_path, {-40: 1.0, 27: 0.0, 125: 1.0})
    failed(tmp_path, "at 27 C is 0 V")


def test_no_folder():
    code, errors = post_without_folder(SCRIPT)
    assert code == 1
    assert "SIGNOFF_DIR is not set" in errors


# the deck on a divider of VREF whose lower resistor rises 1000 ppm/C

TC1 = 1e-3
STAND_IN = f""".subckt dac10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vdd vss out
rtop vref out 10k
rbottom out vss 10k tc1={TC1:g}
.ends
"""


def test_deck_on_a_divider(tmp_path):
    code, figures, _, errors, output = deck_on_stand_in("drift", STAND_IN, tmp_path)
    assert code == 0, errors + output

    def divider(temp):
        lower = 1 + TC1 * (temp - 27)
        return VREF * lower / (1 + lower)

    # 493.2 ppm/C
    hand = (divider(125) - divider(-40)) / divider(27) / 165 * 1e6
    assert figures["fs_drift_ppm_per_c"] > 0
    assert figures["fs_drift_ppm_per_c"] == pytest.approx(hand, rel=0.01)
    assert figures["fs_change_uv"] == pytest.approx((divider(125) - divider(-40)) * 1e6,
                                                    rel=0.01)
