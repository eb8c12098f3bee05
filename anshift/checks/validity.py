"""Model validity scan of ngspice runs"""

import dataclasses
import json
import logging
import math
import os
import pathlib
import re
import sys
import tomllib

import numpy
from spicelib import RawRead

from anshift import netlist

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS_PATH = pathlib.Path("tech") / "device_limits.toml"
FOLDER = pathlib.Path("build") / "checks" / "validity"
PENDING = pathlib.Path("signoff") / "pending"
MODELS = pathlib.Path("sky130A") / "libs.tech" / "combined"

# Subcircuits that the scan judges, and those of the kit that it leaves out
CELL_PREFIX = "anshift_"
KIT_PREFIX = "sky130_"

CLASSES = ("port", "internal")
GROUND = ("0", "gnd")

# How far each class of quantity may go beyond its range, in V
ALLOWANCE = {"port": 0.0, "internal": 0.1}

# Compare with the bounds to 1 uV.
# ngspice solves node voltages to its vntol of 1 uV, and a PWL source's corner lands a rounding step past its level.
RESOLUTION = 1e-6

# Line that starts the data of a plot in an ngspice binary raw file
BINARY = b"Binary:\n"

# Deepest subcircuit nesting that the scan follows
DEPTH_LIMIT = 32

# Keys of a recorded run
RUN_KEYS = ("name", "result", "deck", "raw", "plots", "samples", "table", "allowance", "resolution", "kinds",
            "wrong_sign_vgs", "left_out", "errors", "faults")
KIND_KEYS = ("kind", "instances", "devices", "wrong_sign_vgs", "port", "internal", "port_past", "internal_past")
WORST_KEYS = ("quantity", "value", "low", "high", "excess", "margin", "device", "model", "instance", "plot", "time")

# Limit keywords that a model file may state, as a parameter MODEL__vds_max or in a model card
STATED_PARAMETER = r"v(?:ds|gs|gd|gb|bs|bd|sd|db|sb)\w*?(?:max|min)\w*"
STATED_CARD = re.compile(rf"\b({STATED_PARAMETER})\s*=\s*('[^']*'|\{{[^}}]*\}}|[^\s']+)", re.I)


class ValidityError(Exception):
    """An input of the validity scan that can't be used."""


def shown(path, root=ROOT):
    """Name a file relative to the project root where it lies inside it."""
    path = pathlib.Path(path)
    return str(path.relative_to(root)) if path.is_absolute() and path.is_relative_to(root) else str(path)


# Limit table

@dataclasses.dataclass(frozen=True)
class Limits:
    model: str
    polarity: str
    ranges: dict  # quantity -> (lowest, highest) in V, as the scan applies them
    takes: str = ""  # model whose row this one takes, where the document gives none


def stated_range(value, where, key):
    """Check a [lowest, highest] pair of volts and return it as a tuple."""
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(number, (int, float)) and not isinstance(number, bool) for number in value)):
        raise ValidityError(f"{where} needs {key} as [lowest, highest] in V")
    low, high = (float(number) for number in value)
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise ValidityError(f"{where} has {key} {value}, not a range from lowest to highest")
    return low, high


