"""The routing description: its cut counts, its network against closed forms, and the drawn
shapes of the committed placements, which must never join two nets."""

import numpy as np
import pytest

from conftest import ROOT
from jeslad import network, order, routing

DAC10 = ROOT / "design" / "dac10" / "placement.toml"
TRIM8 = ROOT / "design" / "trim8" / "placement.toml"

# layers that a shape reaches, and the kit's least spacing on each, um
REACHES = {"metal1": ("metal1",), "metal2": ("metal2",), "metal3": ("metal3",),
           "via1": ("metal1", "metal2"), "via2": ("metal2", "metal3")}
SPACING = {"metal1": 0.14, "metal2": 0.14, "metal3": 0.3}


def test_cuts_of_magic_squares_grid():
    rules = routing.kit_rules()
    # via1: border 0.055, cut 0.15, spacing 0.17
    assert rules.via1 == (0.055, 0.15, 0.17)
    assert routing.cuts(rules.via1, 1.31, 1.0) == 12
    assert routing.cuts(rules.via1, 0.26, 0.26) == 1
    assert routing.cuts(rules.via1, 0.259, 0.26) == 0
    # via2: border 0.04, cut 0.2, spacing 0.2
    assert routing.cuts(rules.via2, 1.08, 1.0) == 6
    assert routing.cuts(rules.via2, 0.28, 0.28) == 1
    assert rules.via1_ohm == 4.5 and rules.via2_ohm == 3.41


def test_left_edge_tracks_of_a_worked_case():
    # a and c share a track, b overlaps a, d starts where c ends and so takes another track
    spans = {"a": (0.0, 2.0), "b": (1.0, 5.0), "c": (3.0, 4.0), "d": (4.0, 6.0)}
    assert routing.left_edge(spans) == {"a": 0, "b": 1, "c": 0, "d": 2}
    # ties by name, in both orders of the input
    assert routing.left_edge({"y": (0.0, 1.0), "x": (0.0, 1.0)}) == {"x": 0, "y": 1}
    assert routing.left_edge({"x": (0.0, 1.0), "y": (0.0, 1.0)}) == {"x": 0, "y": 1}


def hand_routing(wires):
    """One unit between two pads, a port wire and an OUT wire."""
    shape = routing.Shape(1.89, 1.41, 10.0)
    drawn = routing.Routing(shape, 1)
    drawn.units = [(0, ("pad", 0, "bottom"), ("pad", 0, "top"))]
    drawn.wires = wires
    return drawn


def test_network_of_one_unit_against_the_closed_form():
    drawn = hand_routing([(("port", "bit0"), ("pad", 0, "bottom"), 12.0, "exit"),
                          (("pad", 0, "top"), routing.OUT, 3.0, "spine")])
    solved = routing.solve(drawn, 1000.0, ["bit0"])
    assert 1.0 / solved.current["bit0"] == pytest.approx(1015.0, rel=1e-12)
    # OUT is open, so it follows the port
    assert solved.transfer["bit0"] == pytest.approx(1.0, rel=1e-12)
    ideal = routing.solve(drawn, 1000.0, ["bit0"], contract=True)
    assert 1.0 / ideal.current["bit0"] == pytest.approx(1000.0, rel=1e-12)


def test_network_refuses_a_negative_wire_and_a_port_it_does_not_reach():
    with pytest.raises(routing.RoutingError, match="resistance of -1"):
        routing.solve(hand_routing([(("port", "bit0"), ("pad", 0, "bottom"), -1.0, "exit"),
                                    (("pad", 0, "top"), routing.OUT, 3.0, "spine")]),
                      1000.0, ["bit0"])
    with pytest.raises(routing.RoutingError, match="does not reach"):
        routing.solve(hand_routing([(("pad", 0, "top"), routing.OUT, 3.0, "spine")]), 1000.0,
                      ["bit0"])


