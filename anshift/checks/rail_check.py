"""Rail check of a dh cell"""

import dataclasses
import pathlib
import re

import gdstk

from anshift import rules
from anshift.netlist import NUMBER

NAME = "rails"
USES = {"VGND": "GROUND", "VPWR": "POWER"}
LEF_LAYER = "met1"

# Tolerance on lengths and areas, in nm and nm2, for float round-off only
EPSILON = 1e-3


class RailCheckError(Exception):
    """An input of the rail check that can't be read."""


@dataclasses.dataclass
class Rail:
    net: str
    y: int  # centre in nm from the cell's bottom edge
    spans: list  # (x0, x1, extent) along the rail, extent (bottom, top) in nm or None
    area: float  # band area in nm2
    uncovered: float  # band area in nm2 without met1 drawing
    pin_uncovered: float  # band area in nm2 without met1 pin
    labels: list  # met1 label texts on the band

    @property
    def coverage(self):
        return 1 - self.uncovered / self.area

    @property
    def pin_coverage(self):
        return 1 - self.pin_uncovered / self.area


@dataclasses.dataclass
class Pin:
    name: str
    use: str = ""
    rects: list = dataclasses.field(default_factory=list)  # (layer, x0, y0, x1, y1) in nm


@dataclasses.dataclass
class Macro:
    name: str
    size: tuple = None  # (width, height) in nm
    sites: list = dataclasses.field(default_factory=list)
    pins: dict = dataclasses.field(default_factory=dict)


# GDS

def read_gds(path, cell, layers):
    """Return the cell's polygons on each named layer and its met1 labels, flattened, in nm."""
    if not path.is_file():
        raise RailCheckError(f"GDS {path} does not exist")
    try:
        library = gdstk.read_gds(str(path), unit=1e-9)
    except (OSError, RuntimeError) as error:
        raise RailCheckError(f"GDS {path} can't be read: {error}") from None
    cells = {found.name: found for found in library.cells}
    if cell not in cells:
        raise RailCheckError(f"GDS {path} holds no cell {cell}")

    # Collect shapes through the whole hierarchy
    shapes = {}
    for name in ("met1", "met1_pin", "prboundary"):
        number, datatype = layers[name]
        shapes[name] = cells[cell].get_polygons(depth=None, layer=number, datatype=datatype)
    number, texttype = layers["met1_label"]
    found = cells[cell].get_labels(depth=None, layer=number, texttype=texttype)
    labels = [(label.text, *label.origin) for label in found]
    return shapes, labels


def uncovered_area(band, polygons):
    """Return the area of the band that no polygon covers."""
    return sum(piece.area() for piece in gdstk.boolean(band, polygons, "not"))


def runs_at(polygons, x):
    """Return the intervals in y that the merged polygons cover on the vertical line at x, touching ones joined.

    x must not be a vertex's x. Each polygon is read even-odd, which also cancels the paired cut edges that tie a
    hole to its outline.
    """
    intervals = []
    for polygon in polygons:
        points = polygon.points
        crossings = []
        for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]]):
            if min(x0, x1) < x < max(x0, x1):
                crossings.append(y0 + (y1 - y0) * (x - x0) / (x1 - x0))
        crossings.sort()
        intervals += [(crossings[index], crossings[index + 1]) for index in range(0, len(crossings) - 1, 2)]

    # Join touching and overlapping intervals
    joined = []
    for bottom, top in sorted(intervals):
        if joined and bottom <= joined[-1][1] + EPSILON:
            joined[-1] = (joined[-1][0], max(joined[-1][1], top))
        else:
            joined.append((bottom, top))
    return joined


def rail_spans(met1, y, half, width):
    """Return (x0, x1, extent) along the rail, extent being the met1 run through y, or None where there is none.

    The merged met1 has straight edges between vertex abscissas, so a run's ends are linear there. Two samples in
    each step between vertex abscissas find any slope, which the rail must not have.
    """
    near = [polygon for polygon in gdstk.boolean(met1, [], "or")
            if polygon.bounding_box()[0][1] <= y + half and polygon.bounding_box()[1][1] >= y - half]
    stops = sorted({0.0, float(width)} | {float(point[0]) for polygon in near for point in polygon.points
                                          if 0 < point[0] < width})

    # Sample each step at its quarter and three-quarter points
    spans = []
    for x0, x1 in zip(stops, stops[1:]):
        if x1 - x0 <= EPSILON:
            continue
        middle = (x0 + x1) / 2
        for start, end, x in ((x0, middle, (3 * x0 + x1) / 4), (middle, x1, (x0 + 3 * x1) / 4)):
            found = [run for run in runs_at(near, x) if run[0] <= y <= run[1]]
            extent = found[0] if found else None
            if spans and same_extent(spans[-1][2], extent):
                spans[-1] = (spans[-1][0], end, spans[-1][2])
            else:
                spans.append((start, end, extent))
    return spans


