"""jeslad check-layout on the built dac10 leg and on copies of it with one fault each."""

import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
LEG = ROOT / "build" / "gds" / "dac10_leg.gds"
PLACEMENT = ROOT / "tests" / "cases" / "leg_placement.toml"

POLY = (66, 20)
POLYRES = (66, 13)
TAP = (65, 44)
MET1 = (68, 20)


def run(gds, *args, placement=PLACEMENT):
    return subprocess.run([sys.executable, "-m", "jeslad", "check-layout", str(gds),
                           "--placement", str(placement), *args],
                          capture_output=True, text=True, cwd=ROOT)


def placement_of(folder, names):
    path = folder / "placement.toml"
    path.write_text("[row]\nstrips = [" + ", ".join(f'"{name}"' for name in names) + "]\n")
    return path


def fails(result, *words):
    """The one-line error of a failed check, which must hold every word given."""
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("jeslad check-layout: error: ")
    for word in words:
        assert word in lines[0]
    return lines[0]


@pytest.fixture(scope="session")
def leg():
    if not LEG.exists():
        result = subprocess.run(["make", "build/gds/dac10_leg.gds"], cwd=ROOT,
                                capture_output=True, text=True)
        if result.returncode != 0 or not LEG.exists():
            pytest.fail(f"make build/gds/dac10_leg.gds failed: {result.stdout[-2000:]}"
                        f"{result.stderr[-2000:]}")
    return LEG


# copies of the leg, flattened, with one change each

def region(layout, cell, layer):
    return db.Region(cell.shapes(layout.layer(*layer))).merged()


def replace(layout, cell, layer, shapes):
    index = layout.layer(*layer)
    cell.shapes(index).clear()
    cell.shapes(index).insert(shapes)


def edited(leg, folder, change):
    layout = db.Layout()
    layout.read(str(leg))
    cell = layout.top_cells()[0]
    cell.flatten(True)
    change(layout, cell)
    path = folder / "edited.gds"
    layout.write(str(path))
    return path


def remove_strip(end):
    """Take away the poly and marker of the strip at one end of the row."""
    def change(layout, cell):
        strips = sorted(region(layout, cell, POLY).each(), key=lambda p: p.bbox().center().x)
        strip = db.Region(strips[end].bbox())
        for layer in (POLY, POLYRES):
            replace(layout, cell, layer, region(layout, cell, layer) - strip)
    return change


def cut_left_side(layer):
    """Cut the ring's left side on one layer, across its middle."""
    def change(layout, cell):
        row = region(layout, cell, POLY).bbox()
        middle = row.center().y
        gap = db.Box(row.left - 2000, middle - 1000, row.left - 100, middle + 1000)
        replace(layout, cell, layer, region(layout, cell, layer) - db.Region(gap))
    return change


def remove_ring(layout, cell):
    replace(layout, cell, TAP, db.Region())
    met1 = region(layout, cell, MET1)
    replace(layout, cell, MET1, db.Region([p for p in met1.each() if not p.holes()]))


def remove_layer(layer):
    def change(layout, cell):
        replace(layout, cell, layer, db.Region())
    return change


# the leg as built

def test_built_leg_passes(leg):
    result = run(leg)
    assert result.returncode == 0, result.stderr
    assert "12 res_high_po strips" in result.stdout
    assert "2 at the left end, 2 at the right" in result.stdout
    assert "closed on tap (65/44) and on met1 (68/20)" in result.stdout


