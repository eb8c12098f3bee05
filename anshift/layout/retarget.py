"""Retarget pass: an hd cell to double height."""

import dataclasses
import json
import math
import pathlib
import time

from anshift import netlist, rules
from anshift.layout import finish, place, route, synthesize
from anshift.layout.geometry import GROUND, KEEPOUT, SUPPLY, Geometry, LayoutError, Rect

# Bound the searches and the tries by count
PARTITIONS_SEARCHED = 2 ** 14
SHARES_PLACED = 4
SPLITS_TRIED = 3


@dataclasses.dataclass
class Split:
    """One way to share the hd fingers between the two tiers."""
    lower: frozenset         # finger names of the lower tier; the rest form the upper tier
    tiers: list              # lower and upper Placement, compacted, in dh indices
    width: int
    crossing: list           # signal nets with terminals in both tiers
    free: bool               # each crossing net has a column of its own under the middle rail
    placed: bool = False     # each tier placed anew from its fingers, not kept in hd order


def _device_name(finger):
    """Return the schematic device that a finger belongs to."""
    base, _, index = finger.name.rpartition("_f")
    return base if base and index.isdigit() else finger.name


def refold(circuit, geometry, placement):
    """Return the fingers that the dh bands take, by name.

    Each finger of the hd placement is kept where it fits its dh band. The dh bands are as
    tall as the hd ones in this template, so no device is folded again. Any change of the
    total W or L of a device is refused.
    """
    g = geometry
    own = {}
    for finger, *_ in sorted(placement.devices, key=lambda entry: entry[0].name):
        own.setdefault(_device_name(finger), []).append(finger)
    kept = []
    for device in circuit.devices:
        if device.name not in own:
            raise LayoutError(f"the hd placement has no finger of {device.name}")
        for finger in own[device.name]:
            if finger.width > g.width_max[finger.polarity]:
                raise LayoutError(f"{finger.name} is {finger.width} nm wide, over the dh band")

        # Check total W and L
        total = sum(finger.width for finger in own[device.name])
        if abs(total - round(device.width * 1000)) > len(own[device.name]) * 5 or any(
                finger.length != round(device.length * 1000) for finger in own[device.name]):
            raise LayoutError(f"re-fold changes W or L of {device.name}")
        kept.extend(own[device.name])
    return {finger.name: finger for finger in kept}


def keep_fingers(placement, kept):
    """Return the placement with only the kept fingers; strips open where a finger is gone."""
    devices = []
    gates = {}
    for finger, gate, left, right, left_node, right_node in placement.devices:
        if finger.name not in kept:
            continue
        left = left if left is not None and left.name in kept else None
        right = right if right is not None and right.name in kept else None
        devices.append((finger, gate, left, right, left_node, right_node))
        gates[(finger.polarity, gate)] = finger
    nodes = {}
    for key, (net, neighbours) in placement.nodes.items():
        neighbours = [finger for finger in neighbours if finger.name in kept]
        if neighbours:
            nodes[key] = (net, neighbours)
    joined = {column for column in placement.joined
              if all(gates.get((polarity, column)) is not None for polarity in "np")}
    return place.Placement(placement.width, joined, devices, nodes, gates)


def _atoms(placement):
    """Group the fingers that must share a tier: the fingers of one device, and gates joined in one column."""
    group = {}
    for finger, gate, *_ in placement.devices:
        group[finger.name] = _device_name(finger)
    joined = {}
    for finger, gate, *_ in placement.devices:
        if gate in placement.joined:
            joined.setdefault(gate, []).append(finger.name)
    for column, names in sorted(joined.items()):
        target = group[names[0]]
        for name in names[1:]:
            old = group[name]
            group = {key: target if value == old else value for key, value in group.items()}
    atoms = {}
    for name, key in sorted(group.items()):
        atoms.setdefault(key, []).append(name)
    return [frozenset(names) for key, names in sorted(atoms.items())]


def _nets(placement):
    nets = set()
    for finger, *_ in placement.devices:
        nets.update((finger.drain, finger.gate, finger.source))
    return nets - {SUPPLY, GROUND}


def _span(placement):
    indices = [index for _, index in placement.nodes]
    return min(indices), max(indices)


