"""jeslad order: the paper's table, the placement score and its parts, the committed
placements, review case C2, every swap of the committed dac10 placement, and bad inputs."""

import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from jeslad import network, order, routing
from jeslad.order import OrderError

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "tests" / "fixtures" / "paper_table2.toml"
DAC10 = ROOT / "design" / "dac10" / "placement.toml"
TRIM8 = ROOT / "design" / "trim8" / "placement.toml"
FAULT = ROOT / "tests" / "faults" / "swapped_pair.patch"


def run(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "jeslad", "order", *args], capture_output=True,
                          text=True, cwd=cwd)


# the paper's table

def paper():
    return tomllib.loads(TABLE.read_text())


@pytest.mark.parametrize("row", paper()["order"], ids=lambda row: row["name"])
def test_paper_table_recomputed(row):
    table = paper()
    errors = np.array(table["errors"]) / 100
    # the paper gives the segment of each position; the order is the position of each segment
    segment = row["segment_of_position"]
    taken = [segment.index(s) + 1 for s in range(1, 9)]
    assert list(np.array(table["errors"])[np.array(taken) - 1]) == row["taken"]
    inl = order.order_inl(errors, taken) * 100
    printed = np.array(row["inl"], dtype=float)
    if row["signs_printed"]:
        assert np.allclose(inl, printed, atol=1e-9)
    else:
        # the symmetric row is printed as magnitudes
        assert np.allclose(np.abs(inl), printed, atol=1e-9)
    assert np.abs(inl).max() == pytest.approx(row["peak"], abs=1e-9)


def test_paper_errors_come_from_a_linear_gradient():
    table = paper()
    errors = order.gradient_errors(8, "linear", order.PAPER_G) * 100
    assert np.allclose(errors, table["errors"], atol=1e-12)
    assert np.allclose(np.array(table["values"]), 5.0 * (1 + errors / 100), atol=1e-12)


def test_paper_orders_built_by_the_tool():
    table = {row["name"]: row for row in paper()["order"]}
    for name, built in (("consecutive", order.consecutive(8)), ("symmetric", order.symmetric(8)),
                        ("new", order.PAPER_ORDER)):
        segment = table[name]["segment_of_position"]
        assert built == [segment.index(s) + 1 for s in range(1, 9)]


def test_table_command_prints_the_three_peaks():
    result = run("--units", "8", "--gradient", "linear")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    peaks = {line.split()[0]: line.split()[-2] for line in lines if "peak" in line
             and "order" in line}
    assert peaks["consecutive"] == "16.00"
    assert peaks["symmetric"] == "7.00"
    assert peaks["paper's"] == "4.00"
    assert float(peaks["best"]) <= 4.0
    assert "+3.00 -7.00 +7.00 -3.00 +1.00 -5.00 +5.00 -1.00" in result.stdout
    assert "INL +3.00 -4.00 +3.00 +0.00 +1.00 -4.00 +1.00 +0.00" in result.stdout


def test_best_of_eight_is_the_least_over_every_permutation():
    # a brute force of its own, over both gradients
    import itertools
    sets = [order.gradient_errors(8, g, 0.07) for g in order.GRADIENTS]
    best, peak, how = order.best_order(sets)
    assert how == order.SMALL_SEARCH
    least = min(order.order_peak(sets, [p + 1 for p in perm])
                for perm in itertools.permutations(range(8)))
    assert peak == pytest.approx(least, rel=1e-12)
    assert order.order_peak(sets, best) == pytest.approx(least, rel=1e-12)


def test_larger_counts_name_their_search_and_do_no_worse_than_symmetric():
    sets = [order.gradient_errors(12, "linear", 0.07)]
    best, peak, how = order.best_order(sets, seed=1, restarts=3)
    assert how.startswith(order.LARGE_SEARCH)
    assert sorted(best) == list(range(1, 13))
    assert peak <= order.order_peak(sets, order.symmetric(12)) + 1e-15


def test_least_in_both_orders():
    assert order.first_least([0.2, 0.1]) == 1
    assert order.first_least([0.1, 0.2]) == 0
    # ties go to the first
    assert order.first_least([0.1, 0.1]) == 0


