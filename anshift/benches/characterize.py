"""Flip-flop characterisation in ngspice"""

import json
import re
import time
from pathlib import Path

from anshift import netlist
from anshift.benches import schematic_check
from anshift.checks import validity

ROOT = Path(__file__).resolve().parents[2]
PORTS = schematic_check.FLIP_FLOP_PORTS

# Corners, supply in V and temperature in C
CORNERS = schematic_check.CORNERS

# Thresholds as in the kit's Liberty files, shares of the supply
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
SLEW_SPAN = SLEW_HIGH - SLEW_LOW

# Table indices: input slews in ns (20 to 80 %), loads from 0.5 fF to the cell's limit
SLEWS = [0.01, 0.04, 0.15, 0.5, 1.5]
CONSTRAINT_SLEWS = [0.01, 0.5, 1.5]
LOAD_LEAST = 0.0005
LOAD_POINTS = 5
# Largest load per um of the pFET that drives Q, in pF, so that the output slew stays near the kit's 1.5 ns limit
LOAD_PER_UM = 0.08
MAX_TRANSITION = 1.5

# Timeline of the table copies: edges 5 ns apart, in ns
EDGE_SPACING = 5.0
FIRST_EDGE = 2.0
TABLE_EDGES = [FIRST_EDGE + EDGE_SPACING * index for index in range(5)]
TABLE_END = TABLE_EDGES[-1] + EDGE_SPACING
FAST_RAMP = 0.05

# Leakage operating points: ngspice's default gmin, restored after the run, and a low one that leaves the devices'
# own leakage, since 1e-12 S across each junction draws currents as large as the leakage
DEFAULT_GMIN = 1e-12
LOW_GMIN = 1e-15
# Time of the node voltages that start each state's operating point, 2 ns after the latest input change of any
# state, in ns. The stored level sits on dynamic nodes that drift, so a later time gives another operating point.
LEAKAGE_SNAPSHOT = FIRST_EDGE + 4.0
LEAKAGE_OPTIONS = ".option klu abstol=1e-9 vntol=1e-5 itl1=1000"

# Constraint searches: push-out that marks a failure, rounds, and the bracket at which a search stops, in ns
# A setup or hold search stops at half the Liberty's allowance of 2 ps or 5 %, 1 ps or 2.5 % of the bracket's end
# nearer zero, since the setup of anshift_tspcdff_1 at tt and 1.5 ns slews moved by 1.5 ps between a 10 ps and a
# 5 ps step. A pulse-width search stops within 3 % of its clock ramp, or 3 ps.
PUSH_OUT = 0.10
SEARCH_ROUNDS = 16
CONSTRAINT_RESOLUTION = 0.001
CONSTRAINT_SHARE = 0.025
PULSE_RESOLUTION = 0.003
PULSE_SHARE = 0.03
# Search range: a reach of a fixed part and a share of the clock and data ramps, and the shares of it below and
# above zero. Setup reaches further above zero and hold further below it, since with D falling a TSPC cell needs
# about 0.3 ns of setup and about -0.2 ns of hold at tt and 10 ps slews.
RANGE_FIXED = 0.4
RANGE_SHARE = 0.2
RANGE_SHARES = {"setup": (-0.5, 1.5), "hold": (-1.5, 0.75)}
# Widest pulse a pulse-width search tries beyond 1.5 clock ramps, in ns; a low pulse that pulls Q down needs
# about 0.5 ns at ss
PULSE_REACH = 0.8
INIT_RISE = 0.5
INIT_FALL = 1.5
# D of a pulse-width copy turns 0.5 ns after the first capture, clear of its hold. CLK then stays 2 ns in the phase
# before the measured pulse, low before a high pulse and high before a low one, so that the phase does not limit the
# width: at ss the high pulse of anshift_tspcdff_2 needed 292 ps after 0.5 ns of low phase, and 225 to 230 ps after
# 1 to 14 ns.
PULSE_DATA = INIT_RISE + 0.5
PULSE_BEFORE = 2.0
SETTLE = 1.0
# CLK stays high 3 ns after the measured edge, as in the race deck. A marginal capture can turn back while CLK is
# high: anshift_tspcdff_2 at tt captured 1 with D falling 199 ps before the edge and lost it 1.2 ns after the edge.
HIGH_PLATEAU = 3.0

# Transient settings in ns: Gear integration, a 10 ps output step and a 10 ps maximum step. At 20 ps a 40 ps output
# slew in the tables reads up to 16 % long, and the setup of anshift_tspcdff_1 at tt and 1.5 ns slews 6 ps short.
OPTIONS = ".option method=gear"
MAX_STEP = 0.01
FIRST_STEP = 0.01

# Band about a rail within which a level counts as settled, a share of the supply
LEVEL_SHARE = 0.1

# Rounding of the six digits that ngspice echoes of two values under 10 ns, in ns
ECHO_SLACK = 1e-5

SEARCH_LINE = re.compile(rf"^search (\d+) round (\d+) value ({netlist.NUMBER}) delay ({netlist.NUMBER}) "
                         rf"final ({netlist.NUMBER}) second ({netlist.NUMBER})$")


class CharacterizeError(Exception):
    """A characterisation that can't be finished."""


def ramp(slew):
    """Full duration of a linear ramp whose 20 to 80 % time is slew."""
    return slew / SLEW_SPAN


