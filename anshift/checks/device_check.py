"""Device-set check of a drawn cell."""

import collections
import dataclasses
import pathlib
import re
import tomllib

import klayout.db as kdb

from anshift import netlist, rules

NAME = "devices"
MARKERS_PATH = pathlib.Path("tech") / "device_markers.toml"
RULES_PATH = pathlib.Path("tech") / "sky130_rules.toml"
POLARITIES = {"n": "nFET", "p": "pFET"}
REQUIRED_KEYS = ("name", "layer", "datatype", "polarity", "device")
OPTIONAL_KEYS = ("with", "fail", "note")
GDS_NUMBER_LIMIT = 65535
SPICE_VALUE = rf"{netlist.NUMBER}(?:meg|[tgkmunpf])?"


class DeviceCheckError(Exception):
    """An input of the device-set check that can't be used."""


@dataclasses.dataclass
class Marker:
    layers: tuple  # (name, layer, datatype) of each marker, the entry's own first
    polarity: str
    device: str
    fail: bool

    @property
    def label(self):
        return "+".join(name for name, _, _ in self.layers)

    @property
    def numbers(self):
        return "+".join(f"{layer}/{datatype}" for _, layer, datatype in self.layers)

    @property
    def fails(self):
        return self.fail or self.device not in netlist.ALLOWED_MODELS


@dataclasses.dataclass
class Device:
    name: str
    model: str
    line: int


@dataclasses.dataclass
class Gate:
    polarity: str
    x: float  # centre in um
    y: float
    markers: list  # entries that describe the gate


def counted(number, noun):
    """Write a count with its noun, plural where it needs one."""
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def shown(path, root):
    """Name a file relative to the project root where it lies inside it."""
    path = pathlib.Path(path)
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


# Marker table

