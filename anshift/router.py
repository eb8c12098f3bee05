"""Negotiated-congestion router"""

import dataclasses
import heapq
import itertools
import math

import klayout.db as kdb

from anshift import generator
from anshift.generator import BODIES, GROUND, KEEPOUT, SUPPLY, LayoutError, Rect

# Costs per grid step (along x, along y) and per via
# Horizontal li1 costs more than horizontal met1 so that li1 stays free for gate contacts.
STEP_COST = {"poly": (4, 4), "li1": (6, 2), "met1": (2, 3)}
# A diffusion contact is a licon that a route may draw at any grid node of its net's diffusion strip.
VIA_COST = {"licon": 4, "diffusion_licon": 4, "mcon": 4}
CUTS = (("poly", "li1", "licon"), ("diff", "li1", "diffusion_licon"), ("li1", "met1", "mcon"))
CUT_LAYERS = {"licon": "licon", "diffusion_licon": "licon", "mcon": "mcon"}

# Largest shift of a gate contact across its column, in nm
GATE_CONTACT_SHIFT = 40

# Negotiated congestion (PathFinder): a count of iterations, the present factor, zero in the first iteration and
# then from PRESENT_FIRST up by PRESENT_RATIO, and the history added per iteration to each spot where nets clash.
# A factor that starts at zero and only grows by a ratio stays zero, and two nets with equal alternatives then move
# together for ever.
ITERATIONS = 60
PRESENT_FIRST = 0.5
PRESENT_RATIO = 1.4
HISTORY_STEP = 2

# Weigh clock wire, and clock wire within two grid steps of a dynamic net
CLOCK_NETS = ("CLK",)
CLOCK_WEIGHT = 3
BESIDE_STEPS = 2
BESIDE_COST = 12

# Licons on a diffusion node, its first among them, that a finished routing adds where room remains
LICONS_PER_NODE = 3

# Bucket size of the crowd's spatial index, in nm
CROWD_BUCKET = 500

SINK = ("sink", 0, 0)


class RoutingError(LayoutError):
    """A routing that the routing checker refuses."""


@dataclasses.dataclass(frozen=True)
class Link:
    """What one net's tree joins: its terminals, and a pin point for a port."""
    net: str
    groups: tuple
    port: bool


@dataclasses.dataclass(frozen=True)
class Candidate:
    """One tree of a net: grid nodes, steps between them, drawn shapes and the pin point."""
    net: str
    nodes: tuple
    steps: tuple
    shapes: tuple
    pin: tuple
    cost: int


# Path search

