"""Second check of characterised figures"""

import dataclasses
import json
import math
import os
import pathlib
import re
import time

from anshift import netlist
from anshift.benches import characterize, schematic_check
from anshift.benches.characterize import LEVEL_SHARE, PUSH_OUT, leakage_states, pwl, ramp, when
from anshift.checks import validity

NAME = "second-check"
ROOT = pathlib.Path(__file__).resolve().parents[2]
FOLDER = pathlib.Path("build") / "second_check"
CHARACTERIZED = pathlib.Path("build") / "characterize"
PORTS = schematic_check.FLIP_FLOP_PORTS
CORNERS = schematic_check.CORNERS

# Table entry of a constraint: setup or hold of a D edge, or the CLK high pulse, whose sweeps take both Q edges
@dataclasses.dataclass(frozen=True)
class Entry:
    kind: str  # setup, hold or high
    sense: str  # of the D edge, None for a pulse
    clock_slew: float  # ns
    data_slew: float = None  # ns, None for a pulse

    @property
    def figure(self):
        if self.kind == "high":
            return f"CLK high pulse, CLK {self.clock_slew * 1e3:g} ps"
        word = "rising" if self.sense == "rise" else "falling"
        return f"{self.kind}, D {word}, CLK {self.clock_slew * 1e3:g} ps, D {self.data_slew * 1e3:g} ps"

    @property
    def senses(self):
        """The sense of each sweep: the D edge of a setup or hold, each Q edge of a pulse."""
        return ("rise", "fall") if self.kind == "high" else (self.sense,)


# Entries that a constraint sweep takes again, by cell and corner
SWEPT = {
    ("anshift_tspcdff_1", "tt"): (Entry("setup", "rise", 0.01, 0.5), Entry("setup", "fall", 0.01, 0.5),
                                  Entry("setup", "rise", 1.5, 1.5)),
    ("anshift_tspcdff_2", "ss"): (Entry("hold", "rise", 1.5, 1.5), Entry("high", None, 0.01)),
}

# Cells and corners whose pin capacitance, clock energy and leakage are calculated again
CALCULATED = {("anshift_tspcdff_1", "tt")}

# Allowance of a constraint, as the Liberty must re-simulate: 5 % of the sweep's value or 2 ps, in ns
ALLOWANCE_SHARE = 0.05
ALLOWANCE_FLOOR = 0.002

# Sweep copies: steps per allowance of the entry, and the allowances that the sweep spans below and above it
SWEEP_DIVISIONS = 4
SWEEP_BELOW = 2
SWEEP_ABOVE = 1

# Timeline of a sweep copy in ns: fast edges, the capture of the old value, the change of D to the new value in the
# hold and reference copies, and the least time from there to the measured edge. CLK then stays high as long as in
# the characteriser's searches.
FAST_RAMP = 0.05
CAPTURE_RISE = 0.2
CAPTURE_FALL = 0.5
DATA_SWITCH = 1.0
SETTLED = 3.0
BEFORE = 0.05

# CLK stays low 10 ns before a measured high pulse, five times the characteriser's phase, so that the phase before it
# does not limit the width
PULSE_LOW_BEFORE = 10.0

# Clock energy: CLK slew in ns, clock edges (rise, fall, rise, fall), the measured cycle and the settling time
ENERGY_SLEW = 0.01
ENERGY_EDGES = [1.0, 6.0, 11.0, 16.0]
MEASURED_CYCLE = ENERGY_EDGES[2:]
SETTLE = 1.0
MOVE_SHARE = 0.5

# Leakage states: capture edge, CLK fall and D change in ns, and the end of the transient that sets them
STATE_CAPTURE = 0.5
STATE_CLOCK_FALL = 1.5
STATE_DATA_CHANGE = 2.5
STATE_RAMP = 0.05
STATES_END = 17.5

# Transient settings: first and largest step in ns
FIRST_STEP = 0.001
MAX_STEP = 0.005

# Bounds of each comparison, as a share of the second value
CAPACITANCE_BOUND = 0.30
ENERGY_BOUND = 0.40
LEAKAGE_BOUND = 0.35

# Permittivity of free space in F/m
VACUUM_PERMITTIVITY = 8.8541878128e-12

# Model parameters that the hand calculations read, with the defaults of BSIM4 where a card may leave one out
GATE_PARAMETERS = ("toxe", "epsrox", "cgso", "cgdo")
JUNCTION_PARAMETERS = ("cjs", "cjsws", "cjswgs", "mjs", "mjsws", "mjswgs", "pbs", "pbsws", "pbswgs")
DEFAULTS = {"permod": 1.0}

SPICE_VALUE = rf"{netlist.NUMBER}(?:meg|[tgkmunpfa])?"
UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
MEASURE_LINE = re.compile(rf"^\s*(\w+)\s*=\s*({netlist.NUMBER})((?:\s+(?:targ|trig|at|from|to)\s*=\s*"
                          rf"{netlist.NUMBER})*)\s*$", re.I)
FAILED_LINE = re.compile(r"^\s*meas\w*\s+\w+\s+(\w+)\b.*failed!", re.I)


class SecondCheckError(Exception):
    """An input of the second check that can't be used, or a run that did not finish."""


def shown(path, root):
    """Name a file relative to the project root where it lies inside it."""
    path = pathlib.Path(path)
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def spice_number(word):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(rf"({netlist.NUMBER})(meg|[tgkmunpfa])?", word.strip(), re.I)
    if not match:
        raise SecondCheckError(f"'{word}' is not a number")
    return float(match[1]) * UNITS.get((match[2] or "").lower(), 1.0)


# Characterised figures

def table_index(values, wanted, key):
    """The index of a slew in a figures index list."""
    for index, value in enumerate(values):
        if abs(value - wanted) < 1e-9:
            return index
    raise SecondCheckError(f"figures.json has no {wanted:g} ns in {key}")


def number_at(figures, key, *indices):
    """A number of the figures, reached through its indices."""
    value = figures[key]
    for index in indices:
        if not isinstance(value, list) or index >= len(value):
            raise SecondCheckError(f"figures.json has no {key} at index {list(indices)}")
        value = value[index]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SecondCheckError(f"figures.json has {key} {value!r} at index {list(indices)}, not a number")
    return float(value)


def planned(cell, corner):
    """The swept entries of a cell and corner, and whether its hand calculations run; an error where neither is set."""
    entries, calculated = SWEPT.get((cell, corner), ()), (cell, corner) in CALCULATED
    if not entries and not calculated:
        raise SecondCheckError(f"no second check is set for {cell} at {corner}")
    return entries, calculated


def figure_key(entry):
    """The key of figures.json that holds an entry's table."""
    return "pulse_high" if entry.kind == "high" else f"{entry.kind}_{entry.sense}"


