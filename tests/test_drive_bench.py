"""The drive bench's own arithmetic: its reading of the runs, the levels, delays, skews and drops it picks."""

import importlib.util
import subprocess
import sys

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("drive", ROOT / "benches" / "drive.py")
drive = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(drive)

VREF = 1.8


def ideal_columns(delays=None, points=400):
    """A transient of ideal outputs over the bench's steps: each output ramps to its level at
    its own delay after each step. delays maps (step, output) to seconds."""
    delays = delays or {}
    times, columns = [], {f"v({name})": [] for name in drive.OUTPUTS}
    columns["v(vref)"] = []

    held = {name: VREF if drive.expected(drive.STEPS[0], name) else 0.0
            for name in drive.OUTPUTS}
    for k in range(len(drive.STEPS)):
        start = k * drive.STEP
        targets = {}
        for name in drive.OUTPUTS:
            target = VREF if drive.expected(drive.STEPS[k], name) else 0.0
            targets[name] = held[name] if delays.get((k, name)) == "never" else target
        for i in range(points):
            t = start + drive.STEP * i / points
            times.append(t)
            columns["v(vref)"].append(VREF)
            for name in drive.OUTPUTS:
                delay = delays.get((k, name), 200e-12)
                edge = start + drive.EDGE / 2 + (0 if delay == "never" else delay)
                # a straight line 40 ps wide through half of VREF at the edge
                share = min(1.0, max(0.0, (t - edge) / 40e-12 + 0.5))
                columns[f"v({name})"].append(held[name] + (targets[name] - held[name]) * share)
        held = targets
    times.append(len(drive.STEPS) * drive.STEP)
    columns["v(vref)"].append(VREF)
    for name in drive.OUTPUTS:
        columns[f"v({name})"].append(columns[f"v({name})"][-1])
    columns["time"] = times
    return columns


def ideal_levels(changes=None):
    changes = changes or {}
    return [(code, VREF, [changes.get((code, name),
                                      VREF if drive.expected(code, name) else 0.0)
                          for name in drive.OUTPUTS]) for code in drive.CODES]


def levels_text(levels):
    names = ["v-sweep", "v(vref)"] + [f"v({name})" for name in drive.OUTPUTS]
    rows = [" ".join(names)]
    for index, (code, vref, values) in enumerate(levels):
        rows.append(" ".join(f"{v:.12e}" for v in [index, vref] + values))
    return "\n".join(rows) + "\n"


def write_tran(path, columns):
    names = ["time"] + [name for name in columns if name != "time"]
    rows = [" ".join(names)]
    for i in range(len(columns["time"])):
        rows.append(" ".join(f"{columns[name][i]:.12e}" for name in names))
    path.write_text("\n".join(rows) + "\n")


