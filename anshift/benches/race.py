"""Race bench of the drawn flip-flops"""

import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from anshift import netlist
from anshift.benches import characterize, schematic_check

ROOT = Path(__file__).resolve().parents[2]
NAME = "race-bench"

# Files, relative to the project's root: the bench that holds the pair and the lone copy, the deck written here,
# its committed copy that signoff runs, and the Liberty folders that each reads
PAIR_BENCH = Path("benches") / "schematic" / "race.sp"
OUTPUT = Path("build") / "race" / "race.sp"
DECK = Path("benches") / "race" / "race.sp"
BUILT_LIBERTY = Path("build") / "lib"
SIGNED_LIBERTY = Path("views") / "lib"

# Cell that the pair bench instantiates, which the deck replaces by each drawn cell
BENCH_CELL = "anshift_tspcdff_1"
SUBCIRCUITS = ("race_pair", "hold_copy")

# Clock slews, senses and the timeline of the schematic check's race, in s
CLOCK_SLEWS = schematic_check.CLOCK_SLEWS
SENSES = schematic_check.SENSES
SLEW_SPAN = schematic_check.SLEW_SPAN
RISING_EDGES = schematic_check.RACE_RISING_EDGES
EDGES = sorted(schematic_check.RACE_RISING_EDGES + schematic_check.RACE_FALLING_EDGES)
DATA_CHANGE = schematic_check.RACE_DATA_CHANGES[-1]
SETTLED = schematic_check.RACE_SETTLED
END = schematic_check.RACE_END
JUDGED = RISING_EDGES[-1]

# Start of the window where a lone cell's Q must stay at the value it captured, in s
LONE_SETTLED = JUDGED + 2.5e-9

# Library attributes that the deck's measures assume, thresholds in %
TIME_UNIT = "1ns"
THRESHOLDS = {
    "input_threshold_pct_rise": 100 * characterize.DELAY_THRESHOLD,
    "input_threshold_pct_fall": 100 * characterize.DELAY_THRESHOLD,
    "slew_lower_threshold_pct_rise": 100 * characterize.SLEW_LOW,
    "slew_lower_threshold_pct_fall": 100 * characterize.SLEW_LOW,
    "slew_upper_threshold_pct_rise": 100 * characterize.SLEW_HIGH,
    "slew_upper_threshold_pct_fall": 100 * characterize.SLEW_HIGH,
}
SLEW_DERATE = 1.0
HOLD_VARIABLES = ("related_pin_transition", "constrained_pin_transition")

# Hold table of each sense of the judged cell's D edge after the clock
TABLES = {"rise": "rise_constraint", "fall": "fall_constraint"}

# Agreement of a Liberty supply with the corner's, in V, and of a lone cell's D edge and slew with the table's, in s
SUPPLY_AGREEMENT = 1e-3
HOLD_AGREEMENT = 1e-14

# Share of an index entry, or of a threshold, within which two values count as the same
INDEX_AGREEMENT = 1e-6


class RaceBenchError(Exception):
    """A race bench that can't be written or judged."""


def shown(path, root=ROOT):
    """Name a file relative to the project's root, or by its name alone where it lies outside."""
    path = Path(path).resolve()
    root = Path(root).resolve()
    return str(path.relative_to(root)) if path.is_relative_to(root) else path.name


def short(cell):
    """The cell's name in measures and figures, without the library's prefix."""
    return cell.removeprefix("anshift_")


# Cases

@dataclasses.dataclass(frozen=True)
class Case:
    kind: str  # "pair", or "lone" for a lone cell at the Liberty hold
    cell: str
    slew: str  # key of CLOCK_SLEWS
    sense: str  # edge of the judged cell's D after the clock, which names its hold table

    @property
    def name(self):
        return f"{short(self.cell)}_{self.slew}_{self.sense}"

    @property
    def value(self):
        """The value that the judged cell holds at the end."""
        return SENSES[self.sense]

    @property
    def clock_slew(self):
        return CLOCK_SLEWS[self.slew]

    @property
    def condition(self):
        return f"{self.clock_slew * 1e12:g} ps clock slew, D {self.sense}s"

    @property
    def named(self):
        return f"{self.cell}, {self.condition}"


