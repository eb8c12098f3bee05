"""Synthesis step: lay a cell out from its schematic."""

import json
import pathlib
import time

import gdstk

from anshift import netlist, rules
from anshift.layout import route
from anshift.layout.geometry import GDS_TIME, GROUND, SUPPLY, Geometry, LayoutError, Rect, _merged
from anshift.layout.place import Layout, fingers, placements, write_placement


def build(circuit, geometry, log=print):
    """Place and route a circuit; return the finished Layout.

    Each placement, best first, is routed by negotiated congestion; a placement whose nets still clash after the
    router's iterations is a failure of that placement, and the next is tried.
    """
    g = geometry
    all_fingers = fingers(circuit, g)
    edges_n = [f for f in all_fingers if f.polarity == "n"]
    edges_p = [f for f in all_fingers if f.polarity == "p"]
    failures = []
    for number, placement in enumerate(placements(g, edges_n, edges_p, circuit), 1):
        log(f"generator: placement {number}, {placement.width // g.site} sites")
        layout = Layout(g, circuit, placement)
        layout.draw_devices()
        try:
            failed = route.route(layout, log=log)
        except route.RoutingError:
            raise
        except LayoutError as error:
            failed = str(error)
        if failed is None:
            return layout
        log(f"generator: placement {number} failed: {failed}")
        failures.append(f"{placement.width / 1000:.2f} um: {failed}")
    raise LayoutError(f"{circuit.name}: no placement routed ({'; '.join(failures[-4:])})")


# Output

def write(layout, cell, gds_path, pins_path, command=None):
    """Write the raw GDS and the pin file of a layout that the router has checked."""
    g = layout.g
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(cell)
    for layer in ("diff", "poly", "licon", "li1", "mcon", "met1"):
        number, datatype = g.layers[layer]
        pieces = _merged(layout, "ndiff") + _merged(layout, "pdiff") if layer == "diff" else _merged(layout, layer)
        for net, polygon in pieces:
            polygon.layer = number
            polygon.datatype = datatype
            top.add(polygon)

    # Label pins at their points and other nets on their li1
    number, texttype = g.layers["li1_label"]
    labelled = set()
    pins = []
    for net, (layer, i, j) in sorted(layout.pins.items()):
        x, y = g.x(i), g.y(j)
        box = Rect(x - g.li_half, y - g.li_half, x + g.li_half, y + g.li_half)
        pins.append({"net": net, "layer": "li1", "box": box.um()})
        top.add(gdstk.Label(net, (x / 1000, y / 1000), layer=number, texttype=texttype))
        labelled.add(net)
    for rect, net, owner in layout.shapes.items.get("li1", []):
        if not isinstance(net, str) or net in labelled or net in (SUPPLY, GROUND):
            continue
        top.add(gdstk.Label(net, ((rect.x0 + rect.x1) / 2000, (rect.y0 + rect.y1) / 2000),
                            layer=number, texttype=texttype))
        labelled.add(net)

    gds_path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(gds_path), timestamp=GDS_TIME)
    record = {
        "written_by": command or f"anshift synthesize {cell} --template {g.template_name}",
        "cell": cell,
        "template": g.template_name,
        "width_um": layout.width / 1000,
        "pins": pins,
    }
    pins_path.write_text(json.dumps(record, indent=1) + "\n")


def raw_paths(cell, template, root):
    folder = pathlib.Path(root) / "build" / "raw" / template
    return folder / f"{cell}.gds", folder / f"{cell}.pins.json"


def placement_path(cell, template, root):
    return pathlib.Path(root) / "build" / "raw" / template / f"{cell}.placement.json"


def generate(cell, template, root, schematic=None):
    """Lay a cell out from its schematic; return the raw GDS path."""
    root = pathlib.Path(root)
    schematic = pathlib.Path(schematic) if schematic else root / "cells" / f"{cell}.cdl"
    circuit = netlist.read(schematic, cell)
    table = rules.load()
    geometry = Geometry(table, template)
    print(f"generator: placing and routing {cell} ({len(circuit.devices)} devices)")
    start = time.monotonic()
    layout = build(circuit, geometry)
    gds_path, pins_path = raw_paths(cell, template, root)
    write(layout, cell, gds_path, pins_path)
    write_placement(placement_path(cell, template, root), f"anshift synthesize {cell} --template {template}",
                    cell, template, layout.width, [layout.placement], layout.selection)
    print(f"generator: wrote {gds_path.relative_to(root)}, {layout.width / 1000:.2f} um wide, "
          f"in {time.monotonic() - start:.0f} s")
    return gds_path


def main(cell, template, root):
    """Place the cell and route it by negotiated congestion; return the raw GDS path."""
    return generate(cell, template, root)
