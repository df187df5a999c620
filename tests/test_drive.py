"""dac10_drive: the decoder's truth table, the switch sizing against extraction, the feeds against a
hand calculation, and its generated views."""

import importlib.util
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, bench_deck, run_ngspice, signoff_extract, signoff_sim
from jeslad import kit

CASES = ROOT / "tests" / "cases"

SPEC = importlib.util.spec_from_file_location("drive", ROOT / "benches" / "drive.py")
drive = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(drive)


def sizes():
    text = (ROOT / "layout" / "dac10" / "sizes.tcl").read_text()
    return {name: float(value) for name, value in re.findall(r"^set (\w+) ([-0-9.]+)", text, re.M)}


def truth_table_misses(levels_path):
    """Codes of D[9:7] whose leg outputs differ from 'leg j high when D[9:7] > j', read at half
    of VREF from the bench's sweep."""
    lines = levels_path.read_text().splitlines()
    names = lines[0].split()
    misses = []
    for line in lines[1:]:
        values = dict(zip(names, (float(word) for word in line.split())))
        code = drive.CODES[round(values["v-sweep"])]
        if code & 127:
            continue
        for j in range(7):
            if (values[f"v(leg{j})"] > values["v(vref)"] / 2) != ((code >> 7) > j):
                misses.append((code >> 7, f"leg{j}"))
    return misses


@pytest.fixture(scope="module")
def schematic_run():
    return signoff_sim("drive", True, vref=1.8)


# the decoder

def test_decoder_truth_table_on_the_schematic(schematic_run):
    folder, figures = schematic_run
    codes = [code for code, _, _ in drive.read_levels(folder / drive.LEVELS_FILE)]
    assert {code >> 7 for code in codes if code & 127 == 0} == set(range(8))
    assert truth_table_misses(folder / drive.LEVELS_FILE) == []
    assert figures["wrong_levels"] == 0


def test_decoder_with_two_outputs_swapped_fails_the_truth_table(tmp_path):
    # the same deck on a copy of the schematic netlist whose leg2 and leg4 decoder outputs
    # are swapped, from tests/cases
    deck = bench_deck((ROOT / "benches" / "drive.sp").read_text(),
                      CASES / "dac10_drive_swapped.spice")
    (tmp_path / ".spiceinit").write_text(kit.spinit())
    figures, output = run_ngspice(deck, tmp_path, timeout=600)
    assert "leg3_rise_s" in figures, output[-2000:]
    misses = truth_table_misses(tmp_path / drive.LEVELS_FILE)
    assert sorted(misses) == [(3, "leg2"), (3, "leg4"), (4, "leg2"), (4, "leg4")]


def test_post_delay_against_ngspice_measure(schematic_run):
    # leg3 first rises at the step to 1023, and ngspice's own measure times it from D9
    folder, figures = schematic_run
    delays = {}
    for line in (folder / "drive_delays.csv").read_text().splitlines()[1:]:
        code, name, value = line.split(",")
        delays[(int(code), name)] = float(value)
    assert delays[(1023, "leg3")] == pytest.approx(figures["leg3_rise_s"], abs=2e-12)
    assert figures["leg3_rise_s"] > 0


# the VREF feed against a hand calculation of its drawn pieces

VIA_OHM = {(68, 44): 4.5, (69, 44): 3.41, (70, 44): 3.41, (71, 44): 0.38}
MET5_OHM_SQ = 0.029
MET1_OHM_SQ = 0.125