def loads_for(cell):
    """Load index of a cell in pF, geometric from LOAD_LEAST to a limit set by its output pFET."""
    drivers = [device for device in cell.devices if device.polarity == "p" and "Q" in (device.drain, device.source)]
    if not drivers:
        raise CharacterizeError(f"{cell.name} has no pFET on Q")
    largest = LOAD_PER_UM * sum(device.width for device in drivers)
    ratio = (largest / LOAD_LEAST) ** (1 / (LOAD_POINTS - 1))
    return [round(LOAD_LEAST * ratio ** index, 7) for index in range(LOAD_POINTS)]


def pwl(points):
    """PWL text of (time in ns, level in V) points."""
    return " ".join(f"{time:.6g}n {level:.6g}" for time, level in points)


def edges(times, slews, start, vdd):
    """Points of a signal that starts at start (0 or 1) and turns over at each time, with the ramp of each slew."""
    points, level = [(0, start * vdd)], start
    for time, slew in zip(times, slews):
        half = ramp(slew) / 2
        points += [(time - half, level * vdd), (time + half, (1 - level) * vdd)]
        level = 1 - level
    return points


# Table copies

def table_copies(loads, vdd):
    """The copies of the table transient, each as (kind, name, clock, data, load, slew and what it measures).

    Every copy has its own supply, so that its energy can be read alone. The clock turns over at TABLE_EDGES with the
    copy's slew. A delay copy captures 0, then 1 at the third edge (Q rises) and 0 at the fifth (Q falls). A clock
    copy holds D at one level, so that Q never moves after the first edge. A data copy stops the clock high or low and
    moves D at the copy's slew. A leakage copy captures its Q, then sets CLK and D and stays still until the end.
    """
    copies = []
    for slew_index, slew in enumerate(SLEWS):
        clock = edges(TABLE_EDGES, [slew] * 5, 0, vdd)
        data_times = [TABLE_EDGES[1] + EDGE_SPACING / 2, TABLE_EDGES[3] + EDGE_SPACING / 2]
        data = edges(data_times, [0.05] * 2, 0, vdd)
        for load_index, load in enumerate(loads):
            copies.append({"kind": "delay", "name": f"delay_{slew_index}_{load_index}", "clock": clock, "data": data,
                           "load": load, "slew": slew, "slew_index": slew_index, "load_index": load_index})
        for level in (0, 1):
            copies.append({"kind": "clock", "name": f"clock_{slew_index}_{level}", "clock": clock,
                           "data": [(0, level * vdd)], "load": loads[0], "slew": slew, "slew_index": slew_index,
                           "level": level})
        for level in (0, 1):
            stopped = edges([TABLE_EDGES[0]], [0.05], 0, vdd) + ([] if level else
                                                                 edges([TABLE_EDGES[0] + 1.0], [0.05], 1, vdd)[1:])
            data = edges([TABLE_EDGES[2], TABLE_EDGES[4]], [slew] * 2, 0, vdd)
            copies.append({"kind": "data", "name": f"data_{slew_index}_{level}", "clock": stopped, "data": data,
                           "load": loads[0], "slew": slew, "slew_index": slew_index, "level": level})
    for state in leakage_states():
        clock_level, data_level, q_level = state
        clock = edges([TABLE_EDGES[0]], [0.05], 0, vdd)
        if not clock_level:
            clock += edges([TABLE_EDGES[0] + 1.0], [0.05], 1, vdd)[1:]
        data = [(0, q_level * vdd)]
        if data_level != q_level:
            data += edges([TABLE_EDGES[0] + 2.0], [0.05], q_level, vdd)[1:]
        copies.append({"kind": "leakage", "name": "leakage_" + "".join(map(str, state)), "clock": clock, "data": data,
                       "load": loads[0], "state": state})
    return copies


def leakage_states():
    """Every (CLK, D, Q) state."""
    return [(clock, data, q) for clock in (0, 1) for data in (0, 1) for q in (0, 1)]


def when(state):
    """The Liberty condition of a (CLK, D, Q) state."""
    return "&".join(("" if level else "!") + pin for pin, level in zip(("CLK", "D", "Q"), state))


def windows(slew):
    """Energy windows of the five table edges, as (start, end) in ns, each ending before the next ramp starts."""
    half = ramp(slew) / 2
    return [(edge - half - 0.05, edge + EDGE_SPACING - half - 0.05) for edge in TABLE_EDGES]


def table_measures(copy, vdd):
    """meas lines of one table copy."""
    name, lines = copy["name"], []
    half, low, high = DELAY_THRESHOLD * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    spans = windows(copy.get("slew", 0.05))
    if copy["kind"] == "delay":
        for edge_index, sense in ((2, "rise"), (4, "fall")):
            start = f"{spans[edge_index][0]:.6g}n"
            first, second = (low, high) if sense == "rise" else (high, low)
            lines += [f"meas tran {name}_{sense}_delay trig v(clk_{name}) val={half:.6g} td={start} rise=1 "
                      f"targ v(q_{name}) val={half:.6g} td={start} {sense}=1",
                      f"meas tran {name}_{sense}_slew trig v(q_{name}) val={first:.6g} td={start} {sense}=1 "
                      f"targ v(q_{name}) val={second:.6g} td={start} {sense}=1"]
    if copy["kind"] in ("delay", "clock", "data"):
        for index, (start, end) in enumerate(spans):
            lines.append(f"meas tran {name}_charge_{index} integ i(vpwr_{name}) from={start:.6g}n to={end:.6g}n")
            lines.append(f"meas tran {name}_clock_charge_{index} integ i(vclk_{name}) from={start:.6g}n to={end:.6g}n")
            lines.append(f"meas tran {name}_data_charge_{index} integ i(vd_{name}) from={start:.6g}n to={end:.6g}n")
    for index, (_, end) in enumerate(spans):
        lines.append(f"meas tran {name}_q_{index} find v(q_{name}) at={end:.6g}n")
    return lines


