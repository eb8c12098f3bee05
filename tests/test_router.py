"""Router tests"""

import dataclasses
import os
import pathlib
import re
import subprocess
import sys

import pytest

from anshift import netlist, rules
from anshift.layout import place, synthesize
from anshift.layout import route as router
from anshift.layout.geometry import Geometry, Rect
from anshift.layout.search import routed_nets

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases" / "router"
SCHEMATICS = {
    "test_inverter_1": CASES / "test_inverter_1.cdl",
    "test_nand2_1": CASES / "test_nand2_1.cdl",
    "test_tspc_1": CASES / "test_tspc_1.cdl",
    "anshift_tspcdff_1": ROOT / "cells" / "anshift_tspcdff_1.cdl",
    "anshift_tspcdff_2": ROOT / "cells" / "anshift_tspcdff_2.cdl",
}
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

# Columns of the two-net case, with A's terminals inside B's
A_COLUMNS = (6, 17)
B_COLUMNS = (4, 19)
TWO_NET_SITES = 12

# Iterations within which the two-net case must settle
FEW_ITERATIONS = 4


def read(name):
    path = SCHEMATICS[name]
    print(f"reading {path.relative_to(ROOT)}")
    return netlist.read(path, name)


@pytest.fixture(scope="module")
def geometry():
    return Geometry(rules.load(), "hd")


def drawn(circuit, geometry):
    """Return the drawn layout of a circuit's best placement, not yet routed."""
    found = place.fingers(circuit, geometry)
    ranked = place.placements(geometry, [f for f in found if f.polarity == "n"],
                              [f for f in found if f.polarity == "p"], circuit)
    layout = place.Layout(geometry, circuit, next(ranked))
    layout.draw_devices()
    return layout


def signal_ports(circuit):
    return {port for port in circuit.ports if port not in SUPPLIES}


def routed_shapes(layout):
    return [(layer, rect) for layer, entries in layout.shapes.items.items()
            for rect, net, owner in entries if owner is not None]


@pytest.fixture(scope="module")
def routed_nand(geometry):
    layout = drawn(read("test_nand2_1"), geometry)
    chosen = []
    original = router.draw

    # Keep the chosen routes for the checker tests
    def keep(layout, selection):
        chosen.extend(selection)
        original(layout, selection)

    router.draw = keep
    try:
        assert router.route(layout) is None
    finally:
        router.draw = original
    return layout, chosen


# Cells that route

@pytest.mark.parametrize("cell", ["test_inverter_1", "test_nand2_1"])
def test_small_cells_route(geometry, cell):
    layout = drawn(read(cell), geometry)
    print(f"routing {cell} in {layout.width // geometry.site} sites")
    assert router.route(layout) is None
    print("pins:", layout.pins, "selection:", layout.selection)
    assert set(layout.pins) == signal_ports(layout.circuit)
    assert 1 <= layout.selection["router_iterations"] <= router.ITERATIONS


@pytest.mark.parametrize("cell", ["test_tspc_1", "anshift_tspcdff_1", "anshift_tspcdff_2"])
def test_flip_flops_route(geometry, cell):
    circuit = read(cell)
    print(f"building {cell}, each placement in turn until one routes")
    layout = synthesize.build(circuit, geometry)
    print(f"{cell} routed in {layout.width // geometry.site} sites, selection:", layout.selection)
    assert set(layout.pins) == {"CLK", "D", "Q"}
    assert 1 <= layout.selection["router_iterations"] <= router.ITERATIONS


# A placement that does not route

@pytest.fixture(scope="module")
def tspc(geometry):
    circuit = read("test_tspc_1")
    found = place.fingers(circuit, geometry)
    placement = next(place.placements(geometry, [f for f in found if f.polarity == "n"],
                                      [f for f in found if f.polarity == "p"], circuit))
    return circuit, placement


def clashing_nets(message, count):
    """Return the net pairs that a failure names after count iterations."""
    found = re.fullmatch(rf"nets still clash after {count} iterations: (.+)", message)
    assert found, f"unexpected failure: {message}"
    pairs = [pair.split(" and ") for pair in found.group(1).split(", ")]
    assert all(len(pair) == 2 for pair in pairs), f"unparsed net pairs in: {message}"
    return pairs