def load_limits(path=None):
    """Read the model validity table and return {model: Limits} for the library's four devices."""
    path = pathlib.Path(path or ROOT / LIMITS_PATH)
    name = shown(path)
    if not path.is_file():
        raise ValidityError(f"limit table {name} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ValidityError(f"limit table {name} can't be read: {error}") from None
    rows = table.get("device")
    if set(table) != {"document", "section", "device"} or not isinstance(rows, list) or not rows:
        raise ValidityError(f"limit table {name} must hold document, section and [[device]] rows, and nothing else")

    # Check each row
    stated = {}
    for number, row in enumerate(rows, 1):
        where = f"limit table {name}, row {number}"
        if not isinstance(row, dict) or not isinstance(row.get("model"), str):
            raise ValidityError(f"{where} names no model")
        where = f"{where} ({row['model']})"
        keys = {"model", "polarity", "takes"} if "takes" in row else {"model", "polarity", "vds", "vgs", "vbs"}
        if set(row) != keys:
            raise ValidityError(f"{where} must hold {', '.join(sorted(keys))}, found {', '.join(sorted(row))}")
        if "takes" in row and not isinstance(row["takes"], str):
            raise ValidityError(f"{where} needs takes as a model name")
        if row["polarity"] not in ("n", "p"):
            raise ValidityError(f"{where} has polarity {row['polarity']!r}, not n or p")
        if row["model"] in stated:
            raise ValidityError(f"{where} repeats a model")
        ranges = {}
        if "takes" not in row:
            ranges = {key: stated_range(row[key], where, key) for key in ("vds", "vgs", "vbs")}

            # Require VDS and VGS to end at 0 on the side that the source rule leaves them
            edge = 0 if row["polarity"] == "n" else 1
            for key in ("vds", "vgs"):
                if ranges[key][edge] != 0:
                    raise ValidityError(f"{where} has {key} {list(ranges[key])}, which must "
                                        f"{'start' if edge == 0 else 'end'} at 0 for an {row['polarity']}FET")
        stated[row["model"]] = (row["polarity"], ranges, row.get("takes", ""))

    # Give each row that takes another's its ranges
    limits = {}
    for model, (polarity, ranges, takes) in stated.items():
        if takes:
            if takes not in stated or stated[takes][2]:
                raise ValidityError(f"limit table {name}: {model} takes the row of {takes}, "
                                    "which has no ranges of its own")
            if stated[takes][0] != polarity:
                raise ValidityError(f"limit table {name}: {model} takes the row of {takes}, of the other polarity")
            ranges = stated[takes][1]

        # Bound VDS by the magnitude of its range, and VGS and VGD by that of the VGS range
        # The source rule gives VDS its sign, so the bound at 0 would only be touched where drain and source meet.
        drain = max(abs(bound) for bound in ranges["vds"])
        gate = max(abs(bound) for bound in ranges["vgs"])
        limits[model] = Limits(model, polarity, {"VDS": (-drain, drain), "VGS": (-gate, gate), "VGD": (-gate, gate),
                                                 "VBS": ranges["vbs"]}, takes)
    missing = sorted(set(netlist.ALLOWED_MODELS) - set(limits))
    extra = sorted(set(limits) - set(netlist.ALLOWED_MODELS))
    if missing or extra:
        raise ValidityError(f"limit table {name} must hold the four devices"
                            + f", lacks {', '.join(missing)}" * bool(missing)
                            + f", adds {', '.join(extra)}" * bool(extra))
    return limits


# Deck

@dataclasses.dataclass
class Element:
    name: str  # as written
    nets: list  # lowercase
    target: str  # subcircuit or model, lowercase
    where: str  # file and line


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Deck:
    top: list  # elements outside any subcircuit
    subcircuits: dict  # lowercase name -> Subcircuit
    globals: set


def split_words(line):
    """Split a SPICE line into words, keeping {...} and quoted groups whole and joining key = value."""
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"""(?:\{[^}]*\}|'[^']*'|"[^"]*"|[^\s{}'"])+""", line)