def test_parallel_pairs_of_section_3_2():
    assert order.parallel(1.05, 0.95) == pytest.approx(0.49875, abs=1e-15)
    assert order.parallel(0.99, 1.01) == pytest.approx(0.49995, abs=1e-15)
    assert order.series(1.05, 0.95) == pytest.approx(2.0, abs=1e-15)
    text = order.combinations()
    assert "1.05R parallel 0.95R = 0.49875R" in text
    assert "the paper prints 0.5049495R" in text


@pytest.mark.parametrize("args, says", [
    (["--order", "1,2,2,4,5,6,7,8"], "not a permutation"),
    (["--order", "1,2,3"], "not a permutation"),
    (["--order", "0,1,2,3,4,5,6,7"], "not a permutation"),
    (["--errors", "1,2,3", "--units", "4"], "3 errors given for 4 units"),
    (["--errors", "1,2,3", "--order", "1,2"], "not a permutation"),
    (["--gradient", "cubic"], "unknown gradient 'cubic'"),
    (["--errors", "1,two,3"], "'two' is not a number"),
    (["--errors", "1,nan"], "not finite"),
    (["--errors", ""], "empty"),
    (["--order", "1,2.5"], "'2.5' is not a whole number"),
    (["--errors", "1,2", "--gradient", "linear"], "not both"),
    (["--units", "1"], "2 to 64 units, not 1"),
    (["--units", "65"], "2 to 64 units, not 65"),
    (["--errors", "3"], "2 to 64 units, not 1"),
    (["--g", "0"], "other than zero"),
])
def test_bad_table_inputs_fail(args, says):
    result = run(*args)
    assert result.returncode == 1
    assert says in result.stderr
    assert result.stdout == ""


# the placement score and its parts

def small_scorer(track=1.0):
    """A 4-bit DAC of one thermometer bit: 19 units, quick to search."""
    net = network.segmented(4, 1, network.Allocation(2, 1))
    return order.Scorer(net, order.Geometry(1.89, 0.125, track, 0.14, 25.0, 4.7), 20000.0)


def test_ideal_switches_against_a_network_solve():
    # the transfer of each switch node against the network's own solve with switches of
    # 1e-12 of a unit, which leave the output within 1e-9 of VREF
    scorer, _ = order.place_inputs(ROOT / "design" / "dac10" / "sizing.toml", 1.0)
    rng = np.random.default_rng(3)
    r = 1.0 + 0.003 * rng.standard_normal(scorer.units)
    ideal = scorer.out(r)
    solved = network.solve(scorer.net, r, 1e-12, 1e-12, 1.0, adjoint=False).out
    assert np.max(np.abs(ideal - solved)) < 1e-9
    # and at equal units the output is the code over 1024
    assert np.allclose(scorer.out(np.ones(scorer.units)), np.arange(1024) / 1024, atol=1e-12)


def test_gradient_shapes_in_closed_form():
    scorer = small_scorer()
    # 19 units and four dummies: 23 strips, the centre strip 11, the ends at +-11 pitches
    assert scorer.strips == 23
    linear, quadratic = scorer.errors["linear"], scorer.errors["quadratic"]
    assert linear[0] == pytest.approx(-0.003) and linear[22] == pytest.approx(0.003)
    assert linear[11] == pytest.approx(0.0, abs=1e-18)
    assert quadratic[0] == pytest.approx(0.003)
    assert quadratic[16] == pytest.approx(0.003 * 25 / 121)


def test_line_resistance_in_closed_form():
    # all the current along 10 um
    assert order.line_resistance([(0.0, 1.0), (10.0, -1.0)]) == pytest.approx(10.0)
    # a mirrored pair at +-6 um to a tap between them: each half carries half over 6 um,
    # 2 · 6 · (1/2)² = 3
    assert order.line_resistance([(-6.0, 0.5), (6.0, 0.5), (0.0, -1.0)]) == pytest.approx(3.0)
    # a pair at 0 and 4 um to a pair at 6 and 10 um: segments of 4, 2 and 4 um carry 1/2, 1
    # and 1/2, so 4/4 + 2 + 4/4 = 4
    taps = [(0.0, 0.5), (4.0, 0.5), (6.0, -0.5), (10.0, -0.5)]
    assert order.line_resistance(taps) == pytest.approx(4.0)
    # in either order of the taps
    assert order.line_resistance(taps[::-1]) == pytest.approx(4.0)