def cases(cells):
    """A pair at each clock slew and sense for every cell, and one lone cell each, taking the four in turn."""
    combinations = [(slew, sense) for slew in CLOCK_SLEWS for sense in SENSES]
    pairs = [Case("pair", cell, slew, sense) for cell in cells for slew, sense in combinations]
    lone = [Case("lone", cell, *combinations[index % len(combinations)]) for index, cell in enumerate(cells)]
    return pairs + lone


def instance_line(case):
    """The X line of a case, whose name and subcircuit the post script reads back."""
    if case.kind == "pair":
        return (f"Xpair_{case.name} clk_{case.slew} d_{case.name} q1_{case.name} q2_{case.name} vgnd vpwr "
                f"race_pair_{case.cell}")
    return f"Xlone_{case.name} clk_{case.slew} dl_{case.name} ql_{case.name} vgnd vpwr hold_copy_{case.cell}"


# X line of a case, and the subcircuit of each kind
INSTANCE = re.compile(r"^x(pair|lone)_(\w+)\s.*\s(race_pair|hold_copy)_(\w+)\s*$", re.I)
SUBCIRCUIT_OF = {"pair": "race_pair", "lone": "hold_copy"}


def read_cases(text, where):
    """The cases of a deck, read from its X lines of pairs and lone cells."""
    found = []
    for number, line in enumerate(text.split("\n"), 1):
        match = INSTANCE.match(line.strip())
        if not match:
            continue
        kind, name, subckt, cell = (word.lower() for word in match.groups())
        parts = name.rsplit("_", 2)
        if (len(parts) != 3 or parts[0] != short(cell) or parts[1] not in CLOCK_SLEWS or parts[2] not in SENSES
                or subckt != SUBCIRCUIT_OF[kind]):
            raise RaceBenchError(f"{where}:{number}: can't read the case of instance {line.split()[0]}")
        found.append(Case(kind, cell, parts[1], parts[2]))
    if not any(case.kind == "pair" for case in found):
        raise RaceBenchError(f"{where} holds no race pair")
    return found


# Liberty

@dataclasses.dataclass
class Table:
    clock_slews: list  # index_1, in s
    data_slews: list  # index_2, in s
    values: list  # one row per clock slew, in s


@dataclasses.dataclass
class Library:
    name: str  # the file, as shown
    vdd: float
    holds: dict  # {cell: {sense: Table}}


def text(value):
    """An attribute or group argument as plain text, quoted or not."""
    return value.value if isinstance(value, EscapedString) else str(value)


def only_group(parent, kind, where, argument=None):
    """The one group of a kind, optionally with a first argument."""
    groups = [group for group in parent.groups if group.group_name == kind
              and (argument is None or (group.args and text(group.args[0]) == argument))]
    named = f"{kind} {argument}" if argument else f"{kind} group"
    if len(groups) != 1:
        raise RaceBenchError(f"{where} has {'no' if not groups else len(groups)} {named}{'s' * (len(groups) > 1)}")
    return groups[0]


def only_attribute(group, key, where):
    """The value of an attribute given once."""
    values = group.get_attributes(key)
    if len(values) != 1:
        raise RaceBenchError(f"{where} gives {key} {len(values)} times, not once")
    return values[0]


def number(value, where):
    """A finite number from an attribute or a list entry."""
    try:
        found = float(text(value).strip())
    except ValueError:
        raise RaceBenchError(f"{where} holds '{text(value).strip()}', not a number") from None
    if not math.isfinite(found):
        raise RaceBenchError(f"{where} holds '{text(value).strip()}', not a finite number")
    return found


def numbers(value, where):
    """The numbers of one quoted Liberty list."""
    return [number(word, where) for word in text(value).split(",")]


def read_index(table, template, axis, where):
    """One index of a table in ns, the table's own or else its template's, rising from entry to entry."""
    key = f"index_{axis}"
    source = table if table.get_attributes(key) else template
    items = only_attribute(source, key, where)
    if not isinstance(items, list) or len(items) != 1:
        raise RaceBenchError(f"{where} has no single {key}")
    index = numbers(items[0], f"{where}, {key}")
    if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise RaceBenchError(f"{where}, {key} needs two or more entries that rise from entry to entry")
    return index


