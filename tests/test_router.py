import pytest

from ivmon import router
from ivmon.primitives import Rect

XS = list(range(100, 3000, 120))
YS = list(range(0, 2040, 85))
BOUNDS = {"li1": (0, 0, 3100, 2040), "met1": (0, 0, 3100, 2040)}


def _problem(grid, pads):
    return {net: [router.nodes_inside(grid, router.LI1, pad) for pad in rects] for net, rects in pads.items()}


def _setup(walls):
    pads = {"A": [Rect("li1", 255, 935, 425, 1105, "A"), Rect("li1", 2535, 935, 2705, 1105, "A")]}
    fixed = pads["A"] + walls

    def make_grid():
        grid = router.Grid(XS, YS, BOUNDS)
        for shape in fixed:
            grid.add(shape)
        return grid

    return make_grid, _problem(make_grid(), pads)


def test_open_net_routes_clear_of_other_nets():
    wall = [Rect("li1", 1400, 0, 1570, 2040, "W")]
    make_grid, problem = _setup(wall)
    grid, routed, _ = router.route(make_grid, problem, ["A"])
    shapes = routed["A"]
    assert any(s.layer == "met1" for s in shapes), "the li1 wall must be crossed on met1"
    for shape in shapes:
        for other in wall:
            if shape.layer == other.layer:
                assert not shape.too_close(other, 170)


def test_walled_net_stops_and_is_named():
    walls = [Rect(layer, 1400, 0, 1570, 2040, "W") for layer in ("li1", "met1")]
    make_grid, problem = _setup(walls)
    with pytest.raises(router.RouteError, match="net A"):
        router.route(make_grid, problem, ["A"])


def test_two_crossing_nets_are_negotiated_apart():
    pads = {"A": [Rect("li1", 255, 935, 425, 1105, "A"), Rect("li1", 2535, 935, 2705, 1105, "A")],
            "B": [Rect("li1", 1335, 85, 1505, 255, "B"), Rect("li1", 1335, 1785, 1505, 1955, "B")]}

    def make_grid():
        grid = router.Grid(XS, YS, BOUNDS)
        for rects in pads.values():
            for shape in rects:
                grid.add(shape)
        return grid

    problem = _problem(make_grid(), pads)
    grid, routed, _ = router.route(make_grid, problem, ["A", "B"])
    space = {"li1": 170, "met1": 140}
    for a in routed["A"]:
        for b in routed["B"]:
            if a.layer == b.layer and a.layer in space:
                assert not a.too_close(b, space[a.layer])


def test_first_order_is_tried_first_and_named():
    wall = [Rect("li1", 1400, 0, 1570, 2040, "W")]
    make_grid, problem = _setup(wall)
    _, default, settled = router.route(make_grid, problem, ["A"])
    assert settled == 0
    _, hinted, settled = router.route(make_grid, problem, ["A"], first=2)
    assert settled == 2
    assert sorted(hinted["A"], key=repr) == sorted(default["A"], key=repr)


@pytest.mark.parametrize("first", [-1, 3])
def test_order_out_of_range_stops(first):
    make_grid, problem = _setup([])
    with pytest.raises(router.RouteError, match=f"no net order {first}"):
        router.route(make_grid, problem, ["A"], first=first)
