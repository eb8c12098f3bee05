"""Placer and device drawing"""

import dataclasses
import itertools
import json
import math
import typing

import klayout.db as kdb

from anshift.layout.geometry import BODIES, GROUND, SUPPLY, LayoutError, Rect, Shapes, _snap, _snap_up, rail_shapes
from anshift.layout.search import unreachable

# Bound every search by count so that each run gives the same layout
TRAIL_LEAVES = 6000
ARRANGEMENTS_PER_POLARITY = 4000
BANDS_PAIRED = 40
ALIGN_POOL = 400
ALIGNED_PER_BAND = 16
SHIFT_STEPS = 8
SITES_SEARCHED = 3
SITES_TRIED = 8
PAIRS_FILLED = 64
PLACEMENTS_PER_SITES = 8
PLACEMENTS_PER_CELL = 20
CONTACT_TRIES = 500

# Widen placements by gaps of one li1 track pitch, and reach a gate contact at most a column away
GAP_STEPS = 2
CONTACT_REACH = 1

# Rank placements by the busiest column, then total crossings, joined gates and wire
# Each weight is above the largest sum of the terms below it while columns times nets stay within SCORE_SPAN.
SCORE_SPAN = 10000
BUSIEST_WEIGHT = 10 ** 15
CROSSING_WEIGHT = 10 ** 10
JOINED_WEIGHT = 10 ** 5
WIRE_WEIGHT = 1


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
    nodes: dict        # (polarity, node index) -> (net, neighbouring fingers)
    gates: dict        # (polarity, gate index) -> finger
    score: tuple = None    # Score of the column crossings
    gaps: tuple = ()       # (boundary, steps) of each gap: the columns right of the boundary it opened
    contacts: dict = dataclasses.field(default_factory=dict)   # (polarity, gate index) -> (column, y)


class Score(typing.NamedTuple):
    """A placement's column crossings; a smaller key is better."""
    busiest: int       # nets over the busiest column
    crossings: int     # nets over each gate or node column, summed over those columns
    joined: int        # gate columns where one poly serves both bands
    wire: int          # steps along each band's span of a net, and between the two spans

    @property
    def key(self):
        return (self.busiest * BUSIEST_WEIGHT + self.crossings * CROSSING_WEIGHT
                - self.joined * JOINED_WEIGHT + self.wire * WIRE_WEIGHT)


def _check_score_span(columns, nets):
    """Refuse a cell whose columns and nets are too many for the score's weights to rank in order."""
    if columns * nets > SCORE_SPAN:
        raise LayoutError(f"{columns} columns and {nets} nets are too many for the placement score "
                          f"(at most {SCORE_SPAN} column-nets)")


def _score(spans_n, spans_p, columns, joined):
    """Return the Score of two bands' net spans, each net -> (first, last) index, over the gate and node columns."""
    nets = sorted((set(spans_n) | set(spans_p)) - {SUPPLY, GROUND})
    return _tabled_score([spans_n.get(net) for net in nets], [spans_p.get(net) for net in nets], 0, 0,
                         sorted(columns), (), len(joined))


def _tabled_score(table_n, table_p, shift_n, shift_p, columns_n, columns_p, joined):
    """Return the Score of two bands' spans listed net by net in one order, None where a band lacks the net.

    Crossings are counted over the columns of either band only, those that hold a gate or a
    node, so that a gap adds no crossings of its own.
    """
    ends = []
    wire = 0
    for span_n, span_p in zip(table_n, table_p):
        if span_n is None and span_p is None:
            continue
        if span_p is None:
            low, high = span_n[0] + shift_n, span_n[1] + shift_n
            wire += high - low
        elif span_n is None:
            low, high = span_p[0] + shift_p, span_p[1] + shift_p
            wire += high - low
        else:
            n_low, n_high = span_n[0] + shift_n, span_n[1] + shift_n
            p_low, p_high = span_p[0] + shift_p, span_p[1] + shift_p
            low, high = min(n_low, p_low), max(n_high, p_high)
            wire += n_high - n_low + p_high - p_low + max(0, max(n_low, p_low) - min(n_high, p_high))
        ends.append((low, high))

    # Count the nets over each column
    size = max([high for _, high in ends] + [column + shift_n for column in columns_n[-1:]]
               + [column + shift_p for column in columns_p[-1:]]) + 2 if ends or columns_n or columns_p else 1
    changes = [0] * size
    for low, high in ends:
        changes[low] += 1
        changes[high + 1] -= 1
    marks = bytearray(size)
    for column in columns_n:
        marks[column + shift_n] = 1
    for column in columns_p:
        marks[column + shift_p] = 1
    over = [count for count, mark in zip(itertools.accumulate(changes), marks) if mark]
    return Score(max(over, default=0), sum(over), joined, wire)


def score(placement):
    """Return the Score of a placement from its nodes, gates and joined columns."""
    spans = {"n": {}, "p": {}}
    spots = [(polarity, net, index) for (polarity, index), (net, _) in placement.nodes.items()]
    spots += [(polarity, finger.gate, index) for (polarity, index), finger in placement.gates.items()]
    for polarity, net, index in spots:
        low, high = spans[polarity].get(net, (index, index))
        spans[polarity][net] = (min(low, index), max(high, index))
    columns = {index for _, _, index in spots}
    return _score(spans["n"], spans["p"], columns, placement.joined)


