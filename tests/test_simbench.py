"""The simulation benchmark: its reading of ngspice's counts, and the counts of a short sweep of the
extracted top cell across the carries into codes 64 and 128 held to the mended figures.

The logs in tests/cases/simbench are ngspice's output of two runs of the benchmark's decks, kept
whole. Each bad case is the good log with one line taken out or changed.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import ROOT, signoff_extract

sys.path.insert(0, str(ROOT / "benches"))

import simbench
from simbench import BenchError

CASES = ROOT / "tests" / "cases" / "simbench"
SWEEP_LOG = CASES / "sweep.txt"
TRANSIENT_LOG = CASES / "transient.txt"
SWEEP_CODES = 16

# Codes 60 to 67 and 124 to 131 cross the carries into 64 and 128. The mended sweep took 13.1
# Newton iterations a code at tt and 27 C and 16.2 at ff and -40 C; the limits leave room for
# another extraction's numbering. One code that falls back to gmin stepping adds about 100
# iterations, 6 a code over the 16.
SHORT_SWEEP = ((60, 67), (124, 131))
MOST_PER_CODE = {"tt 27 C": 16, "ff -40 C": 21}


def text(path):
    return Path(path).read_text()


# reading a sweep

def test_sweep_counts_of_a_whole_log():
    found = simbench.sweep_counts(text(SWEEP_LOG), SWEEP_CODES)
    assert found["equations"] == 10555
    assert found["iterations"] == 1536
    assert found["fallbacks"] == 9
    assert found["seconds"] == pytest.approx(43.4255)


@pytest.mark.parametrize("label", ["Circuit Equations", "Total iterations",
                                   "Total analysis time (seconds)"])
def test_a_missing_count_fails(label):
    lines = [line for line in text(SWEEP_LOG).splitlines() if not line.startswith(label)]
    with pytest.raises(BenchError, match="printed no"):
        simbench.sweep_counts("\n".join(lines), SWEEP_CODES)


def test_a_garbled_count_fails():
    log = text(SWEEP_LOG).replace("Total iterations = 1536", "Total iterations = 15#6")
    with pytest.raises(BenchError, match="garbled"):
        simbench.sweep_counts(log, SWEEP_CODES)


def test_a_repeated_count_fails():
    log = text(SWEEP_LOG).replace("Total iterations = 1536",
                                  "Total iterations = 1536\nTotal iterations = 12")
    with pytest.raises(BenchError, match="2 times"):
        simbench.sweep_counts(log, SWEEP_CODES)


def test_a_run_that_ended_early_fails():
    log = text(SWEEP_LOG)
    last = log.rindex("No. of Data Rows : 8")
    early = log[:last] + "No. of Data Rows : 5" + log[last + len("No. of Data Rows : 8"):]
    with pytest.raises(BenchError, match="ended early"):
        simbench.sweep_counts(early, SWEEP_CODES)
    cut = log[:last] + log[last + len("No. of Data Rows : 8"):]
    with pytest.raises(BenchError, match="8 rows of 16"):
        simbench.sweep_counts(cut, SWEEP_CODES)


def test_more_rows_than_codes_fail():
    log = text(SWEEP_LOG).replace("No. of Data Rows : 8", "No. of Data Rows : 9", 1)
    with pytest.raises(BenchError, match="17 rows for 16 codes"):
        simbench.sweep_counts(log, SWEEP_CODES)


def test_a_garbled_row_count_fails():
    log = text(SWEEP_LOG).replace("No. of Data Rows : 8", "No. of Data Rows : 8x", 1)
    with pytest.raises(BenchError, match="garbled"):
        simbench.sweep_counts(log, SWEEP_CODES)


def test_an_error_fails_even_with_every_count():
    log = text(SWEEP_LOG) + "\nError: no such vector v(out)\n"
    with pytest.raises(BenchError, match="no such vector"):
        simbench.sweep_counts(log, SWEEP_CODES)


def test_source_stepping_fails():
    log = text(SWEEP_LOG) + "\nNote: Starting source stepping\n"
    with pytest.raises(BenchError, match="source stepping"):
        simbench.sweep_counts(log, SWEEP_CODES)


def test_fewer_iterations_than_codes_fail():
    log = text(SWEEP_LOG).replace("Total iterations = 1536", "Total iterations = 15")
    with pytest.raises(BenchError, match="cannot solve 16 codes"):
        simbench.sweep_counts(log, SWEEP_CODES)


def test_each_fallback_note_counts_once():
    log = text(SWEEP_LOG)
    fewer = log.replace("Note: Starting dynamic gmin stepping\n", "", 1)
    assert simbench.sweep_counts(fewer, SWEEP_CODES)["fallbacks"] == 8
    assert simbench.sweep_counts(log, SWEEP_CODES)["fallbacks"] == 9


# reading a transient

def test_transient_counts_of_a_whole_log():
    found = simbench.transient_counts(text(TRANSIENT_LOG))
    assert found["points"] > 0 and found["iterations"] >= found["points"]
    assert found["seconds"] > 0


@pytest.mark.parametrize("label", ["Transient timepoints", "Transient iterations",
                                   "Transient analysis time"])
def test_a_missing_transient_count_fails(label):
    lines = [line for line in text(TRANSIENT_LOG).splitlines()
             if not line.startswith(label + " ")]
    with pytest.raises(BenchError, match="printed no"):
        simbench.transient_counts("\n".join(lines))


def test_a_transient_without_points_fails():
    log = text(TRANSIENT_LOG)
    points = simbench.count(log, "Transient timepoints")
    log = log.replace(f"Transient timepoints = {points:g}", "Transient timepoints = 0")
    with pytest.raises(BenchError, match="no time points"):
        simbench.transient_counts(log)


# the figures and the options

def test_the_projected_run_adds_the_loading_time_once():
    run = simbench.Run("tt 27 C", 16, 10555, 192, 0, 3.2, 23.2)
    assert run.per_code == 12
    assert run.seconds_per_code == pytest.approx(0.2)
    # 20 s of loading and 1024 codes at 0.2 s
    assert run.full_run_minutes == pytest.approx((20 + 204.8) / 60)


@pytest.mark.parametrize("codes, expected", [("0-191", [(0, 191)]),
                                             ("60-67,124-131", [(60, 67), (124, 131)])])
def test_code_ranges(codes, expected):
    assert simbench.parse_ranges(codes) == expected


@pytest.mark.parametrize("codes", ["0-1024", "67-60", "60", "a-b", "0-191,", ""])
def test_bad_code_ranges_fail(codes):
    with pytest.raises(BenchError):
        simbench.parse_ranges(codes)


@pytest.mark.parametrize("points", ["nokit:27", "tt", "tt:warm", "tt:27,"])
def test_bad_points_fail(points):
    with pytest.raises(BenchError):
        simbench.parse_points(points)


def test_the_deck_narrows_the_bench_and_keeps_its_options(tmp_path):
    bench = text(simbench.BENCH)
    deck = simbench.sweep_deck(bench, tmp_path / "dac10.spice", "ff", -40, SHORT_SWEEP)
    assert "dc vcode 60 67 1\ndc vcode 124 131 1" in deck
    assert "dc vcode 0 1023 1" not in deck
    assert simbench.OPTIONS.findall(bench)[0] in deck
    assert ".temp -40" in deck and ".param vdd=1.98" in deck
    assert deck.index("rusage all") < deck.index(".endc")


def test_a_bench_without_its_sweep_fails(tmp_path):
    bench = text(simbench.BENCH).replace("dc vcode 0 1023 1", "dc vcode 0 511 1")
    with pytest.raises(BenchError, match="no single line"):
        simbench.sweep_deck(bench, tmp_path / "dac10.spice", "tt", 27, SHORT_SWEEP)


def test_a_missing_netlist_fails(tmp_path):
    assert simbench.main(["--netlist", str(tmp_path / "none.spice"), "--no-transient"]) == 1


# the extracted top cell

@pytest.fixture(scope="module")
def extracted():
    return signoff_extract("dac10")


def test_short_sweep_holds_the_mended_counts(extracted, tmp_path, note):
    points = (("tt", 27), ("ff", -40))
    with ThreadPoolExecutor(len(points)) as pool:
        runs = list(pool.map(lambda point: simbench.measure(extracted, *point, SHORT_SWEEP,
                                                            tmp_path), points))
    for run in runs:
        note(f"bench-sim short sweep, {run.point}: {run.per_code:.1f} iterations a code, "
             f"{run.fallbacks} gmin fallbacks, {run.seconds_per_code:.3f} s a code")
    assert [run.codes for run in runs] == [SWEEP_CODES, SWEEP_CODES]
    for run in runs:
        assert run.fallbacks == 0, f"{run.point}: {run.fallbacks} codes fell back to gmin stepping"
        assert run.per_code <= MOST_PER_CODE[run.point], \
            f"{run.point}: {run.per_code:.1f} Newton iterations a code"