def read_figures(path, cell, corner, root):
    """Read the characteriser's figures.json and return the figures that the second check compares."""
    name = shown(path, root)
    entries, calculated = planned(cell, corner)
    if not path.is_file():
        raise SecondCheckError(f"no figures at {name}; run anshift characterize {cell} --corner {corner}")
    try:
        figures = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SecondCheckError(f"{name} can't be read: {error}") from None
    if not isinstance(figures, dict):
        raise SecondCheckError(f"{name} is not a JSON object")
    needed = ["cell", "corner", "vdd", "slews", "loads", "constraint_slews"]
    needed += sorted({figure_key(entry) for entry in entries})
    if calculated:
        needed += ["clock_rise_capacitance", "clock_fall_capacitance", "data_rise_capacitance",
                   "data_fall_capacitance", "clock_rise_energy", "clock_fall_energy", "leakage"]
    missing = [key for key in needed if key not in figures]
    if missing:
        raise SecondCheckError(f"{name} has no {', '.join(missing)}")
    if figures["cell"] != cell or figures["corner"] != corner:
        raise SecondCheckError(f"{name} holds {figures['cell']} at {figures['corner']}, not {cell} at {corner}")
    vdd = number_at(figures, "vdd")
    if abs(vdd - CORNERS[corner][0]) > 1e-9:
        raise SecondCheckError(f"{name} gives vdd {vdd:g} V, and corner {corner} {CORNERS[corner][0]:g} V")
    for key in ("slews", "loads", "constraint_slews"):
        if not isinstance(figures[key], list) or not figures[key]:
            raise SecondCheckError(f"{name} has no list of {key}")
        for index in range(len(figures[key])):
            number_at(figures, key, index)
    chosen = {"vdd": vdd, "load": number_at(figures, "loads", 0), "entries": {}}

    # Pick the swept entries
    for entry in entries:
        clock = table_index(figures["constraint_slews"], entry.clock_slew, "constraint_slews")
        if entry.kind == "high":
            chosen["entries"][entry] = number_at(figures, figure_key(entry), clock)
            continue
        data = table_index(figures["constraint_slews"], entry.data_slew, "constraint_slews")
        chosen["entries"][entry] = number_at(figures, figure_key(entry), clock, data)
    if not calculated:
        return chosen

    # Pick the figures of the hand calculations
    slew = table_index(figures["slews"], ENERGY_SLEW, "slews")
    chosen["clock_energy"] = number_at(figures, "clock_rise_energy", slew) + number_at(figures, "clock_fall_energy",
                                                                                      slew)
    for key in ("clock_rise_capacitance", "clock_fall_capacitance", "data_rise_capacitance", "data_fall_capacitance"):
        chosen[key] = number_at(figures, key)
    leakage = figures["leakage"]
    if not isinstance(leakage, dict):
        raise SecondCheckError(f"{name} has leakage {leakage!r}, not an object of states")
    lost = figures.get("leakage_lost_states")
    if not isinstance(lost, list):
        raise SecondCheckError(f"{name} has no list leakage_lost_states")
    chosen["leakage"], chosen["lost"] = {}, set()
    for state in leakage_states():
        if when(state) in lost and when(state) in leakage:
            raise SecondCheckError(f"{name} gives leakage of state {when(state)}, which it lists as lost")
        if when(state) in lost:
            chosen["lost"].add(state)
        elif when(state) not in leakage:
            raise SecondCheckError(f"{name} has no leakage of state {when(state)}")
        else:
            chosen["leakage"][state] = number_at(leakage, when(state))
    return chosen


# Extracted netlist

@dataclasses.dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    sizes: dict  # w, l, ad, as, pd, ps in um and um2


@dataclasses.dataclass
class Capacitor:
    name: str
    first: str
    second: str
    farads: float


def read_extracted(text, cell, name):
    """Read the transistors and wiring capacitors of .subckt cell in an extracted netlist.

    Accept a resistor only where it ties two ports or leads to ground, as signoff adds for shorted ports and floating
    metal, since a resistor inside a net would split the nets that the hand calculations sum.
    """
    try:
        lines = netlist.logical_lines(text)
    except netlist.NetlistError as error:
        raise SecondCheckError(f"{name}: {error}") from None
    transistors, capacitors, inside, closed = [], [], False, False
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword.startswith("*"):
            continue
        if keyword == ".subckt":
            if inside or closed or words[1:2] != [cell]:
                raise SecondCheckError(f"{name}:{number}: a .subckt other than {cell}")
            inside = True
        elif keyword == ".ends" and inside:
            inside, closed = False, True
        elif inside and keyword[0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) != 5 or positional[4] not in netlist.MODELS:
                raise SecondCheckError(f"{name}:{number}: {words[0]} needs four nets and one of the four models")
            sizes = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    if not re.fullmatch(SPICE_VALUE, value, re.I):
                        raise SecondCheckError(f"{name}:{number}: cannot read parameter '{word}' of {words[0]}")
                    sizes[key.lower()] = spice_number(value)
            missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in sizes]
            if missing:
                raise SecondCheckError(f"{name}:{number}: {words[0]} gives no {', '.join(missing)}")
            if any(sizes.get(key, 1) != 1 for key in ("m", "mult", "nf")):
                raise SecondCheckError(f"{name}:{number}: {words[0]} has a multiplier or fingers, which the hand "
                                       "calculations do not take")
            transistors.append(Transistor(words[0], *positional, sizes))
        elif inside and keyword[0] == "c" and len(words) == 4 and re.fullmatch(SPICE_VALUE, words[3], re.I):
            capacitors.append(Capacitor(words[0], words[1], words[2], spice_number(words[3])))
        elif inside and keyword[0] == "r" and len(words) == 4 and re.fullmatch(SPICE_VALUE, words[3], re.I):
            if not ("0" in words[1:3] or all(net in PORTS for net in words[1:3])):
                raise SecondCheckError(f"{name}:{number}: {words[0]} splits a net, and the hand calculations take "
                                       "one node per net")
        else:
            raise SecondCheckError(f"{name}:{number}: cannot read '{line[:60]}'")
    if not closed:
        raise SecondCheckError(f"{name} has no .subckt {cell} closed by .ends")
    if not transistors:
        raise SecondCheckError(f"{name}: .subckt {cell} has no transistor")
    return transistors, capacitors


def internal_nets(transistors, capacitors):
    """The nets of the cell that are neither ports nor ground, in their order of appearance."""
    nets = []
    for element in transistors + capacitors:
        terminals = [element.drain, element.gate, element.source] if isinstance(element, Transistor) \
            else [element.first, element.second]
        nets += [net for net in terminals if net not in PORTS and net != "0" and net not in nets]
    return nets


# Kit model cards

@dataclasses.dataclass
class Card:
    model: str  # the kit's device, sky130_fd_pr__nfet_01v8
    name: str  # the binned model card, nshort_model.48
    file: str  # the file under libs.tech/combined that holds it
    values: dict  # parameter -> value in SI units