def test_overlapping_tracks_of_worked_cases():
    assert order.most_overlapping([(0, 5), (1, 6), (2, 3)]) == 3
    assert order.most_overlapping([(2, 3), (1, 6), (0, 5)]) == 3
    # spans that only touch share no point of track
    assert order.most_overlapping([(0, 5), (5, 9)]) == 1
    # a net whose heads lie on one strip takes no track
    assert order.most_overlapping([(4, 4)]) == 0
    assert order.most_overlapping([]) == 0


def test_wire_share_adds_the_wire_in_series_with_each_element():
    # s series groups of p parallel units, each unit R + W·p/s: the element grows by W
    for count, size in ((4, 2), (3, 3), (2, 1), (1, 1)):
        share = size / count
        r_unit, wire = 1000.0, 7.0
        assert count * (r_unit + wire * share) / size == pytest.approx(count * r_unit / size
                                                                       + wire)
    scorer = order.place_inputs(ROOT / "design" / "dac10" / "sizing.toml", 1.0)[0]
    shares = {order.element_of(label): share for label, share in
              zip(scorer.net.labels, scorer.wire_share)}
    assert shares["leg0"] == pytest.approx(0.5)
    assert shares["branch"] == pytest.approx(1.0)
    assert shares["series3"] == pytest.approx(1.0)
    assert shares["bit2"] == pytest.approx(0.5)


def test_wiring_of_a_leg_in_closed_form():
    # leg0's four groups as mirrored pairs at +-2, +-3, +-4 and +-5 strips, the rest
    # of the units elsewhere; pitch 1.89 um, 0.125 ohm per um at 1 um of track
    scorer = small_scorer()
    leg = scorer.elements[0]
    assert leg.name == "leg0"
    centre = (scorer.strips - 1) // 2
    slot = np.full(scorer.units, -1)
    for g, distance in enumerate((2, 3, 4, 5)):
        slot[leg.groups[g][0]] = centre - distance
        slot[leg.groups[g][1]] = centre + distance
    free = [s for s in range(2, scorer.strips - 2) if s not in slot]
    slot[slot < 0] = free
    wire, _ = scorer.wiring(slot)
    r = 0.125 * 1.89
    # switch net: a pair at +-2 to the middle, 2·2·(1/2)² = 1 pitch; each inner net moves a
    # pair one pitch outwards on both sides, 2·1·(1/2)² = 1/2 pitch, three of them
    assert wire["leg0"] == pytest.approx(r * (1.0 + 3 * 0.5))


def test_channels_and_straps_of_dac10():
    scorer = order.place_inputs(ROOT / "design" / "dac10" / "sizing.toml", 1.0)[0]
    sides = {e.name: side for e, side in zip(scorer.elements, scorer.sides)}
    # a leg starts at its switch in the bottom channel and ends at OUT in the bottom channel
    assert sides["leg3"] == ["bottom", "top", "bottom", "top", "bottom"]
    # the branch of two groups starts at n6 and ends at OUT, both in the bottom channel
    assert sides["branch"] == ["bottom", "top", "bottom"]
    # a one-unit series R joins n(k-1) below to n(k) above, where bit k ends below, so the
    # strap at n(k) carries the series R's current; n6 has bit 6 and the branch below and
    # series 6 above
    expected = {f"series{k}": 1 for k in range(1, 7)}
    assert {name: count for name, count in scorer.straps.items() if count} == expected
    # met3 at 0.047 ohm per square over a 122.2 um strip and two 3.33 um heads, 1 um wide
    assert scorer.geometry.strap_ohm == pytest.approx(0.047 * (122.2 + 2 * 3.33), rel=1e-9)
    # 1 um tracks at 0.14 um spacing: 22 of them take 25.08 um, 23 would take 26.22 um
    assert scorer.geometry.tracks_max == 22