def read_table(library, timing, table_name, where):
    """A hold table in s, with its template's variables checked."""
    table = only_group(timing, table_name, where)
    where = f"{where}, {table_name}"
    if len(table.args) != 1:
        raise RaceBenchError(f"{where} names no template")
    template = only_group(library, "lu_table_template", where, text(table.args[0]))
    variables = tuple(text(only_attribute(template, f"variable_{axis}", where)) for axis in (1, 2))
    if variables != HOLD_VARIABLES:
        raise RaceBenchError(f"{where} has template {text(table.args[0])} over {', '.join(variables)}, "
                             f"not {', '.join(HOLD_VARIABLES)}")
    clock_slews, data_slews = (read_index(table, template, axis, where) for axis in (1, 2))
    rows = only_attribute(table, "values", where)
    rows = [numbers(row, f"{where}, values") for row in (rows if isinstance(rows, list) else [rows])]
    if len(rows) != len(clock_slews) or any(len(row) != len(data_slews) for row in rows):
        raise RaceBenchError(f"{where} has values of {len(rows)} rows of {', '.join(str(len(row)) for row in rows)}, "
                             f"not {len(clock_slews)} rows of {len(data_slews)} as its index gives")
    return Table([slew * 1e-9 for slew in clock_slews], [slew * 1e-9 for slew in data_slews],
                 [[value * 1e-9 for value in row] for row in rows])


def read_library(path, cells, root=ROOT):
    """Read the hold tables of each cell from a Liberty file, after its time unit, thresholds and supply."""
    name = shown(path, root)
    if not Path(path).is_file():
        raise RaceBenchError(f"Liberty file {name} does not exist")
    try:
        source = Path(path).read_text()
    except UnicodeDecodeError as error:
        raise RaceBenchError(f"Liberty file {name} is not text: {error}") from None
    try:
        library = parse_liberty(source)
    except LibertyParserError as error:
        raise RaceBenchError(f"Liberty file {name} can't be parsed: {error}") from None
    if library.group_name != "library":
        raise RaceBenchError(f"Liberty file {name} holds a {library.group_name} group, not a library")

    # Check the unit and thresholds that the deck measures by
    unit = text(only_attribute(library, "time_unit", name))
    if unit != TIME_UNIT:
        raise RaceBenchError(f"{name} has time_unit {unit}, not {TIME_UNIT}")
    for key, expected in THRESHOLDS.items():
        found = number(only_attribute(library, key, name), f"{name}, {key}")
        if abs(found - expected) > INDEX_AGREEMENT * expected:
            raise RaceBenchError(f"{name} has {key} {found:g}, not {expected:g}")
    derates = library.get_attributes("slew_derate_from_library")
    if derates and number(derates[0], f"{name}, slew_derate_from_library") != SLEW_DERATE:
        raise RaceBenchError(f"{name} has slew_derate_from_library {text(derates[0])}, not {SLEW_DERATE:g}")
    vdd = number(only_attribute(library, "nom_voltage", name), f"{name}, nom_voltage")

    # Read both hold tables of every cell
    holds = {}
    for cell in cells:
        where = f"{name}, cell {cell}"
        data = only_group(only_group(library, "cell", name, cell), "pin", where, "D")
        timings = [group for group in data.get_groups("timing")
                   if [text(value) for value in group.get_attributes("timing_type")] == ["hold_rising"]]
        if len(timings) != 1:
            raise RaceBenchError(f"{where}, pin D has {len(timings) or 'no'} hold_rising timing groups, not one")
        related = text(only_attribute(timings[0], "related_pin", f"{where}, pin D, hold_rising"))
        if related != "CLK":
            raise RaceBenchError(f"{where}, pin D, hold_rising is related to {related}, not CLK")
        holds[cell] = {sense: read_table(library, timings[0], table, f"{where}, pin D, hold_rising")
                       for sense, table in TABLES.items()}
    return Library(name, vdd, holds)


