"""Fallback layout generator in gdstk."""

import dataclasses
import functools
import heapq
import itertools
import json
import math
import pathlib

import gdstk

from anshift import netlist, rules

SUPPLY = "VPWR"
GROUND = "VGND"
BODIES = ("VPB", "VNB")

# Bound every search by count so that each run gives the same layout
TRAIL_LEAVES = 6000
ARRANGEMENTS_PER_POLARITY = 400
BANDS_PER_POLARITY = 2000
SITES_SEARCHED = 3
PLACEMENTS_PER_SITES = 16
RIPUP_LIMIT = 160
ROUTES_PER_SITES = 320

# Weigh placements of one site count
SHARED_GATE_WEIGHT = 10
WIRE_WEIGHT = 2

# Router costs per grid step (along x, along y) and per via
# Horizontal li1 costs more than horizontal met1 so that li1 stays free for gate contacts.
STEP_COST = {"poly": (4, 4), "li1": (6, 2), "met1": (2, 3)}
VIA_COST = {"licon": 4, "mcon": 4}
CONFLICT_COST = 40
HISTORY_COST = 10
SINK = ("sink", 0, 0)
LEAST_STEP = min(min(costs) for costs in STEP_COST.values())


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


@dataclasses.dataclass
class Finger:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    width: int
    length: int

    def other(self, net):
        return self.source if net == self.drain else self.drain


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


# Devices

def fingers(circuit, geometry):
    """Split each device into fingers no wider than its band."""
    result = []
    for device in circuit.devices:
        if device.drain in BODIES or device.source in BODIES or device.gate in BODIES:
            raise LayoutError(f"{device.name} connects a body net to a channel or gate")
        width = _snap(device.width * 1000)
        length = _snap(device.length * 1000)
        limit = geometry.width_max[device.polarity]
        count = math.ceil(width / limit)
        finger_width = _snap(width / count)
        if finger_width > limit:
            count += 1
            finger_width = _snap(width / count)
        if finger_width < geometry.rule("gate_width_min"):
            raise LayoutError(f"{device.name}: w={device.width} um can't be folded into the band")
        if length / 2 + geometry.rule("licon_spacing_gate") + geometry.licon_half > geometry.step_x:
            raise LayoutError(f"{device.name}: l={device.length} um is too long for the contacted gate pitch")
        for index in range(count):
            name = device.name if count == 1 else f"{device.name}_f{index}"
            result.append(Finger(name, device.polarity, device.drain, device.gate, device.source,
                                 finger_width, length))
    return result


# Euler trails

