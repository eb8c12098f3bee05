"""Schematic reader tests"""

import pathlib

import pytest

from anshift import netlist
from anshift.benches import schematic_check

CASES = pathlib.Path(__file__).parent / "cases"


def read_case(name):
    print(f"reading tests/cases/{name}")
    return netlist.read(CASES / name)


def test_inverter_reads():
    circuit = read_case("inverter.cdl")
    assert circuit.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [(device.name, device.width, device.length) for device in circuit.devices] == [
        ("MN1", 0.65, 0.15), ("MP1", 1.0, 0.15)]


@pytest.mark.parametrize("name, words", [
    ("narrow.cdl", "w=0.41 um, under the 0.42 um least width"),
    ("short.cdl", "l=0.14 um, under the 0.15 um least length"),
    ("unknown_device.cdl", "sky130_fd_pr__nfet_g5v0d10v5, which is not one of"),
    ("garbled.cdl", "needs drain, gate, source, body and a model"),
    ("mixed_flavours.cdl", "mixes"),
    ("no_ends.cdl", "has no .ends"),
    ("missing.cdl", "does not exist"),
])
def test_bad_schematic_is_refused(name, words):
    with pytest.raises(netlist.NetlistError, match=words.replace(".", r"\.")):
        read_case(name)


def test_least_sizes_pass(tmp_path):
    text = (CASES / "inverter.cdl").read_text().replace("w=0.65", "w=0.42")
    path = tmp_path / "least.cdl"
    path.write_text(text)
    print("reading an inverter at exactly the least width and length")
    assert netlist.read(path).devices[0].width == 0.42


GOOD = """* inverter
.subckt inv A VGND VNB VPB VPWR Y
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=0.84 l=0.15 m=1
.ends inv
"""


def test_good_cdl_reads():
    print("reading a good inverter")
    cell = netlist.parse(GOOD)
    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [(device.name, device.width) for device in cell.devices] == [("MN1", 0.42), ("MP1", 0.84)]
    assert "XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15" in schematic_check.spice_subckt(cell)


@pytest.mark.parametrize("old, new, message", [
    ("* inverter\n", "", "title comment"),
    (".ends inv\n", "", "has no .ends"),
    ("VGND VNB sky130_fd_pr__nfet_01v8", "VGND sky130_fd_pr__nfet_01v8", "found 4 words"),
    ("sky130_fd_pr__nfet_01v8 w", "nfet_01v8 w", "not one of"),
    ("w=0.42", "w=0.42u", "not a plain number"),
    ("w=0.42", "w=0.41", "under the 0.42 um least width"),
    ("w=0.42", "w=0.425", "0.01 um grid"),
    ("l=0.15 m=1\nMP1", "l=0.14 m=1\nMP1", "under the 0.15 um least length"),
    ("m=1\nMP1", "m=2\nMP1", "only m=1"),
    ("m=1\nMP1", "m=1 nf=2\nMP1", "w, l and m=1 only"),
    ("VGND VNB sky130", "VGND VPB sky130", "must be VNB"),
    ("MN1 Y A", "MN1 z A", "reaches one terminal"),
    ("MN1 Y A", "MN1 Yb A", "lowercase"),
    (".ends inv\n", ".ends inv\n.subckt other A\n.ends\n", "2 subcircuits, and no cell named"),
    ("MN1 Y A VGND VNB", "RN1 Y A VGND VNB", "cannot read"),
])
def test_garbled_cdl_fails(old, new, message):
    print(f"garbling: {old.strip()!r} -> {new.strip()!r}")
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.parse(GOOD.replace(old, new, 1))


def test_mixed_flavours_fail():
    print("mixing two pMOS flavours")
    text = GOOD.replace(".ends", "MP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1\n.ends")
    with pytest.raises(netlist.NetlistError, match="mixes"):
        netlist.parse(text)




DYNAMIC = """* Clocked inverter with a floating output for the dynamic mark tests
.subckt test_dynamic_1 A CLK VGND VNB VPB VPWR Y
*.PININFO A:I CLK:I VGND:I VNB:I VPB:I VPWR:I Y:O
*.DYNAMIC MARKED
MP1 Y CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
MN1 Y A m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MN2 m CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends test_dynamic_1
"""


def test_dynamic_mark_reads():
    print("reading a *.DYNAMIC line that names the inner node m")
    circuit = netlist.parse(DYNAMIC.replace("MARKED", "m"))
    assert circuit.dynamic == ["m"]


@pytest.mark.parametrize("marked, message", [
    ("nothere", "marks nothere as dynamic, which is not an internal net"),
    ("Y", "marks Y as dynamic"),
    ("", "needs an open .subckt and at least one net"),
])
def test_bad_dynamic_mark_fails(marked, message):
    print(f"reading a *.DYNAMIC line with '{marked}', expecting: {message}")
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.parse(DYNAMIC.replace("MARKED", marked))


def test_static_flip_flop_clocks_four_gates():
    print("reading cells/anshift_spdff_1.cdl and listing its clocked devices")
    root = pathlib.Path(__file__).resolve().parents[1]
    circuit = netlist.read(root / "cells" / "anshift_spdff_1.cdl")
    assert len(circuit.devices) == 22
    assert sorted(device.name for device in circuit.devices if device.gate == "CLK") == ["MN6", "MN7", "MN9", "MP2"]
    assert circuit.dynamic == []