def best_first(candidates):
    """Return placements sorted by their Score, keeping the given order among equals."""
    return sorted(candidates, key=lambda placement: score(placement).key)


def _offsets(strip, spread=None):
    """Return a strip's gate and node offsets from its first node.

    Neighbours of equal width share a node between gates two steps apart. Where the width
    changes, the gates are three steps apart so that the wider diffusion runs past its gate
    by the overhang rule before it steps down, and the node sits beside the wider gate.
    A spread adds steps before a device whose neighbour has its width; the node stays
    beside the left gate, and Layout.draw_devices runs the diffusion up to it from both sides.
    """
    nets, devices = strip
    gates = []
    nodes = [0]
    for index, device in enumerate(devices):
        if index == 0:
            gates.append(1)
            continue
        previous = devices[index - 1]
        extra = spread[index] if spread else 0
        if previous.width == device.width:
            gates.append(gates[-1] + 2 + extra)
            nodes.append(gates[-2] + 1)
        elif extra:
            raise LayoutError(f"a gap between {previous.name} and {device.name}, whose widths differ")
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


def _band_span(geometry, device):
    g = geometry
    if device.polarity == "n":
        return g.n_bottom, g.n_bottom + device.width
    return g.p_top - device.width, g.p_top


def _stub(geometry, device, column):
    """Return the gate poly that Layout draws for an unjoined device, over its band and out to its stub end."""
    g = geometry
    x = g.x(column)
    half = device.length // 2
    end = _stub_end(g, _band_edge(g, device), up=device.polarity == "n")
    if device.polarity == "n":
        return Rect(x - half, g.n_bottom - g.rule("poly_extension_gate"), x + half, end + g.half_width["poly"])
    return Rect(x - half, end - g.half_width["poly"], x + half, g.p_top + g.rule("poly_extension_gate"))


def _apart(a, b, spacing):
    """Say whether two rectangles keep spacing along x or along y."""
    return (b.x0 - a.x1 >= spacing or a.x0 - b.x1 >= spacing
            or b.y0 - a.y1 >= spacing or a.y0 - b.y1 >= spacing)


def _stubs_clash(geometry, n_device, p_device, offset):
    """Say whether the stubs of an nMOS gate and a pMOS gate offset columns to its right break poly spacing."""
    g = geometry
    return not _apart(_stub(g, n_device, 0), _stub(g, p_device, offset), g.spacing["poly"])


def _stubs_clear(geometry, n_device, p_device):
    """Say whether an nMOS and a pMOS gate stub of two nets keep the poly spacing in one column."""
    return not _stubs_clash(geometry, n_device, p_device, 0)


def arrangements(edges):
    """Return every order and orientation of the strips of each fewest trail cover, at most a count."""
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
    spreads: tuple = ()     # each strip's extra steps before each device
    extents: tuple = ()     # (first node, last node) of each strip
    junctions: dict = dataclasses.field(default_factory=dict)   # node index -> (strip, device) open to a gap
    first: int = 0      # index of the first node
    columns: tuple = ()     # indices that hold a gate or a node


def _band_at(strips, positions, spreads=None):
    spreads = spreads or tuple((0,) * len(devices) for _, devices in strips)
    gates = {}
    spans = {}
    extents = []
    junctions = {}
    columns = set()
    for number, ((nets, devices), start, spread) in enumerate(zip(strips, positions, spreads)):
        gate_offsets, node_offsets = _offsets((nets, devices), spread)
        spots = [(net, start + offset) for net, offset in zip(nets, node_offsets)]
        for index, (device, offset) in enumerate(zip(devices, gate_offsets)):
            gates[start + offset] = device
            spots.append((device.gate, start + offset))

            # Open a node between two devices of one width to a gap
            if index and not spread[index] and devices[index - 1].width == device.width:
                junctions[start + node_offsets[index]] = (number, index)
        for net, index in spots:
            low, high = spans.get(net, (index, index))
            spans[net] = (min(low, index), max(high, index))
            columns.add(index)
        extents.append((start, start + node_offsets[-1]))
    first = min((low for low, _ in extents), default=0)
    last = max((high for _, high in extents), default=0)
    return Band(tuple(strips), tuple(positions), last, gates, spans, tuple(spreads), tuple(extents), junctions, first,
                tuple(sorted(columns)))


def _moved(band, steps):
    return _band_at(band.strips, tuple(start + steps for start in band.positions), band.spreads)


def _compact(geometry, strips):
    """Return the band of strips packed from the first node, a break apart."""
    positions = []
    start = geometry.first_node
    for strip in strips:
        positions.append(start)
        start += _length(strip) + geometry.break_steps
    return _band_at(strips, positions)


def _sites(geometry, last_node):
    g = geometry
    return math.ceil((g.x(last_node) + g.node_margin) / g.site)


def _last_node(geometry, sites):
    g = geometry
    return (sites * g.site - g.node_margin) // g.step_x


def _ranked_bands(geometry, edges):
    """Return the packed bands of one polarity, best alone first: narrowest, then by Score."""
    g = geometry
    ranked = []
    for index, strips in enumerate(arrangements(edges)):
        band = _compact(g, strips)
        ranked.append(((_sites(g, band.last), _score(band.spans, {}, band.columns, ()).key, index), band))
    ranked.sort(key=lambda entry: entry[0])
    return [band for _, band in ranked]