def kit_models():
    """The kit's combined model folder."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SecondCheckError("PDK_ROOT is not set")
    folder = pathlib.Path(pdk) / validity.MODELS
    if not (folder / "sky130.lib.spice").is_file():
        raise SecondCheckError(f"no sky130.lib.spice under $PDK_ROOT/{validity.MODELS}")
    return folder


def statements(text):
    """The statements of a SPICE file, continuations joined, with comments and .subckt bodies left out."""
    found, inside = [], False
    for line in text.split("\n"):
        stripped = line.split(";")[0].split("$ ")[0].strip()
        if stripped.startswith("+") and found and not inside:
            found[-1] += " " + stripped[1:]
        elif not stripped or stripped.startswith("*") or stripped.startswith("+"):
            continue
        elif stripped.lower().startswith(".subckt"):
            inside = True
        elif stripped.lower().startswith(".ends"):
            inside = False
        elif not inside:
            found.append(stripped)
    return found


def assignments(text):
    """{name: expression} of the assignments of one .param or model statement, names in lower case."""
    names = list(re.finditer(r"(\w+)\s*=(?!=)", text))
    found = {}
    for index, match in enumerate(names):
        end = names[index + 1].start() if index + 1 < len(names) else len(text)
        found[match[1].lower()] = text[match.end():end].strip()
    return found


class Parameters(dict):
    """Parameters of a corner, evaluated on demand by name."""

    FUNCTIONS = {"agauss": lambda mean, *_: mean, "gauss": lambda mean, *_: mean, "exp": math.exp,
                 "sqrt": math.sqrt, "abs": abs, "min": min, "max": max, "pwr": math.pow, "log": math.log}

    def __init__(self, expressions):
        super().__init__()
        self.expressions = expressions
        self.open = []

    def __missing__(self, name):
        if name in self.FUNCTIONS:
            return self.FUNCTIONS[name]
        if name not in self.expressions:
            raise SecondCheckError(f"the model files define no parameter {name}")
        if name in self.open:
            raise SecondCheckError(f"parameter {name} is defined by itself, through {' '.join(self.open)}")
        self.open.append(name)
        value = self.evaluate(self.expressions[name])
        self.open.pop()
        self[name] = value
        return value

    def evaluate(self, expression):
        """The value of a SPICE expression, {braced} or bare, with monte carlo terms at their means."""
        text = expression.replace("{", "(").replace("}", ")").replace("'", "").lower().replace("^", "**")
        text = re.sub(rf"(?<![\w.])({netlist.NUMBER})(meg|[tgkmunpfa])(?![\w(])",
                      lambda match: repr(float(match[1]) * UNITS[match[2]]), text)
        if not text.strip() or re.search(r"[^\w\s.+\-*/(),]", text):
            raise SecondCheckError(f"cannot evaluate '{expression[:60]}'")
        try:
            value = eval(text, {"__builtins__": {}}, self)
        except SecondCheckError:
            raise
        except (SyntaxError, TypeError, ValueError, ZeroDivisionError, NameError) as error:
            raise SecondCheckError(f"cannot evaluate '{expression[:60]}': {error}") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SecondCheckError(f"'{expression[:60]}' is not a number")
        return float(value)


def corner_files(models, corner):
    """The parameters of a corner's section of sky130.lib.spice and the files it includes."""
    text = (models / "sky130.lib.spice").read_text()
    match = re.search(rf"(?ims)^\.lib\s+{corner}\s*$(.*?)^\.endl\s+{corner}\b", text)
    if not match:
        raise SecondCheckError(f"sky130.lib.spice has no section {corner}")
    expressions, files = {}, []
    for statement in statements(match[1]):
        keyword = statement.split()[0].lower()
        if keyword == ".param":
            expressions.update(assignments(statement[len(keyword):]))
        elif keyword == ".include":
            files.append(statement.split()[1].strip("\"'"))
    for name in files:
        path = models / name
        if not path.is_file():
            raise SecondCheckError(f"section {corner} includes {name}, which does not exist")
        for statement in statements(path.read_text()):
            if statement.split()[0].lower() == ".param":
                expressions.update(assignments(statement[len(".param"):]))
    return Parameters(expressions), files


def model_card(models, files, parameters, model, width, length, cache):
    """The binned model card of a kit device at W and L in um, with the parameters the hand calculations read."""
    if model not in cache:
        for name in files:
            text = (models / name).read_text()
            subckt = re.search(rf"(?ims)^\.subckt\s+{model}\s.*?^\.ends", text)
            if subckt:
                lines = re.sub(r"\n\s*\+", " ", subckt[0]).split("\n")
                device = next((line.split() for line in lines if line.lower().startswith("m")), None)
                if device is None or len(device) < 6:
                    raise SecondCheckError(f"{name}: .subckt {model} has no M line with a model")
                cards = re.findall(rf"(?im)^\.model\s+({re.escape(device[5])}\.\d+)\s+\w+(.*)$", "\n".join(lines))
                if not cards:
                    raise SecondCheckError(f"{name}: no model card {device[5]}.N for {model}")
                cache[model] = (name, [(card, assignments(body)) for card, body in cards])
                break
        else:
            raise SecondCheckError(f"no .subckt {model} in the files of the corner")
    name, cards = cache[model]

    # Pick the bin that holds W and L, with the kit's sizes in m
    for card, values in cards:
        missing = [key for key in ("lmin", "lmax", "wmin", "wmax") if key not in values]
        if missing:
            raise SecondCheckError(f"{name}: model card {card} gives no {', '.join(missing)}")
    size_w, size_l = width * 1e-6, length * 1e-6
    margin = 1e-12
    found = [(card, values) for card, values in cards
             if parameters.evaluate(values["lmin"]) - margin <= size_l < parameters.evaluate(values["lmax"]) - margin
             and parameters.evaluate(values["wmin"]) - margin <= size_w < parameters.evaluate(values["wmax"]) - margin]
    if len(found) != 1:
        raise SecondCheckError(f"{len(found)} bins of {model} hold w={width:g} l={length:g} um, not one")
    card, values = found[0]
    read = {}
    for key in GATE_PARAMETERS + JUNCTION_PARAMETERS + tuple(DEFAULTS):
        if key in values:
            read[key] = parameters.evaluate(values[key])
        elif key in DEFAULTS:
            read[key] = DEFAULTS[key]
        else:
            raise SecondCheckError(f"{name}: model card {card} gives no {key}")
    return Card(model, card, name, read)


def oxide_capacitance(card):
    """Gate oxide capacitance per area in F/m2."""
    return card.values["epsrox"] * VACUUM_PERMITTIVITY / card.values["toxe"]


def gate_capacitance(transistor, card):
    """Gate capacitance of a transistor in F: oxide times W L, and overlap per width times W on both sides."""
    width, length = transistor.sizes["w"] * 1e-6, transistor.sizes["l"] * 1e-6
    return oxide_capacitance(card) * width * length + (card.values["cgso"] + card.values["cgdo"]) * width


def junction_charge(capacitance, potential, grading, reverse):
    """Depletion charge of a junction at a reverse bias in V, in C per unit of its zero-bias capacitance.

    Forward bias takes the zero-bias capacitance, so that a node coupled a little past its rail stays finite.
    """
    if reverse <= 0:
        return capacitance * reverse
    return capacitance * potential / (1 - grading) * ((1 + reverse / potential) ** (1 - grading) - 1)


def terminal_charge(transistor, card, side, voltage, vdd):
    """Charge on a drain or source terminal at a voltage, in C: junction area, sidewall, gate edge and overlap."""
    values = card.values
    width = transistor.sizes["w"] * 1e-6
    area = transistor.sizes["ad" if side == "drain" else "as"] * 1e-12
    perimeter = transistor.sizes["pd" if side == "drain" else "ps"] * 1e-6
    sidewall = max(perimeter - width, 0.0) if values["permod"] == 1 else perimeter
    polarity = netlist.MODELS[transistor.model]
    reverse = voltage if polarity == "n" else vdd - voltage
    sign = 1 if polarity == "n" else -1
    charge = (junction_charge(values["cjs"] * area, values["pbs"], values["mjs"], reverse)
              + junction_charge(values["cjsws"] * sidewall, values["pbsws"], values["mjsws"], reverse)
              + junction_charge(values["cjswgs"] * width, values["pbswgs"], values["mjswgs"], reverse))
    overlap = values["cgdo" if side == "drain" else "cgso"] * width
    return sign * charge + overlap * voltage


# Hand calculations

@dataclasses.dataclass
class Part:
    what: str
    farads: float


