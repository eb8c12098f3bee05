"""Placer tests."""

import json
import os
import pathlib
import subprocess
import sys
import time

import pytest

from anshift import netlist, rules
from anshift.layout import place as placer
from anshift.layout.geometry import Geometry, LayoutError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases" / "placer"
FLIP_FLOP = ROOT / "cells" / "anshift_tspcdff_1.cdl"
MASTER_SLAVE = CASES / "msdff.cdl"
LATCH = CASES / "latch.cdl"

RECORDS = """
import json, sys
from anshift import netlist, rules
from anshift.layout import place as placer
from anshift.layout.geometry import Geometry
circuit = netlist.read(sys.argv[1])
g = Geometry(rules.load(), "hd")
edges = placer.fingers(circuit, g)
found = []
for placement in placer.placements(g, [f for f in edges if f.polarity == "n"],
                                   [f for f in edges if f.polarity == "p"]):
    record = placer.placement_record(placement)
    record.update(width=placement.width, score=list(placement.score), gaps=placement.gaps,
                  contacts=sorted([list(key), list(value)] for key, value in placement.contacts.items()))
    found.append(record)
print(json.dumps(found))
"""


@pytest.fixture(scope="module")
def geometry():
    return Geometry(rules.load(), "hd")


def edges_of(path, geometry):
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    edges = placer.fingers(netlist.read(path), geometry)
    return [f for f in edges if f.polarity == "n"], [f for f in edges if f.polarity == "p"]


def place(path, geometry):
    edges_n, edges_p = edges_of(path, geometry)
    start = time.process_time()
    found = list(placer.placements(geometry, edges_n, edges_p))
    print(f"{path.name}: {len(found)} placements in {time.process_time() - start:.2f} s of CPU")
    for placement in found:
        print(f"  {placement.width // geometry.site} sites, {placement.score}, gaps {placement.gaps}")
    return found


def strip(polarity, tag, gates, width, nets):
    """Return a strip of fingers in series, one per gate net."""
    devices = tuple(placer.Finger(f"M{tag}{index}", polarity, nets[index], gate, nets[index + 1], width, 150)
                    for index, gate in enumerate(gates))
    return tuple(nets), devices


def placement_of(geometry, strips_n, positions_n, strips_p, positions_p, sites):
    band_n = placer._band_at(strips_n, positions_n)
    band_p = placer._band_at(strips_p, positions_p)
    joined = placer._joined(geometry, band_n, band_p)
    assert joined is not None, "no stubs of two nets clash in one column or the next"
    return placer._placement(geometry, band_n, band_p, joined, sites)


