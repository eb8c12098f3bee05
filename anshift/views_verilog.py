"""Verilog model of a flip-flop from its Liberty file"""

import dataclasses
import decimal
import pathlib

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

NAME = "verilog"
OUTPUT = pathlib.Path("build") / "views" / "verilog"
TIME_UNIT = "1ns"
CLOCK, DATA, OUTPUT_PIN = "CLK", "D", "Q"

# Least CLK to Q delay and pulse width in ns, the 1 ps precision of the timescale below which a delay rounds to zero
LEAST_TIME = decimal.Decimal("0.001")

# Variables of each kind of table, in index order
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
WIDTH_VARIABLES = ("related_pin_transition",)


class VerilogViewError(Exception):
    """A Liberty file that can't give a Verilog model."""


@dataclasses.dataclass
class Entry:
    table: str  # timing type and table, such as "setup_rising rise_constraint"
    value: decimal.Decimal  # in ns
    position: tuple  # row, and column for a 2-D table, counted from 0
    counts: tuple  # rows, and columns for a 2-D table
    points: tuple  # (variable, index text) of each axis at the entry

    @property
    def place(self):
        """Name the entry as row and column counted from 1."""
        if len(self.counts) == 1:
            return f"{self.position[0] + 1} of {self.counts[0]}"
        return f"({self.position[0] + 1}, {self.position[1] + 1}) of {self.counts[0]} by {self.counts[1]}"


def shown(path, root):
    """Name a file relative to the project root, or by its name alone where it lies outside."""
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(root)) if path.is_relative_to(root) else path.name


def counted(number, noun):
    """Write a count with its noun, plural where it needs one."""
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def text(value):
    """Return an attribute or group argument as plain text, quoted or not."""
    return value.value if isinstance(value, EscapedString) else str(value)


def middle(count):
    """Return the middle position of count entries from 0, the lower of the two for an even count."""
    return (count - 1) // 2


def written(value):
    """Write a Decimal in fixed point, without trailing zeros."""
    return format(value.normalize(), "f")


# Liberty file

def read_library(path, root):
    """Parse a Liberty file and check its time unit."""
    name = shown(path, root)
    if not path.is_file():
        raise VerilogViewError(f"Liberty file {name} does not exist")
    try:
        source = path.read_text()
    except UnicodeDecodeError as error:
        raise VerilogViewError(f"Liberty file {name} is not text: {error}") from None
    try:
        library = parse_liberty(source)
    except LibertyParserError as error:

        # Give the parser's line counted from 1, since it counts from 0
        if hasattr(error, "line_num"):
            line = min(error.line_num + 1, max(source.count("\n"), 1))
            raise VerilogViewError(f"Liberty file {name} can't be parsed near line {line}: {error.e!r}") from None
        raise VerilogViewError(f"Liberty file {name} can't be parsed: {error}") from None
    if library.group_name != "library":
        raise VerilogViewError(f"Liberty file {name} holds a {library.group_name} group, not a library")
    unit = library.get_attributes("time_unit")
    if [text(value) for value in unit] != [TIME_UNIT]:
        found = ", ".join(text(value) for value in unit) or "none"
        raise VerilogViewError(f"Liberty file {name} has time_unit {found}, not the {TIME_UNIT} of the model's "
                               "timescale")
    return library


def only_group(parent, kind, where, argument=None):
    """Return the one group of a kind, optionally with a first argument, and fail on none or more."""
    groups = [group for group in parent.groups if group.group_name == kind
              and (argument is None or (group.args and text(group.args[0]) == argument))]
    if not groups:
        raise VerilogViewError(f"{where} has no {kind} {argument}" if argument else f"{where} has no {kind} group")
    if len(groups) > 1:
        raise VerilogViewError(f"{where} has {len(groups)} {kind} groups" + (f" named {argument}" if argument else ""))
    return groups[0]


def only_attribute(group, key, where):
    """Return the text of an attribute given once."""
    values = group.get_attributes(key)
    if len(values) != 1:
        raise VerilogViewError(f"{where} gives {key} {len(values)} times, not once")
    return text(values[0])


def timing_group(pin, timing_type, where):
    """Return the one timing group of a type related to the clock."""
    groups = [group for group in pin.get_groups("timing")
              if [text(value) for value in group.get_attributes("timing_type")] == [timing_type]]
    if not groups:
        raise VerilogViewError(f"{where} has no {timing_type} timing group")
    if len(groups) > 1:
        raise VerilogViewError(f"{where} has {len(groups)} {timing_type} timing groups")
    related = only_attribute(groups[0], "related_pin", f"{where}, {timing_type}")
    if related != CLOCK:
        raise VerilogViewError(f"{where}, {timing_type} is related to {related}, not {CLOCK}")
    return groups[0]


