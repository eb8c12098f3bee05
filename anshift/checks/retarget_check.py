"""Retarget equivalence check"""

import dataclasses
import os
import pathlib
import re
import subprocess

from anshift import netlist

NAME = "retarget"
HELP = "prove with netgen and total W and L per model that CELL_dh holds the same circuit as CELL"

# Largest difference of a model's total W or L, in nm
TOTAL_LIMIT_NM = 0.5

# Watchdog on netgen, which takes under a second
NETGEN_TIMEOUT = 300

# Device properties that Magic writes, and those that must be 1
PROPERTIES = {"w", "l", "ad", "pd", "as", "ps", "m", "mult", "nf"}
UNIT_PROPERTIES = {"m", "mult", "nf"}

# Lines of netgen 1.5's comparison output
FINAL = "Final result: "
UNIQUE = "Circuits match uniquely."
SUMMARY = "Subcircuit summary:"
SUMMARY_UNIQUE = "Netlists match uniquely."
PINS_EQUIVALENT = "Cell pin lists are equivalent."
MISMATCH_MARK = "**Mismatch**"
FINAL_FAULTS = {
    "Property errors were found.": "netgen found property errors",
    "Netlists do not match.": "netgen: the netlists do not match",
    "Top level cell failed pin matching.": "netgen: the ports do not match",
    "Circuits match uniquely with port errors.": "netgen: the circuits match with port errors",
    "Subcell(s) failed matching.": "netgen: a subcell failed to match",
    "Port matching may fail to disambiguate symmetries.": "netgen: port matching may fail to disambiguate symmetries",
}
SYMMETRIES = re.compile(r"Circuits match with \d+ symmetr(y|ies)\.")
FINAL_END = "The following"
NAME_WIDTH = 32
COUNT = re.compile(r"Number of (devices|nets): (\d+)(?: \*\*Mismatch\*\*)?\s*\|Number of (?:devices|nets): (\d+)")


class RetargetCheckError(Exception):
    """An extracted netlist that can't be used."""


@dataclasses.dataclass
class Extracted:
    name: str
    ports: list
    devices: list  # netlist.Device
    lines: list  # device lines as read
    wiring: int  # C and R elements dropped


def plural(count, word):
    return f"{count} {word}{'s' * (count != 1)}"


def _number(word, where):
    """Read a property value in um written without a unit."""
    if not re.fullmatch(netlist.NUMBER, word):
        raise RetargetCheckError(f"{where}: '{word}' is not a plain number")
    return float(word)


def _device(words, where):
    """Parse one X line of a MOSFET."""
    name = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5:
        raise RetargetCheckError(f"{where}: {name} needs drain, gate, source, body and a model, "
                                 f"found {len(positional)} words")
    values = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    unknown = sorted(set(values) - PROPERTIES)
    if unknown:
        raise RetargetCheckError(f"{where}: {name} has property {', '.join(unknown)}, "
                                 f"and only {', '.join(sorted(PROPERTIES))} can be read")
    for key in ("w", "l"):
        if key not in values:
            raise RetargetCheckError(f"{where}: {name} has no {key}")
    sizes = {key: _number(value, where) for key, value in values.items()}
    for key in UNIT_PROPERTIES & set(sizes):
        if sizes[key] != 1:
            raise RetargetCheckError(f"{where}: {name} has {key}={values[key]}, and only 1 is allowed")
    if sizes["w"] <= 0 or sizes["l"] <= 0:
        raise RetargetCheckError(f"{where}: {name} has w={values['w']} l={values['l']}, and both must be positive")
    return netlist.Device(name, *positional[:4], positional[4], sizes["w"], sizes["l"])