def pin_capacitance(pin, transistors, capacitors, cards):
    """The wiring on a pin plus the gate capacitance of each transistor whose gate it is, as parts in F."""
    parts = [Part(f"wiring {capacitor.name} to {capacitor.second if capacitor.first == pin else capacitor.first}",
                  capacitor.farads) for capacitor in capacitors if pin in (capacitor.first, capacitor.second)]
    for transistor in transistors:
        if transistor.gate == pin:
            card = cards[transistor.name]
            parts.append(Part(f"gate of {transistor.name}, {card.name} w={transistor.sizes['w']:g} "
                              f"l={transistor.sizes['l']:g}", gate_capacitance(transistor, card)))
    if not any(part.what.startswith("gate") for part in parts):
        raise SecondCheckError(f"no transistor has its gate on {pin}")
    return parts


def node_charge(node, low, high, transistors, capacitors, cards, vdd):
    """Charge that takes a node from low to high in V, in C, and its linear capacitance in F.

    Wiring and gates count as fixed capacitors to a quiet node; drains and sources as junctions to their body.
    """
    linear = sum(capacitor.farads for capacitor in capacitors if node in (capacitor.first, capacitor.second))
    charge = linear * (high - low)
    for transistor in transistors:
        card = cards[transistor.name]
        if transistor.gate == node:
            linear += gate_capacitance(transistor, card)
            charge += gate_capacitance(transistor, card) * (high - low)
        for side in ("drain", "source"):
            if getattr(transistor, side) == node:
                charge += (terminal_charge(transistor, card, side, high, vdd)
                           - terminal_charge(transistor, card, side, low, vdd))
    return charge, linear


def clock_energy(levels, transistors, capacitors, cards, vdd):
    """Energy per clock cycle that the supply gives the nodes that switch, in J, for each held D, and their mean.

    levels holds, for each D level, each node's voltages before and after each edge of one cycle. A node switches
    where it spans more than MOVE_SHARE of the supply, and the supply charges it once a cycle over that span.
    """
    energies, moved = {}, {}
    for level, nodes in sorted(levels.items()):
        energies[level], moved[level] = 0.0, []
        for node, voltages in nodes.items():
            low, high = min(voltages), max(voltages)
            if high - low <= MOVE_SHARE * vdd:
                continue
            charge, linear = node_charge(node, low, high, transistors, capacitors, cards, vdd)
            energies[level] += vdd * charge
            moved[level].append((node, low, high, linear, vdd * charge))
    return sum(energies.values()) / len(energies), energies, moved


# Decks

@dataclasses.dataclass
class Copy:
    name: str
    value: float  # ns, None for the reference copy
    clock: list  # PWL points, (time in ns, level in V)
    data: list
    edge: float  # the measured clock edge, ns
    clock_ramp: float  # ns


def allowance(value):
    """The allowance of a constraint in ns: 5 % of its value or 2 ps, whichever is larger."""
    return max(ALLOWANCE_FLOOR, ALLOWANCE_SHARE * abs(value))


def candidates(value):
    """The values that a sweep tries round a Liberty entry, in ns, from the lowest."""
    step = allowance(value) / SWEEP_DIVISIONS
    return [round(value + index * step, 7)
            for index in range(-SWEEP_BELOW * SWEEP_DIVISIONS, SWEEP_ABOVE * SWEEP_DIVISIONS + 1)]


@dataclasses.dataclass
class Sweep:
    entry: Entry
    sense: str  # of the D edge, or of the Q edge of a pulse
    copies: list  # the reference copy first


def entry_copies(number, entry, sense, value, vdd):
    """The copies of one sweep, the reference first, and the end of their window in ns.

    Every copy captures the old value at a fast pulse. A setup copy moves D to the new value at the candidate before
    the measured edge. A hold copy and the reference copy move D early and keep it SETTLED or more before the edge,
    and a hold copy turns D back at the candidate after it.
    """
    new, old = characterize.captured({"kind": entry.kind, "sense": sense})
    clock_ramp, data_ramp = ramp(entry.clock_slew), ramp(entry.data_slew)
    values = candidates(value)
    reach = max(values) if entry.kind == "setup" else -min(values)
    edge = DATA_SWITCH + SETTLED + clock_ramp / 2 + data_ramp / 2 + max(reach, 0.0)
    high = characterize.HIGH_PLATEAU
    clock = captured_clock(vdd) + [(edge - clock_ramp / 2, 0), (edge + clock_ramp / 2, vdd),
                                   (edge + clock_ramp / 2 + high, vdd), (edge + 1.5 * clock_ramp + high, 0)]
    end = edge + 1.5 * clock_ramp + high + characterize.SETTLE
    switched = switched_data(old, new, vdd)
    copies = [Copy(f"sweep{number}_reference", None, clock, switched, edge, clock_ramp)]
    for index, candidate in enumerate(values):
        if entry.kind == "setup":
            middle = edge - candidate
            data = [(0, old * vdd), (middle - data_ramp / 2, old * vdd), (middle + data_ramp / 2, new * vdd)]
        else:
            middle = edge + candidate
            data = switched + [(middle - data_ramp / 2, new * vdd), (middle + data_ramp / 2, old * vdd)]
        copies.append(Copy(f"sweep{number}_{index:02d}", candidate, clock, data, edge, clock_ramp))
    return copies, end


def pulse_copies(number, entry, sense, value, vdd):
    """The copies of one pulse-width sweep of a Q edge, the reference first, and the end of their window in ns.

    Every copy captures the old value at a fast pulse, takes D to the new value early in the low phase and keeps CLK
    low PULSE_LOW_BEFORE before the measured high pulse. The reference pulse lasts as long as CLK stays high in the
    setup and hold copies.
    """
    new, old = characterize.captured({"kind": "high", "sense": sense})
    clock_ramp = ramp(entry.clock_slew)
    values = candidates(value)
    if values[0] < clock_ramp:
        raise SecondCheckError(f"{entry.figure}: the sweep reaches {values[0] * 1e3:.4g} ps, under the full-swing "
                               f"pulse of {clock_ramp * 1e3:.4g} ps")
    edge = CAPTURE_FALL + PULSE_LOW_BEFORE + clock_ramp / 2
    reference = characterize.HIGH_PLATEAU
    end = edge + reference + clock_ramp / 2 + characterize.SETTLE
    data = switched_data(old, new, vdd)
    copies = []
    for index, width in [("reference", reference)] + [(f"{index:02d}", width) for index, width in enumerate(values)]:
        clock = captured_clock(vdd) + [(edge - clock_ramp / 2, 0), (edge + clock_ramp / 2, vdd),
                                       (edge + width - clock_ramp / 2, vdd), (edge + width + clock_ramp / 2, 0)]
        copies.append(Copy(f"sweep{number}_{index}", None if index == "reference" else width, clock, data, edge,
                           clock_ramp))
    return copies, end


def captured_clock(vdd):
    """The CLK points of the fast pulse that captures the old value."""
    fast = FAST_RAMP / 2
    return [(0, 0), (CAPTURE_RISE - fast, 0), (CAPTURE_RISE + fast, vdd), (CAPTURE_FALL - fast, vdd),
            (CAPTURE_FALL + fast, 0)]


def switched_data(old, new, vdd):
    """The D points that hold the old value and take the new one at DATA_SWITCH."""
    fast = FAST_RAMP / 2
    return [(0, old * vdd), (DATA_SWITCH - fast, old * vdd), (DATA_SWITCH + fast, new * vdd)]


def sweep_copies(figures, vdd):
    """Every sweep, numbered in order, and the end of the transient in ns."""
    sweeps, end = [], 0.0
    for entry, value in figures["entries"].items():
        for sense in entry.senses:
            make = pulse_copies if entry.kind == "high" else entry_copies
            copies, ending = make(len(sweeps), entry, sense, value, vdd)
            sweeps.append(Sweep(entry, sense, copies))
            end = max(end, ending)
    return sweeps, end