def numbers(items, where):
    """Read the rows of a table attribute, each a quoted list of numbers."""
    rows = []
    for item in items:
        row = []
        for word in text(item).split(","):
            try:
                value = decimal.Decimal(word.strip())
            except decimal.InvalidOperation:
                raise VerilogViewError(f"{where} holds '{word.strip()}', not a number") from None
            if not value.is_finite():
                raise VerilogViewError(f"{where} holds '{word.strip()}', not a finite number")
            row.append(value)
        rows.append(row)
    return rows


def table_index(table, template, axis, where):
    """Return the index of one axis as texts, the table's own or else its template's."""
    key = f"index_{axis}"
    source = table if key in table else template
    items = source.get_attributes(key)
    if len(items) != 1 or not isinstance(items[0], list) or len(items[0]) != 1:
        raise VerilogViewError(f"{where} has no single {key}")
    words = [word.strip() for word in text(items[0][0]).split(",")]
    values = numbers(items[0], f"{where}, {key}")[0]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise VerilogViewError(f"{where}, {key} does not rise from entry to entry")
    return words


def middle_entry(library, timing, timing_type, table_name, variables, place):
    """Read one table of a timing group and return its middle entry."""
    table = only_group(timing, table_name, f"{place}, {timing_type}")
    where = f"{place}, {timing_type} {table_name}"

    # Check the template's variables
    if len(table.args) != 1:
        raise VerilogViewError(f"{where} names no template")
    template_name = text(table.args[0])
    templates = [group for group in library.get_groups("lu_table_template")
                 if group.args and text(group.args[0]) == template_name]
    if len(templates) != 1:
        raise VerilogViewError(f"{where} uses template {template_name}, which the library defines "
                               f"{len(templates)} times, not once")
    template = templates[0]
    found = tuple(text(template.get_attributes(f"variable_{axis}")[0])
                  for axis in (1, 2, 3) if template.get_attributes(f"variable_{axis}"))
    if found != variables:
        raise VerilogViewError(f"{where} has template {template_name} over {', '.join(found) or 'no variable'}, "
                               f"not {', '.join(variables)}")

    # Read the index and the values
    indexes = [table_index(table, template, axis, where) for axis in range(1, len(variables) + 1)]
    items = table.get_attributes("values")
    if len(items) != 1 or not isinstance(items[0], list):
        raise VerilogViewError(f"{where} has no single values attribute")
    rows = numbers(items[0], f"{where}, values")
    shape = [len(index) for index in indexes] if len(variables) == 2 else [1, len(indexes[0])]
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        sizes = ", ".join(str(len(row)) for row in rows)
        raise VerilogViewError(f"{where} has values in {counted(len(rows), 'row')} of {sizes} entries, not "
                               f"{counted(shape[0], 'row')} of {shape[1]} as its index gives")

    # Take the middle entry
    position = tuple(middle(len(index)) for index in indexes)
    value = rows[position[0]][position[1]] if len(position) == 2 else rows[0][position[0]]
    points = tuple((variable, index[spot]) for variable, index, spot in zip(variables, indexes, position))
    return Entry(f"{timing_type} {table_name}", value, position, tuple(map(len, indexes)), points)


