"""Rail check tests"""

import pathlib

import gdstk
import pytest

from anshift.checks import rail_check
from anshift.checks.rail_check import RailCheckError

CASES = pathlib.Path(__file__).parent / "cases" / "rail_check"
CELL = "anshift_railtest_1_dh"
WIDTH = 1380
LABEL_X = 230


def rail(net, y, width=480, shift=0, x0=0, x1=WIDTH, pin=True, label=None):
    """Return one rail of the made-up cell, sizes in nm, labelled with its net unless told otherwise.

    The width is taken from the rail's lower edge, which shift moves, so that every edge stays on the 1 nm grid.
    """
    label = net if label is None else label
    return {"y": y, "width": width, "shift": shift, "x0": x0, "x1": x1, "pin": pin, "label": label}


def clean_rails():
    return [rail("VGND", 0), rail("VPWR", 2720), rail("VGND", 5440)]


def box(x0, y0, x1, y1, layer, datatype):
    return gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer, datatype=datatype)


def write_gds(root, rails, extra=(), name=CELL):
    """Write build/gds/CELL.gds: a prBoundary, the rails on met1 with pins and labels, and one signal wire."""
    cell = gdstk.Cell(name)
    cell.add(box(0, 0, WIDTH, 5440, 235, 4))
    cell.add(box(345, 1385, 575, 1675, 68, 20))
    cell.add(gdstk.Label("A", (0.31, 1.19), layer=67, texttype=5))
    for entry in rails:
        bottom = entry["y"] + entry["shift"] - 240
        cell.add(box(entry["x0"], bottom, entry["x1"], bottom + entry["width"], 68, 20))
        if entry["pin"]:
            cell.add(box(0, entry["y"] - 240, WIDTH, entry["y"] + 240, 68, 16))
        if entry["label"]:
            cell.add(gdstk.Label(entry["label"], (LABEL_X / 1000, entry["y"] / 1000), layer=68, texttype=5))
    cell.add(*extra)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = root / "build" / "gds" / f"{CELL}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def write_lef(root, *changes):
    """Write build/views/lef/CELL.lef from the fixed LEF, with pieces of text replaced in turn."""
    text = (CASES / f"{CELL}.lef").read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new, 1)
    path = root / "build" / "views" / "lef" / f"{CELL}.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def run(root, capsys):
    """Run the check and return its exit code, verdict line and report."""
    code = rail_check.main(CELL, root)
    verdict = capsys.readouterr().out.strip().split("\n")[-1]
    report = (root / "build" / "checks" / "rails" / f"{CELL}.txt").read_text()
    print(verdict)
    return code, verdict, report


def test_clean_cell_passes(tmp_path, capsys):
    print("checking a clean 1.38 um dh cell")
    write_gds(tmp_path, clean_rails())
    write_lef(tmp_path)
    code, verdict, report = run(tmp_path, capsys)
    assert (code, verdict) == (0, "rails: PASS")
    assert "VPWR  2.720   480              100.000%       100.000%      VPWR" in report


def test_rail_in_two_pieces_passes(tmp_path, capsys):
    print("checking a bottom rail drawn as two overlapping boxes")
    rails = clean_rails()
    rails[0]["x1"] = 800
    write_gds(tmp_path, rails, [box(700, -240, WIDTH, 240, 68, 20)])
    write_lef(tmp_path)
    assert run(tmp_path, capsys)[:2] == (0, "rails: PASS")


@pytest.mark.parametrize("change, words", [
    ({"width": 480}, None),
    ({"width": 475}, "met1 from y -240 to 235 nm (475 nm wide) at x 0 to 1380 nm, not -240 to 240"),
    ({"width": 485}, "met1 from y -240 to 245 nm (485 nm wide) at x 0 to 1380 nm"),
    ({"shift": 5}, "met1 from y -235 to 245 nm (480 nm wide)"),
    ({"x1": WIDTH - 5}, "no met1 at x 1375 to 1380 nm"),
    ({"x0": 5}, "no met1 at x 0 to 5 nm"),
], ids=["480 wide", "475 wide", "485 wide", "5 nm off centre", "5 nm short right", "5 nm short left"])
def test_rail_width_and_length(tmp_path, capsys, change, words):
    print(f"checking a bottom rail with {change}")
    rails = clean_rails()
    rails[0].update(change)
    write_gds(tmp_path, rails)
    write_lef(tmp_path)
    code, verdict, report = run(tmp_path, capsys)
    if words is None:
        assert code == 0
    else:
        assert code == 1 and words in verdict and words in report


