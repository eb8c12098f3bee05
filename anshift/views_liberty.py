"""Liberty view of the library at one corner"""

import json
import re
from pathlib import Path

from liberty.types import Attribute, EscapedString, Group

from anshift.benches import characterize

ROOT = Path(__file__).resolve().parent.parent

# Library units and thresholds, as in the kit's Liberty files
THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}
# Corner names in the kit's style
CONDITIONS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}
PROCESS = {"tt": 1.0, "ss": 1.0}


class LibertyError(Exception):
    """A Liberty view that can't be written."""


def quoted(text):
    return EscapedString(text)


def numbers(values):
    """One Liberty row of numbers."""
    return quoted(", ".join(f"{value:.10g}" for value in values))


def table(name, template, indices, values):
    """A table group: index_1, index_2 where given, and values, one row per index_1 entry."""
    group = Group(name, [template])
    for number, index in enumerate(indices, 1):
        group.attributes.append(Attribute(f"index_{number}", [numbers(index)]))
    rows = values if isinstance(values[0], list) else [values]
    for row in rows:
        if any(value is None for value in row):
            raise LibertyError(f"{name} has an empty entry")
    group.attributes.append(Attribute("values", [numbers(row) for row in rows]))
    return group


def attribute(group, name, value):
    group.attributes.append(Attribute(name, value))


def area_of(cell):
    """The cell's area in um2, from the SIZE line of the LEF view just built."""
    path = ROOT / "build" / "views" / "lef" / f"{cell}.lef"
    if not path.is_file():
        raise LibertyError(f"no LEF view at build/views/lef/{cell}.lef")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise LibertyError(f"build/views/lef/{cell}.lef has no SIZE line")
    return round(float(match[1]) * float(match[2]), 6)


def header(corner, vdd, temperature):
    """The library group with its units, thresholds, conditions and table templates."""
    name = f"anshift_{corner}"
    library = Group("library", [name])
    for key, value in (("delay_model", quoted("table_lookup")), ("time_unit", quoted("1ns")),
                       ("voltage_unit", quoted("1V")), ("current_unit", quoted("1mA")),
                       ("leakage_power_unit", quoted("1nW")), ("pulling_resistance_unit", quoted("1kohm"))):
        attribute(library, key, value)
    attribute(library, "capacitive_load_unit", [1.0, "pf"])
    for key, value in THRESHOLDS.items():
        attribute(library, key, value)
    for key, value in (("default_max_transition", characterize.MAX_TRANSITION), ("default_input_pin_cap", 0.0),
                       ("default_output_pin_cap", 0.0), ("default_inout_pin_cap", 0.0),
                       ("default_cell_leakage_power", 0.0), ("default_leakage_power_density", 0.0),
                       ("default_fanout_load", 1.0), ("nom_process", PROCESS[corner]), ("nom_voltage", vdd),
                       ("nom_temperature", float(temperature)),
                       ("default_operating_conditions", quoted(CONDITIONS[corner]))):
        attribute(library, key, value)
    conditions = Group("operating_conditions", [quoted(CONDITIONS[corner])])
    for key, value in (("voltage", vdd), ("process", PROCESS[corner]), ("temperature", float(temperature)),
                       ("tree_type", quoted("balanced_tree"))):
        attribute(conditions, key, value)
    library.groups.append(conditions)
    for net, level in (("VGND", 0.0), ("VNB", 0.0), ("VPB", vdd), ("VPWR", vdd)):
        library.attributes.append(Attribute("voltage_map", [net, level]))

    # Add the templates, whose indices each table gives again
    slews, constraint = characterize.SLEWS, characterize.CONSTRAINT_SLEWS
    placeholder = lambda count: [float(number) for number in range(1, count + 1)]
    for name, variables, sizes in (
            ("del_5_5", ("input_net_transition", "total_output_net_capacitance"), (len(slews), characterize.LOAD_POINTS)),
            ("vio_3_3", ("related_pin_transition", "constrained_pin_transition"), (len(constraint), len(constraint))),
            ("constraint_3", ("related_pin_transition",), (len(constraint),)),
            ("power_inputs_5", ("input_transition_time",), (len(slews),)),
            ("power_outputs_5_5", ("input_transition_time", "total_output_net_capacitance"),
             (len(slews), characterize.LOAD_POINTS))):
        kind = "power_lut_template" if name.startswith("power") else "lu_table_template"
        template = Group(kind, [name])
        for number, variable in enumerate(variables, 1):
            attribute(template, f"variable_{number}", variable)
        for number, size in enumerate(sizes, 1):
            attribute(template, f"index_{number}", [numbers(placeholder(size))])
        library.groups.append(template)
    return library


def pg_pins(cell):
    for net, kind, related in (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None), ("VPB", "nwell", None),
                               ("VPWR", "primary_power", "VPB")):
        pin = Group("pg_pin", [net])
        attribute(pin, "pg_type", kind)
        attribute(pin, "voltage_name", net)
        if related:
            attribute(pin, "related_bias_pin", quoted(related))
        else:
            attribute(pin, "physical_connection", "device_layer")
        cell.groups.append(pin)