def test_just_past_the_wiring_budget_and_the_channel():
    linear = order.Linearity(0.001, 0, 0.001, 0, 0.0, 0.0)

    def score(wire, tracks):
        return order.Score({"linear": linear}, wire, tracks, 22, linear)
    inside = score({"leg0": 20.0, "leg1": 10.0}, {"top": 22, "bottom": 0})
    assert inside.wire_over == 0.0 and inside.tracks_over == 0
    past = score({"leg0": 20.01, "leg1": 10.0}, {"top": 22, "bottom": 0})
    # 0.01 ohm above 20, and the legs 0.01 ohm beyond 10 ohm apart
    assert past.wire_over == pytest.approx(0.02)
    assert score({"leg0": 12.0, "leg1": 1.99}, {"top": 0, "bottom": 0}).wire_over == \
        pytest.approx(0.01)
    assert score({"leg0": 1.0}, {"top": 0, "bottom": 23}).tracks_over == 1


def test_routed_spread_holds_the_branch_with_the_legs():
    linear = order.Linearity(0.001, 0, 0.001, 0, 0.0, 0.0)

    def score(wire):
        return order.Score({"linear": linear}, wire, {"top": 0}, 22, linear, ("leg", "branch"),
                           order.ARRAY_SPREAD)
    assert score({"leg0": 15.0, "branch": 10.0}).wire_over == 0.0
    assert score({"leg0": 15.0, "branch": 9.99}).wire_over == pytest.approx(0.01)
    assert score({"branch": 15.0, "leg0": 9.99}).wire_over == pytest.approx(0.01)
    assert score({"leg0": 20.01, "branch": 19.0}).wire_over == pytest.approx(0.01)


def test_just_past_the_aims():
    def score(dnl, inl):
        f = order.Linearity(dnl, 0, inl, 0, 0.0, 0.0)
        small = order.Linearity(0.0, 0, 0.0, 0, 0.0, 0.0)
        return order.Score({"linear": f, "quadratic": small}, {}, {"top": 0}, 22, small)
    assert score(0.01, 0.02).primary == pytest.approx(1.0)
    assert score(0.0101, 0.0).primary > 1.0
    assert score(0.0, 0.0201).primary > 1.0
    assert score(0.01, 0.02).misses() == []
    assert score(0.0101, 0.02).misses() == ["linear DNL"]
    assert score(0.01, 0.0201).misses() == ["linear INL"]


def test_compare_in_both_orders():
    low, high = (0.0, 0.0, 0.5, 1.0), (0.0, 0.0, 0.6, 0.9)
    assert order.compare(low, high) == -1
    assert order.compare(high, low) == 1
    # the budget comes before the figures
    assert order.compare((1.0, 0.0, 0.1, 0.1), (0.0, 5.0, 9.0, 9.0)) == 1
    assert order.compare((0.0, 5.0, 9.0, 9.0), (1.0, 0.0, 0.1, 0.1)) == -1
    # equal within the tolerance, and the RMS as a tie-break
    assert order.compare((0.0, 0.0, 0.5, 1.0), (0.0, 0.0, 0.5 * (1 + 1e-10), 1.0)) == 0
    assert order.compare((0.0, 0.0, 0.5, 1.0), (0.0, 0.0, 0.5 * (1 + 2e-8), 1.0)) == -1
    assert order.compare((0.0, 0.0, 0.5, 1.0), (0.0, 0.0, 0.5, 1.1)) == -1


def test_peak_at_in_both_orders():
    assert order.peak_at([0.1, -0.3]) == 1
    assert order.peak_at([-0.3, 0.1]) == 0


def test_search_ends_where_no_swap_lowers_the_score():
    scorer = small_scorer()
    slot, found = order.search(scorer, seed=2, steps=300, passes=30)
    key = scorer.score(slot).key()
    senses = order.swap_scores(scorer, slot, key)
    assert len(senses) == found.swaps
    assert all(sense >= 0 for _, sense in senses)
    assert sum(sense > 0 for _, sense in senses) == found.raising
    # seeded: the same seed gives the same placement
    again, _ = order.search(scorer, seed=2, steps=300, passes=30)
    assert list(again) == list(slot)


