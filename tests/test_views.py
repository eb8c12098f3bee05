"""Magic views script tests"""

import os
import pathlib
import re
import subprocess

import gdstk
import pytest

from anshift import rules

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tech" / "magic" / "views.tcl"


def write_cell(root, ports):
    """Write a made-up cell with labelled li1, rail, well and substrate pins, and its CDL view."""
    layers = rules.load()["layers"]
    cell = gdstk.Cell("test_buf_1")

    def box(x0, y0, x1, y1, name):
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layers[name][0], datatype=layers[name][1]))

    def label(text, x, y, name):
        cell.add(gdstk.Label(text, (x, y), layer=layers[name][0], texttype=layers[name][1]))

    # Signal pins on li1
    for text, x in (("A", 0.23), ("Y", 0.69)):
        box(x - 0.085, 0.5, x + 0.085, 1.0, "li1")
        box(x - 0.085, 0.5, x + 0.085, 1.0, "li1_pin")
        label(text, x, 0.75, "li1_label")

    # Rails, well and substrate
    for text, y in (("VGND", 0.0), ("VPWR", 2.72)):
        box(0, y - 0.24, 0.92, y + 0.24, "met1")
        box(0, y - 0.24, 0.92, y + 0.24, "met1_pin")
        label(text, 0.23, y, "met1_label")
    box(-0.19, 1.305, 1.11, 2.91, "nwell")
    box(0.145, 2.635, 0.315, 2.805, "nwell_pin")
    label("VPB", 0.23, 2.72, "nwell_label")
    box(0, 0, 0.92, 1.305, "pwell_pin")
    label("VNB", 0.23, 0.0, "pwell_label")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    (root / "build" / "gds").mkdir(parents=True)
    library.write_gds(str(root / "build" / "gds" / "test_buf_1.gds"))
    cdl = root / "build" / "views" / "cdl" / "test_buf_1.cdl"
    cdl.parent.mkdir(parents=True)
    kinds = " ".join(f"{port}:{'O' if port == 'Y' else 'I'}" for port in ports)
    cdl.write_text(f"* test\n.SUBCKT test_buf_1 {' '.join(ports)}\n*.PININFO {kinds}\n.ENDS\n")


def run_views(root):
    rcfile = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    environment = os.environ | {"CELL": "test_buf_1", "SITE": "unithd", "SYMMETRY": "X Y"}
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)], cwd=root,
                          env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)


def test_lef_pins_follow_the_schematic(tmp_path):
    order = ["Y", "VPWR", "A", "VNB", "VGND", "VPB"]
    write_cell(tmp_path, order)
    print(f"views: writing LEF and .mag with ports in the order {' '.join(order)}")
    result = run_views(tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    lef = (tmp_path / "build" / "views" / "lef" / "test_buf_1.lef").read_text()
    assert re.findall(r"^  PIN (\w+)", lef, re.M) == order
    mag = (tmp_path / "build" / "views" / "mag" / "test_buf_1.mag").read_text()
    print("views: checking timestamps and properties of the .mag")
    assert re.findall(r"^timestamp (\d+)", mag, re.M) == ["0"]
    assert "GDS_FILE" not in mag and str(tmp_path) not in mag


PORTS = ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]


@pytest.mark.parametrize("old, new, words", [
    (" VPWR\n", " VPWR B\n", "has no port B"),
    (" VPWR:I", "", "gives no direction for VPWR"),
    (".SUBCKT test_buf_1", ".SUBCKT other_cell", "has no .subckt test_buf_1"),
])
def test_bad_schematic_view_fails(tmp_path, old, new, words):
    write_cell(tmp_path, PORTS)
    cdl = tmp_path / "build" / "views" / "cdl" / "test_buf_1.cdl"
    cdl.write_text(cdl.read_text().replace(old, new, 1))
    print(f"views: running on a schematic view where {old.strip()!r} became {new.strip()!r}")
    result = run_views(tmp_path)
    assert result.returncode == 1
    assert words in result.stderr