def test_short_rail_shows_coverage(tmp_path, capsys):
    print("checking the coverage of a rail 5 nm short of the right edge")
    rails = clean_rails()
    rails[1]["x1"] = WIDTH - 5
    write_gds(tmp_path, rails)
    write_lef(tmp_path)
    code, verdict, report = run(tmp_path, capsys)
    assert code == 1 and "VPWR rail at y 2720 nm: met1 covers 99.638% of the band" in report


@pytest.mark.parametrize("first, second", [(475, 485), (485, 475)])
def test_two_bad_rails_are_both_reported(tmp_path, capsys, first, second):
    print(f"checking a bottom rail {first} nm and a middle rail {second} nm wide")
    rails = clean_rails()
    rails[0]["width"], rails[1]["width"] = first, second
    write_gds(tmp_path, rails)
    write_lef(tmp_path)
    code, verdict, report = run(tmp_path, capsys)
    assert code == 1
    assert f"VGND rail at y 0 nm: met1 from y -240 to {first - 240} nm ({first} nm wide)" in verdict
    assert f"VPWR rail at y 2720 nm: met1 from y 2480 to {2480 + second} nm ({second} nm wide)" in verdict
    assert f"VGND  0.000   {first}" in report and f"VPWR  2.720   {second}" in report


@pytest.mark.parametrize("case, words", [
    ("VPWR on the top outer rail", ["VGND rail at y 5440 nm: no VGND label", "VGND rail at y 5440 nm: label VPWR"]),
    ("VGND on the bottom rail only", ["VGND rail at y 5440 nm: met1 covers 0.000%", "no met1 at x 0 to 1380",
                                      "met1 pin covers 0.000%", "no VGND label"]),
    ("no VPWR label", ["VPWR rail at y 2720 nm: no VPWR label"]),
    ("no pin on the middle rail", ["VPWR rail at y 2720 nm: met1 pin covers 0.000% of the band"]),
    ("an A label on the bottom rail", ["VGND rail at y 0 nm: label A on the band"]),
])
def test_wrong_net_pin_or_label_fails(tmp_path, capsys, case, words):
    print(f"checking a cell with {case}")
    rails = clean_rails()
    extra = []
    if case == "VPWR on the top outer rail":
        rails[2]["label"] = "VPWR"
    elif case == "VGND on the bottom rail only":
        del rails[2]
    elif case == "no VPWR label":
        rails[1]["label"] = ""
    elif case == "no pin on the middle rail":
        rails[1]["pin"] = False
    else:
        extra.append(gdstk.Label("A", (1.0, 0.1), layer=68, texttype=5))
    write_gds(tmp_path, rails, extra)
    write_lef(tmp_path)
    code, verdict, report = run(tmp_path, capsys)
    assert code == 1
    for word in words:
        assert word in report