def nodeset_lines(copy, nets):
    """Control lines that write the copy's node voltages at LEAKAGE_SNAPSHOT as .nodeset lines."""
    name = copy["name"]
    lines = []
    for number, node in enumerate([f"q_{name}"] + [f"x{name}.{net}" for net in nets]):
        lines += [f"meas tran level_{number} find v({node}) at={LEAKAGE_SNAPSHOT:g}n",
                  f"echo .nodeset v({node})=$&level_{number} >> leakage.nodes"]
    return lines


def leakage_deck(cell, corner, subckt):
    """The deck of the leakage operating points: each state's copy at its final inputs, started from .nodeset lines.

    The table run writes leakage.nodes from its leakage copies before this deck runs, as signoff's leakage deck
    starts from a transient's end. The operating point runs at a gmin of 1e-15 S, and each copy's power from
    all its sources is printed.
    """
    vdd, temperature = CORNERS[corner]
    lines = []
    for state in leakage_states():
        name = "leakage_" + "".join(map(str, state))
        clock_level, data_level, _ = state
        lines += [f"Vpwr_{name} vpwr_{name} 0 {vdd}", f"Vclk_{name} clk_{name} 0 {clock_level * vdd}",
                  f"Vd_{name} d_{name} 0 {data_level * vdd}",
                  f"X{name} clk_{name} d_{name} 0 0 vpwr_{name} vpwr_{name} q_{name} {cell.name}"]
    saved = [f"{kind}({node}_leakage_{''.join(map(str, state))})" for state in leakage_states()
             for kind, node in (("i", "vpwr"), ("i", "vclk"), ("i", "vd"), ("v", "q"))]
    lines.append(".save " + " ".join(saved))

    # Stop Newton at signoff's tolerances, which leave a floating node near the level it held in the transient.
    # At ngspice's tighter defaults a node that floats between off devices, such as x of a TSPC cell with CLK and D
    # high, moves towards a level it reaches only after microseconds, and the state's leakage changes with it.
    lines.append(LEAKAGE_OPTIONS)
    control = [".control", "set num_threads=1", f"option gmin={LOW_GMIN:g}", "op", "write leakage.raw"]
    for state in leakage_states():
        name = "leakage_" + "".join(map(str, state))
        clock_level, data_level, _ = state
        control += [f"let {name}_low_gmin = -{vdd} * (i(vpwr_{name}) + {clock_level} * i(vclk_{name}) + "
                    f"{data_level} * i(vd_{name}))", f"print {name}_low_gmin",
                    f"let {name}_q_low_gmin = v(q_{name})", f"print {name}_q_low_gmin"]
    control += [f"option gmin={DEFAULT_GMIN:g}", "destroy all"]
    body = "\n".join([*lines, "", *control, ".endc", ""])
    text = schematic_check.deck(f"{cell.name} leakage at {corner}", corner, vdd, temperature, subckt, body)

    # Include the .nodeset lines after the deck's saves are chosen, since the table run writes them
    return text.replace("\n.control", "\n.include leakage.nodes\n.control", 1)


def table_deck(cell, corner, subckt, loads):
    """The whole deck of the table transient."""
    vdd, temperature = CORNERS[corner]
    lines = []
    for copy in table_copies(loads, vdd):
        name = copy["name"]
        lines += [f"* {copy['kind']} copy {name}", f"Vpwr_{name} vpwr_{name} 0 {vdd}",
                  f"Vclk_{name} clk_{name} 0 pwl({pwl(copy['clock'])})", f"Vd_{name} d_{name} 0 pwl({pwl(copy['data'])})",
                  f"X{name} clk_{name} d_{name} 0 0 vpwr_{name} vpwr_{name} q_{name} {cell.name}",
                  f"Cload_{name} q_{name} 0 {copy['load']}p", ""]
    control = [".control", "set num_threads=1"]
    control += [f"tran {FIRST_STEP:g}n {TABLE_END:.6g}n 0 {MAX_STEP:g}n", "write tables.raw"]
    for copy in table_copies(loads, vdd):
        control += table_measures(copy, vdd)

    # Write the leakage copies' node voltages for the leakage deck
    control.append("echo > leakage.nodes")
    for copy in table_copies(loads, vdd):
        if copy["kind"] == "leakage":
            control += nodeset_lines(copy, cell_nets(subckt))
    body = "\n".join([OPTIONS, *lines, *control, ".endc", ""])
    return schematic_check.deck(f"{cell.name} characterisation tables at {corner}", corner, vdd, temperature, subckt,
                                body)


# Constraint searches

def searches():
    """Every search as a dict: kind (setup, hold, high, low), sense of the constrained edge, and its slews.

    A pulse width's sense is that of the Q edge it must cause, since a TSPC cell needs a wider pulse to pull Q down.
    """
    found = []
    for kind in ("setup", "hold"):
        for sense in ("rise", "fall"):
            for clock_index, clock_slew in enumerate(CONSTRAINT_SLEWS):
                for data_index, data_slew in enumerate(CONSTRAINT_SLEWS):
                    found.append({"kind": kind, "sense": sense, "clock_slew": clock_slew, "data_slew": data_slew,
                                  "clock_index": clock_index, "data_index": data_index})
    for kind in ("high", "low"):
        for sense in ("rise", "fall"):
            for clock_index, clock_slew in enumerate(CONSTRAINT_SLEWS):
                found.append({"kind": kind, "sense": sense, "clock_slew": clock_slew, "data_slew": 0.05,
                              "clock_index": clock_index, "data_index": 0})
    return found