def test_built_top_cell_passes():
    """The array inside dac10, beside the drive's own taps and rings, as CI builds it."""
    top = ROOT / "build" / "gds" / "dac10.gds"
    result = subprocess.run(["make", "build/gds/dac10.gds"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not top.exists():
        pytest.fail(f"make build/gds/dac10.gds failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    placement = ROOT / "design" / "dac10" / "placement.toml"
    strips = len(tomllib.loads(placement.read_text())["row"]["strips"])
    result = run(top, placement=placement)
    assert result.returncode == 0, result.stderr
    assert f"cell dac10: {strips} res_high_po strips" in result.stdout
    assert "2 at the left end, 2 at the right" in result.stdout
    assert "closed on tap (65/44) and on met1 (68/20)" in result.stdout


def test_leg_in_a_subcell_passes(leg, tmp_path):
    layout = db.Layout()
    layout.read(str(leg))
    inner = layout.top_cells()[0]
    top = layout.create_cell("leg_holder")
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans(db.Vector(40000, -15000))))
    path = tmp_path / "holder.gds"
    layout.write(str(path))
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert "cell leg_holder: 12 res_high_po strips" in result.stdout


def test_cell_option_picks_one_of_two_tops(leg, tmp_path):
    layout = db.Layout()
    layout.read(str(leg))
    layout.create_cell("stray").shapes(layout.layer(*MET1)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    fails(run(path), "2 top cells", "--cell")
    assert run(path, "--cell", "dac10_leg").returncode == 0


# dummies and strips

def test_left_dummy_removed_fails(leg, tmp_path):
    fails(run(edited(leg, tmp_path, remove_strip(0))),
          "1 dummy at the left end where the placement has 2", "11 strips")


def test_right_dummy_removed_fails(leg, tmp_path):
    fails(run(edited(leg, tmp_path, remove_strip(-1))),
          "1 dummy at the right end where the placement has 2", "11 strips")


def test_dummy_untied_from_the_ring_fails(leg, tmp_path):
    def untie(layout, cell):
        # the met1 between the ring and the top pads of the left half of the row
        row = region(layout, cell, POLY).bbox()
        cut = db.Box(row.left - 100, row.top + 100, row.center().x - 100, row.top + 500)
        replace(layout, cell, MET1, region(layout, cell, MET1) - db.Region(cut))
    fails(run(edited(leg, tmp_path, untie)),
          "0 dummies at the left end where the placement has 2", "12 strips")


def test_placement_with_three_dummies_fails(leg, tmp_path):
    names = ["dummy"] * 3 + [f"leg.u{i}" for i in range(1, 8)] + ["dummy"] * 2
    fails(run(leg, placement=placement_of(tmp_path, names)),
          "2 dummies at the left end where the placement has 3")


def test_placement_of_another_length_fails(leg, tmp_path):
    names = ["dummy"] * 2 + [f"leg.u{i}" for i in range(1, 10)] + ["dummy"] * 2
    fails(run(leg, placement=placement_of(tmp_path, names)), "12 strips in its row", "has 13")


# guard ring

@pytest.mark.parametrize("layer", [TAP, MET1], ids=["tap", "met1"])
def test_ring_with_a_gap_fails(leg, tmp_path, layer):
    name = "tap (65/44)" if layer == TAP else "met1 (68/20)"
    fails(run(edited(leg, tmp_path, cut_left_side(layer))), f"has a gap on {name}")


def test_no_ring_fails(leg, tmp_path):
    fails(run(edited(leg, tmp_path, remove_ring)), "no guard ring around its row",
          "tap (65/44) absent", "met1 (68/20) nothing around the row")


@pytest.mark.parametrize("layer", [TAP, MET1], ids=["tap", "met1"])
def test_missing_layer_fails(leg, tmp_path, layer):
    name = "tap (65/44)" if layer == TAP else "met1 (68/20)"
    fails(run(edited(leg, tmp_path, remove_layer(layer))), f"has no {name} at all")


def test_no_resistor_row_fails(leg, tmp_path):
    fails(run(edited(leg, tmp_path, remove_layer(POLYRES))), "has no resistor row")


# unreadable inputs

def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    fails(run(path), "is empty")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"these bytes are not a GDS stream\n" * 40)
    fails(run(path), "is not GDS")


def test_truncated_file_fails(leg, tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes(leg.read_bytes()[:3000])
    fails(run(path), "is garbled", "end-of-file")


def test_missing_file_fails(tmp_path):
    fails(run(tmp_path / "absent.gds"), "cannot read the GDS", "No such file")


def test_missing_placement_fails(leg, tmp_path):
    fails(run(leg, placement=tmp_path / "absent.toml"), "cannot read the placement")


def test_garbled_placement_fails(leg, tmp_path):
    placement = tmp_path / "garbled.toml"
    placement.write_text("[row\nstrips = dummy,\n")
    fails(run(leg, placement=placement), "is not valid TOML")