def raw(values):
    lines = ["Title: test", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(values)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{i}\tv({name})\tvoltage" for i, name in enumerate(values)]
    lines.append("Values:")
    lines += [f" 0\t{value:.15e}" if i == 0 else f"\t{value:.15e}"
              for i, value in enumerate(values.values())]
    return "\n".join(lines) + "\n"


NETLIST = """* extracted
.subckt dac10_drive VREF VSS leg0
X0 leg0 g VREF__a1t0 VREF__a1t1 sky130_fd_pr__pfet_01v8 w=6 l=0.15
X1 leg0 g VSS__b2t0 VSS__b2t1 sky130_fd_pr__nfet_01v8 w=2 l=0.15
R0 VREF VREF__a1n0 1
R1 VREF__a1n0 VREF__a1t0 78
R2 VSS VSS__b2n0 1
R3 VSS__b2n0 VSS__b2t0 50
R4 VSS__b2n0 VSS__b2n1 2
R5 VSS__b2n0 VSS__b2n9 500
.ends
"""


# levels, delays and skews

def test_ideal_run_has_no_wrong_level_and_the_delays_it_was_given():
    assert drive.judge_levels(ideal_levels()) == []
    missed, delays, skew_up, skew_down = drive.judge_tran(ideal_columns())
    assert missed == []
    assert max(delays)[0] == pytest.approx(200e-12, abs=2e-12)
    assert skew_up == pytest.approx(0, abs=2e-12)
    assert skew_down == pytest.approx(0, abs=2e-12)


@pytest.mark.parametrize("share, wrong", [(0.099, 0), (0.101, 1)])
def test_a_low_output_just_inside_and_just_past_the_level_share(share, wrong):
    # bit0 is low at code 0
    levels = ideal_levels({(0, "bit0"): share * VREF})
    assert len(drive.judge_levels(levels)) == wrong


@pytest.mark.parametrize("share, wrong", [(0.901, 0), (0.899, 1)])
def test_a_high_output_just_inside_and_just_past_the_level_share(share, wrong):
    # leg0 is high at code 128
    levels = ideal_levels({(128, "leg0"): share * VREF})
    assert len(drive.judge_levels(levels)) == wrong


def test_a_swapped_output_is_counted_at_every_code_it_differs():
    changes = {}
    for code in drive.CODES:
        changes[(code, "leg2")] = VREF if drive.expected(code, "leg4") else 0.0
        changes[(code, "leg4")] = VREF if drive.expected(code, "leg2") else 0.0
    wrong = drive.judge_levels(ideal_levels(changes))
    differ = sum(drive.expected(code, "leg2") != drive.expected(code, "leg4")
                 for code in drive.CODES)
    assert len(wrong) == 2 * differ > 0


@pytest.mark.parametrize("first, second", [(300e-12, 500e-12), (500e-12, 300e-12)])
def test_worst_delay_is_the_greatest_in_either_order(first, second):
    # the step to 1023 raises leg0, the step back to 0 lowers leg1
    columns = ideal_columns(delays={(1, "leg0"): first, (2, "leg1"): second})
    delay, code, name = max(drive.judge_tran(columns)[1])
    assert delay == pytest.approx(500e-12, abs=2e-12)
    assert (code, name) == ((1023, "leg0") if first > second else (0, "leg1"))


@pytest.mark.parametrize("late", ["leg3", "bit6"])
def test_skew_at_the_carry_is_last_less_first_in_either_order(late):
    up, down = drive.CARRY_UP, drive.CARRY_DOWN
    columns = ideal_columns(delays={(up, late): 260e-12, (down, late): 330e-12})
    _, _, skew_up, skew_down = drive.judge_tran(columns)
    assert skew_up == pytest.approx(60e-12, abs=2e-12)
    assert skew_down == pytest.approx(130e-12, abs=2e-12)


def test_early_output_gives_the_same_skew():
    columns = ideal_columns(delays={(drive.CARRY_UP, "bit0"): 140e-12})
    assert drive.judge_tran(columns)[2] == pytest.approx(60e-12, abs=2e-12)


def test_an_output_that_never_changes_is_missed_and_not_a_delay():
    # leg0 stays low at the step to 1023, so it also has no fall at the step back to 0
    columns = ideal_columns(delays={(1, "leg0"): "never"})
    missed, delays, _, _ = drive.judge_tran(columns)
    assert missed == [(1023, "leg0"), (0, "leg0")]
    assert all(not (code == 1023 and name == "leg0") for _, code, name in delays)


def test_a_short_or_incomplete_waveform_fails():
    columns = ideal_columns()
    cut = len(columns["time"]) // 2
    short = {name: values[:cut] for name, values in columns.items()}
    with pytest.raises(drive.BenchError, match="before the last step"):
        drive.judge_tran(short)
    del columns["v(term)"]
    with pytest.raises(drive.BenchError, match="lacks v\\(term\\)"):
        drive.judge_tran(columns)


# reading the files

def test_levels_file_reads_and_refuses_garbled_short_and_reordered(tmp_path):
    path = tmp_path / "drive.levels"
    path.write_text(levels_text(ideal_levels()))
    levels = drive.read_levels(path)
    assert [code for code, _, _ in levels] == drive.CODES
    lines = path.read_text().splitlines()
    (tmp_path / "short.levels").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(drive.BenchError, match="not the 22 codes"):
        drive.read_levels(tmp_path / "short.levels")
    (tmp_path / "swap.levels").write_text("\n".join([lines[0], lines[2], lines[1]] + lines[3:]))
    with pytest.raises(drive.BenchError, match="not the 22 codes"):
        drive.read_levels(tmp_path / "swap.levels")
    (tmp_path / "bad.levels").write_text("\n".join(lines[:4] + [lines[4][:30]] + lines[5:]))
    with pytest.raises(drive.BenchError, match="line 5 has"):
        drive.read_levels(tmp_path / "bad.levels")
    (tmp_path / "nan.levels").write_text("\n".join(lines[:2] + [lines[2].replace(
        lines[2].split()[3], "nan")] + lines[3:]))
    with pytest.raises(drive.BenchError, match="not finite"):
        drive.read_levels(tmp_path / "nan.levels")
    (tmp_path / "cut.levels").write_text("\n".join(
        " ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(drive.BenchError, match="lacks v\\(term\\)"):
        drive.read_levels(tmp_path / "cut.levels")
    with pytest.raises(drive.BenchError, match="cannot read"):
        drive.read_levels(tmp_path / "missing.levels")


def test_tran_file_round_trip_and_garbled_lines(tmp_path):
    path = tmp_path / "drive.tran"
    columns = ideal_columns(points=4)
    write_tran(path, columns)
    read = drive.read_tran(path)
    assert read["time"] == pytest.approx(columns["time"])
    text = path.read_text().splitlines()
    (tmp_path / "short.tran").write_text("\n".join(text[:5] + [text[5][:40]]) + "\n")
    with pytest.raises(drive.BenchError, match="line 6 has"):
        drive.read_tran(tmp_path / "short.tran")
    (tmp_path / "bad.tran").write_text("\n".join(text[:3] + [text[3].replace("e", "x", 1)]))
    with pytest.raises(drive.BenchError, match="garbled"):
        drive.read_tran(tmp_path / "bad.tran")
    (tmp_path / "nohead.tran").write_text("\n".join(text[1:]))
    with pytest.raises(drive.BenchError, match="no header"):
        drive.read_tran(tmp_path / "nohead.tran")
    with pytest.raises(drive.BenchError, match="cannot read"):
        drive.read_tran(tmp_path / "missing.tran")


def test_raw_file_reads_and_refuses_garbled_and_truncated(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(raw({"vref": 1.8, "xdut.vref__a1n0": 1.79999}))
    assert drive.read_raw(path) == {"vref": 1.8, "xdut.vref__a1n0": 1.79999}
    text = path.read_text()
    (tmp_path / "short.raw").write_text(text.rsplit("\t", 1)[0])
    with pytest.raises(drive.BenchError, match="holds 2 names and 1 values"):
        drive.read_raw(tmp_path / "short.raw")
    (tmp_path / "nan.raw").write_text(text.replace("1.799990000000000e+00", "nan"))
    with pytest.raises(drive.BenchError, match="is nan"):
        drive.read_raw(tmp_path / "nan.raw")
    (tmp_path / "bad.raw").write_text(text.replace("1.799990000000000e+00", "1.8x"))
    with pytest.raises(drive.BenchError, match="not a number"):
        drive.read_raw(tmp_path / "bad.raw")
    (tmp_path / "plain.raw").write_text("vref = 1.8\n")
    with pytest.raises(drive.BenchError, match="not an ngspice ascii raw"):
        drive.read_raw(tmp_path / "plain.raw")


# the drops

def cell(tmp_path, text=NETLIST):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return drive.read_cell(path)


def test_cell_reads_terminals_and_the_feed_and_refuses_another_cell(tmp_path):
    flat = cell(tmp_path)
    assert flat.flat
    assert {"vref__a1t0", "vref__a1t1", "vss__b2t0", "leg0", "g"} <= flat.terminals
    # the feed: pieces through resistors of 100 ohm at most, terminals and substrate left out
    assert flat.feed("vref") == {"vref__a1n0"}
    assert flat.feed("vss") == {"vss__b2n0", "vss__b2n1"}
    with pytest.raises(drive.BenchError, match="no subcircuit dac10_drive"):
        cell(tmp_path, NETLIST.replace("dac10_drive", "other"))
    with pytest.raises(drive.BenchError, match="resistor R2 has no value"):
        cell(tmp_path, NETLIST.replace("R2 VSS VSS__b2n0 1", "R2 VSS VSS__b2n0 one"))


@pytest.mark.parametrize("ohm, inside", [(99.9, True), (100.1, False)])
def test_feed_resistor_just_inside_and_just_past_its_limit(tmp_path, ohm, inside):
    text = NETLIST.replace("R4 VSS__b2n0 VSS__b2n1 2", f"R4 VSS__b2n0 VSS__b2n1 {ohm}")
    assert ("vss__b2n1" in cell(tmp_path, text).feed("vss")) == inside


@pytest.mark.parametrize("first, second", [(30e-6, 71e-6), (71e-6, 30e-6)])
def test_vss_rise_is_the_greatest_in_either_order_and_skips_the_substrate(tmp_path, first,
                                                                            second):
    values = {"xdut.vss__b2n0": first, "xdut.vss__b2n1": second, "xdut.vss__b2t0": 1e-3,
              "xdut.vss__b2n9": 5e-4}
    drop = drive.net_drop(values, "vss", 0.0, cell(tmp_path), -1)
    assert drop == pytest.approx(71e-6, rel=1e-9)


@pytest.mark.parametrize("first, second", [(1.79990, 1.79995), (1.79995, 1.79990)])
def test_vref_drop_is_the_greatest_in_either_order(tmp_path, first, second):
    text = NETLIST.replace("R1 VREF__a1n0 VREF__a1t0 78",
                           "R1 VREF__a1n0 VREF__a1t0 78\nR6 VREF__a1n0 VREF__a1n5 3")
    values = {"vref": 1.8, "xdut.vref__a1n0": first, "xdut.vref__a1n5": second,
              "xdut.vref__a1t0": 1.7}
    drop = drive.net_drop(values, "vref", 1.8, cell(tmp_path, text), +1)
    assert drop == pytest.approx(100e-6, rel=1e-6)


def test_a_flat_cell_without_feed_or_a_missing_node_fails(tmp_path):
    bare = cell(tmp_path, NETLIST.replace("R0 VREF VREF__a1n0 1", "R0 VREF VREF__a1n0 1e6"))
    with pytest.raises(drive.BenchError, match="no resistance on VREF"):
        drive.net_drop({"vref": 1.8}, "vref", 1.8, bare, +1)
    with pytest.raises(drive.BenchError, match="lacks xdut.vss__b2n1"):
        drive.net_drop({"xdut.vss__b2n0": 0.0}, "vss", 0.0, cell(tmp_path), -1)
    # a schematic has no pieces, and its feeds are ideal
    schematic = drive.Cell(set(), {}, False)
    assert drive.net_drop({"vref": 1.8}, "vref", 1.8, schematic, +1) == 0.0


def test_post_reads_a_whole_run_and_fails_on_a_missing_file(tmp_path):
    write_tran(tmp_path / drive.TRAN_FILE, ideal_columns(points=8))
    (tmp_path / drive.LEVELS_FILE).write_text(levels_text(ideal_levels()))
    (tmp_path / drive.NETLIST_FILE).write_text(NETLIST)
    (tmp_path / drive.HIGH_FILE).write_text(raw({"vref": 1.8, "xdut.vref__a1n0": 1.79996}))
    (tmp_path / drive.LOW_FILE).write_text(raw({"vref": 1.8, "xdut.vss__b2n0": 52e-6,
                                                "xdut.vss__b2n1": 50e-6}))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "drive.py"), "post"],
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert figures["wrong_levels"] == "0"
    assert float(figures["vref_drop_uv"]) == pytest.approx(40, rel=1e-4)
    assert float(figures["vss_drop_uv"]) == pytest.approx(52, rel=1e-4)
    (tmp_path / drive.LOW_FILE).unlink()
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "drive.py"), "post"],
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 1 and "cannot read drive_low.raw" in result.stderr