def parse(text, cell, label):
    """Read the subcircuit cell from a flat netlist of signoff extract, dropping every C and R element."""
    if not text.startswith("*"):
        raise RetargetCheckError(f"{label}: line 1 must be a title comment")
    try:
        lines = netlist.logical_lines(text)
    except netlist.NetlistError as error:
        raise RetargetCheckError(f"{label}: {error}") from None

    # Read the subcircuit
    circuit = None
    ended = False
    for number, line in lines:
        where = f"{label}: line {number}"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and circuit is None:
            if len(words) < 3:
                raise RetargetCheckError(f"{where}: .subckt needs a name and ports")
            circuit = Extracted(words[1], words[2:], [], [], 0)
        elif keyword == ".ends" and circuit is not None and not ended:
            ended = True
        elif keyword == ".end" and ended:
            continue
        elif circuit is not None and not ended and keyword[0] in "cr" and len(words) >= 4:
            circuit.wiring += 1
        elif circuit is not None and not ended and keyword[0] == "x":
            circuit.devices.append(_device(words, where))
            circuit.lines.append(line)
        else:
            raise RetargetCheckError(f"{where}: cannot read '{line[:60]}'")

    # Check the whole
    if circuit is None:
        raise RetargetCheckError(f"{label}: no .subckt found")
    if not ended:
        raise RetargetCheckError(f"{label}: .subckt {circuit.name} has no .ends")
    if circuit.name != cell:
        raise RetargetCheckError(f"{label}: holds .subckt {circuit.name}, not {cell}")
    if not circuit.devices:
        raise RetargetCheckError(f"{label}: {cell} has no devices")
    names = [device.name.lower() for device in circuit.devices]
    if len(set(names)) != len(names):
        raise RetargetCheckError(f"{label}: {cell} names a device twice")
    return circuit


def read(root, cell):
    """Read build/extracted/CELL.spice."""
    path = root / "build" / "extracted" / f"{cell}.spice"
    label = path.relative_to(root).as_posix()
    if not path.is_file():
        raise RetargetCheckError(f"{label} does not exist")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise RetargetCheckError(f"{label} is not text: {error}") from None
    return parse(text, cell, label)


def stripped(circuit, name, cell):
    """The netlist for netgen: devices only, under the given subcircuit name."""
    return "\n".join([f"* Made by anshift retarget-check {cell} from build/extracted/{circuit.name}.spice, "
                      "wiring R and C removed",
                      f".subckt {name} {' '.join(circuit.ports)}", *circuit.lines, f".ends {name}", ""])


# Totals

def totals(devices):
    """Total W and L in um per model, with parallel fingers merged before L is summed.

    Splitting a device into parallel fingers keeps its W but would add one L per finger, so fingers of one model,
    gate, body, channel terminals and L count as one device.
    """
    widths = {}
    for device in devices:
        key = (device.model, device.gate, device.body, tuple(sorted((device.drain, device.source))), device.length)
        widths[key] = widths.get(key, 0.0) + device.width
    result = {}
    for (model, *_, length), width in sorted(widths.items()):
        total_width, total_length = result.get(model, (0.0, 0.0))
        result[model] = (total_width + width, total_length + length)
    return result


def compare_totals(hd, dh):
    """Return the report's table rows and the faults, comparing hd with dh totals per model."""
    def column(side, model, index):
        return f"{side[model][index]:10.4f}" if model in side else f"{'-':>10}"

    rows = [f"{'model':<30} {'hd W um':>10} {'dh W um':>10} {'hd L um':>10} {'dh L um':>10}  result"]
    faults = []
    for model in sorted(set(hd) | set(dh)):
        found = []
        if model not in hd or model not in dh:
            side = "hd" if model in hd else "dh"
            result = f"{side} only"
            faults.append(f"{model} is in the {side} netlist only")
        else:
            for index, quantity in enumerate("WL"):
                apart = round(abs(hd[model][index] - dh[model][index]) * 1000, 6)
                if apart > TOTAL_LIMIT_NM:
                    found.append(quantity)
                    faults.append(f"{model} total {quantity} is {hd[model][index]:.4f} um in hd and "
                                  f"{dh[model][index]:.4f} um in dh, {apart:.1f} nm apart")
            result = f"{' and '.join(found)} differ" if found else "equal"
        rows.append(f"{model:<30} {column(hd, model, 0)} {column(dh, model, 0)} "
                    f"{column(hd, model, 1)} {column(dh, model, 1)}  {result}")
    return rows, faults


