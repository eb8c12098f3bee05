"""Schematic reader and fold tests."""

import pathlib

import pytest

from anshift import fold, netlist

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
    ("garbled.cdl", "a device needs drain, gate, source, body and model"),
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


def test_fold_ties_bodies_and_shortens_models():
    view = fold.lclayout_view(read_case("inverter.cdl"), "hd")
    lines = view.splitlines()
    print(view)
    assert lines[0] == "* Written by anshift fold test_inv_1 --template hd"
    assert lines[1] == ".subckt test_inv_1 A VGND VPWR Y"
    assert lines[2] == "MN1 Y A VGND VGND nfet_01v8 W=0.65u L=0.15u"
    assert lines[3] == "MP1 Y A VPWR VPWR pfet_01v8_hvt W=1u L=0.15u"


def test_fold_refuses_mixed_flavours():
    with pytest.raises(netlist.NetlistError, match="mixes"):
        fold.lclayout_view(read_case("mixed_flavours.cdl"), "hd")


def test_fold_cli_fails_on_missing_cell(capsys):
    from anshift import cli
    print("running anshift fold on a cell with no schematic")
    assert cli.main(["fold", "no_such_cell"]) == 1
    assert "does not exist" in capsys.readouterr().err
