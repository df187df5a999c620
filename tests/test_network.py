"""The network model against hand calculations."""

import math

import numpy as np
import pytest

from jeslad import network
from jeslad.network import Network, NetworkError

R = 25000.0


def closed_two_bit(code, vref, r, ron):
    """A 2-bit R-2R with ron in every leg and no load, by Thevenin from the bottom up."""
    a = 2 * r + ron
    v0, v1 = vref * (code & 1), vref * (code >> 1 & 1)
    # bit 0 and the termination in parallel, then the series R up to the top node
    thevenin, resistance = v0 / 2, a / 2 + r
    return (thevenin * a + v1 * resistance) / (a + resistance)


@pytest.mark.parametrize("ron", [1e-6, 150.0])
def test_two_bit_ladder_at_every_code(ron):
    net = network.segmented(2, 0)
    solution = network.solve(net, R, ron, ron, 1.8)
    for code in range(4):
        assert abs(solution.out[code] - closed_two_bit(code, 1.8, R, ron)) < 1e-6
    if ron < 1:
        assert np.allclose(solution.out, 1.8 * np.arange(4) / 4, atol=1e-6)


def test_ideal_block_is_exact():
    net = network.segmented(10, 3)
    solution = network.solve(net, R, 1e-6, 1e-6, 1.8)
    assert np.abs(solution.out - 1.8 * np.arange(1024) / 1024).max() < 1e-6
    dnl, inl = network.dnl_inl(solution.out)
    assert np.abs(dnl).max() < 1e-6 and np.abs(inl).max() < 1e-6
    assert net.units == 88


def divider(r_top, r_bottom):
    """VREF, a switch, r_top to OUT, r_bottom to VSS, as a one-bit network of two units."""
    net = Network(1, 0)
    net.node("OUT")
    net.switch("sw", 1, ("ladder", 0))
    net.unit("sw", "OUT", "top")
    net.unit("OUT", "VSS", "bottom")
    return net, np.array([r_top, r_bottom])


@pytest.mark.parametrize("r_top, r_bottom", [(R, 3 * R), (3 * R, R)])
def test_divider_sigma_against_closed_form(r_top, r_bottom):
    net, r = divider(r_top, r_bottom)
    solution = network.solve(net, r, 1e-9, 1e-9, 1.8, codes=[1])
    assert solution.out[0] == pytest.approx(1.8 * r_bottom / (r_top + r_bottom), rel=1e-9)
    sigma = 0.002
    sensitivity = solution.sensitivity(1.0 / r)[0]
    predicted = sigma * math.sqrt((sensitivity ** 2).sum())
    closed = 1.8 * r_top * r_bottom / (r_top + r_bottom) ** 2 * math.sqrt(2) * sigma
    assert predicted == pytest.approx(closed, rel=0.02)
    # the sense: a longer bottom resistor raises OUT
    assert sensitivity[1] > 0 > sensitivity[0]


def test_divider_sigma_against_monte_carlo():
    net, r = divider(R, 2 * R)
    solution = network.solve(net, r, 1e-9, 1e-9, 1.8, codes=[1])
    predicted = 0.002 * math.sqrt((solution.sensitivity(1.0 / r)[0] ** 2).sum())
    rng = np.random.default_rng(7)
    draws = r * (1 + 0.002 * rng.standard_normal((20000, 2)))
    outs = 1.8 * draws[:, 1] / draws.sum(axis=1)
    assert outs.std(ddof=1) == pytest.approx(predicted, rel=0.02)


def thevenin(bits, r, ron):
    """Resistance into the top of a ladder with ron in every leg, then its branch R."""
    a = 2 * r + ron
    resistance = a / 2
    for _ in range(1, bits):
        resistance = 1 / (1 / (resistance + r) + 1 / a)
    return resistance + r


@pytest.mark.parametrize("ron", [0.0, 60.0, 600.0])
def test_thevenin_shift_of_a_ladder(ron):
    net = network.segmented(7, 0)
    solution = network.solve(net, R, max(ron, 1e-9), max(ron, 1e-9), 1.8, codes=[0, 77])
    out = net.nodes.index("OUT")
    # the adjoint of OUT is the resistance looking into it with every source at rest
    assert solution.adjoint[0, out] == pytest.approx(thevenin(7, R, ron), rel=1e-9)
    assert solution.adjoint[1, out] == pytest.approx(thevenin(7, R, ron), rel=1e-9)
    # a long ladder moves by about a third of the switch
    assert solution.adjoint[0, out] - 2 * R == pytest.approx(ron / 3, rel=0.02, abs=1e-6)