def trail_covers(edges, limit=TRAIL_LEAVES):
    """Return covers of the diffusion graph by the fewest trails, each as a list of strips.

    A strip is (nets, fingers): nets has one more entry than fingers. The search extends
    a trail while it can and starts a new one only at a dead end, with fixed tie-breaks.
    """
    if not edges:
        return [[]]
    adjacency = {}
    for index, edge in enumerate(edges):
        adjacency.setdefault(edge.drain, []).append(index)
        if edge.source != edge.drain:
            adjacency.setdefault(edge.source, []).append(index)
    for net in adjacency:
        adjacency[net].sort(key=lambda index: (edges[index].gate, edges[index].other(net), edges[index].name))
    everything = (1 << len(edges)) - 1
    found = {}
    leaves = [0]

    def degree(net, used):
        return sum(1 for index in adjacency[net] if not used >> index & 1)

    def starts(used):
        open_nets = sorted(net for net in adjacency if degree(net, used))
        odd = [net for net in open_nets if degree(net, used) % 2]
        return odd or open_nets

    def record(trails):
        strips = []
        for trail in trails:
            strips.append((tuple(trail[0::2]), tuple(edges[index] for index in trail[1::2])))
        key = tuple((nets, tuple((f.gate, f.width) for f in fs)) for nets, fs in strips)
        found.setdefault(key, strips)

    def search(used, trails, budget):
        if leaves[0] >= budget:
            return
        if used == everything:
            leaves[0] += 1
            record(trails)
            return
        end = trails[-1][-1] if trails else None
        options = [index for index in adjacency.get(end, []) if not used >> index & 1] if end is not None else []
        if options:
            seen = set()
            for index in options:
                edge = edges[index]
                key = (edge.gate, edge.other(end), edge.width, edge.length)
                if key in seen:
                    continue
                seen.add(key)
                trails[-1].extend([index, edge.other(end)])
                search(used | 1 << index, trails, budget)
                del trails[-1][-2:]
        else:
            for net in starts(used):
                trails.append([net])
                search(used, trails, budget)
                trails.pop()

    first = starts(0)
    for position, net in enumerate(first):
        search(0, [[net]], limit * (position + 1) // len(first))
    fewest = min(len(strips) for strips in found.values())
    return [strips for strips in found.values() if len(strips) == fewest]


# Placement

@dataclasses.dataclass
class Placement:
    width: int
    joined: set        # gate indices where one poly serves both bands
    devices: list      # (finger, gate index, left finger, right finger, left node, right node)
    nodes: dict        # (polarity, node index) -> (net, contacted, band)
    gates: dict        # (polarity, gate index) -> finger


def _offsets(strip):
    """Return a strip's gate and node offsets from its first node.

    Neighbours of equal width share a node between gates two steps apart. Where the width
    changes, the gates are three steps apart so that the wider diffusion runs past its gate
    by the overhang rule before it steps down, and the node sits beside the wider gate.
    """
    nets, devices = strip
    gates = []
    nodes = [0]
    for index, device in enumerate(devices):
        if index == 0:
            gates.append(1)
            continue
        previous = devices[index - 1]
        if previous.width == device.width:
            gates.append(gates[-1] + 2)
            nodes.append(gates[-2] + 1)
        else:
            gates.append(gates[-1] + 3)
            nodes.append(gates[-2] + 1 if previous.width > device.width else gates[-1] - 1)
    nodes.append(gates[-1] + 1 if gates else 0)
    return gates, nodes


def _length(strip):
    return _offsets(strip)[1][-1]


def _stub_end(geometry, diff_edge, up):
    """Return the grid y where a gate's poly stub leaves its band."""
    g = geometry
    reach = max(g.rule("poly_extension_gate") - g.half_width["poly"],
                g.rule("poly_spacing_diff") + g.half_width["poly"])
    if up:
        return math.ceil((diff_edge + reach) / g.step_y) * g.step_y
    return math.floor((diff_edge - reach) / g.step_y) * g.step_y


def _band_edge(geometry, device):
    """Return the y of a device's diffusion edge that faces the other band."""
    g = geometry
    if device.polarity == "n":
        return g.n_bottom + device.width
    return g.p_top - device.width


def _stubs_clear(geometry, n_device, p_device):
    """Say whether an nMOS and a pMOS gate stub, each with a poly contact at its end, keep apart.

    Stubs that keep the poly spacing may sit in one column or in neighbouring columns.
    """
    g = geometry
    pad = g.licon_half + g.rule("poly_enclosure_licon_end")
    n_top = _stub_end(g, _band_edge(g, n_device), up=True) + pad
    p_bottom = _stub_end(g, _band_edge(g, p_device), up=False) - pad
    return p_bottom - n_top >= g.rule("poly_spacing")


def arrangements(edges):
    """Return every order and orientation of the strips of each fewest trail cover."""
    found = {}
    for cover in trail_covers(edges):
        for order in itertools.permutations(cover):
            for flips in itertools.product((False, True), repeat=len(order)):
                strips = tuple((tuple(reversed(nets)), tuple(reversed(devices))) if flip else (nets, devices)
                               for (nets, devices), flip in zip(order, flips))
                key = tuple((nets, tuple((d.gate, d.width) for d in devices)) for nets, devices in strips)
                found.setdefault(key, strips)
                if len(found) >= ARRANGEMENTS_PER_POLARITY:
                    return list(found.values())
    return list(found.values())


@dataclasses.dataclass
class Band:
    """One polarity's strips at fixed start indices."""
    strips: tuple
    positions: tuple
    last: int           # index of the last node
    gates: dict         # gate index -> finger
    spans: dict         # net -> (first index, last index)


def _band_at(strips, positions):
    gates = {}
    spans = {}
    last = 0
    for (nets, devices), start in zip(strips, positions):
        gate_offsets, node_offsets = _offsets((nets, devices))
        spots = [(net, start + offset) for net, offset in zip(nets, node_offsets)]
        for device, offset in zip(devices, gate_offsets):
            gates[start + offset] = device
            spots.append((device.gate, start + offset))
        for net, index in spots:
            low, high = spans.get(net, (index, index))
            spans[net] = (min(low, index), max(high, index))
        last = max(last, start + node_offsets[-1])
    return Band(strips, tuple(positions), last, gates, spans)


def _bands(geometry, strips, last_node):
    """Yield the band of each packing of strips whose last node is at most last_node."""
    g = geometry
    lengths = [_length(strip) for strip in strips]

    def starts(k, earliest):
        if k == len(strips):
            yield ()
            return
        rest = sum(lengths[k:]) + g.break_steps * (len(strips) - k - 1)
        for start in range(earliest, last_node - rest + 1):
            for tail in starts(k + 1, start + lengths[k] + g.break_steps):
                yield (start,) + tail

    for positions in starts(0, g.first_node):
        yield _band_at(strips, positions)


def _sites(geometry, last_node):
    g = geometry
    return math.ceil((g.x(last_node) + g.node_margin) / g.site)


def _last_node(geometry, sites):
    g = geometry
    return (sites * g.site - g.node_margin) // g.step_x


def _joined(band_n, band_p, clear):
    """Return the gate columns where one poly runs through both bands, or None on a clash.

    Gates of the two bands in one column or in neighbouring columns clash unless their stubs
    keep apart, as clear says for each pair of widths. A column whose two gates share a net
    is joined where no neighbour stands in the way.
    """
    joined = set()
    for column, p_device in band_p.gates.items():
        for offset in (-1, 0, 1):
            n_device = band_n.gates.get(column + offset)
            if n_device is None:
                continue
            crowded = any(column + side in gates for side in (-1, 1) for gates in (band_n.gates, band_p.gates))
            if offset == 0 and n_device.gate == p_device.gate and not crowded:
                joined.add(column)
            elif not clear[n_device.width, p_device.width]:
                return None
    return joined


def placements(geometry, edges_n, edges_p):
    """Yield placements, best first: fewest sites, then joined gates and short nets.

    A site count's placements are searched only when every one before has been tried.
    """
    g = geometry
    orders = {"n": arrangements(edges_n), "p": arrangements(edges_p)}
    least = max(_sites(g, g.first_node + min(sum(_length(s) for s in strips) + g.break_steps * (len(strips) - 1)
                                             for strips in orders[polarity]))
                for polarity in "np")
    for sites in range(least, least + SITES_SEARCHED):
        yield from candidates(g, orders, sites, PLACEMENTS_PER_SITES)


def candidates(geometry, orders, sites, count):
    """Return the best count placements that take exactly sites sites, best first."""
    g = geometry
    last_node = _last_node(g, sites)
    bands = {polarity: list(itertools.islice((band for strips in orders[polarity]
                                              for band in _bands(g, strips, last_node)), BANDS_PER_POLARITY))
             for polarity in "np"}
    clear = {}
    for n_device in {d.width: d for strips in orders["n"] for _, devices in strips for d in devices}.values():
        for p_device in {d.width: d for strips in orders["p"] for _, devices in strips for d in devices}.values():
            clear[n_device.width, p_device.width] = _stubs_clear(g, n_device, p_device)
    found = []
    for n_index, band_n in enumerate(bands["n"]):
        for p_index, band_p in enumerate(bands["p"]):
            if _sites(g, max(band_n.last, band_p.last)) != sites:
                continue
            joined = _joined(band_n, band_p, clear)
            if joined is None:
                continue
            length = 0
            for net in set(band_n.spans) | set(band_p.spans):
                if net in (SUPPLY, GROUND):
                    continue
                spots = [band.spans[net] for band in (band_n, band_p) if net in band.spans]
                length += max(high for _, high in spots) - min(low for low, _ in spots)
            key = (length * WIRE_WEIGHT - len(joined) * SHARED_GATE_WEIGHT, n_index, p_index)
            found.append((key, band_n, band_p, joined))
    found.sort(key=lambda entry: entry[0])
    return [_placement(g, band_n, band_p, joined) for _, band_n, band_p, joined in found[:count]]


def _placement(geometry, band_n, band_p, joined):
    g = geometry
    devices = []
    nodes = {}
    gates = {}
    for polarity, band in (("n", band_n), ("p", band_p)):
        for (nets, strip_devices), start in zip(band.strips, band.positions):
            gate_offsets, node_offsets = _offsets((nets, strip_devices))
            for index, device in enumerate(strip_devices):
                left = strip_devices[index - 1] if index > 0 else None
                right = strip_devices[index + 1] if index + 1 < len(strip_devices) else None
                devices.append((device, start + gate_offsets[index], left, right,
                                start + node_offsets[index], start + node_offsets[index + 1]))
                gates[(polarity, start + gate_offsets[index])] = device
            for index, net in enumerate(nets):
                neighbours = [strip_devices[k] for k in (index - 1, index) if 0 <= k < len(strip_devices)]
                nodes[(polarity, start + node_offsets[index])] = (net, neighbours)
    width = _sites(g, max(band_n.last, band_p.last)) * g.site
    return Placement(width, joined, devices, nodes, gates)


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


# Router

class Router:
    """Maze router on poly, li1 and met1 over the half-track grid, checked against the rules.

    A path may cross routed nets at a cost; the caller rips those nets up and routes them again.
    """

    def __init__(self, geometry, width, shapes):
        self.g = geometry
        self.width = width
        self.shapes = shapes
        self.i_max = width // geometry.step_x - 1
        self.j_max = geometry.height // geometry.step_y - 1
        self.history = {}
        self.licon_centres = {}

    def _inside(self, layer, rect):
        g = self.g
        margin = _snap_up(g.spacing[layer] / 2)
        if rect.x0 < margin or rect.x1 > self.width - margin:
            return False
        if layer == "poly" and (rect.y0 < margin or rect.y1 > g.height - margin):
            return False
        return True

    def point(self, layer, i, j):
        g = self.g
        half = g.half_width[layer]
        x, y = g.x(i), g.y(j)
        return Rect(x - half, y - half, x + half, y + half)

    def fits(self, layer, rect, net):
        """Return the nets that a wire shape would disturb, or None if it can't be drawn."""
        g = self.g
        if not self._inside(layer, rect):
            return None
        if layer == "poly":
            for diff in ("ndiff", "pdiff"):
                if conflicts(self.shapes, diff, rect, None, g.rule("poly_spacing_diff"), merge=False) is None:
                    return None
        return conflicts(self.shapes, layer, rect, net, g.spacing[layer])

    def wire(self, layer, a, b):
        ra = self.point(layer, *a)
        rb = self.point(layer, *b)
        return Rect(min(ra.x0, rb.x0), min(ra.y0, rb.y0), max(ra.x1, rb.x1), max(ra.y1, rb.y1))

    def via_parts(self, lower, i, j):
        """Return the ways to draw a via from lower to the layer above at (i, j).

        Each way is a list of parts, and each part a list of (layer, rect) options, one of
        which is drawn: the cut, then the lower and the upper landing.
        """
        g = self.g
        x, y = g.x(i), g.y(j)
        ways = []
        if lower == "poly":
            half = g.licon_half
            side = g.rule("poly_enclosure_licon")
            end = g.rule("poly_enclosure_licon_end")
            li_end = g.rule("li_enclosure_licon_end")
            poly_point = self.point("poly", i, j)
            li_point = self.point("li1", i, j)
            for yc in self._licon_centres(i, j):
                ways.append([
                    [("licon", Rect(x - half, yc - half, x + half, yc + half))],
                    [("poly", _hull(Rect(x - half - poly_x, yc - half - poly_y, x + half + poly_x,
                                         yc + half + poly_y), poly_point))
                     for poly_x, poly_y in ((side, end), (end, side))],
                    [("li1", _hull(Rect(x - half - li_x, yc - half - li_y, x + half + li_x,
                                        yc + half + li_y), li_point))
                     for li_x, li_y in ((0, li_end), (li_end, 0))],
                ])
        else:
            half = g.mcon_half
            side = g.rule("met1_enclosure_mcon")
            end = g.rule("met1_enclosure_mcon_end")
            ways.append([
                [("mcon", Rect(x - half, y - half, x + half, y + half))],
                [("li1", self.point("li1", i, j))],
                [("met1", Rect(x - half - met_x, y - half - met_y, x + half + met_x, y + half + met_y))
                 for met_x, met_y in ((side, end), (end, side))],
            ])
        return ways

    def _licon_centres(self, i, j):
        """Return the y centres near (i, j) where a poly contact keeps clear of diffusion.

        The cut may slide off the grid point by up to a quarter step, in 5 nm steps, and takes
        the point itself or else the nearest clear centre on each side. Diffusion never moves,
        so the answer is kept for the router's life.
        """
        key = (i, j)
        if key not in self.licon_centres:
            g = self.g
            x, y = g.x(i), g.y(j)
            half = g.licon_half
            centres = []
            for shift in sorted(range(-(g.step_y // 4) // 5 * 5, g.step_y // 4 + 1, 5), key=abs):
                cut = Rect(x - half, y + shift - half, x + half, y + shift + half)
                if not self._inside("licon", cut):
                    continue
                rules_by_diff = (("ndiff", "poly_licon_spacing_diff"), ("pdiff", "poly_licon_spacing_pdiff"))
                if all(conflicts(self.shapes, diff, cut, None, g.rule(rule), merge=False) is not None
                       for diff, rule in rules_by_diff):
                    centres.append(y + shift)
            if y in centres:
                centres = [y]
            else:
                below = [centre for centre in centres if centre < y]
                above = [centre for centre in centres if centre > y]
                centres = below[:1] + above[:1]
            self.licon_centres[key] = centres
        return self.licon_centres[key]

    def _part_fits(self, layer, rect, net):
        g = self.g
        if layer in ("licon", "mcon"):
            if not self._inside(layer, rect):
                return None
            return conflicts(self.shapes, layer, rect, net, g.spacing[layer], merge=False)
        return self.fits(layer, rect, net)

    def best_via(self, lower, i, j, net):
        """Return the via shapes at (i, j) that disturb fewest nets, with those nets."""
        best = None
        for way in self.via_parts(lower, i, j):
            drawn = []
            victims = set()
            for options in way:
                pick = None
                for layer, rect in options:
                    found = self._part_fits(layer, rect, net)
                    if found is not None and (pick is None or len(found) < len(pick[1])):
                        pick = ((layer, rect), found)
                        if not found:
                            break
                if pick is None:
                    break
                drawn.append(pick[0])
                victims |= pick[1]
            else:
                if best is None or len(victims) < len(best[1]):
                    best = (drawn, victims)
                    if not victims:
                        break
        return best

    def route(self, net, sources, targets, sink=None):
        """Find the cheapest path from any source node to a target node or, with sink, to a pin.

        Return (nodes, drawn shapes, disturbed nets) or None.
        """
        g = self.g
        targets = set(targets)
        cache = {}

        def heuristic(node):
            if sink is not None:
                return 0
            layer, i, j = node
            return min(abs(i - ti) + abs(j - tj) for _, ti, tj in targets) * LEAST_STEP

        frontier = []
        best = {}
        parent = {}
        order = itertools.count()
        for node in sorted(sources):
            best[node] = 0
            parent[node] = None
            heapq.heappush(frontier, (heuristic(node), 0, node, next(order), None))
        while frontier:
            _, cost, node, _, pending = heapq.heappop(frontier)

            # Check a move's shapes only when the search reaches it, since most are never needed
            if pending is not None:
                previous, key, check = pending
                if key not in cache:
                    cache[key] = check()
                if cache[key] is None:
                    continue
                drawn, victims = cache[key]
                total = cost + CONFLICT_COST * len(victims)
                if total < best.get(node, math.inf):
                    best[node] = total
                    parent[node] = (previous, drawn, victims)
                    heapq.heappush(frontier, (total + heuristic(node), total, node, next(order), None))
                continue
            if cost > best.get(node, math.inf):
                continue
            if node in targets or node == SINK:
                return self._path(node, parent)

            # List the moves with the checks that say whether they can be drawn
            layer, i, j = node
            moves = []
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                ni, nj = i + di, j + dj
                if not (1 <= ni <= self.i_max and 1 <= nj <= self.j_max):
                    continue
                key = (layer, min(i, ni), min(j, nj), di != 0)
                check = functools.partial(self._wire_move, layer, (i, j), (ni, nj), net)
                moves.append(((layer, ni, nj), STEP_COST[layer][0 if di else 1], key, check))
            for lower, upper, cut in (("poly", "li1", "licon"), ("li1", "met1", "mcon")):
                if layer not in (lower, upper):
                    continue
                other = upper if layer == lower else lower
                moves.append(((other, i, j), VIA_COST[cut], (cut, i, j),
                              functools.partial(self._via_move, lower, i, j, net)))
            if sink is not None and layer == "li1" and g.is_pin_point(i, j):
                moves.append((SINK, 0, ("sink", i, j), functools.partial(sink, i, j)))
            for next_node, step, key, check in moves:
                total = cost + step + self.history.get(next_node, 0)
                if total >= best.get(next_node, math.inf):
                    continue
                if key not in cache:
                    heapq.heappush(frontier, (total + heuristic(next_node), total, next_node, next(order),
                                              (node, key, check)))
                    continue
                if cache[key] is None:
                    continue
                drawn, victims = cache[key]
                total += CONFLICT_COST * len(victims)
                if total < best.get(next_node, math.inf):
                    best[next_node] = total
                    parent[next_node] = (node, drawn, victims)
                    heapq.heappush(frontier, (total + heuristic(next_node), total, next_node, next(order), None))
        return None

    def _wire_move(self, layer, a, b, net):
        rect = self.wire(layer, a, b)
        victims = self.fits(layer, rect, net)
        return None if victims is None else ([(layer, rect, net)], victims)

    def _via_move(self, lower, i, j, net):
        found = self.best_via(lower, i, j, net)
        return None if found is None else ([(layer, rect, net) for layer, rect in found[0]], found[1])

    def _path(self, node, parent):
        drawn = []
        nodes = [node]
        victims = set()
        while parent[node] is not None:
            previous, step, step_victims = parent[node]
            drawn.extend(step)
            if step_victims:
                victims |= step_victims
                self.history[node] = self.history.get(node, 0) + HISTORY_COST
            node = previous
            nodes.append(node)
        return [node for node in nodes if node != SINK], drawn, victims


# Layout

class Layout:
    """One cell's drawn shapes, terminals and pins."""

    def __init__(self, geometry, circuit, placement, rails=True):
        self.g = geometry
        self.circuit = circuit
        self.placement = placement
        self.width = placement.width
        self.shapes = Shapes()
        self.terminals = {}
        self.pins = {}
        if rails:
            for layer, rect, net in rail_shapes(geometry, self.width):
                self.shapes.add(layer, rect, net)

    def add(self, layer, rect, net):
        self.shapes.add(layer, rect, net)

    def terminal(self, net, nodes):
        self.terminals.setdefault(net, []).append(sorted(set(nodes)))

    def draw_devices(self):
        """Draw diffusion, diffusion contacts and gate poly, and collect terminals."""
        g = self.g
        counts = _net_uses(self.circuit)
        overhang = g.rule("diff_extension_gate")

        # Diffusion under each device, run past a narrower neighbour's gate or by the overhang
        for device, gate, left, right, left_node, right_node in self.placement.devices:
            y0, y1 = self._band(device)
            x = g.x(gate)
            reach = device.length // 2 + overhang
            x0, x1 = g.x(left_node), g.x(right_node)
            if left is not None and device.width > left.width:
                x0 = min(x - reach, g.x(left_node) - g.licon_end)
            elif left is not None:
                x0 = g.x(gate - (2 if left.width == device.width else 3))
            if right is not None and device.width > right.width:
                x1 = max(x + reach, g.x(right_node) + g.licon_end)
            elif right is not None:
                x1 = g.x(gate + (2 if right.width == device.width else 3))
            self.add(device.polarity + "diff", Rect(x0, y0, x1, y1), None)

        # Nodes: strip ends and contacts
        for (polarity, index), (net, neighbours) in sorted(self.placement.nodes.items()):
            y0 = min(self._band(device)[0] for device in neighbours)
            y1 = max(self._band(device)[1] for device in neighbours)
            x = g.x(index)
            if len(neighbours) == 1:
                if (polarity, index + 1) in self.placement.gates:
                    self.add(polarity + "diff", Rect(x - g.licon_end, y0, x, y1), None)
                else:
                    self.add(polarity + "diff", Rect(x, y0, x + g.licon_end, y1), None)
            internal = len(neighbours) == 2 and counts.get(net, 0) == 2 and net not in self.circuit.ports
            if internal:
                continue
            self._contact(net, polarity, x, y0, y1, index)

        # Gates
        columns = {}
        for device, gate, *_ in self.placement.devices:
            columns.setdefault(gate, {})[device.polarity] = device
        for gate, pair in sorted(columns.items()):
            self._gate(gate, pair, gate in self.placement.joined)

    def _band(self, device):
        g = self.g
        if device.polarity == "n":
            return g.n_bottom, g.n_bottom + device.width
        return g.p_top - device.width, g.p_top

    def _contact(self, net, polarity, x, y0, y1, index):
        g = self.g
        enclosure = g.rule("diff_enclosure_licon")
        pitch = g.licon + g.spacing["licon"]
        low, high = y0 + enclosure, y1 - enclosure

        # Keep a signal's stub a spacing away from both rails' li1
        if net not in (SUPPLY, GROUND):
            li_end = g.rule("li_enclosure_licon_end")
            low = max(low, g.li_half + g.spacing["li1"] + li_end)
            high = min(high, g.tier_height - g.li_half - g.spacing["li1"] - li_end)
        count = (high - low - g.licon) // pitch + 1
        if count < 1:
            raise LayoutError(f"no room for a contact on {net} at x = {x / 1000} um")
        span = (count - 1) * pitch + g.licon
        bottom = _snap(low + (high - low - span) / 2)
        for k in range(count):
            yc = bottom + k * pitch
            self.add("licon", Rect(x - g.licon_half, yc, x + g.licon_half, yc + g.licon), net)
        li_end = g.rule("li_enclosure_licon_end")
        stub = Rect(x - g.li_half, bottom - li_end, x + g.li_half, bottom + span + li_end)
        if net == GROUND:
            if polarity != "n":
                raise LayoutError(f"a pMOS source on {GROUND} is not supported")
            stub = Rect(stub.x0, 0, stub.x1, stub.y1)
        elif net == SUPPLY:
            if polarity != "p":
                raise LayoutError(f"an nMOS source on {SUPPLY} is not supported")
            stub = Rect(stub.x0, stub.y0, stub.x1, g.tier_height)
        self.add("li1", stub, net)
        nodes = []
        for j in range(1, g.tier_height // g.step_y):
            if g.y(j) - g.li_half < stub.y1 and g.y(j) + g.li_half > stub.y0:
                nodes.append(("li1", index, j))
        if net not in (SUPPLY, GROUND):
            self.terminal(net, nodes)

    def _gate(self, gate, pair, joined):
        g = self.g
        x = g.x(gate)
        n_device, p_device = pair.get("n"), pair.get("p")
        if joined:
            length = max(n_device.length, p_device.length)
            if n_device.length != p_device.length:
                raise LayoutError(f"{n_device.name} and {p_device.name} share a gate column with different lengths")
            n_top = g.n_bottom + n_device.width
            p_bottom = g.p_top - p_device.width
            y0 = g.n_bottom - g.rule("poly_extension_gate")
            y1 = g.p_top + g.rule("poly_extension_gate")
            self.add("poly", Rect(x - length // 2, y0, x + length // 2, y1), n_device.gate)
            clearance = g.half_width["poly"] + g.rule("poly_spacing_diff")
            nodes = [("poly", gate, j) for j in range(1, g.tier_height // g.step_y)
                     if g.y(j) - clearance >= n_top and g.y(j) + clearance <= p_bottom]
            self.terminal(n_device.gate, nodes)
            return
        for device in (n_device, p_device):
            if device is None:
                continue
            half = device.length // 2
            if device.polarity == "n":
                top = g.n_bottom + device.width
                end = _stub_end(g, top, up=True)
                y0, y1 = g.n_bottom - g.rule("poly_extension_gate"), end + g.half_width["poly"]
            else:
                bottom = g.p_top - device.width
                end = _stub_end(g, bottom, up=False)
                y0, y1 = end - g.half_width["poly"], g.p_top + g.rule("poly_extension_gate")
            self.add("poly", Rect(x - half, y0, x + half, y1), device.gate)
            self.terminal(device.gate, [("poly", gate, end // g.step_y)])

    def route(self, order, limit=RIPUP_LIMIT):
        """Connect every net's terminals, ripping up and rerouting; return a failing net or None.

        At most limit nets are routed, and self.routes says how many were.
        """
        router = Router(self.g, self.width, self.shapes)
        queue = list(order)
        self.routes = 0
        for attempt in range(limit + 1):
            if not queue:
                self._fill_areas(router)
                return None
            if attempt == limit:
                break
            self.routes += 1
            net = queue.pop(0)
            victims = self._route_net(router, net)
            if victims is None:
                return net
            for victim in sorted(victims):
                self.shapes.remove(victim)
                self.pins.pop(victim, None)
                if victim not in queue:
                    queue.append(victim)
        return queue[0]

    def _fill_areas(self, router):
        """Lengthen li1 and met1 pieces under their least area where the rules leave room.

        A pin reached on met1 can leave only a via's landing on li1, which is under li.6.
        """
        g = self.g
        for layer, rule in (("li1", "li_area"), ("met1", "met1_area")):
            least = g.rule(rule)
            for net, polygon in _merged(self, layer):
                if polygon.area() * 1e6 >= least - 1e-3:
                    continue
                (x0, y0), (x1, y1) = ((round(v * 1000) for v in corner) for corner in polygon.bounding_box())
                tall = _snap_up(least / (x1 - x0))
                wide = _snap_up(least / (y1 - y0))
                for rect in (Rect(x0, y0, x1, y0 + tall), Rect(x0, y1 - tall, x1, y1),
                             Rect(x0, y0, x0 + wide, y1), Rect(x1 - wide, y0, x1, y1)):
                    if router.fits(layer, rect, net) == set():
                        self.shapes.add(layer, rect, net, owner=net)
                        break

    def _route_net(self, router, net):
        """Route one net; return the nets it disturbed, or None if it can't be routed."""
        groups = [list(group) for group in self.terminals.get(net, [])]
        is_port = net in self.circuit.ports and net not in (SUPPLY, GROUND) and net not in BODIES
        if not groups:
            if is_port:
                raise LayoutError(f"port {net} reaches no device")
            return set()
        tree = set(groups.pop(0))
        victims = set()

        # Reach a pin point that leaves room for a met1 via
        if is_port:
            found = router.route(net, tree, (), sink=lambda i, j: self._pin_room(router, net, i, j))
            if found is None:
                return None
            nodes, drawn, disturbed = found
            victims |= disturbed
            self._commit(net, drawn, tree, nodes)
            self.pins[net] = nodes[0]

        # Join the other terminals, nearest first
        groups = [group for group in groups if not tree & set(group)]
        while groups:
            groups.sort(key=lambda group: min(
                abs(a[1] - b[1]) + abs(a[2] - b[2]) for a in group for b in tree))
            group = groups.pop(0)
            found = router.route(net, tree, group)
            if found is None:
                return None
            nodes, drawn, disturbed = found
            victims |= disturbed
            self._commit(net, drawn, tree, nodes)
            tree |= set(group)
        return victims

    def _pin_room(self, router, net, i, j):
        """Return the pin square and a kept-out met1 via at (i, j) with the nets they disturb."""
        square = router.point("li1", i, j)
        victims = router.fits("li1", square, net)
        via = router.best_via("li1", i, j, net)
        if victims is None or via is None:
            return None
        drawn = [("li1", square, net)]
        drawn += [(layer, rect, (KEEPOUT, net)) for layer, rect in via[0] if layer != "li1"]
        return drawn, victims | via[1]

    def _commit(self, net, drawn, tree, nodes):
        for layer, rect, shape_net in drawn:
            self.shapes.add(layer, rect, shape_net, owner=net)
        tree |= set(nodes)


def _net_uses(circuit):
    counts = {}
    for device in circuit.devices:
        for net in (device.drain, device.source, device.gate):
            counts[net] = counts.get(net, 0) + 1
    return counts


def _route_orders(layout):
    """Return the first net order to try: the nets with most terminals and longest spans first."""
    spans = {}
    for net, groups in layout.terminals.items():
        columns = [node[1] for group in groups for node in group]
        spans[net] = (-len(groups), -(max(columns) - min(columns)), net)
    ports = [net for net in layout.circuit.ports if net not in (SUPPLY, GROUND) and net not in BODIES]
    for net in ports:
        spans.setdefault(net, (0, 0, net))
    return sorted(spans, key=lambda net: spans[net])


def build(circuit, geometry):
    """Place and route a circuit; return the finished Layout."""
    g = geometry
    all_fingers = fingers(circuit, g)
    edges_n = [f for f in all_fingers if f.polarity == "n"]
    edges_p = [f for f in all_fingers if f.polarity == "p"]
    failures = []
    spent = {}
    for placement in placements(g, edges_n, edges_p):

        # Share one routing budget among the placements of a width
        left = ROUTES_PER_SITES - spent.get(placement.width, 0)
        if left <= 0:
            continue
        layout = Layout(g, circuit, placement)
        layout.draw_devices()
        failed = layout.route(_route_orders(layout), min(RIPUP_LIMIT, left))
        spent[placement.width] = spent.get(placement.width, 0) + layout.routes
        if failed is None:
            try:
                _check_areas(layout)
                return layout
            except LayoutError as error:
                failed = str(error)
        failures.append(f"{placement.width / 1000:.2f} um: {failed}")
    raise LayoutError(f"{circuit.name}: no placement routed ({'; '.join(failures[-4:])})")


def _merged(layout, layer):
    """Return (net, polygon) pieces of a layer, with gaps under the spacing rule closed per net."""
    g = layout.g
    by_net = {}
    for rect, net, owner in layout.shapes.items.get(layer, []):
        if isinstance(net, tuple) or _is_rail(g, rect, layout.width) and net in (SUPPLY, GROUND) and layer != "poly":
            continue
        by_net.setdefault(net, []).append(
            gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000)))
    pieces = []
    for net in sorted(by_net, key=str):
        polygons = gdstk.boolean(by_net[net], [], "or", precision=1e-3)
        if net is not None and layer in g.half_width:
            half = g.spacing[layer] / 2000
            polygons = gdstk.offset(gdstk.offset(polygons, half, join="miter", precision=1e-3),
                                    -half, join="miter", precision=1e-3)
        pieces.extend((net, polygon) for polygon in polygons)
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


# Output

def write(layout, cell, gds_path, pins_path, command=None):
    """Write the raw GDS and the pin file."""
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
    library.write_gds(str(gds_path))
    record = {
        "written_by": command or f"anshift synthesize {cell} --template {g.template_name}",
        "cell": cell,
        "template": g.template_name,
        "width_um": layout.width / 1000,
        "pins": pins,
    }
    pins_path.write_text(json.dumps(record, indent=1) + "\n")


def write_placement(path, command, cell, template, width, tiers, notes=None):
    """Write a placement file: the cell's width and each tier's devices, nodes and joined gates."""
    record = {"written_by": command, "cell": cell, "template": template, "width_nm": width}
    record.update(notes or {})
    record.update(devices=[], nodes=[], joined=[])
    for tier, placement in enumerate(tiers):
        for key, entries in placement_record(placement, tier).items():
            record[key].extend(entries)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")


def placement_record(placement, tier=0):
    """Return one tier's devices, nodes and joined gate columns as JSON-ready lists."""
    devices = []
    for finger, gate, left, right, left_node, right_node in placement.devices:
        entry = dataclasses.asdict(finger)
        entry.update(tier=tier, column=gate, left=left.name if left else None, right=right.name if right else None,
                     left_node=left_node, right_node=right_node)
        devices.append(entry)
    nodes = [{"tier": tier, "polarity": polarity, "index": index, "net": net,
              "neighbours": [finger.name for finger in neighbours]}
             for (polarity, index), (net, neighbours) in sorted(placement.nodes.items())]
    joined = [{"tier": tier, "column": column} for column in sorted(placement.joined)]
    return {"devices": devices, "nodes": nodes, "joined": joined}


def read_placement(record, tier=0):
    """Return the Placement of one tier of a placement record."""
    try:
        fingers = {entry["name"]: Finger(*(entry[field.name] for field in dataclasses.fields(Finger)))
                   for entry in record["devices"] if entry["tier"] == tier}
        devices = []
        gates = {}
        for entry in record["devices"]:
            if entry["tier"] != tier:
                continue
            finger = fingers[entry["name"]]
            left = fingers[entry["left"]] if entry["left"] else None
            right = fingers[entry["right"]] if entry["right"] else None
            devices.append((finger, entry["column"], left, right, entry["left_node"], entry["right_node"]))
            gates[(finger.polarity, entry["column"])] = finger
        nodes = {(entry["polarity"], entry["index"]): (entry["net"], [fingers[name] for name in entry["neighbours"]])
                 for entry in record["nodes"] if entry["tier"] == tier}
        joined = {entry["column"] for entry in record["joined"] if entry["tier"] == tier}
        width = record["width_nm"]
    except (KeyError, TypeError) as error:
        raise LayoutError(f"placement record can't be read: {error!r}") from None
    return Placement(width, joined, devices, nodes, gates)


def _is_rail(geometry, rect, width):
    """Say whether a shape is one of the rails that finish draws, or lies in an outer rail's band."""
    half = geometry.rail_width // 2
    outer = [y for net, y, with_li1 in geometry.rail_ys() if with_li1]
    return any(rect.y0 >= y - half and rect.y1 <= y + half for y in outer) or (rect.x0 <= 0 and rect.x1 >= width)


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
    layout = build(circuit, geometry)
    gds_path, pins_path = raw_paths(cell, template, root)
    write(layout, cell, gds_path, pins_path)
    write_placement(placement_path(cell, template, root), f"anshift synthesize {cell} --template {template}",
                    cell, template, layout.width, [layout.placement])
    print(f"generator: wrote {gds_path.relative_to(root)}, {layout.width / 1000:.2f} um wide")
    return gds_path