def _moved(placement, shift, mirror=None, only=None):
    """Return a placement moved left by shift steps, or turned about mirror first.

    With only, just the devices and nodes at those indices move.
    """
    def at(index):
        if only is not None and index not in only:
            return index
        return (mirror - index if mirror is not None else index) - shift

    devices = []
    gates = {}
    for finger, gate, left, right, left_node, right_node in placement.devices:
        if mirror is not None:
            left, right, left_node, right_node = right, left, right_node, left_node
        devices.append((finger, at(gate), left, right, at(left_node), at(right_node)))
        gates[(finger.polarity, at(gate))] = finger
    nodes = {(polarity, at(index)): value for (polarity, index), value in placement.nodes.items()}
    joined = {at(column) for column in placement.joined}
    return place.Placement(placement.width, joined, devices, nodes, gates)


def compact(geometry, placement):
    """Move each block of overlapping strips left in whole sites, a break apart from the block before.

    Moves are whole sites (two grid steps) so that every node and gate keeps its place on the tracks.
    """
    g = geometry
    steps = g.site // g.step_x
    spans = sorted((left_node, right_node) for _, _, _, _, left_node, right_node in placement.devices)
    blocks = []
    for low, high in spans:
        if blocks and low <= blocks[-1][1]:
            blocks[-1][1] = max(blocks[-1][1], high)
        else:
            blocks.append([low, high])
    end = None
    for low, high in blocks:
        earliest = g.first_node if end is None else end + g.break_steps
        shift = max(0, (low - earliest) // steps * steps)
        placement = _moved(placement, shift, only=set(range(low, high + 1)))
        end = high - shift
    return placement


def _contacts(placement, circuit):
    """Return the p-band nodes that carry a contact, as index to net."""
    counts = place._net_uses(circuit)
    found = {}
    for (polarity, index), (net, neighbours) in placement.nodes.items():
        internal = len(neighbours) == 2 and counts.get(net, 0) == 2 and net not in circuit.ports
        if polarity == "p" and not internal:
            found[index] = net
    return found


def _free_columns(geometry, circuit, tiers, width, crossing):
    """Say whether each crossing net can have its own li1 column through both pMOS bands.

    A column is open to a net where neither tier has another net's contact in it or beside it.
    Columns of two nets are two grid steps apart at least, for the li1 spacing.
    """
    g = geometry
    contacts = [_contacts(tier, circuit) for tier in tiers]
    last = (width - 2 * g.li_half) // g.step_x
    options = {}
    for net in crossing:
        options[net] = [k for k in range(1, last + 1)
                        if all(found.get(k + d, net) == net for found in contacts for d in (-1, 0, 1))]
    taken = []
    for net in sorted(crossing, key=lambda net: (len(options[net]), net)):
        column = next((k for k in options[net] if all(abs(k - other) >= 2 for other in taken)), None)
        if column is None:
            return False
        taken.append(column)
    return True


def _stacked(geometry, circuit, lower, tiers, extra_sites, placed):
    """Return the Split of two compacted tiers, the upper one already turned, at their common width."""
    g = geometry
    sites = max(place._sites(g, _span(tier)[1]) for tier in tiers) + extra_sites
    width = sites * g.site
    tiers = [dataclasses.replace(tier, width=width) for tier in tiers]
    crossing = sorted(_nets(tiers[0]) & _nets(tiers[1]))
    free = _free_columns(g, circuit, tiers, width, crossing)
    return Split(frozenset(lower), tiers, width, crossing, free, placed)


def _turned(geometry, placement):
    """Turn a tier by 180 degrees about an even index and move it back to the left edge."""
    g = geometry
    steps = g.site // g.step_x
    first, last = _span(placement)
    return compact(g, _moved(placement, 0, mirror=math.ceil((last + g.first_node) / steps) * steps))


def split(geometry, circuit, placement, lower, extra_sites=0):
    """Return the Split that puts the named fingers in the lower tier, or None if a tier is empty.

    Each tier keeps the hd order of its fingers. A diffusion node whose fingers land in both
    tiers is drawn in both, and its net then crosses between them. The upper tier is turned
    by 180 degrees.
    """
    g = geometry
    names = {entry[0].name for entry in placement.devices}
    upper = names - lower
    if not lower or not upper:
        return None
    tiers = [compact(g, keep_fingers(placement, lower)), _turned(g, keep_fingers(placement, upper))]
    return _stacked(g, circuit, lower, tiers, extra_sites, placed=False)


def placed_splits(geometry, circuit, placement, limit=PARTITIONS_SEARCHED):
    """Return splits whose tiers are placed anew by the hd placer from their hd fingers, best first.

    The devices are shared between the tiers so that the fewest nets cross, with the tiers'
    finger widths as even as they can be; a share that leaves a tier without a finger is skipped.
    Each of the best shares is placed with both turns of the upper tier.
    """
    g = geometry
    fingers = {}
    for finger, *_ in placement.devices:
        fingers.setdefault(_device_name(finger), []).append(finger)
    devices = sorted(fingers)
    if 2 ** len(devices) > limit:
        raise LayoutError(f"{len(devices)} devices give more than {limit} shares to search")
    total = sum(finger.width for group in fingers.values() for finger in group)
    shares = []
    for mask in range(1, 2 ** len(devices) - 1):
        lower = [device for k, device in enumerate(devices) if mask >> k & 1]
        nets = [set(), set()]
        width = 0
        for k, device in enumerate(devices):
            side = 0 if mask >> k & 1 else 1
            for finger in fingers[device]:
                nets[side].update((finger.drain, finger.gate, finger.source))
                width += finger.width if side == 0 else 0
        crossing = (nets[0] & nets[1]) - {SUPPLY, GROUND}
        shares.append(((len(crossing), abs(2 * width - total), lower), lower))
    shares.sort(key=lambda item: item[0])

    found = []
    for key, lower in shares[:SHARES_PLACED]:
        names = {finger.name for device in lower for finger in fingers[device]}
        tiers = []
        for side in (names, {entry[0].name for entry in placement.devices} - names):
            chosen = [finger for finger, *_ in placement.devices if finger.name in side]
            edges = {polarity: [finger for finger in chosen if finger.polarity == polarity] for polarity in "np"}
            tiers.append(next(place.placements(g, edges["n"], edges["p"])))
        for upper in (_turned(g, tiers[1]), tiers[1]):
            found.append(_stacked(g, circuit, names, [tiers[0], upper], 0, placed=True))
    return found


def splits(geometry, circuit, placement, limit=PARTITIONS_SEARCHED):
    """Return every split of whole atoms, best first.

    The order is: every crossing net with a column of its own, fewest sites, fewest
    crossing nets, tiers of even width, then the lower tier's fingers by hd column.
    """
    g = geometry
    atoms = _atoms(placement)
    if 2 ** len(atoms) > limit:
        raise LayoutError(f"{len(atoms)} atoms give more than {limit} splits to search")
    column = {entry[0].name: entry[1] for entry in placement.devices}
    found = []
    for mask in range(1, 2 ** len(atoms) - 1):
        lower = frozenset().union(*(atom for k, atom in enumerate(atoms) if mask >> k & 1))
        entry = split(g, circuit, placement, lower)
        sites = [place._sites(g, _span(tier)[1]) for tier in entry.tiers]
        key = (not entry.free, entry.width, len(entry.crossing), max(sites) - min(sites),
               sorted(column[name] for name in lower))
        found.append((key, entry))
    found.sort(key=lambda item: item[0])
    return [entry for key, entry in found]


def _tier_rect(geometry, tier, rect):
    y0, y1 = geometry.tier_span(tier, rect.y0, rect.y1)
    return Rect(rect.x0, y0, rect.x1, y1)


def _tier_node(geometry, tier, node):
    layer, i, j = node
    base = tier * geometry.tier_height // geometry.step_y
    span = geometry.tier_height // geometry.step_y
    return (layer, i, base + span - j) if tier % 2 else (layer, i, base + j)


def draw(geometry, circuit, tiers, width):
    """Draw both tiers' devices into one dh layout with its rails, ready to route."""
    g = geometry
    empty = place.Placement(width, set(), [], {}, {})
    layout = place.Layout(g, circuit, empty)
    for tier, placement in enumerate(tiers):
        part = place.Layout(g, circuit, placement, rails=False)
        part.draw_devices()
        for layer, entries in sorted(part.shapes.items.items()):
            for rect, net, owner in entries:
                layout.add(layer, _tier_rect(g, tier, rect), net)
        for net, groups in sorted(part.terminals.items()):
            for nodes in groups:
                layout.terminal(net, [_tier_node(g, tier, node) for node in nodes])

    # Land each VPWR stub on the middle rail, which has no li1 of its own
    # Stubs of the two tiers may stand one step apart, so close pads share one li1 bar, and
    # a bar takes a contact only where the mcon spacing allows.
    middles = [y for net, y, with_li1 in g.rail_ys() if net == SUPPLY and not with_li1]
    for y in middles:
        pads = sorted({(rect.x0, rect.x1) for rect, net, owner in layout.shapes.items.get("li1", [])
                       if net == SUPPLY and (rect.y0 == y or rect.y1 == y)})
        bars = []
        for x0, x1 in pads:
            if bars and x0 - bars[-1][-1][1] < g.spacing["li1"]:
                bars[-1].append((x0, x1))
            else:
                bars.append([(x0, x1)])
        last = None
        for bar in bars:
            layout.add("li1", Rect(bar[0][0], y - g.mcon_half, bar[-1][1], y + g.mcon_half), SUPPLY)
            for x0, x1 in bar:
                centre = (x0 + x1) // 2
                if last is None or centre - last >= 2 * g.mcon_half + g.spacing["mcon"]:
                    layout.add("mcon", Rect(centre - g.mcon_half, y - g.mcon_half, centre + g.mcon_half,
                                            y + g.mcon_half), SUPPLY)
                    last = centre

        # Keep li1 a spacing from the li1 rail that an hd neighbour runs to its edge here
        reach = g.spacing["li1"] + g.li_half
        for x0, x1 in ((-reach, 0), (width, width + reach)):
            layout.add("li1", Rect(x0, y - g.li_half, x1, y + g.li_half), (KEEPOUT, SUPPLY))
    return layout


def paths(cell, root):
    root = pathlib.Path(root)
    name = f"{cell}_dh"
    return (root / "build" / "raw" / "dh" / f"{name}.gds", root / "build" / "raw" / "dh" / f"{name}.pins.json",
            root / "build" / "gds" / f"{name}.placement.json")


def retarget(cell, root):
    """Lay out CELL_dh from the hd placement of CELL; return the finished GDS path."""
    root = pathlib.Path(root)
    name = f"{cell}_dh"
    command = f"anshift retarget {cell}"
    circuit = netlist.read(root / "cells" / f"{cell}.cdl", cell)
    geometry = Geometry(rules.load(), "dh")
    source = synthesize.placement_path(cell, "hd", root)
    if not source.is_file():
        raise LayoutError(f"{cell} has no hd placement file {source.relative_to(root)}")
    try:
        record = json.loads(source.read_text())
    except json.JSONDecodeError as error:
        raise LayoutError(f"{source.relative_to(root)} can't be read: {error}") from None
    placement = place.read_placement(record)
    placement = keep_fingers(placement, refold(circuit, geometry, placement))
    print(f"retarget: read the hd placement of {cell}, {len(placement.devices)} fingers")
    start = time.monotonic()

    # Try the best splits, then the best one with an empty column at the right edge
    # Splits in hd order come first at equal width; where none leaves each crossing net a
    # column through both pMOS bands, the tiers are placed anew from the same fingers.
    found = [entry for entry in splits(geometry, circuit, placement) + placed_splits(geometry, circuit, placement)
             if entry.free]
    found.sort(key=lambda entry: (entry.width, entry.placed, len(entry.crossing)))
    if not found:
        raise LayoutError(f"{cell}: no split leaves each crossing net a column through the pMOS bands")
    best = found[0]
    if best.placed:
        wider = _stacked(geometry, circuit, best.lower, best.tiers, 1, placed=True)
    else:
        wider = split(geometry, circuit, placement, best.lower, extra_sites=1)
    tries = found[:SPLITS_TRIED] + [wider]
    gds_path, pins_path, placement_file = paths(cell, root)
    failures = []
    for entry in tries:
        lower = sorted(name for name in entry.lower)
        print(f"retarget: lower tier {' '.join(lower)}, {entry.width // geometry.site} sites, "
              f"crossing {' '.join(entry.crossing) or 'no net'}")
        layout = None
        try:
            layout = draw(geometry, circuit, entry.tiers, entry.width)
            failed = route.route(layout)
        except route.RoutingError:
            raise
        except LayoutError as error:
            failed = str(error)
        notes = {"lower_tier": lower, "crossing": entry.crossing, "failures": failures,
                 **(layout.selection if layout else {})}

        # Write the raw layout and finish it; a routing that the finish step refuses counts as a failed try
        if failed is None:
            synthesize.write(layout, name, gds_path, pins_path, command)
            try:
                out = finish.main(name, "dh", root, schematic=cell)
                break
            except LayoutError as error:
                failed = f"the finish step refused the routing: {error}"
        failures.append(f"lower tier {' '.join(lower)}, {entry.width // geometry.site} sites: {failed}")
        print(f"retarget: no routing, {failed}")
    else:
        place.write_placement(placement_file, command, name, "dh", entry.width, entry.tiers, notes)
        raise LayoutError(f"{name}: no split routed ({'; '.join(failures)}); "
                          f"placement kept in {placement_file.relative_to(root)}")
    width = entry.width
    place.write_placement(placement_file, command, name, "dh", width, entry.tiers, notes)
    print(f"retarget: wrote {out.relative_to(root)}, {width / 1000:.2f} um wide, in {time.monotonic() - start:.0f} s")
    return out
