"""Device-set check tests"""

import pathlib
import shutil

import gdstk
import pytest

from anshift.checks import device_check
from anshift.layout import finish, synthesize

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases" / "device_check"
CELL = "test_nand2_1"
NWELL, DIFF, POLY = (64, 20), (65, 20), (66, 20)
MARKERS = {"LVID": (81, 60), "HVI": (75, 20), "LVTN": (125, 44), "HVTP": (78, 44), "HVTR": (18, 20),
           "COREID": (81, 2)}
ALLOWED = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
           "sky130_fd_pr__pfet_01v8_hvt"]


def project(tmp_path):
    """Copy the marker and rule tables into a scratch project."""
    (tmp_path / "tech").mkdir()
    for name in ("device_markers.toml", "sky130_rules.toml"):
        shutil.copy(ROOT / "tech" / name, tmp_path / "tech" / name)
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "gds").mkdir(parents=True)
    return tmp_path


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Lay a NAND2 out with the generator and finish it; return its root."""
    root = tmp_path_factory.mktemp("built")
    (root / "cells").mkdir()
    shutil.copy(CASES / f"{CELL}.cdl", root / "cells" / f"{CELL}.cdl")
    print(f"laying {CELL} out for the device-set check tests")
    synthesize.generate(CELL, "hd", root)
    finish.main(CELL, "hd", root)
    return root


def copy_cell(tmp_path, built):
    """Copy the laid-out NAND2 and its extracted netlist, written as Magic extracts it, into a scratch project."""
    root = project(tmp_path)
    shutil.copy(built / "build" / "gds" / f"{CELL}.gds", root / "build" / "gds" / f"{CELL}.gds")
    shutil.copy(CASES / f"{CELL}.spice", root / "build" / "extracted" / f"{CELL}.spice")
    return root


def draw_inverter(root, cell="inv"):
    """Draw an inverter's gates: one nFET below the n-well, one pFET inside it."""
    library = gdstk.Library()
    drawing = library.new_cell(cell)
    for (x0, y0, x1, y1), (layer, datatype) in [
            ((-0.2, 1.5, 1.2, 3.1), NWELL), ((0.0, 0.2, 1.0, 0.85), DIFF), ((0.0, 1.8, 1.0, 2.8), DIFF),
            ((0.425, 0.07, 0.575, 2.93), POLY)]:
        drawing.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(root / "build" / "gds" / f"{cell}.gds")


def inverter(tmp_path, text):
    """Make a scratch project of the drawn inverter with the given netlist."""
    root = project(tmp_path)
    draw_inverter(root)
    (root / "build" / "extracted" / "inv.spice").write_text(text)
    return root


def gates(root):
    """Return the bounding boxes of the cell's nFET and pFET gates, left to right."""
    cell = gdstk.read_gds(root / "build" / "gds" / f"{CELL}.gds")[CELL].flatten()
    layer = {numbers: cell.get_polygons(layer=numbers[0], datatype=numbers[1]) for numbers in (NWELL, DIFF, POLY)}
    found = {"n": [], "p": []}
    for gate in gdstk.boolean(layer[POLY], layer[DIFF], "and"):
        polarity = "p" if gdstk.boolean(gate, layer[NWELL], "and") else "n"
        found[polarity].append(tuple(map(tuple, gate.bounding_box())))
    return {polarity: sorted(boxes) for polarity, boxes in found.items()}


def draw_markers(root, shapes):
    """Add marker rectangles, given as (name, (x0, y0, x1, y1)) in um, to the copied cell."""
    path = root / "build" / "gds" / f"{CELL}.gds"
    library = gdstk.read_gds(path)
    for name, (x0, y0, x1, y1) in shapes:
        layer, datatype = MARKERS[name]
        library[CELL].add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(path)


def report(root, cell=CELL):
    return (root / "build" / "checks" / "devices" / f"{cell}.txt").read_text()


def centre(box):
    (x0, y0), (x1, y1) = box
    return f"{(x0 + x1) / 2:.3f}", f"{(y0 + y1) / 2:.3f}"


# Netlist

def test_built_cell_passes(built, tmp_path, capsys):
    root = copy_cell(tmp_path, built)
    print(f"checking a copy of {CELL} as the generator draws it")
    assert device_check.main(CELL, root) == 0
    assert capsys.readouterr().out.strip().endswith("devices: PASS")
    assert "result: PASS" in report(root)