def load_markers(path, known_layers=None, root=pathlib.Path(".")):
    """Read the marker table, check every entry and return its markers."""
    name = shown(path, root)
    if not path.is_file():
        raise DeviceCheckError(f"marker table {name} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DeviceCheckError(f"marker table {name} can't be read: {error}") from None
    entries = table.get("marker")
    if set(table) != {"marker"} or not isinstance(entries, list) or not entries:
        raise DeviceCheckError(f"marker table {name} must hold [[marker]] entries and nothing else")

    # Check each entry
    layers = {}
    for number, entry in enumerate(entries, 1):
        where = f"marker table {name}, entry {number}"
        if not isinstance(entry, dict):
            raise DeviceCheckError(f"{where} is not a table")
        missing = [key for key in REQUIRED_KEYS if key not in entry]
        if missing:
            raise DeviceCheckError(f"{where} ({entry.get('name', 'no name')}) has no {', '.join(missing)}")
        unknown = sorted(set(entry) - set(REQUIRED_KEYS) - set(OPTIONAL_KEYS))
        if unknown:
            raise DeviceCheckError(f"{where} ({entry['name']}) has unknown keys {', '.join(unknown)}")
        where = f"{where} ({entry['name']})"
        if not isinstance(entry["name"], str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", entry["name"]):
            raise DeviceCheckError(f"{where} needs a name of letters, digits and underscores")
        for key in ("layer", "datatype"):
            value = entry[key]
            if type(value) is not int or not 0 <= value <= GDS_NUMBER_LIMIT:
                raise DeviceCheckError(f"{where} has {key} {value!r}, not a whole number from 0 to {GDS_NUMBER_LIMIT}")
        if entry["polarity"] not in POLARITIES:
            raise DeviceCheckError(f"{where} has polarity {entry['polarity']!r}, not n or p")
        if not isinstance(entry["device"], str) or not entry["device"]:
            raise DeviceCheckError(f"{where} names no device")
        if not isinstance(entry.get("fail", True), bool):
            raise DeviceCheckError(f"{where} has fail {entry['fail']!r}, not true or false")
        if entry.get("fail") is False and entry["device"] not in netlist.ALLOWED_MODELS:
            raise DeviceCheckError(f"{where} would pass {entry['device']}, which is not one of the four")
        others = entry.get("with", [])
        if not isinstance(others, list) or not all(isinstance(other, str) for other in others):
            raise DeviceCheckError(f"{where} needs 'with' as a list of marker names")
        if entry["name"] in others or len(set(others)) != len(others):
            raise DeviceCheckError(f"{where} names a marker twice")
        if not isinstance(entry.get("note", ""), str):
            raise DeviceCheckError(f"{where} has a note that is not text")
        numbers = (entry["layer"], entry["datatype"])
        if layers.setdefault(entry["name"], numbers) != numbers:
            raise DeviceCheckError(f"{where} gives {entry['name']} as {numbers[0]}/{numbers[1]}, "
                                   f"and another entry as {layers[entry['name']][0]}/{layers[entry['name']][1]}")

    # Check layers against the rule table
    for marker_name, numbers in layers.items():
        expected = (known_layers or {}).get(marker_name.lower())
        if expected is not None and tuple(expected) != numbers:
            raise DeviceCheckError(f"marker table {name} gives {marker_name} as {numbers[0]}/{numbers[1]}, "
                                   f"and the rule table as {expected[0]}/{expected[1]}")

    # Build the markers
    markers = []
    for number, entry in enumerate(entries, 1):
        names = [entry["name"], *entry.get("with", [])]
        unknown = [other for other in names if other not in layers]
        if unknown:
            raise DeviceCheckError(f"marker table {name}, entry {number} ({entry['name']}) names unknown marker "
                                   f"{', '.join(unknown)}")
        marker = Marker(tuple((other, *layers[other]) for other in names), entry["polarity"], entry["device"],
                        entry.get("fail", False))
        if any(set(other.layers) == set(marker.layers) and other.polarity == marker.polarity for other in markers):
            raise DeviceCheckError(f"marker table {name} lists {marker.label} over a {POLARITIES[marker.polarity]} "
                                   "twice")
        markers.append(marker)
    return markers


# Extracted netlist

def _device(words, number, name):
    """Read one X or M line and return its device."""
    positional = [word for word in words if "=" not in word]
    for word in words:
        if "=" in word and not re.fullmatch(rf"[A-Za-z]\w*={SPICE_VALUE}", word, re.I):
            raise DeviceCheckError(f"{name}:{number}: cannot read parameter '{word}' of {words[0]}")
    if len(positional) < 3:
        raise DeviceCheckError(f"{name}:{number}: {words[0]} names no model")
    model = positional[-1]
    if model in netlist.ALLOWED_MODELS:
        if len(positional) != 6:
            raise DeviceCheckError(f"{name}:{number}: {words[0]} needs four nets and a model, "
                                   f"found {len(positional) - 1} words")
        sizes = {word.split("=", 1)[0].lower() for word in words if "=" in word}
        if not {"w", "l"} <= sizes:
            raise DeviceCheckError(f"{name}:{number}: {words[0]} gives no w and l")
    return Device(words[0], model, number)


def read_netlist(path, cell, root=pathlib.Path(".")):
    """Return the devices, X and M lines, of .subckt cell in an extracted netlist."""
    name = shown(path, root)
    if not path.is_file():
        raise DeviceCheckError(f"extracted netlist {name} does not exist")
    try:
        lines = netlist.logical_lines(path.read_text())
    except UnicodeDecodeError as error:
        raise DeviceCheckError(f"extracted netlist {name} is not text: {error}") from None
    except netlist.NetlistError as error:
        raise DeviceCheckError(f"{name}: {error}") from None

    # Collect the devices of each subcircuit
    circuits = {}
    current = None
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise DeviceCheckError(f"{name}:{number}: .subckt inside {current}")
            if len(words) < 2 or words[1] in circuits:
                raise DeviceCheckError(f"{name}:{number}: .subckt needs a new name")
            current = words[1]
            circuits[current] = []
        elif keyword == ".ends":
            if current is None:
                raise DeviceCheckError(f"{name}:{number}: .ends with no open .subckt")
            current = None
        elif keyword == ".end" and current is None:
            continue
        elif current is not None and keyword[0] in "xm":
            circuits[current].append(_device(words, number, name))
        elif current is not None and keyword[0] in "cr" and len(words) == 4 \
                and re.fullmatch(SPICE_VALUE, words[3], re.I):
            continue
        else:
            raise DeviceCheckError(f"{name}:{number}: cannot read '{line[:60]}'")
    if current is not None:
        raise DeviceCheckError(f"{name}: .subckt {current} has no .ends")
    if cell not in circuits:
        raise DeviceCheckError(f"{name} has no .subckt {cell}")
    return circuits[cell]


# Layout

def read_gates(path, cell, layers, markers, root=pathlib.Path(".")):
    """Find every gate of the flattened cell and the marker entries that lie over it."""
    name = shown(path, root)
    if not path.is_file():
        raise DeviceCheckError(f"layout {name} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DeviceCheckError(f"layout {name} can't be read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise DeviceCheckError(f"layout {name} has no cell {cell}")

    # Flatten one layer into a merged region
    def region(numbers):
        index = layout.find_layer(*numbers)
        if index is None:
            return kdb.Region()
        return kdb.Region(top.begin_shapes_rec(index)).merged()

    # Split the gates by the n-well
    gates = region(layers["poly"]) & region(layers["diff"])
    nwell = region(layers["nwell"])
    parts = {"n": gates - nwell, "p": gates & nwell}
    shapes = {(layer, datatype): region((layer, datatype)) for marker in markers
              for _, layer, datatype in marker.layers}

    # Match the markers of each gate
    found = []
    for polarity, part in parts.items():
        for polygon in part.each():
            matched = []
            for marker in markers:
                if marker.polarity != polarity:
                    continue
                overlap = kdb.Region(polygon)
                for _, layer, datatype in marker.layers:
                    overlap &= shapes[layer, datatype]
                if overlap.area() > 0:
                    matched.append(marker)

            # Keep the entries that no larger entry stands in for
            kept = [marker for marker in matched
                    if not any(set(marker.layers) < set(other.layers) for other in matched)]
            box = polygon.bbox()
            found.append((box.left, box.bottom, Gate(polarity, box.center().x * layout.dbu,
                                                     box.center().y * layout.dbu, kept)))
    return [gate for _, _, gate in sorted(found, key=lambda item: item[:2])]


# Check

def gate_layers(path, root):
    """Read the poly, diff and nwell layers from the rule table."""
    try:
        table = rules.load(path, check_kit=False)
    except rules.RuleError as error:
        raise DeviceCheckError(str(error)) from None
    missing = [key for key in ("poly", "diff", "nwell") if key not in table["layers"]]
    if missing:
        raise DeviceCheckError(f"rule table {shown(path, root)} has no layer {', '.join(missing)}")
    return table["layers"]


def write_report(path, cell, files, devices, bad, gates, failing, reasons):
    """Write the plain-text report of one cell."""
    lines = [f"Device-set check of {cell}", ""]
    lines += [f"{kind:<8} {name}" for kind, name in files]

    # Devices by model
    lines += ["", f"{'model':<44} {'count':>5}  allowed"]
    for model, count in sorted(collections.Counter(device.model for device in devices).items()):
        lines.append(f"{model:<44} {count:>5}  {'yes' if model in netlist.ALLOWED_MODELS else 'no'}")
    for device in bad:
        lines.append(f"outside the four: {device.name} on line {device.line}, {device.model}")

    # Markers over gates
    polarities = [gate.polarity for gate in gates]
    lines += ["", f"gates: {polarities.count('n')} nFET, {polarities.count('p')} pFET", "",
              f"{'marker':<16} {'layer':<18} {'gate':<5} {'x um':>7} {'y um':>7}  {'device':<44} result"]
    for gate in gates:
        for marker in gate.markers:
            lines.append(f"{marker.label:<16} {marker.numbers:<18} {POLARITIES[gate.polarity]:<5} {gate.x:>7.3f} "
                         f"{gate.y:>7.3f}  {marker.device:<44} {'FAIL' if marker.fails else 'pass'}")
    if not any(gate.markers for gate in gates):
        lines.append("no marker of the table over any gate")
    lines += ["", f"failing gates: {len(failing)}"]
    lines += ["", "result: " + (f"FAIL ({' and '.join(reasons)})" if reasons else "PASS")]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(cell, root):
    """Run the device-set check on one cell and return 0 on a pass and 1 on a fail."""
    root = pathlib.Path(root)
    netlist_path = root / "build" / "extracted" / f"{cell}.spice"
    layout_path = root / "build" / "gds" / f"{cell}.gds"
    report_path = root / "build" / "checks" / NAME / f"{cell}.txt"

    # Read the tables
    layers = gate_layers(root / RULES_PATH, root)
    markers = load_markers(root / MARKERS_PATH, layers, root)
    print(f"{NAME}: read {len(markers)} marker entries from {MARKERS_PATH}", flush=True)

    # Check the markers over the gates
    # Judge the layout before reading the netlist, because signoff extract writes no netlist for a layout
    # whose devices no longer match the schematic, and the markers that made them are still worth naming.
    gates = read_gates(layout_path, cell, layers, markers, root)
    failing = [gate for gate in gates if any(marker.fails for marker in gate.markers)]
    print(f"{NAME}: {len(gates)} gates in {shown(layout_path, root)}, {len(failing)} under a failing marker",
          flush=True)
    for gate in failing:
        marker = next(marker for marker in gate.markers if marker.fails)
        print(f"{NAME}: {marker.label} {marker.numbers} over the {POLARITIES[gate.polarity]} at "
              f"({gate.x:.3f}, {gate.y:.3f}) um, {marker.device}", flush=True)

    # Check the extracted devices
    devices = read_netlist(netlist_path, cell, root)
    bad = [device for device in devices if device.model not in netlist.ALLOWED_MODELS]
    print(f"{NAME}: {len(devices)} devices in {shown(netlist_path, root)}, {len(bad)} outside the four", flush=True)

    # Judge
    reasons = []
    if not devices:
        reasons.append(f"no device in .subckt {cell}")
    if bad:
        models = ", ".join(sorted({device.model for device in bad}))
        reasons.append(f"{counted(len(bad), 'device')} outside the four ({models})")
    if not gates:
        reasons.append(f"no gate in cell {cell}")
    if failing:
        gate = failing[0]
        marker = next(marker for marker in gate.markers if marker.fails)
        reasons.append(f"{counted(len(failing), 'gate')} under a marker, first {marker.label} {marker.numbers} "
                       f"over the {POLARITIES[gate.polarity]} at ({gate.x:.3f}, {gate.y:.3f}) um, {marker.device}")

    # Write the report
    files = [("netlist", shown(netlist_path, root)), ("layout", shown(layout_path, root)),
             ("markers", str(MARKERS_PATH))]
    write_report(report_path, cell, files, devices, bad, gates, failing, reasons)
    print(f"{NAME}: report in {shown(report_path, root)}", flush=True)
    print(f"{NAME}: FAIL ({' and '.join(reasons)})" if reasons else f"{NAME}: PASS", flush=True)
    return 1 if reasons else 0
