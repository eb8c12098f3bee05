"""Retarget pass tests."""

import json
import pathlib

import gdstk
import pytest

from anshift import netlist, rules
from anshift.layout import place, retarget, route, synthesize
from anshift.layout.geometry import SUPPLY, Geometry, LayoutError

CHAIN = """* Four-inverter chain for the retarget tests
.subckt test_chain_4 A VGND VNB VPB VPWR Y
MN1 m1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MP1 m1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
MN2 m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MP2 m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
MN3 m3 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MP3 m3 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
MN4 Y m3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MP4 Y m3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
.ends
"""
CELL = "test_chain_4"


@pytest.fixture(scope="module")
def geometry():
    return Geometry(rules.load(), "dh")


@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    """Lay the chain out in hd once; return its root."""
    root = tmp_path_factory.mktemp("chain")
    (root / "cells").mkdir()
    (root / "cells" / f"{CELL}.cdl").write_text(CHAIN)
    print("retarget: laying the chain out in hd")
    synthesize.generate(CELL, "hd", root)
    return root


def placement_of(root):
    record = json.loads(synthesize.placement_path(CELL, "hd", root).read_text())
    return place.read_placement(record)


def test_chain_retargets(chain, geometry):
    print("retarget: chain to double height")
    out = retarget.retarget(CELL, chain)
    library = gdstk.read_gds(str(out))
    cell = {c.name: c for c in library.cells}[f"{CELL}_dh"]
    (x0, y0), (x1, y1) = cell.bounding_box()
    boundary = [p for p in cell.polygons if (p.layer, p.datatype) == (235, 4)][0].bounding_box()
    width = round(boundary[1][0] * 1000)
    print(f"retarget: {width} nm wide, {round(boundary[1][1] * 1000)} nm high")
    assert round(boundary[1][1] * 1000) == 5440
    assert width % geometry.site == 0

    # Pins on li1 tracks
    record = json.loads((chain / "build" / "raw" / "dh" / f"{CELL}_dh.pins.json").read_text())
    assert sorted(pin["net"] for pin in record["pins"]) == ["A", "Y"]
    for pin in record["pins"]:
        x = round((pin["box"][0] + pin["box"][2]) * 500)
        y = round((pin["box"][1] + pin["box"][3]) * 500)
        assert (x - geometry.track_x0) % geometry.track_x_pitch == 0
        assert (y - geometry.track_y0) % geometry.track_y_pitch == 0

    # Placement file with both tiers
    placed = json.loads((chain / "build" / "gds" / f"{CELL}_dh.placement.json").read_text())
    assert {entry["tier"] for entry in placed["devices"]} == {0, 1}
    assert placed["failures"] == []


def test_failed_routing_tries_each_split_then_a_wider_one(chain, monkeypatch):
    print("retarget: every routing fails")
    monkeypatch.setattr(route, "route", lambda layout, **options: "m2")
    with pytest.raises(LayoutError, match="no split routed") as caught:
        retarget.retarget(CELL, chain)
    print(caught.value)
    placed = json.loads((chain / "build" / "gds" / f"{CELL}_dh.placement.json").read_text())
    assert len(placed["failures"]) == retarget.SPLITS_TRIED + 1
    assert "1 extra" not in placed["failures"][0]


def test_missing_hd_placement_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / f"{CELL}.cdl").write_text(CHAIN)
    print("retarget: no hd placement")
    with pytest.raises(LayoutError, match="has no hd placement file"):
        retarget.retarget(CELL, tmp_path)


