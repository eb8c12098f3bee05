"""Route selection on CP-SAT"""

import dataclasses
import hashlib
import heapq
import itertools
import math
import random

from ortools.sat.python import cp_model

from anshift import generator
from anshift.generator import BODIES, GROUND, KEEPOUT, SUPPLY, LayoutError, Rect

# Costs per grid step (along x, along y) and per via
# Horizontal li1 costs more than horizontal met1 so that li1 stays free for gate contacts.
STEP_COST = {"poly": (4, 4), "li1": (6, 2), "met1": (2, 3)}
VIA_COST = {"licon": 4, "mcon": 4}
CUTS = (("poly", "li1", "licon"), ("li1", "met1", "mcon"))

# Cost profiles of the candidate runs: step costs, via costs, and whether met1 is open
PROFILES = [
    ("base", STEP_COST, VIA_COST, True),
    ("li1", {"poly": (4, 4), "li1": (3, 2), "met1": (6, 6)}, VIA_COST, True),
    ("no met1", STEP_COST, VIA_COST, False),
    ("met1", {"poly": (6, 6), "li1": (8, 3), "met1": (1, 2)}, {"licon": 3, "mcon": 2}, True),
    ("poly", {"poly": (2, 2), "li1": (6, 3), "met1": (3, 3)}, {"licon": 3, "mcon": 6}, True),
    ("few vias", STEP_COST, {"licon": 12, "mcon": 12}, True),
]

# Negotiated congestion: the penalty on a node that another net uses, per pass
PRESENT_COST = (0, 8, 64, 400)
HISTORY_COST = 10

# Rip-up: cost per net in the way, and routes per run
RIPUP_COST = 40
RIPUP_LIMIT = 120

# Seeded cost noise, per grid node
NOISE_RUNS = 1
NOISE_COST = 6
SEED = 1

# Rounds of new candidates for nets that a relaxed solve leaves out, and their cost per node taken
ROUNDS = 2
SELECTED_COST = 30
REPAIR_DEPTH = 2

# Extra cost per node of a net's first tree when a second tree of the net is sought
ASIDE_COST = 20

# Weigh clock wire, and clock wire beside a dynamic net, in the selection
CLOCK_NETS = ("CLK",)
CLOCK_WEIGHT = 3
BESIDE_STEPS = 2
BESIDE_COST = 12

# Trees per net that the selection chooses from
CANDIDATES_PER_NET = 40

# Bucket size of the crowd's spatial index, in nm
CROWD_BUCKET = 500