def test_two_parallel_legs_against_the_closed_form():
    # a 4-bit DAC of one thermometer bit, with every wire of the routing: the leg's resistance
    # over the network without wiring is the wire the current crosses, at least the exit's
    scorer = order.place_inputs(ROOT / "design" / "dac10" / "sizing.toml", 1.0)[0]
    net = network.segmented(4, 1, network.Allocation(2, 1))
    small = order.Scorer(net, scorer.geometry, scorer.r_unit, scorer.shape, scorer.rules)
    slot = order.END_DUMMIES + np.arange(small.units)
    score = small.routed(slot)
    drawn = small.route(slot)
    exit_ohm = next(ohm for a, b, ohm, what in drawn.wires if what == "exit leg0")
    assert score.wire["leg0"] > exit_ohm
    # a unit's worth of wire would be far past any figure here
    assert score.wire["leg0"] < 100.0
    assert set(score.wire) == {"leg0", "branch"}


def shapes(drawn):
    """Every drawn shape with the ring's met1 on VSS, by the metal that it reaches."""
    found = {layer: [] for layer in SPACING}
    for rects in drawn.rects.values():
        for rect in rects:
            for layer in REACHES[rect.layer]:
                found[layer].append(rect)
    (x1, y1, x2, y2), (X1, Y1, X2, Y2) = drawn.ring
    for box in ((X1, Y1, X2, y1), (X1, y2, X2, Y2), (X1, y1, x1, y2), (x2, y1, X2, y2)):
        found["metal1"].append(routing.Rect("metal1", *box, net="VSS"))
    return found


def too_close(rects, spacing):
    """Pairs of shapes of different nets that touch or lie closer than the spacing."""
    box = np.array([[r.x1, r.y1, r.x2, r.y2] for r in rects])
    nets = np.array([r.net for r in rects], dtype=object)
    gap_x = np.maximum(box[:, None, 0] - box[None, :, 2], box[None, :, 0] - box[:, None, 2])
    gap_y = np.maximum(box[:, None, 1] - box[None, :, 3], box[None, :, 1] - box[:, None, 3])
    close = (gap_x < spacing - 1e-9) & (gap_y < spacing - 1e-9)
    other = nets[:, None] != nets[None, :]
    return [(rects[i].net, rects[j].net) for i, j in zip(*np.nonzero(np.triu(close & other)))]


@pytest.mark.parametrize("path", [DAC10, TRIM8], ids=["dac10", "trim8"])
def test_committed_routing_joins_no_two_nets(path):
    _, scorer, slot, _ = order.load_placement(path)
    drawn = scorer.route(slot)
    for layer, rects in shapes(drawn).items():
        assert too_close(rects, SPACING[layer]) == [], layer
    # every shape names its net
    assert all(r.net for rects in drawn.rects.values() for r in rects)


def test_crossing_check_sees_a_short():
    a = routing.Rect("metal2", 0, 0, 1, 1, net="n1")
    b = routing.Rect("metal2", 1.1, 0, 2, 1, net="n2")
    c = routing.Rect("metal2", 1.2, 0, 2, 1, net="n1")
    assert too_close([a, b], 0.14) == [("n1", "n2")]
    assert too_close([a, c], 0.14) == []
    assert too_close([b, a], 0.14) == [("n2", "n1")]


def test_strap_landings_count_as_taps_of_their_track():
    # review Q1: a strap that lands outside its net's span of heads must still reach a track
    _, scorer, slot, _ = order.load_placement(DAC10)
    drawn = scorer.route(slot)
    tracks = {(t.node, t.channel): t for t in drawn.tracks}
    for a, b, ohm, what in drawn.wires:
        if what.startswith("strap"):
            node, channel, strip = b[1], b[2], b[3]
            x = routing.strip_x(drawn.shape, drawn.strips, strip)
            track = tracks[(node, channel)]
            assert track.low - 1e-9 <= x <= track.high + 1e-9


def test_submatrix_is_scipy_s_indexing_entry_for_entry():
    from scipy import sparse
    rng = np.random.default_rng(5)
    for _ in range(50):
        size = int(rng.integers(4, 40))
        g = sparse.random(size, size, density=0.3, random_state=rng, format="csc")
        g.sum_duplicates()
        rows = np.sort(rng.choice(size, size=int(rng.integers(1, size)), replace=False))
        columns = rng.choice(size, size=int(rng.integers(1, size)), replace=False)
        expected, found = g[rows][:, columns], routing.submatrix(g, rows, columns)
        assert np.array_equal(expected.indptr, found.indptr)
        assert np.array_equal(expected.indices, found.indices)
        assert np.array_equal(expected.data, found.data)