def test_garbled_hd_placement_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / f"{CELL}.cdl").write_text(CHAIN)
    path = synthesize.placement_path(CELL, "hd", tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text('{"devices": [')
    print("retarget: garbled hd placement")
    with pytest.raises(LayoutError, match="can't be read"):
        retarget.retarget(CELL, tmp_path)


def test_refold_keeps_total_width_and_refuses_a_lost_finger(chain, geometry):
    circuit = netlist.read(chain / "cells" / f"{CELL}.cdl", CELL)
    placement = placement_of(chain)
    kept = retarget.refold(circuit, geometry, placement)
    print(f"retarget: kept {sorted(kept)}")
    assert sorted(kept) == sorted(device.name for device in circuit.devices)

    # Drop one finger from the placement
    placement.devices = [entry for entry in placement.devices if entry[0].name != "MP3"]
    with pytest.raises(LayoutError, match="no finger of MP3"):
        retarget.refold(circuit, geometry, placement)


@pytest.mark.parametrize("width, passes", [(1000, True), (1005, False)])
def test_refold_band_limit(chain, geometry, width, passes):
    circuit = netlist.read(chain / "cells" / f"{CELL}.cdl", CELL)
    placement = placement_of(chain)
    for finger, *_ in placement.devices:
        if finger.name == "MP1":
            finger.width = width
    circuit.devices[1].width = width / 1000
    print(f"retarget: MP1 {width} nm wide, band {geometry.width_max['p']} nm")
    if passes:
        retarget.refold(circuit, geometry, placement)
    else:
        with pytest.raises(LayoutError, match="over the dh band"):
            retarget.refold(circuit, geometry, placement)


def test_compact_moves_whole_sites(chain, geometry):
    placement = placement_of(chain)
    low, high = retarget._span(placement)
    for shift in (2, 3, 4):
        moved = retarget._moved(placement, -shift)
        compacted = retarget.compact(geometry, moved)
        first, last = retarget._span(compacted)
        print(f"retarget: moved right by {shift} steps, back to {first}")
        assert (first - (low + shift)) % 2 == 0, "moves keep every node on its track"
        assert first in (geometry.first_node, geometry.first_node + 1)


def test_compact_keeps_a_break_between_blocks(chain, geometry):
    # Pull the output inverter of the chain far right, then compact
    placement = placement_of(chain)
    split = retarget.split(geometry, netlist.read(chain / "cells" / f"{CELL}.cdl", CELL), placement,
                           frozenset({"MN1", "MP1", "MN4", "MP4"}))
    lower = split.tiers[0]
    spans = sorted((left, right) for _, _, _, _, left, right in lower.devices)
    print(f"retarget: lower tier spans {spans}")
    gaps = [b[0] - a[1] for a, b in zip(spans, spans[1:]) if b[0] > a[1]]
    assert all(gap >= geometry.break_steps for gap in gaps)
    assert all(gap < geometry.break_steps + 2 for gap in gaps), "no whole site is left unused between blocks"


@pytest.mark.parametrize("order", [("m2", "m3"), ("m3", "m2")])
def test_free_columns_needs_one_column_per_crossing_net(chain, geometry, order):
    circuit = netlist.read(chain / "cells" / f"{CELL}.cdl", CELL)
    placement = placement_of(chain)
    split = retarget.split(geometry, circuit, placement, frozenset({"MN1", "MP1", "MN2", "MP2"}))
    print(f"retarget: crossing {split.crossing}, free {split.free}")
    assert split.crossing == ["m2"]
    tiers, width = split.tiers, split.width
    assert retarget._free_columns(geometry, circuit, tiers, width, list(order[:1]))

    # The narrowest width leaves too few columns for many nets
    nets = list(order) + ["A", "Y", "m1"]
    assert not retarget._free_columns(geometry, circuit, tiers, 4 * geometry.site, nets)


def test_close_vpwr_stubs_share_one_bar_and_one_contact(chain, geometry):
    circuit = netlist.read(chain / "cells" / f"{CELL}.cdl", CELL)
    placement = placement_of(chain)
    split = retarget.split(geometry, circuit, placement, frozenset({"MN1", "MP1", "MN2", "MP2"}))
    layout = retarget.draw(geometry, circuit, split.tiers, split.width)
    middle = geometry.tier_height
    bars = [rect for rect, net, owner in layout.shapes.items["li1"]
            if net == SUPPLY and rect.y0 == middle - geometry.mcon_half]
    contacts = sorted(rect.x0 for rect, net, owner in layout.shapes.items["mcon"]
                      if rect.y0 == middle - geometry.mcon_half)
    print(f"retarget: bars {bars}, contacts at {contacts}")
    assert bars and contacts
    spacing = geometry.spacing["mcon"] + 2 * geometry.mcon_half
    assert all(b - a >= spacing for a, b in zip(contacts, contacts[1:]))
    bars.sort(key=lambda rect: rect.x0)
    assert all(b.x0 - a.x1 >= geometry.spacing["li1"] for a, b in zip(bars, bars[1:]))
