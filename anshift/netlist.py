"""Schematic reader for CDL transistor netlists."""

import dataclasses
import pathlib
import re

ALLOWED_MODELS = (
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
)
MIN_WIDTH_UM = 0.42
MIN_LENGTH_UM = 0.15

# Round sizes to the 5 nm grid before comparing
GRID_UM = 0.005


class NetlistError(Exception):
    """A schematic that can't be used."""


@dataclasses.dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float

    @property
    def polarity(self):
        return "n" if "__nfet" in self.model else "p"


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list


def _logical_lines(text, path):
    """Join continuation lines and drop comments."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*") or line.startswith("$"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def _size(value, key, path, number):
    """Read a size in microns, with an optional u suffix."""
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(u?)", value)
    if not match:
        raise NetlistError(f"{path}:{number}: {key}={value} is not a size in microns")
    return float(match.group(1))


def _device(line, path, number):
    """Parse one M line."""
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"{path}:{number}: a device needs drain, gate, source, body and model")
    name, drain, gate, source, body, model = words[:6]
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{path}:{number}: can't read {word!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    if model not in ALLOWED_MODELS:
        raise NetlistError(f"{path}:{number}: device {name} has model {model}, which is not one of {', '.join(ALLOWED_MODELS)}")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{path}:{number}: device {name} has no {key}")
    for key in params:
        if key in ("w", "l"):
            continue
        if key in ("m", "mult", "nf") and params[key] != "1":
            raise NetlistError(f"{path}:{number}: device {name} has {key}={params[key]}; write parallel devices instead")
    width = _size(params["w"], "w", path, number)
    length = _size(params["l"], "l", path, number)
    if round(width / GRID_UM) < round(MIN_WIDTH_UM / GRID_UM):
        raise NetlistError(f"{path}:{number}: device {name} has w={width} um, under the {MIN_WIDTH_UM} um least width")
    if round(length / GRID_UM) < round(MIN_LENGTH_UM / GRID_UM):
        raise NetlistError(f"{path}:{number}: device {name} has l={length} um, under the {MIN_LENGTH_UM} um least length")
    return Device(name, drain, gate, source, body, model, width, length)


def read(path, cell=None):
    """Read the subcircuit named cell (or the only one) from a CDL file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"schematic {path} does not exist")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise NetlistError(f"schematic {path} is not text: {error}") from error

    # Collect subcircuits
    circuits = {}
    current = None
    for number, line in _logical_lines(text, path):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .subckt inside {current.name}")
            words = line.split()
            if len(words) < 3:
                raise NetlistError(f"{path}:{number}: .subckt needs a name and ports")
            current = Subcircuit(words[1], words[2:], [])
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends with no .subckt")
            circuits[current.name] = current
            current = None
        elif word.startswith("m"):
            if current is None:
                raise NetlistError(f"{path}:{number}: device outside a subcircuit")
            current.devices.append(_device(line, path, number))
        elif word in (".end", ".global"):
            continue
        else:
            raise NetlistError(f"{path}:{number}: can't read {line!r}")
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    if not circuits:
        raise NetlistError(f"{path}: no subcircuit")

    # Pick the cell
    if cell is None:
        if len(circuits) != 1:
            raise NetlistError(f"{path}: several subcircuits, name one")
        cell = next(iter(circuits))
    if cell not in circuits:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    circuit = circuits[cell]
    if not circuit.devices:
        raise NetlistError(f"{path}: subcircuit {cell} has no devices")
    return circuit
