"""The linearity bench on the dac10 schematic against the network model at tt and 27 C.

The model is solved with the unit resistance of the sizing and the on-resistance of the
schematic switch from its own bench, so that both sides see the same devices. A doubled
switch, a leg switch with the wrong number of copies or a bench that swaps an edge moves at
least one of the three figures by far more than the 5 % asked.
"""

import csv

import numpy as np
import pytest

from conftest import ROOT, signoff_sim
from jeslad import network
from jeslad.mismatch import read_toml

AGREEMENT = 0.05
VREF = 1.8
CODES = 1024


def per_code(folder):
    """DNL of each step, INL of each code and the VREF current, from the post script's file."""
    path = folder / "linearity_codes.csv"
    if not path.exists():
        pytest.fail(f"the linearity post script wrote no {path.name} in {folder}")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    assert [int(row["code"]) for row in rows] == list(range(CODES)), "codes 0 to 1023 expected"
    dnl = np.array([float(row["dnl"]) for row in rows[1:]])
    inl = np.array([float(row["inl"]) for row in rows])
    iref = np.array([float(row["iref_ua"]) for row in rows])
    return dnl, inl, iref


@pytest.fixture(scope="module")
def measured():
    folder, figures = signoff_sim("linearity", schematic=True, define="form=full", vref=VREF)
    return per_code(folder), figures


@pytest.fixture(scope="module")
def model():
    """DNL, INL and VREF current of the network at tt 27 C with the schematic switch."""
    _, switch = signoff_sim("switch", schematic=True)
    sizing = read_toml(ROOT / "design" / "dac10" / "sizing.toml", "sizing")
    allocation = network.Allocation(sizing["allocation"]["top_bit_units"],
                                    sizing["allocation"]["branch_units"])
    net = network.segmented(10, 3, allocation, copies=sizing["switch"]["therm_copies"])
    solution = network.solve(net, sizing["unit"]["r_ohm"], switch["ron_p_ohm"],
                             switch["ron_n_ohm"], VREF, adjoint=False)
    dnl, inl = network.dnl_inl(solution.out)
    iref = network.vref_current(solution, switch["ron_p_ohm"]) * 1e6
    return dnl, inl, iref, switch


def agree(measured_value, model_value):
    return abs(measured_value - model_value) <= AGREEMENT * abs(model_value)


def test_dnl_at_the_models_worst_step(measured, model, note):
    (dnl, _, _), _ = measured
    model_dnl, _, _, switch = model
    step = int(np.argmax(np.abs(model_dnl)))
    note(f"dac10 schematic at tt 27 C, switch {switch['ron_p_ohm']:.1f} / "
         f"{switch['ron_n_ohm']:.1f} ohm: DNL of step {step} to {step + 1} "
         f"{dnl[step]:.5f} LSB simulated, {model_dnl[step]:.5f} LSB modelled")
    assert agree(dnl[step], model_dnl[step])


def test_inl_at_the_models_worst_code(measured, model, note):
    (_, inl, _), _ = measured
    _, model_inl, _, _ = model
    code = int(np.argmax(np.abs(model_inl)))
    note(f"dac10 schematic at tt 27 C: INL of code {code} {inl[code]:.5f} LSB simulated, "
         f"{model_inl[code]:.5f} LSB modelled")
    assert agree(inl[code], model_inl[code])


def test_vref_current(measured, model, note):
    (_, _, iref), figures = measured
    _, _, model_iref, _ = model
    note(f"dac10 schematic at tt 27 C: highest VREF current {iref.max():.2f} uA simulated "
         f"(code {int(np.argmax(iref))}), {model_iref.max():.2f} uA modelled "
         f"(code {int(np.argmax(model_iref))})")
    assert agree(iref.max(), model_iref.max())
    assert figures["iref_max_ua"] == pytest.approx(iref.max(), rel=1e-4)