def input_pin(name, figures, prefix, clock):
    """An input pin with its capacitance and internal energy per input slew."""
    pin = Group("pin", [name])
    rise, fall = figures[f"{prefix}_rise_capacitance"], figures[f"{prefix}_fall_capacitance"]
    for key, value in (("direction", "input"), ("clock", quoted("true" if clock else "false")),
                       ("capacitance", round((rise + fall) / 2, 7)), ("rise_capacitance", round(rise, 7)),
                       ("fall_capacitance", round(fall, 7)), ("max_transition", characterize.MAX_TRANSITION),
                       ("related_power_pin", quoted("VPWR")), ("related_ground_pin", quoted("VGND"))):
        attribute(pin, key, value)
    power = Group("internal_power")
    power.groups.append(table("rise_power", "power_inputs_5", [figures["slews"]], figures[f"{prefix}_rise_energy"]))
    power.groups.append(table("fall_power", "power_inputs_5", [figures["slews"]], figures[f"{prefix}_fall_energy"]))
    pin.groups.append(power)
    return pin


def cell_group(figures):
    """The cell group of one characterised flip-flop."""
    name, slews, loads = figures["cell"], figures["slews"], figures["loads"]
    constraint = figures["constraint_slews"]
    cell = Group("cell", [name])
    attribute(cell, "area", area_of(name))
    leakage = figures["leakage"]
    attribute(cell, "cell_leakage_power", round(sum(leakage.values()) / len(leakage), 9))
    for condition, value in leakage.items():
        group = Group("leakage_power")
        attribute(group, "when", quoted(condition))
        attribute(group, "value", round(value, 9))
        cell.groups.append(group)
    flop = Group("ff", [quoted("IQ"), quoted("IQ_N")])
    attribute(flop, "clocked_on", quoted("CLK"))
    attribute(flop, "next_state", quoted("D"))
    cell.groups.append(flop)
    pg_pins(cell)

    # Add the clock pin with its least pulse widths
    clock = input_pin("CLK", figures, "clock", True)
    width = Group("timing")
    attribute(width, "related_pin", quoted("CLK"))
    attribute(width, "timing_type", "min_pulse_width")
    width.groups.append(table("rise_constraint", "constraint_3", [constraint], figures["pulse_high"]))
    width.groups.append(table("fall_constraint", "constraint_3", [constraint], figures["pulse_low"]))
    clock.groups.append(width)
    cell.groups.append(clock)

    # Add the data pin with setup and hold
    data = input_pin("D", figures, "data", False)
    for kind in ("setup", "hold"):
        timing = Group("timing")
        attribute(timing, "related_pin", quoted("CLK"))
        attribute(timing, "timing_type", f"{kind}_rising")
        timing.groups.append(table("rise_constraint", "vio_3_3", [constraint, constraint], figures[f"{kind}_rise"]))
        timing.groups.append(table("fall_constraint", "vio_3_3", [constraint, constraint], figures[f"{kind}_fall"]))
        data.groups.append(timing)
    cell.groups.append(data)

    # Add the output pin with its clock-to-Q arc and internal energy
    output = Group("pin", ["Q"])
    largest = max(max(row) for row in figures["rise_transition"] + figures["fall_transition"])
    for key, value in (("direction", "output"), ("function", quoted("IQ")), ("max_capacitance", loads[-1]),
                       ("max_transition", round(largest, 7)), ("related_power_pin", quoted("VPWR")),
                       ("related_ground_pin", quoted("VGND")), ("power_down_function", quoted("(!VPWR + VGND)"))):
        attribute(output, key, value)
    power = Group("internal_power")
    attribute(power, "related_pin", quoted("CLK"))
    power.groups.append(table("rise_power", "power_outputs_5_5", [slews, loads], figures["q_rise_energy"]))
    power.groups.append(table("fall_power", "power_outputs_5_5", [slews, loads], figures["q_fall_energy"]))
    output.groups.append(power)
    timing = Group("timing")
    attribute(timing, "related_pin", quoted("CLK"))
    attribute(timing, "timing_sense", "non_unate")
    attribute(timing, "timing_type", "rising_edge")
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        timing.groups.append(table(key, "del_5_5", [slews, loads], figures[key]))
    output.groups.append(timing)
    cell.groups.append(output)
    return cell


def write(corner, cells, folder=None, output=None):
    """Write build/lib/anshift_CORNER.lib from each cell's figures.json."""
    if corner not in characterize.CORNERS:
        raise LibertyError(f"no corner {corner}, only {' '.join(characterize.CORNERS)}")
    vdd, temperature = characterize.CORNERS[corner]
    folder = folder or ROOT / "build" / "characterize"
    library = header(corner, vdd, temperature)
    for cell in cells:
        path = folder / cell / corner / "figures.json"
        if not path.is_file():
            raise LibertyError(f"no figures for {cell} at {corner}: run anshift characterize {cell} --corner {corner}")
        try:
            figures = json.loads(path.read_text())
            library.groups.append(cell_group(figures))
        except (json.JSONDecodeError, KeyError, TypeError, IndexError) as error:
            raise LibertyError(f"{path.name} of {cell} at {corner} can't be read: {error!r}") from None
        print(f"liberty: {cell} at {corner}", flush=True)
    output = output or ROOT / "build" / "lib" / f"anshift_{corner}.lib"
    output.parent.mkdir(parents=True, exist_ok=True)
    text = f"/* Generated by anshift liberty --corner {corner} {' '.join(cells)} */\n{library}\n"
    output.write_text(text)
    print(f"liberty: wrote {output.relative_to(ROOT) if output.is_relative_to(ROOT) else output}", flush=True)
    return output
