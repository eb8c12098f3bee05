"""Negotiated-congestion router"""

import dataclasses
import itertools

from anshift.layout.geometry import (LayoutError, Rect, Shapes, _check_areas, _check_contacts, _check_widths, _hull,
                                     _merged, _net_of, _snap_up, conflicts)
from anshift.layout.search import (BESIDE_COST, BESIDE_STEPS, CLOCK_NETS, CLOCK_WEIGHT, CUTS, STEP_COST, VIA_COST,
                                   PathSearch, _apart, _is_port, _terminal_groups, links, profile, routed_nets,
                                   unreachable)

# Negotiated congestion (PathFinder): a count of iterations, the present factor, zero in the first iteration and
# then from PRESENT_FIRST up by PRESENT_RATIO, and the history added per iteration to each spot where nets clash.
# A factor that starts at zero and only grows by a ratio stays zero, and two nets with equal alternatives then move
# together for ever.
ITERATIONS = 60
PRESENT_FIRST = 0.5
PRESENT_RATIO = 1.4
HISTORY_STEP = 2

# Licons on a diffusion node, its first among them, that a finished routing adds where room remains
LICONS_PER_NODE = 3

# Bucket size of the crowd's spatial index, in nm
CROWD_BUCKET = 500


class RoutingError(LayoutError):
    """A routing that the routing checker refuses."""


@dataclasses.dataclass(frozen=True)
class Candidate:
    """One tree of a net: grid nodes, steps between them, drawn shapes and the pin point."""
    net: str
    nodes: tuple
    steps: tuple
    shapes: tuple
    pin: tuple
    cost: int


# Crowd

class Crowd:
    """The current routes of the other nets, which weigh a move by the nets it comes too close to.

    Factors are kept until a route is placed or lifted.
    """

    def __init__(self, geometry, present):
        self.g = geometry
        self.present = present
        self.shapes = Shapes()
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
            net = _net_of(shape_net)
            space = self.g.spacing[layer]
            for other, other_net, owner in self.shapes.near(layer, rect, space):
                if _net_of(other_net) != net and not _apart(rect, other, space):
                    nets.add(owner)
        found = self.present * len(nets)
        self.factors[drawn] = found
        return found


# Candidates

def _distance(a, b):
    return min(abs(p[1] - q[1]) + abs(p[2] - q[2]) for p in a for q in b)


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
            owners.setdefault((layer, rect, _net_of(net)), []).append(index)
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
            _check_widths(layout)
            _check_contacts(layout)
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
        for net, polygon in _merged(layout, layer):
            if polygon.area() * 1e6 >= least - 1e-3:
                continue
            (x0, y0), (x1, y1) = ((round(v * 1000) for v in corner) for corner in polygon.bounding_box())
            tall = _snap_up(least / (x1 - x0))
            wide = _snap_up(least / (y1 - y0))
            for rect in (Rect(x0, y0, x1, y0 + tall), Rect(x0, y1 - tall, x1, y1),
                         Rect(x0, y0, x0 + wide, y1), Rect(x1 - wide, y0, x1, y1)):
                if search.clear(layer, rect, net):
                    layout.shapes.add(layer, rect, net, owner=net)
                    break
    _check_areas(layout)


def add_licons(layout):
    """Add a second and third licon on each diffusion node wherever the finished layout leaves room.

    A new licon sits one licon pitch along the column from one of the node's licons, inside the diffusion by its
    enclosures, a licon spacing from every other cut, clear of gate poly by licon.11 and of poly contacts by their npc
    keep-out, and its net's li1 grows along the column to cover it by li.5. Return the licons of each node, keyed
    by net, column centre and strip.
    """
    g = layout.g
    search = PathSearch(g, layout.width, layout.shapes)
    pitch = g.licon + g.spacing["licon"]
    end = g.rule("li_enclosure_licon_end")
    keep = g.rule("npc_enclosure_licon") + g.rule("npc_spacing_diff_licon")
    poly = [rect for rect, _, _ in layout.shapes.items.get("poly", [])]
    on_poly = [rect for rect, _, _ in layout.shapes.items.get("licon", [])
               if any(not _apart(rect, gate, 0) for gate in poly)]

    def clear(layer, rect, net, spacing, merge):
        return conflicts(layout.shapes, layer, rect, net, spacing, merge) == set()

    # Group the diffusion licons of each node by its strip, the diffusion rectangle under the licon's centre
    strips = [rect for layer in ("ndiff", "pdiff") for rect, _, _ in layout.shapes.items.get(layer, [])]
    nodes = {}
    for rect, net, owner in sorted(layout.shapes.items.get("licon", []),
                                   key=lambda item: (item[0].x0, item[0].y0, str(item[1]))):
        if rect not in on_poly and search.encloses_licon(rect):
            x, y = (rect.x0 + rect.x1) // 2, (rect.y0 + rect.y1) // 2
            strip = min((found.y0, found.y1) for found in strips if found.x0 <= x <= found.x1 and found.y0 <= y <= found.y1)
            nodes.setdefault((_net_of(net), rect.x0, strip), []).append(rect)

    # Step away from each node's licons, nearest first
    added = {}
    for (net, x0, strip), cuts in sorted(nodes.items(), key=lambda item: (str(item[0][0]), item[0][1], item[0][2])):
        for distance in (1, 2):
            for cut in list(cuts):
                for sense in (-1, 1):
                    if len(cuts) >= LICONS_PER_NODE:
                        break
                    dy = sense * distance * pitch
                    new = Rect(cut.x0, cut.y0 + dy, cut.x1, cut.y1 + dy)
                    cover = _hull(Rect(cut.x0, cut.y0 - end, cut.x1, cut.y1 + end),
                                  Rect(new.x0, new.y0 - end, new.x1, new.y1 + end))
                    if (new in cuts or not search.encloses_licon(new)
                            or not clear("licon", new, net, g.spacing["licon"], False)
                            or not clear("poly", new, None, g.rule("licon_spacing_gate"), False)
                            or any(not _apart(new, other, keep) for other in on_poly)
                            or not clear("li1", cover, net, g.spacing["li1"], True)):
                        continue
                    layout.shapes.add("licon", new, net, owner=net)
                    layout.shapes.add("li1", cover, net, owner=net)
                    cuts.append(new)
        added[f"{net} at x {(x0 + g.licon_half) / 1000:.3f} um, y {strip[0] / 1000:.3f} to {strip[1] / 1000:.3f} um"] = len(cuts)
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
            shapes.append((layer, rect, _net_of(net)))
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