def hand_vref_drop(gds, vref_current, outputs_high):
    """The largest drop from the VREF pin to a switch: the met5 sheet as a line from the pin
    with each switch's current drawn at its stack, the stack's cuts in parallel at each level
    (counted in the GDS, Magic's ohm a cut), and half of one PMOS source strip."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    dbu = layout.dbu
    region = lambda a, b: db.Region(top.begin_shapes_rec(layout.layer(a, b)))
    sheet = region(72, 20).bbox()
    height = sheet.height() * dbu
    labels = {}
    for a, b in ((71, 5), (72, 5)):
        for shape in top.shapes(layout.layer(a, b)).each():
            if shape.is_text():
                labels[shape.text.string] = shape.text.trans.disp.x * dbu
    pin = labels["VREF"]
    # each via4 cluster is one switch's VREF stack; stacks in a column share its x
    stacks = []
    for cluster in region(71, 44).sized(int(1.0 / dbu)).merged().each():
        box = cluster.bbox().enlarged(int(-0.6 / dbu), int(-0.6 / dbu))
        inside = db.Region(box)
        ohm = sum(per_cut / (region(*layer) & inside).count()
                  for layer, per_cut in VIA_OHM.items())
        stacks.append((box.center().x * dbu, ohm))
    columns = {}
    for x, _ in stacks:
        columns.setdefault(round(x, 1), 0)
        columns[round(x, 1)] += 1
    term = min(columns, key=lambda x: abs(x - labels["term"]))
    per_output = vref_current / outputs_high
    currents = [0.0 if round(x, 1) == term else per_output / columns[round(x, 1)]
                for x, _ in stacks]
    size = sizes()
    strips = int(size["switch_pmos_nf"]) // 2 + 1
    strip_ohm = MET1_OHM_SQ * (size["switch_pmos_wf"] + 0.14) / 0.26
    drops = []
    for (x, ohm), current in zip(stacks, currents):
        sheet_drop = sum(other * min(abs(x - pin), abs(y - pin))
                         for (y, _), other in zip(stacks, currents)
                         if (y - pin) * (x - pin) > 0) * MET5_OHM_SQ / height
        drops.append(sheet_drop + ohm * current + current / strips * strip_ohm / 2)
    return max(drops)


@pytest.fixture(scope="module")
def extracted_high(tmp_path_factory):
    """The operating point with every output high on the extracted drive at tt and 27 C, and
    the netlist.

    The drop needs only the bench's first operating point, so its deck is cut there. Sign-off
    runs the whole bench at every point, and the levels, delays and the rest took two minutes
    more here.
    """
    netlist = signoff_extract("dac10_drive")
    bench = (ROOT / "benches" / "drive.sp").read_text()
    write = f"write {drive.HIGH_FILE} all\n"
    head, control = bench[:bench.index(write)].split(".control\n")
    assert re.findall(r"^(op|dc|tran|ac)\b", control, re.M) == ["op"], control
    folder = tmp_path_factory.mktemp("drive_high")
    (folder / ".spiceinit").write_text(kit.spinit())
    deck = f"{head}.control\n{control}{write}.endc\n.end\n"
    _, output = run_ngspice(bench_deck(deck, netlist), folder, timeout=600)
    if not (folder / drive.HIGH_FILE).exists():
        pytest.fail(f"the drive's operating point wrote no {drive.HIGH_FILE}: {output[-2000:]}")
    return netlist, folder / drive.HIGH_FILE


def test_vref_feed_against_the_hand_calculation(extracted_high, note):
    netlist, raw = extracted_high
    # the drop as the post script reads it
    high = drive.read_raw(raw)
    measured = drive.net_drop(high, "vref", high["vref"], drive.read_cell(netlist), +1) * 1e6
    # the VREF source's current at full scale, from the same operating point
    head, _, body = raw.read_text().partition("Values:\n")
    values = dict(zip(re.findall(r"^\t\d+\t(\S+)\t\S+$", head, re.M), body.split()[1:]))
    current = -float(values["i(vvref)"])
    assert current > 0
    hand = hand_vref_drop(ROOT / "build" / "gds" / "dac10_drive.gds", current, 14)
    note(f"dac10_drive VREF feed at tt 27 C: {measured:.1f} uV extracted, "
         f"{hand * 1e6:.1f} uV from the hand calculation of the drawn sheet, stacks and strips, "
         f"{current * 1e6:.0f} uA from VREF")
    assert hand * 1e6 == pytest.approx(measured, rel=0.30)


# the switch sizing against extraction

def test_sizing_on_resistance_against_the_extracted_switch(tmp_path, note):
    size = sizes()
    nmos, pmos = int(size["switch_nmos_nf"]), int(size["switch_pmos_nf"])
    table = kit.switch_table(kit.CORNERS[0], tmp_path / "table")
    ron_p, ron_n, _ = table.at(27, nmos, pmos)
    low = table.at(27, nmos, pmos, low=True)[0]
    _, figures = signoff_sim("switch", False)
    note(f"switch at tt 27 C, {nmos} NMOS and {pmos} PMOS fingers: predicted {ron_n:.2f} / "
         f"{ron_p:.2f} / {low:.2f} ohm, extracted {figures['ron_n_ohm']:.2f} / "
         f"{figures['ron_p_ohm']:.2f} / {figures['ron_p_vref_low_ohm']:.2f} ohm "
         "(NMOS / PMOS / PMOS at VREF 1.4 V)")
    assert ron_n == pytest.approx(figures["ron_n_ohm"], rel=0.05)
    assert ron_p == pytest.approx(figures["ron_p_ohm"], rel=0.05)
    assert low == pytest.approx(figures["ron_p_vref_low_ohm"], rel=0.05)


def test_extracted_wiring_model_at_the_fitted_points():
    # the fit's own two points, from the extractions named in kit.EXTRACTED_WIRING
    assert kit.extracted_wiring("nfet", 11) == pytest.approx(15.136, abs=0.01)
    assert kit.extracted_wiring("nfet", 16) == pytest.approx(10.663, abs=0.01)
    assert kit.extracted_wiring("pfet", 13) == pytest.approx(11.847, abs=0.01)
    assert kit.extracted_wiring("pfet", 19) == pytest.approx(8.403, abs=0.01)


# generated views

def test_committed_schematic_is_the_one_its_script_types_out(tmp_path):
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    subprocess.run([sys.executable, str(tmp_path / "xschem" / "dac10_drive.py")], check=True,
                   timeout=60)
    for name in ("dac10_drive.sch", "dac10_drive.sym"):
        assert (tmp_path / "xschem" / name).read_text() == (ROOT / "xschem" / name).read_text()


def test_drive_outputs_stand_under_the_array_pads():
    ports = re.findall(r"^    (\w+) (\S+) (\S+) (\S+) (\S+)$",
                       (ROOT / "layout" / "dac10" / "ports.tcl").read_text(), re.M)
    pins = {name: [float(v) for v in rect] for name, *rect in re.findall(
        r"^pin (\w+) metal2 (\S+) (\S+) (\S+) (\S+)$",
        (ROOT / "layout" / "dac10" / "array.tcl").read_text(), re.M)}
    assert len(ports) == 15
    xs = [float(x1) for _, x1, _, _, _ in ports]
    assert xs == sorted(xs)
    for name, *rect in ports:
        assert [float(v) for v in rect] == pins[name], name
