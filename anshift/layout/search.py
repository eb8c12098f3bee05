"""Path search on the routing grid"""

import dataclasses
import heapq
import itertools
import math

import klayout.db as kdb

from anshift.layout.geometry import BODIES, GROUND, KEEPOUT, SUPPLY, LayoutError, Rect, _hull, _snap_up, conflicts

# Costs per grid step (along x, along y) and per via
# Horizontal li1 costs more than horizontal met1 so that li1 stays free for gate contacts.
STEP_COST = {"poly": (4, 4), "li1": (6, 2), "met1": (2, 3)}
# A diffusion contact is a licon that a route may draw at any grid node of its net's diffusion strip.
VIA_COST = {"licon": 4, "diffusion_licon": 4, "mcon": 4}
CUTS = (("poly", "li1", "licon"), ("diff", "li1", "diffusion_licon"), ("li1", "met1", "mcon"))
CUT_LAYERS = {"licon": "licon", "diffusion_licon": "licon", "mcon": "mcon"}

# Largest shift of a gate contact across its column, in nm
GATE_CONTACT_SHIFT = 40

# Weigh clock wire, and clock wire within two grid steps of a dynamic net
CLOCK_NETS = ("CLK",)
CLOCK_WEIGHT = 3
BESIDE_STEPS = 2
BESIDE_COST = 12

SINK = ("sink", 0, 0)


@dataclasses.dataclass(frozen=True)
class Link:
    """What one net's tree joins: its terminals, and a pin point for a port."""
    net: str
    groups: tuple
    port: bool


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
        """Return the routed nets that a shape would come too close to, or None if a fixed shape blocks it."""
        g = self.g
        if layer in ("licon", "mcon"):
            if not self._inside(layer, rect):
                return None
            return conflicts(self.shapes, layer, rect, net, g.spacing[layer], merge=False)
        if not self._inside(layer, rect):
            return None
        if layer == "poly":
            for diff in ("ndiff", "pdiff"):
                if conflicts(self.shapes, diff, rect, None, g.rule("poly_spacing_diff"), merge=False) is None:
                    return None
        return conflicts(self.shapes, layer, rect, net, g.spacing[layer])

    def clear(self, layer, rect, net):
        return self.fits(layer, rect, net) == set()

    def wire(self, layer, a, b):
        return _hull(self.point(layer, *a), self.point(layer, *b))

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
                    [("li1", _hull(Rect(x - half - li_x, yc - half - li_y, x + half + li_x,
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
                    [("poly", _hull(Rect(xc - half - poly_x, yc - half - poly_y, xc + half + poly_x,
                                         yc + half + poly_y), poly_point))
                     for poly_x, poly_y in ((side, end), (end, side))],
                    [("li1", _hull(Rect(xc - half - li_x, yc - half - li_y, xc + half + li_x,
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
                    conflicts(self.shapes, diff, cut, None, g.rule(rule), merge=False) is not None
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

    def encloses_licon(self, cut):
        """Say whether the diffusion encloses a licon cut by licon.5c across its column and licon.5a along it."""
        g = self.g
        if self.diffusion is None:
            self.diffusion = kdb.Region()
            for layer in ("ndiff", "pdiff"):
                for rect, _, _ in self.shapes.items.get(layer, []):
                    self.diffusion.insert(kdb.Box(rect.x0, rect.y0, rect.x1, rect.y1))
            self.diffusion.merge()
        across, along = g.rule("diff_enclosure_licon_end"), g.rule("diff_enclosure_licon")
        box = kdb.Box(cut.x0 - across, cut.y0 - along, cut.x1 + across, cut.y1 + along)
        return (self.diffusion & kdb.Region(box)).area() == box.area()

    def _diffusion_centres(self, i, j):
        """Return the y centre nearest (i, j) where the diffusion encloses a licon, or none.

        The cut may slide off the grid point by up to half a step, in 5 nm steps.
        """
        key = (i, j)
        if key not in self.diffusion_centres:
            g = self.g
            x, y = g.x(i), g.y(j)
            half = g.licon_half
            found = []
            for shift in sorted(range(-(g.step_y // 2) // 5 * 5, g.step_y // 2 + 1, 5), key=lambda s: (abs(s), s)):
                if self.encloses_licon(Rect(x - half, y + shift - half, x + half, y + shift + half)):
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


# Nets and their terminals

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


def links(layout, nets):
    """Return one link for each net, which its tree joins."""
    return [Link(net, tuple(tuple(group) for group in _terminal_groups(layout, net)), _is_port(layout, net))
            for net in nets]


def _apart(a, b, space):
    return b.x0 - a.x1 >= space or a.x0 - b.x1 >= space or b.y0 - a.y1 >= space or a.y0 - b.y1 >= space


# Reachability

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