def _aligned(band, others):
    """Return the indices of the other polarity's bands, best aligned with a band first.

    A band aligns by the most of its gates that share a net with a gate of the other band in
    one column, moving the other band by up to SHIFT_STEPS either way. Ties keep the others' order.
    """
    columns = {}
    for index, device in band.gates.items():
        columns.setdefault(device.gate, []).append(index)
    found = []
    for number, other in enumerate(others):
        matches = {}
        for index, device in other.gates.items():
            for column in columns.get(device.gate, ()):
                if abs(column - index) <= SHIFT_STEPS:
                    matches[column - index] = matches.get(column - index, 0) + 1
        found.append((-max(matches.values(), default=0), number))
    found.sort()
    return [number for _, number in found]


def _kept_pairs(geometry, edges_n, edges_p):
    """Return the bands of each polarity to pair, and the pairs of their indices to try.

    The best BANDS_PAIRED bands alone of each polarity are paired with one another. Since a
    band that does well alone may line up badly with the other polarity, each of them is
    also paired with the ALIGNED_PER_BAND bands, among the best ALIGN_POOL of the other
    polarity, that share a gate net with most of its gates in one column.
    """
    ranked = {"n": _ranked_bands(geometry, edges_n), "p": _ranked_bands(geometry, edges_p)}
    kept = {polarity: bands[:BANDS_PAIRED] for polarity, bands in ranked.items()}
    pairs = {(n_index, p_index) for n_index in range(len(kept["n"])) for p_index in range(len(kept["p"]))}
    added = {"n": {}, "p": {}}     # rank of a band beyond the kept ones -> its index
    for polarity, other in (("n", "p"), ("p", "n")):
        for index, band in enumerate(kept[polarity]):
            for number in _aligned(band, ranked[other][:ALIGN_POOL])[:ALIGNED_PER_BAND]:
                if number >= len(kept[other]):
                    number = added[other].setdefault(number, len(kept[other]) + len(added[other]))
                pairs.add((index, number) if polarity == "n" else (number, index))
    bands = {polarity: kept[polarity] + [ranked[polarity][number] for number in added[polarity]]
             for polarity in "np"}
    return bands, sorted(pairs)