# the deck

def test_committed_deck_is_the_one_the_script_types_out():
    assert (ROOT / drive.DECK).read_text() == drive.deck()


def test_deck_refuses_a_garbled_sizing(tmp_path):
    (tmp_path / "design" / "dac10").mkdir(parents=True)
    (tmp_path / drive.SIZING).write_text("[unit]\nw_um = 1.41\n")
    with pytest.raises(drive.BenchError, match="cannot read the unit"):
        drive.deck(tmp_path)
    (tmp_path / drive.SIZING).write_text('[unit]\ndevice = "res_xhigh_po"\nw_um = 1\nl_um = 5\n')
    with pytest.raises(drive.BenchError, match="sizes res_xhigh_po"):
        drive.deck(tmp_path)


def test_sequence_holds_every_decoder_code_and_both_walks():
    tops = {code >> 7 for code in drive.CODES[:8]}
    assert tops == set(range(8))
    walks = drive.CODES[8:22]
    assert len(drive.CODES) == 22
    assert sorted(code & 127 for code in walks[:7]) == [1 << k for k in range(7)]
    assert sorted(127 - (code & 127) for code in walks[7:]) == [1 << k for k in range(7)]
    assert drive.STEPS[drive.CARRY_UP - 1:] == [511, 512, 511]