def logical_lines(text, name, skip_title):
    """Return (where, line) pairs with continuations joined and comments dropped."""
    joined = []
    for number, line in enumerate(text.split("\n"), 1):
        if skip_title and number == 1:
            continue
        stripped = re.sub(r"(;|\s\$\s|\s\$$).*", "", line).strip()
        if stripped.startswith("+"):
            if not joined:
                raise ValidityError(f"{name}:{number}: a continuation with no line before it")
            joined[-1][1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            joined.append([f"{name}:{number}", stripped])
    return [(where, line) for where, line in joined]


def read_deck_text(text, folder, name="deck", skip_title=True, deck=None, current=None, depth=0):
    """Read the X and M elements of a deck and its subcircuits, following .include files relative to folder."""
    deck = deck or Deck([], {}, set())
    skipping = None
    for where, line in logical_lines(text, name, skip_title):
        words = split_words(line)
        keyword = words[0].lower()

        # Skip .control blocks and library sections
        if skipping:
            if keyword == skipping:
                skipping = None
            continue
        if keyword == ".control":
            skipping = ".endc"
        elif keyword == ".lib" and len(words) == 2:
            skipping = ".endl"
        elif keyword == ".end":
            break

        # Follow included files
        elif keyword in (".include", ".inc"):
            if len(words) != 2:
                raise ValidityError(f"{where}: {words[0]} needs one file name")
            path = pathlib.Path(words[1].strip("'\""))
            path = path if path.is_absolute() else folder / path
            if depth >= DEPTH_LIMIT:
                raise ValidityError(f"{where}: included files nest deeper than {DEPTH_LIMIT}")
            if not path.is_file():
                raise ValidityError(f"{where}: included file {shown(path)} does not exist")
            try:
                included = path.read_text()
            except UnicodeDecodeError as error:
                raise ValidityError(f"{where}: included file {shown(path)} is not text: {error}") from None
            current = read_deck_text(included, path.parent, shown(path), False, deck, current, depth + 1)

        # Collect subcircuits
        elif keyword == ".subckt":
            if current is not None:
                raise ValidityError(f"{where}: .subckt inside {current.name}")
            if len(words) < 2:
                raise ValidityError(f"{where}: .subckt needs a name")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word.lower())
            current = Subcircuit(words[1].lower(), ports)
            if current.name in deck.subcircuits:
                raise ValidityError(f"{where}: a second .subckt {words[1]}")
        elif keyword == ".ends":
            if current is None:
                raise ValidityError(f"{where}: .ends with no open .subckt")
            deck.subcircuits[current.name] = current
            current = None
        elif keyword == ".global":
            deck.globals.update(word.lower() for word in words[1:])

        # Keep X and M elements
        elif keyword[0] in "xm":
            positional = [word for word in words if "=" not in word and word.lower() != "params:"]
            if keyword[0] == "m":
                if len(positional) < 6:
                    raise ValidityError(f"{where}: {words[0]} needs drain, gate, source, body and a model")
                element = Element(words[0], [net.lower() for net in positional[1:5]], positional[5].lower(), where)
            else:
                if len(positional) < 2:
                    raise ValidityError(f"{where}: {words[0]} names no subcircuit")
                element = Element(words[0], [net.lower() for net in positional[1:-1]], positional[-1].lower(), where)
            (current.elements if current is not None else deck.top).append(element)
    if skipping:
        raise ValidityError(f"{name}: a block has no {skipping}")
    if depth == 0 and current is not None:
        raise ValidityError(f"{name}: .subckt {current.name} has no .ends")
    return deck if depth == 0 else current


# Hierarchy

@dataclasses.dataclass
class Device:
    name: str  # path inside its instance, as written
    model: str
    nodes: tuple  # drain, gate, source and body nodes, "0" for ground
    on_ports: tuple  # True where a terminal sits on a port or supply of its instance


@dataclasses.dataclass
class Instance:
    path: str  # as written, "Xrace.Xfirst"
    kind: str
    port_nodes: set
    devices: list = dataclasses.field(default_factory=list)


def find_instances(deck, limits):
    """Walk the deck from the top and return its anshift instances and the names of instances left out."""
    instances, left_out = [], []

    def node(net, prefix, nets):
        if net in GROUND:
            return "0"
        if net in deck.globals:
            return net
        return nets.get(net, prefix.lower() + net)

    def connect(element, subcircuit, prefix, nets):
        if len(element.nets) != len(subcircuit.ports):
            raise ValidityError(f"{element.where}: {element.name} has {len(element.nets)} nets, and "
                                f"{subcircuit.name} {len(subcircuit.ports)} ports")
        return dict(zip(subcircuit.ports, (node(net, prefix, nets) for net in element.nets)))

    def walk(elements, prefix, nets, inside, inner, depth):
        if depth > DEPTH_LIMIT:
            raise ValidityError(f"subcircuits nest deeper than {DEPTH_LIMIT} at {prefix}")
        for element in elements:
            path = prefix + element.name
            subcircuit = deck.subcircuits.get(element.target)
            is_device = element.name[0] in "mM" or element.target in limits

            # Start an anshift instance
            if element.target.startswith(CELL_PREFIX) and not is_device:
                if subcircuit is None:
                    raise ValidityError(f"{element.where}: {element.name} names {element.target}, which the deck "
                                        "does not define")
                ports = connect(element, subcircuit, prefix, nets)
                instance = Instance(path, subcircuit.name, set(ports.values()) | {"0"} | deck.globals)
                instances.append(instance)
                walk(subcircuit.elements, path + ".", ports, instance, "", depth + 1)

            # Add a device to the instance it lies in
            elif inside is not None and is_device:
                if element.target not in limits:
                    raise ValidityError(f"{element.where}: {path} is a {element.target}, a model outside "
                                        f"{LIMITS_PATH}")
                if len(element.nets) != 4:
                    raise ValidityError(f"{element.where}: {element.name} needs drain, gate, source and body")
                nodes = tuple(node(net, prefix, nets) for net in element.nets)
                inside.devices.append(Device(inner + element.name, element.target, nodes,
                                             tuple(each in inside.port_nodes for each in nodes)))

            # Go into a subcircuit of the deck
            elif subcircuit is not None and not element.target.startswith(KIT_PREFIX):
                walk(subcircuit.elements, path + ".", connect(element, subcircuit, prefix, nets), inside,
                     inner + element.name + "." if inside is not None else "", depth + 1)

            # Leave out what is not an anshift cell, or name an unknown model inside one
            elif inside is None:
                left_out.append(f"{path} ({element.target})")
            else:
                raise ValidityError(f"{element.where}: {path} is a {element.target}, a model outside {LIMITS_PATH}")

    walk(deck.top, "", {}, None, "", 0)
    return instances, left_out