def test_vref_current_of_one_bit():
    net = network.segmented(1, 0)
    solution = network.solve(net, R, 40.0, 70.0, 1.8)
    current = network.vref_current(solution, 40.0)
    # the bit's 2R leg and the 2R termination in series, OUT carries nothing
    assert current[1] == pytest.approx(1.8 / (4 * R + 40.0 + 70.0), rel=1e-9)
    assert current[0] == 0.0


def single_pole(r):
    net = Network(1, 0)
    net.node("OUT")
    net.switch("sw", 1, ("ladder", 0))
    net.unit("sw", "OUT", "r")
    net.unit("OUT", "VSS", "leak")
    # the leak is a thousand times r, so the pole is (r + ron) c within 0.1 %
    return net, np.array([r, 1000 * r])


def test_single_pole_settling():
    net, r = single_pole(R)
    caps = network.Capacitance(unit=0.0, switch=1e-21, out=1e-12)
    parallel = 1 / (1 / (R + 50.0) + 1 / (1000 * R))
    final = 1.8 * 1000 * R / (1000 * R + R + 50.0)
    band = final / 1024
    t = network.settling_time(net, r, 50.0, 50.0, 1.8, caps, 0, 1, band)
    assert t == pytest.approx(math.log(1024) * parallel * 1e-12, rel=1e-3)
    # both edges are the same step
    assert network.settling_time(net, r, 50.0, 50.0, 1.8, caps, 1, 0, band) == pytest.approx(t)


def test_step_area_of_a_single_pole():
    net, r = single_pole(R)
    caps = network.Capacitance(unit=0.0, switch=1e-21, out=1e-12)
    parallel = 1 / (1 / (R + 50.0) + 1 / (1000 * R))
    final = 1.8 * 1000 * R / (1000 * R + R + 50.0)
    # rising from 0, OUT lies below its final value by final * exp(-t / tau)
    area = network.step_area(net, r, 50.0, 50.0, 1.8, caps, 0, 1)
    assert area == pytest.approx(-final * parallel * 1e-12, rel=1e-3)
    assert network.step_area(net, r, 50.0, 50.0, 1.8, caps, 1, 0) == pytest.approx(-area)


def test_capacitances_take_a_whole_number_of_farads():
    # an integer wire term once made every node's capacitance an integer, and so zero
    net = network.segmented(10, 3)
    whole = network.capacitances(net, network.Capacitance(unit=16.81e-15, wire=0, out=1e-12))
    real = network.capacitances(net, network.Capacitance(unit=16.81e-15, wire=0.0, out=1e-12))
    assert whole == pytest.approx(real)
    assert whole.min() > 0


def test_settling_sees_a_swing_after_the_start():
    """At a major carry the output starts inside a wide band and swings out of it."""
    net = network.segmented(10, 3)
    caps = network.Capacitance(unit=16.81e-15, out=1e-12)
    lsb = 1.8 / 1024
    t = network.settling_time(net, 25726.8, 20.0, 20.0, 1.8, caps, 127, 128, 1.2 * lsb)
    # an ngspice transient of the typed-out netlist gave 27.65 ns for this case
    assert t == pytest.approx(27.65e-9, rel=0.01)


def test_linearity_sigma_counts_the_lsb():
    """A code sensitivity that scales the whole output changes neither DNL nor INL."""
    out = np.linspace(0, 1, 9)
    sensitivity = np.outer(out, [1.0, 0.0])
    dnl, inl = network.linearity_sigma(out, sensitivity, 0.01)
    assert np.abs(dnl).max() < 1e-12 and np.abs(inl).max() < 1e-12
    # one code moved alone: its two steps and its INL move by its change over the LSB
    sensitivity = np.zeros((9, 1))
    sensitivity[4, 0] = 0.125
    dnl, inl = network.linearity_sigma(out, sensitivity, 0.01)
    assert dnl[3] == pytest.approx(0.01) and dnl[4] == pytest.approx(0.01)
    assert inl[4] == pytest.approx(0.01) and inl[5] == 0.0


def test_sigma_of_a_thermometer_step_in_closed_form():
    """At a leg step sigma(DNL) = 128 sqrt(sigma_leg^2 + sigma_branch^2) with 8-unit branches."""
    net = network.segmented(10, 3)
    solution = network.solve(net, R, 1e-6, 1e-6, 1.8)
    dnl, _ = network.linearity_sigma(solution.out, solution.sensitivity(1 / R), 0.001)
    # an 8-unit leg varies by sigma_u / sqrt(8); a step changes one leg and the ladder branch
    closed = 128 * math.sqrt(2 * 0.001 ** 2 / 8)
    assert dnl[511] == pytest.approx(closed, rel=0.1)


