"""The compiler's pieces without any tool: the rule gaps of the placement, mirrored placement, the grid router,
the notch fill. (The whole lane is built and signed off in test_build.py.)"""
import pytest

from dial_peak.compile import layout, place, route, structure
from dial_peak.compile.geometry import Rect, cell_geometry
from dial_peak.config import DialPeakError


def test_deep_nwell_cells_keep_their_spacing():
    """in_pair and ai_load both draw a deep n-well 1.43 um inside their outlines: side by side they need
    6.3 - 2 x 1.43 = 3.44 um, on the 0.46 um grid 3.68 um; cells without wells may abut."""
    pair, load = place.leaf("a", "in_pair"), place.leaf("b", "ai_load")
    assert pair.edge["dnwell"][2] == pytest.approx(1.43) and load.edge["dnwell"][0] == pytest.approx(1.43)
    assert place.rule_gap(pair, load, 2, 0) == pytest.approx(3.68)
    assert place.rule_gap(place.leaf("c", "tail_src"), place.leaf("d", "keepalive"), 2, 0) <= 0.46


def test_every_gap_on_the_grid_and_no_outlines_overlap():
    fp = place.floorplan(structure.lane(), [2.0] * 6, layout.MARGIN_X, layout.MARGIN_Y)
    boxes = [Rect(p.x, p.y, p.x + p.w, p.y + p.h) for p in fp.leaves]
    for p in fp.leaves:
        assert abs(p.x / place.GRID - round(p.x / place.GRID)) < 1e-6, p
        assert abs(p.y / place.GRID - round(p.y / place.GRID)) < 1e-6, p
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            assert not a.overlaps(b), (a, b)


def test_mirrored_placement_maps_pins_and_swaps_edges():
    geo = cell_geometry("out_stage")
    n, m = place.leaf("x", "out_stage"), place.leaf("x", "out_stage", "MY")
    assert m.edge["metal2"] == (n.edge["metal2"][2], n.edge["metal2"][1], n.edge["metal2"][0], n.edge["metal2"][3])
    p = place.Placed("x", "out_stage", 10.0, 20.0, geo.width, geo.height, "MY")
    inp = geo.pin_shapes("inp")[0].rect
    got = p.map(inp)
    assert got.x1 == pytest.approx(10.0 + geo.width - inp.x2) and got.y1 == pytest.approx(20.0 + inp.y1)


def _grid(n=12):
    return route.Grid(0.4, 0.4, n, n)


def test_router_joins_terminals_around_an_obstacle():
    g = _grid()
    for j in range(0, 11):                     # a wall on both layers at column 5, open at the top row
        g.owner[:, 5, j] = -2
    a = route.Terminal("n", [(0, 1, 1)], [], "a")
    b = route.Terminal("n", [(0, 9, 1)], [], "b")
    r = route.route_net(g, "n", [a, b])
    nodes = {n for e in r.edges for n in e}
    assert (0, 1, 1) in nodes and (0, 9, 1) in nodes
    assert all(g.owner[n] != -2 for n in nodes)
    assert any(n[2] == 11 for n in nodes)      # it went round through the gap
    assert r.length() >= 2 * 10 * route.PITCH


def test_router_refuses_what_it_cannot_join():
    g = _grid()
    g.owner[:, 5, :] = -2
    with pytest.raises(DialPeakError, match="no path"):
        route.route_net(g, "n", [route.Terminal("n", [(0, 1, 1)], [], "a"), route.Terminal("n", [(0, 9, 1)], [], "b")])


def test_router_keeps_off_another_nets_nodes():
    g = _grid()
    first = route.route_net(g, "p", [route.Terminal("p", [(0, 1, 3)], [], "a"), route.Terminal("p", [(0, 9, 3)], [], "b")])
    second = route.route_net(g, "q", [route.Terminal("q", [(0, 5, 1)], [], "c"), route.Terminal("q", [(0, 5, 6)], [], "d")])
    assert not ({n for e in first.edges for n in e} & {n for e in second.edges for n in e})


def test_notches_of_one_net_are_bridged_and_other_nets_are_not():
    a = route.Shape("metal3", Rect(0, 0, 1, 1), "n")
    b = route.Shape("metal3", Rect(0, 1.2, 1, 2), "n")       # 0.2 um above a: a notch
    c = route.Shape("metal3", Rect(1.2, 0, 2, 1), "m")       # 0.2 um beside a, another net
    fill = layout.fill_notches([a, b, c])
    assert [(f.net, f.rect) for f in fill] == [("n", Rect(0, 1, 1, 1.2))]


def test_unsupported_sizes_name_the_supported_ones():
    with pytest.raises(DialPeakError, match="support 2, 4 gain stages"):
        structure.lane(stages=5)
    with pytest.raises(DialPeakError, match="4 bits"):
        structure.lane(imod_bits=3)
    with pytest.raises(DialPeakError, match="builds 1 lane"):
        structure.lane(lanes=0)