def search_range(search):
    """The values a search may try, in ns: (lowest, highest)."""
    clock_ramp, data_ramp = ramp(search["clock_slew"]), ramp(search["data_slew"])
    if search["kind"] in ("high", "low"):
        return (clock_ramp + 0.001, PULSE_REACH + 1.5 * clock_ramp)
    reach = RANGE_FIXED + RANGE_SHARE * (clock_ramp + data_ramp)
    below, above = RANGE_SHARES[search["kind"]]
    return (below * reach, above * reach)


def resolution(search, low, high):
    """The bracket width at which a search from low to high stops, in ns."""
    if search["kind"] in ("high", "low"):
        return max(PULSE_RESOLUTION, PULSE_SHARE * ramp(search["clock_slew"]))
    nearer = min(abs(low), abs(high)) if low * high > 0 else 0.0
    return max(CONSTRAINT_RESOLUTION, CONSTRAINT_SHARE * nearer)


def resolution_lines(search, index):
    """Control lines that set width_INDEX to the resolution of the search's bracket, as resolution() does."""
    if search["kind"] in ("high", "low"):
        return [f"let width_{index} = {resolution(search, 0, 0):.6g}"]
    return [f"let nearer_{index} = abs(lo_{index})", f"if abs(hi_{index}) lt nearer_{index}",
            f"let nearer_{index} = abs(hi_{index})", "end", f"if lo_{index} * hi_{index} le 0",
            f"let nearer_{index} = 0", "end", f"let width_{index} = {CONSTRAINT_SHARE:g} * nearer_{index}",
            f"if width_{index} lt {CONSTRAINT_RESOLUTION:g}", f"let width_{index} = {CONSTRAINT_RESOLUTION:g}", "end"]


def search_groups():
    """The searches of each clock slew, as lists of (index, search).

    Each group runs in a transient of its own, as long as its slowest copy needs, and stops when its own searches
    are done, so that copies at a short clock slew never wait on the slow ones.
    """
    groups = [[] for _ in CONSTRAINT_SLEWS]
    for index, search in enumerate(searches()):
        groups[search["clock_index"]].append((index, search))
    return groups


def search_timeline(search):
    """The measured clock edge of a search copy and the end of its window, in ns."""
    clock_ramp, data_ramp = ramp(search["clock_slew"]), ramp(search["data_slew"])
    lowest, highest = search_range(search)
    if search["kind"] in ("high", "low"):
        edge = INIT_FALL + PULSE_BEFORE + clock_ramp / 2
        return edge, edge + highest + clock_ramp + SETTLE + (clock_ramp / 2 if search["kind"] == "low" else 0)
    edge = INIT_FALL + 0.5 + max(highest, -lowest) + data_ramp / 2 + clock_ramp / 2
    fall = edge + clock_ramp + HIGH_PLATEAU
    return edge, fall + clock_ramp / 2 + SETTLE


def captured(search):
    """The value a copy must capture at the measured edge, and the value it holds before."""
    if search["kind"] == "setup":
        new = 1 if search["sense"] == "rise" else 0
    elif search["kind"] == "hold":
        new = 0 if search["sense"] == "rise" else 1
    else:
        new = 1 if search["sense"] == "rise" else 0
    return new, 1 - new


def search_source(search):
    """The PWL points of the clock and data of a search copy, as (time in ns, share of the value, level).

    A point lies at time plus share times the candidate value, so that the .control loop can move it. Setup and hold
    move D, a pulse width moves the clock edge that ends the pulse.
    """
    clock_ramp, data_ramp = ramp(search["clock_slew"]), ramp(search["data_slew"])
    edge, _ = search_timeline(search)
    new, old = captured(search)
    fast = FAST_RAMP / 2
    clock = [(0, 0, 0), (INIT_RISE - fast, 0, 0), (INIT_RISE + fast, 0, 1)]
    rise = [(edge - clock_ramp / 2, 0, 0), (edge + clock_ramp / 2, 0, 1)]
    fall = [(edge + clock_ramp / 2 + HIGH_PLATEAU, 0, 1), (edge + 1.5 * clock_ramp + HIGH_PLATEAU, 0, 0)]
    if search["kind"] in ("setup", "hold", "high"):
        clock += [(INIT_FALL - fast, 0, 1), (INIT_FALL + fast, 0, 0)] + rise
    if search["kind"] == "setup":
        clock += fall
        data = [(0, 0, old), (edge - data_ramp / 2, -1, old), (edge + data_ramp / 2, -1, new)]
    elif search["kind"] == "hold":
        clock += fall
        data = [(0, 0, old), (INIT_FALL + 0.25 - fast, 0, old), (INIT_FALL + 0.25 + fast, 0, new),
                (edge - data_ramp / 2, 1, new), (edge + data_ramp / 2, 1, old)]
    elif search["kind"] == "high":
        clock += [(edge - clock_ramp / 2, 1, 1), (edge + clock_ramp / 2, 1, 0)]
        data = [(0, 0, old), (PULSE_DATA - fast, 0, old), (PULSE_DATA + fast, 0, new)]
    else:
        clock += [(edge - clock_ramp / 2, 0, 1), (edge + clock_ramp / 2, 0, 0),
                  (edge - clock_ramp / 2, 1, 0), (edge + clock_ramp / 2, 1, 1)]
        data = [(0, 0, old), (PULSE_DATA - fast, 0, old), (PULSE_DATA + fast, 0, new)]
    return clock, data