def sweep_names(sweeps):
    """The measures of every sweep copy."""
    return [f"{kind}_{copy.name}" for sweep in sweeps for copy in sweep.copies
            for kind in ("before", "delay", "second", "final")]


def sweep_deck(cell, corner, subckt, figures):
    """The deck of the constraint sweeps: one copy per candidate, each with its own clock and data."""
    vdd, temperature = CORNERS[corner]
    sweeps, end = sweep_copies(figures, vdd)
    lines, saves = [f"Vpwr vpwr 0 {vdd}"], []
    for sweep in sweeps:
        for copy in sweep.copies:
            shown_value = "reference" if copy.value is None else f"{copy.value * 1e3:g} ps"
            lines += [f"* {copy.name}: {sweep.entry.kind} {sweep.sense} {shown_value}",
                      f"Vclk_{copy.name} clk_{copy.name} 0 pwl({pwl(copy.clock)})",
                      f"Vd_{copy.name} d_{copy.name} 0 pwl({pwl(copy.data)})",
                      f"X{copy.name} clk_{copy.name} d_{copy.name} 0 0 vpwr vpwr q_{copy.name} {cell}",
                      f"Cload_{copy.name} q_{copy.name} 0 {figures['load']:g}p"]
            saves += [f"v(clk_{copy.name})", f"v(q_{copy.name})"]

    # Measure Q before the edge, clock to Q, a second crossing and Q at the end
    half = vdd / 2
    control = [".control", "set num_threads=1", f"tran {FIRST_STEP:g}n {end:.6g}n 0 {MAX_STEP:g}n",
               f"write {schematic_check.RAW}"]
    for sweep in sweeps:
        for copy in sweep.copies:
            start = f"{copy.edge - copy.clock_ramp / 2 - BEFORE:.6g}n"
            control += [f"meas tran before_{copy.name} find v(q_{copy.name}) at={start}",
                        f"meas tran delay_{copy.name} trig v(clk_{copy.name}) val={half:g} td={start} rise=1 "
                        f"targ v(q_{copy.name}) val={half:g} td={start} cross=1",
                        f"meas tran second_{copy.name} when v(q_{copy.name})={half:g} td={start} cross=2",
                        f"meas tran final_{copy.name} find v(q_{copy.name}) at={end - BEFORE:.6g}n"]
    body = "\n".join([*lines, "", ".save " + " ".join(saves), *control, ".endc", ""])
    return schematic_check.deck(f"{cell} second check, constraint sweeps at {corner}", corner, vdd, temperature,
                                subckt, body)


def state_copies():
    """The copies of the states transient: a clock energy copy per held D level, a leakage copy per state."""
    return [f"energy_{level}" for level in (0, 1)] + ["state_" + "".join(map(str, state)) for state in leakage_states()]


def energy_samples():
    """The times in ns at which the energy copies read each node: before and after each edge of one cycle."""
    return [time for edge in MEASURED_CYCLE for time in (edge - BEFORE, edge + SETTLE)]


def node_measure(copy, index, sample):
    """The measure of a copy's node at a sample, node 0 being Q and the rest the internal nets in order.

    Name the node by its index, since an extracted net name may hold characters that a measure name can't.
    """
    return f"{copy}_node{index}_{sample}"


def sample_count(copy):
    """The number of samples of a copy of the states transient."""
    return len(energy_samples()) if copy.startswith("energy") else 1


def states_deck(cell, corner, subckt, nets, figures):
    """The deck that runs the clock with D held at each level, and sets each leakage state."""
    vdd, temperature = CORNERS[corner]
    clock_ramp, fast = ramp(ENERGY_SLEW), STATE_RAMP / 2
    lines = [f"Vpwr vpwr 0 {vdd}"]
    saves = []
    for name in state_copies():
        level = int(name[-1]) if name.startswith("energy") else None
        if level is not None:
            clock, level_now = [(0, 0)], 0
            for edge in ENERGY_EDGES:
                clock += [(edge - clock_ramp / 2, level_now * vdd), (edge + clock_ramp / 2, (1 - level_now) * vdd)]
                level_now = 1 - level_now
            data = [(0, level * vdd)]
        else:
            clock_level, data_level, q_level = (int(digit) for digit in name[-3:])
            clock = [(0, 0), (STATE_CAPTURE - fast, 0), (STATE_CAPTURE + fast, vdd)]
            if not clock_level:
                clock += [(STATE_CLOCK_FALL - fast, vdd), (STATE_CLOCK_FALL + fast, 0)]
            data = [(0, q_level * vdd)]
            if data_level != q_level:
                data += [(STATE_DATA_CHANGE - fast, q_level * vdd), (STATE_DATA_CHANGE + fast, data_level * vdd)]
        lines += [f"Vclk_{name} clk_{name} 0 pwl({pwl(clock)})", f"Vd_{name} d_{name} 0 pwl({pwl(data)})",
                  f"X{name} clk_{name} d_{name} 0 0 vpwr vpwr q_{name} {cell}",
                  f"Cload_{name} q_{name} 0 {figures['load']:g}p"]
        saves += [f"v(q_{name})"] + [f"v(x{name}.{net})" for net in nets]

    # Read every node of the energy copies round the measured cycle, and of the leakage copies at the end
    control = [".control", "set num_threads=1", f"tran {FIRST_STEP:g}n {STATES_END:g}n 0 {MAX_STEP:g}n",
               f"write {schematic_check.RAW}"]
    for name in state_copies():
        times = energy_samples() if name.startswith("energy") else [STATES_END - BEFORE]
        for sample, moment in enumerate(times):
            for index, vector in enumerate([f"v(q_{name})"] + [f"v(x{name}.{net})" for net in nets]):
                control.append(f"meas tran {node_measure(name, index, sample)} find {vector} at={moment:.6g}n")
    body = "\n".join([*lines, "", ".save " + " ".join(saves), *control, ".endc", ""])
    return schematic_check.deck(f"{cell} second check, clock energy and leakage states at {corner}", corner, vdd,
                                temperature, subckt, body)


def leakage_deck(cell, corner, subckt, nets, nodesets):
    """The deck of one operating point per leakage state, started from the node voltages of the transient.

    Set gmin to 1e-15 S, since the default 1e-12 S across each junction draws currents as large as the leakage.
    """
    vdd, temperature = CORNERS[corner]
    lines, saves, control = [".option gmin=1e-15"], [], [".control", "set num_threads=1", "op",
                                                        f"write {schematic_check.RAW}"]
    for state in leakage_states():
        name = "state_" + "".join(map(str, state))
        clock_level, data_level, _ = state
        lines += [f"Vpwr_{name} vpwr_{name} 0 {vdd}", f"Vclk_{name} clk_{name} 0 {clock_level * vdd:g}",
                  f"Vd_{name} d_{name} 0 {data_level * vdd:g}",
                  f"X{name} clk_{name} d_{name} 0 0 vpwr_{name} vpwr_{name} q_{name} {cell}"]
        lines += [f".nodeset v({node})={nodesets[name][node]:.6g}" for node in [f"q_{name}"]
                  + [f"x{name}.{net}" for net in nets]]
        saves += [f"i(vpwr_{name})", f"i(vclk_{name})", f"i(vd_{name})", f"v(q_{name})"]
        control += [f"let power_{name} = -({vdd:g} * i(vpwr_{name}) + {clock_level * vdd:g} * i(vclk_{name}) "
                    f"+ {data_level * vdd:g} * i(vd_{name}))", f"print power_{name}",
                    f"let qop_{name} = v(q_{name})", f"print qop_{name}"]
    body = "\n".join([*lines, "", ".save " + " ".join(saves), *control, ".endc", ""])
    return schematic_check.deck(f"{cell} second check, leakage operating points at {corner}", corner, vdd,
                                temperature, subckt, body)