@pytest.mark.parametrize("name, model", [
    ("special_nfet.spice", "sky130_fd_pr__special_nfet_01v8"),
    ("unknown_model.spice", "nokit__nfet_01v8"),
])
def test_model_outside_the_four_fails(tmp_path, capsys, name, model):
    root = inverter(tmp_path, (CASES / name).read_text())
    print(f"checking tests/cases/device_check/{name}")
    assert device_check.main("inv", root) == 1
    assert f"devices: FAIL (1 device outside the four ({model}))" in capsys.readouterr().out
    assert f"outside the four: X0 on line 3, {model}" in report(root, "inv")


@pytest.mark.parametrize("model", ALLOWED)
def test_allowed_model_passes(tmp_path, model):
    text = (CASES / "inverter.spice").read_text().replace("sky130_fd_pr__nfet_01v8", model)
    root = inverter(tmp_path, text)
    print(f"checking an inverter with a {model} device")
    assert device_check.main("inv", root) == 0
    assert any(line.startswith(f"{model} ") and line.endswith("yes") for line in report(root, "inv").splitlines())


@pytest.mark.parametrize("first, second", [
    ("sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__nfet_03v3_nvt"),
    ("sky130_fd_pr__nfet_03v3_nvt", "sky130_fd_pr__special_nfet_01v8"),
])
def test_two_bad_models_are_both_reported(tmp_path, capsys, first, second):
    text = (CASES / "inverter.spice").read_text().replace("sky130_fd_pr__nfet_01v8", first).replace(
        "sky130_fd_pr__pfet_01v8_hvt", second)
    root = inverter(tmp_path, text)
    print(f"checking an inverter with {first} drawn before {second}")
    assert device_check.main("inv", root) == 1
    assert ("2 devices outside the four (sky130_fd_pr__nfet_03v3_nvt, sky130_fd_pr__special_nfet_01v8)"
            in capsys.readouterr().out)
    assert f"X0 on line 3, {first}" in report(root, "inv")
    assert f"X1 on line 4, {second}" in report(root, "inv")


def test_netlist_without_devices_fails(tmp_path, capsys):
    root = inverter(tmp_path, (CASES / "no_device.spice").read_text())
    print("checking tests/cases/device_check/no_device.spice")
    assert device_check.main("inv", root) == 1
    assert "devices: FAIL (no device in .subckt inv)" in capsys.readouterr().out