def interpolate(index, values, point):
    """Read a row at a point, linearly between entries and along the end segment beyond them, as STA tools do."""
    segment = 0
    while segment < len(index) - 2 and point > index[segment + 1]:
        segment += 1
    share = (point - index[segment]) / (index[segment + 1] - index[segment])
    return values[segment] + share * (values[segment + 1] - values[segment])


def hold_at(table, clock_slew, data_slew):
    """The hold of a table at a clock and a data slew, in s."""
    column = [interpolate(table.data_slews, row, data_slew) for row in table.values]
    return interpolate(table.clock_slews, column, clock_slew)


def entry_at(index, point, where):
    """The position of a point in an index, which must hold it."""
    for position, entry in enumerate(index):
        if abs(entry - point) <= INDEX_AGREEMENT * abs(entry):
            return position
    raise RaceBenchError(f"{where} has no entry at {point * 1e12:g} ps")


# Deck

def subcircuit(bench_text, name, cell):
    """One subcircuit of the pair bench with its comments, renamed for a cell and instantiating it."""
    match = re.search(rf"(?ms)^((?:\*[^\n]*\n)*)\.subckt {name}\b(.*?)^\.ends {name}\b[^\n]*", bench_text)
    if not match:
        raise RaceBenchError(f"{PAIR_BENCH} has no subcircuit {name}")
    body = re.sub(rf"\b{BENCH_CELL}\b", cell, f".subckt {name}_{cell}{match[2]}.ends {name}_{cell}")
    if not re.search(rf"(?m)^X\w+ .* {cell}$", body):
        raise RaceBenchError(f"subcircuit {name} of {PAIR_BENCH} does not instantiate {BENCH_CELL}")
    return f"{match[1]}{body}"


def level(value):
    return "{vdd}" if value else "0"


def measures(case):
    """The .meas lines of a case, each starting after the cells have settled."""
    half, low, high = (f"{{{share:g}*vdd}}" for share in (characterize.DELAY_THRESHOLD, characterize.SLEW_LOW,
                                                          characterize.SLEW_HIGH))
    after = f"td={SETTLED:.6g}"
    window = f"from={SETTLED:.6g} to={END:.6g}"
    if case.kind == "pair":
        edge = "rise" if case.value == 0 else "fall"
        first, second = (low, high) if edge == "rise" else (high, low)
        farthest = "max" if case.value == 0 else "min"
        return [f".meas tran tcq_{case.name} trig v(clk_{case.slew}) val={half} {after} rise=1 "
                f"targ v(q1_{case.name}) val={half} {after} {edge}=1",
                f".meas tran qslew_{case.name} trig v(q1_{case.name}) val={first} {after} {edge}=1 "
                f"targ v(q1_{case.name}) val={second} {after} {edge}=1",
                f".meas tran q1old_{case.name} find v(q1_{case.name}) at={SETTLED:.6g}",
                f".meas tran q1new_{case.name} find v(q1_{case.name}) at={END:.6g}",
                f".meas tran q2old_{case.name} find v(q2_{case.name}) at={SETTLED:.6g}",
                f".meas tran q2far_{case.name} {farthest} v(q2_{case.name}) {window}"]
    farthest = "max" if case.value == 0 else "min"
    first, second = (low, high) if case.sense == "rise" else (high, low)
    return [f".meas tran lone_delay_{case.name} trig v(clk_{case.slew}) val={half} {after} rise=1 "
            f"targ v(dl_{case.name}) val={half} {after} {case.sense}=1",
            f".meas tran lone_dslew_{case.name} trig v(dl_{case.name}) val={first} {after} {case.sense}=1 "
            f"targ v(dl_{case.name}) val={second} {after} {case.sense}=1",
            f".meas tran lone_qold_{case.name} find v(ql_{case.name}) at={SETTLED:.6g}",
            f".meas tran lone_first_{case.name} when v(ql_{case.name})={half} {after} cross=1",
            f".meas tran lone_last_{case.name} when v(ql_{case.name})={half} {after} cross=LAST",
            f".meas tran lone_qfar_{case.name} {farthest} v(ql_{case.name}) from={LONE_SETTLED:.6g} to={END:.6g}"]


