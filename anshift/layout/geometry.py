"""Grid, shapes and spacings of the layout"""

import dataclasses
import datetime
import math

import gdstk
import klayout.db as kdb

from anshift import rules

SUPPLY = "VPWR"
GROUND = "VGND"
BODIES = ("VPB", "VNB")

# Write GDS with a fixed date, so that a rebuilt file is equal byte for byte
GDS_TIME = datetime.datetime(2000, 1, 1)

# Mark shapes that only hold room free and are never drawn
KEEPOUT = "keepout"


class LayoutError(Exception):
    """A cell that the generator can't lay out."""


@dataclasses.dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def grown(self, d):
        return Rect(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def um(self):
        return [round(v / 1000.0, 3) for v in (self.x0, self.y0, self.x1, self.y1)]


class Geometry:
    """Every dimension the generator draws with, in nm, from the rule table."""

    def __init__(self, table, template_name):
        self.table = table
        self.template_name = template_name
        template = rules.template(table, template_name)
        rule = lambda name: rules.nm(table, name)
        self.rule = rule
        self.layers = {name: tuple(value) for name, value in table["layers"].items()}

        # Template
        self.height = template["height_nm"]
        self.tier_height = template["tier_height_nm"]
        self.tiers = self.height // self.tier_height
        self.rails = list(template["rails"])
        if self.tiers * self.tier_height != self.height or len(self.rails) != self.tiers + 1:
            raise LayoutError(f"template {template_name}: height, tier height and rails disagree")
        self.site = template["site_width_nm"]
        self.track_x0 = template["li_track_x0_nm"]
        self.track_x_pitch = template["li_track_x_pitch_nm"]
        self.track_y0 = template["li_track_y0_nm"]
        self.track_y_pitch = template["li_track_y_pitch_nm"]
        self.rail_width = template["rail_width_nm"]
        self.nwell_bottom = template["nwell_bottom_nm"]
        self.nwell_extension = template["nwell_extension_nm"]

        # Route on a half-track grid, which holds every li1 track
        self.step_x = self.track_x_pitch // 2
        self.step_y = self.track_y_pitch // 2
        if self.track_x0 % self.step_x or self.track_y0 % self.step_y:
            raise LayoutError(f"template {template_name}: li1 tracks are off the half-track grid")

        # Contacts
        self.licon = rule("licon_size")
        self.licon_half = self.licon // 2
        self.licon_end = self.licon_half + rule("diff_enclosure_licon_end")
        self.mcon_half = rule("mcon_size") // 2
        self.li_half = rule("li_width") // 2
        self.met1_half = self.li_half

        # Diffusion bands
        self.n_bottom = _snap_up(rule("poly_spacing") / 2) + rule("poly_extension_gate")
        self.p_top = self.tier_height - self.n_bottom
        self.nsdm_top = template["nsdm_top_nm"]
        self.psdm_bottom = template["psdm_bottom_nm"]
        implant = rule("implant_enclosure_diff")
        self.n_top_max = min(self.nwell_bottom - rule("nwell_spacing_ndiff"), self.nsdm_top - implant)
        self.p_bottom_min = max(self.nwell_bottom + rule("nwell_enclosure_pdiff"), self.psdm_bottom + implant)
        self.width_max = {"n": self.n_top_max - self.n_bottom, "p": self.p_top - self.p_bottom_min}

        # Columns: nodes and gates alternate on the grid
        self.node_margin = _snap_up(rule("diff_spacing") / 2) + self.licon_end
        self.first_node = math.ceil(self.node_margin / self.step_x)
        self.break_steps = math.ceil((rule("diff_spacing") + 2 * self.licon_end) / self.step_x)

        # Spacing of each drawn layer to itself
        self.spacing = {
            "poly": rule("poly_spacing"),
            "licon": rule("licon_spacing"),
            "li1": rule("li_spacing"),
            "mcon": rule("mcon_spacing"),
            "met1": rule("met1_spacing"),
            "diff": rule("diff_spacing"),
        }
        self.half_width = {"poly": rule("poly_width") // 2, "li1": self.li_half, "met1": self.met1_half}

    def x(self, index):
        return index * self.step_x

    def y(self, index):
        return index * self.step_y

    def tier_span(self, tier, y0, y1):
        """Map a span in a tier's own frame to the cell; odd tiers are mirrored."""
        base = tier * self.tier_height
        if tier % 2:
            return base + self.tier_height - y1, base + self.tier_height - y0
        return base + y0, base + y1

    def rail_ys(self):
        """Return each rail's (net, y, li1 under it); only the outer rails carry li1."""
        last = len(self.rails) - 1
        return [(net, k * self.tier_height, k in (0, last)) for k, net in enumerate(self.rails)]

    def is_pin_point(self, i, j):
        return ((self.x(i) - self.track_x0) % self.track_x_pitch == 0
                and (self.y(j) - self.track_y0) % self.track_y_pitch == 0)


def _snap_up(value, grid=5):
    return int(math.ceil(value / grid - 1e-9) * grid)


def _snap(value, grid=5):
    return int(round(value / grid) * grid)


def rail_shapes(geometry, width):
    """Return the rails' li1, mcon and met1 shapes as (layer, rect, net)."""
    g = geometry
    shapes = []
    for net, y, with_li1 in g.rail_ys():
        shapes.append(("met1", Rect(0, y - g.rail_width // 2, width, y + g.rail_width // 2), net))
        if not with_li1:
            continue
        shapes.append(("li1", Rect(0, y - g.li_half, width, y + g.li_half), net))
        x = g.track_x0
        while x + g.mcon_half <= width:
            shapes.append(("mcon", Rect(x - g.mcon_half, y - g.mcon_half, x + g.mcon_half, y + g.mcon_half), net))
            x += g.track_x_pitch
    return shapes


# Shapes and checks

class Shapes:
    """Drawn shapes by layer, with a coarse bucket index for spacing checks.

    Each shape has a net and an owner: None for fixed shapes, or the net whose routing drew it.
    """

    BUCKET = 1000

    def __init__(self):
        self.items = {}
        self.buckets = {}

    def _keys(self, layer, rect):
        for bx in range(rect.x0 // self.BUCKET, rect.x1 // self.BUCKET + 1):
            for by in range(rect.y0 // self.BUCKET, rect.y1 // self.BUCKET + 1):
                yield (layer, bx, by)

    def add(self, layer, rect, net, owner=None):
        item = (rect, net, owner)
        self.items.setdefault(layer, []).append(item)
        for key in self._keys(layer, rect):
            self.buckets.setdefault(key, []).append(item)

    def remove(self, owner):
        for layer, entries in self.items.items():
            gone = [item for item in entries if item[2] == owner]
            if not gone:
                continue
            self.items[layer] = [item for item in entries if item[2] != owner]
            for item in gone:
                for key in self._keys(layer, item[0]):
                    self.buckets[key] = [other for other in self.buckets[key] if other is not item]

    def near(self, layer, rect, distance):
        size = self.BUCKET
        x0, x1 = (rect.x0 - distance) // size, (rect.x1 + distance) // size
        y0, y1 = (rect.y0 - distance) // size, (rect.y1 + distance) // size
        if x0 == x1 and y0 == y1:
            return self.buckets.get((layer, x0, y0), ())
        seen = {}
        for bx in range(x0, x1 + 1):
            for by in range(y0, y1 + 1):
                for item in self.buckets.get((layer, bx, by), ()):
                    seen[id(item)] = item
        return seen.values()


def _hull(a, b):
    return Rect(min(a.x0, b.x0), min(a.y0, b.y0), max(a.x1, b.x1), max(a.y1, b.y1))


def _net_of(net):
    return net[1] if isinstance(net, tuple) else net


def conflicts(shapes, layer, rect, net, spacing, merge=True):
    """Return the routed nets that rect comes too close to, or None if a fixed shape blocks it.

    Shapes of the same net may come closer when merge is set, since the writer closes
    the gaps between them. Cuts never merge.
    """
    victims = set()
    for other, other_net, owner in shapes.near(layer, rect, spacing):
        if merge and net is not None and _net_of(other_net) == net:
            continue
        if (other.x0 - rect.x1 >= spacing or rect.x0 - other.x1 >= spacing
                or other.y0 - rect.y1 >= spacing or rect.y0 - other.y1 >= spacing):
            continue
        if owner is None or owner == net:
            return None
        victims.add(owner)
    return victims


def _merged(layout, layer):
    """Return (net, polygon) pieces of a layer, with gaps under the spacing rule closed per net.

    KLayout merges and sizes the shapes, because gdstk's offset of a merged polygon with a hole
    cuts pieces off near the hole's cut line, which once left a gate stub short of its route.
    """
    g = layout.g
    by_net = {}
    for rect, net, owner in layout.shapes.items.get(layer, []):
        if isinstance(net, tuple) or _is_rail(g, rect, layout.width) and net in (SUPPLY, GROUND) and layer != "poly":
            continue
        by_net.setdefault(net, []).append(kdb.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    pieces = []
    for net in sorted(by_net, key=str):
        region = kdb.Region()
        for box in by_net[net]:
            region.insert(box)
        region.merge()
        if net is not None and layer in g.half_width:
            half = g.spacing[layer] // 2
            region = region.sized(half).sized(-half)
        for polygon in sorted(region.each(), key=lambda found: (found.bbox().left, found.bbox().bottom)):
            points = [(point.x / 1000, point.y / 1000) for point in polygon.to_simple_polygon().each_point()]
            pieces.append((net, gdstk.Polygon(points)))
    return pieces


def _check_areas(layout):
    """Refuse li1 or met1 pieces under their least area."""
    g = layout.g
    for layer, rule in (("li1", "li_area"), ("met1", "met1_area")):
        least = g.rule(rule) / 1e6
        for net, polygon in _merged(layout, layer):
            if polygon.area() < least - 1e-9:
                x, y = polygon.bounding_box()[0]
                raise LayoutError(f"{layer} piece of {net} at ({x:.3f}, {y:.3f}) is under the least area")


def _regions_by_net(layout, layer):
    """Return {net: KLayout region} of a layer's merged pieces, as the writer draws them."""
    found = {}
    for net, polygon in _merged(layout, layer):
        points = [kdb.Point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]
        found.setdefault(net, kdb.Region()).insert(kdb.Polygon(points))
    return found


def _check_widths(layout):
    """Refuse a net's drawn pieces where they leave a neck narrower than the layer's least width.

    Two shapes of one net that overlap only near a corner merge into a piece with a neck, which the width check
    finds, and two that touch only at a corner stay two pieces, which the space check finds.
    """
    g = layout.g
    for layer, rule in (("poly", "poly_width"), ("li1", "li_width"), ("met1", "met1_width")):
        least = g.rule(rule)
        for net, region in sorted(_regions_by_net(layout, layer).items(), key=lambda item: str(item[0])):
            errors = region.width_check(least, False, kdb.Metrics.Euclidian).edges()
            errors += region.space_check(g.spacing[layer], False, kdb.Metrics.Euclidian).edges()
            if not errors.is_empty():
                box = errors.bbox()
                raise LayoutError(f"{layer} of {net} leaves a neck under {least} nm near "
                                  f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) um")


def _check_contacts(layout):
    """Refuse a licon that its net's li1 does not enclose by li.5 on one of two opposite pairs of sides."""
    g = layout.g
    end = g.rule("li_enclosure_licon_end")
    li1 = _regions_by_net(layout, "li1")
    for rect, net, owner in layout.shapes.items.get("licon", []):
        covered = li1.get(_net_of(net), kdb.Region())
        ways = [kdb.Box(rect.x0 - end, rect.y0, rect.x1 + end, rect.y1),
                kdb.Box(rect.x0, rect.y0 - end, rect.x1, rect.y1 + end)]
        if all(not (kdb.Region(box) - covered).is_empty() for box in ways):
            raise LayoutError(f"li1 of {net} encloses the licon at ({rect.x0 / 1000:.3f}, {rect.y0 / 1000:.3f}) um "
                              f"by less than {end} nm on both pairs of sides")


def _is_rail(geometry, rect, width):
    """Say whether a shape is one of the rails that finish draws, or lies in an outer rail's band."""
    half = geometry.rail_width // 2
    outer = [y for net, y, with_li1 in geometry.rail_ys() if with_li1]
    return any(rect.y0 >= y - half and rect.y1 <= y + half for y in outer) or (rect.x0 <= 0 and rect.x1 >= width)