# Logs

def read_measures(path, code, names, root):
    """Return {name: value, or None where the measure failed} of the named measures in an ngspice log."""
    name = shown(path, root)
    if not path.is_file():
        raise SecondCheckError(f"no log at {name}")
    try:
        schematic_check.read_log(path, code)
    except netlist.NetlistError as error:
        raise SecondCheckError(str(error)) from None
    wanted, found = set(names), {}
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        failed = FAILED_LINE.match(line)
        head = re.match(r"^\s*(\w+)\s*=", line)
        measure = (failed[1] if failed else head[1] if head else "").lower()
        if measure not in wanted:
            continue
        if measure in found:
            raise SecondCheckError(f"{name}:{number}: measure {measure} a second time")
        if failed:
            found[measure] = None
            continue
        match = MEASURE_LINE.match(line)
        if not match:
            raise SecondCheckError(f"{name}:{number}: cannot read the measure line '{line.strip()[:80]}'")
        found[measure] = float(match[2])
    missing = [measure for measure in names if measure not in found]
    if missing:
        raise SecondCheckError(f"{name} lacks measure {missing[0]}" + (f" and {len(missing) - 1} more"
                                                                        if len(missing) > 1 else ""))
    return found


def required(values, measure, name):
    """A measured value that must not have failed."""
    if values[measure] is None:
        raise SecondCheckError(f"{name}: measure {measure} failed")
    return values[measure]


# Judging

@dataclasses.dataclass
class Row:
    figure: str
    first: float  # the characteriser's value, in the unit of the row
    second: float  # None where the second check found none
    unit: str
    bound: str
    passed: bool
    note: str = ""

    @property
    def ratio(self):
        return self.first / self.second if self.first is not None and self.second else None


def relative_row(figure, first, second, unit, bound):
    """A row that passes where the characteriser's value lies within bound, a share of the second value."""
    passed = second is not None and second > 0 and abs(first - second) <= bound * second
    return Row(figure, first, second, unit, f"within {bound * 100:g} %", passed)


def captures(values, copy, new, vdd):
    """True where a copy's Q crosses half supply once after the edge and ends at the new value."""
    final = values[f"final_{copy.name}"]
    return (values[f"delay_{copy.name}"] is not None and values[f"second_{copy.name}"] is None
            and final is not None and abs(final - new * vdd) <= LEVEL_SHARE * vdd)


def sweep_value(values, sweep, vdd, name):
    """The least passing value of a sweep above its greatest failing one, in ns, or None, a note, and where the value
    lies outside the sweep: "below" where every copy passes, "above" where none passes above a failure, else "".

    A copy passes where it captures the new value once and keeps it, with clock to Q at most PUSH_OUT over the
    reference copy's.
    """
    new, old = characterize.captured({"kind": sweep.entry.kind, "sense": sweep.sense})

    # Check that every copy held the old value before the edge, and that the reference captured the new one
    for copy in sweep.copies:
        before = required(values, f"before_{copy.name}", name)
        if abs(before - old * vdd) > LEVEL_SHARE * vdd:
            raise SecondCheckError(f"{name}: copy {copy.name} holds Q at {before:.3f} V before the edge, not {old}")
    reference = sweep.copies[0]
    if not captures(values, reference, new, vdd):
        raise SecondCheckError(f"{name}: the reference copy {reference.name} does not capture {new}")
    bound = (1 + PUSH_OUT) * values[f"delay_{reference.name}"]

    # Judge each candidate
    passing = {copy.value: captures(values, copy, new, vdd) and values[f"delay_{copy.name}"] <= bound
               for copy in sweep.copies[1:]}
    failing = [value for value, passed in passing.items() if not passed]
    if not failing:
        return None, f"every copy passes, down to {min(passing) * 1e3:.4g} ps", "below"
    above = [value for value, passed in passing.items() if passed and value > max(failing)]
    if not above:
        return None, f"no passing copy above the failing one at {max(failing) * 1e3:.4g} ps", "above"
    note = "passes below a failing copy" if any(passed and value < max(failing)
                                               for value, passed in passing.items()) else ""
    return min(above), note, ""


def widest(results):
    """The value of an entry from the results of its sweeps, the widest of the Q edges of a pulse, and a note.

    A sweep that passes at every copy lies below the others and gives way to them. A sweep with no passing copy
    above a failure, or all sweeps passing at every copy, leave the entry without a value.
    """
    for sense, (_, note, outside) in results.items():
        if outside == "above":
            return None, f"Q {sense}: {note}" if len(results) > 1 else note
    found = {sense: value for sense, (value, _, _) in results.items() if value is not None}
    notes = [f"Q {sense}: {note}" if len(results) > 1 else note for sense, (_, note, _) in results.items() if note]
    if not found:
        return None, ", ".join(notes)
    return max(found.values()), ", ".join(notes)


def constraint_row(entry, first, second, note):
    """A row that passes where the Liberty entry lies within the allowance of the sweep's value, in ps."""
    passed = second is not None and abs(first - second) <= allowance(second) + 1e-9
    return Row(entry.figure, first * 1e3, None if second is None else second * 1e3, "ps",
               f"within {ALLOWANCE_FLOOR * 1e3:g} ps or {ALLOWANCE_SHARE * 100:g} %", passed, note)


def constraint_rows(figures, values, vdd, name):
    """A row per swept entry: the Liberty value against the sweep's, the widest Q edge for a pulse."""
    sweeps, _ = sweep_copies(figures, vdd)
    rows = []
    for entry, value in figures["entries"].items():
        results = {sweep.sense: sweep_value(values, sweep, vdd, name) for sweep in sweeps if sweep.entry == entry}
        second, note = widest(results)
        rows.append(constraint_row(entry, value, second, note))
    return rows


def energy_levels(values, nets, vdd, name):
    """{D level: {node: [voltages]}} of the energy copies."""
    levels = {}
    for level in (0, 1):
        copy = f"energy_{level}"
        levels[level] = {net: [required(values, node_measure(copy, index, sample), name)
                               for sample in range(sample_count(copy))] for index, net in enumerate(["q"] + nets)}
        q = levels[level]["q"]
        if any(abs(voltage - level * vdd) > LEVEL_SHARE * vdd for voltage in q):
            raise SecondCheckError(f"{name}: copy {copy} does not hold Q at {level} through the measured cycle")
    return levels


def state_nodesets(values, nets, name):
    """{copy: {node: voltage}} of the leakage copies at the end of the transient."""
    nodesets = {}
    for state in leakage_states():
        copy = "state_" + "".join(map(str, state))
        nodesets[copy] = {f"q_{copy}": required(values, node_measure(copy, 0, 0), name)}
        nodesets[copy].update({f"x{copy}.{net}": required(values, node_measure(copy, index, 0), name)
                               for index, net in enumerate(nets, 1)})
    return nodesets