@pytest.mark.parametrize("old, new, words", [
    ("        RECT 0.000 5.200 1.380 5.680 ;\n", "", "LEF PIN VGND has no met1 RECT 0.000 5.200 1.380 5.680"),
    ("RECT 0.000 2.480 1.380 2.960 ;", "RECT 0.000 2.480 1.380 2.960 ;\n        RECT 0.000 5.200 1.380 5.680 ;",
     "LEF PIN VPWR has met1 on the VGND rail at y 5.440"),
    ("SIZE 1.380 BY 5.440", "SIZE 1.840 BY 5.440", "LEF SIZE is 1.840 BY 5.440, not 1.380 BY 5.440"),
    ("SIZE 1.380 BY 5.440", "SIZE 1.380 BY 2.720", "LEF SIZE is 1.380 BY 2.720, not 1.380 BY 5.440"),
    ("SITE anshift_dh ;\n  PIN A", "SITE unithd ;\n  PIN A", "LEF SITE is unithd, not anshift_dh"),
    ("USE GROUND", "USE POWER", "LEF PIN VGND has USE POWER, not GROUND"),
], ids=["top VGND RECT missing", "top VGND RECT also under VPWR", "SIZE width", "SIZE height", "SITE", "USE"])
def test_wrong_lef_fails(tmp_path, capsys, old, new, words):
    print(f"checking a LEF with '{old.strip()}' made '{new.strip()}'")
    write_gds(tmp_path, clean_rails())
    write_lef(tmp_path, (old, new))
    code, verdict, report = run(tmp_path, capsys)
    assert code == 1 and words in report


def test_rail_rect_under_the_wrong_pin_fails(tmp_path, capsys):
    print("checking a LEF with the top VGND rail RECT moved under PIN VPWR")
    write_gds(tmp_path, clean_rails())
    top, middle = "        RECT 0.000 5.200 1.380 5.680 ;\n", "        RECT 0.000 2.480 1.380 2.960 ;\n"
    write_lef(tmp_path, (top, ""), (middle, middle + top))
    code, verdict, report = run(tmp_path, capsys)
    assert code == 1
    assert "LEF PIN VGND has no met1 RECT 0.000 5.200 1.380 5.680" in report
    assert "LEF PIN VPWR has met1 on the VGND rail at y 5.440" in report


@pytest.mark.parametrize("case, words", [
    ("an hd cell name", "not a dh cell"),
    ("a missing GDS", "does not exist"),
    ("a GDS that is not GDS", "can't be read"),
    ("a GDS without the cell", f"holds no cell {CELL}"),
    ("a GDS without prBoundary", "has no prBoundary"),
    ("a missing LEF", "does not exist"),
    ("a garbled LEF line", "line 32: cannot read 'RECT 0.000 -0.240 1.380 ;' in PORT"),
    ("a LEF RECT outside any PORT", "cannot read 'RECT 0.145 1.105 0.475 1.275 ;' in PIN"),
    ("a LEF without the MACRO", f"no MACRO {CELL}"),
    ("a LEF that ends inside the MACRO", f"MACRO {CELL} has no END"),
])
def test_unreadable_input_fails(tmp_path, case, words):
    print(f"checking {case}")
    write_gds(tmp_path, clean_rails())
    write_lef(tmp_path)
    gds = tmp_path / "build" / "gds" / f"{CELL}.gds"
    lef = tmp_path / "build" / "views" / "lef" / f"{CELL}.lef"
    cell = CELL
    if case == "an hd cell name":
        cell = "anshift_railtest_1"
    elif case == "a missing GDS":
        gds.unlink()
    elif case == "a GDS that is not GDS":
        gds.write_bytes(b"\x00\x06\x00\x02garbage")
    elif case == "a GDS without the cell":
        write_gds(tmp_path, clean_rails(), name="anshift_other_1_dh")
    elif case == "a GDS without prBoundary":
        library = gdstk.read_gds(str(gds))
        library.cells[0].filter([(235, 4)])
        library.write_gds(str(gds))
    elif case == "a missing LEF":
        lef.unlink()
    elif case == "a garbled LEF line":
        write_lef(tmp_path, ("RECT 0.000 -0.240 1.380 0.240 ;", "RECT 0.000 -0.240 1.380 ;"))
    elif case == "a LEF RECT outside any PORT":
        write_lef(tmp_path, ("    PORT\n      LAYER li1 ;\n        RECT 0.145", "        RECT 0.145"))
    elif case == "a LEF without the MACRO":
        write_lef(tmp_path, (f"MACRO {CELL}", "MACRO anshift_other_2_dh"))
    else:
        write_lef(tmp_path, (f"END {CELL}\nEND LIBRARY\n", ""))
    with pytest.raises(RailCheckError, match=words.replace(".", r"\.")):
        rail_check.main(cell, tmp_path)