def vector(node):
    return f"v({node})"


def deck_vectors(text, folder):
    """Return the vectors that the scan reads from a run of the deck text, in a fixed order."""
    instances, _ = find_instances(read_deck_text(text, pathlib.Path(folder)), load_limits())
    nodes = {node for instance in instances for device in instance.devices for node in device.nodes if node != "0"}
    return [vector(node) for node in sorted(nodes)]


# Raw files

@dataclasses.dataclass
class Plot:
    label: str  # raw file name and plot number
    time: numpy.ndarray  # None for an operating point
    waves: dict  # vector name -> samples


def raw_layout(path):
    """Walk the headers of an ngspice binary raw file and return the (variables, points) of each plot.

    spicelib reads a file whose counts disagree with its list of variables or with its size without complaint, so the
    scan checks the layout itself first.
    """
    name = shown(path)
    data = path.read_bytes()
    position, layout = 0, []
    while position < len(data):
        end = data.find(BINARY, position)
        if end < 0:
            raise ValidityError(f"raw file {name} has no binary section after byte {position}")
        lines = data[position:end].decode("latin-1").split("\n")
        fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
        try:
            variables, points = int(fields["No. Variables"]), int(fields["No. Points"])
        except (KeyError, ValueError):
            raise ValidityError(f"raw file {name}, plot {len(layout) + 1}: no counts of variables and points") from None
        if fields.get("Flags", "").strip() != "real":
            raise ValidityError(f"raw file {name}, plot {len(layout) + 1}: flags {fields.get('Flags', '').strip()!r}, "
                                "where the scan reads real values only")
        listed = [line for line in lines if re.match(r"\t\d+\t", line)]
        if len(listed) != variables or variables < 1 or points < 1:
            raise ValidityError(f"raw file {name}, plot {len(layout) + 1}: {variables} variables and {points} points "
                                f"in its counts, {len(listed)} variables listed")
        start = end + len(BINARY)
        position = start + 8 * variables * points
        if position > len(data):
            raise ValidityError(f"raw file {name}, plot {len(layout) + 1}: {8 * variables * points} bytes of data "
                                f"stated, {len(data) - start} there")
        layout.append((variables, points))
    return layout