@pytest.mark.parametrize("old, new, message", [
    (None, None, r"inv.spice:3: X0 needs four nets and a model, found 4 words"),
    ("w=0.65", "w=wide", "cannot read parameter 'w=wide'"),
    ("w=0.65 l=0.15", "", "X0 gives no w and l"),
    ("Cw1 A VGND 3.4e-17", "Cw1 A VGND", "cannot read 'Cw1 A VGND'"),
    ("Cw1 A VGND 3.4e-17", "D1 A VGND diode", "cannot read 'D1 A VGND diode'"),
    (".subckt inv", ".subckt other", "has no .subckt inv"),
    (".ends inv\n", "", "has no .ends"),
    ("* inv, written", "+ inv, written", "a continuation with no line before it"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    if old is None:
        text = (CASES / "garbled_line.spice").read_text()
        print("checking tests/cases/device_check/garbled_line.spice")
    else:
        text = (CASES / "inverter.spice").read_text().replace(old, new, 1)
        print(f"garbling the inverter netlist: {old.strip()!r} -> {new.strip()!r}")
    root = inverter(tmp_path, text)
    with pytest.raises(device_check.DeviceCheckError, match=message):
        device_check.main("inv", root)


def test_missing_netlist_fails(built, tmp_path):
    root = copy_cell(tmp_path, built)
    (root / "build" / "extracted" / f"{CELL}.spice").unlink()
    print("checking a cell without its extracted netlist")
    with pytest.raises(device_check.DeviceCheckError, match=f"build/extracted/{CELL}.spice does not exist"):
        device_check.main(CELL, root)


# Layout

def test_missing_layout_fails(built, tmp_path):
    root = copy_cell(tmp_path, built)
    (root / "build" / "gds" / f"{CELL}.gds").unlink()
    print("checking a cell without its GDS")
    with pytest.raises(device_check.DeviceCheckError, match=f"build/gds/{CELL}.gds does not exist"):
        device_check.main(CELL, root)


def test_layout_without_the_cell_fails(built, tmp_path):
    root = copy_cell(tmp_path, built)
    draw_inverter(root, "other")
    (root / "build" / "gds" / "other.gds").replace(root / "build" / "gds" / f"{CELL}.gds")
    print(f"checking a GDS that holds cell other and not {CELL}")
    with pytest.raises(device_check.DeviceCheckError, match=f"has no cell {CELL}"):
        device_check.main(CELL, root)


def test_truncated_layout_fails(built, tmp_path):
    root = copy_cell(tmp_path, built)
    path = root / "build" / "gds" / f"{CELL}.gds"
    path.write_bytes(path.read_bytes()[:len(path.read_bytes()) // 2])
    print("checking a GDS cut in half")
    with pytest.raises(device_check.DeviceCheckError, match="can't be read"):
        device_check.main(CELL, root)


def test_lvid_over_an_nfet_fails(built, tmp_path, capsys):
    root = copy_cell(tmp_path, built)
    (x0, y0), (x1, y1) = gate = gates(root)["n"][0]
    print(f"drawing LVID exactly over the nFET gate at {centre(gate)} um")
    draw_markers(root, [("LVID", (x0, y0, x1, y1))])
    assert device_check.main(CELL, root) == 1
    x, y = centre(gate)
    assert (f"1 gate under a marker, first LVID 81/60 over the nFET at ({x}, {y}) um, sky130_fd_pr__nfet_01v8"
            in capsys.readouterr().out)
    assert f"nFET  {x:>7} {y:>7}  sky130_fd_pr__nfet_01v8" in report(root)


def test_lvid_in_a_subcell_fails(built, tmp_path):
    root = copy_cell(tmp_path, built)
    (x0, y0), (x1, y1) = gate = gates(root)["n"][0]
    print(f"placing a subcell whose LVID lies over the nFET gate at {centre(gate)} um")
    path = root / "build" / "gds" / f"{CELL}.gds"
    library = gdstk.read_gds(path)
    marks = library.new_cell("marks")
    marks.add(gdstk.rectangle((0, 0), (x1 - x0, y1 - y0), layer=81, datatype=60))
    library[CELL].add(gdstk.Reference(marks, (x0, y0)))
    library.write_gds(path)
    assert device_check.main(CELL, root) == 1
    assert "1 gate under a marker, first LVID 81/60" in report(root)


def test_layout_without_gates_fails(tmp_path, capsys):
    root = inverter(tmp_path, (CASES / "inverter.spice").read_text())
    library = gdstk.read_gds(root / "build" / "gds" / "inv.gds")
    library["inv"].remove(*[shape for shape in library["inv"].polygons if (shape.layer, shape.datatype) == POLY])
    library.write_gds(root / "build" / "gds" / "inv.gds")
    print("checking an inverter drawn without poly")
    assert device_check.main("inv", root) == 1
    assert "devices: FAIL (no gate in cell inv)" in capsys.readouterr().out


@pytest.mark.parametrize("where, shift, result", [
    ("overlapping the right edge by 5 nm", -0.005, 1),
    ("sharing the right edge", 0.0, 0),
    ("5 nm right of the gate", 0.005, 0),
])
def test_lvid_beside_an_nfet(built, tmp_path, where, shift, result):
    root = copy_cell(tmp_path, built)
    (x0, y0), (x1, y1) = gates(root)["n"][0]
    print(f"drawing LVID {where}")
    draw_markers(root, [("LVID", (x1 + shift, y0, x1 + shift + 0.1, y1))])
    assert device_check.main(CELL, root) == result


def test_lvid_on_the_end_of_an_nfet_passes(built, tmp_path):
    root = copy_cell(tmp_path, built)
    (x0, y0), (x1, y1) = gates(root)["n"][0]
    print("drawing LVID over the poly end cap, sharing the gate's top edge")
    draw_markers(root, [("LVID", (x0, y1, x1, y1 + 0.1))])
    assert device_check.main(CELL, root) == 0


@pytest.mark.parametrize("names, polarity, device, result", [
    (["HVI"], "n", "sky130_fd_pr__nfet_g5v0d10v5", "FAIL"),
    (["HVI"], "p", "sky130_fd_pr__pfet_g5v0d10v5", "FAIL"),
    (["LVTN"], "p", "sky130_fd_pr__pfet_01v8_lvt", "FAIL"),
    (["LVTN"], "n", "sky130_fd_pr__nfet_01v8_lvt", "pass"),
    (["HVTR"], "p", "sky130_fd_pr__pfet_01v8_mvt", "FAIL"),
    (["HVTR"], "n", "sky130_fd_pr__nfet_01v8", "pass"),
    (["HVTP"], "n", "sky130_fd_pr__nfet_01v8", "pass"),
    (["COREID"], "n", "sky130_fd_pr__special_nfet_latch", "FAIL"),
    (["LVID", "LVTN", "HVI"], "n", "sky130_fd_pr__nfet_03v3_nvt", "FAIL"),
])
def test_marker_over_a_gate(built, tmp_path, names, polarity, device, result):
    root = copy_cell(tmp_path, built)
    (x0, y0), (x1, y1) = gate = gates(root)[polarity][0]
    print(f"drawing {'+'.join(names)} over the {polarity}FET gate at {centre(gate)} um")
    draw_markers(root, [(name, (x0 - 0.05, y0 - 0.05, x1 + 0.05, y1 + 0.05)) for name in names])
    assert device_check.main(CELL, root) == (1 if result == "FAIL" else 0)
    x, y = centre(gate)
    rows = [line.split() for line in report(root).splitlines() if line.split()[2:5] == [f"{polarity}FET", x, y]]
    assert sorted(row[0] for row in rows) == sorted({"+".join(names)} | ({"HVTP"} if polarity == "p" else set()))
    assert [row[5:] for row in rows if row[0] == "+".join(names)] == [[device, result]]


@pytest.mark.parametrize("order", [(0, -1), (-1, 0)])
def test_two_marked_gates_are_both_reported(built, tmp_path, capsys, order):
    root = copy_cell(tmp_path, built)
    marked = [gates(root)["n"][index] for index in order]
    print(f"drawing LVID over the nFET gates at {centre(marked[0])} and {centre(marked[1])} um, in that order")
    draw_markers(root, [("LVID", (x0, y0, x1, y1)) for (x0, y0), (x1, y1) in marked])
    assert device_check.main(CELL, root) == 1
    first = centre(gates(root)["n"][0])
    assert (f"2 gates under a marker, first LVID 81/60 over the nFET at ({first[0]}, {first[1]}) um"
            in capsys.readouterr().out)
    text = report(root)
    for gate in marked:
        x, y = centre(gate)
        assert f"LVID             81/60              nFET  {x:>7} {y:>7}" in text
    assert "failing gates: 2" in text


# Marker table

@pytest.mark.parametrize("old, new, message", [
    ("layer = 81\n", "", r"entry 1 \(LVID\) has no layer"),
    ("datatype = 60\n", "", r"entry 1 \(LVID\) has no datatype"),
    ('device = "sky130_fd_pr__nfet_01v8"\n', "", r"entry 1 \(LVID\) has no device"),
    ('polarity = "n"', 'polarity = "x"', "not n or p"),
    ("layer = 81", 'layer = "81"', "not a whole number"),
    ("fail = true", 'fail = "yes"', "not true or false"),
    ('with = ["LVTN", "HVI"]', 'with = ["LVTN", "NOPE"]', "unknown marker NOPE"),
    ("layer = 125", "layer = 126", "and the rule table as 125/44"),
    ("datatype = 60\nwith", "datatype = 61\nwith", "gives LVID as 81/61, and another entry as 81/60"),
])
def test_bad_marker_table_fails(built, tmp_path, old, new, message):
    root = copy_cell(tmp_path, built)
    path = root / "tech" / "device_markers.toml"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    print(f"changing the marker table: {old.strip()!r} -> {new.strip()!r}")
    with pytest.raises(device_check.DeviceCheckError, match=message):
        device_check.main(CELL, root)


def test_garbled_marker_table_fails(built, tmp_path):
    root = copy_cell(tmp_path, built)
    shutil.copy(CASES / "garbled_markers.toml", root / "tech" / "device_markers.toml")
    print("checking with tests/cases/device_check/garbled_markers.toml")
    with pytest.raises(device_check.DeviceCheckError, match="can't be read"):
        device_check.main(CELL, root)


def test_missing_marker_table_fails(built, tmp_path):
    root = copy_cell(tmp_path, built)
    (root / "tech" / "device_markers.toml").unlink()
    print("checking without a marker table")
    with pytest.raises(device_check.DeviceCheckError, match="tech/device_markers.toml does not exist"):
        device_check.main(CELL, root)


def test_marker_table_loads():
    print("reading tech/device_markers.toml")
    markers = device_check.load_markers(ROOT / "tech" / "device_markers.toml")
    passing = sorted((marker.label, marker.polarity) for marker in markers if not marker.fails)
    assert ("LVID", "n") not in passing
    assert ("LVTN", "n") in passing and ("HVTP", "p") in passing
    assert ("LVTN", "p") not in passing