def selected(values):
    """A parameter expression that takes each corner's value by the supply, as [(vdd, value in s)]."""
    ordered = sorted(values)
    expression = f"{ordered[-1][1]:.10g}"
    for (vdd, value), (above, _) in reversed(list(zip(ordered, ordered[1:]))):
        if "?" in expression:
            expression = f"({expression})"
        expression = f"vdd < {(vdd + above) / 2:.6g} ? {value:.10g} : {expression}"
    return f"{{{expression}}}"


def lone_holds(case, libraries):
    """A lone case's Liberty hold at each corner as [(vdd, hold in s)], and its data slew, both fitting the deck."""
    holds, data_slews = [], set()
    for corner, library in libraries.items():
        table = library.holds[case.cell][case.sense]
        where = f"{library.name}, cell {case.cell}, hold_rising {TABLES[case.sense]}"
        row = entry_at(table.clock_slews, case.clock_slew, f"{where}, index_1")
        data_slews.add(table.data_slews[0])
        hold = table.values[row][0]
        holds.append((library.vdd, hold))

        # Keep the D edge between the data change before and the window after the judged edge
        ramp = table.data_slews[0] / SLEW_SPAN
        if not SETTLED < JUDGED + hold - ramp / 2 < JUDGED + hold + ramp / 2 < LONE_SETTLED:
            raise RaceBenchError(f"{where}: the hold of {hold * 1e12:.1f} ps at {corner} puts D outside "
                                 f"{(SETTLED - JUDGED) * 1e12:g} to {(LONE_SETTLED - JUDGED) * 1e12:g} ps of the clock")
    if len(data_slews) != 1:
        raise RaceBenchError(f"cell {case.cell}: the hold tables' least data slews differ between corners")
    return holds, data_slews.pop()


def deck_text(cells, libraries, bench_text):
    """The whole deck: title, command, pair and lone subcircuits, clocks, cases, measures and the transient."""
    rising = ", ".join(f"{edge * 1e9:g}" for edge in RISING_EDGES)
    lines = ["* Race of the drawn flip-flops on one clock edge, and lone cells at the Liberty hold",
             f"* Generated by anshift {NAME} {' '.join(cells)}",
             "*",
             "* signoff adds the models, .temp, .param vdd and the extracted cells and runs the deck once per corner.",
             "* The post script python -m anshift.benches.race reads the measures and the corner's Liberty file, and",
             "* prints each pair's margin and whether each lone cell kept its value.",
             "*",
             "* A slew is the 20 to 80 % time of a linear ramp from 0 to vdd, as in the kit's Liberty files, so the",
             f"* ramp lasts slew / {SLEW_SPAN:g}. Each clock rises through half supply at {rising} ns, and the last "
             "edge is judged.",
             "*",
             "* Pair: the first cell's Q drives the second cell's D. Both capture the first cell's D at the first two",
             f"* edges, and that D turns over at {DATA_CHANGE * 1e9:g} ns. At the judged edge the second cell must "
             "keep its Q",
             "* while the first cell's Q moves.",
             "*",
             "* Lone cell: it captures the other value at the first two edges and this one at the judged edge. Its D",
             "* turns back at the Liberty hold of the table's least data slew, which a parameter takes from each",
             "* corner's file by the supply. The cells take the clock slews and senses in turn.",
             "",
             characterize.OPTIONS, ""]

    # Write one pair and one lone subcircuit per cell
    for cell in cells:
        for name in SUBCIRCUITS:
            lines += [subcircuit(bench_text, name, cell), ""]

    # Write the supplies and one clock per slew
    lines += ["* supplies", "Vpwr vpwr 0 {vdd}", "Vgnd vgnd 0 0", ""]
    for slew, value in CLOCK_SLEWS.items():
        ramps = schematic_check.ramp_points(EDGES, value, "0", "{vdd}")
        lines += [f"* clock, {value * 1e12:g} ps slew", f"Vclk_{slew} clk_{slew} 0 pwl(0 0 {ramps})", ""]

    # Write the pairs, the first cell's D turning over between the second and the judged edge
    for case in cases(cells):
        if case.kind == "pair":
            data = schematic_check.data_points(case.value, "keep", schematic_check.RACE_DATA_CHANGES)
            lines += [f"* pair, {case.named} at the second cell", f"Vd_{case.name} d_{case.name} 0 pwl({data})",
                      instance_line(case), ""]

    # Write the lone cells, each with its hold at every corner
    for case in cases(cells):
        if case.kind != "lone":
            continue
        holds, data_slew = lone_holds(case, libraries)
        ramp = data_slew / SLEW_SPAN
        old, new = level(1 - case.value), level(case.value)
        corners = ", ".join(f"{corner} {library.vdd:g} V {hold * 1e12:.2f} ps" for (corner, library), (_, hold)
                            in zip(libraries.items(), holds))
        data = (f"0 {old} {DATA_CHANGE - ramp / 2:.6g} {old} {DATA_CHANGE + ramp / 2:.6g} {new} "
                f"{{{JUDGED:.6g} + hold_{case.name} - {ramp / 2:.6g}}} {new} "
                f"{{{JUDGED:.6g} + hold_{case.name} + {ramp / 2:.6g}}} {old}")
        lines += [f"* lone cell, {case.named} at {data_slew * 1e12:g} ps data slew, hold {corners}",
                  f".param hold_{case.name} = {selected(holds)}",
                  f"Vd_lone_{case.name} dl_{case.name} 0 pwl({data})", instance_line(case), ""]

    # Keep only the nodes that the measures read
    saved = [f"v(clk_{slew})" for slew in CLOCK_SLEWS]
    for case in cases(cells):
        saved += ([f"v(q1_{case.name})", f"v(q2_{case.name})"] if case.kind == "pair"
                  else [f"v(dl_{case.name})", f"v(ql_{case.name})"])
    lines.append("* nodes that the measures read")
    for start in range(0, len(saved), schematic_check.SAVES_PER_LINE):
        lines.append((".save " if start == 0 else "+ ") + " ".join(saved[start:start + schematic_check.SAVES_PER_LINE]))
    lines += ["", f".tran {characterize.FIRST_STEP:g}n {END:.6g} 0 {characterize.MAX_STEP:g}n", ""]
    for case in cases(cells):
        lines += [f"* {case.kind}, {case.named}", *measures(case)]

    # Run batch mode's transient on one thread
    lines += ["", ".control", "set num_threads=1", ".endc", ".end", ""]
    return "\n".join(lines)


