"""Fold step tests"""

import pathlib


from anshift import fold, netlist

CASES = pathlib.Path(__file__).parent / "cases"


def read_case(name):
    print(f"reading tests/cases/{name}")
    return netlist.read(CASES / name)


def test_fold_ties_bodies_and_shortens_models():
    view = fold.lclayout_view(read_case("inverter.cdl"), "hd")
    lines = view.splitlines()
    print(view)
    assert lines[0] == "* Written by anshift fold test_inv_1 --template hd"
    assert lines[1] == ".subckt test_inv_1 A VGND VPWR Y"
    assert lines[2] == "MN1 Y A VGND VGND nfet_01v8 W=0.65u L=0.15u"
    assert lines[3] == "MP1 Y A VPWR VPWR pfet_01v8_hvt W=1u L=0.15u"


def test_fold_cli_fails_on_missing_cell(capsys):
    from anshift import cli
    print("running anshift fold on a cell with no schematic")
    assert cli.main(["fold", "no_such_cell"]) == 1
    assert "does not exist" in capsys.readouterr().err