def read_plots(raw):
    """Read every plot of each raw file, in order."""
    plots = []
    for path in raw:
        name = shown(path)
        if not path.is_file():
            raise ValidityError(f"raw file {name} does not exist")
        layout = raw_layout(path)

        # Quiet spicelib's own log, since the scan reports each failure itself
        logging.getLogger("spicelib").setLevel(logging.CRITICAL)

        # Treat any failure of the reader as a file that can't be read, since spicelib raises many kinds
        try:
            read = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
            found = []
            for number, plot in enumerate(read.plots, 1):
                waves = {trace.lower(): numpy.asarray(plot.get_wave(trace)) for trace in plot.get_trace_names()}
                time = numpy.asarray(plot.get_axis()) if plot.has_axis else None
                found.append(Plot(f"{path.name}:{number}", time, waves))
        except Exception as error:
            raise ValidityError(f"raw file {name} can't be read: {type(error).__name__}: {error}") from None
        if not found:
            raise ValidityError(f"raw file {name} holds no plot")
        if [(len(plot.waves), len(next(iter(plot.waves.values())))) for plot in found] != layout:
            raise ValidityError(f"raw file {name}: spicelib read {len(found)} plots, and the headers give "
                                f"{len(layout)} of other sizes")

        # Check the samples
        for plot in found:
            lengths = {len(wave) for wave in plot.waves.values()}
            if len(lengths) != 1 or 0 in lengths:
                raise ValidityError(f"raw file {name}, plot {plot.label}: vectors of unequal or no length")
            for trace, wave in plot.waves.items():
                if wave.dtype.kind != "f" or not numpy.all(numpy.isfinite(wave)):
                    raise ValidityError(f"raw file {name}, plot {plot.label}: {trace} holds values that are not "
                                        "finite real numbers")
        plots += found
    return plots


# Scan

@dataclasses.dataclass
class Worst:
    quantity: str
    value: float
    low: float
    high: float
    excess: float  # V past the range, negative inside it
    margin: float  # V left before the allowance of its class, negative past it
    device: str
    model: str
    instance: str
    plot: str
    time: float  # s, None for an operating point


@dataclasses.dataclass
class KindScan:
    kind: str
    instances: int = 0
    devices: int = 0
    wrong_sign_vgs: int = 0
    port: Worst = None
    internal: Worst = None
    port_past: int = 0  # samples of a quantity more than the allowance past its range
    internal_past: int = 0


@dataclasses.dataclass
class RunScan:
    name: str
    deck: str
    raw: list
    plots: int = 0
    samples: int = 0
    kinds: list = dataclasses.field(default_factory=list)
    left_out: list = dataclasses.field(default_factory=list)
    errors: list = dataclasses.field(default_factory=list)
    faults: list = dataclasses.field(default_factory=list)

    @property
    def result(self):
        return "ERROR" if self.errors else "FAIL" if self.faults else "PASS"

    @property
    def wrong_sign_vgs(self):
        return sum(kind.wrong_sign_vgs for kind in self.kinds)


def device_quantities(device, limits, voltage):
    """Return {quantity: (values, on ports)} and VGS for one device over the samples of a plot."""
    drain, gate, source, body = (voltage(node) for node in device.nodes)
    on_drain, on_gate, on_source, on_body = device.on_ports

    # Take the source as the lower channel terminal of an nFET and the higher of a pFET
    first = drain < source if limits.polarity == "n" else drain > source
    low_side = numpy.where(first, drain, source)
    high_side = numpy.where(first, source, drain)
    source_on_port = numpy.where(first, on_drain, on_source)
    drain_on_port = numpy.where(first, on_source, on_drain)
    both = numpy.full(len(drain), on_drain and on_source)
    vgs = gate - low_side
    return {"VDS": (high_side - low_side, both), "VGS": (vgs, on_gate & source_on_port),
            "VGD": (gate - high_side, on_gate & drain_on_port), "VBS": (body - low_side, on_body & source_on_port)}, vgs


def scan_plots(instances, plots, limits):
    """Scan every device of every instance over every plot, and return the KindScan of each kind."""
    kinds = {}
    for instance in instances:
        kind = kinds.setdefault(instance.kind, KindScan(instance.kind))
        kind.instances += 1
        kind.devices += len(instance.devices)
    for plot in plots:
        samples = len(next(iter(plot.waves.values())))
        zero = numpy.zeros(samples)

        def voltage(node):
            return zero if node == "0" else plot.waves[vector(node)]

        for instance in instances:
            kind = kinds[instance.kind]
            for device in instance.devices:
                device_limits = limits[device.model]
                quantities, vgs = device_quantities(device, device_limits, voltage)

                # Count VGS of the wrong sign
                wrong = vgs < -RESOLUTION if device_limits.polarity == "n" else vgs > RESOLUTION
                kind.wrong_sign_vgs += int(numpy.count_nonzero(wrong))

                # Keep the worst sample of each class, the first of equals
                for quantity, (values, on_ports) in quantities.items():
                    low, high = device_limits.ranges[quantity]
                    excess = numpy.maximum(low - values, values - high)
                    for name, mask in (("port", on_ports), ("internal", ~on_ports)):
                        if not mask.any():
                            continue
                        masked = numpy.where(mask, excess, -numpy.inf)
                        past = int(numpy.count_nonzero(masked > ALLOWANCE[name] + RESOLUTION))
                        setattr(kind, f"{name}_past", getattr(kind, f"{name}_past") + past)
                        index = int(numpy.argmax(masked))
                        worst = getattr(kind, name)
                        if worst is None or masked[index] > worst.excess:
                            time = None if plot.time is None else float(plot.time[index])
                            setattr(kind, name, Worst(quantity, float(values[index]), low, high, float(masked[index]),
                                                      ALLOWANCE[name] - float(masked[index]), device.name,
                                                      device.model, instance.path, plot.label, time))
    return list(kinds.values())


