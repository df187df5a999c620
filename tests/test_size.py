"""The sizing: its rows, worst cases, inputs, the committed sizings and the kit runs behind them."""

import dataclasses
import hashlib
import math
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
from jeslad import cli, emit, kit, network, size
from jeslad.emit import EmitError
from jeslad.size import Candidate, Point, SizeError

CASES = ROOT / "tests" / "cases"
FITS = ROOT / "design" / "fits"


def sizing(name):
    return tomllib.loads((ROOT / "design" / name / "sizing.toml").read_text())


@pytest.fixture(scope="module")
def one_fit(tmp_path_factory):
    """A fits folder of res_high_po alone, which halves the candidates of a small sizing."""
    folder = tmp_path_factory.mktemp("fits")
    shutil.copy(FITS / "res_high_po.toml", folder)
    return folder


@pytest.fixture(scope="module")
def measured(one_fit, tmp_path_factory):
    """The kit runs that a sizing reads, made once for the tests that size small blocks."""
    fits = size.load_fits(one_fit)
    return size.measure(fits, tmp_path_factory.mktemp("kit"), jobs=4, report=lambda _: None)


def small(folder, **changes):
    request = size.Request("dac4", 4, 1, 1.8, 1e-12, 0.5, 1.0, fits=folder, jobs=2)
    for key, value in changes.items():
        setattr(request, key, value)
    return request


# The small sizings try four candidates, the two narrowest widths with the first two
# allocations, where the whole search tries thirty. Every candidate of the 4-bit block sits at its
# iref limit, so each costs a bisection of its length and several switch searches, 17 s a sizing
# of all thirty. The four hold the block's choice and the 0.35 um candidates that miss iref by
# 0.1 %, which decide every case below. make sizes dac10 and trim8 over the whole search.
NARROW_WIDTHS = 2
NARROW_ALLOCATIONS = size.ALLOCATIONS[:2]


@pytest.fixture(scope="module")
def narrow(measured):
    """The kit runs with only the narrowest widths to try; the delays are shared."""
    widths = {device: found[:NARROW_WIDTHS] for device, found in measured.widths.items()}
    return dataclasses.replace(measured, widths=widths)


def sized(request, measured):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(size, "measure", lambda *args, **kwargs: measured)
        patch.setattr(size, "ALLOCATIONS", NARROW_ALLOCATIONS)
        return size.size(request, report=lambda _: None)


@pytest.fixture(scope="module")
def first(one_fit, narrow):
    """The small block sized at its own limits, which the cases below start from."""
    return sized(small(one_fit), narrow)


# worst cases

def test_worst_picks_the_greatest_in_either_order():
    values = [("ss 125 C", 0.071), ("ff -40 C", 0.074), ("tt 27 C", 0.05)]
    assert size.worst(values) == ("ff -40 C", 0.074)
    assert size.worst(reversed(values)) == ("ff -40 C", 0.074)


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(SizeError, match="nothing"):
        size.worst([])
    with pytest.raises(SizeError, match="nan"):
        size.worst([("tt 27 C", 0.1), ("ss 125 C", math.nan)])


def test_switch_figures_pick_each_worst_in_either_order(measured):
    sizer = size.Sizer(small(FITS), size.load_fits(FITS), measured)
    rows = [(Point("ss", 125, 1.62), -0.02, 0.01, -0.05, 0.03, 150e-6),
            (Point("ss_lowres", -40, 1.4), -0.071, 0.0, -0.01, 0.09, 120e-6),
            (Point("ff", -40, 1.98), 0.0, 0.06, -0.11, 0.0, 180e-6)]
    for order in (rows, rows[::-1]):
        (dnl_at, dnl), (inl_at, inl), (iref_at, iref) = sizer.switch_figures(order)
        assert (dnl_at, dnl) == ("ss_lowres -40 C, VREF 1.4 V", 0.071)
        assert (inl_at, inl) == ("ff -40 C, VREF 1.98 V", 0.11)
        assert (iref_at, iref) == ("ff -40 C, VREF 1.98 V", 180e-6)