def same_extent(first, second):
    if first is None or second is None:
        return first is second
    return abs(first[0] - second[0]) <= EPSILON and abs(first[1] - second[1]) <= EPSILON


def cell_width(path, boundaries, height):
    """Return the width of the prBoundary in nm and any fault with its place."""
    if not boundaries:
        raise RailCheckError(f"GDS {path} has no prBoundary")
    (x0, y0), (x1, y1) = gdstk.Polygon([point for polygon in boundaries for point in polygon.points]).bounding_box()
    faults = []
    if len(boundaries) != 1 or abs(x0) > EPSILON or abs(y0) > EPSILON or abs(y1 - height) > EPSILON:
        faults.append(f"prBoundary spans {x0:g},{y0:g} to {x1:g},{y1:g} nm, not one box from 0,0 to the width "
                      f"and {height} nm")
    return x1 - x0, faults


def measure_rails(shapes, labels, template, width):
    """Measure every rail of the template in the GDS."""
    half = template["rail_width_nm"] // 2
    measured = []
    for index, net in enumerate(template["rails"]):
        y = index * template["tier_height_nm"]
        band = gdstk.rectangle((0, y - half), (width, y + half))
        on_band = [text for text, x, label_y in labels
                   if -EPSILON <= x <= width + EPSILON and y - half - EPSILON <= label_y <= y + half + EPSILON]
        measured.append(Rail(net, y, rail_spans(shapes["met1"], y, half, width), band.area(),
                             uncovered_area(band, shapes["met1"]), uncovered_area(band, shapes["met1_pin"]), on_band))
    return measured


def judge_rail(rail, half):
    """Return the faults of one measured rail."""
    where = f"{rail.net} rail at y {rail.y} nm"
    faults = []

    # Judge the run through the rail's centre at every x
    wanted = (rail.y - half, rail.y + half)
    bad = [span for span in rail.spans if not same_extent(span[2], wanted)]
    if bad:
        x0, x1, extent = bad[0]
        found = "no met1" if extent is None else f"met1 from y {extent[0]:g} to {extent[1]:g} nm " \
                                                 f"({extent[1] - extent[0]:g} nm wide)"
        more = f", and {len(bad) - 1} more spans" if len(bad) > 1 else ""
        faults.append(f"{where}: {found} at x {x0:g} to {x1:g} nm, not {wanted[0]} to {wanted[1]}{more}")
    if rail.uncovered > EPSILON:
        faults.append(f"{where}: met1 covers {rail.coverage:.3%} of the band")

    # Judge pin and labels
    if rail.pin_uncovered > EPSILON:
        faults.append(f"{where}: met1 pin covers {rail.pin_coverage:.3%} of the band")
    if rail.net not in rail.labels:
        faults.append(f"{where}: no {rail.net} label on the band")
    for text in sorted(set(rail.labels) - {rail.net}):
        faults.append(f"{where}: label {text} on the band")
    return faults


def widths(rail):
    """Return the least and greatest met1 width along the rail, None where a step has no met1."""
    found = [extent[1] - extent[0] for _, _, extent in rail.spans if extent is not None]
    if not found or any(extent is None for _, _, extent in rail.spans):
        return None
    return min(found), max(found)


# LEF

LEF_STATEMENTS = {
    "MACRO": [
        ("CLASS", r"CLASS \w+( \w+)? ;"),
        ("FOREIGN", rf"FOREIGN \S+( {NUMBER} {NUMBER}( \w+)?)? ;"),
        ("ORIGIN", rf"ORIGIN {NUMBER} {NUMBER} ;"),
        ("SIZE", rf"SIZE ({NUMBER}) BY ({NUMBER}) ;"),
        ("SYMMETRY", r"SYMMETRY( (X|Y|R90))+ ;"),
        ("SITE", r"SITE (\S+) ;"),
        ("PIN", r"PIN (\S+)"),
        ("OBS", r"OBS"),
        ("END", r"END (\S+)"),
    ],
    "PIN": [
        ("DIRECTION", r"DIRECTION (INPUT|OUTPUT|INOUT|FEEDTHRU)( TRISTATE)? ;"),
        ("USE", r"USE (SIGNAL|ANALOG|POWER|GROUND|CLOCK) ;"),
        ("SHAPE", r"SHAPE (ABUTMENT|RING|FEEDTHRU) ;"),
        ("ANTENNA", rf"ANTENNA\w+ {NUMBER}( LAYER \S+)? ;"),
        ("PORT", r"PORT"),
        ("END", r"END (\S+)"),
    ],
    "PORT": [
        ("CLASS", r"CLASS (NONE|CORE|BUMP) ;"),
        ("LAYER", r"LAYER (\S+) ;"),
        ("RECT", rf"RECT ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ;"),
        ("END", r"END"),
    ],
    "OBS": [
        ("LAYER", r"LAYER (\S+) ;"),
        ("RECT", rf"RECT ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ;"),
        ("END", r"END"),
    ],
}


