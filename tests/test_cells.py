"""The cells' schematics, and their benches against hand calculations and second simulations."""

import math
import re

import numpy as np
import pytest
from spicelib import RawRead

from conftest import MODELS, ROOT, bench_deck, run_ngspice

CASES = ROOT / "tests" / "cases"


def sizes():
    text = (ROOT / "layout" / "dac10" / "sizes.tcl").read_text()
    return {name: float(value) for name, value in re.findall(r"^set (\w+) ([-0-9.]+)", text, re.M)}


def instances(netlist):
    """Instance name, its nodes and its parameters, from a flat subcircuit netlist."""
    text = netlist.read_text().replace("\n+", " ")
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        model = next(i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        params = dict(re.findall(r"(\w+)=('[^']*'|\S+)", " ".join(words[model + 1:])))
        found[words[0]] = (words[1:model], words[model], params)
    return found


def resistance(units, a, b):
    """Resistance between two nodes of a network of unit resistors, in units."""
    nodes = sorted({node for pair in units for node in pair})
    index = {node: i for i, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for x, y in units:
        i, j = index[x], index[y]
        conductance[i, i] += 1
        conductance[j, j] += 1
        conductance[i, j] -= 1
        conductance[j, i] -= 1
    keep = [i for i in range(len(nodes)) if i != index[b]]
    reduced = conductance[np.ix_(keep, keep)]
    current = np.zeros(len(keep))
    current[keep.index(index[a])] = 1.0
    return np.linalg.solve(reduced, current)[keep.index(index[a])]


# schematics

def test_leg_is_four_series_pairs_with_shorted_dummies(netlists):
    found = instances(netlists["dac10_leg"])
    assert len(found) == 12
    units, dummies = [], 0
    for nodes, model, params in found.values():
        assert model == "sky130_fd_pr__res_high_po_1p41"
        assert float(params["L"]) == sizes()["unit_l"]
        assert nodes[2] == "VSS"
        if nodes[0] == nodes[1] == "VSS":
            dummies += 1
        else:
            units.append((nodes[0], nodes[1]))
    assert dummies == 4
    assert resistance(units, "TOP", "BOT") == pytest.approx(2.0, abs=1e-12)


def test_resistance_solver_sees_a_wrong_leg():
    # four pairs in series is 2 units; three pairs and a single unit is not
    assert resistance([("A", "B"), ("A", "B"), ("B", "C"), ("B", "C")], "A", "C") == pytest.approx(1.0)
    assert resistance([("A", "B"), ("B", "C"), ("B", "C")], "A", "C") == pytest.approx(1.5)


def test_switch_devices_and_sizes(netlists):
    found = instances(netlists["dac10_switch"])
    size = sizes()
    expected = {
        # name: drain, gate, source, body, model, prefix
        "XMDP": ("DB", "D", "VDD", "VDD", "sky130_fd_pr__pfet_01v8", "driver_pmos"),
        "XMDN": ("DB", "D", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", "driver_nmos"),
        "XMSP": ("LEG", "DB", "VREF", "VREF", "sky130_fd_pr__pfet_01v8", "switch_pmos"),
        "XMSN": ("LEG", "DB", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", "switch_nmos"),
    }
    assert set(found) == set(expected)
    for name, (*pins, model, prefix) in expected.items():
        nodes, found_model, params = found[name]
        assert nodes == pins, name
        assert found_model == model, name
        fingers = size[f"{prefix}_nf"]
        assert float(params["nf"]) == fingers, name
        assert float(params["W"]) == pytest.approx(fingers * size[f"{prefix}_wf"]), name


# benches

def leg_model_resistance(length, width, temp):
    """One res_high_po unit at tt from the kit model's own formula: body plus one head."""
    weff = width - 0.001
    body = 325.0 * (length + 0.247) / weff
    dt = temp - 30.0
    body *= 1 + 0.514e-3 * dt + 0.122e-5 * dt * dt
    head = 345.8312 / (weff + 0.1558)
    return body + head


@pytest.mark.parametrize("temp", [-40, 27, 125])
def test_leg_bench_against_hand_calculation(netlists, tmp_path, temp):
    size = sizes()
    bench = (ROOT / "benches" / "leg_char.sp").read_text()
    figures, output = run_ngspice(bench_deck(bench, netlists["dac10_leg"], temp=temp), tmp_path)
    assert "r_leg_kohm" in figures, output[-2000:]
    expected = 2 * leg_model_resistance(size["unit_l"], size["unit_w"], temp) / 1000
    assert figures["r_leg_kohm"] == pytest.approx(expected, rel=0.002)


def test_leg_bench_fails_on_open_leg(tmp_path):
    bench = (ROOT / "benches" / "leg_char.sp").read_text()
    figures, _ = run_ngspice(bench_deck(bench, CASES / "leg_open.spice"), tmp_path)
    assert not math.isfinite(figures.get("r_leg_kohm", math.nan)) or figures["r_leg_kohm"] > 1e6


@pytest.fixture(scope="module")
def switch_run(netlists, tmp_path_factory):
    """The switch bench on the schematic at tt and 27 C, one run for both of its tests, which
    also writes the step's waveform after its transient: figures, output and the waveform."""
    folder = tmp_path_factory.mktemp("switch")
    raw = folder / "step.raw"
    bench = (ROOT / "benches" / "switch_char.sp").read_text()
    assert bench.count("tran 5p 12n\n") == 1
    bench = bench.replace("tran 5p 12n\n", f"tran 5p 12n\nwrite {raw} v(d) v(leg_step)\n")
    figures, output = run_ngspice(bench_deck(bench, netlists["dac10_switch"]), folder)
    return figures, output, raw


def test_switch_bench_against_unit_devices(switch_run, tmp_path):
    size = sizes()
    figures, output, _ = switch_run
    for name in ("ron_p_ohm", "ron_n_ohm", "ron_p_vref_low_ohm"):
        assert name in figures, output[-2000:]

    unit = f"""* one finger of each switch device at 1 um width
.lib {MODELS} tt
.temp 27
.param wn = {size['switch_nmos_wf']} wp = {size['switch_pmos_wf']}
vref vref 0 1.8
vrefl vrefl 0 1.4
xn dn vref 0 0 sky130_fd_pr__nfet_01v8 L={size['switch_nmos_l']} W={{wn}} nf=1 nrd={{0.29 / wn}} nrs={{0.29 / wn}}
vn dn 0 0.01
xp dp 0 vref vref sky130_fd_pr__pfet_01v8 L={size['switch_pmos_l']} W={{wp}} nf=1 nrd={{0.29 / wp}} nrs={{0.29 / wp}}
vp vref dp 0.01
xpl dpl 0 vrefl vrefl sky130_fd_pr__pfet_01v8 L={size['switch_pmos_l']} W={{wp}} nf=1 nrd={{0.29 / wp}} nrs={{0.29 / wp}}
vpl vrefl dpl 0.01
.control
op
let rn = 0.01 / abs(i(vn))
let rp = 0.01 / abs(i(vp))
let rpl = 0.01 / abs(i(vpl))
echo "rn = $&rn"
echo "rp = $&rp"
echo "rpl = $&rpl"
.endc
.end
"""
    single, output = run_ngspice(unit, tmp_path / "unit")
    assert {"rn", "rp", "rpl"} <= set(single), output[-2000:]
    # one finger with its share of the diffusion resistance that the kit's symbol gives the whole device
    assert figures["ron_n_ohm"] == pytest.approx(single["rn"] / size["switch_nmos_nf"], rel=0.03)
    assert figures["ron_p_ohm"] == pytest.approx(single["rp"] / size["switch_pmos_nf"], rel=0.03)
    assert figures["ron_p_vref_low_ohm"] == pytest.approx(single["rpl"] / size["switch_pmos_nf"], rel=0.03)
    assert figures["ron_p_vref_low_ohm"] > figures["ron_p_ohm"]


def crossing(time, value, level, rising):
    """First time the waveform crosses the level in the given sense, linearly interpolated."""
    above = value > level
    for i in range(1, len(value)):
        if above[i] != above[i - 1] and above[i] == rising:
            t0, t1, v0, v1 = time[i - 1], time[i], value[i - 1], value[i]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError("no crossing")


def test_switch_delay_against_waveform(switch_run):
    figures, output, raw = switch_run
    assert {"delay_rise_ps", "delay_fall_ps", "delay_ps"} <= set(figures), output[-2000:]

    data = RawRead(str(raw), dialect="ngspice", verbose=False)
    time = np.abs(data.get_trace("time").get_wave())
    d = data.get_trace("v(d)").get_wave()
    leg = data.get_trace("v(leg_step)").get_wave()
    rise = (crossing(time, leg, 0.9, True) - crossing(time, d, 0.9, True)) * 1e12
    fall = (crossing(time, leg, 0.9, False) - crossing(time, d, 0.9, False)) * 1e12
    assert figures["delay_rise_ps"] == pytest.approx(rise, abs=0.5)
    assert figures["delay_fall_ps"] == pytest.approx(fall, abs=0.5)
    assert figures["delay_ps"] == max(figures["delay_rise_ps"], figures["delay_fall_ps"])