def leakage_rows(figures, values, nodesets, vdd, name):
    """A row per state: the characteriser's leakage against the operating point's, in nW."""
    rows = []
    for state in leakage_states():
        copy = "state_" + "".join(map(str, state))
        set_q = nodesets[copy][f"q_{copy}"]
        if abs(set_q - state[2] * vdd) > LEVEL_SHARE * vdd:
            raise SecondCheckError(f"{name}: the transient leaves {copy} with Q at {set_q:.3f} V, not {state[2]}")
        power = required(values, f"power_{copy}", name) * 1e9
        q = required(values, f"qop_{copy}", name)
        held = abs(q - state[2] * vdd) <= LEVEL_SHARE * vdd

        # Check that a state the characteriser left out is lost here too
        if state in figures["lost"]:
            row = Row(f"leakage {when(state)}", None, power, "nW", "lost in both", not held)
            if held:
                row.note = f"the characteriser lost the state, but here Q holds at {q:.3f} V"
            else:
                row.note = f"lost in both, Q at {q:.3f} V"
            rows.append(row)
            continue
        row = relative_row(f"leakage {when(state)}", figures["leakage"][state], power, "nW", LEAKAGE_BOUND)
        if not held:
            row.passed, row.note = False, f"the operating point puts Q at {q:.3f} V and loses the state"
        rows.append(row)
    return rows


# Running

def start(folder, name, text, running):
    """Start ngspice on a deck in its own folder, and keep the process in running."""
    try:
        running[name] = schematic_check.start_ngspice(folder / name, name, text)
    except (netlist.NetlistError, OSError) as error:
        raise SecondCheckError(f"ngspice can't start: {error}") from None
    print(f"{NAME}: ngspice {name} started", flush=True)


def finish(folder, name, running, prefix, root, scans):
    """Wait for an ngspice run, scan its raw file for model validity, record the scan and delete the file.

    Return the exit code.
    """
    code = running.pop(name).wait()
    print(f"{NAME}: ngspice {name} ended with exit code {code}", flush=True)
    raw = folder / name / schematic_check.RAW
    scan = validity.scan_run(folder / name / f"{name}.sp", raw, f"{prefix}_{name}", 1)
    validity.record(scan, root / validity.FOLDER)
    raw.unlink(missing_ok=True)
    scans[name] = scan
    print(f"{NAME}: validity {scan.name}: {scan.result}, {scan.plots} plots, {scan.samples} samples", flush=True)
    return code


def stop(running):
    """End the runs still going once the check has failed."""
    for name, process in running.items():
        process.kill()
        process.wait()
        print(f"{NAME}: ngspice {name} stopped", flush=True)


def read_inputs(cell, corner, root):
    """The chosen figures, the extracted netlist's text, transistors, capacitors and nets, and the model cards."""
    path = root / CHARACTERIZED / cell / corner / "figures.json"
    figures = read_figures(path, cell, corner, root)
    print(f"{NAME}: read {shown(path, root)}", flush=True)

    # Read the extracted netlist that the characteriser simulates
    schematic = root / "build" / "views" / "cdl" / f"{cell}.cdl"
    extracted = root / "build" / "extracted" / f"{cell}.spice"
    if not schematic.is_file():
        raise SecondCheckError(f"no CDL view at {shown(schematic, root)}")
    try:
        circuit = netlist.read(schematic, cell)
        subckt = schematic_check.extracted_subckt(circuit, extracted)
    except netlist.NetlistError as error:
        raise SecondCheckError(str(error)) from None
    if circuit.ports != PORTS:
        raise SecondCheckError(f"no second check for ports {' '.join(circuit.ports)}, only {' '.join(PORTS)}")
    transistors, capacitors = read_extracted(subckt, cell, shown(extracted, root))
    nets = internal_nets(transistors, capacitors)

    # Read the model card of each transistor, where the hand calculations need them
    if not planned(cell, corner)[1]:
        return figures, subckt, transistors, capacitors, nets, {}, []
    models = kit_models()
    parameters, files = corner_files(models, corner)
    cache = {}
    cards = {transistor.name: model_card(models, files, parameters, transistor.model, transistor.sizes["w"],
                                         transistor.sizes["l"], cache) for transistor in transistors}
    print(f"{NAME}: {len(transistors)} transistors, {len(capacitors)} wiring capacitors, "
          f"{len({card.name for card in cards.values()})} model cards", flush=True)
    return figures, subckt, transistors, capacitors, nets, cards, files


def simulate(cell, corner, root, figures, subckt, nets, running, scans):
    """Run the decks of a cell and corner, and return the measures of each by deck name.

    The sweeps run beside the states transient, and the operating points start from the states.
    """
    folder = root / FOLDER / cell / corner
    prefix = f"second_check_{cell}_{corner}"
    entries, calculated = planned(cell, corner)
    measures = {}
    try:
        if entries:
            start(folder, "sweeps", sweep_deck(cell, corner, subckt, figures), running)
        if calculated:
            start(folder, "states", states_deck(cell, corner, subckt, nets, figures), running)
    except netlist.NetlistError as error:
        raise SecondCheckError(str(error)) from None

    # Set the leakage states from the end of the states transient
    if calculated:
        code = finish(folder, "states", running, prefix, root, scans)
        names = [node_measure(copy, index, sample) for copy in state_copies()
                 for sample in range(sample_count(copy)) for index in range(1 + len(nets))]
        measures["states"] = read_measures(folder / "states" / "states.log", code, names, root)
        measures["nodesets"] = state_nodesets(measures["states"], nets, "states.log")
        try:
            start(folder, "leakage", leakage_deck(cell, corner, subckt, nets, measures["nodesets"]), running)
        except netlist.NetlistError as error:
            raise SecondCheckError(str(error)) from None

    # Read the sweeps and the operating points
    if entries:
        code = finish(folder, "sweeps", running, prefix, root, scans)
        sweeps, _ = sweep_copies(figures, CORNERS[corner][0])
        measures["sweeps"] = read_measures(folder / "sweeps" / "sweeps.log", code, sweep_names(sweeps), root)
    if calculated:
        code = finish(folder, "leakage", running, prefix, root, scans)
        names = [f"{kind}_state_{''.join(map(str, state))}" for state in leakage_states() for kind in ("power", "qop")]
        measures["leakage"] = read_measures(folder / "leakage" / "leakage.log", code, names, root)
    return measures


def calculated_rows(figures, measures, transistors, capacitors, nets, cards, vdd):
    """The rows of the hand calculations, and the parts that the report lists."""
    rows, pins = [], {}

    # Compare pin capacitance with the hand calculation
    for pin, word in (("CLK", "clock"), ("D", "data")):
        pins[pin] = pin_capacitance(pin, transistors, capacitors, cards)
        total = sum(part.farads for part in pins[pin]) * 1e15
        for edge in ("rise", "fall"):
            rows.append(relative_row(f"{pin} {edge} capacitance", figures[f"{word}_{edge}_capacitance"] * 1e3, total,
                                     "fF", CAPACITANCE_BOUND))

    # Compare the clock energy with the C V squared of the nodes that switch
    levels = energy_levels(measures["states"], nets, vdd, "states.log")
    energy, energies, moved = clock_energy(levels, transistors, capacitors, cards, vdd)
    rows.append(relative_row(f"CLK rise plus fall energy, D held, CLK {ENERGY_SLEW * 1e3:g} ps",
                             figures["clock_energy"] * 1e3, energy * 1e15, "fJ", ENERGY_BOUND))

    # Compare leakage with the operating points
    rows += leakage_rows(figures, measures["leakage"], measures["nodesets"], vdd, "leakage.log")
    return rows, {"pins": pins, "energies": energies, "moved": moved}