# netgen

def judge_netgen(text, cell, dh_name):
    """Return the lines that netgen's comparison output is judged on, and the faults found in it."""
    lines = [line.rstrip() for line in text.split("\n")]
    faults = []

    # Read the final result
    starts = [index for index, line in enumerate(lines) if line.startswith(FINAL)]
    if not starts:
        return [], ["netgen's output has no final result"]
    final = [lines[starts[-1]][len(FINAL):].strip()]
    for line in lines[starts[-1] + 1:]:
        if line.startswith(FINAL_END):
            break
        if line.strip():
            final.append(line.strip())
    if final[0] != UNIQUE:
        faults.append(FINAL_FAULTS.get(final[0]) or ("netgen: the circuits match with symmetries, not uniquely"
                                                    if SYMMETRIES.fullmatch(final[0]) else
                                                    f"netgen's final result '{final[0]}' is not recognised"))
    for line in final[1:]:
        if line != ".":
            faults.append(FINAL_FAULTS.get(line) or f"netgen's final result has '{line}', which is not recognised")

    # Read the summary of the two cells, whose names netgen cuts to its column width
    header = re.compile(rf"Circuit 1: {re.escape(cell[:NAME_WIDTH])} *\|Circuit 2: {re.escape(dh_name[:NAME_WIDTH])}\s*$")
    summaries = [index for index, line in enumerate(lines)
                 if line == SUMMARY and index + 1 < len(lines) and header.match(lines[index + 1])]
    counts = {}
    verdict = None
    if summaries:
        for line in lines[summaries[-1] + 2:]:
            match = COUNT.match(line)
            if match:
                counts[match[1]] = (int(match[2]), int(match[3]))
            elif line.startswith("Netlists "):
                verdict = line
                break
    else:
        faults.append(f"netgen's output has no summary of {cell} and {dh_name}")
    for kind in ("devices", "nets"):
        if kind not in counts:
            faults.append(f"netgen's summary gives no number of {kind}")
        elif counts[kind][0] != counts[kind][1]:
            faults.append(f"netgen counts {counts[kind][0]} {kind} in hd and {counts[kind][1]} in dh")
    if summaries and verdict != SUMMARY_UNIQUE:
        faults.append(f"netgen's summary says '{verdict}', not '{SUMMARY_UNIQUE}'")

    # Check the ports of the two cells and every mark
    classes = [index for index, line in enumerate(lines) if line == f"Device classes {cell} and {dh_name} are equivalent."]
    if not classes:
        faults.append(f"netgen does not say that {cell} and {dh_name} are equivalent")
    elif lines[classes[-1] - 1] != PINS_EQUIVALENT:
        faults.append(f"netgen: the port lists do not match, '{lines[classes[-1] - 1]}'")
    marked = [line for line in lines if MISMATCH_MARK in line]
    if marked:
        faults.append(f"netgen marks {plural(len(marked), 'line')} {MISMATCH_MARK}, first '{' '.join(marked[0].split())}'")

    # Keep the judged lines for the report
    judged = [line for line in lines[starts[-1]:] if line.strip()]
    if summaries:
        judged = [line for line in lines[summaries[-1]:] if COUNT.match(line)] + ([verdict] if verdict else []) + judged
    return judged, list(dict.fromkeys(faults))