def millivolts(volts):
    """Write volts as mV to 0.1 mV, with no minus sign on a zero."""
    return f"{round(volts * 1e3, 1) + 0.0:.1f} mV"


def describe(worst):
    """Say where a worst quantity lies, in one line."""
    when = "at the operating point" if worst.time is None else f"at {worst.time * 1e9:.3f} ns"
    return (f"{worst.quantity} of {worst.device} ({worst.model}) in {worst.instance} is {worst.value:.4f} V, "
            f"{millivolts(worst.excess)} past [{worst.low:g}, {worst.high:g}] V, plot {worst.plot} {when}")


def scan_run(deck, raw, name, plots=None):
    """Scan one ngspice run: its deck and its raw file, or a list of raw files, and return the RunScan.

    Where plots is given, the raw files must hold that many plots in all. An input that can't be used gives a scan
    with errors, which counts as failed.
    """
    deck = pathlib.Path(deck)
    raw = [pathlib.Path(raw)] if isinstance(raw, (str, os.PathLike)) else [pathlib.Path(path) for path in raw]
    scan = RunScan(name, shown(deck), [shown(path) for path in raw])
    try:
        limits = load_limits()

        # Read the deck and find the anshift instances
        if not deck.is_file():
            raise ValidityError(f"deck {shown(deck)} does not exist")
        try:
            text = deck.read_text()
        except UnicodeDecodeError as error:
            raise ValidityError(f"deck {shown(deck)} is not text: {error}") from None
        instances, scan.left_out = find_instances(read_deck_text(text, deck.parent, shown(deck)), limits)
        if not instances:
            raise ValidityError(f"deck {shown(deck)} holds no instance of an {CELL_PREFIX} subcircuit")

        # Read the plots and require every vector of the deck in each
        found = read_plots(raw)
        if plots is not None and len(found) != plots:
            raise ValidityError(f"the raw files hold {len(found)} plots, and the run simulated {plots}")
        needed = {vector(node) for instance in instances for device in instance.devices for node in device.nodes
                  if node != "0"}
        for plot in found:
            missing = sorted(needed - set(plot.waves))
            if missing:
                raise ValidityError(f"plot {plot.label} lacks {len(missing)} vectors of the deck, "
                                    f"first {', '.join(missing[:3])}")
        scan.plots = len(found)
        scan.samples = sum(len(next(iter(plot.waves.values()))) for plot in found)
        scan.kinds = scan_plots(instances, found, limits)
    except ValidityError as error:
        scan.errors.append(str(error))
        return scan

    # Judge each kind's worst quantity of each class
    for kind in scan.kinds:
        for name_of_class in CLASSES:
            worst = getattr(kind, name_of_class)
            if worst is not None and worst.margin < -RESOLUTION:
                past = getattr(kind, f"{name_of_class}_past")
                scan.faults.append(f"{kind.kind}: {past} samples of {name_of_class} quantities more than "
                                   f"{ALLOWANCE[name_of_class] * 1e3:g} mV past their range, worst {describe(worst)}")
    return scan


# Record

def as_record(scan):
    """The JSON fields of a scan."""
    kinds = []
    for kind in scan.kinds:
        fields = dataclasses.asdict(kind)
        kinds.append({key: fields[key] for key in KIND_KEYS})
    return {"name": scan.name, "result": scan.result, "deck": scan.deck, "raw": scan.raw, "plots": scan.plots,
            "samples": scan.samples, "table": str(LIMITS_PATH), "allowance": ALLOWANCE, "resolution": RESOLUTION,
            "kinds": kinds, "wrong_sign_vgs": scan.wrong_sign_vgs, "left_out": scan.left_out, "errors": scan.errors,
            "faults": scan.faults}


