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


misses = linearity.form_misses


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


def list_misses(pairs, note, against):
    """Notes each miss of the short form's figures against the full form's over (run, full,
    short) and fails on a missed reversal: the count of misses and the worst in LSB."""
    listed, worst = 0, 0.0
    for run, full, short in pairs:
        found = misses(full, short)
        for name, value, part in found:
            listed += 1
            note(f"listed miss: {run}, the short form's {name} {against} is {part:.5f} "
                 f"against {value:.5f} over every code")
        assert all(name != "reversals" for name, _, _ in found), run
        worst = max(worst, worst_lsb(found))
    return listed, worst


def test_short_form_from_the_full_runs(full_table, note):
    # the short form's arithmetic on the set's codes of each full run: where it misses the
    # every-code figures, the twin argument fails on the drawn circuit at that point
    pairs = [(run, figures, linearity.short_figures(vout, current)[0])
             for run, (_, figures, vout, current) in sorted(full_table.items())]
    listed, worst = list_misses(pairs, note, "from the full run's codes")
    note(f"short form from {len(full_table)} full runs: {listed} listed misses, worst "
         f"{worst:.5f} LSB")
    assert worst < BROKEN_LSB


def test_short_runs_against_full_runs(full_table, note):
    short_table = linearity.read_table(SHORT)
    assert {form for form, _, _, _ in short_table.values()} == {"short"}
    missing = sorted(set(short_table) - set(full_table))
    assert not missing, f"the full form has not run at {', '.join(missing)}"
    runs = sorted(short_table)
    apart = max(abs(a - b) for run in runs
                for a, b in zip(short_table[run][2], full_table[run][2]))
    pairs = [(run, full_table[run][1], short_table[run][1]) for run in runs]
    listed, worst = list_misses(pairs, note, "in its own run")
    note(f"short runs against full runs at {len(runs)} points and samples: {listed} listed "
         f"misses, worst {worst:.5f} LSB; the set's outputs agree within {apart * 1e9:.1f} nV")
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


# the comparison of the two forms: a thousandth of an LSB and 0.1 uA just past and just inside,
# a miss of either sign, and a different count of reversals

BASE = {"dnl_max": 0.1, "dnl_min": -0.2, "inl_max": 0.3, "inl_min": -0.4, "reversals": 0,
        "iref_max_ua": 120.0}


@pytest.mark.parametrize("name", LSB_NAMES)
@pytest.mark.parametrize("share, sign", [(1.01, 1), (0.99, 1), (1.01, -1), (0.99, -1)])
def test_lsb_agreement_just_past_and_inside(name, share, sign):
    short = dict(BASE, **{name: BASE[name] + sign * share * linearity.AGREEMENT_LSB})
    found = misses(BASE, short)
    assert [entry[0] for entry in found] == ([name] if share > 1 else [])


@pytest.mark.parametrize("share", [1.01, 0.99])
def test_current_agreement_just_past_and_inside(share):
    short = dict(BASE, iref_max_ua=BASE["iref_max_ua"] - share * linearity.AGREEMENT_UA)
    assert [entry[0] for entry in misses(BASE, short)] == (["iref_max_ua"] if share > 1 else [])


def test_a_different_count_of_reversals_misses():
    assert misses(BASE, dict(BASE, reversals=1)) == [("reversals", 0, 1)]