def test_kept_wiring_gives_the_score_of_a_fresh_scorer():
    scorer, _ = order.place_inputs(ROOT / "design" / "trim8" / "sizing.toml", 1.0)
    rng = np.random.default_rng(4)
    slot = order.END_DUMMIES + rng.permutation(scorer.units)
    for _ in range(40):
        a, b = rng.integers(scorer.units, size=2)
        slot[[a, b]] = slot[[b, a]]
        kept = scorer.score(slot)
        fresh, _ = order.place_inputs(ROOT / "design" / "trim8" / "sizing.toml", 1.0)
        assert kept.wire == fresh.score(slot).wire
        assert kept.key() == fresh.score(slot).key()


def test_sheet_resistance_scales_the_track_wiring():
    sizing = ROOT / "design" / "dac10" / "sizing.toml"
    kit_scorer = order.place_inputs(sizing, 1.0)[0]
    double = order.place_inputs(sizing, 1.0, sheet_ohm=2 * kit_scorer.geometry.sheet_ohm)[0]
    assert kit_scorer.geometry.sheet_ohm == pytest.approx(0.125)
    slot = order.load_placement(DAC10)[2]
    wire, _ = kit_scorer.wiring(slot)
    doubled, _ = double.wiring(slot)
    # legs have no strap, so their track wiring doubles; series 1 keeps its 6.1 ohm strap
    assert doubled["leg2"] == pytest.approx(2 * wire["leg2"])
    strap = kit_scorer.geometry.strap_ohm
    assert doubled["series1"] - strap == pytest.approx(2 * (wire["series1"] - strap))


def test_search_that_runs_out_of_passes_fails():
    with pytest.raises(OrderError, match="after 1 passes"):
        order.search(small_scorer(), seed=2, steps=1, passes=1)


# the committed placements

@pytest.mark.parametrize("path", [DAC10, TRIM8], ids=["dac10", "trim8"])
def test_committed_placement_holds_its_score(path):
    result = run("--check", str(path.relative_to(ROOT)))
    assert result.returncode == 0, result.stderr
    assert "is not above the recorded one" in result.stdout
    data, scorer, slot, recorded = order.load_placement(path)
    now = scorer.routed(slot)
    assert order.compare(now.key(), recorded) == 0
    # the file says what command wrote it
    assert path.read_text().startswith("# generated by `jeslad order --place design/")


def test_committed_dac10_placement_meets_its_aims(note):
    data, scorer, slot, _ = order.load_placement(DAC10)
    score = scorer.routed(slot)
    note("committed dac10 placement:\n" + order.report(score))
    assert score.misses() == []
    # the array's own row: the legs and the branch within 5 ohm, every leg within 20 ohm
    assert score.spread <= order.ARRAY_SPREAD and max(score.wire.values()) <= order.WIRE_MAX
    assert scorer.units == 82


def test_review_c2_centre_placement_against_the_committed_one(note):
    data, scorer, slot, _ = order.load_placement(DAC10)
    centre = order.centre_placement(scorer)
    centre_score = scorer.score(centre)
    committed = scorer.score(slot)
    bad, good = centre_score.figures["quadratic"].dnl, committed.figures["quadratic"].dnl
    note(f"C2: quadratic gradient, peak DNL {bad:.4f} LSB with bit 6 and the branch in the "
         f"centre, {good:.4f} LSB in the committed placement")
    # bit 6 and the branch take the 17 central strips
    middle = (scorer.strips - 1) // 2
    for unit, label in enumerate(scorer.net.labels):
        if label.startswith(("bit6.", "branch.")):
            assert abs(centre[unit] - middle) <= 8
    assert bad > 0.1
    assert good < 0.1


def test_every_swap_of_different_elements_in_the_committed_dac10_placement(note):
    data, scorer, slot, recorded = order.load_placement(DAC10)
    senses = order.swap_scores(scorer, slot, recorded, routed=True)
    raising = [pair for pair, sense in senses if sense > 0]
    misses = [(scorer.net.labels[a], scorer.net.labels[b]) for (a, b), sense in senses
              if sense <= 0]
    note(f"{len(raising)} of {len(senses)} swaps of two units of different elements raise the "
         f"score of the committed dac10 placement")
    for pair in misses:
        note(f"listed miss: swapping {pair[0]} and {pair[1]} in the committed dac10 placement "
             f"does not raise its score")
    assert len(senses) == data["search"]["swaps"]
    # the search ends where no swap lowers the score
    assert all(sense >= 0 for _, sense in senses)


