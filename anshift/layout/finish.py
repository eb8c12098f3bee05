"""Finish a raw layout into a library cell."""

import dataclasses
import json
import pathlib

import gdstk
import klayout.db as kdb

from anshift import netlist, rules
from anshift.layout import synthesize
from anshift.layout.geometry import BODIES, GDS_TIME, GROUND, SUPPLY, Geometry, LayoutError, rail_shapes

# Draw only what the raw layout lacks; these layers come from it unchanged
RAW_LAYERS = ("diff", "poly", "licon", "li1", "mcon", "met1")
VT_MARKERS = {
    "sky130_fd_pr__pfet_01v8_hvt": "hvtp",
    "sky130_fd_pr__nfet_01v8_lvt": "lvtn",
}


def _box(x0, y0, x1, y1, layer):
    number, datatype = layer
    return gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype)


def _tiers(geometry, x0, x1, y0, y1, layer):
    """Return a band given in a tier's own frame, drawn in every tier and merged."""
    g = geometry
    boxes = [gdstk.rectangle((x0 / 1000, low / 1000), (x1 / 1000, high / 1000))
             for low, high in (g.tier_span(tier, y0, y1) for tier in range(g.tiers))]
    number, datatype = layer
    return gdstk.boolean(boxes, [], "or", precision=1e-4, layer=number, datatype=datatype)


# Rounds of npc bridging, each joining one pair of shapes whose union breaks a rule
BRIDGE_ROUNDS = 200


def _gaps(first, second):
    return max(second[0] - first[2], first[0] - second[2]), max(second[1] - first[3], first[1] - second[3])


def _bridges(first, second):
    """Return the shapes that may join two npc boxes, fullest first, each as a list of rectangles.

    The first is the pair's bounding box. The other two are L shapes, each box stretched
    along one axis to meet the other, which leave one corner of the bounding box open.
    """
    hull = [min(first[0], second[0]), min(first[1], second[1]), max(first[2], second[2]), max(first[3], second[3])]
    shapes = [[hull]]
    for along, across in ((first, second), (second, first)):
        horizontal = [hull[0], along[1], hull[2], along[3]]
        vertical = [across[0], hull[1], across[2], hull[3]]
        shapes.append([horizontal, vertical])
    return shapes