def run_netgen(folder, cell, dh_name):
    """Run netgen on the two stripped netlists and return the judged lines and the faults."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        return [], ["PDK_ROOT is not set, so the kit's netgen setup file can't be found"]
    setup = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    if not setup.is_file():
        return [], [f"the kit's netgen setup file {setup} does not exist"]

    # Run with the default columns, since the summary is read by its column separator
    output = folder / f"{cell}.netgen.txt"
    output.unlink(missing_ok=True)
    environment = {key: value for key, value in os.environ.items() if key != "NETGEN_COLUMNS"}
    command = ["netgen", "-batch", "lvs", f"{cell}.hd.spice {cell}", f"{cell}.dh.spice {dh_name}", str(setup), output.name]
    try:
        run = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=NETGEN_TIMEOUT)
    except FileNotFoundError:
        return [], ["netgen is not on PATH"]
    except subprocess.TimeoutExpired:
        return [], [f"netgen did not finish within {NETGEN_TIMEOUT} s"]
    (folder / f"{cell}.netgen.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        return [], [f"netgen ended with exit code {run.returncode}, see {cell}.netgen.log"]
    if not output.is_file():
        return [], ["netgen wrote no comparison output"]
    return judge_netgen(output.read_text(), cell, dh_name)


# Check

def main(cell, root):
    """Prove that CELL_dh holds the circuit of CELL, write build/checks/retarget/CELL.txt, and return 0 on a pass."""
    root = pathlib.Path(root)
    dh_cell = f"{cell}_dh"
    dh_name = f"{cell}_retarget"
    folder = root / "build" / "checks" / NAME
    faults = []

    # Read both netlists
    hd = read(root, cell)
    print(f"{NAME}: read build/extracted/{cell}.spice, {len(hd.devices)} devices, "
          f"{hd.wiring} wiring elements dropped", flush=True)
    dh = read(root, dh_cell)
    print(f"{NAME}: read build/extracted/{dh_cell}.spice, {len(dh.devices)} devices, "
          f"{dh.wiring} wiring elements dropped", flush=True)
    if hd.ports != dh.ports:
        faults.append(f"the ports differ, hd {' '.join(hd.ports)}, dh {' '.join(dh.ports)}")

    # Write the stripped netlists and compare them
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.hd.spice").write_text(stripped(hd, cell, cell))
    (folder / f"{cell}.dh.spice").write_text(stripped(dh, dh_name, cell))
    judged, found = run_netgen(folder, cell, dh_name)
    faults += found
    print(f"{NAME}: netgen: " + (f"{plural(len(found), 'fault')}, first: {found[0]}" if found else UNIQUE), flush=True)

    # Compare total W and L per model
    rows, found = compare_totals(totals(hd.devices), totals(dh.devices))
    faults += found
    print(f"{NAME}: totals: {plural(len(rows) - 1, 'model')}, {plural(len(found), 'fault')}", flush=True)

    # Write the report
    report = [f"# Made by anshift retarget-check {cell}", "",
              f"Netlists: build/extracted/{cell}.spice and build/extracted/{dh_cell}.spice from signoff extract.",
              "Every C and R element is removed before the comparison.", "",
              "## Devices", "",
              f"hd: {len(hd.devices)} devices, {hd.wiring} wiring elements removed",
              f"dh: {len(dh.devices)} devices, {dh.wiring} wiring elements removed", "",
              "## netgen", "",
              f"Output: build/checks/{NAME}/{cell}.netgen.txt, {dh_cell} renamed {dh_name}.",
              *(judged or ["No output to judge."]), "",
              f"## Total W and L per model, parallel fingers merged, limit {TOTAL_LIMIT_NM} nm", "",
              *rows, "",
              "## Result", "", *(faults or ["No faults."]), ""]
    (folder / f"{cell}.txt").write_text("\n".join(report))
    if faults:
        more = f", and {len(faults) - 1} more in build/checks/{NAME}/{cell}.txt" if len(faults) > 1 else ""
        print(f"{NAME}: FAIL ({faults[0]}{more})", flush=True)
        return 1
    print(f"{NAME}: PASS", flush=True)
    return 0