def test_planted_swapped_pair_is_caught(tmp_path):
    # the fault patch applied to a copy of the committed placement
    need = shutil.which("patch")
    assert need, "patch is not on PATH; the test cannot run without it"
    copy = tmp_path / "design" / "dac10"
    copy.mkdir(parents=True)
    shutil.copy(DAC10, copy / "placement.toml")
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert FAULT.read_text().splitlines()[0].startswith("# deliberate test bug")
    result = run("--check", str(copy / "placement.toml"))
    assert result.returncode == 1
    assert "rose above the one recorded in it" in result.stderr
    # the two swapped units belong to two different legs
    before = tomllib.loads(DAC10.read_text())["row"]["strips"]
    after = tomllib.loads((copy / "placement.toml").read_text())["row"]["strips"]
    moved = [k for k, (a, b) in enumerate(zip(before, after)) if a != b]
    assert len(moved) == 2
    legs = {order.element_of(before[k]) for k in moved}
    assert len(legs) == 2 and all(leg.startswith("leg") for leg in legs)


@pytest.mark.parametrize("scale, fails", [(1 - 5e-9, False), (1 - 2e-8, True)])
def test_check_just_inside_and_just_past_the_recorded_score(tmp_path, scale, fails):
    # the recorded primary lowered by less and by more than the tolerance of 1e-8
    data = tomllib.loads(DAC10.read_text())
    recorded = data["score"]["primary"]
    path = edited(tmp_path, lambda t: t.replace(f"primary = {recorded!r}",
                                                f"primary = {recorded * scale!r}"))
    assert f"primary = {recorded * scale!r}" in path.read_text()
    result = run("--check", str(path))
    assert result.returncode == (1 if fails else 0)


# bad placement files

def edited(tmp_path, change):
    text = change(DAC10.read_text())
    path = tmp_path / "placement.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("change, says", [
    (lambda t: t.replace('"leg0.u1"', '"leg0.u2"', 1), "places unit leg0.u2 twice"),
    (lambda t: t.replace('"leg0.u1"', '"leg9.u1"', 1), "names unit leg9.u1"),
    (lambda t: t.replace('"leg0.u1"', '"dummy"', 1), "a dummy at strip"),
    (lambda t: t.replace('"dummy", "dummy", "', '"dummy", "dummy", "leg0.u1", "', 1),
     "places unit leg0.u1 twice"),
    (lambda t: t.replace('strips = [\n    "dummy", "dummy",', 'strips = [\n    "leg0.u1", '
                                                               '"dummy",', 1), "dummies"),
    (lambda t: t.replace("[row]", "[rows]"), "has no row"),
    (lambda t: t.replace("primary = ", "primary = -"), "not a non-negative number"),
    (lambda t: t.replace("track_um = ", "track_um = -"), "not a positive number"),
    (lambda t: t.replace("sha256 = \"", "sha256 = \"0"), "made for another"),
    (lambda t: t.replace("[score]", "[score"), "not valid TOML"),
    (lambda t: t.replace('strips = [', 'strips = 7\nstrop = [', 1), "not a list of names"),
])
def test_bad_placement_files_fail(tmp_path, change, says):
    path = edited(tmp_path, change)
    before = sorted(p.name for p in tmp_path.iterdir())
    result = run("--check", str(path))
    assert result.returncode == 1
    assert says in result.stderr
    assert sorted(p.name for p in tmp_path.iterdir()) == before


def test_missing_unit_fails(tmp_path):
    path = edited(tmp_path, lambda t: t.replace('"leg0.u1", ', "", 1).replace(
        ', "leg0.u1"', "", 1))
    assert '"leg0.u1"' not in path.read_text()
    result = run("--check", str(path))
    assert result.returncode == 1
    assert "leaves out unit leg0.u1" in result.stderr