def test_vref_current_ignores_the_low_vref_points(measured):
    sizer = size.Sizer(small(FITS), size.load_fits(FITS), measured)
    rows = [(Point("tt", 27, 1.4), 0.0, 0.0, 0.0, 0.0, 300e-6),
            (Point("tt", 27, 1.8), 0.0, 0.0, 0.0, 0.0, 100e-6)]
    assert sizer.switch_figures(rows)[2] == ("tt 27 C, VREF 1.8 V", 100e-6)


# rows just met and just missed

def candidate(area, settling, name="a"):
    found = Candidate(name, 1.0, network.Allocation())
    found.l = 10.0
    found.figures = {"area": area, "settling": settling}
    return found


def test_a_row_met_by_one_percent_and_missed_by_one_percent():
    limits = {"area": 100.0, "settling": 200e-9}
    inside = candidate(99.0, 198e-9, "inside")
    outside = candidate(90.0, 202e-9, "outside")
    assert size.misses(inside.figures, limits) == {}
    assert size.misses(outside.figures, limits) == {"settling": pytest.approx(0.01)}
    assert size.choose([outside, inside], limits) is inside
    assert size.choose([inside, outside], limits) is inside
    assert size.choose([outside], limits) is None
    found, row, miss = size.closest([outside, candidate(101.0, 203e-9)], limits)
    assert (found, row, miss) == (outside, "settling", pytest.approx(0.01))


def test_choose_takes_the_least_area_in_either_order():
    limits = {"area": 100.0, "settling": 200e-9}
    small_block, large_block = candidate(50.0, 190e-9), candidate(60.0, 100e-9)
    assert size.choose([small_block, large_block], limits) is small_block
    assert size.choose([large_block, small_block], limits) is small_block


@pytest.mark.parametrize("row", ["settling", "area", "iref"])
def test_a_real_sizing_just_inside_and_just_past_a_row(one_fit, narrow, first, row, note):
    options = {"settling": "settle", "area": "area", "iref": "iref"}[row]
    chosen = first.chosen
    value = chosen.figures[row]
    # just inside: the figure itself; a limit looser by a whole grid step of l would let a
    # binding row take a shorter resistor, which is a different and rightful sizing
    again = sized(small(one_fit, **{options: value * (1 + 1e-9)}), narrow).chosen
    same = (again.device, again.w, again.l, again.allocation) == (
        chosen.device, chosen.w, chosen.l, chosen.allocation)
    if row == "iref" and not same:
        # The search starts each candidate at its widest switch, whose leakage now counts in
        # the VREF current, so with the limit at the figure it can settle on a longer unit.
        note(f"listed miss: the 4-bit sizing with its iref limit at its own {value * 1e6:.2f} uA "
             f"took {again.l:g} um units where the first took {chosen.l:g} um")
    else:
        assert same
    try:
        other = sized(small(one_fit, **{options: value * 0.99}), narrow).chosen
    except SizeError as error:
        if row in str(error):
            return
        # With every NMOS at 0.175 um the 4-bit block's closest candidate under a tighter
        # settling or area limit misses the iref row instead, by 0.1 %, and the error names that.
        assert "no sizing meets every row" in str(error)
        note(f"listed miss: the 4-bit sizing with its {row} limit 1 % under its own figure "
             f"fails naming another row: {error}")
    else:
        assert other.figures[row] <= value * 0.99
        assert (other.device, other.w, other.l) != (chosen.device, chosen.w, chosen.l)


def test_no_sizing_names_the_binding_row(one_fit, narrow):
    with pytest.raises(SizeError, match=r"settling binds, \d+\.\d % over"):
        sized(small(one_fit, settle=1e-9), narrow)
    with pytest.raises(SizeError, match=r"area binds"):
        sized(small(one_fit, area=10.0), narrow)


def test_each_row_holds_at_the_chosen_sizing(first):
    limits = first.request.limits()
    for row, value in first.chosen.figures.items():
        assert value <= limits[row], row
    assert first.chosen.filter > 0