@pytest.mark.parametrize("iterations, patched", [(1, None), (None, 2)])
def test_unrouted_placement_fails_after_its_iterations(geometry, tspc, monkeypatch, iterations, patched):
    circuit, placement = tspc
    layout = place.Layout(geometry, circuit, placement)
    layout.draw_devices()

    # Cut the count by the argument or by the module's count
    if patched is not None:
        monkeypatch.setattr(router, "ITERATIONS", patched)
    count = iterations or patched
    print(f"routing test_tspc_1 in {placement.width // geometry.site} sites with {count} iterations")
    failed = router.route(layout, iterations=iterations)
    print("router said:", failed)
    assert failed is not None
    pairs = clashing_nets(failed, count)
    nets = set(routed_nets(layout))
    assert all(a != b and a in nets and b in nets for a, b in pairs), f"{pairs} are not routed nets"
    assert not layout.pins
    assert not routed_shapes(layout)
    assert layout.selection == {}


# Two nets with equal alternatives, finding C5 of "Design review of the architecture"

def two_nets(geometry):
    """Return a layout of two nets, A inside B, that each cross a block above or below it.

    Only li1 is open. A block fills the middle of the cell on li1 and leaves one row above it and one below, each wide
    enough for one net. Both nets' terminals sit on the middle row, so each net's route above the block and its mirror
    image below cost the same, and the nets clash when they take the same side.
    """
    g = geometry
    width = TWO_NET_SITES * g.site
    circuit = netlist.Subcircuit("test_two_nets_1", list(SUPPLIES), [])
    layout = place.Layout(g, circuit, place.Placement(width, set(), [], {}, {}))
    middle = g.height // g.step_y // 2
    half, space = g.li_half, g.spacing["li1"]

    # Close poly and met1 over the whole cell
    for layer in ("poly", "met1"):
        layout.add(layer, Rect(0, 0, width, g.height), None)

    # Block li1 between A's terminals, all but row 2 and its mirror row
    layout.add("li1", Rect(g.x(A_COLUMNS[0]) + half + space, g.y(2) + half + space,
                           g.x(A_COLUMNS[1]) - half - space, g.y(2 * middle - 2) - half - space), None)

    # Draw each terminal as a li1 square on the middle row
    for net, columns in (("A", A_COLUMNS), ("B", B_COLUMNS)):
        for i in columns:
            x, y = g.x(i), g.y(middle)
            layout.add("li1", Rect(x - half, y - half, x + half, y + half), net)
            layout.terminal(net, [("li1", i, middle)])
    return layout, middle


def route_two_nets(geometry, monkeypatch):
    """Route the two-net case; return the router's answer, the layout and each iteration's sides."""
    layout, middle = two_nets(geometry)
    sides = []
    original = router.route_link

    # Record the side of the block that each route takes
    def record(search, link, profile, penalty, crowd=None):
        found = original(search, link, profile, penalty, crowd)
        above = max(j for _, _, j in found.nodes) > middle
        if not sides or link.net in sides[-1]:
            sides.append({})
        sides[-1][link.net] = ("above" if above else "below", found.cost)
        return found

    monkeypatch.setattr(router, "route_link", record)
    failed = router.route(layout)
    for number, taken in enumerate(sides, 1):
        print(f"iteration {number}: " + ", ".join(f"{net} {side} at cost {cost}"
                                                  for net, (side, cost) in sorted(taken.items())))
    print("router said:", failed or f"routed, selection {layout.selection}")

    # Check that each net's route costs the same on either side
    for net in ("A", "B"):
        assert len({taken[net][1] for taken in sides}) == 1, f"{net}'s routes differ in cost"
    return failed, layout, [{net: side for net, (side, _) in taken.items()} for taken in sides]


def test_two_nets_settle_apart(geometry, monkeypatch):
    print(f"routing two nets with two equal routes each, present factor from {router.PRESENT_FIRST} "
          f"up by {router.PRESENT_RATIO}")
    failed, layout, sides = route_two_nets(geometry, monkeypatch)

    # Check that the first iteration clashes, so that the case needs negotiation
    assert sides[0]["A"] == sides[0]["B"], "the nets took opposite sides at once"
    assert failed is None
    assert layout.selection["router_iterations"] == len(sides) <= FEW_ITERATIONS
    assert sides[-1]["A"] != sides[-1]["B"]


