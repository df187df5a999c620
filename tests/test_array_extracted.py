"""The wiring that `jeslad order` solves for the committed dac10 placement, against the array
bench on the extracted layout and on the schematic at tt and 27 C (signoff sim). Head and
contact resistance common to every unit is taken out with the leg cell, whose eight units sit
in the same four pairs as a leg."""

import pytest

from conftest import ROOT, signoff_sim
from jeslad.mismatch import read_toml

# the architecture's series budget of a leg, and the agreement asked of the estimate
BUDGET_OHM = 20.0
WIRE_AGREEMENT = 0.30
FIGURE_RATIO = 1.5
FIGURE_FLOOR = 0.003


@pytest.fixture(scope="module")
def runs():
    return {(bench, schematic): signoff_sim(bench, schematic)[1]
            for bench in ("leg", "array") for schematic in (False, True)}


def leg_wiring(runs):
    """Each leg's extracted resistance over the schematic's, less the leg cell's own."""
    head = 1000 * (runs[("leg", False)]["r_leg_kohm"] - runs[("leg", True)]["r_leg_kohm"])
    extracted, schematic = runs[("array", False)], runs[("array", True)]
    return head, {f"leg{j}": extracted[f"r_leg{j}_ohm"] - schematic[f"r_leg{j}_ohm"] - head
                  for j in range(7)}


def test_leg_wiring_against_the_routed_network(runs, note):
    data = read_toml(ROOT / "design" / "dac10" / "placement.toml", "placement")
    head, measured = leg_wiring(runs)
    note(f"dac10_array at tt 27 C: heads and contacts of a leg {head:.1f} ohm (leg cell)")
    for name, ohm in measured.items():
        estimate = data["wire"][name]
        note(f"{name}: wiring {ohm:.2f} ohm extracted, {estimate:.2f} ohm routed network")
        assert abs(ohm - estimate) <= WIRE_AGREEMENT * estimate, name
        if ohm > BUDGET_OHM:
            note(f"listed miss: {name} carries {ohm:.2f} ohm of extracted wiring, past the "
                 f"{BUDGET_OHM:g} ohm series budget")


def test_array_linearity_against_the_routed_network(runs, note):
    data = read_toml(ROOT / "design" / "dac10" / "placement.toml", "placement")
    extracted = runs[("array", False)]
    estimate = data["figures"]["wiring"]
    pairs = (("DNL", max(extracted["dnl_max"], -extracted["dnl_min"]), estimate["dnl"]),
             ("INL", max(extracted["inl_max"], -extracted["inl_min"]), estimate["inl"]))
    for name, measured, predicted in pairs:
        held = (measured <= FIGURE_FLOOR and predicted <= FIGURE_FLOOR) or (
            predicted / FIGURE_RATIO <= measured <= predicted * FIGURE_RATIO)
        note(f"dac10_array peak {name} at tt 27 C: {measured:.4f} LSB extracted, "
             f"{predicted:.4f} LSB routed network" + ("" if held else " (listed miss)"))
        # within a factor of ten at least, so that a lost wire or a sign is seen
        assert predicted / 10 <= measured <= predicted * 10, name