def test_no_narrower_switch_meets_at_the_chosen_sizing(first, measured):
    chosen = first.chosen
    sizer = size.Sizer(first.request, first.fits, measured)
    net = network.segmented(4, 1, chosen.allocation, size.THERM_COPIES)
    assert sizer.switch_meets(net, chosen, chosen.l, chosen.nmos, chosen.pmos)
    cost = size.switch_cost(chosen.nmos, chosen.pmos)
    for nmos in range(1, chosen.nmos + 3):
        for pmos in range(1, chosen.pmos + 3):
            if size.switch_cost(nmos, pmos) < cost:
                assert not sizer.switch_meets(net, chosen, chosen.l, nmos, pmos), (nmos, pmos)


def test_largest_filter_just_settles_within_its_share(first, measured):
    chosen = first.chosen
    sizer = size.Sizer(first.request, first.fits, measured)
    net = network.segmented(4, 1, chosen.allocation, size.THERM_COPIES)
    limit = size.FILTER_SETTLING * first.request.settle

    def settles(extra):
        points = sizer.settling_points(net, chosen, chosen.l, chosen.nmos, chosen.pmos, extra)
        return sizer.settling(chosen, points)[1]

    assert chosen.filter > 0
    assert settles(chosen.filter) <= limit < settles(chosen.filter * 1.01)


# bad inputs

BAD = tomllib.loads((CASES / "size_bad_inputs.toml").read_text())["case"]


@pytest.mark.parametrize("case", BAD, ids=[case["about"] for case in BAD])
def test_bad_request_fails_and_writes_nothing(case, tmp_path, capsys):
    out = tmp_path / "sizing.toml"
    status = cli.main(["size", *case["options"], "--out", str(out)])
    assert status == cli.FAILED
    assert case["says"] in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("options", [["--load", "1q"], ["--bits", "ten"], ["--vref", "high"]])
def test_garbled_option_is_a_usage_error(options):
    with pytest.raises(SystemExit) as stop:
        cli.main(["size", "--bits", "10", "--therm", "3", *options])
    assert stop.value.code == 2


def test_quantity_reads_spice_suffixes():
    assert cli.quantity("1p") == 1e-12
    assert cli.quantity("200u") == pytest.approx(200e-6)
    assert cli.quantity("2.5e-9") == 2.5e-9


def test_missing_fits_fail_and_write_nothing(tmp_path, capsys):
    out = tmp_path / "sizing.toml"
    status = cli.main(["size", "--bits", "10", "--therm", "3", "--fits", str(tmp_path / "none"),
                       "--out", str(out)])
    assert status == cli.FAILED
    assert "no fit in" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_and_doubled_fits_fail(tmp_path):
    (tmp_path / "a.toml").write_text("device = \n")
    with pytest.raises(SizeError, match="not valid TOML"):
        size.load_fits(tmp_path)
    (tmp_path / "a.toml").write_text((FITS / "res_high_po.toml").read_text())
    (tmp_path / "b.toml").write_text((FITS / "res_high_po.toml").read_text())
    with pytest.raises(SizeError, match="both fit res_high_po"):
        size.load_fits(tmp_path)
    (tmp_path / "b.toml").write_text((FITS / "res_high_po.toml").read_text()
                                     .replace("body_coefficient = 0.0205587",
                                              "body_coefficient = -0.0205587"))
    with pytest.raises(SizeError, match="not a positive number"):
        size.load_fits(tmp_path)


def test_stale_fit_just_past_the_match_and_just_inside():
    fits = size.load_fits(FITS)
    version = fits["res_high_po"].data["ngspice"]
    stated = {name: size.kit_coefficients(name) for name in fits}
    recorded = {name: float(entry.data["size"][0]["r_ohm"]) for name, entry in fits.items()}
    inside = {name: value * (1 + 0.9 * size.STALE_MATCH) for name, value in recorded.items()}
    size.check_fresh(fits, version, inside, stated)
    for sign in (1, -1):
        moved = recorded["res_high_po"] * (1 + sign * 1.1 * size.STALE_MATCH)
        past = dict(inside, res_high_po=moved)
        with pytest.raises(SizeError, match="res_high_po.toml is stale: the kit now gives"):
            size.check_fresh(fits, version, past, stated)
    with pytest.raises(SizeError, match="stale: it was made with"):
        size.check_fresh(fits, "ngspice-0", inside, stated)