def main(cell, corner, root=ROOT):
    """Run the second check of one cell at one corner; return 0 where every row passes and 1 otherwise."""
    root = pathlib.Path(root)
    started = time.monotonic()
    if corner not in CORNERS:
        raise SecondCheckError(f"no corner {corner}, only {' '.join(CORNERS)}")
    vdd = CORNERS[corner][0]
    figures, subckt, transistors, capacitors, nets, cards, files = read_inputs(cell, corner, root)

    # Run the decks, and end any run still going where one fails
    running, scans = {}, {}
    try:
        measures = simulate(cell, corner, root, figures, subckt, nets, running, scans)
    finally:
        stop(running)

    # Judge the sweeps and the hand calculations
    rows, parts = [], None
    if "sweeps" in measures:
        rows += constraint_rows(figures, measures["sweeps"], vdd, "sweeps.log")
    if "states" in measures:
        calculated, parts = calculated_rows(figures, measures, transistors, capacitors, nets, cards, vdd)
        rows += calculated

    # Print and write the table
    elapsed = time.monotonic() - started
    report = root / FOLDER / f"{cell}_{corner}.md"
    write_report(report, cell, corner, figures, rows, parts, cards, files, scans, elapsed)
    for line in table(rows):
        print(line, flush=True)
    print(f"{NAME}: report in {shown(report, root)}, {elapsed:.0f} s", flush=True)
    return verdict(rows, cell, corner, root)


def miss_key(cell, corner, row):
    """The pending list's key of a row that misses: misses:second-check:CELL/CORNER/FIGURE, spaces as _."""
    return f"misses:second-check:{cell}/{corner}/{row.figure.replace(' ', '_')}"


def verdict(rows, cell, corner, root):
    """Print the verdict and return 0 where every row passes or misses under its own pending row, else 1.

    A pending row under which the row passes is an error, so that a row is removed once it is met.
    """
    pending = root / "signoff" / "pending"
    if not pending.is_file():
        raise SecondCheckError(f"no pending list at {shown(pending, root)}")
    keys = validity.pending_keys(pending.read_text())
    listed = [row for row in rows if not row.passed and miss_key(cell, corner, row) in keys]
    failed = [row for row in rows if not row.passed and row not in listed]
    stale = [row for row in rows if row.passed and miss_key(cell, corner, row) in keys]
    for row in listed:
        print(f"{NAME}: {row.figure}: FAIL, a listed miss ({miss_key(cell, corner, row)})", flush=True)
    for row in stale:
        print(f"{NAME}: {row.figure}: PASS, but signoff/pending still lists {miss_key(cell, corner, row)}; "
              "remove the row", flush=True)
    if failed or stale:
        names = ", ".join(row.figure for row in failed + stale)
        print(f"{NAME}: FAIL ({len(failed) + len(stale)} of {len(rows)} rows: {names})", flush=True)
        return 1
    print(f"{NAME}: PASS ({len(rows) - len(listed)} rows, {len(listed)} listed misses)", flush=True)
    return 0


# Report

def number(value):
    return "none" if value is None else f"{value:.4g}"


def table(rows):
    """The Markdown table of the rows."""
    lines = ["| figure | characteriser | second | unit | ratio | bound | result |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        result = ("pass" if row.passed else "FAIL") + (f", {row.note}" if row.note else "")
        lines.append(f"| {row.figure} | {number(row.first)} | {number(row.second)} | {row.unit} | {number(row.ratio)} "
                     f"| {row.bound} | {result} |")
    return lines


def write_report(path, cell, corner, figures, rows, parts, cards, files, scans, elapsed):
    """Write the report of one cell and corner; parts holds those of the hand calculations, or None."""
    lines = [f"# Second check of {cell} at {corner}", "",
             "Each row compares a figure of the characteriser with a second simulation or a hand calculation of "
             "its own. The ratio is the characteriser's value over the second one, and a share bound is a share of "
             "the second value.", "", *table(rows), ""]

    # Describe the constraint sweeps
    if figures["entries"]:
        lines += ["## Constraint sweeps", "",
                  f"Each sweep tries the entry's allowance, {ALLOWANCE_SHARE * 100:g} % of it or "
                  f"{ALLOWANCE_FLOOR * 1e3:g} ps, in {SWEEP_DIVISIONS} steps, from {SWEEP_BELOW} allowances below the "
                  f"entry to {SWEEP_ABOVE} above it, and takes the least value above the greatest failing one. A copy "
                  f"fails where clock to Q grows by more than {PUSH_OUT * 100:g} % over the reference copy, whose D "
                  f"takes its new value {SETTLED:g} ns or more before the edge, or where Q crosses half supply again "
                  f"or ends away from the new value. CLK stays high {characterize.HIGH_PLATEAU:g} ns after the edge. "
                  f"A pulse-width sweep keeps CLK low {PULSE_LOW_BEFORE:g} ns before the pulse, sweeps each Q edge "
                  "and takes the wider, and its reference pulse is as long as that high time.",
                  "", "| entry | Liberty ps | lowest ps | step ps | copies per sweep |", "|---|---|---|---|---|"]
        for entry, value in figures["entries"].items():
            tried = candidates(value)
            lines.append(f"| {entry.figure} | {value * 1e3:.4g} | {tried[0] * 1e3:.4g} | "
                         f"{(tried[1] - tried[0]) * 1e3:.3g} | {len(tried)} |")
        lines.append("")
    if parts is not None:
        lines += calculation_report(parts, cards, files)

    # List the model validity scans
    lines += ["## Model validity", "", "| run | scan | result | plots | samples |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {scan.name} | {scan.result} | {scan.plots} | {scan.samples} |"
              for name, scan in scans.items()]
    lines += ["", f"Run time {elapsed:.0f} s.", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def calculation_report(parts, cards, files):
    """The report's sections of the pin capacitance and clock energy parts."""
    lines = ["## Pin capacitance", "", "| pin | part | fF |", "|---|---|---|"]
    for pin, found in parts["pins"].items():
        lines += [f"| {pin} | {part.what} | {part.farads * 1e15:.4g} |" for part in found]
    used = {}
    for card in cards.values():
        used.setdefault(card.name, card)
    lines += ["", f"Model cards of the corner, from {', '.join(name for name in files if 'fet' in name)}:", "",
              "| device | card | file | toxe nm | epsrox | Cox fF/um2 | cgso fF/um | cgdo fF/um |",
              "|---|---|---|---|---|---|---|---|"]
    for card in used.values():
        lines.append(f"| {card.model} | {card.name} | {card.file} | {card.values['toxe'] * 1e9:.4g} | "
                     f"{card.values['epsrox']:g} | {oxide_capacitance(card) * 1e3:.4g} | "
                     f"{card.values['cgso'] * 1e9:.4g} | {card.values['cgdo'] * 1e9:.4g} |")

    # List the clock energy parts
    lines += ["", "## Clock energy", "",
              f"Nodes that span more than {MOVE_SHARE * 100:g} % of the supply over one clock cycle, each charged once "
              "a cycle from the supply.", "", "| D | node | low V | high V | linear fF | fJ |",
              "|---|---|---|---|---|---|"]
    for level in sorted(parts["moved"]):
        lines += [f"| {level} | {node} | {low:.3f} | {high:.3f} | {linear * 1e15:.4g} | {energy * 1e15:.4g} |"
                  for node, low, high, linear, energy in parts["moved"][level]]
        lines.append(f"| {level} | all | | | | {parts['energies'][level] * 1e15:.4g} |")
    return lines + [""]