def write(cells, root=None, liberty=BUILT_LIBERTY, output=OUTPUT):
    """Write the race deck of the cells from the Liberty file of every corner, and return its path."""
    root = Path(root or ROOT)
    path = root / output

    # Remove an earlier deck first, so that a failed run leaves none behind
    path.unlink(missing_ok=True)
    if len(set(cells)) != len(cells):
        raise RaceBenchError("a cell is named twice")
    for cell in cells:
        if not re.fullmatch(r"[a-z]\w*", cell):
            raise RaceBenchError(f"cell name {cell} is not lower-case letters, digits and _")
    bench = root / PAIR_BENCH
    if not bench.is_file():
        raise RaceBenchError(f"no pair bench at {PAIR_BENCH}")

    # Read every corner's Liberty file, whose supply must be the corner's
    libraries = {}
    for corner, (vdd, _) in schematic_check.CORNERS.items():
        library = read_library(root / liberty / f"anshift_{corner}.lib", cells, root)
        if abs(library.vdd - vdd) > SUPPLY_AGREEMENT:
            raise RaceBenchError(f"{library.name} has nom_voltage {library.vdd:g}, "
                                 f"not the {vdd:g} V of corner {corner}")
        libraries[corner] = library
        print(f"{NAME}: read {library.name}, {len(cells)} cells at {library.vdd:g} V", flush=True)
    supplies = sorted(library.vdd for library in libraries.values())
    if any(above - below <= 2 * SUPPLY_AGREEMENT for below, above in zip(supplies, supplies[1:])):
        raise RaceBenchError("two corners share a supply, so the deck can't tell them apart")

    # Write the deck
    text = deck_text(cells, libraries, bench.read_text())
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    lone = [case for case in cases(cells) if case.kind == "lone"]
    for case in lone:
        print(f"{NAME}: lone cell {case.named}", flush=True)
    print(f"{NAME}: wrote {shown(path, root)}, {len(cases(cells)) - len(lone)} pairs and {len(lone)} lone cells",
          flush=True)
    return path