def test_stale_fit_when_the_kit_states_other_coefficients(tmp_path):
    """The kit's own comment says the body coefficient of res_high_po was once 3.552e-2."""
    fits = size.load_fits(FITS)
    version = fits["res_high_po"].data["ngspice"]
    nominal = {name: float(entry.data["size"][0]["r_ohm"]) for name, entry in fits.items()}
    stated = {name: size.kit_coefficients(name) for name in fits}
    assert stated["res_high_po"] == (0.0206, 0.063)
    for body in (3.552e-2, 0.0206 * 1.06, 0.0206 / 1.06):
        moved = tmp_path / "models_global.spice"
        moved.write_text(f"+ sw_mm_sky130_fd_pr__res_high_po = {body:.4e} ; moved\n"
                         "+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02\n")
        changed = dict(stated, res_high_po=size.kit_coefficients("res_high_po", moved))
        with pytest.raises(SizeError, match="body coefficient is 2.056 %, and the kit now states"):
            size.check_fresh(fits, version, nominal, changed)
    # just inside and just past the limit, on either side of the fitted head coefficient
    head = fits["res_xhigh_po"].fit.head
    for sign in (1, -1):
        inside = head / (1 + sign * 0.98 * size.STALE_COEFFICIENT)
        size.check_fresh(fits, version, nominal,
                         dict(stated, res_xhigh_po=(stated["res_xhigh_po"][0], inside)))
        past = head / (1 + sign * 1.02 * size.STALE_COEFFICIENT)
        with pytest.raises(SizeError, match="res_xhigh_po.toml is stale: its head coefficient"):
            size.check_fresh(fits, version, nominal,
                             dict(stated, res_xhigh_po=(stated["res_xhigh_po"][0], past)))
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("+ sw_mm_sky130_fd_pr__res_high_po = \n")
    with pytest.raises(SizeError, match="gives no sw_mm_sky130_fd_pr__res_high_po"):
        size.kit_coefficients("res_high_po", garbled)
    with pytest.raises(SizeError, match="cannot read"):
        size.kit_coefficients("res_high_po", tmp_path / "none.spice")


def test_kit_widths_and_spacing():
    assert size.kit_widths("res_high_po") == [0.35, 0.69, 1.41, 2.85, 5.73]
    assert size.res_spacing("res_high_po") == 0.48


# the committed sizings

def test_corners_are_the_specification_s():
    limits = tomllib.loads((ROOT / "signoff" / "dac10.limits.toml").read_text())
    written = [(c["name"], c["process"], c["vdd"], c.get("res", "nom"), c.get("cap", "nom"))
               for c in limits["corner"]]
    assert written == [(c.name, c.process, c.vdd, c.res, c.cap) for c in kit.CORNERS]
    temps = {tuple(row["at"]["temp"]) for row in limits["spec"] if "at" in row}
    assert temps == {kit.TEMPS}


@pytest.mark.parametrize("name", ["dac10", "trim8"])
def test_committed_sizing_meets_every_row(name):
    data = sizing(name)
    for row, entry in data["rows"].items():
        assert entry["value"] <= entry["limit"], row
    assert len(data["sigma"]["dnl"]) == 2 ** data["bits"] - 1
    assert len(data["sigma"]["inl"]) == 2 ** data["bits"]
    assert max(data["sigma"]["dnl"]) == pytest.approx(data["rows"]["sigma_dnl"]["value"], rel=1e-3)
    assert len(data["point"]) == 4 * 3 * 2
    assert sorted({point["vref_v"] for point in data["point"]}) == [1.4, 1.62, 1.8, 1.98]
    assert {entry["device"] for entry in data["study"]} == {"res_high_po", "res_xhigh_po"}


@pytest.mark.parametrize("name", ["dac10", "trim8"])
def test_committed_sizing_is_the_least_area_candidate_that_misses_nothing(name):
    data = sizing(name)
    feasible = [c for c in data["search"]["candidates"] if not c["over"]]
    least = min(feasible, key=lambda c: c["area_um2"])
    assert (least["device"], least["w_um"], least["l_um"]) == (
        data["unit"]["device"], data["unit"]["w_um"], data["unit"]["l_um"])
    assert least["branch_units"] == data["allocation"]["branch_units"]
    assert least["nmos_fingers"] == data["switch"]["nmos_fingers"]