class PathSearch:
    """Cheapest paths on poly, li1 and met1 over the half-track grid, legal against the fixed shapes.

    Each move's shapes are checked once per net and kept, since the fixed shapes never change.
    """

    def __init__(self, geometry, width, shapes):
        self.g = geometry
        self.width = width
        self.shapes = shapes
        self.i_max = width // geometry.step_x - 1
        self.j_max = geometry.height // geometry.step_y - 1
        self.licon_centres = {}
        self.diffusion_centres = {}
        self.diffusion = None
        self.moves = {}
        self.pins = {}

    def _inside(self, layer, rect):
        g = self.g
        margin = generator._snap_up(g.spacing[layer] / 2)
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
        """Return the routed nets that a shape would come too close to, or None if a fixed shape blocks it."""
        g = self.g
        if layer in ("licon", "mcon"):
            if not self._inside(layer, rect):
                return None
            return generator.conflicts(self.shapes, layer, rect, net, g.spacing[layer], merge=False)
        if not self._inside(layer, rect):
            return None
        if layer == "poly":
            for diff in ("ndiff", "pdiff"):
                if generator.conflicts(self.shapes, diff, rect, None, g.rule("poly_spacing_diff"), merge=False) is None:
                    return None
        return generator.conflicts(self.shapes, layer, rect, net, g.spacing[layer])

    def clear(self, layer, rect, net):
        return self.fits(layer, rect, net) == set()

    def wire(self, layer, a, b):
        return generator._hull(self.point(layer, *a), self.point(layer, *b))

    def via_ways(self, lower, i, j):
        """Return the ways to draw a via from lower to the layer above at (i, j).

        Each way is a list of parts, and each part a list of (layer, rect) options, one of
        which is drawn: the cut, then the lower and the upper landing.
        """
        g = self.g
        x, y = g.x(i), g.y(j)
        ways = []
        if lower == "diff":
            half = g.licon_half
            li_end = g.rule("li_enclosure_licon_end")
            li_point = self.point("li1", i, j)
            for yc in self._diffusion_centres(i, j):
                ways.append([
                    [("licon", Rect(x - half, yc - half, x + half, yc + half))],
                    [("li1", generator._hull(Rect(x - half - li_x, yc - half - li_y, x + half + li_x,
                                                  yc + half + li_y), li_point))
                     for li_x, li_y in ((0, li_end), (li_end, 0))],
                ])
        elif lower == "poly":
            half = g.licon_half
            side = g.rule("poly_enclosure_licon")
            end = g.rule("poly_enclosure_licon_end")
            li_end = g.rule("li_enclosure_licon_end")
            poly_point = self.point("poly", i, j)
            li_point = self.point("li1", i, j)
            for xc, yc in self._licon_centres(i, j):
                ways.append([
                    [("licon", Rect(xc - half, yc - half, xc + half, yc + half))],
                    [("poly", generator._hull(Rect(xc - half - poly_x, yc - half - poly_y, xc + half + poly_x,
                                                   yc + half + poly_y), poly_point))
                     for poly_x, poly_y in ((side, end), (end, side))],
                    [("li1", generator._hull(Rect(xc - half - li_x, yc - half - li_y, xc + half + li_x,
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
        """Return the (x, y) centres near (i, j) where a poly contact keeps clear of diffusion.

        The cut may slide along the column by up to a quarter step and across it by up to GATE_CONTACT_SHIFT, in 5 nm
        steps. It takes the point itself where that is clear, or else the nearest clear centre below and above it,
        and the nearest clear centre at each side.
        """
        key = (i, j)
        if key not in self.licon_centres:
            g = self.g
            x, y = g.x(i), g.y(j)
            half = g.licon_half
            rules_by_diff = (("ndiff", "poly_licon_spacing_diff"), ("pdiff", "poly_licon_spacing_pdiff"))

            def clear(dx, dy):
                cut = Rect(x + dx - half, y + dy - half, x + dx + half, y + dy + half)
                return self._inside("licon", cut) and all(
                    generator.conflicts(self.shapes, diff, cut, None, g.rule(rule), merge=False) is not None
                    for diff, rule in rules_by_diff)

            along = sorted(range(-(g.step_y // 4) // 5 * 5, g.step_y // 4 + 1, 5), key=lambda s: (abs(s), s))
            centres = []
            if clear(0, 0):
                centres.append((x, y))
            else:
                below = [dy for dy in along if dy < 0 and clear(0, dy)]
                above = [dy for dy in along if dy > 0 and clear(0, dy)]
                centres += [(x, y + dy) for dy in below[:1] + above[:1]]
            for side in (-1, 1):
                for dx in range(side * 5, side * (GATE_CONTACT_SHIFT + 5), side * 5):
                    dy = next((dy for dy in along if clear(dx, dy)), None)
                    if dy is not None:
                        centres.append((x + dx, y + dy))
                        break
            self.licon_centres[key] = centres
        return self.licon_centres[key]

    def _diffusion_centres(self, i, j):
        """Return the y centre nearest (i, j) where a licon keeps its enclosure inside the diffusion, or none.

        The cut may slide off the grid point by up to half a step, in 5 nm steps. The diffusion must enclose it by
        licon.5c across the column and by licon.5a along it.
        """
        key = (i, j)
        if key not in self.diffusion_centres:
            g = self.g
            if self.diffusion is None:
                self.diffusion = kdb.Region()
                for layer in ("ndiff", "pdiff"):
                    for rect, _, _ in self.shapes.items.get(layer, []):
                        self.diffusion.insert(kdb.Box(rect.x0, rect.y0, rect.x1, rect.y1))
                self.diffusion.merge()
            x, y = g.x(i), g.y(j)
            across = g.licon_half + g.rule("diff_enclosure_licon_end")
            along = g.licon_half + g.rule("diff_enclosure_licon")
            found = []
            for shift in sorted(range(-(g.step_y // 2) // 5 * 5, g.step_y // 2 + 1, 5), key=lambda s: (abs(s), s)):
                box = kdb.Box(x - across, y + shift - along, x + across, y + shift + along)
                if (self.diffusion & kdb.Region(box)).area() == box.area():
                    found = [y + shift]
                    break
            self.diffusion_centres[key] = found
        return self.diffusion_centres[key]

    def via(self, lower, i, j, net):
        """Return the first way of drawing a via at (i, j) that fits, as (layer, rect) shapes, or None."""
        for way in self.via_ways(lower, i, j):
            drawn = []
            for options in way:
                pick = next(((layer, rect) for layer, rect in options if self.clear(layer, rect, net)), None)
                if pick is None:
                    break
                drawn.append(pick)
            else:
                return drawn
        return None

    def vias(self, lower, i, j, net):
        """Return every way of drawing a via at (i, j) that fits, each as (layer, rect) shapes."""
        found = []
        for way in self.via_ways(lower, i, j):
            fitting = [[(layer, rect) for layer, rect in options if self.clear(layer, rect, net)] for options in way]
            found.extend(itertools.product(*fitting))
        return found

    def move(self, net, key):
        """Return the ways of drawing one move, each a tuple of shapes, or None where it can't be drawn.

        A wire has one way, and a via one for each cut position and landing that fits. The answer is kept.
        """
        found = self.moves.get((net, key), False)
        if found is not False:
            return found
        kind = key[0]
        if kind in CUT_LAYERS:
            lower = {"licon": "poly", "diffusion_licon": "diff", "mcon": "li1"}[kind]
            ways = self.vias(lower, key[1], key[2], net)
            found = tuple(tuple((layer, rect, net) for layer, rect in way) for way in ways) or None
        else:
            layer, i, j, along_x = key
            end = (i + 1, j) if along_x else (i, j + 1)
            rect = self.wire(layer, (i, j), end)
            found = (((layer, rect, net),),) if self.clear(layer, rect, net) else None
        self.moves[(net, key)] = found
        return found

    def pin_room(self, net, i, j):
        """Return the pin square and a kept-out met1 via at (i, j), or None."""
        key = (net, i, j)
        if key not in self.pins:
            square = self.point("li1", i, j)
            via = self.via("li1", i, j, net)
            if via is None or not self.clear("li1", square, net):
                self.pins[key] = None
            else:
                self.pins[key] = ((("li1", square, net),)
                                  + tuple((layer, rect, (KEEPOUT, net)) for layer, rect in via if layer != "li1"))
        return self.pins[key]

    def search(self, net, sources, targets, profile, penalty, sink=False, cuts=(), crowd=None):
        """Return the cheapest path from a source node to a target node, or to a pin point with sink.

        penalty maps a node to the history cost of entering it, and cuts holds the contacts of the
        net's tree so far, which a new contact keeps its spacing from. crowd, where given, multiplies
        each move's base and history by one plus its present factor times the other routes it comes
        too close to. Return (nodes, steps, shapes) or None.
        """
        g = self.g
        priced = {}

        def cheapest(key, ways):
            """Return the way of drawing a move that comes near the fewest other routes, with its factor."""
            if crowd is None:
                return ways[0], 0
            if key not in priced:
                factors = [(crowd.factor(way), index) for index, way in enumerate(ways)]
                factor, index = min(factors)
                priced[key] = (ways[index], factor)
            return priced[key]

        _, step_cost, via_cost, met1_open = profile
        targets = set(targets)
        least = min(min(costs) for costs in step_cost.values())
        target_points = sorted({(i, j) for _, i, j in targets})

        def estimate(node):
            if sink:
                return 0
            _, i, j = node
            return min(abs(i - ti) + abs(j - tj) for ti, tj in target_points) * least

        # Let a route reach diffusion only at its own net's strips
        strips = {node for node in itertools.chain(sources, targets) if node[0] == "diff"}

        order = itertools.count()
        frontier = []
        best = {}
        parent = {}
        for node in sorted(sources):
            best[node] = 0
            parent[node] = None
            heapq.heappush(frontier, (estimate(node), 0, next(order), node))
        while frontier:
            _, cost, _, node = heapq.heappop(frontier)
            if cost > best.get(node, math.inf):
                continue
            if node == SINK or (not sink and node in targets):
                return self._path(node, parent)
            layer, i, j = node
            moves = []
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)) if layer != "diff" else ():
                ni, nj = i + di, j + dj
                if not (1 <= ni <= self.i_max and 1 <= nj <= self.j_max):
                    continue
                if layer == "met1" and not met1_open:
                    continue
                key = (layer, min(i, ni), min(j, nj), di != 0)
                moves.append(((layer, ni, nj), step_cost[layer][0 if di else 1], key))
            for lower, upper, cut in CUTS:
                if layer not in (lower, upper) or (cut == "mcon" and not met1_open):
                    continue
                if lower == "diff" and layer == upper and ("diff", i, j) not in strips:
                    continue
                spot = (cut, i, j)
                moves.append(((upper if layer == lower else lower, i, j), via_cost[cut] + penalty.get(spot, 0), spot))
            for next_node, step, key in moves:
                base = step + penalty.get(next_node, 0)
                total = cost + base
                if total >= best.get(next_node, math.inf):
                    continue
                ways = self.move(net, key)
                if ways is None:
                    continue
                if cuts and len(key) == 3:
                    ways = [way for way in ways if self._cut_apart(way, cuts)]
                    if not ways:
                        continue
                drawn, factor = cheapest(key, ways)
                total = cost + base * (1 + factor)
                if total >= best.get(next_node, math.inf):
                    continue
                best[next_node] = total
                parent[next_node] = (node, drawn)
                heapq.heappush(frontier, (total + estimate(next_node), total, next(order), next_node))
            if sink and layer == "li1" and g.is_pin_point(i, j):
                drawn = self.pin_room(net, i, j)
                total = cost if drawn is None else cost + VIA_COST["mcon"] * (1 + cheapest(("pin", i, j), [drawn])[1])
                if drawn is not None and total < best.get(SINK, math.inf):
                    best[SINK] = total
                    parent[SINK] = (node, drawn)
                    heapq.heappush(frontier, (total, total, next(order), SINK))
        return None

    def _cut_apart(self, drawn, cuts):
        for layer, rect, _ in drawn:
            if layer in ("licon", "mcon"):
                space = self.g.spacing[layer]
                if any(other_layer == layer and other != rect and not _apart(rect, other, space)
                       for other_layer, other in cuts):
                    return False
        return True

    @staticmethod
    def _path(node, parent):
        nodes = []
        steps = []
        shapes = []
        while parent[node] is not None:
            previous, drawn = parent[node]
            shapes.extend(drawn)
            if node != SINK:
                nodes.append(node)
                steps.append((previous, node))
            node = previous
        nodes.append(node)
        return nodes[::-1], steps[::-1], shapes


class Crowd:
    """The current routes of the other nets, which weigh a move by the nets it comes too close to.

    Factors are kept until a route is placed or lifted.
    """

    def __init__(self, geometry, present):
        self.g = geometry
        self.present = present
        self.shapes = generator.Shapes()
        self.shapes.BUCKET = CROWD_BUCKET
        self.factors = {}

    def place(self, candidate):
        self.factors = {}
        for layer, rect, net in candidate.shapes:
            self.shapes.add(layer, rect, net, owner=candidate.net)

    def lift(self, net):
        self.factors = {}
        self.shapes.remove(net)

    def factor(self, drawn):
        """Return the present factor times the other nets that shapes come too close to."""
        found = self.factors.get(drawn)
        if found is not None:
            return found
        nets = set()
        for layer, rect, shape_net in drawn:
            net = generator._net_of(shape_net)
            space = self.g.spacing[layer]
            for other, other_net, owner in self.shapes.near(layer, rect, space):
                if generator._net_of(other_net) != net and not _apart(rect, other, space):
                    nets.add(owner)
        found = self.present * len(nets)
        self.factors[drawn] = found
        return found


# Candidates

def _terminal_groups(layout, net):
    return [sorted(set(group)) for group in layout.terminals.get(net, [])]


def routed_nets(layout):
    """Return the nets to route, sorted: every net with terminals, and every signal port."""
    nets = {net for net, groups in layout.terminals.items() if groups}
    for net in layout.circuit.ports:
        if net in (SUPPLY, GROUND) or net in BODIES:
            continue
        if not layout.terminals.get(net):
            raise LayoutError(f"port {net} reaches no device")
        nets.add(net)
    return sorted(nets)


def _is_port(layout, net):
    return net in layout.circuit.ports and net not in (SUPPLY, GROUND) and net not in BODIES


def _distance(a, b):
    return min(abs(p[1] - q[1]) + abs(p[2] - q[2]) for p in a for q in b)


def links(layout, nets):
    """Return one link for each net, which its tree joins."""
    return [Link(net, tuple(tuple(group) for group in _terminal_groups(layout, net)), _is_port(layout, net))
            for net in nets]


def route_link(search, link, profile, penalty, crowd=None):
    """Return one candidate tree of a link under a cost profile, node penalties and a crowd, or None.

    The tree reaches a pin point first, for a port, and then joins the other terminals nearest
    first, each from any node of the tree so far.
    """
    groups = [list(group) for group in link.groups]
    joined = set(groups[0])
    nodes, steps, shapes, pin = [], [], [], None

    # Reach a pin point that leaves room for a met1 via
    if link.port:
        found = search.search(link.net, joined, (), profile, penalty, sink=True, crowd=crowd)
        if found is None:
            return None
        path, path_steps, drawn = found
        pin = path[-1]
        nodes += path
        steps += path_steps
        shapes += drawn
        joined |= set(path)

    # Join the other terminals, nearest first
    rest = [group for group in groups[1:] if not joined & set(group)]
    while rest:
        rest.sort(key=lambda group: (_distance(group, sorted(joined)), group))
        group = rest.pop(0)
        cuts = [(layer, rect) for layer, rect, _ in shapes if layer in ("licon", "mcon")]
        found = search.search(link.net, joined, group, profile, penalty, cuts=cuts, crowd=crowd)
        if found is None:
            return None
        path, path_steps, drawn = found
        nodes += path
        steps += path_steps
        shapes += drawn
        joined |= set(path) | set(group)
        rest = [other for other in rest if not joined & set(other)]
    unique = sorted(set(shapes), key=_shape_key)
    if not _cuts_apart(search.g, unique):
        return None
    return Candidate(link.net, tuple(sorted(set(nodes))), tuple(sorted(set(steps))), tuple(unique), pin,
                     cost(link.net, steps))


def _busy(link):
    """Order links with most terminals and longest spans first."""
    columns = [node[1] for group in link.groups for node in group]
    return (-len(link.groups), -(max(columns) - min(columns)), link.net)


def cut_of(layer, other):
    """The via between two layers of a route step."""
    return next(cut for lower, upper, cut in CUTS if {lower, upper} == {layer, other})


def spots(candidate):
    """Return a route's wire nodes and via spots."""
    found = list(candidate.nodes)
    for (layer, i, j), (other, _, _) in candidate.steps:
        if layer != other:
            found.append((cut_of(layer, other), i, j))
    return found


def _cuts_apart(geometry, shapes):
    """Say whether a route's own contacts keep their spacing, since cuts never merge."""
    for layer in ("licon", "mcon"):
        cuts = [rect for shape_layer, rect, _ in shapes if shape_layer == layer]
        space = geometry.spacing[layer]
        for a, b in itertools.combinations(cuts, 2):
            if a != b and not _apart(a, b, space):
                return False
    return True


def _shape_key(shape):
    layer, rect, net = shape
    return (layer, rect.x0, rect.y0, rect.x1, rect.y1, str(net))


def cost(net, steps):
    """Return a route's cost in the selection: wire per layer and direction, vias, and the clock weight."""
    total = 0
    for (layer, i, j), (other, ni, nj) in steps:
        if layer != other:
            total += VIA_COST[cut_of(layer, other)]
        else:
            total += STEP_COST[layer][0 if i != ni else 1]
    return total * (CLOCK_WEIGHT if net in CLOCK_NETS else 1)


def reaches(geometry):
    """Return, per layer, the wire nodes and via spots that a shape on it can block, with their half size there."""
    g = geometry
    licon_poly = g.licon_half + max(g.rule("poly_enclosure_licon"), g.rule("poly_enclosure_licon_end"))
    licon_li1 = g.licon_half + g.rule("li_enclosure_licon_end")
    mcon_met1 = g.mcon_half + max(g.rule("met1_enclosure_mcon"), g.rule("met1_enclosure_mcon_end"))
    return {
        "poly": [("poly", g.half_width["poly"]), ("licon", licon_poly)],
        "li1": [("li1", g.li_half), ("licon", licon_li1), ("diffusion_licon", licon_li1), ("mcon", g.li_half)],
        "met1": [("met1", g.met1_half), ("mcon", mcon_met1)],
        "licon": [("licon", g.licon_half), ("diffusion_licon", g.licon_half)],
        "mcon": [("mcon", g.mcon_half)],
    }


def touch(geometry, width, candidate, cache):
    """Return the wire nodes and via spots where another net would break a spacing to a tree.

    A wire node is (layer, i, j) and a via spot (cut, i, j), each judged by the largest shape that a wire or via puts
    on the layer there. cache keeps the answer per tree.
    """
    key = (candidate.net, candidate.nodes, candidate.pin, candidate.shapes)
    if key not in cache:
        g = geometry
        i_max, j_max = width // g.step_x - 1, g.height // g.step_y - 1
        nodes, table = set(), reaches(g)
        for layer, rect, _ in candidate.shapes:
            for spot, half in table[layer]:
                reach = half + g.spacing[layer]
                i0 = max(1, (rect.x0 - reach) // g.step_x + 1)
                i1 = min(i_max, -(-(rect.x1 + reach) // g.step_x) - 1)
                j0 = max(1, (rect.y0 - reach) // g.step_y + 1)
                j1 = min(j_max, -(-(rect.y1 + reach) // g.step_y) - 1)
                for i in range(i0, i1 + 1):
                    for j in range(j0, j1 + 1):
                        nodes.add((spot, i, j))
        cache[key] = sorted(nodes)
    return cache[key]


# Conflicts

def conflict_pairs(geometry, candidates):
    """Return the index pairs of trees of different nets whose shapes break a spacing."""
    g = geometry
    owners = {}
    for index, candidate in enumerate(candidates):
        for layer, rect, net in candidate.shapes:
            owners.setdefault((layer, rect, generator._net_of(net)), []).append(index)
    size = 1000
    buckets = {}
    shapes = sorted(owners, key=lambda shape: (shape[0], shape[1].x0, shape[1].y0, shape[1].x1, shape[1].y1, shape[2]))
    for number, (layer, rect, net) in enumerate(shapes):
        for bx in range(rect.x0 // size, rect.x1 // size + 1):
            for by in range(rect.y0 // size, rect.y1 // size + 1):
                buckets.setdefault((layer, bx, by), []).append(number)
    pairs = set()
    for number, (layer, rect, net) in enumerate(shapes):
        space = g.spacing[layer]
        near = set()
        for bx in range((rect.x0 - space) // size, (rect.x1 + space) // size + 1):
            for by in range((rect.y0 - space) // size, (rect.y1 + space) // size + 1):
                near.update(buckets.get((layer, bx, by), ()))
        for other in sorted(near):
            if other < number:
                continue
            _, other_rect, other_net = shapes[other]
            if other_net == net or _apart(rect, other_rect, space):
                continue
            for a in owners[(layer, rect, net)]:
                for b in owners[shapes[other]]:
                    pairs.add((min(a, b), max(a, b)))
    return sorted(pairs)


def _apart(a, b, space):
    return b.x0 - a.x1 >= space or a.x0 - b.x1 >= space or b.y0 - a.y1 >= space or a.y0 - b.y1 >= space


def beside(net, routes, dynamic):
    """Return the extra cost of the nodes within BESIDE_STEPS of the routes that a net must keep away from.

    Clock wire keeps away from every dynamic net, and a dynamic net from clock wire.
    """
    if net in CLOCK_NETS:
        others = [route for other, route in sorted(routes.items()) if other in dynamic]
    elif net in dynamic:
        others = [route for other, route in sorted(routes.items()) if other in CLOCK_NETS]
    else:
        return {}
    found = {}
    for route in others:
        for layer, i, j in route.nodes:
            for di in range(-BESIDE_STEPS, BESIDE_STEPS + 1):
                for dj in range(-BESIDE_STEPS, BESIDE_STEPS + 1):
                    found[(layer, i + di, j + dj)] = BESIDE_COST
    return found


# Routing

def unreachable(layout):
    """Return the terminals that no path can join to their net's first terminal, or to a pin point.

    The search sees the fixed shapes only, so a terminal named here can't be routed in this placement.
    """
    search = PathSearch(layout.g, layout.width, layout.shapes)
    found = []
    for link in links(layout, routed_nets(layout)):
        first = link.groups[0]
        if link.port and search.search(link.net, first, (), profile(link.net), {}, sink=True) is None:
            found.append((link.net, first[0]))
        for group in link.groups[1:]:
            if search.search(link.net, first, group, profile(link.net), {}) is None:
                found.append((link.net, group[0]))
    return found


def profile(net):
    """The step and via costs of a net, three times the base for clock wire."""
    weight = CLOCK_WEIGHT if net in CLOCK_NETS else 1
    steps = {layer: tuple(weight * cost for cost in costs) for layer, costs in STEP_COST.items()}
    return (net, steps, {cut: weight * cost for cut, cost in VIA_COST.items()}, True)


def raise_history(history, geometry, width, first, second, cache):
    """Add HISTORY_STEP to the nodes and via spots of one tree that come too close to another."""
    near = set(touch(geometry, width, second, cache))
    for node in spots(first):
        if node in near:
            history[node] = history.get(node, 0) + HISTORY_STEP


def route(layout, iterations=None, log=print):
    """Route every net of a drawn layout by negotiated congestion; return None, or the reason it failed.

    Every iteration routes every net again in a fixed order, each against the present routes of the others and the
    history of the spots where nets clashed. The routing stops once no two nets clash, and fails after a count of
    iterations. On success the routes are drawn into the layout, with pins and area fill, and checked.
    """
    g = layout.g
    iterations = ITERATIONS if iterations is None else iterations
    blocked = unreachable(layout)
    if blocked:
        return "no path reaches " + ", ".join(f"{net} at {node}" for net, node in blocked)
    order = sorted(links(layout, routed_nets(layout)), key=_busy)
    dynamic = set(layout.circuit.dynamic)
    search = PathSearch(g, layout.width, layout.shapes)
    crowd = Crowd(g, 0)
    history, routes, cache = {}, {}, {}
    present = 0
    for iteration in range(1, iterations + 1):
        crowd.present = present

        # Route every net again against the others
        for link in order:
            crowd.lift(link.net)
            penalty = dict(history)
            for node, extra in beside(link.net, routes, dynamic).items():
                penalty[node] = penalty.get(node, 0) + extra
            candidate = route_link(search, link, profile(link.net), penalty, crowd)

            # Keep a net's last route where the new tree breaks its own contact spacing
            if candidate is None and link.net not in routes:
                return f"{link.net} found no path in iteration {iteration}"
            routes[link.net] = candidate or routes[link.net]
            crowd.place(routes[link.net])

        # Stop once no two nets clash, or raise the history where they do
        chosen = [routes[link.net] for link in order]
        clashes = conflict_pairs(g, chosen)
        if not clashes:
            log(f"router: every net apart after {iteration} iterations")
            draw(layout, chosen)
            added = add_licons(layout)
            check(layout, chosen)
            generator._check_widths(layout)
            generator._check_contacts(layout)
            layout.selection = {"router_iterations": iteration, "licons": added}
            return None
        for a, b in clashes:
            raise_history(history, g, layout.width, chosen[a], chosen[b], cache)
            raise_history(history, g, layout.width, chosen[b], chosen[a], cache)
        present = PRESENT_FIRST if iteration == 1 else present * PRESENT_RATIO
    pairs = sorted({tuple(sorted((chosen[a].net, chosen[b].net))) for a, b in clashes})
    return f"nets still clash after {iterations} iterations: " + ", ".join(f"{a} and {b}" for a, b in pairs)


def draw(layout, chosen):
    """Draw the chosen routes into the layout, with their pins, and fill short pieces to their least area."""
    for candidate in sorted(chosen, key=lambda candidate: candidate.net):
        for layer, rect, net in candidate.shapes:
            layout.shapes.add(layer, rect, net, owner=candidate.net)
        if candidate.pin is not None:
            layout.pins[candidate.net] = candidate.pin
    search = PathSearch(layout.g, layout.width, layout.shapes)
    g = layout.g
    for layer, rule in (("li1", "li_area"), ("met1", "met1_area")):
        least = g.rule(rule)
        for net, polygon in generator._merged(layout, layer):
            if polygon.area() * 1e6 >= least - 1e-3:
                continue
            (x0, y0), (x1, y1) = ((round(v * 1000) for v in corner) for corner in polygon.bounding_box())
            tall = generator._snap_up(least / (x1 - x0))
            wide = generator._snap_up(least / (y1 - y0))
            for rect in (Rect(x0, y0, x1, y0 + tall), Rect(x0, y1 - tall, x1, y1),
                         Rect(x0, y0, x0 + wide, y1), Rect(x1 - wide, y0, x1, y1)):
                if search.clear(layer, rect, net):
                    layout.shapes.add(layer, rect, net, owner=net)
                    break
    generator._check_areas(layout)


def add_licons(layout):
    """Add a second and third licon on each diffusion node wherever the finished layout leaves room.

    A new licon sits one licon pitch along the column from one of the node's licons, inside the diffusion by its
    enclosures, a licon spacing from every other cut, clear of gate poly by licon.11 and of poly contacts by their npc
    keep-out, and its net's li1 grows along the column to cover it by li.5. Return the licons of each node, keyed
    by net and column centre.
    """
    g = layout.g
    search = PathSearch(g, layout.width, layout.shapes)
    pitch = g.licon + g.spacing["licon"]
    end = g.rule("li_enclosure_licon_end")
    keep = g.rule("npc_enclosure_licon") + g.rule("npc_spacing_diff_licon")
    poly = [rect for rect, _, _ in layout.shapes.items.get("poly", [])]
    on_poly = [rect for rect, _, _ in layout.shapes.items.get("licon", [])
               if any(not _apart(rect, gate, 0) for gate in poly)]

    def inside(cut):
        box = kdb.Box(cut.x0 - g.rule("diff_enclosure_licon_end"), cut.y0 - g.rule("diff_enclosure_licon"),
                      cut.x1 + g.rule("diff_enclosure_licon_end"), cut.y1 + g.rule("diff_enclosure_licon"))
        search._diffusion_centres(0, 0)
        return (search.diffusion & kdb.Region(box)).area() == box.area()

    def clear(layer, rect, net, spacing, merge):
        return generator.conflicts(layout.shapes, layer, rect, net, spacing, merge) == set()

    # Group the diffusion licons of each node
    nodes = {}
    for rect, net, owner in sorted(layout.shapes.items.get("licon", []), key=lambda item: (item[0].x0, item[0].y0, str(item[1]))):
        if rect not in on_poly and inside(rect):
            nodes.setdefault((generator._net_of(net), rect.x0), []).append(rect)

    # Step away from each node's licons, nearest first
    added = {}
    for (net, x0), cuts in sorted(nodes.items(), key=lambda item: (str(item[0][0]), item[0][1])):
        for distance in (1, 2):
            for cut in list(cuts):
                for sense in (-1, 1):
                    if len(cuts) >= LICONS_PER_NODE:
                        break
                    dy = sense * distance * pitch
                    new = Rect(cut.x0, cut.y0 + dy, cut.x1, cut.y1 + dy)
                    cover = generator._hull(Rect(cut.x0, cut.y0 - end, cut.x1, cut.y1 + end),
                                            Rect(new.x0, new.y0 - end, new.x1, new.y1 + end))
                    if (new in cuts or not inside(new) or not clear("licon", new, net, g.spacing["licon"], False)
                            or not clear("poly", new, None, g.rule("licon_spacing_gate"), False)
                            or any(not _apart(new, other, keep) for other in on_poly)
                            or not clear("li1", cover, net, g.spacing["li1"], True)):
                        continue
                    layout.shapes.add("licon", new, net, owner=net)
                    layout.shapes.add("li1", cover, net, owner=net)
                    cuts.append(new)
        added[f"{net} at {(x0 + g.licon_half) / 1000:.3f} um"] = len(cuts)
    return added


# Routing checker

def check(layout, chosen):
    """Refuse a routing with a net not connected, a grid node of two nets, or a spacing broken.

    The check reads the terminals, each route's steps and pin, and every drawn shape, and draws
    each wire again from its steps, so that a step without its shape still counts.
    """
    g = layout.g
    owner = {}
    steps = {}
    pins = {}
    for candidate in chosen:
        steps.setdefault(candidate.net, []).extend(candidate.steps)
        if candidate.pin is not None:
            if candidate.net in pins:
                raise RoutingError(f"{candidate.net} has two pins")
            pins[candidate.net] = candidate.pin

    # Check each net's steps and connection
    for net in routed_nets(layout):
        terminals = _terminal_groups(layout, net)
        links = {}
        for a, b in steps.get(net, ()):
            (layer, i, j), (other, ni, nj) = a, b
            same = layer == other and abs(i - ni) + abs(j - nj) == 1
            via = (i, j) == (ni, nj) and {layer, other} in ({"poly", "li1"}, {"diff", "li1"}, {"li1", "met1"})
            if not (same or via):
                raise RoutingError(f"{net}: step {a} to {b} is neither a grid step nor a via")
            links.setdefault(a, set()).add(b)
            links.setdefault(b, set()).add(a)

        # Join each terminal's nodes, which its fixed shape connects
        for group in terminals:
            for a, b in zip(group, group[1:]):
                links.setdefault(a, set()).add(b)
                links.setdefault(b, set()).add(a)
        start = terminals[0][0]
        reached = {start}
        queue = [start]
        while queue:
            node = queue.pop()
            for other in sorted(links.get(node, ())):
                if other not in reached:
                    reached.add(other)
                    queue.append(other)
        for group in terminals:
            if not reached & set(group):
                raise RoutingError(f"{net}: terminal at {group[0]} is not connected")
        if _is_port(layout, net) and pins.get(net) not in reached:
            raise RoutingError(f"{net}: pin {pins.get(net)} is not connected")
        for node in sorted(reached):
            if node in owner and owner[node] != net:
                raise RoutingError(f"grid node {node} belongs to {owner[node]} and {net}")
            owner[node] = net
    for net, groups in sorted(layout.terminals.items()):
        for group in groups:
            for node in group:
                if owner.setdefault(node, net) != net:
                    raise RoutingError(f"grid node {node} belongs to {owner[node]} and terminal {net}")

    # Draw each wire again and gather every shape with its net
    shapes = []
    for layer, entries in sorted(layout.shapes.items.items()):
        if layer in ("ndiff", "pdiff"):
            continue
        for rect, net, routed in entries:
            shapes.append((layer, rect, generator._net_of(net)))
    for net, net_steps in sorted(steps.items()):
        for (layer, i, j), (other, ni, nj) in net_steps:
            if layer == other:
                half = g.half_width[layer]
                shapes.append((layer, Rect(g.x(min(i, ni)) - half, g.y(min(j, nj)) - half,
                                           g.x(max(i, ni)) + half, g.y(max(j, nj)) + half), net))

    # Check the spacing of every pair of shapes of different nets
    by_layer = {}
    for layer, rect, net in shapes:
        by_layer.setdefault(layer, []).append((rect.x0, rect.y0, rect.x1, rect.y1, net))
    for layer, entries in sorted(by_layer.items()):
        space = g.spacing[layer]
        entries.sort(key=lambda entry: (entry[0], entry[1], entry[2], entry[3], str(entry[4])))
        for index, (x0, y0, x1, y1, net) in enumerate(entries):
            for ox0, oy0, ox1, oy1, other in entries[index + 1:]:
                if ox0 - x1 >= space:
                    break
                if other is None or net is None or (other == net and layer not in ("licon", "mcon")):
                    continue
                if other == net and (x0, y0, x1, y1) == (ox0, oy0, ox1, oy1):
                    continue
                if x0 - ox1 < space and oy0 - y1 < space and y0 - oy1 < space:
                    raise RoutingError(f"{layer} of {net} and {other} closer than {space} nm near "
                                       f"({x0 / 1000:.3f}, {y0 / 1000:.3f}) um")