def static_points(points, value, vdd):
    """PWL text of search points at one value."""
    return pwl([(time + share * value, level * vdd) for time, share, level in points])


def control_points(points, index, signal, vdd):
    """Control lines that place each PWL time of a signal at the copy's value, and the alter line that sets it."""
    lines, words = [], []
    for number, (time, share, level) in enumerate(points):
        variable = f"{signal}_time_{index}_{number}"
        lines.append(f"let {variable} = ({time:.6g} + {share:g} * value_{index}) * 1e-9")
        words += [f"$&{variable}", f"{level * vdd:.6g}"]
    words += ["1e-6", f"{points[-1][2] * vdd:.6g}"]
    return lines + [f"alter @v{signal}_{index}[pwl] = [ {' '.join(words)} ]"]


def reference_name(search):
    """The table measure whose clock to Q a search's push-out is counted from: the same clock slew, the least load."""
    new, _ = captured(search)
    return f"delay_{SLEWS.index(search['clock_slew'])}_0_{'rise' if new else 'fall'}_delay"


def search_deck(cell, corner, subckt, load, group, references):
    """The deck of one group of constraint searches: one copy per search, moved round by round in the .control loop.

    A candidate passes when Q crosses half supply once, ends within a tenth of the supply of the new value, and its
    clock to Q is at most PUSH_OUT over the reference, the table copy's clock to Q at the same clock slew and the
    least load (references, in ns by search index, from the table run). The bracket starts as the whole range, its
    bottom taken to fail and its top to pass, and each round halves it. A search stops once the bracket is no wider
    than its resolution. A pulse width tries the bottom of its range first, since a pulse width often stops there.
    The search bisects throughout, since a false-position step creeps along the steep push-out curve near the
    failure.
    """
    vdd, temperature = CORNERS[corner]
    half = DELAY_THRESHOLD * vdd
    found = search_groups()[group]
    end = max(search_timeline(search)[1] for _, search in found)
    lines = [f"Vpwr vpwr 0 {vdd}"]
    for index, search in found:
        clock, data = search_source(search)
        highest = search_range(search)[1]
        lines += [f"* {search['kind']} {search['sense']}, clock slew {search['clock_slew']:g} ns, "
                  f"data slew {search['data_slew']:g} ns",
                  f"Vclk_{index} clk_{index} 0 pwl({static_points(clock, highest, vdd)})",
                  f"Vd_{index} d_{index} 0 pwl({static_points(data, highest, vdd)})",
                  f"X{index} clk_{index} d_{index} 0 0 vpwr vpwr q_{index} {cell.name}",
                  f"Cload_{index} q_{index} 0 {load}p"]
    control = [".control", "set num_threads=1", "set appendwrite", f"let half = {half:.6g}",
               f"let band = {LEVEL_SHARE * vdd:.6g}"]

    # Start every search on its whole range
    for index, search in found:
        lowest, highest = search_range(search)
        control += [f"let ref_{index} = {references[index]!r}", f"let lo_{index} = {lowest:.6g}",
                    f"let hi_{index} = {highest:.6g}", f"let value_{index} = 0",
                    f"let done_{index} = 0"]
    control += ["let round = 1", "let open = 1", f"while round le {SEARCH_ROUNDS}", "if open gt 0"]

    # Place each candidate
    for index, search in found:
        pulse = search["kind"] in ("high", "low")
        control += ["if round eq 1", f"let value_{index} = lo_{index}", "end"] if pulse else []
        control += [f"if round gt {1 if pulse else 0}", f"let value_{index} = (lo_{index} + hi_{index}) / 2", "end"]
        clock, data = search_source(search)
        control += control_points(clock, index, "clk", vdd) + control_points(data, index, "d", vdd)
    control += [f"tran {FIRST_STEP:g}n {end:.6g}n 0 {MAX_STEP:g}n", f"write search_{group}.raw"]

    # Measure each copy, echo it and narrow its bracket
    for index, search in found:
        edge, _ = search_timeline(search)
        new, _ = captured(search)
        start = f"{(edge - ramp(search['clock_slew']) / 2 - 0.01) * 1e-9:.6g}"
        if search["kind"] == "low":
            control += [f"let start_{index} = (value_{index} + {edge - ramp(search['clock_slew']) / 2 - 0.01:.6g}) * 1e-9"]
            start = f"$&start_{index}"
        control += [f"let delay_{index} = 1", f"let second_{index} = -1",
                    f"meas tran delay_{index} trig v(clk_{index}) val=$&half td={start} rise=1 "
                    f"targ v(q_{index}) val=$&half td={start} cross=1",
                    f"meas tran second_{index} when v(q_{index})=$&half td={start} cross=2",
                    f"meas tran final_{index} find v(q_{index}) at={(end - 0.01) * 1e-9:.6g}",
                    f"let delay_{index} = delay_{index} * 1e9",
                    f"echo search {index} round $&round value $&value_{index} delay $&delay_{index} "
                    f"final $&final_{index} second $&second_{index}",
                    f"let g_{index} = delay_{index} - {1 + PUSH_OUT:g} * ref_{index}", f"let pass_{index} = 1",
                    f"let outright_{index} = 0", f"if second_{index} gt 0", f"let outright_{index} = 1", "end",
                    f"if delay_{index} gt 1e8", f"let outright_{index} = 1", "end"]
        if new:
            control += [f"if final_{index} lt {vdd:.6g} - band", f"let outright_{index} = 1", "end"]
        else:
            control += [f"if final_{index} gt band", f"let outright_{index} = 1", "end"]
        control += [f"if outright_{index} gt 0", f"let pass_{index} = 0", "end",
                    f"if g_{index} gt 0", f"let pass_{index} = 0", "end",
                    f"if done_{index} eq 0",
                    f"if pass_{index} gt 0",
                    f"let hi_{index} = value_{index}",
                    "else",
                    f"let lo_{index} = value_{index}",
                    "end",
                    *resolution_lines(search, index),
                    f"if hi_{index} - lo_{index} le width_{index}", f"let done_{index} = 1", "end",
                    "end"]
    control += ["let open = 0"] + [f"let open = open + 1 - done_{index}" for index, _ in found]
    control += ["destroy all", "end", "let round = round + 1", "end", ".endc"]
    body = "\n".join([OPTIONS, *lines, "", *control, ""])
    title = f"{cell.name} constraint searches at {corner}, clock slew {CONSTRAINT_SLEWS[group]:g} ns"
    return schematic_check.deck(title, corner, vdd, temperature, subckt, body)