def _joined(geometry, band_n, band_p, shift_n=0, shift_p=0, clashes=None):
    """Return the gate columns where one poly runs through both bands, or None on a stub clash.

    A column whose two gates share a net and a length is joined where no gate of either band
    stands in a neighbouring column. Stubs of two nets within poly spacing reach clash unless
    they keep apart; clashes keeps the answers by widths, lengths and offset.
    """
    g = geometry
    clashes = {} if clashes is None else clashes
    gates_n, gates_p = band_n.gates, band_p.gates
    delta = shift_n - shift_p
    joined = set()
    for index, n_device in gates_n.items():
        across = index + delta
        p_device = gates_p.get(across)
        if (p_device is not None and p_device.gate == n_device.gate and p_device.length == n_device.length
                and index - 1 not in gates_n and index + 1 not in gates_n
                and across - 1 not in gates_p and across + 1 not in gates_p):
            joined.add(index + shift_n)
            continue
        reach = (n_device.length // 2 + g.spacing["poly"] + g.half_width["poly"]) // g.step_x + 1
        for offset in range(-reach, reach + 1):
            p_device = gates_p.get(across + offset)
            if p_device is None or p_device.gate == n_device.gate:
                continue
            key = (n_device.width, n_device.length, p_device.width, p_device.length, offset)
            clash = clashes.get(key)
            if clash is None:
                clash = clashes[key] = _stubs_clash(g, n_device, p_device, offset)
            if clash:
                return None
    return joined


def _pairs(geometry, bands, pairs, after, last_node):
    """Return the given pairs of bands, moved against each other by up to SHIFT_STEPS, that end after a node.

    Each entry is (score key, n index, p index, shift, natural last node), for a last node
    after the given one and at most last_node; a positive shift moves the pMOS band right,
    a negative one the nMOS band.
    """
    g = geometry
    nets = sorted({net for polarity in "np" for band in bands[polarity] for net in band.spans} - {SUPPLY, GROUND})
    tables = {polarity: [[band.spans.get(net) for net in nets] for band in bands[polarity]] for polarity in "np"}
    found = []
    clashes = {}
    for n_index, p_index in pairs:
        band_n, band_p = bands["n"][n_index], bands["p"][p_index]
        shifts = range(-SHIFT_STEPS, SHIFT_STEPS + 1) if band_n.gates and band_p.gates else (0,)
        for shift in shifts:
            shift_n, shift_p = max(0, -shift), max(0, shift)
            last = max(band_n.last + shift_n, band_p.last + shift_p)
            if not after < last <= last_node:
                continue
            joined = _joined(g, band_n, band_p, shift_n, shift_p, clashes)
            if joined is None:
                continue
            key = _tabled_score(tables["n"][n_index], tables["p"][p_index], shift_n, shift_p, band_n.columns,
                                band_p.columns, len(joined)).key
            found.append((key, n_index, p_index, shift, last))
    return found


# Gaps

def _opening(band, boundary):
    """Say whether a gap of GAP_STEPS fits into a band at a boundary, between indices b and b + 1.

    A gap fits between strips and outside the band. Inside a strip it fits only at a node
    between two devices of one width, once, since Layout.draw_devices runs each device's
    diffusion at most two steps past its gate towards a neighbour of its width.
    """
    if not band.strips or boundary < band.first or boundary >= band.last or boundary in band.junctions:
        return True
    return not any(start <= boundary < end for start, end in band.extents)


def _cuts(band_n, band_p):
    """Return the cuts where a gap may go in, as (n boundary, p boundary) pairs.

    Where both bands hold strips, their boundaries may lie a step apart, so that a gap also
    fits where the gates of the two bands interleave; every column right of both keeps its
    alignment. A cut lies within the span of the bands.
    """
    bands = [band for band in (band_n, band_p) if band.strips]
    if not bands:
        return []
    low = min(band.first for band in bands)
    high = max(band.last for band in bands)
    inside = max(band.first for band in bands), min(band.last for band in bands)
    found = []
    for boundary in range(low, high):
        for skew in (0, 1, -1) if len(bands) == 2 else (0,):
            cut = (boundary, boundary + skew)
            if skew and not inside[0] <= min(cut) <= max(cut) < inside[1]:
                continue
            if _opening(band_n, cut[0]) and _opening(band_p, cut[1]):
                found.append(cut)
    return sorted(found)


def _spans(band_n, band_p):
    """Return each net's span over both bands, leaving out the rails."""
    spans = {}
    for band in (band_n, band_p):
        for net, (low, high) in band.spans.items():
            if net not in (SUPPLY, GROUND):
                known = spans.get(net, (low, high))
                spans[net] = (min(known[0], low), max(known[1], high))
    return spans


def _crossing(spans, cut):
    """Return how many spans run across a cut."""
    return sum(1 for low, high in spans.values() if low <= min(cut) and high > max(cut))


def _gapped(band, boundary, steps):
    """Return the band with steps more after a boundary, at a junction or between strips."""
    if not band.strips:
        return band
    positions = []
    spreads = []
    for number, (start, spread) in enumerate(zip(band.positions, band.spreads)):
        if start > boundary:
            start += steps
        elif band.junctions.get(boundary, (None,))[0] == number:
            device = band.junctions[boundary][1]
            spread = tuple(extra + steps if index == device else extra for index, extra in enumerate(spread))
        positions.append(start)
        spreads.append(spread)
    return _band_at(band.strips, tuple(positions), tuple(spreads))


class _Widening:
    """Two bands and the gaps put into them so far, in the columns they now take."""

    def __init__(self, band_n, band_p):
        self.bands = [band_n, band_p]
        self.gaps = []
        self.taken = (set(), set())

    def last(self):
        return max(band.last for band in self.bands)

    def best_cut(self, window=None):
        """Return the cut, not taken yet, that the most nets cross, or None.

        Within a window (low, high) of boundaries the rightmost cut wins among equals,
        elsewhere the leftmost.
        """
        spans = _spans(*self.bands)
        best = None
        for cut in _cuts(*self.bands):
            if cut[0] in self.taken[0] or cut[1] in self.taken[1]:
                continue
            if window is not None and not window[0] <= min(cut) < window[1]:
                continue
            rank = (_crossing(spans, cut), min(cut) if window is not None else -min(cut))
            if best is None or rank > best[0]:
                best = (rank, cut)
        return None if best is None else best[1]

    def open(self, cut):
        """Put a gap into both bands at a cut."""
        steps = GAP_STEPS
        self.bands = [_gapped(band, boundary, steps) for band, boundary in zip(self.bands, cut)]
        for taken, boundary in zip(self.taken, cut):
            moved = {index + steps if index > boundary else index for index in taken}
            taken.clear()
            taken.update(moved | set(range(boundary, boundary + steps + 1)))
        self.gaps = [(index + steps if index > min(cut) else index, size) for index, size in self.gaps]
        self.gaps.append((min(cut), steps))

    def placement(self, geometry, sites):
        joined = _joined(geometry, *self.bands)
        if joined is None:
            return None
        return _placement(geometry, *self.bands, joined, sites, sorted(self.gaps))


def _widened(geometry, band_n, band_p, sites, model):
    """Widen two bands to fill sites with gaps; return the Placement with its contacts, or None.

    While some gate finds no poly contact, a gap goes in at the cut that the most nets cross
    just left of the gate where the contact search stopped. The width left over then goes
    where the most nets cross, one gap per cut and the leftmost among equals, so that the
    extra columns spread over the busy places. Gaps are whole li1 track pitches, so that the
    columns right of a gap keep their parity; a step left over stays at the right edge. A
    placement whose gates still miss a contact, or that can't reach the site count, is refused.
    """
    g = geometry
    last_node = _last_node(g, sites)
    widening = _Widening(band_n, band_p)

    # Open gaps where gates miss a contact
    for _ in range(last_node):
        placement = widening.placement(g, sites)
        if placement is None:
            return None
        contacts, stuck = _contact_search(g, placement, CONTACT_TRIES, model)
        if contacts is not None:
            break
        cut = widening.best_cut((stuck - 2 * model.within, stuck))
        if cut is None or last_node - widening.last() < GAP_STEPS:
            return None
        widening.open(cut)
    else:
        return None

    # Spread the rest where most nets cross
    filled = False
    for _ in range(last_node):
        cut = widening.best_cut() if last_node - widening.last() >= GAP_STEPS else None
        if cut is None:
            break
        widening.open(cut)
        filled = True
    if _sites(g, widening.last()) != sites:
        return None
    if filled:
        placement = widening.placement(g, sites)
        if placement is None:
            return None
        contacts, _ = _contact_search(g, placement, CONTACT_TRIES, model)
        if contacts is None:
            return None
    placement.contacts = contacts
    return placement


# Search

def placements(geometry, edges_n, edges_p, circuit=None):
    """Yield placements, best first: the narrowest site count first, then by Score.

    Every placement fills its site count and gives every gate a poly contact. Site counts are
    tried from the least that the bands need, at most SITES_TRIED of them, until SITES_SEARCHED
    have yielded; none at all is an error. A site count yields at most PLACEMENTS_PER_SITES and
    the cell at most PLACEMENTS_PER_CELL, and a site count is searched only when every
    placement before it has been taken. With the circuit given, a placement counts only where a
    path reaches each terminal past the drawn devices.
    """
    g = geometry
    if not edges_n and not edges_p:
        raise LayoutError("no devices to place")
    bands, pairs = _kept_pairs(g, edges_n, edges_p)
    least = max(min(_sites(g, band.last) for band in bands[polarity]) for polarity in "np")
    widest = _last_node(g, least + SITES_TRIED - 1)
    nets = {net for edge in list(edges_n) + list(edges_p) for net in (edge.drain, edge.gate, edge.source)}
    _check_score_span(widest + 1, len(nets - {SUPPLY, GROUND}))
    model = _ContactModel(g)
    pool = []
    given = 0
    yielded = 0
    for sites in range(least, least + SITES_TRIED):

        # Pair the bands that this site count adds
        after = _last_node(g, sites - 1) if sites > least else -1
        pool = sorted(pool + _pairs(g, bands, pairs, after, _last_node(g, sites)))
        found = candidates(g, bands, pool, sites, model, circuit)
        for placement in found:
            if given == PLACEMENTS_PER_CELL:
                return
            given += 1
            yield placement
        yielded += bool(found)
        if yielded == SITES_SEARCHED:
            return
    if not given:
        raise LayoutError(f"no placement gives every gate a contact in {least} to {least + SITES_TRIED - 1} sites")


def candidates(geometry, bands, pool, sites, model, circuit=None):
    """Return the best placements that take exactly sites sites, best first, each with its contacts.

    The pairs of the pool that fit are widened in the pool's order, at most PAIRS_FILLED of
    them, until PLACEMENTS_PER_SITES have every gate contacted; those are ranked by Score.
    """
    g = geometry
    last_node = _last_node(g, sites)
    found = []
    seen = set()
    tried = 0
    for key, n_index, p_index, shift, last in pool:
        if tried == PAIRS_FILLED or len(found) == PLACEMENTS_PER_SITES:
            break
        if last > last_node:
            continue
        tried += 1
        band_n = _moved(bands["n"][n_index], max(0, -shift))
        band_p = _moved(bands["p"][p_index], max(0, shift))
        placement = _widened(g, band_n, band_p, sites, model)
        if placement is None or (circuit is not None and not _reachable(g, circuit, placement)):
            continue
        record = (tuple(sorted((entry[0].name, entry[1]) for entry in placement.devices)),
                  tuple(sorted(placement.nodes)))
        if record not in seen:
            seen.add(record)
            found.append(placement)
    return best_first(found)


def _reachable(geometry, circuit, placement):
    """Say whether the router finds a path to every terminal of the drawn devices, each alone."""
    layout = Layout(geometry, circuit, placement)
    layout.draw_devices()
    return not unreachable(layout)


def _placement(geometry, band_n, band_p, joined, sites, gaps=()):
    g = geometry
    devices = []
    nodes = {}
    gates = {}
    for polarity, band in (("n", band_n), ("p", band_p)):
        for (nets, strip_devices), start, spread in zip(band.strips, band.positions, band.spreads):
            gate_offsets, node_offsets = _offsets((nets, strip_devices), spread)
            for index, device in enumerate(strip_devices):
                left = strip_devices[index - 1] if index > 0 else None
                right = strip_devices[index + 1] if index + 1 < len(strip_devices) else None
                devices.append((device, start + gate_offsets[index], left, right,
                                start + node_offsets[index], start + node_offsets[index + 1]))
                gates[(polarity, start + gate_offsets[index])] = device
            for index, net in enumerate(nets):
                neighbours = [strip_devices[k] for k in (index - 1, index) if 0 <= k < len(strip_devices)]
                nodes[(polarity, start + node_offsets[index])] = (net, neighbours)
    placement = Placement(sites * g.site, joined, devices, nodes, gates, gaps=tuple(gaps))
    placement.score = score(placement)
    return placement


# Gate contacts

def _diffusion(geometry, placement):
    """Return the diffusion that Layout.draw_devices draws for a placement, as (polarity, Rect)."""
    g = geometry
    overhang = g.rule("diff_extension_gate")
    found = []
    for device, gate, left, right, left_node, right_node in placement.devices:
        y0, y1 = _band_span(g, device)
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
        found.append((device.polarity, Rect(x0, y0, x1, y1)))

    # Close each strip end on the side away from its device's gate, which a compacted placement may put more than
    # one step from the node
    gate_of = {finger.name: gate for finger, gate, *_ in placement.devices}
    for (polarity, index), (net, neighbours) in sorted(placement.nodes.items(), key=lambda item: item[0]):
        if len(neighbours) != 1:
            continue
        y0, y1 = _band_span(g, neighbours[0])
        x = g.x(index)
        if gate_of[neighbours[0].name] > index:
            found.append((polarity, Rect(x - g.licon_end, y0, x, y1)))
        else:
            found.append((polarity, Rect(x, y0, x + g.licon_end, y1)))
    return found


def _check_diffusion(geometry, diffusion):
    """Refuse two strips of one band closer than the diffusion spacing.

    A split of a placement into tiers can open a strip where a finger went to the other tier, less than a break from
    the strip beside it.
    """
    for polarity in "np":
        region = kdb.Region()
        for found, rect in diffusion:
            if found == polarity:
                region.insert(kdb.Box(rect.x0, rect.y0, rect.x1, rect.y1))
        errors = region.merged().space_check(geometry.spacing["diff"], False, kdb.Metrics.Euclidian)
        if not errors.is_empty():
            box = errors.bbox()
            raise LayoutError(f"{polarity}diff strips closer than {geometry.spacing['diff']} nm near "
                              f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) um")


class _ContactModel:
    """Ways for each gate to reach a poly licon, and which ways of two gates can stand together.

    Ways are kept relative to their gate's column and grouped by the diffusion around it, so
    that the ways and their pairings found for one placement serve every other placement of
    the run. Pairings are bit masks over the other gate's ways. The numbers all come from the
    rule table.
    """

    def __init__(self, geometry):
        g = geometry
        self.g = g
        self.poly_spacing = g.spacing["poly"]
        self.licon_spacing = g.spacing["licon"]
        self.diff_spacing = g.rule("poly_spacing_diff")
        self.cut_spacing = {"n": g.rule("poly_licon_spacing_diff"), "p": g.rule("poly_licon_spacing_pdiff")}
        self.half = g.half_width["poly"]
        self.margin = _snap_up(g.spacing["poly"] / 2)
        self.ends = (g.rule("poly_enclosure_licon"), g.rule("poly_enclosure_licon_end"))
        pad = g.licon_half + max(self.ends)
        self.reach_x = CONTACT_REACH * g.step_x + pad
        self.within = (2 * self.reach_x + self.poly_spacing + g.step_x - 1) // g.step_x
        self.slide = g.step_y // 4 // 5 * 5
        self.extension = g.rule("poly_extension_gate")
        self.contexts = {}      # surroundings of a gate -> number of its list of ways
        self.lists = {}         # list of ways -> its number
        self.ways = []          # lists of way numbers, preferred first
        self.numbers = {}       # way -> its number
        self.shapes = []        # (column offset, y, cut, poly shapes) of each way, relative to the gate column
        self.masks = {}
        self.pairs = {}
        self.orders = {}
        self.centres = {}

    def context(self, key, device, diffusion, width):
        """Return the number of a gate's surroundings, whose ways are listed preferred first."""
        g = self.g
        polarity, column = key
        x = g.x(column)
        span = self.reach_x + max(self.cut_spacing.values())
        near = tuple(sorted((side, rect.x0 - x, rect.y0, rect.x1 - x, rect.y1) for side, rect in diffusion
                            if rect.x0 < x + span and rect.x1 > x - span))
        edges = (min(x, span), min(width - x, span))
        found = (polarity, device.width, device.length, near, edges)
        if found not in self.contexts:
            rects = [(side, Rect(x0, y0, x1, y1)) for side, x0, y0, x1, y1 in near]
            ways = tuple(self._number(way) for way in self._ways(polarity, device, rects, edges))
            if ways not in self.lists:
                self.lists[ways] = len(self.ways)
                self.ways.append(ways)
            self.contexts[found] = self.lists[ways]
        return self.contexts[found]

    def _number(self, way):
        if way not in self.numbers:
            self.numbers[way] = len(self.shapes)
            self.shapes.append(way)
        return self.numbers[way]

    def _centres(self, near, offset):
        """Return the cut centres in a column, offset from the gate, where a licon keeps clear of diffusion."""
        g = self.g
        x = offset * g.step_x
        half = g.licon_half

        # Bar the centres whose cut would come too close to diffusion beside it
        barred = []
        for side, rect in near:
            spacing = self.cut_spacing[side]
            if rect.x0 - (x + half) < spacing and (x - half) - rect.x1 < spacing:
                barred.append((rect.y0 - spacing - half, rect.y1 + spacing + half))
        barred = tuple(sorted(set(barred)))
        if barred not in self.centres:
            self.centres[barred] = self._clear_centres(barred)
        return self.centres[barred]

    def _clear_centres(self, barred):
        """Return the cut centres outside the barred spans of y.

        As in the router, a cut may slide off its grid point by up to a quarter step in 5 nm
        steps, and takes the point itself or else the nearest clear centre on each side.
        """
        g = self.g

        def clear(y):
            return not any(low < y < high for low, high in barred)

        # Take each grid point, or the nearest clear centres a slide away on each side
        found = []
        shifts = range(5, self.slide + 1, 5)
        for j in range(1, g.tier_height // g.step_y):
            y = g.y(j)
            if clear(y):
                found.append(y)
                continue
            found += [centre for centre in (next((y - shift for shift in shifts if clear(y - shift)), None),
                                            next((y + shift for shift in shifts if clear(y + shift)), None))
                      if centre is not None]
        return found

    def _ways(self, polarity, device, near, edges):
        """Return a gate's ways to a licon, in its own column or jogging on poly to a neighbouring one.

        The licon keeps licon.14 (and psdm.5a on pdiff) from all diffusion, and the pad, jog
        and stub extension keep poly.4 from diffusion and stay inside the cell.
        """
        g = self.g
        half = self.half
        if polarity == "np":
            base = Rect(-device.length // 2, g.n_bottom - self.extension, device.length // 2, g.p_top + self.extension)
        else:
            base = _stub(g, device, 0)
        middle = (g.n_bottom + g.p_top) // 2
        found = []
        for offset in range(-CONTACT_REACH, CONTACT_REACH + 1):
            cx = offset * g.step_x
            for y in self._centres(near, offset):
                cut = Rect(cx - g.licon_half, y - g.licon_half, cx + g.licon_half, y + g.licon_half)

                # Run the stub out to the contact and jog over to its column
                stem = base
                added = []
                if polarity == "n" and y + half > base.y1:
                    stem = Rect(base.x0, base.y0, base.x1, y + half)
                    added.append(Rect(base.x0, base.y1, base.x1, y + half))
                elif polarity == "p" and y - half < base.y0:
                    stem = Rect(base.x0, y - half, base.x1, base.y1)
                    added.append(Rect(base.x0, y - half, base.x1, base.y0))
                if offset:
                    added.append(Rect(min(0, cx) - half, y - half, max(0, cx) + half, y + half))
                distance = {"n": y, "p": -y, "np": abs(y - middle)}[polarity]
                for side, end in (self.ends[::-1], self.ends):
                    pad = Rect(cx - g.licon_half - side, y - g.licon_half - end,
                               cx + g.licon_half + side, y + g.licon_half + end)
                    if (pad.x0 < self.margin - edges[0] or pad.x1 > edges[1] - self.margin
                            or pad.y0 < self.margin or pad.y1 > g.tier_height - self.margin):
                        continue
                    if not all(_apart(shape, rect, self.diff_spacing) for shape in added + [pad] for _, rect in near):
                        continue
                    shapes = (stem, pad) + ((added[-1],) if offset else ())
                    way = (offset, y, (cut.x0, cut.y0, cut.x1, cut.y1),
                           tuple((shape.x0, shape.y0, shape.x1, shape.y1) for shape in shapes))
                    found.append(((abs(offset), distance, end), way))
        found.sort(key=lambda entry: entry[0])
        return [way for _, way in found]

    def fits(self, a, b, columns, same_net):
        """Return, for each way of list a, the mask of the ways of list b, columns to its right, that fit."""
        key = (a, b, columns, same_net)
        if key not in self.masks:
            dx = columns * self.g.step_x
            masks = []
            for one in self.ways[a]:
                mask = 0
                for bit, other in enumerate(self.ways[b]):
                    fit = self.pairs.get((one, other, dx, same_net))
                    if fit is None:
                        fit = self.pairs[one, other, dx, same_net] = self._fit(one, other, dx, same_net)
                    if fit:
                        mask |= 1 << bit
                masks.append(mask)
            self.masks[key] = masks
        return self.masks[key]

    def order(self, context, neighbours):
        """Return the numbers of a gate's ways, those that leave its later neighbours the most ways first.

        Neighbours are (list, columns apart, same net) of each later gate within reach.
        """
        key = (context, neighbours)
        if key not in self.orders:
            masks = [self.fits(context, other, apart, same) for other, apart, same in neighbours]
            room = [sum(mask[way].bit_count() for mask in masks) for way in range(len(self.ways[context]))]
            self.orders[key] = sorted(range(len(room)), key=lambda way: -room[way])
        return self.orders[key]

    def _fit(self, one, other, dx, same_net):
        """Say whether two ways, the second moved right by dx, keep their spacing."""
        _, _, cut, shapes = self.shapes[one]
        _, _, other_cut, other_shapes = self.shapes[other]
        if same_net:
            shapes, other_shapes, spacing = (cut,), (other_cut,), self.licon_spacing
            if (other_cut[0] + dx, other_cut[1], other_cut[2] + dx, other_cut[3]) == cut:
                return True
        else:
            spacing = self.poly_spacing
        for x0, y0, x1, y1 in shapes:
            for other_x0, other_y0, other_x1, other_y1 in other_shapes:
                if (other_x0 + dx - x1 < spacing and x0 - other_x1 - dx < spacing
                        and other_y0 - y1 < spacing and y0 - other_y1 < spacing):
                    return False
        return True


def _search(domains, later, orders, limit):
    """Return one way for each gate, as bit numbers into its domain mask, or None and the deepest gate reached.

    Forward checking narrows the domains of later gates as each gate takes a way. When a
    gate runs out of ways, the search jumps back to the latest gate that narrowed it or one
    of the gates it wiped out (conflict-directed backjumping), so a conflict at the right
    end of a cell doesn't rerun every choice to its left. Each gate tries its ways in the
    given order, and at most limit ways are tried in all.
    """
    count = len(domains)
    pruners = [[] for _ in range(count)]      # earlier gates that narrowed each gate
    pruned = [[] for _ in range(count)]       # (later gate, removed ways) of each gate's choice
    conflicts = [set() for _ in range(count)]
    chosen = [None] * count
    tries = [0]
    deepest = [0]
    done = count

    # Undo the latest choice; its narrowing is the last on each list it touched
    def undo(k):
        for other, removed in pruned[k]:
            domains[other] |= removed
            pruners[other].pop()
        pruned[k] = []

    def label(k):
        if k == count:
            return done
        deepest[0] = max(deepest[0], k)
        conflicts[k] = set()
        for way in orders[k]:
            if not domains[k] >> way & 1:
                continue
            tries[0] += 1
            if tries[0] > limit:
                return -1

            # Narrow the later gates, and stop at one left without a way
            wiped = None
            for other, masks in later[k]:
                removed = domains[other] & ~masks[way]
                if removed:
                    domains[other] &= masks[way]
                    pruned[k].append((other, removed))
                    pruners[other].append(k)
                    if not domains[other]:
                        wiped = other
                        break
            if wiped is not None:
                conflicts[k].update(gate for gate in pruners[wiped] if gate != k)
                undo(k)
                continue
            chosen[k] = way
            target = label(k + 1)
            undo(k)
            if target == done:
                return done
            if target != k:
                return target

        # Jump back to the latest gate behind this conflict
        conflicts[k].update(pruners[k])
        if not conflicts[k]:
            return -1
        target = max(conflicts[k])
        conflicts[target].update(gate for gate in conflicts[k] if gate != target)
        return target

    if label(0) != done:
        return None, deepest[0]
    return chosen, None


def _contacts(geometry, placement, limit=CONTACT_TRIES, model=None):
    """Return a poly contact for every gate as (polarity, gate index) -> (column, y), or None.

    Joined gates have the polarity "np". Each gate's stub, jog and pad keep poly.2 from those
    of every other net within reach, in both bands. The search tries at most limit contacts
    in all, and refuses the placement when they run out.
    """
    return _contact_search(geometry, placement, limit, model or _ContactModel(geometry))[0]


def _contact_search(geometry, placement, limit, model):
    """Return the contacts of every gate, or None and the column of the gate where the search stopped."""
    g = geometry
    diffusion = _diffusion(g, placement)

    # List the gates, each with its ways to a contact
    columns = {}
    for (polarity, index), device in placement.gates.items():
        columns.setdefault(index, {})[polarity] = device
    keys = []
    for index in sorted(columns):
        if index in placement.joined:
            keys.append(("np", index))
        else:
            keys.extend((polarity, index) for polarity in "np" if polarity in columns[index])
    devices = [columns[index]["n" if polarity == "np" else polarity] for polarity, index in keys]
    contexts = [model.context(key, device, diffusion, placement.width) for key, device in zip(keys, devices)]
    domains = [(1 << len(model.ways[context])) - 1 for context in contexts]
    if not all(domains):
        return None, keys[domains.index(0)][1]

    # Pair each gate with the later gates within reach, and order its ways
    later = []
    orders = []
    for k, key in enumerate(keys):
        pairs = []
        for other in range(k + 1, len(keys)):
            apart = keys[other][1] - key[1]
            if apart <= model.within:
                pairs.append((other, contexts[other], apart, devices[other].gate == devices[k].gate))
        later.append([(other, model.fits(contexts[k], context, apart, same)) for other, context, apart, same in pairs])
        orders.append(model.order(contexts[k], tuple(pair[1:] for pair in pairs)))
    chosen, deepest = _search(domains, later, orders, limit)
    if chosen is None:
        return None, keys[deepest][1]
    found = {}
    for key, context, way in zip(keys, contexts, chosen):
        offset, y, _, _ = model.shapes[model.ways[context][way]]
        found[key] = (key[1] + offset, y)
    return found, None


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
        self.selection = {}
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

        # Diffusion under each device and at each strip end
        diffusion = _diffusion(g, self.placement)
        _check_diffusion(g, diffusion)
        for polarity, rect in diffusion:
            self.add(polarity + "diff", rect, None)

        # Contacts
        for (polarity, index), (net, neighbours) in sorted(self.placement.nodes.items()):
            y0 = min(self._band(device)[0] for device in neighbours)
            y1 = max(self._band(device)[1] for device in neighbours)
            x = g.x(index)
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
        return _band_span(self.g, device)

    def _contact(self, net, polarity, x, y0, y1, index):
        """Draw a supply node's contact at its rail, or make a signal node a terminal over its whole strip.

        The router draws a signal node's licon and li1 landing where its route reaches the strip, so li1 stays free
        over the rest of the band.
        """
        g = self.g
        if net not in (SUPPLY, GROUND):
            self.terminal(net, [("diff", index, j) for j in range(1, g.tier_height // g.step_y) if y0 < g.y(j) < y1])
            return

        # Put a supply node's licon at the end of its strip next to its rail, and li1 out to the rail
        enclosure = g.rule("diff_enclosure_licon")
        li_end = g.rule("li_enclosure_licon_end")
        if net == GROUND:
            if polarity != "n":
                raise LayoutError(f"a pMOS source on {GROUND} is not supported")
            cut = Rect(x - g.licon_half, y0 + enclosure, x + g.licon_half, y0 + enclosure + g.licon)
            stub = Rect(x - g.li_half, 0, x + g.li_half, cut.y1 + li_end)
        else:
            if polarity != "p":
                raise LayoutError(f"an nMOS source on {SUPPLY} is not supported")
            cut = Rect(x - g.licon_half, y1 - enclosure - g.licon, x + g.licon_half, y1 - enclosure)
            stub = Rect(x - g.li_half, cut.y0 - li_end, x + g.li_half, g.tier_height)
        if cut.y0 < y0 + enclosure or cut.y1 > y1 - enclosure:
            raise LayoutError(f"no room for a contact on {net} at x = {x / 1000} um")
        self.add("licon", cut, net)
        self.add("li1", stub, net)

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


def _net_uses(circuit):
    counts = {}
    for device in circuit.devices:
        for net in (device.drain, device.source, device.gate):
            counts[net] = counts.get(net, 0) + 1
    return counts


# Placement files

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