# Judgement after each run

@dataclasses.dataclass
class Judged:
    figures: list  # (name, value) to print
    lines: list  # the table and notes


def measured(values, failed, name):
    """A measured value, None for a measure that found nothing, and an error for one missing from the log."""
    if name in failed:
        return None
    if name not in values:
        raise RaceBenchError(f"measure {name} is missing from the run log")
    return values[name]


def judge_pair(case, values, failed, table, vdd):
    """A pair's margin and hold in s, each None where it can't be had, its measures and why it has no margin."""
    get = lambda key: measured(values, failed, f"{key}_{case.name}")
    found = {key: get(key) for key in ("tcq", "qslew", "q1old", "q1new", "q2old", "q2far")}
    reasons = [f"measure {key}_{case.name} found nothing" for key, value in found.items() if value is None]
    checks = (("q1old", case.value, f"the first cell does not hold {case.value} before the judged edge"),
              ("q1new", 1 - case.value, f"the first cell does not capture {1 - case.value}"),
              ("q2old", case.value, f"the second cell does not hold {case.value} before the judged edge"),
              ("q2far", case.value, f"the second cell loses {case.value}"))
    for key, value, reason in checks:
        if found[key] is not None and not schematic_check.keeps(found[key], value, vdd):
            reasons.append(f"{reason}, Q reaches {found[key]:.3f} V")
    hold = None if found["qslew"] is None else hold_at(table, case.clock_slew, found["qslew"])
    margin = None if reasons or found["tcq"] is None or hold is None else found["tcq"] - hold
    return margin, hold, found, reasons


def judge_lone(case, values, failed, table, vdd):
    """Whether a lone cell keeps the value it captured, its hold in s, and the reasons where it does not."""
    get = lambda key: measured(values, failed, f"lone_{key}_{case.name}")
    found = {key: get(key) for key in ("delay", "dslew", "qold", "first", "last", "qfar")}
    hold = table.values[entry_at(table.clock_slews, case.clock_slew, "index_1")][0]

    # Refuse a deck whose D edge is not at this corner's hold and the table's least data slew
    if found["delay"] is None or found["dslew"] is None:
        raise RaceBenchError(f"lone cell {case.named}: no D edge after the judged clock edge")
    stale = f"; write the deck again with anshift {NAME}"
    if abs(found["delay"] - hold) > HOLD_AGREEMENT:
        raise RaceBenchError(f"lone cell {case.named}: D turns {found['delay'] * 1e12:.3f} ps after the clock, "
                             f"not at the Liberty hold of {hold * 1e12:.3f} ps{stale}")
    if abs(found["dslew"] - table.data_slews[0]) > HOLD_AGREEMENT:
        raise RaceBenchError(f"lone cell {case.named}: D slew {found['dslew'] * 1e12:.3f} ps, not the table's "
                             f"{table.data_slews[0] * 1e12:.3f} ps{stale}")

    # Judge Q before and after the judged edge
    reasons = []
    if found["qold"] is None or not schematic_check.keeps(found["qold"], 1 - case.value, vdd):
        reasons.append(f"Q does not hold {1 - case.value} before the judged edge")
    if found["first"] is None:
        reasons.append(f"Q does not capture {case.value}")
    elif found["last"] != found["first"]:
        reasons.append("Q crosses half supply more than once after the judged edge")
    if found["qfar"] is None or not schematic_check.keeps(found["qfar"], case.value, vdd):
        reasons.append(f"Q does not stay at {case.value} from {LONE_SETTLED * 1e9:g} ns")
    return not reasons, hold, reasons