@pytest.mark.parametrize("args, says", [
    (["--units", "8", "--steps", "10"], "--steps does not belong with the table"),
    (["--out", "x.toml"], "--out does not belong with the table"),
    (["--check", "design/dac10/placement.toml", "--track", "2"],
     "--track does not belong with --check"),
    (["--check", "design/dac10/placement.toml", "--restarts", "2"],
     "--restarts does not belong with --check"),
    (["--check", "design/dac10/placement.toml", "--sheet", "1"],
     "--sheet does not belong with --check"),
])
def test_options_of_another_mode_fail(tmp_path, args, says):
    result = run(*args, cwd=ROOT)
    assert result.returncode == 1
    assert says in result.stderr
    assert not (ROOT / "x.toml").exists()


def test_missing_placement_file_fails(tmp_path):
    result = run("--check", str(tmp_path / "none.toml"))
    assert result.returncode == 1
    assert "cannot read the placement" in result.stderr


@pytest.mark.parametrize("args, says", [
    (["--place", "tests/cases/none.toml"], "cannot read the sizing"),
    (["--place", "design/dac10/sizing.toml", "--track", "0.1"], "narrower than the kit's"),
    (["--place", "design/dac10/sizing.toml", "--track", "-1"], "must be positive"),
    (["--place", "design/dac10/sizing.toml", "--g", "0"], "must be positive"),
    (["--place", "design/dac10/sizing.toml", "--sheet", "0"], "must be positive"),
    (["--place", "design/dac10/sizing.toml", "--units", "8"], "--units does not belong with "
                                                               "--place"),
    (["--place", "design/dac10/sizing.toml", "--check", "x.toml"], "not both"),
])
def test_bad_place_inputs_fail_and_write_nothing(tmp_path, args, says):
    out = tmp_path / "placement.toml"
    result = run(*args, "--out", str(out))
    assert result.returncode == 1
    assert says in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("old, new, says", [
    ("branch_units = 4", "branch_units = 5", "an R is k² units"),
    ("units = 82", "units = 81", "allocates 81 units"),
    ("r_ohm = ", "r_ohm = -", "r_unit of"),
    ('device = "res_high_po"', 'device = "nokit_res"', "no device that the tool knows"),
    ("l_um = 122.2", "", "has no l_um"),
    ("[allocation]", "[allocations]", "has no allocation"),
])
def test_garbled_sizing_fails_and_writes_nothing(tmp_path, old, new, says):
    text = (ROOT / "design" / "dac10" / "sizing.toml").read_text()
    assert old in text
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(text.replace(old, new, 1))
    out = tmp_path / "placement.toml"
    result = run("--place", str(sizing), "--out", str(out))
    assert result.returncode == 1
    assert says in result.stderr
    assert not out.exists()


# a swap whose tracks overflow a channel

class StubScore:
    def __init__(self, value):
        self.value = value

    def key(self):
        return (self.value,)


class StubScorer:
    """Three units of three elements; a placement scores by the position of unit 0, and one
    placement cannot be routed."""
    units = 3
    element_index = [0, 1, 2]

    def __init__(self, unroutable):
        self.unroutable = tuple(unroutable)

    def scoring(self, slot):
        if tuple(slot) == self.unroutable:
            raise routing.RoutingError("the top channel needs 23 tracks, more than the 22 it holds")
        return StubScore(float(list(slot).index(min(slot))))


def test_trial_key_of_an_unroutable_placement_is_none():
    scorer = StubScorer([1, 0, 2])
    assert order.trial_key(scorer.scoring, np.array([1, 0, 2])) is None
    assert order.trial_key(scorer.scoring, np.array([0, 1, 2])) == (0.0,)


def test_descent_skips_a_lower_swap_that_cannot_be_routed():
    # from [2, 1, 0] the swap of units 0 and 2 would reach the lowest score, but that
    # placement overflows a channel; the descent takes the routable swap of units 1 and 2
    scorer = StubScorer([0, 1, 2])
    slot, passes, raising, equal = order.descend(scorer, [2, 1, 0], scorer.scoring, 5, "")
    assert list(slot) != [0, 1, 2]
    assert list(slot).index(0) < 2