def test_two_nets_without_a_present_factor_never_settle(geometry, monkeypatch):
    monkeypatch.setattr(router, "PRESENT_FIRST", 0)
    print(f"routing two nets with two equal routes each, present factor 0, {router.ITERATIONS} iterations")
    failed, layout, sides = route_two_nets(geometry, monkeypatch)

    # Check that both nets move together in every iteration
    assert len(sides) == router.ITERATIONS
    assert all(taken["A"] == taken["B"] for taken in sides), "the nets parted"
    assert failed is not None
    assert clashing_nets(failed, router.ITERATIONS) == [["A", "B"]]
    assert not routed_shapes(layout)


# Routing checker

def test_checker_passes_the_routing(routed_nand):
    layout, chosen = routed_nand
    print(f"checking {len(chosen)} chosen routes of test_nand2_1")
    router.check(layout, chosen)


def _replace(chosen, index, **changes):
    return chosen[:index] + [dataclasses.replace(chosen[index], **changes)] + chosen[index + 1:]


def test_checker_fails_a_dropped_step(routed_nand):
    layout, chosen = routed_nand
    index = next(k for k, route in enumerate(chosen) if len(route.steps) > 2)
    steps = chosen[index].steps
    middle = len(steps) // 2
    print(f"dropping step {steps[middle]} of {chosen[index].net}")
    with pytest.raises(router.RoutingError, match="not connected"):
        router.check(layout, _replace(chosen, index, steps=steps[:middle] + steps[middle + 1:]))


def test_checker_fails_a_step_of_another_net(routed_nand):
    layout, chosen = routed_nand
    giver = next(k for k, route in enumerate(chosen) if len(route.steps) > 2)
    taker = next(k for k, route in enumerate(chosen) if k != giver)
    steps = chosen[giver].steps
    middle = len(steps) // 2
    print(f"giving step {steps[middle]} of {chosen[giver].net} to {chosen[taker].net}")
    changed = _replace(chosen, giver, steps=steps[:middle] + steps[middle + 1:])
    changed = _replace(changed, taker, steps=chosen[taker].steps + (steps[middle],))
    with pytest.raises(router.RoutingError, match="not connected|belongs to|neither"):
        router.check(layout, changed)


def test_checker_fails_a_spacing_one_step_short(routed_nand):
    layout, chosen = routed_nand

    # Find a li1 node of one net that has a free li1 neighbour two steps from another net's li1 node
    owner = {}
    for route in chosen:
        for node in route.nodes:
            owner[node] = route.net
    for net, groups in layout.terminals.items():
        for group in groups:
            for node in group:
                owner.setdefault(node, net)
    for route_index, route in enumerate(chosen):
        for layer, i, j in route.nodes:
            if layer != "li1":
                continue
            for di, dj in ((1, 0), (-1, 0)):
                near = ("li1", i + di, j + dj)
                beyond = ("li1", i + 2 * di, j + 2 * dj)
                if near not in owner and owner.get(beyond) not in (None, route.net):
                    print(f"adding a li1 step of {route.net} from {(layer, i, j)} to {near}, "
                          f"one step from {owner[beyond]} at {beyond}")
                    changed = _replace(chosen, route_index, steps=route.steps + (((layer, i, j), near),))
                    with pytest.raises(router.RoutingError, match="closer than"):
                        router.check(layout, changed)
                    return
    pytest.fail("no li1 node of the routing stands two steps from another net")


# Same layout from any process

def test_same_layout_in_two_processes(tmp_path):
    cell = "anshift_tspcdff_1"
    outputs = []
    for seed in ("1", "2"):
        root = tmp_path / f"seed{seed}"
        print(f"building {cell} in a fresh process with PYTHONHASHSEED={seed}")
        environment = dict(os.environ, PYTHONHASHSEED=seed)
        subprocess.run([sys.executable, "-c", "import sys; from anshift.layout import synthesize; "
                        "synthesize.generate(sys.argv[1], 'hd', sys.argv[2], sys.argv[3])",
                        cell, str(root), str(SCHEMATICS[cell])],
                       check=True, env=environment, cwd=ROOT, timeout=600)
        gds, pins = synthesize.raw_paths(cell, "hd", root)
        placement = synthesize.placement_path(cell, "hd", root).read_text()
        outputs.append((gds.read_bytes(), pins.read_text(), placement))
    assert "router_iterations" in outputs[0][2]
    assert outputs[0][2] == outputs[1][2], "the placement files, with the router's iteration count, differ"
    assert outputs[0][1] == outputs[1][1], "the pin files differ"
    assert outputs[0][0] == outputs[1][0], "the GDS files differ"