def judge(deck, library, values, failed, vdd):
    """Judge every case of a run, and return its figures and report lines."""
    figures, lines = [], []
    pairs = [case for case in deck if case.kind == "pair"]
    margins = {case.cell: [] for case in pairs}
    lines += ["| cell | clock slew (ps) | second D | clock to Q (ps) | Q slew (ps) | hold (ps) | margin (ps) |",
              "|---|---|---|---|---|---|---|"]
    for case in pairs:
        margin, hold, found, reasons = judge_pair(case, values, failed, library.holds[case.cell][case.sense], vdd)
        shown_values = ["none" if found[key] is None else f"{found[key] * 1e12:.1f}" for key in ("tcq", "qslew")]
        shown_values += ["none" if value is None else f"{value * 1e12:.1f}" for value in (hold, margin)]
        lines.append(f"| {case.cell} | {case.clock_slew * 1e12:g} | {case.sense} | {' | '.join(shown_values)} |")
        lines += [f"{case.named}: {reason}, so it has no margin" for reason in reasons]
        if margin is not None:
            figures.append((f"{case.name}_margin_ps", margin * 1e12))
        margins[case.cell].append((margin, case.condition))

    # Give each cell's least margin where every pair of it has one
    for cell, found in margins.items():
        if any(margin is None for margin, _ in found):
            lines.append(f"{cell}: no least margin, since a pair has none")
            continue
        worst = schematic_check.worst_case(found)
        figures.append((f"{short(cell)}_margin_ps", worst[0] * 1e12))
        lines.append(f"{cell}: least margin {worst[0] * 1e12:.1f} ps, {worst[1]}")

    # Judge the lone cells
    for case in (case for case in deck if case.kind == "lone"):
        kept, hold, reasons = judge_lone(case, values, failed, library.holds[case.cell][case.sense], vdd)
        figures.append((f"{short(case.cell)}_hold_kept", int(kept)))
        lines.append(f"lone cell {case.named}, D at the hold of {hold * 1e12:.1f} ps: "
                     + ("keeps the value it captured" if kept else "; ".join(reasons)))
    return Judged(figures, lines)


# ngspice's line for a .meas statement that found nothing
FAILED = re.compile(r"(?m)^\s*\.meas\w*\s+\w+\s+(\w+)\b.*failed!")


def read_run(log):
    """The values and failed measures of a run log."""
    if not Path(log).is_file():
        raise RaceBenchError(f"no run log at {log}")
    try:
        values, _, failed = schematic_check.read_log(Path(log), 0)
    except netlist.NetlistError as error:
        raise RaceBenchError(str(error)) from None
    return values, failed + [name.lower() for name in FAILED.findall(Path(log).read_text(errors="replace"))]


def post(argv=None, root=None):
    """Judge one run of the deck as signoff's post script, printing each figure as name = number."""
    parser = argparse.ArgumentParser(prog="python -m anshift.benches.race",
                                     description="Print the race margins and lone cells of one run of the race deck.")
    parser.add_argument("--deck", default=str(DECK), help="the deck that signoff ran")
    parser.add_argument("--liberty", default=str(SIGNED_LIBERTY), help="folder of the corners' Liberty files")
    arguments = parser.parse_args(argv)
    root = Path(root or ROOT)
    try:
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise RaceBenchError(f"{' and '.join(missing)} not set; signoff runs this after each run of the deck")
        corner, folder = os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_DIR"])
        vdd = number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")

        # Read the deck's cases, the corner's Liberty file and the run log
        deck_path = root / arguments.deck
        if not deck_path.is_file():
            raise RaceBenchError(f"no deck at {arguments.deck}")
        deck = read_cases(deck_path.read_text(), arguments.deck)
        cells = list(dict.fromkeys(case.cell for case in deck))
        library = read_library(root / arguments.liberty / f"anshift_{corner}.lib", cells, root)
        if abs(library.vdd - vdd) > SUPPLY_AGREEMENT:
            raise RaceBenchError(f"{library.name} has nom_voltage {library.vdd:g}, not the run's {vdd:g} V")
        print(f"race: {corner} at {vdd:g} V, {library.name}, {len(deck)} cases of {len(cells)} cells", flush=True)
        values, failed = read_run(folder / "run.log")
        judged = judge(deck, library, values, failed, vdd)
    except RaceBenchError as error:
        print(f"race: error: {error}", file=sys.stderr, flush=True)
        return 2

    # Print the table, then the figures
    for line in judged.lines:
        print(f"race: {line}" if not line.startswith("|") else line)
    for name, value in judged.figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(post())