def _region(rects):
    """A merged KLayout region of rectangles given in um."""
    region = kdb.Region()
    for x0, y0, x1, y1 in rects:
        region.insert(kdb.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    return region.merged()


def _broken(rects, width, spacing):
    """Say whether the union of rectangles breaks the npc width or spacing."""
    region = _region(rects)
    return not (region.width_check(width, False, kdb.Metrics.Euclidian).is_empty()
                and region.space_check(spacing, False, kdb.Metrics.Euclidian).is_empty())


def _faulty_pair(shapes, width, spacing):
    """Return the two shapes at the first place where their union breaks the npc width or spacing, or None.

    Each edge of an error belongs to the first shape whose box holds the edge's middle. Two boxes too close to stand
    apart, and two shapes that overlap in a neck narrower than the npc width, both give such a pair.
    """
    region = _region(shapes)
    errors = list(region.width_check(width, False, kdb.Metrics.Euclidian).each())
    errors += list(region.space_check(spacing, False, kdb.Metrics.Euclidian).each())
    boxes = [kdb.Box(*(round(value * 1000) for value in shape)) for shape in shapes]
    for error in sorted(errors, key=str):
        owners = []
        for edge in (error.first, error.second):
            middle = kdb.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
            owners.append([index for index, box in enumerate(boxes) if box.contains(middle)])
        for first in owners[0]:
            for second in owners[1]:
                if first != second:
                    return shapes[first], shapes[second]
    return None


def _npc(geometry, licons, diffusion_licons, layer):
    """Return npc over poly contacts, joining shapes whose union would break the npc width or spacing.

    Each such pair takes the fullest bridge that keeps the licon.4 spacing to every diffusion contact and leaves the
    pair's union within the rules. A bridge is a shape of its own, so a contact that a bridge passes close to, or
    overlaps in a narrow neck, is joined to it in a later round. Joining pairs rather than growing one bounding box
    keeps a chain of contacts at different heights from covering the diffusion contacts between them. The result is
    checked for width, spacing and overlap with KLayout before it is drawn.
    """
    g = geometry
    grow = g.rule("npc_enclosure_licon") / 1000
    width, spacing = g.rule("npc_width"), g.rule("npc_spacing")
    keep = g.rule("npc_spacing_diff_licon") / 1000
    shapes = sorted([x0 - grow, y0 - grow, x1 + grow, y1 + grow] for (x0, y0), (x1, y1) in licons)
    keepout = [gdstk.rectangle((x0 - keep, y0 - keep), (x1 + keep, y1 + keep))
               for (x0, y0), (x1, y1) in diffusion_licons]

    # Bridge one faulty pair a round until none is left
    for _ in range(BRIDGE_ROUNDS):
        pair = _faulty_pair(shapes, width, spacing)
        if pair is None:
            break
        first, second = pair
        for bridge in _bridges(first, second):
            pieces = [gdstk.rectangle(rect[:2], rect[2:]) for rect in bridge]
            new = [rect for rect in bridge if rect not in shapes]
            if new and not gdstk.boolean(pieces, keepout, "and", precision=1e-4) and not _broken(
                    [first, second, *bridge], width, spacing):
                shapes.extend(new)
                break
        else:
            raise LayoutError(
                f"npc shapes at ({first[0]:.3f}, {first[1]:.3f}) and ({second[0]:.3f}, {second[1]:.3f}) "
                "can't be joined clear of diffusion contacts")
    else:
        raise LayoutError(f"npc bridging leaves a faulty pair after {BRIDGE_ROUNDS} rounds")
    number, datatype = layer
    merged = gdstk.boolean([gdstk.rectangle(rect[:2], rect[2:]) for rect in shapes], [], "or", precision=1e-4,
                           layer=number, datatype=datatype)
    _check_npc(geometry, merged, keepout)
    return merged


def _check_npc(geometry, polygons, keepout):
    """Refuse npc under its width or spacing, or over a diffusion contact's keep-out."""
    g = geometry
    region = kdb.Region()
    for polygon in polygons:
        region.insert(kdb.Polygon([kdb.Point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]))
    blocked = kdb.Region()
    for polygon in keepout:
        blocked.insert(kdb.Polygon([kdb.Point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]))
    width = g.rule("npc_width")
    spacing = g.rule("npc_spacing")
    for name, errors in (("npc.1 width", region.width_check(width, False, kdb.Metrics.Euclidian)),
                         ("npc.2 spacing", region.space_check(spacing, False, kdb.Metrics.Euclidian)),
                         ("licon.4 spacing to a diffusion contact", (region & blocked).edges())):
        if not errors.is_empty():
            box = errors.bbox()
            raise LayoutError(f"npc breaks {name} near ({box.left / 1000:.3f}, {box.bottom / 1000:.3f})")


def finish(circuit, raw_cell, record, geometry):
    """Return the finished gdstk cell."""
    g = geometry
    layers = g.layers
    width = round(record["width_um"] * 1000)
    height = g.height
    top = gdstk.Cell(circuit.name)

    # Copy the drawn layers
    wanted = {layers[name] for name in RAW_LAYERS}
    licons = []
    diffusion_licons = []
    poly = [p for p in raw_cell.polygons if (p.layer, p.datatype) == layers["poly"]]
    for polygon in raw_cell.polygons:
        if (polygon.layer, polygon.datatype) not in wanted:
            raise LayoutError(f"raw layout of {circuit.name} holds layer {polygon.layer}/{polygon.datatype}")
        top.add(polygon.copy())
        if (polygon.layer, polygon.datatype) == layers["licon"]:
            on_poly = gdstk.boolean([polygon], poly, "and")
            (licons if on_poly else diffusion_licons).append(polygon.bounding_box())

    # Implants, well and threshold markers
    extension = g.nwell_extension
    top.add(*_tiers(g, 0, width, -extension, g.nsdm_top, layers["nsdm"]))
    top.add(*_tiers(g, 0, width, g.psdm_bottom, g.tier_height + extension, layers["psdm"]))
    top.add(*_tiers(g, -extension, width + extension, g.nwell_bottom, g.tier_height + extension, layers["nwell"]))
    top.add(*_npc(g, licons, diffusion_licons, layers["npc"]))
    # The schematic reader has refused a band that mixes flavours
    models = {device.polarity: device.model for device in circuit.devices}
    for polarity, model in models.items():
        marker = VT_MARKERS.get(model)
        if marker is None:
            continue
        enclosure = g.rule("vt_enclosure_gate")
        if polarity == "p":
            top.add(*_tiers(g, 0, width, g.p_bottom_min - enclosure, g.tier_height, layers[marker]))
        else:
            top.add(*_tiers(g, 0, width, 0, g.n_top_max + enclosure, layers[marker]))

    # Rails
    for layer, rect, net in rail_shapes(g, width):
        top.add(_box(rect.x0, rect.y0, rect.x1, rect.y1, layers[layer]))

    # Cell markers
    top.add(_box(0, 0, width, height, layers["areaid_standardc"]))
    top.add(_box(0, 0, width, height, layers["prboundary"]))

    # Signal pins on li1
    for pin in record["pins"]:
        x0, y0, x1, y1 = (round(value * 1000) for value in pin["box"])
        top.add(_box(x0, y0, x1, y1, layers["li1_pin"]))
        number, texttype = layers["li1_label"]
        top.add(gdstk.Label(pin["net"], ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=number, texttype=texttype))
    missing = [port for port in circuit.ports if port not in {pin["net"] for pin in record["pins"]}
               and port not in (SUPPLY, GROUND) and port not in BODIES]
    if missing:
        raise LayoutError(f"raw layout of {circuit.name} has no pin for {', '.join(missing)}")

    # Rail pins
    x = g.track_x0
    half = g.mcon_half
    rail = g.rail_width // 2
    for net, y, with_li1 in g.rail_ys():
        top.add(_box(0, y - rail, width, y + rail, layers["met1_pin"]))
        number, texttype = layers["met1_label"]
        top.add(gdstk.Label(net, (x / 1000, y / 1000), layer=number, texttype=texttype))

    # Well pins at each VPWR rail, substrate pins at each VGND rail
    for net, y, with_li1 in g.rail_ys():
        if net == SUPPLY:
            top.add(_box(x - half, y - half, x + half, y + half, layers["nwell_pin"]))
            number, texttype = layers["nwell_label"]
            top.add(gdstk.Label("VPB", (x / 1000, y / 1000), layer=number, texttype=texttype))
    for tier in range(g.tiers):
        y0, y1 = g.tier_span(tier, 0, g.nwell_bottom)
        top.add(_box(0, y0, width, y1, layers["pwell_pin"]))
        number, texttype = layers["pwell_label"]
        edge = y0 if tier % 2 == 0 else y1
        top.add(gdstk.Label("VNB", (x / 1000, edge / 1000), layer=number, texttype=texttype))
    return top


def main(cell, template, root, schematic=None):
    """Write build/gds/CELL.gds from the raw layout and its pin file.

    A retargeted cell names the schematic it shares, whose subcircuit takes the cell's name.
    """
    root = pathlib.Path(root)
    schematic = schematic or cell
    circuit = netlist.read(root / "cells" / f"{schematic}.cdl", schematic)
    circuit = dataclasses.replace(circuit, name=cell)
    geometry = Geometry(rules.load(), template)
    gds_path, pins_path = synthesize.raw_paths(cell, template, root)
    if not gds_path.is_file() or not pins_path.is_file():
        raise LayoutError(f"{cell} has no raw layout under {gds_path.parent.relative_to(root)}")
    record = json.loads(pins_path.read_text())
    raw = gdstk.read_gds(str(gds_path))
    cells = {c.name: c for c in raw.cells}
    if cell not in cells:
        raise LayoutError(f"{gds_path.name} holds no cell {cell}")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(finish(circuit, cells[cell], record, geometry))
    out = root / "build" / "gds" / f"{cell}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out), timestamp=GDS_TIME)
    print(f"finish: wrote {out.relative_to(root)}")
    return out