# Running

def cell_nets(text):
    """The nets of an extracted subcircuit that are not ports, in their order of appearance."""
    nets = []
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0][0].upper() not in "XCRM" or words[0].lower().startswith(".subckt"):
            continue
        count = 4 if words[0][0].upper() in "XM" else 2
        nets += [net for net in words[1:1 + count] if net not in PORTS and net != "0" and net not in nets]
    return nets


def save_line(names, nets, currents):
    """A .save line for the nets of each copy, its top nets and the source currents that the measures read."""
    vectors = []
    for name in names:
        vectors += [f"v(clk_{name})", f"v(d_{name})", f"v(q_{name})"]
        vectors += [f"v(x{name}.{net})" for net in nets]
        vectors += [f"i(v{source}_{name})" for source in currents]
    return ".save " + " ".join(vectors)


def start(folder, name, text):
    """Start ngspice on a deck in its folder, or fail where it can't start."""
    try:
        return schematic_check.start_ngspice(folder, name, text)
    except (netlist.NetlistError, OSError) as error:
        raise CharacterizeError(f"ngspice can't start: {error}") from None


def run(cell_name, corner, folder=None):
    """Characterise one cell at one corner in one run folder, and write folder/figures.json.

    The table, leakage and search decks run one after another, each in an ngspice process of its own. ngspice reads
    the kit's models again for every deck that one process sources, and each read takes longer than the one before
    (7.4, 24.6 and 47.8 s for three reads of one deck), so five decks sourced by one process cost more than five
    processes.
    """
    if corner not in CORNERS:
        raise CharacterizeError(f"no corner {corner}, only {' '.join(CORNERS)}")
    schematic = ROOT / "build" / "views" / "cdl" / f"{cell_name}.cdl"
    if not schematic.is_file():
        raise CharacterizeError(f"no CDL view at build/views/cdl/{cell_name}.cdl")
    try:
        cell = netlist.read(schematic, cell_name)
        subckt = schematic_check.extracted_subckt(cell, ROOT / "build" / "extracted" / f"{cell_name}.spice")
    except netlist.NetlistError as error:
        raise CharacterizeError(str(error)) from None
    if cell.ports != PORTS:
        raise CharacterizeError(f"no characterisation for ports {' '.join(cell.ports)}, only {' '.join(PORTS)}")
    nets = cell_nets(subckt)
    loads = loads_for(cell)
    folder = folder or ROOT / "build" / "characterize" / cell_name / corner
    started = time.monotonic()
    print(f"characterize: {cell_name} at {corner}, {len(cell.devices)} devices, loads {loads} pF", flush=True)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*folder.glob("*.raw"), *folder.glob("*.sp"), *folder.glob("*.log"), *folder.glob("leakage.nodes")]:
        stale.unlink()

    # Run the table transient, which writes the leakage nodes and the searches' reference clock to Q
    table = table_deck(cell, corner, subckt, loads)
    names = [copy["name"] for copy in table_copies(loads, CORNERS[corner][0])]
    table = table.replace(".control", save_line(names, nets, ("pwr", "clk", "d")) + "\n.control", 1)
    codes = {"tables": run_deck(folder, "tables", table, cell_name, corner)}
    values, failed = read_values(folder, "tables", codes["tables"])
    references = {index: value_of(values, failed, reference_name(search).lower()) * 1e9
                  for index, search in enumerate(searches())}

    # Run the leakage operating points and each search group
    codes["leakage"] = run_deck(folder, "leakage", leakage_deck(cell, corner, subckt), cell_name, corner)
    for group, members in enumerate(search_groups()):
        search = search_deck(cell, corner, subckt, loads[0], group, references)
        search = search.replace(".control", save_line([str(index) for index, _ in members], nets, ()) + "\n.control", 1)
        codes[f"search_{group}"] = run_deck(folder, f"search_{group}", search, cell_name, corner)
    print(f"characterize: {cell_name} at {corner}: every deck ran, {time.monotonic() - started:.0f} s in all",
          flush=True)
    return judge(cell_name, corner, folder, loads, codes)