def summary(scan):
    """The short text of a scan."""
    lines = [f"Model validity scan of {scan.name}", "", f"deck     {scan.deck}",
             *(f"raw      {path}" for path in scan.raw), f"table    {LIMITS_PATH}",
             f"plots    {scan.plots}, {scan.samples} samples", ""]
    for kind in scan.kinds:
        lines.append(f"{kind.kind}: {kind.instances} instances, {kind.devices} devices, "
                     f"{kind.wrong_sign_vgs} samples of VGS with the wrong sign")
        for name in CLASSES:
            worst = getattr(kind, name)
            lines.append(f"  worst {name}: " + ("none" if worst is None else
                         f"margin {millivolts(worst.margin)}, {describe(worst)}"))
    lines += [f"left out: {item}" for item in scan.left_out]
    lines += [f"error: {error}" for error in scan.errors] + [f"fault: {fault}" for fault in scan.faults]
    return "\n".join(lines + ["", f"result: {scan.result}", ""])


def record(scan, folder):
    """Write the scan as folder/NAME.json and a short folder/NAME.txt, and return the JSON file."""
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", scan.name):
        raise ValidityError(f"run name {scan.name!r} is not a plain file name")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{scan.name}.json"
    path.write_text(json.dumps(as_record(scan), indent=1) + "\n")
    (folder / f"{scan.name}.txt").write_text(summary(scan))
    return path


def pending_keys(text):
    """The keys of the pending list's rows."""
    return {line.split()[0] for line in text.split("\n") if line.strip() and not line.startswith("#")}


def verdict(result, name, keys):
    """Return the exit code and a word for a run's result, given the pending list's keys.

    A failed run passes only where the pending list holds its row misses:validity:NAME, and a row under which nothing
    fails is an error. An error of the scan is never a listed miss.
    """
    key = f"misses:validity:{name}"
    if result == "ERROR":
        return 1, f"ERROR, which {key} in signoff/pending can't excuse" if key in keys else "ERROR"
    if result == "FAIL" and key in keys:
        return 0, f"FAIL, a listed miss ({key})"
    if result == "FAIL":
        return 1, "FAIL"
    if key in keys:
        return 1, f"PASS, but signoff/pending still lists {key}; remove the row"
    return 0, "PASS"


# Cross-check with the model files

def model_file_limits(folder, models):
    """Return {model: {keyword: value}} of the limits that the model files under folder state for each model.

    A limit is stated as a parameter MODEL__vds_max (and the like) anywhere in the files, or as a keyword such as
    vds_max in the model cards of the model's subcircuit. An empty dict means that the files state none.
    """
    folder = pathlib.Path(folder)
    files = sorted(folder.rglob("*.spice")) if folder.is_dir() else []
    if not files:
        raise ValidityError(f"no model files (*.spice) under {folder}")
    texts = [path.read_text(errors="replace") for path in files]
    found = {}
    for model in models:
        stated, defined = {}, False
        parameter = re.compile(rf"\b{re.escape(model)}__({STATED_PARAMETER})\s*=\s*('[^']*'|[^\s']+)", re.I)
        block = re.compile(rf"(?ims)^\s*\.subckt\s+{re.escape(model)}\s.*?^\s*\.ends\b")
        for text in texts:
            stated.update((match[1].lower(), match[2].strip("'")) for match in parameter.finditer(text))
            for match in block.finditer(text):
                defined = True
                stated.update((card[1].lower(), card[2].strip("'")) for card in STATED_CARD.finditer(match[0]))
        if not defined:
            raise ValidityError(f"the model files under {folder} define no subcircuit {model}")
        found[model] = stated
    return found


