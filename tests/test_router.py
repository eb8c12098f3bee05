"""Route selection tests"""

import dataclasses
import os
import pathlib
import subprocess
import sys

import pytest

from anshift import generator, netlist, rules, router

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases" / "router"


def read(name):
    print(f"reading tests/cases/router/{name}.cdl")
    return netlist.read(CASES / f"{name}.cdl", name)


@pytest.fixture(scope="module")
def geometry():
    return generator.Geometry(rules.load(), "hd")


def drawn(circuit, geometry, number=1):
    """Return the drawn layout of a circuit's placement of the given rank, not yet routed."""
    found = generator.fingers(circuit, geometry)
    ranked = generator.placements(geometry, [f for f in found if f.polarity == "n"],
                                  [f for f in found if f.polarity == "p"])
    for _ in range(number):
        placement = next(ranked)
    layout = generator.Layout(geometry, circuit, placement)
    layout.draw_devices()
    return layout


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


@pytest.mark.parametrize("cell", ["test_inverter_1", "test_nand2_1"])
def test_small_cells_route(geometry, cell):
    layout = drawn(read(cell), geometry)
    print(f"routing {cell} in {layout.width // geometry.site} sites")
    assert router.route(layout) is None
    print("pins:", layout.pins, "selection:", layout.selection)
    assert set(layout.pins) == {port for port in layout.circuit.ports
                                if port not in ("VGND", "VNB", "VPB", "VPWR")}
    assert layout.selection["router_status"] in ("OPTIMAL", "FEASIBLE")


def test_too_small_a_time_limit_fails(geometry):
    layout = drawn(read("test_nand2_1"), geometry)
    print("routing test_nand2_1 with a deterministic time limit of 1e-9")
    failed = router.route(layout, limit=1e-9, rounds=1)
    print("router said:", failed)
    assert failed is not None and ("found nothing" in failed or "no selection" in failed)
    assert not layout.pins


def test_tree_made_around_a_selection_stays_a_candidate(geometry, monkeypatch):
    layout = drawn(read("test_nand2_1"), geometry)
    maker = router.Generator(layout, router.routed_nets(layout))
    link = max(maker.links, key=lambda found: len(found.groups))
    cheap = maker._route(maker.search, link, router.PROFILES[0], {})
    dear = maker._route(maker.search, link, router.PROFILES[0], {node: 50 for node in cheap.nodes})
    print(f"net {link.net}: a tree of cost {cheap.cost} and a detour of cost {dear.cost}, one candidate a net")
    assert dear.cost > cheap.cost
    monkeypatch.setattr(router, "CANDIDATES_PER_NET", 1)

    # Keep only the cheapest tree of the rip-up passes
    maker.add(dear)
    maker.add(cheap)
    assert maker.candidates()[link.net] == [cheap]

    # Keep the detour once a round has made it around a selection
    maker.add(dear, around=True)
    assert maker.candidates()[link.net] == [dear, cheap]


def test_unrouted_placement_fails_after_its_rounds(geometry, monkeypatch):
    layout = drawn(read("test_tspc_1"), geometry)

    # Cut the router's counts so that the narrowest placement finds no selection
    monkeypatch.setattr(router, "RIPUP_LIMIT", 10)
    monkeypatch.setattr(router, "PRESENT_COST", (0, 8))
    monkeypatch.setattr(router, "NOISE_RUNS", 0)
    monkeypatch.setattr(router, "PROFILES", router.PROFILES[:2])
    print(f"routing test_tspc_1 in {layout.width // geometry.site} sites "
          "with 10 rip-up routes, two profiles and one round")
    failed = router.route(layout, rounds=1)
    print("router said:", failed)
    assert failed is not None and "after 1 rounds" in failed
    assert not layout.pins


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


def test_checker_fails_a_spacing_one_step_short(routed_nand, geometry):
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


def test_same_layout_in_two_processes(tmp_path):
    digests = []
    for seed in ("1", "2"):
        root = tmp_path / f"seed{seed}"
        (root / "cells").mkdir(parents=True)
        (root / "cells" / "test_nand2_1.cdl").write_text((CASES / "test_nand2_1.cdl").read_text())
        print(f"building test_nand2_1 in a fresh process with PYTHONHASHSEED={seed}")
        environment = dict(os.environ, PYTHONHASHSEED=seed)
        subprocess.run([sys.executable, "-c", "import sys; from anshift import generator; "
                        "generator.generate('test_nand2_1', 'hd', sys.argv[1])", str(root)],
                       check=True, env=environment, cwd=ROOT, timeout=600)
        gds = (root / "build" / "raw" / "hd" / "test_nand2_1.gds").read_bytes()
        placement = (root / "build" / "raw" / "hd" / "test_nand2_1.placement.json").read_text()
        digests.append((gds, placement))
    assert "router_model_sha256" in digests[0][1]
    assert digests[0][1] == digests[1][1], "the placement files, with the model's digest, differ"
    assert digests[0][0] == digests[1][0], "the GDS files differ"