# Solver limits, in CP-SAT's deterministic time, one worker, fixed seed
DETERMINISTIC_TIME = 30.0
SOLVER_SEED = 1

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
                    [("poly", generator._hull(Rect(x - half - poly_x, yc - half - poly_y, x + half + poly_x,
                                                   yc + half + poly_y), poly_point))
                     for poly_x, poly_y in ((side, end), (end, side))],
                    [("li1", generator._hull(Rect(x - half - li_x, yc - half - li_y, x + half + li_x,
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
        the point itself or else the nearest clear centre on each side.
        """
        key = (i, j)
        if key not in self.licon_centres:
            g = self.g
            x, y = g.x(i), g.y(j)
            half = g.licon_half
            centres = []
            for shift in sorted(range(-(g.step_y // 4) // 5 * 5, g.step_y // 4 + 1, 5), key=lambda s: (abs(s), s)):
                cut = Rect(x - half, y + shift - half, x + half, y + shift + half)
                if not self._inside("licon", cut):
                    continue
                rules_by_diff = (("ndiff", "poly_licon_spacing_diff"), ("pdiff", "poly_licon_spacing_pdiff"))
                if all(generator.conflicts(self.shapes, diff, cut, None, g.rule(rule), merge=False) is not None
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
        if kind in ("licon", "mcon"):
            lower = "poly" if kind == "licon" else "li1"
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

        penalty maps a node to the extra cost of entering it, and cuts holds the contacts of the
        net's tree so far, which a new contact keeps its spacing from. crowd, where given, prices
        each move by the other routes it comes too close to. Return (nodes, steps, shapes) or None.
        """
        g = self.g
        priced = {}

        def cheapest(key, ways):
            """Return the way of drawing a move that comes near the fewest other routes, with its price."""
            if crowd is None:
                return ways[0], 0
            if key not in priced:
                prices = [(crowd.price(way), index) for index, way in enumerate(ways)]
                price, index = min(prices)
                priced[key] = (ways[index], price)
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
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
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
                spot = (cut, i, j)
                moves.append(((upper if layer == lower else lower, i, j), via_cost[cut] + penalty.get(spot, 0), spot))
            for next_node, step, key in moves:
                total = cost + step + penalty.get(next_node, 0)
                if total >= best.get(next_node, math.inf):
                    continue
                ways = self.move(net, key)
                if ways is None:
                    continue
                if cuts and len(key) == 3:
                    ways = [way for way in ways if self._cut_apart(way, cuts)]
                    if not ways:
                        continue
                drawn, price = cheapest(key, ways)
                total += price
                if total >= best.get(next_node, math.inf):
                    continue
                best[next_node] = total
                parent[next_node] = (node, drawn)
                heapq.heappush(frontier, (total + estimate(next_node), total, next(order), next_node))
            if sink and layer == "li1" and g.is_pin_point(i, j):
                drawn = self.pin_room(net, i, j)
                total = cost if drawn is None else cost + cheapest(("pin", i, j), [drawn])[1]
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
    """The current routes of the other links, which price a move by the nets it comes too close to.

    Prices are kept until a route is placed or lifted.
    """

    def __init__(self, geometry, present):
        self.g = geometry
        self.present = present
        self.shapes = generator.Shapes()
        self.shapes.BUCKET = CROWD_BUCKET
        self.prices = {}

    def place(self, candidate):
        self.prices = {}
        for layer, rect, net in candidate.shapes:
            self.shapes.add(layer, rect, net, owner=candidate.net)

    def lift(self, net):
        self.prices = {}
        self.shapes.remove(net)

    def price(self, drawn):
        """Return the present cost of drawing shapes: the cost per other net that they come too close to."""
        found = self.prices.get(drawn)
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
        self.prices[drawn] = found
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


def spots(candidate):
    """Return a route's wire nodes and via spots."""
    found = list(candidate.nodes)
    for (layer, i, j), (other, _, _) in candidate.steps:
        if layer != other:
            found.append(("licon" if "poly" in (layer, other) else "mcon", i, j))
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
            total += VIA_COST["licon" if "poly" in (layer, other) else "mcon"]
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
        "li1": [("li1", g.li_half), ("licon", licon_li1), ("mcon", g.li_half)],
        "met1": [("met1", g.met1_half), ("mcon", mcon_met1)],
        "licon": [("licon", g.licon_half)],
        "mcon": [("mcon", g.mcon_half)],
    }


class Generator:
    """Candidate trees for every net of a drawn layout."""

    def __init__(self, layout, nets):
        self.layout = layout
        self.g = layout.g
        self.links = links(layout, nets)
        self.search = PathSearch(layout.g, layout.width, layout.shapes)
        self.by_net = {link.net: link for link in self.links}
        self.found = {link.net: {} for link in self.links}
        self.touched = {}
        self.reaches = reaches(layout.g)
        self.full = 0
        self.apart = set()
        self.made = set()
        self.runs = 0

    def add(self, candidate, around=False):
        """Keep a new tree; return 1 if it is new. A tree made around a selection is marked so."""
        if candidate is None:
            return 0
        kept = self.found[candidate.net]
        key = (candidate.nodes, candidate.pin, tuple(_shape_key(shape) for shape in candidate.shapes))
        if around:
            self.made.add((candidate.net, key))
        if key in kept:
            return 0
        kept[key] = candidate
        return 1

    def _route(self, search, link, profile, penalty, crowd=None):
        self.runs += 1
        return route_link(search, link, profile, penalty, crowd)

    def touch(self, candidate):
        """Return the wire nodes and via spots where another net would break a spacing to this tree.

        A wire node is (layer, i, j) and a via spot (cut, i, j), each judged by the largest shape
        that a wire or via puts on the layer there.
        """
        key = (candidate.net, candidate.nodes, candidate.pin, len(candidate.shapes))
        if key not in self.touched:
            g = self.g
            nodes = set()
            for layer, rect, _ in candidate.shapes:
                for spot, half in self.reaches[layer]:
                    reach = half + g.spacing[layer]
                    i0 = max(1, (rect.x0 - reach) // g.step_x + 1)
                    i1 = min(self.search.i_max, -(-(rect.x1 + reach) // g.step_x) - 1)
                    j0 = max(1, (rect.y0 - reach) // g.step_y + 1)
                    j1 = min(self.search.j_max, -(-(rect.y1 + reach) // g.step_y) - 1)
                    for i in range(i0, i1 + 1):
                        for j in range(j0, j1 + 1):
                            nodes.add((spot, i, j))
            self.touched[key] = sorted(nodes)
        return self.touched[key]

    def _raise(self, history, first, second):
        """Raise the cost of the nodes and via spots of one tree that come near another."""
        near = set(self.touch(second))
        for node in spots(first):
            if node in near:
                history[node] = history.get(node, 0) + HISTORY_COST

    def negotiate(self, profile, seed=None):
        """Route every net in turn under a profile, with growing costs where trees of different nets meet.

        Each tree found is kept, and so is a second tree of the net that avoids the first.
        """
        history = {}
        if seed is not None:
            rng = random.Random(seed)
            for layer in ("poly", "li1", "met1"):
                for i in range(1, self.search.i_max + 1):
                    for j in range(1, self.search.j_max + 1):
                        history[(layer, i, j)] = rng.randrange(NOISE_COST + 1)
        routes = {}
        crowd = Crowd(self.g, 0)
        for present in PRESENT_COST:
            crowd.present = present
            for link in self.links:
                if link.net in routes:
                    crowd.lift(link.net)
                candidate = self._route(self.search, link, profile, history, crowd)
                if candidate is None:
                    routes.pop(link.net, None)
                    continue
                routes[link.net] = candidate
                self.add(candidate)

                # Keep a second tree that avoids the first
                apart = dict(history)
                for node in candidate.nodes:
                    apart[node] = apart.get(node, 0) + ASIDE_COST
                self.add(self._route(self.search, link, profile, apart, crowd))
                crowd.place(candidate)

            # Raise the cost where trees still meet
            ordered = [routes[net] for net in sorted(routes)]
            clashes = conflict_pairs(self.g, ordered)
            if len(routes) == len(self.links) and not clashes:
                self.full += 1
                self.apart.update((route.net, route.shapes) for route in ordered)
                return
            for a, b in clashes:
                self._raise(history, ordered[a], ordered[b])
                self._raise(history, ordered[b], ordered[a])

    def ripup(self, profile, limit):
        """Route nets one at a time, taking the room of the trees in the way and routing those again.

        Return True when every net stands apart from the others within limit trees.
        """
        history = {}
        routes = {}
        crowd = Crowd(self.g, RIPUP_COST)
        queue = [link.net for link in sorted(self.links, key=_busy)]
        for _ in range(limit):
            if not queue:
                self.full += 1
                self.apart.update((route.net, route.shapes) for route in routes.values())
                return True
            net = queue.pop(0)
            candidate = self._route(self.search, self.by_net[net], profile, history, crowd)
            if candidate is None:
                queue.append(net)
                continue
            self.add(candidate)
            for other in sorted(routes):
                if conflict_pairs(self.g, [routes[other], candidate]):
                    self._raise(history, candidate, routes[other])
                    crowd.lift(other)
                    del routes[other]
                    queue.append(other)
            routes[net] = candidate
            crowd.place(candidate)
        return not queue

    def around(self, selection, left_out):
        """Make new trees for the nets left out, and new trees for the chosen nets they run into.

        A left-out net is routed against the partial selection at a cost per node it takes. Each
        chosen net that the new tree runs into is routed again with the new tree and the rest
        of the selection drawn, and then with only the new tree drawn, one level deeper.
        """
        penalty = self._penalty(selection)
        made = 0
        for link in left_out:
            for profile in PROFILES:
                candidate = self._route(self.search, link, profile, penalty)
                if candidate is None:
                    continue
                made += self.add(candidate, around=True)
                made += self._repair(selection, [candidate], profile, REPAIR_DEPTH)
        return made

    def _repair(self, selection, fixed, profile, depth):
        """Route the chosen nets that the fixed trees run into, around them; return the new trees."""
        made = 0
        hit = [chosen for chosen in selection if any(conflict_pairs(self.g, [chosen, new]) for new in fixed)]
        for other in hit:
            link = self.by_net[other.net]
            rest = [chosen for chosen in selection if chosen is not other]
            candidate = self._route(self._blocked(fixed + rest), link, profile, {})
            made += self.add(candidate, around=True)
            if candidate is not None or depth == 0:
                continue
            candidate = self._route(self._blocked(fixed), link, profile, self._penalty(rest))
            if candidate is None:
                continue
            made += self.add(candidate, around=True)
            made += self._repair(rest, fixed + [candidate], profile, depth - 1)
        return made

    def _blocked(self, routes):
        """Return a path search in which the given trees are drawn like fixed shapes."""
        shapes = generator.Shapes()
        for layer, entries in sorted(self.layout.shapes.items.items()):
            for rect, net, owner in entries:
                shapes.add(layer, rect, net, owner)
        for candidate in routes:
            for layer, rect, net in candidate.shapes:
                shapes.add(layer, rect, net)
        return PathSearch(self.g, self.layout.width, shapes)

    def _penalty(self, routes):
        penalty = {}
        for candidate in routes:
            for node in self.touch(candidate):
                penalty[node] = SELECTED_COST
        return penalty

    def candidates(self):
        """Return each net's trees in a fixed order.

        Trees of routings with every net apart come first, then every tree made around a
        selection, then the cheapest others up to CANDIDATES_PER_NET. The trees made around a
        selection stay whatever their cost, since they are the detours that the rounds are for.
        """
        found = {}
        for net, kept in sorted(self.found.items()):
            entries = sorted(kept)
            first = [kept[entry] for entry in entries if (net, kept[entry].shapes) in self.apart]
            made = [kept[entry] for entry in entries
                    if (net, entry) in self.made and (net, kept[entry].shapes) not in self.apart]
            rest = sorted((kept[entry] for entry in entries
                           if (net, kept[entry].shapes) not in self.apart and (net, entry) not in self.made),
                          key=lambda route: (route.cost, route.nodes, tuple(_shape_key(shape) for shape in route.shapes)))
            found[net] = first + made + rest[:max(0, CANDIDATES_PER_NET - len(first))]
        return found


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


def beside(candidates, dynamic):
    """Return (clock index, dynamic index, count) for clock routes within reach of a dynamic net's route."""
    reach = [(di, dj) for di in range(-BESIDE_STEPS, BESIDE_STEPS + 1) for dj in range(-BESIDE_STEPS, BESIDE_STEPS + 1)]
    near = {}
    for index, candidate in enumerate(candidates):
        if candidate.net in CLOCK_NETS:
            near[index] = {(layer, i + di, j + dj) for layer, i, j in candidate.nodes for di, dj in reach}
    found = []
    for index, candidate in enumerate(candidates):
        if candidate.net not in dynamic:
            continue
        for clock_index, zone in sorted(near.items()):
            count = sum(1 for node in candidate.nodes if node in zone)
            if count:
                found.append((clock_index, index, count))
    return found


# Selection

@dataclasses.dataclass
class Selection:
    status: str
    chosen: list         # trees, one per routed net
    left_out: list       # links of the nets with no tree chosen
    model: str = ""      # SHA-256 of the CP-SAT model
    cost: int = 0


def select(geometry, links, by_net, dynamic, relaxed=False, limit=None):
    """Pick one tree per net with no conflicting pair, at least cost; relaxed routes as many nets as it can."""
    keys = [link.net for link in links]
    if not relaxed and any(not by_net[key] for key in keys):
        return Selection("no candidate", [], [link for link in links if not by_net[link.net]])
    candidates = [candidate for key in keys for candidate in by_net[key]]
    model = cp_model.CpModel()
    chosen = [model.NewBoolVar(f"c{index}") for index in range(len(candidates))]
    start = 0
    for key in keys:
        group = chosen[start:start + len(by_net[key])]
        start += len(by_net[key])
        if relaxed:
            model.AddAtMostOne(group)
        else:
            model.AddExactlyOne(group)
    for a, b in conflict_pairs(geometry, candidates):
        model.AddBoolOr([chosen[a].Not(), chosen[b].Not()])
    terms = [candidate.cost * chosen[index] for index, candidate in enumerate(candidates)]
    for a, b, count in beside(candidates, dynamic):
        both = model.NewBoolVar(f"b{a}_{b}")
        model.AddBoolOr([chosen[a].Not(), chosen[b].Not(), both])
        terms.append(BESIDE_COST * count * both)
    if relaxed:
        weight = sum(candidate.cost for candidate in candidates) + 1
        terms.append(-weight * sum(chosen))
    model.Minimize(sum(terms))
    digest = hashlib.sha256(str(model.Proto()).encode()).hexdigest()
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SOLVER_SEED
    solver.parameters.max_deterministic_time = DETERMINISTIC_TIME if limit is None else limit
    status = solver.Solve(model)
    name = solver.StatusName(status)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return Selection(name, [], list(links), digest)
    picked = [candidate for index, candidate in enumerate(candidates) if solver.Value(chosen[index])]
    routed = {candidate.net for candidate in picked}
    return Selection(name, picked, [link for link in links if link.net not in routed], digest,
                     round(solver.ObjectiveValue()))


def unreachable(layout):
    """Return the terminals that no path can join to their net's first terminal, or to a pin point.

    The search sees the fixed shapes only, so a terminal named here can't be routed in this placement.
    """
    search = PathSearch(layout.g, layout.width, layout.shapes)
    found = []
    for link in links(layout, routed_nets(layout)):
        first = link.groups[0]
        if link.port and search.search(link.net, first, (), PROFILES[0], {}, sink=True) is None:
            found.append((link.net, first[0]))
        for group in link.groups[1:]:
            if search.search(link.net, first, group, PROFILES[0], {}) is None:
                found.append((link.net, group[0]))
    return found


def route(layout, limit=None, rounds=ROUNDS, log=print):
    """Route every net of a drawn layout by route selection; return None, or the reason it failed.

    On success the chosen routes are drawn into the layout, with pins and area fill, and checked.
    """
    nets = routed_nets(layout)
    dynamic = set(layout.circuit.dynamic)
    blocked = unreachable(layout)
    if blocked:
        return "no path reaches " + ", ".join(f"{net} at {node}" for net, node in blocked)
    maker = Generator(layout, nets)
    for profile in PROFILES:
        if maker.ripup(profile, RIPUP_LIMIT):
            break
    for profile in PROFILES:
        maker.negotiate(profile)
    for seed in range(SEED, SEED + NOISE_RUNS):
        maker.negotiate(PROFILES[0], seed=seed)
    log(f"router: {maker.runs} runs, {maker.full} routings with every net apart")
    for round_number in range(rounds + 1):
        by_net = maker.candidates()
        count = sum(len(found) for found in by_net.values())
        selection = select(layout.g, maker.links, by_net, dynamic, limit=limit)
        log(f"router: round {round_number}, {count} candidates for {len(maker.links)} nets, {selection.status}")
        if selection.chosen and not selection.left_out:
            draw(layout, selection.chosen)
            check(layout, selection.chosen)
            layout.selection = {"router_status": selection.status, "router_cost": selection.cost,
                                "router_candidates": count, "router_model_sha256": selection.model}
            return None
        if round_number == rounds:
            break
        partial = select(layout.g, maker.links, by_net, dynamic, relaxed=True, limit=limit)
        if partial.status not in ("OPTIMAL", "FEASIBLE"):
            return f"the relaxed selection found nothing ({partial.status})"
        made = maker.around(partial.chosen, partial.left_out)
        log(f"router: left out {' '.join(_names(partial.left_out))}, {made} new candidates")
    partial = select(layout.g, maker.links, by_net, dynamic, relaxed=True, limit=limit)
    return (f"no selection after {rounds} rounds ({selection.status}; the relaxed selection "
            f"leaves out {' '.join(_names(partial.left_out)) or 'nothing'})")


def _names(left_out):
    return [link.net for link in left_out]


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
            via = (i, j) == (ni, nj) and {layer, other} in ({"poly", "li1"}, {"li1", "met1"})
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
