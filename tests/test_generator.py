"""Layout generator tests."""

import json
import pathlib
import shutil

import pytest

from anshift import netlist, rules
from anshift.layout import place, route, synthesize
from anshift.layout.geometry import (GROUND, SUPPLY, Geometry, LayoutError, Rect, _check_areas, _check_contacts,
                                     _check_widths)

CASES = pathlib.Path(__file__).parent / "cases"
FLIP_FLOP = CASES / "router" / "test_tspc_1.cdl"
TWELVE_SITES = CASES / "placer" / "tspcdff_12_sites.placement.json"

NAND2 = """* Two-input NAND for the generator tests
.subckt test_nand2_1 A B VGND VNB VPB VPWR Y
MN1 Y A m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MN2 m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
MP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
.ends
"""

CHAIN = """* Inverter chain for the generator tests
.subckt test_chain_1 A VGND VNB VPB VPWR Y
MN1 m A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MP1 m A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
MN2 Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MP2 Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
.ends
"""


@pytest.fixture(scope="module")
def geometry():
    return Geometry(rules.load(), "hd")


def write_case(folder, cell, text):
    path = folder / "cells" / f"{cell}.cdl"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def strips_of(circuit, geometry, polarity):
    edges = [f for f in place.fingers(circuit, geometry) if f.polarity == polarity]
    return place.trail_covers(edges)[0]


@pytest.mark.parametrize("cell, text", [("test_nand2_1", NAND2), ("test_chain_1", CHAIN)])
def test_euler_order_shares_diffusion(tmp_path, geometry, cell, text):
    circuit = netlist.read(write_case(tmp_path, cell, text), cell)
    for polarity in "np":
        strips = strips_of(circuit, geometry, polarity)
        print(f"{cell} {polarity}:", [nets for nets, devices in strips])
        assert len(strips) == 1, "both devices sit on one diffusion strip"
        nets, devices = strips[0]
        assert len(devices) == 2
        shared = nets[1]
        assert all(shared in (d.drain, d.source) for d in devices)


def test_nand2_routes(tmp_path, geometry):
    write_case(tmp_path, "test_nand2_1", NAND2)
    print("laying out a NAND2")
    path = synthesize.generate("test_nand2_1", "hd", tmp_path)
    record = json.loads(path.with_name("test_nand2_1.pins.json").read_text())
    print(record)
    assert sorted(pin["net"] for pin in record["pins"]) == ["A", "B", "Y"]


def test_stubs_share_columns_only_where_they_keep_apart(geometry):
    def finger(polarity, width):
        return place.Finger(f"M{polarity}", polarity, "d", "g", "s", width, 150)

    print("checking gate stub clearance by width")
    assert place._stubs_clear(geometry, finger("n", 650), finger("p", 420))
    assert place._stubs_clear(geometry, finger("n", 420), finger("p", 420))
    assert not place._stubs_clear(geometry, finger("n", 650), finger("p", 1000))
    assert not place._stubs_clear(geometry, finger("n", 420), finger("p", 1000))


def test_flip_flop_routes_in_twelve_sites(tmp_path, geometry):
    if not FLIP_FLOP.is_file():
        pytest.fail(f"{FLIP_FLOP} is missing")
    record = json.loads(TWELVE_SITES.read_text())
    placement = place.read_placement(record)
    circuit = netlist.read(FLIP_FLOP, "test_tspc_1")
    print(f"routing the 13-device TSPC flip-flop of tests/cases/router on its placement of "
          f"{placement.width // geometry.site} sites")
    layout = place.Layout(geometry, circuit, placement)
    layout.draw_devices()
    assert route.route(layout) is None
    assert placement.width == 12 * geometry.site

    # Each pin holds an li1 track point
    synthesize.write(layout, "test_tspc_1", tmp_path / "test_tspc_1.gds", tmp_path / "test_tspc_1.pins.json")
    pins = json.loads((tmp_path / "test_tspc_1.pins.json").read_text())["pins"]
    assert {pin["net"] for pin in pins} == {"CLK", "D", "Q"}
    for pin in pins:
        x0, y0, x1, y1 = (round(v * 1000) for v in pin["box"])
        x, y = (x0 + x1) // 2, (y0 + y1) // 2
        assert (x - geometry.track_x0) % geometry.track_x_pitch == 0
        assert (y - geometry.track_y0) % geometry.track_y_pitch == 0