def run_deck(folder, name, text, cell_name, corner):
    """Run one deck in its own ngspice process in folder, and return its exit code."""
    started = time.monotonic()
    code = start(folder, name, text).wait()
    print(f"characterize: {cell_name} at {corner}: ngspice {name} ended with exit code {code} after "
          f"{time.monotonic() - started:.0f} s", flush=True)
    return code


def read_values(folder, name, code):
    """The measured values and failed measures of one deck's log."""
    try:
        values, _, failed = schematic_check.read_log(folder / f"{name}.log", code)
    except netlist.NetlistError as error:
        raise CharacterizeError(str(error)) from None
    return values, failed


def judge(cell_name, corner, folder, loads, codes):
    """Scan the raw files of a finished run, judge its logs and write folder/figures.json.

    codes holds the exit code of each deck's process by deck name.
    """
    values, failed, samples = {}, [], {}
    for name, code in codes.items():
        found, missed = read_values(folder, name, code)
        values.update(found)
        failed += missed
        if name.startswith("search_"):
            samples.update(read_samples(folder / f"{name}.log"))

    # Scan every raw file for model validity, record the scans and delete the files
    runs = [("tables", 1), ("leakage", 1)]
    for group, members in enumerate(search_groups()):
        runs.append((f"search_{group}", max((len(samples.get(index, [])) for index, _ in members), default=0)))
    for name, plots in runs:
        raw = folder / f"{name}.raw"
        scan = validity.scan_run(folder / f"{name}.sp", raw, f"characterize_{cell_name}_{corner}_{name}", plots)
        validity.record(scan, ROOT / validity.FOLDER)
        raw.unlink(missing_ok=True)
        print(f"characterize: validity {scan.name}: {scan.result}, {scan.plots} plots, {scan.samples} samples",
              flush=True)

    # Judge the figures and write them
    figures = {"cell": cell_name, "corner": corner, "vdd": CORNERS[corner][0], "temperature": CORNERS[corner][1],
               "slews": SLEWS, "loads": loads, "constraint_slews": CONSTRAINT_SLEWS}
    figures.update(table_figures(values, failed, loads, CORNERS[corner][0]))
    figures.update(search_figures(samples, CORNERS[corner][0], values, failed))
    (folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    print(f"characterize: {cell_name} at {corner}: figures in {folder.relative_to(ROOT)}/figures.json", flush=True)
    return figures


# Judging

def value_of(values, failed, name):
    """A measured value, or an error that names a failed or missing measure."""
    if name in failed:
        raise CharacterizeError(f"measure {name} failed")
    if name not in values:
        raise CharacterizeError(f"measure {name} is missing from the log")
    return values[name]


def leakage_figures(get, vdd):
    """Leakage of each state in nW, leaving out each state whose Q leaves its level.

    A state whose Q leaves its level at the operating point has no leakage of its own there. get reads a measure.
    """
    leakage, lost = {}, []
    for state in leakage_states():
        name = "leakage_" + "".join(map(str, state))
        q = get(f"{name}_q_low_gmin")
        if abs(q - state[2] * vdd) > LEVEL_SHARE * vdd:
            lost.append(when(state))
        else:
            leakage[when(state)] = get(f"{name}_low_gmin") * 1e9
    if not leakage:
        raise CharacterizeError("the operating point loses every leakage state")
    return {"leakage": leakage, "leakage_lost_states": lost}


# Tables of the delay copies, over input slew and load
TABLE_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "q_rise_energy", "q_fall_energy")


def table_figures(values, failed, loads, vdd):
    """Delay, slew, energy, capacitance and leakage figures from the table transient, in ns, pF, pJ and nW."""
    get = lambda name: value_of(values, failed, name.lower())
    figures = {key: [] for key in TABLE_KEYS}

    # Read leakage first, since every energy loses the leakage of its window
    figures.update(leakage_figures(get, vdd))
    leakage = figures["leakage"]
    mean_leakage = sum(leakage.values()) / len(leakage) * 1e-9
    window = EDGE_SPACING * 1e-9

    def energy(name, index):
        return (-vdd * get(f"{name}_charge_{index}") - mean_leakage * window) * 1e12

    # Read delays and slews, checking what each copy captured
    for slew_index in range(len(SLEWS)):
        rows = {key: [] for key in TABLE_KEYS}
        for load_index, load in enumerate(loads):
            name = f"delay_{slew_index}_{load_index}"
            for index, level in ((1, 0), (2, 1), (4, 0)):
                q = get(f"{name}_q_{index}")
                if abs(q - level * vdd) > LEVEL_SHARE * vdd:
                    raise CharacterizeError(f"{name}: Q is {q:.3f} V after edge {index + 1}, not {level}")
            rows["cell_rise"].append(get(f"{name}_rise_delay") * 1e9)
            rows["cell_fall"].append(get(f"{name}_fall_delay") * 1e9)
            rows["rise_transition"].append(get(f"{name}_rise_slew") * 1e9)
            rows["fall_transition"].append(get(f"{name}_fall_slew") * 1e9)
            rows["q_rise_energy"].append(energy(name, 2) - load * 1e-12 * vdd ** 2 * 1e12)
            rows["q_fall_energy"].append(energy(name, 4))
        for key, row in rows.items():
            figures[key].append(row)

    # Average clock and data energy and pin capacitance over both held levels
    for pin, kind, rises, falls in (("clock", "clock", (2, 4), (1, 3)), ("data", "data", (2,), (4,))):
        rise_energy, fall_energy, rise_charge, fall_charge = [], [], [], []
        source = "clock_charge" if pin == "clock" else "data_charge"
        for slew_index in range(len(SLEWS)):
            names = [f"{kind}_{slew_index}_{level}" for level in (0, 1)]
            rise_energy.append(mean(energy(name, index) for name in names for index in rises))
            fall_energy.append(mean(energy(name, index) for name in names for index in falls))
            rise_charge.append(mean(-get(f"{name}_{source}_{index}") for name in names for index in rises))
            fall_charge.append(mean(get(f"{name}_{source}_{index}") for name in names for index in falls))
        figures[f"{pin}_rise_energy"] = rise_energy
        figures[f"{pin}_fall_energy"] = fall_energy
        figures[f"{pin}_rise_capacitance"] = mean(rise_charge) / vdd * 1e12
        figures[f"{pin}_fall_capacitance"] = mean(fall_charge) / vdd * 1e12
    return figures