def parse_lef(text, cell):
    """Read MACRO cell from LEF text; any other macro is skipped, and any line inside cell it can't read fails."""
    macro, context, pin, layer, skipping = None, None, None, None, None
    for number, raw in enumerate(text.split("\n"), 1):
        line = " ".join(raw.split("#", 1)[0].split())
        if not line:
            continue

        # Find the macro, skipping others whole
        if context is None:
            words = line.split()
            if skipping is not None:
                skipping = None if words == ["END", skipping] else skipping
            elif words[0] == "MACRO" and len(words) == 2:
                if words[1] != cell:
                    skipping = words[1]
                elif macro is not None:
                    raise RailCheckError(f"line {number}: a second MACRO {cell}")
                else:
                    macro, context = Macro(cell), "MACRO"
            continue

        # Read one statement of the macro
        match = None
        for keyword, pattern in LEF_STATEMENTS[context]:
            match = re.fullmatch(pattern, line)
            if match:
                break
        if not match:
            raise RailCheckError(f"line {number}: cannot read '{line[:60]}' in {context} of MACRO {cell}")
        if context == "MACRO":
            if keyword == "SIZE":
                if macro.size is not None:
                    raise RailCheckError(f"line {number}: a second SIZE")
                macro.size = (float(match[1]) * 1000, float(match[2]) * 1000)
            elif keyword == "SITE":
                macro.sites.append(match[1])
            elif keyword == "PIN":
                if match[1] in macro.pins:
                    raise RailCheckError(f"line {number}: a second PIN {match[1]}")
                pin = macro.pins[match[1]] = Pin(match[1])
                context = "PIN"
            elif keyword == "OBS":
                context, layer = "OBS", None
            elif keyword == "END":
                if match[1] != cell:
                    raise RailCheckError(f"line {number}: END {match[1]} inside MACRO {cell}")
                context = "DONE"
        elif context == "PIN":
            if keyword == "USE":
                pin.use = match[1]
            elif keyword == "PORT":
                context, layer = "PORT", None
            elif keyword == "END":
                if match[1] != pin.name:
                    raise RailCheckError(f"line {number}: END {match[1]} inside PIN {pin.name}")
                context = "MACRO"
        elif keyword == "LAYER":
            layer = match[1]
        elif keyword == "RECT":
            if layer is None:
                raise RailCheckError(f"line {number}: RECT before any LAYER")
            x0, y0, x1, y1 = (float(value) * 1000 for value in match.groups())
            if context == "PORT":
                pin.rects.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        elif keyword == "END":
            context = "PIN" if context == "PORT" else "MACRO"
        if context == "DONE":
            break
    if macro is None:
        raise RailCheckError(f"no MACRO {cell}")
    if context != "DONE":
        raise RailCheckError(f"MACRO {cell} has no END {cell}")
    return macro


def read_lef(path, cell):
    if not path.is_file():
        raise RailCheckError(f"LEF {path} does not exist")
    try:
        return parse_lef(path.read_text(), cell)
    except UnicodeDecodeError as error:
        raise RailCheckError(f"LEF {path} is not text: {error}") from None
    except RailCheckError as error:
        raise RailCheckError(f"LEF {path}: {error}") from None


def judge_lef(macro, template, width):
    """Return the faults of the LEF's size, site and rail pins against the GDS width."""
    faults = []
    height = template["height_nm"]
    if macro.size is None:
        faults.append("LEF has no SIZE")
    elif abs(macro.size[0] - width) > EPSILON or abs(macro.size[1] - height) > EPSILON:
        faults.append(f"LEF SIZE is {macro.size[0] / 1000:.3f} BY {macro.size[1] / 1000:.3f}, "
                      f"not {width / 1000:.3f} BY {height / 1000:.3f}")
    if macro.sites != [template["site"]]:
        faults.append(f"LEF SITE is {' '.join(macro.sites) or 'missing'}, not {template['site']}")

    # Judge the USE of each rail net
    nets = list(dict.fromkeys(template["rails"]))
    for net in nets:
        if net not in macro.pins:
            faults.append(f"LEF has no PIN {net}")
        elif macro.pins[net].use != USES[net]:
            faults.append(f"LEF PIN {net} has USE {macro.pins[net].use or 'missing'}, not {USES[net]}")

    # Find each rail's RECT under its own PIN and under no other
    half = template["rail_width_nm"] // 2
    for index, net in enumerate(template["rails"]):
        y = index * template["tier_height_nm"]
        wanted = (0, y - half, width, y + half)
        text = " ".join(f"{value / 1000:.3f}" for value in wanted)
        own = macro.pins.get(net, Pin(net)).rects
        if not any(layer == LEF_LAYER and all(abs(a - b) <= EPSILON for a, b in zip(rect, wanted))
                   for layer, *rect in own):
            faults.append(f"LEF PIN {net} has no {LEF_LAYER} RECT {text}")
        for other in macro.pins.values():
            if other.name == net:
                continue
            if any(layer == LEF_LAYER and min(x1, width) - max(x0, 0) > EPSILON
                   and min(y1, y + half) - max(y0, y - half) > EPSILON for layer, x0, y0, x1, y1 in other.rects):
                faults.append(f"LEF PIN {other.name} has {LEF_LAYER} on the {net} rail at y {y / 1000:.3f}")
    return faults