def test_bad_inputs():
    net = network.segmented(3, 1)
    with pytest.raises(NetworkError, match="positive"):
        network.solve(net, -1.0, 50.0, 50.0, 1.8)
    with pytest.raises(NetworkError, match="positive"):
        network.solve(net, R, math.nan, 50.0, 1.8)
    with pytest.raises(NetworkError, match="VREF"):
        network.solve(net, R, 50.0, 50.0, 0.0)
    with pytest.raises(NetworkError, match="values for"):
        network.solve(net, np.ones(3) * R, 50.0, 50.0, 1.8)
    with pytest.raises(NetworkError, match="outside"):
        network.solve(net, R, 50.0, 50.0, 1.8, codes=[8])
    with pytest.raises(NetworkError, match="no ladder"):
        network.segmented(3, 3)
    with pytest.raises(NetworkError, match="2k² units"):
        network.segmented(4, 1, network.Allocation(4, 4))
    with pytest.raises(NetworkError, match="k² units"):
        network.segmented(4, 1, network.Allocation(8, 2))
    with pytest.raises(NetworkError, match="does not rise"):
        network.dnl_inl(np.zeros(8))
    floating = Network(1, 0)
    floating.node("OUT")
    floating.switch("sw", 1, ("ladder", 0))
    floating.unit("sw", "a", "r")
    with pytest.raises(NetworkError, match="floating"):
        network.solve(floating, R, 50.0, 50.0, 1.8)
    with pytest.raises(NetworkError, match="no capacitance"):
        network.settling_time(net, R, 50.0, 50.0, 1.8, network.Capacitance(unit=0.0), 0, 7, 1e-3)


@pytest.mark.parametrize("top, branch, units", [(8, 4, 88), (2, 9, 87), (18, 1, 95)])
def test_allocations_build_two_r_legs_and_an_r_branch(top, branch, units):
    """Every allocation is still an exact DAC with ideal switches; only the unit count moves."""
    net = network.segmented(10, 3, network.Allocation(top, branch))
    assert net.units == units
    solution = network.solve(net, R, 1e-6, 1e-6, 1.8)
    assert np.abs(solution.out - 1.8 * np.arange(1024) / 1024).max() < 1e-6


def test_wiring_in_series_with_the_legs():
    """40 ohm of wiring in each thermometer leg alone, with an 8 and 12 finger switch at tt."""
    ron_p, ron_n = 51.6, 58.2
    clean = network.dnl_inl(network.solve(network.segmented(10, 3), 28836.0, ron_p, ron_n,
                                          1.8).out)[0]
    wired = network.dnl_inl(network.solve(network.segmented(10, 3, leg_wire=40.0), 28836.0,
                                          ron_p, ron_n, 1.8).out)[0]
    assert np.abs(wired).max() - np.abs(clean).max() > 0.04
    # closed form: a leg weaker by d = 40/57.7k against the ladder branch weighs (1 - d/8)/8 and the
    # branch (1 + 7d/8)/8, so each leg step moves by 1024·(-d/64 - 127/128·7d/64), about -128 d
    closed = -1024 * (40 / 57672) * (1 / 64 + 127 / 128 * 7 / 64)
    change = wired[127::128] - clean[127::128]
    assert change == pytest.approx(np.full(7, closed), rel=0.05)


# the kept index arrays against the plain loop over the units

def loop_matrix(net, r_unit):
    nodes = {name: k for k, name in enumerate(net.nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for (x, y), r in zip(net.ends, r_unit):
        for p, q in ((x, y), (y, x)):
            if p in nodes:
                matrix[nodes[p], nodes[p]] += 1.0 / r
                if q in nodes:
                    matrix[nodes[p], nodes[q]] -= 1.0 / r
    return matrix


def test_nodal_matrix_and_batched_transfers_bit_for_bit():
    rng = np.random.default_rng(11)
    net = network.segmented(10, 3, network.Allocation(2, 4))
    sets = [1.0 + 0.003 * rng.standard_normal(net.units) for _ in range(3)]
    rows = network.out_transfers(net, sets)
    for r_unit, row in zip(sets, rows):
        assert np.array_equal(network.base_matrix(net, r_unit), loop_matrix(net, r_unit))
        _, inner, k, _, _ = network.eliminate(net, r_unit)
        assert np.array_equal(row, k[inner.index(net.nodes.index("OUT"))])


def test_kept_states_follow_a_change_of_the_network():
    net = network.segmented(4, 1)
    assert net.states() is net.states(np.arange(16))
    assert not net.states().flags.writeable
    before = net.states().shape
    net.switch("extra.sw", 1, ("ladder", 0))
    assert net.states().shape == (before[0], before[1] + 1)