def flip_flop_entries(library, cell, library_name):
    """Check that cell is a rising-edge flip-flop of D on CLK and return its specify entries by use."""
    where = f"{library_name}, cell {cell}"
    cell_group = only_group(library, "cell", library_name, cell)

    # Check the state and the output
    state = only_group(cell_group, "ff", where)
    if not state.args:
        raise VerilogViewError(f"{where}, ff names no state variable")
    for key, expected in (("clocked_on", CLOCK), ("next_state", DATA)):
        found = only_attribute(state, key, f"{where}, ff")
        if found != expected:
            raise VerilogViewError(f"{where}, ff has {key} {found}, not {expected}")
    pins = {name: only_group(cell_group, "pin", where, name) for name in (CLOCK, DATA, OUTPUT_PIN)}
    function = only_attribute(pins[OUTPUT_PIN], "function", f"{where}, pin {OUTPUT_PIN}")
    if function != text(state.args[0]):
        raise VerilogViewError(f"{where}, pin {OUTPUT_PIN} has function {function}, not {text(state.args[0])}")

    # Read the middle entries
    def entries(pin, timing_type, tables, variables):
        place = f"{where}, pin {pin}"
        timing = timing_group(pins[pin], timing_type, place)
        return [middle_entry(library, timing, timing_type, table, variables, place) for table in tables]

    constraints = ("rise_constraint", "fall_constraint")
    found = {
        "delay": entries(OUTPUT_PIN, "rising_edge", ("cell_rise", "cell_fall"), DELAY_VARIABLES),
        "setup": entries(DATA, "setup_rising", constraints, CONSTRAINT_VARIABLES),
        "hold": entries(DATA, "hold_rising", constraints, CONSTRAINT_VARIABLES),
        "width": entries(CLOCK, "min_pulse_width", constraints, WIDTH_VARIABLES),
    }

    # Refuse a delay or width that the timescale rounds to zero
    for entry in found["delay"] + found["width"]:
        if entry.value < LEAST_TIME:
            raise VerilogViewError(f"{where}, {entry.table} is {written(entry.value)} ns at entry {entry.place}, "
                                   f"less than the timescale's {written(LEAST_TIME)} ns")
    return found


# Model

def model_text(cell, library_name, found):
    """Return the Verilog model of a flip-flop with its specify block."""
    (rise, fall), (setup_rise, setup_fall), (hold_rise, hold_fall), (high, low) = (
        found["delay"], found["setup"], found["hold"], found["width"])
    double = f", the double-height version of {cell.removesuffix('_dh')}" if cell.endswith("_dh") else ""
    return f"""\
// Generated by anshift verilog {cell} from {library_name}
// {cell} model
// Rising-edge D flip-flop{double}.
// Each specify value is the middle entry of its Liberty table, the lower of the two middle entries
// where a count is even. Its comment gives the entry, row and column counted from 1.

`timescale 1ns / 1ps
`celldefine
module {cell} (
    Q,
    CLK,
    D
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);

    // Ports
    output Q;
    input CLK;
    input D;
`ifdef USE_POWER_PINS
    input VPWR;
    input VGND;
    input VPB;
    input VNB;
`endif

    // Stored state
    reg state;

    // Timing check flag
    reg notifier;

    // Capture on the rising clock edge
    always @(posedge CLK)
        state <= D;

    assign Q = state;

    // Timing in ns
    specify
        // {rise.table} {rise.place}, {fall.table} {fall.place}
        (posedge CLK => (Q +: D)) = ({written(rise.value)}, {written(fall.value)});
        // {setup_rise.table} {setup_rise.place}, {hold_rise.table} {hold_rise.place}
        $setuphold(posedge CLK, posedge D, {written(setup_rise.value)}, {written(hold_rise.value)}, notifier);
        // {setup_fall.table} {setup_fall.place}, {hold_fall.table} {hold_fall.place}
        $setuphold(posedge CLK, negedge D, {written(setup_fall.value)}, {written(hold_fall.value)}, notifier);
        // {high.table} {high.place}
        $width(posedge CLK, {written(high.value)});
        // {low.table} {low.place}
        $width(negedge CLK, {written(low.value)});
    endspecify

endmodule
`endcelldefine
"""


def main(cells, library_path, root):
    """Write build/views/verilog/CELL.v of each cell from one Liberty file, and return 0."""
    root = pathlib.Path(root).resolve()
    library_path = pathlib.Path(library_path)
    library_name = shown(library_path, root)
    outputs = {cell: root / OUTPUT / f"{cell}.v" for cell in cells}

    # Remove earlier models first, so that a failed run leaves none behind
    for path in outputs.values():
        path.unlink(missing_ok=True)

    # Read the Liberty file
    library = read_library(library_path, root)
    print(f"{NAME}: read {library_name}, library {text(library.args[0]) if library.args else 'with no name'}, "
          f"{counted(len(library.get_groups('cell')), 'cell')}", flush=True)

    # Build every model before writing any
    texts = {}
    for cell in cells:
        found = flip_flop_entries(library, cell, library_name)
        for entry in [entry for group in found.values() for entry in group]:
            at = ", ".join(f"{variable} {point}" for variable, point in entry.points)
            print(f"{NAME}: {cell} {entry.table} {entry.place} at {at}: {written(entry.value)} ns", flush=True)
        texts[cell] = model_text(cell, library_name, found)

    # Write the models
    for cell, path in outputs.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(texts[cell])
        print(f"{NAME}: wrote {path.relative_to(root)}", flush=True)
    return 0