def cross_check_line(limits):
    """Say for each device of the table whether the installed model files state limits."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ValidityError("PDK_ROOT is not set, so the model files can't be searched")
    found = model_file_limits(pathlib.Path(pdk) / MODELS, sorted(limits))
    parts = []
    for model, stated in found.items():
        parts.append(f"{model} " + ("not stated" if not stated else
                                    "stated " + ", ".join(f"{key}={value}" for key, value in sorted(stated.items()))))
    return f"model files ($PDK_ROOT/{MODELS}): " + "; ".join(parts)


# Report

def read_record(path):
    """Read one recorded run and check its fields."""
    try:
        fields = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ValidityError(f"{path.name} can't be read: {error}") from None
    if not isinstance(fields, dict) or set(fields) != set(RUN_KEYS):
        raise ValidityError(f"{path.name} must hold the fields {', '.join(RUN_KEYS)}")
    if fields["name"] != path.stem:
        raise ValidityError(f"{path.name} records run {fields['name']!r}")
    expected = "ERROR" if fields["errors"] else "FAIL" if fields["faults"] else "PASS"
    if fields["result"] != expected:
        raise ValidityError(f"{path.name} gives result {fields['result']!r}, where its errors and faults give "
                            f"{expected}")
    if not isinstance(fields["kinds"], list) or not all(
            isinstance(kind, dict) and set(kind) == set(KIND_KEYS)
            and all(kind[name] is None or (isinstance(kind[name], dict) and set(kind[name]) == set(WORST_KEYS))
                    for name in CLASSES) for kind in fields["kinds"]):
        raise ValidityError(f"{path.name} holds a kind without the fields {', '.join(KIND_KEYS)}")
    if fields["result"] != "ERROR" and not fields["kinds"]:
        raise ValidityError(f"{path.name} scanned no anshift instance")
    return fields


def least_margin(fields, name):
    """Return the worst quantity of one class over every kind of a run, the least margin, or None."""
    worst = None
    for kind in fields["kinds"]:
        found = kind[name]
        if found is not None and (worst is None or found["margin"] < worst["margin"]):
            worst = found
    return worst


def table_cell(worst):
    if worst is None:
        return "none"
    when = "op" if worst["time"] is None else f"{worst['time'] * 1e9:.3f} ns"
    return f"{millivolts(worst['margin']):>10} {worst['quantity']} {worst['device']} in {worst['instance']}, {when}"


def report(root=ROOT):
    """Print the table of every recorded run and return 1 if any run failed unlisted, or none was recorded."""
    root = pathlib.Path(root)
    folder = root / FOLDER
    paths = sorted(folder.glob("*.json")) if folder.is_dir() else []
    print(f"validity: reading {len(paths)} runs from {FOLDER}", flush=True)
    if not paths:
        print(f"validity: FAIL (no run recorded in {FOLDER}; a scan that never ran is no pass)", flush=True)
        return 1
    pending = root / PENDING
    if not pending.is_file():
        print(f"validity: error: no pending list at {PENDING}", file=sys.stderr)
        return 1
    keys = pending_keys(pending.read_text())

    # Print a row per run
    failed = []
    width = max(len(path.stem) for path in paths)
    print(f"{'run':<{width}} {'result':<6} {'worst port margin':<60} {'worst internal margin':<60} wrong-sign VGS",
          flush=True)
    for path in paths:
        try:
            fields = read_record(path)
        except ValidityError as error:
            print(f"validity: error: {error}", file=sys.stderr, flush=True)
            failed.append(path.stem)
            continue
        code, word = verdict(fields["result"], fields["name"], keys)
        print(f"{fields['name']:<{width}} {fields['result']:<6} {table_cell(least_margin(fields, 'port')):<60} "
              f"{table_cell(least_margin(fields, 'internal')):<60} {fields['wrong_sign_vgs']}", flush=True)
        for line in fields["errors"] + fields["faults"]:
            print(f"  {line}", flush=True)
        if code:
            failed.append(fields["name"])
            print(f"  {word}", flush=True)
        elif word != "PASS":
            print(f"  {word}", flush=True)

    # Say what the model files state
    try:
        print(f"validity: {cross_check_line(load_limits(root / LIMITS_PATH))}", flush=True)
    except ValidityError as error:
        print(f"validity: error: {error}", file=sys.stderr, flush=True)
        failed.append("model file cross-check")

    # Judge
    if failed:
        print(f"validity: FAIL ({len(failed)} of {len(paths)} runs or checks: {', '.join(failed)})", flush=True)
        return 1
    print(f"validity: PASS ({len(paths)} runs)", flush=True)
    return 0
