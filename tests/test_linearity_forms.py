"""The linearity bench's short form against its full form on the drawn top cell, at every point
and sample that both have run, from the tables that `make static` and `make short-table` write
from sign-off's runs, and the table reader on inputs that must fail."""

import importlib.util

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "linearity.py"
SPEC = importlib.util.spec_from_file_location("linearity", SCRIPT)
linearity = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(linearity)

FULL = ROOT / "signoff" / "static" / "dac10_full.csv"
SHORT = ROOT / "signoff" / "static" / "dac10_short.csv"
CASES = ROOT / "tests" / "cases" / "linearity_forms"
CORNERS = ["tt", "ss", "ff", "ss_lowres"]
TEMPS = [-40, 27, 125]
SAMPLES = 40
AGREEMENT_LSB = 0.001
AGREEMENT_UA = 0.1
# past this the rebuild is broken rather than approximate, and the test fails
BROKEN_LSB = 0.01
# the same code of the same design gives the same output in both forms, since under the kit's
# ngbehavior=hsa every code is a fresh operating point; more than this means the two tables
# come from different designs
SAME_DESIGN_V = 1e-6
LSB_NAMES = ["dnl_max", "dnl_min", "inl_max", "inl_min"]


def expected_runs():
    points = [f"{corner}_temp_{temp}" for corner in CORNERS for temp in TEMPS]
    return (set(points) | {f"{point}_vref_1.4" for point in points}
            | {f"tt_sample_{sample}" for sample in range(1, SAMPLES + 1)})


def misses(full, short):
    """The figures where a short form misses the full form: (name, full, short)."""
    found = [(name, full[name], short[name]) for name in LSB_NAMES
             if abs(full[name] - short[name]) > AGREEMENT_LSB]
    if full["reversals"] != short["reversals"]:
        found.append(("reversals", full["reversals"], short["reversals"]))
    if abs(full["iref_max_ua"] - short["iref_max_ua"]) > AGREEMENT_UA:
        found.append(("iref_max_ua", full["iref_max_ua"], short["iref_max_ua"]))
    return found


def worst_lsb(found):
    return max([abs(full - part) for name, full, part in found if name in LSB_NAMES],
               default=0.0)


@pytest.fixture(scope="module")
def full_table():
    return linearity.read_table(FULL)


def test_the_full_form_ran_whole(full_table):
    assert {form for form, _, _, _ in full_table.values()} == {"full"}
    missing = sorted(expected_runs() - set(full_table))
    assert not missing, f"the full form has not run at {', '.join(missing)}"


def test_short_form_from_the_full_runs(full_table, note):
    # the short form's arithmetic on the set's codes of each full run: where it misses the
    # every-code figures, the twin argument fails on the drawn circuit at that point
    listed, worst = 0, 0.0
    for run, (_, figures, vout, current) in sorted(full_table.items()):
        short = linearity.short_figures(vout, current)[0]
        found = misses(figures, short)
        for name, full, part in found:
            listed += 1
            note(f"listed miss: {run}, the short form's {name} from the full run's codes is "
                 f"{part:.5f} against {full:.5f} over every code")
        assert all(name != "reversals" for name, _, _ in found), run
        worst = max(worst, worst_lsb(found))
    note(f"short form from {len(full_table)} full runs: {listed} listed misses, worst "
         f"{worst:.5f} LSB")
    assert worst < BROKEN_LSB


def test_short_runs_against_full_runs(full_table, note):
    short_table = linearity.read_table(SHORT)
    assert {form for form, _, _, _ in short_table.values()} == {"short"}
    missing = sorted(set(short_table) - set(full_table))
    assert not missing, f"the full form has not run at {', '.join(missing)}"
    listed, worst, apart = 0, 0.0, 0.0
    for run, (_, short, vout, current) in sorted(short_table.items()):
        _, full, full_vout, full_current = full_table[run]
        apart = max(apart, max(abs(a - b) for a, b in zip(vout, full_vout)))
        found = misses(full, short)
        for name, value, part in found:
            listed += 1
            note(f"listed miss: {run}, the short form's {name} is {part:.5f} against "
                 f"{value:.5f} from every code")
        assert all(name != "reversals" for name, _, _ in found), run
        worst = max(worst, worst_lsb(found))
    note(f"short runs against full runs at {len(short_table)} points and samples: {listed} "
         f"listed misses, worst {worst:.5f} LSB; the set's outputs agree within "
         f"{apart * 1e9:.1f} nV")
    assert apart < SAME_DESIGN_V, "the two tables come from different designs"
    assert worst < BROKEN_LSB


# the reader on inputs that must fail

@pytest.mark.parametrize("name, says", [
    ("absent.csv", "cannot read absent.csv"),
    ("header.csv", "does not start with the table's header"),
    ("garbled.csv", "row 3 is garbled"),
    ("short_row.csv", "row 3 is garbled"),
    ("nan.csv", "row 2 holds a value that is not finite"),
    ("repeated.csv", "row 3 is garbled"),
    ("empty.csv", "holds no runs")])
def test_bad_tables_fail(name, says):
    with pytest.raises(linearity.BenchError, match=says):
        linearity.read_table(CASES / name)


def test_a_good_table_reads():
    table = linearity.read_table(CASES / "good.csv")
    assert sorted(table) == ["tt_temp_27", "tt_temp_27_vref_1.4"]
    form, figures, vout, current = table["tt_temp_27"]
    assert form == "full"
    assert figures["dnl_min"] == -0.0366
    assert len(vout) == len(current) == len(linearity.SET)