@pytest.mark.parametrize("name, words", [
    ("unknown_device.cdl", "which is not one of"),
    ("narrow.cdl", "under the 0.42 um least width"),
])
def test_bad_schematic_is_refused(tmp_path, name, words):
    shutil.copytree(CASES, tmp_path / "cells")
    shutil.copy(CASES / name, tmp_path / "cells" / "test_inv_1.cdl")
    print(f"generating from tests/cases/{name}")
    with pytest.raises(netlist.NetlistError, match=words.replace(".", r"\.")):
        synthesize.generate("test_inv_1", "hd", tmp_path)


def routed_nand(geometry, tmp_path):
    """The drawn and routed NAND2 of the best placement, and its circuit."""
    write_case(tmp_path, "test_nand2_1", NAND2)
    circuit = netlist.read(tmp_path / "cells" / "test_nand2_1.cdl", "test_nand2_1")
    found = place.fingers(circuit, geometry)
    placement = next(place.placements(geometry, [f for f in found if f.polarity == "n"],
                                      [f for f in found if f.polarity == "p"]))
    layout = place.Layout(geometry, circuit, placement)
    layout.draw_devices()
    assert route.route(layout) is None
    return layout


def landing(geometry, layout, net, extension, width):
    """Add a licon beside a routed layout, with an li1 landing reaching extension nm past two ends."""
    size = geometry.licon
    x, y = layout.width + 1000, 1200
    layout.add("licon", Rect(x, y, x + size, y + size), net)
    layout.add("li1", Rect(x + (size - width) // 2, y - extension, x + (size + width) // 2,
                           y + size + extension), net)


@pytest.mark.parametrize("short, passes", [(0, True), (5, False)])
def test_contact_landing_at_li5(geometry, tmp_path, short, passes):
    layout = routed_nand(geometry, tmp_path)
    extension = geometry.rule("li_enclosure_licon_end") - short
    print(f"a licon of A with a landing {extension} nm past its ends")
    landing(geometry, layout, "A", extension, geometry.licon)
    if passes:
        _check_contacts(layout)
        _check_areas(layout)
        return
    with pytest.raises(LayoutError, match="by less than 80 nm"):
        _check_contacts(layout)


@pytest.mark.parametrize("short, passes", [(0, True), (5, False)])
def test_contact_landing_at_li6(geometry, tmp_path, short, passes):
    layout = routed_nand(geometry, tmp_path)

    # Narrow the landing so that its area falls one grid step short of li.6
    width = geometry.rule("li_width") - short
    print(f"a licon of A with a landing {width} nm wide, {width * (geometry.licon + 160)} nm2")
    landing(geometry, layout, "A", geometry.rule("li_enclosure_licon_end"), width)
    if passes:
        _check_areas(layout)
        return
    with pytest.raises(LayoutError, match="under the least area"):
        _check_areas(layout)


def test_signal_diffusion_is_a_terminal_over_its_strip(geometry, tmp_path):
    layout = routed_nand(geometry, tmp_path)
    nodes = [node for groups in layout.terminals.values() for group in groups for node in group if node[0] == "diff"]
    print(f"{len(nodes)} diffusion terminal nodes, routed licons at",
          sorted((rect.x0, rect.y0) for rect, net, owner in layout.shapes.items["licon"] if owner is not None))
    assert nodes
    for rect, net, owner in layout.shapes.items["li1"]:
        if owner is None and net not in (SUPPLY, GROUND):
            pytest.fail(f"a fixed li1 stub of {net} at {rect}")


@pytest.mark.parametrize("overlap, refused", [(0, True), (20, True), (170, False)])
def test_corner_touch_neck_is_refused(geometry, tmp_path, overlap, refused):
    layout = routed_nand(geometry, tmp_path)

    # Add beside the cell two li1 squares of one net that touch or overlap at a corner, or meet along a full side
    net = "A"
    size = geometry.rule("li_width")
    x, y = layout.width + 1000, 1100
    layout.add("li1", Rect(x, y, x + size, y + size), net)
    rise = size - overlap if overlap < size else 0
    layout.add("li1", Rect(x + size - overlap % size, y + rise, x + 2 * size - overlap % size, y + rise + size),
               net)
    print(f"li1 of {net}: two squares overlapping {overlap} nm at {'a corner' if overlap < size else 'a full side'}")
    if refused:
        with pytest.raises(LayoutError, match="li1 of A leaves a neck under 170 nm"):
            _check_widths(layout)
    else:
        _check_widths(layout)