def mean(values):
    values = list(values)
    return sum(values) / len(values)


def read_samples(path):
    """Return {search: [(round, value, delay, final, second), ...]} from the echoed search lines, in ns and V."""
    samples = {}
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        if not line.startswith("search "):
            continue
        match = SEARCH_LINE.match(line.strip())
        if not match:
            raise CharacterizeError(f"{path.name}:{number}: cannot read the search line '{line[:80]}'")
        index, round_number = int(match[1]), int(match[2])
        rounds = samples.setdefault(index, [])
        if round_number != len(rounds) + 1:
            raise CharacterizeError(f"{path.name}:{number}: round {round_number} of search {index} out of order")
        rounds.append((round_number, float(match[3]), float(match[4]), float(match[5]), float(match[6])))
    return samples


def passes(sample, reference, new, vdd):
    """True when a candidate captured the new value once, within PUSH_OUT of the reference clock to Q."""
    _, _, delay, final, second = sample
    band = round(LEVEL_SHARE * vdd, 9)
    settled = final > vdd - band if new else final < band
    return second <= 0 and settled and delay <= (1 + PUSH_OUT) * reference


def judge_search(search, rounds, vdd, reference):
    """The least passing value of a search in ns, from its samples alone, and a note; an error where it is undecided.

    reference is the clock to Q that the push-out is counted from. The value is the least passing candidate above
    the greatest failing one, and it stands where the two lie within the search's resolution. A pulse width that
    passes at every candidate stops at the narrowest full-swing pulse, the bottom of its range.
    """
    named = f"{search['kind']} {search['sense']} at clock slew {search['clock_slew']:g} ns, data slew {search['data_slew']:g} ns"
    if not rounds:
        raise CharacterizeError(f"{named}: no search lines")
    new, _ = captured(search)
    passing = [sample for sample in rounds if passes(sample, reference, new, vdd)]
    failing = [sample for sample in rounds if not passes(sample, reference, new, vdd)]
    if not passing:
        raise CharacterizeError(f"{named}: the cell fails at every candidate up to {max(s[1] for s in rounds):.4g} ns")
    if not failing:
        lowest = search_range(search)[0]
        if search["kind"] in ("high", "low") and any(abs(sample[1] - lowest) < 1e-6 for sample in passing):
            return lowest, "works at the narrowest full-swing pulse"
        raise CharacterizeError(f"{named}: the cell passes at every candidate down to {min(s[1] for s in rounds):.4g} ns")
    worst = max(sample[1] for sample in failing)
    above = [sample for sample in passing if sample[1] > worst]
    if not above:
        raise CharacterizeError(f"{named}: no passing value above the failure at {worst:.4g} ns")
    least = min(above, key=lambda sample: sample[1])

    # Allow for the six digits that ngspice echoes of each value
    if least[1] - worst > resolution(search, worst, least[1]) + ECHO_SLACK:
        raise CharacterizeError(f"{named}: undecided after {len(rounds)} rounds, between {worst:.4g} and {least[1]:.4g} ns")
    note = ""
    if any(sample[1] < worst for sample in passing):
        note = f"passes below the failure at {worst:.4g} ns"
    return least[1], note


def search_figures(samples, vdd, values, failed):
    """Setup, hold and pulse-width tables in ns from every search's samples and the table copies' clock to Q."""
    size = len(CONSTRAINT_SLEWS)
    figures = {f"{kind}_{sense}": [[None] * size for _ in range(size)] for kind in ("setup", "hold")
               for sense in ("rise", "fall")}
    figures.update({"pulse_high": [None] * size, "pulse_low": [None] * size, "search_notes": [],
                    "search_rounds": max((len(rounds) for rounds in samples.values()), default=0)})
    for index, search in enumerate(searches()):
        if index not in samples:
            raise CharacterizeError(f"search {index} ({search['kind']} {search['sense']}) printed no line")
        reference = value_of(values, failed, reference_name(search).lower()) * 1e9
        value, note = judge_search(search, samples[index], vdd, reference)
        if note:
            figures["search_notes"].append(f"{search['kind']} {search['sense']} at clock slew "
                                           f"{search['clock_slew']:g} ns, data slew {search['data_slew']:g} ns: {note}")
        if search["kind"] in ("high", "low"):
            widths = figures[f"pulse_{search['kind']}"]
            widths[search["clock_index"]] = max(value, widths[search["clock_index"]] or value)
        else:
            figures[f"{search['kind']}_{search['sense']}"][search["clock_index"]][search["data_index"]] = value
    return figures