def check_bounds(geometry, found):
    sites = [placement.width // geometry.site for placement in found]
    assert found, "the placer yields at least one placement"
    assert len(found) <= placer.PLACEMENTS_PER_CELL
    assert sites == sorted(sites), "narrowest site count first"
    assert len(set(sites)) <= placer.SITES_SEARCHED
    for count in set(sites):
        assert sites.count(count) <= placer.PLACEMENTS_PER_SITES
    for placement in found:
        assert placer._sites(geometry, max(index for _, index in placement.nodes)) == placement.width // geometry.site
        keys = {(polarity if index not in placement.joined else "np", index) for polarity, index in placement.gates}
        assert set(placement.contacts) == keys, "every gate has a poly contact"


# Search bounds

@pytest.mark.parametrize("path", [MASTER_SLAVE, LATCH, FLIP_FLOP], ids=["22 devices", "12 devices", "tspcdff_1"])
def test_placements_stay_within_their_counts(geometry, path):
    found = place(path, geometry)
    check_bounds(geometry, found)
    best = found[0]
    print(f"best: {best.width // geometry.site} sites, busiest column {best.score.busiest}, "
          f"{best.score.joined} joined gates")


@pytest.mark.parametrize("name, limit", [("PLACEMENTS_PER_CELL", 5), ("PLACEMENTS_PER_SITES", 3)])
def test_placement_counts_hold_when_lowered(geometry, monkeypatch, name, limit):
    print(f"placing the 12-device latch with {name} = {limit}")
    monkeypatch.setattr(placer, name, limit)
    found = place(LATCH, geometry)
    sites = [placement.width // geometry.site for placement in found]
    if name == "PLACEMENTS_PER_CELL":
        assert len(found) == limit
    else:
        assert max(sites.count(count) for count in set(sites)) == limit


@pytest.mark.parametrize("tried", [1, 2])
def test_site_counts_tried(geometry, monkeypatch, tried):
    # The latch needs one site more than its bands before every gate finds a contact
    print(f"placing the 12-device latch in {tried} site counts")
    monkeypatch.setattr(placer, "SITES_TRIED", tried)
    if tried == 1:
        with pytest.raises(LayoutError, match="no placement gives every gate a contact"):
            place(LATCH, geometry)
    else:
        assert place(LATCH, geometry)


def test_no_devices_are_refused(geometry):
    print("placing nothing")
    with pytest.raises(LayoutError, match="no devices"):
        list(placer.placements(geometry, [], []))


def test_score_span_limit(geometry):
    print(f"checking {placer.SCORE_SPAN} column-nets, and one more")
    placer._check_score_span(placer.SCORE_SPAN // 10, 10)
    with pytest.raises(LayoutError, match="too many for the placement score"):
        placer._check_score_span(placer.SCORE_SPAN // 10 + 1, 10)


# Score

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_score_picks_lower_busiest_column(geometry, order):
    # A second nMOS strip whose nodes bring x and u back over the first strip, or y and w
    first = strip("n", "A", ["a", "b"], 420, ["VGND", "x", "y"])
    pmos = strip("p", "P", ["a", "b"], 420, ["VPWR", "x", "w"])
    low = placement_of(geometry, (first, strip("n", "B", ["a", "a"], 420, ["VGND", "y", "w"])), (2, 9),
                       (pmos,), (2,), 9)
    high = placement_of(geometry, (first, strip("n", "B", ["a", "a"], 420, ["VGND", "x", "u"])), (2, 9),
                        (pmos,), (2,), 9)
    low_score, high_score = placer.score(low), placer.score(high)
    print(f"lower busiest column: {low_score}, higher: {high_score}")
    assert low_score.busiest < high_score.busiest
    assert low_score.crossings > high_score.crossings, "the busiest column outweighs the total"
    candidates = [(low, high)[k] for k in order]
    assert placer.best_first(candidates)[0] is low


@pytest.mark.parametrize("better, worse", [
    (placer.Score(3, 90, 0, 90), placer.Score(4, 10, 9, 0)),
    (placer.Score(3, 10, 0, 90), placer.Score(3, 11, 9, 0)),
    (placer.Score(3, 10, 2, 90), placer.Score(3, 10, 1, 0)),
    (placer.Score(3, 10, 2, 10), placer.Score(3, 10, 2, 11)),
])
def test_score_ranks_busiest_then_crossings_then_joined_then_wire(better, worse):
    print(f"{better} ranks before {worse}")
    assert better.key < worse.key
    assert sorted([worse, better], key=lambda found: found.key)[0] == better
    assert sorted([better, worse], key=lambda found: found.key)[0] == better


# Gaps

@pytest.mark.parametrize("reverse", [False, True], ids=["hot break left", "hot break right"])
def test_gap_goes_where_most_nets_cross(geometry, reverse):
    # x runs across both breaks, y across the first only
    strips = [strip("n", "A", ["y"], 420, ["x", "VGND"]),
              strip("n", "B", ["v"], 420, ["y", "VGND"]),
              strip("n", "C", ["w"], 420, ["x", "VGND"])]
    if reverse:
        strips.reverse()
    band_n = placer._compact(geometry, strips)
    band_p = placer._band_at((), ())
    sites = placer._sites(geometry, band_n.last) + 1
    breaks = [(band_n.extents[k][1], band_n.extents[k + 1][0]) for k in range(2)]
    spans = placer._spans(band_n, band_p)
    counts = [placer._crossing(spans, (low, low)) for low, _ in breaks]
    print(f"breaks {breaks} crossed by {counts} nets")
    hot = breaks[counts.index(max(counts))]
    placement = placer._widened(geometry, band_n, band_p, sites, placer._ContactModel(geometry))
    assert placement is not None
    print(f"{sites} sites, gaps {placement.gaps}")
    assert len(placement.gaps) == 1
    boundary, steps = placement.gaps[0]
    assert hot[0] <= boundary < hot[1]
    assert steps == placer.GAP_STEPS


def test_wider_placement_holds_gaps(geometry):
    found = place(LATCH, geometry)
    narrowest = found[0].width
    wider = [placement for placement in found if placement.width > narrowest]
    print(f"{len(wider)} placements wider than {narrowest // geometry.site} sites")
    assert wider, "the placer keeps placements wider than the narrowest"
    assert all(placement.gaps for placement in wider)


def test_spread_at_width_change_is_refused(geometry):
    nets, devices = strip("n", "A", ["a", "b"], 420, ["VGND", "x", "y"])
    devices = (devices[0], placer.Finger("MA9", "n", "x", "b", "y", 650, 150))
    print("spreading two devices of unequal width")
    with pytest.raises(LayoutError, match="widths differ"):
        placer._offsets((nets, devices), (0, placer.GAP_STEPS))


def test_diffusion_matches_layout(geometry):
    placement = next(placement for placement in place(LATCH, geometry) if placement.gaps)
    layout = placer.Layout(geometry, netlist.read(LATCH), placement)
    layout.draw_devices()
    drawn = sorted((layer[0], rect.x0, rect.y0, rect.x1, rect.y1) for layer in ("ndiff", "pdiff")
                   for rect, _, _ in layout.shapes.items.get(layer, []))
    modelled = sorted((side, rect.x0, rect.y0, rect.x1, rect.y1)
                      for side, rect in placer._diffusion(geometry, placement))
    print(f"{len(drawn)} diffusion shapes drawn, {len(modelled)} modelled")
    assert modelled == drawn


# Gate contacts

@pytest.mark.parametrize("shift, refused", [(0, True), (1, False)], ids=["two columns away", "three columns away"])
def test_stub_two_columns_away_blocks_contact(geometry, shift, refused):
    # Two nMOS gates at 7 and 9; wide pMOS gates from 11 on, whose stubs reach far down
    nmos = strip("n", "N", ["a0", "a1"], 420, ["VGND", "m0", "m1"])
    pmos = strip("p", "P", ["b0", "b1"], 1000, ["VPWR", "q0", "q1"])
    placement = placement_of(geometry, (nmos,), (6,), (pmos,), (10 + shift,), 14)
    gates = sorted(placement.gates, key=lambda key: key[1])
    print(f"gates {gates}")
    contacts = placer._contacts(geometry, placement, limit=10 ** 5)
    print(f"contacts {contacts}")
    assert (contacts is None) == refused


def test_stubs_in_one_column_clash_by_width(geometry):
    def finger(polarity, width):
        return placer.Finger(f"M{polarity}", polarity, "d", f"g{polarity}", "s", width, 150)

    print("checking stubs of two nets in one column and the next")
    for offset in (0, 1, -1):
        assert not placer._stubs_clash(geometry, finger("n", 650), finger("p", 420), offset)
        assert placer._stubs_clash(geometry, finger("n", 650), finger("p", 1000), offset)
    assert not placer._stubs_clash(geometry, finger("n", 650), finger("p", 1000), 2)


def test_contact_search_limit(geometry):
    found = place(LATCH, geometry)
    placement = found[0]

    # Find the fewest tries that contact every gate, then try one fewer
    least = next(limit for limit in range(1, placer.CONTACT_TRIES + 1)
                 if placer._contacts(geometry, placement, limit=limit) is not None)
    print(f"{least} tries contact every gate")
    assert placer._contacts(geometry, placement, limit=least) is not None
    assert placer._contacts(geometry, placement, limit=least - 1) is None


def test_routed_flip_flop_placement_has_contacts(geometry):
    # The hd flip-flop placement that the earlier router drew in 12 sites
    record = json.loads((CASES / "tspcdff_12_sites.placement.json").read_text())
    placement = placer.read_placement(record)
    contacts = placer._contacts(geometry, placement)
    print(f"contacts {contacts}")
    assert contacts is not None


# Determinism

def test_same_placements_under_two_hash_seeds():
    runs = []
    for seed in ("1", "2"):
        print(f"placing the 22-device flip-flop with PYTHONHASHSEED={seed}")
        environment = dict(os.environ, PYTHONHASHSEED=seed)
        result = subprocess.run([sys.executable, "-c", RECORDS, str(MASTER_SLAVE)], cwd=ROOT, env=environment,
                                capture_output=True, text=True, timeout=600)
        assert result.returncode == 0, result.stderr
        runs.append(json.loads(result.stdout))
    print(f"{len(runs[0])} and {len(runs[1])} placements")
    assert runs[0], "the placer yields placements"
    assert runs[0] == runs[1]