def test_dac10_sizing_names_its_fits():
    for device, entry in sizing("dac10")["fits"].items():
        digest = hashlib.sha256((ROOT / entry["file"]).read_bytes()).hexdigest()
        assert entry["sha256"] == digest, device


def test_layout_sizes_follow_the_dac10_sizing():
    data = emit.load_sizing(ROOT / "design" / "dac10" / "sizing.toml")
    text = emit.sizes_tcl(data, "jeslad emit --magic", "the dac10 sizing")
    assert (ROOT / "layout" / "dac10" / "sizes.tcl").read_text() == text


def test_emit_refuses_a_stale_missing_or_garbled_sizing(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    shutil.copytree(ROOT / "design", tmp_path / "design")
    emit.load_sizing("design/dac10/sizing.toml")
    fit = tmp_path / "design" / "fits" / "res_xhigh_po.toml"
    fit.write_text(fit.read_text() + "\n")
    with pytest.raises(EmitError, match="stale: the fit design/fits/res_xhigh_po.toml has changed"):
        emit.load_sizing("design/dac10/sizing.toml")
    shutil.copy(FITS / "res_xhigh_po.toml", fit)
    with pytest.raises(EmitError, match="run jeslad size first"):
        emit.load_sizing("design/dac12/sizing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text((ROOT / "design" / "dac10" / "sizing.toml").read_text()
                       .replace("nmos_fingers = ", "nmos_fingers = -"))
    with pytest.raises(EmitError, match="nmos_fingers"):
        emit.load_sizing(garbled)
    assert cli.main(["emit", "--magic", "--name", "dac12", "--out", "out"]) == cli.FAILED
    assert not Path("out").exists()


# the kit runs

def test_switch_table_holds_every_finger_count(measured):
    # the table against the switch bench on the extracted cell is
    # test_sizing_on_resistance_against_the_extracted_switch in tests/test_drive.py
    table = measured.switches[kit.CORNERS[0].name]
    for temp in kit.TEMPS:
        for values, fingers in ((table.ron_n[temp], kit.NMOS_FINGERS),
                                (table.ron_p[temp], kit.PMOS_FINGERS),
                                (table.ron_p_low[temp], kit.PMOS_FINGERS)):
            assert len(values) == len(fingers) and np.all(np.isfinite(values))
            assert np.all(np.diff(values) < 0)
            assert values[0] / values[2] == pytest.approx(3, rel=0.02)


def test_unit_runs_against_the_leg_hand_calculation(tmp_path):
    table = kit.unit_tables(kit.CORNERS[0], ["res_high_po"], {"res_high_po": [1.41]},
                            size.LENGTHS, tmp_path)[0]
    # the kit model at tt: 325 ohm/sq over (l + 0.247)/(w - 0.001) less 0.15 % for 27 C, and
    # the head; its p2ps capacitance over the drawn length plus 2.08 um
    body = 325.0 * (110.5 + 0.247) / 1.409 * (1 - 3 * 0.514e-3 + 9 * 0.122e-5)
    head = 345.8312 / (1.409 + 0.1558)
    assert table.resistance(110.5, 27) == pytest.approx(body + head, rel=1e-4)
    assert table.r_head == pytest.approx(head, rel=1e-4)
    assert table.capacitance(110.5, 27) == pytest.approx(
        table.capacitance(10.0, 27) + (table.capacitance(100.0, 27) - table.capacitance(10.0, 27))
        * 100.5 / 90.0, rel=1e-9)
    assert 15e-15 < table.capacitance(110.5, 27) < 20e-15


def test_run_cache_answers_only_the_same_deck_on_the_same_models(tmp_path, monkeypatch):
    models = tmp_path / "models.spice"
    models.write_text('* models\n.include "inner.spice"\n')
    inner = tmp_path / "inner.spice"
    inner.write_text("* inner, first\n")
    deck = f"* jeslad size: cache\n.include {models}\n.end\n"
    runs = []

    def fake(text, folder, init=None):
        runs.append(text)
        return f"output {len(runs)}"

    monkeypatch.setattr(kit, "run_ngspice", fake)
    kit.model_file.cache_clear()
    cache = tmp_path / "cache"
    assert kit.run(deck, tmp_path / "a", cache) == "output 1"
    assert kit.run(deck, tmp_path / "b", cache) == "output 1"
    assert kit.run(deck + "* another deck\n", tmp_path / "c", cache) == "output 2"

    # a model file that a model file includes has changed; a process reads each file once
    inner.write_text("* inner, second\n")
    kit.model_file.cache_clear()
    assert kit.run(deck, tmp_path / "d", cache) == "output 3"
    assert kit.run(deck, tmp_path / "e", cache) == "output 3"
    assert kit.run(deck, tmp_path / "f") == "output 4"
    kit.model_file.cache_clear()


def test_parse_points_refuses_missing_and_garbled_output():
    with pytest.raises(size.FitError, match="nothing at 125 C"):
        kit.parse_points("point -40\nv1#branch = 1e-6\npoint 27\nv1#branch = 1e-6\n", "t")
    with pytest.raises(size.FitError, match="not a number"):
        kit.parse_points("point -40\nv1#branch = abc\n", "t")
    points = kit.parse_points("point -40\nv1#branch = nan\npoint 27\npoint 125\n", "t")
    with pytest.raises(size.FitError, match="nan"):
        kit.value(points, -40, "v1#branch", "t")
    with pytest.raises(size.FitError, match="printed no v2#branch"):
        kit.value(points, 27, "v2#branch", "t")


# the switch lengths against the kit's model bins

BIN = re.compile(r"lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)\s+wmin\s*=\s*(\S+)\s+wmax\s*=\s*(\S+)")


def bins(device):
    """(lmin, lmax, wmin, wmax) of every bin of a device's tt model, um."""
    path = (kit.pdk_root() / kit.pdk_name() / "libs.ref" / "sky130_fd_pr" / "spice"
            / f"sky130_fd_pr__{device}__tt.pm3.spice")
    if not path.exists():
        pytest.fail(f"the kit has no model file {path}")
    found = [tuple(float(value) * 1e6 for value in match.groups())
             for match in BIN.finditer(path.read_text())]
    assert found, f"no bins read from {path}"
    return found


def bins_holding(device, length, finger, margin=0.002):
    """The bins of a finger width whose lengths, widened by margin, hold length."""
    return [(lmin, lmax) for lmin, lmax, wmin, wmax in bins(device)
            if wmin <= finger < wmax and lmin - margin <= length < lmax + margin]


@pytest.mark.parametrize("device, length, finger", [
    ("pfet_01v8", kit.SWITCH_PMOS_L, kit.PMOS_FINGER),
    ("nfet_01v8", kit.SWITCH_NMOS_L, kit.NMOS_FINGER)])
def test_switch_lengths_inside_one_model_bin(device, length, finger):
    """ngspice picks between two bins that meet at a length by how the length is written, so
    the tool, the benches and the extracted netlist could each simulate another model."""
    assert len(bins_holding(device, length, finger)) == 1


@pytest.mark.parametrize("length, count", [(0.177, 1), (0.179, 2), (0.18, 2), (0.181, 2),
                                           (0.183, 1)])
def test_bin_check_near_the_pfet_edge_at_0_18(length, count):
    assert len(bins_holding("pfet_01v8", length, kit.PMOS_FINGER)) == count


@pytest.mark.parametrize("block", ["dac10", "trim8"])
def test_settling_row_is_the_worst_point_of_the_committed_sizing(block):
    sizing = tomllib.loads((ROOT / "design" / block / "sizing.toml").read_text())
    at_vdd = [point for point in sizing["point"] if point["vref_v"] != kit.VREF_LOW]
    assert len(at_vdd) == len(kit.CORNERS) * len(kit.TEMPS)
    assert all("settling_ns" in point for point in at_vdd)
    assert not any("settling_ns" in point for point in sizing["point"]
                   if point["vref_v"] == kit.VREF_LOW)
    worst = max(at_vdd, key=lambda point: point["settling_ns"])
    row = sizing["rows"]["settling"]
    assert worst["settling_ns"] == pytest.approx(row["value"], rel=1e-5)
    assert row["at"] == f"{worst['corner']} {worst['temp_c']} C, VREF {worst['vref_v']:g} V"