# Report

def report(cell, gds_path, lef_path, width, macro, rails, faults, verdict):
    lines = [f"Rail check of {cell}", f"GDS {gds_path}", f"LEF {lef_path}",
             f"Cell width {width / 1000:.3f} um from the prBoundary", ""]
    size = "missing" if macro.size is None else f"{macro.size[0] / 1000:.3f} BY {macro.size[1] / 1000:.3f}"
    lines += [f"LEF SIZE {size}, SITE {' '.join(macro.sites) or 'missing'}", ""]

    # Tabulate the rails
    rows = [("net", "y (um)", "met1 width (nm)", "met1 coverage", "pin coverage", "met1 labels")]
    for rail in rails:
        found = widths(rail)
        if found is None:
            shown = "none at some x"
        else:
            shown = f"{found[0]:g}" if found[0] == found[1] else f"{found[0]:g} to {found[1]:g}"
        rows.append((rail.net, f"{rail.y / 1000:.3f}", shown, f"{rail.coverage:.3%}", f"{rail.pin_coverage:.3%}",
                     " ".join(rail.labels) or "none"))
    sizes = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines += ["  ".join(value.ljust(size) for value, size in zip(row, sizes)).rstrip() for row in rows]

    lines += ["", "Faults"] + [f"  {fault}" for fault in faults or ["none"]]
    return "\n".join(lines + ["", verdict, ""])


def main(cell, root):
    """Check the rails of a dh cell in build/gds/CELL.gds and build/views/lef/CELL.lef."""
    root = pathlib.Path(root)
    if not cell.endswith("_dh"):
        raise RailCheckError(f"{cell} is not a dh cell, and the rail check needs a name ending in _dh")
    table = rules.load()
    template = rules.template(table, "dh")
    unknown = [net for net in template["rails"] if net not in USES]
    if unknown:
        raise RailCheckError(f"the dh template names rail net {unknown[0]}, which has no LEF USE here")
    layers = {name: tuple(table["layers"][name]) for name in ("met1", "met1_pin", "met1_label", "prboundary")}
    gds_path = pathlib.Path("build") / "gds" / f"{cell}.gds"
    lef_path = pathlib.Path("build") / "views" / "lef" / f"{cell}.lef"

    # Measure the rails in the GDS
    print(f"{NAME}: reading {gds_path}", flush=True)
    shapes, labels = read_gds(root / gds_path, cell, layers)
    width, boundary_faults = cell_width(gds_path, shapes["prboundary"], template["height_nm"])
    print(f"{NAME}: measuring {len(template['rails'])} rails over {width:g} nm", flush=True)
    rails = measure_rails(shapes, labels, template, width)
    groups = [boundary_faults] + [judge_rail(rail, template["rail_width_nm"] // 2) for rail in rails]

    # Judge the LEF
    print(f"{NAME}: reading {lef_path}", flush=True)
    macro = read_lef(root / lef_path, cell)
    groups.append(judge_lef(macro, template, width))

    # Name the first fault of each rail, of the boundary and of the LEF on the verdict line
    faults = [fault for group in groups for fault in group]
    if faults:
        shown = [group[0] for group in groups if group]
        more = f"; {len(faults) - len(shown)} more in the report" if len(faults) > len(shown) else ""
        verdict = f"{NAME}: FAIL ({'; '.join(shown)}{more})"
    else:
        verdict = f"{NAME}: PASS"

    # Write the report
    path = root / "build" / "checks" / NAME / f"{cell}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(cell, gds_path, lef_path, width, macro, rails, faults, verdict))
    print(f"{NAME}: wrote {path.relative_to(root)}", flush=True)
    print(verdict, flush=True)
    return 1 if faults else 0
