"""Schematic check of a flip-flop"""

import argparse
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

from anshift import netlist
from anshift.checks import validity

ROOT = Path(__file__).resolve().parents[2]
TRAN_BENCH = ROOT / "benches" / "schematic" / "flip_flop_tran.sp"
FLIP_FLOP_PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]

# Corners, supply in V and temperature in C
CORNERS = {"tt": (1.8, 25), "ss": (1.6, 100)}

# Limits that the validity scan puts on internal terminals, in V
PFET_SOURCE_OVER_BODY = 0.2
NFET_SOURCE_UNDER_BODY = 0.4
TERMINAL_SWING = 2.05

# Diffusion length per channel terminal, in um from the gate
CONTACTED_DIFFUSION = 0.27
SHARED_DIFFUSION = 0.105

# Waveform file of the transient bench, and how far its clock to Q may lie from the measured one
WAVES = "waves.txt"
WAVE_AGREEMENT = 2e-12

# Raw file of every run, which the validity scan reads and the run then deletes
RAW = "waves.raw"
VALIDITY_FOLDER = ROOT / validity.FOLDER
SAVES_PER_LINE = 8

# Retention probe: name, clock stopped high, value captured
RETENTION_CASES = [("high1", True, 1), ("high0", True, 0), ("low1", False, 1), ("low0", False, 0)]
RETENTION_TEMPERATURE = 100
RETENTION_START = 25e-9
RETENTION_WINDOW = 2e-6
RETENTION_BOUND = 500e-9

# Race: clock slews (20 to 80 %), data slew, clock edges at half supply, data changes and the judged window, in s
RACE_BENCH = ROOT / "benches" / "schematic" / "race.sp"
CLOCK_SLEWS = {"fast": 10e-12, "slow": 1.5e-9}
SLEW_SPAN = 0.6
DATA_SLEW = 50e-12
RACE_RISING_EDGES = [3e-9, 9e-9, 15e-9]
RACE_FALLING_EDGES = [6e-9, 12e-9, 18e-9]
RACE_DATA_CHANGES = [4.5e-9, 10.5e-9]
RACE_SETTLED = 12.5e-9
RACE_END = 21e-9
RACE_MARGIN = 20e-12

# Senses of the first cell's Q at the judged edge, each with the value that the second cell must capture
SENSES = {"rise": 0, "fall": 1}

# Second cell before the judged edge: holding the value it must capture, or the other one
PATTERNS = {"keep": "keeps", "change": "changes"}

# Hold search: range of the D edge after CLK, delays per round, rounds and resolution, in s
HOLD_RANGE = (-2e-9, 2e-9)
SEARCH_POINTS = 7
SEARCH_ROUNDS = 4
HOLD_RESOLUTION = 1e-12

# Agreement of an echoed bracket with the one followed here, in s, since ngspice echoes six significant digits
BRACKET_AGREEMENT = 1e-14

UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_subckt(cell):
    """Write the cell as X instances of the kit's model subcircuits, sizes in um, with estimated diffusion.

    A net between exactly two channel terminals and nothing else is taken as an uncontacted diffusion shared by a
    series pair, half of the 0.21 um poly space on each side. Every other channel terminal gets a contacted diffusion.
    """
    channel, other = {}, set(cell.ports)
    for device in cell.devices:
        for net in (device.drain, device.source):
            channel[net] = channel.get(net, 0) + 1
        other.add(device.gate)
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        sizes = []
        for key, net in (("d", device.drain), ("s", device.source)):
            extent = SHARED_DIFFUSION if channel[net] == 2 and net not in other else CONTACTED_DIFFUSION
            sizes += [f"a{key}={device.width * extent:.4g}", f"p{key}={2 * (device.width + extent):.4g}"]
        lines.append(f"X{device.name} {' '.join(device.nets)} {device.model} w={device.width:g} l={device.length:g} "
                     + " ".join(sizes))
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


# Bench

@dataclasses.dataclass
class Bench:
    edges: list  # times in s where CLK rises through half supply
    expected: list  # D, 0 or 1, at each edge
    nets: dict  # the bench net on each port of Xdut


def spice_number(word):
    """Read a SPICE number with an optional scale; {vdd} reads as None."""
    if word.lower() == "{vdd}":
        return None
    match = re.fullmatch(rf"({netlist.NUMBER})(meg|[tgkmunpf])?s?", word.lower())
    if not match:
        raise netlist.NetlistError(f"cannot read '{word}' as a number")
    return float(match[1]) * UNITS.get(match[2] or "", 1)


def source_arguments(lines, name, function):
    """Return the words inside function(...) on the line of source name."""
    for number, line in lines:
        if line.split()[0].lower() == name.lower():
            match = re.search(rf"{function}\s*\((.*)\)", line, re.I)
            if not match:
                raise netlist.NetlistError(f"line {number}: {name} is not a {function} source")
            return match[1].split()
    raise netlist.NetlistError(f"the bench has no source {name}")


def parse_bench(text):
    """Read the capture edges from Vclk, the expected values from Vd, the stop time and the nets of Xdut."""
    lines = netlist.logical_lines(text)

    # Read the clock
    words = source_arguments(lines, "Vclk", "pulse")
    if len(words) != 7:
        raise netlist.NetlistError(f"Vclk needs all seven pulse values, found {len(words)}")
    low, high, delay, rise, _, _, period = (spice_number(word) for word in words)
    if low != 0 or high is not None:
        raise netlist.NetlistError("Vclk must swing from 0 to {vdd}")

    # Read the stop time and list the edges with a whole period after them
    tran = [line.split() for _, line in lines if line.lower().startswith(".tran")]
    if len(tran) != 1 or len(tran[0]) < 3:
        raise netlist.NetlistError("the bench needs one .tran with a stop time")
    stop = spice_number(tran[0][2])
    edges = []
    while delay + rise / 2 + (len(edges) + 1) * period <= stop + 1e-15:
        edges.append(delay + rise / 2 + len(edges) * period)
    if len(edges) < 2:
        raise netlist.NetlistError("the bench needs at least two whole clock periods")

    # Read the data and sample it at each edge
    words = source_arguments(lines, "Vd", "pwl")
    if len(words) < 2 or len(words) % 2:
        raise netlist.NetlistError("Vd needs pairs of time and level")
    levels = [spice_number(word) for word in words[1::2]]
    if any(level not in (None, 0) for level in levels):
        raise netlist.NetlistError("Vd levels must be 0 or {vdd}")
    points = [(spice_number(time), 0 if level == 0 else 1) for time, level in zip(words[::2], levels)]
    expected = [level_at(points, edge) for edge in edges]

    # Read the nets on the cell's ports
    instance = [line.split() for _, line in lines if line.split()[0].lower() == "xdut"]
    if len(instance) != 1 or len(instance[0]) != len(FLIP_FLOP_PORTS) + 2:
        raise netlist.NetlistError(f"the bench needs one Xdut with {len(FLIP_FLOP_PORTS)} nets and a subcircuit")
    nets = dict(zip(FLIP_FLOP_PORTS, (net.lower() for net in instance[0][1:-1])))
    return Bench(edges, expected, nets)


def level_at(points, time):
    """The level of a piecewise-linear 0 or 1 source at a time where it is not moving."""
    level = points[0][1]
    for (start, before), (end, after) in zip(points, points[1:]):
        if start <= time <= end and before != after:
            raise netlist.NetlistError(f"Vd is moving at the edge at {time * 1e9:g} ns")
        if end <= time:
            level = after
    return level


def node(bench, net):
    """The bench node of a cell net: a port's bench net or the inner node of Xdut."""
    return bench.nets[net] if net in bench.nets else f"xdut.{net}"


def terminal_pairs(cell):
    """Each pair of nets that is a device's drain and source, gate and source, or gate and drain, once."""
    pairs = []
    for device in cell.devices:
        for pair in ((device.drain, device.source), (device.gate, device.source), (device.gate, device.drain)):
            if pair[0] != pair[1] and pair not in pairs and pair[::-1] not in pairs:
                pairs.append(pair)
    return pairs


def tran_control(cell, bench):
    """The .control block: run and write the raw file, then measure every value that the report needs."""
    lines = [".control", "set num_threads=1", "run", f"write {RAW}", "let half = vdd / 2",
             f"wrdata {WAVES} v(clk) v(q)"]

    # Measure node extremes
    for net in cell.ports + cell.internal_nets:
        lines += [f"meas tran hi_{net.lower()} max v({node(bench, net)})",
                  f"meas tran lo_{net.lower()} min v({node(bench, net)})"]

    # Measure differences between the terminals of each device
    for first, second in terminal_pairs(cell):
        vector = f"{first.lower()}_{second.lower()}"
        lines += [f"let {vector} = v({node(bench, first)}) - v({node(bench, second)})",
                  f"meas tran hi_{vector} max {vector}", f"meas tran lo_{vector} min {vector}"]

    # Measure Q at the end of each clock phase, and clock to Q where Q changes
    period = bench.edges[1] - bench.edges[0]
    for index, edge in enumerate(bench.edges):
        lines += [f"meas tran qhigh_{index} find v(q) at={edge + period / 2 - 0.1e-9:.6g}",
                  f"meas tran qlow_{index} find v(q) at={edge + period - 0.1e-9:.6g}"]
        if changes(bench, index):
            start = f"{edge - 0.1e-9:.6g}"
            lines.append(f"meas tran tcq_{index} trig v(clk) val=$&half td={start} rise=1 "
                         f"targ v(q) val=$&half td={start} cross=1")
    return "\n".join(lines + [".endc"]) + "\n"


def changes(bench, index):
    return index > 0 and bench.expected[index] != bench.expected[index - 1]


def retention_body(cell):
    """Four copies of the cell: clock stopped high or low after capturing 1 or 0, D turned over just after the edge.

    Each copy captures the opposite value at 5 ns and the kept value at 15 ns, and D turns over at 15.5 ns. The clock
    of a low copy falls at 20 ns. Q is judged from 25 ns to the end of the window.
    """
    lines = ["* supplies", "Vpwr vpwr 0 {vdd}", "Vgnd vgnd 0 0", ""]
    for name, stop_high, bit in RETENTION_CASES:
        clock = "0 0 4.975n 0 5.025n {vdd} 9.975n {vdd} 10.025n 0 14.975n 0 15.025n {vdd}"
        if not stop_high:
            clock += " 19.975n {vdd} 20.025n 0"
        other, kept = ("0", "{vdd}") if bit else ("{vdd}", "0")
        data = f"0 {other} 10n {other} 10.05n {kept} 15.5n {kept} 15.55n {other}"
        lines += [f"* clock stopped {'high' if stop_high else 'low'}, {bit} captured",
                  f"Vclk_{name} clk_{name} 0 pwl({clock})", f"Vd_{name} d_{name} 0 pwl({data})",
                  f"X{name} clk_{name} d_{name} vgnd vgnd vpwr vpwr q_{name} {cell.name}",
                  f"Cload_{name} q_{name} 0 5f", ""]

    # Keep the sources' corners as breakpoints under a 1 ns maximum step
    end = RETENTION_START + RETENTION_WINDOW
    lines += [f".tran 10p {end:.6g} 0 1n", "", ".control", "set num_threads=1", "run", f"write {RAW}",
              "let tenth = vdd / 10"]

    # Measure when Q has moved by a tenth of the supply, and the inner nodes at both ends of the window
    for name, _, bit in RETENTION_CASES:
        lines += [f"meas tran q0_{name} find v(q_{name}) at={RETENTION_START:.6g}",
                  f"let edge_{name} = q0_{name} {'-' if bit else '+'} tenth",
                  f"meas tran hold_{name} when v(q_{name})=$&edge_{name} td={RETENTION_START:.6g} cross=1",
                  f"meas tran qend_{name} find v(q_{name}) at={end:.6g}"]
        for net in cell.internal_nets:
            lines += [f"meas tran {net}0_{name} find v(x{name}.{net}) at={RETENTION_START:.6g}",
                      f"meas tran {net}end_{name} find v(x{name}.{net}) at={end:.6g}"]
    return "\n".join(lines + [".endc", ""])


def ramp_points(edges, slew, before, after):
    """PWL points of linear ramps through half supply at the given times, each lasting slew / SLEW_SPAN."""
    ramp = slew / SLEW_SPAN
    points = []
    for time in edges:
        points += [f"{time - ramp / 2:.6g} {before}", f"{time + ramp / 2:.6g} {after}"]
        before, after = after, before
    return " ".join(points)


def race_cases():
    """Each clock slew, sense of the first cell's Q and pattern of the second cell, as (case, slew, sense, pattern)."""
    return [(f"{slew}_{sense}_{pattern}", slew, sense, pattern)
            for slew in CLOCK_SLEWS for sense in SENSES for pattern in PATTERNS]


def data_points(value, pattern, times):
    """PWL text of a D that must be captured as value at the judged edge and turns over at the last of times.

    D is value from the start for the keep pattern. For the change pattern it starts at the other value and turns to
    value at the time before the last, so that a cell clocked between the two holds the other value.
    """
    levels = {0: "0", 1: "{vdd}"}
    if pattern == "keep":
        return f"0 {levels[value]} {ramp_points(times[-1:], DATA_SLEW, levels[value], levels[1 - value])}"
    return f"0 {levels[1 - value]} {ramp_points(times[-2:], DATA_SLEW, levels[1 - value], levels[value])}"


def race_body(cell, bench_text):
    """The bench's pairs and copies, with the clocks, data, race measures and the hold search's .control loop.

    Each round places SEARCH_POINTS copies evenly inside a search's bracket and keeps the step after the last copy
    that lost the value. ngspice echoes each round, and judge_search follows it again.
    """
    lines = [bench_text.split("\n", 1)[1].replace("anshift_tspcdff_1", cell.name), "* supplies", "Vpwr vpwr 0 {vdd}",
             "Vgnd vgnd 0 0", ""]

    # Write one clock per slew
    edges = sorted(RACE_RISING_EDGES + RACE_FALLING_EDGES)
    for slew, value in CLOCK_SLEWS.items():
        ramps = ramp_points(edges, value, "0", "{vdd}")
        lines += [f"* clock, {value * 1e12:g} ps slew", f"Vclk_{slew} clk_{slew} 0 pwl(0 0 {ramps})", ""]

    # Write the race pairs, the first cell's D turning over between the second and the judged edge
    for case, slew, sense, pattern in race_cases():
        named = f"{CLOCK_SLEWS[slew] * 1e12:g} ps clock slew, first Q {sense}s, second Q {PATTERNS[pattern]}"
        data = data_points(SENSES[sense], pattern, RACE_DATA_CHANGES)
        lines += [f"* race pair, {named}", f"Vd_{case} d_{case} 0 pwl({data})",
                  f"Xrace_{case} clk_{slew} d_{case} q1_{case} q2_{case} vgnd vpwr race_pair", ""]

    # Write the hold copies, their last D edge moved by the .control loop
    for case, slew, sense, pattern in race_cases():
        lines.append(f"* hold copies, {CLOCK_SLEWS[slew] * 1e12:g} ps clock slew, D {sense}s, Q {PATTERNS[pattern]}")
        first = data_points(SENSES[sense], pattern, [RACE_DATA_CHANGES[-1], RACE_RISING_EDGES[-1] + HOLD_RANGE[0]])
        for point in range(1, SEARCH_POINTS + 1):
            lines += [f"Vh_{case}_{point} dh_{case}_{point} 0 pwl({first})",
                      f"Xhold_{case}_{point} clk_{slew} dh_{case}_{point} qh_{case}_{point} vgnd vpwr hold_copy"]
        lines.append("")

    # Keep only the nodes that the measures read
    saved = [f"v(clk_{slew})" for slew in CLOCK_SLEWS]
    for case, _, _, _ in race_cases():
        saved += [f"v(q1_{case})", f"v(q2_{case})"] + [f"v(qh_{case}_{point})" for point in range(1, SEARCH_POINTS + 1)]
    lines += [f".save {' '.join(saved)}", f".tran 1p {RACE_END:.6g} 0 10p", ""]
    return "\n".join(lines + race_control()) + "\n"


def race_control():
    """The .control block of the race: the race measures, then SEARCH_ROUNDS rounds of every hold search.

    Each round appends its plot to the raw file, so that the validity scan reads every sample simulated.

    A copy of the keep pattern is judged by the extreme of Q over the window, one of the change pattern by Q at its
    end, each against a tenth of the supply from the value to capture.
    """
    ramp = DATA_SLEW / SLEW_SPAN
    judged = RACE_RISING_EDGES[-1]
    window = f"from={RACE_SETTLED:.6g} to={RACE_END:.6g}"
    lines = [".control", "set num_threads=1", "set appendwrite", "let half = vdd / 2", "let tenth = vdd / 10",
             "let top = vdd - tenth", "let low_band = 0.2 * vdd", "let high_band = 0.8 * vdd"]

    # Start every search on the whole range
    for case, _, _, _ in race_cases():
        lines += [f"let lo_{case} = {HOLD_RANGE[0]:.6g}", f"let hi_{case} = {HOLD_RANGE[1]:.6g}"]
    lines += ["let round = 1", f"while round le {SEARCH_ROUNDS}"]

    # Place the last D edge of each candidate
    for case, _, sense, pattern in race_cases():
        value = SENSES[sense]
        before, after = ("0", "$&vdd") if value == 0 else ("$&vdd", "0")
        change = ""
        if pattern == "change":
            early = RACE_DATA_CHANGES[-1]
            change = f"{early - ramp / 2:.6g} {after} {early + ramp / 2:.6g} {before} "
        head = f"0 {before if pattern == 'keep' else after} {change}"
        lines.append(f"let step_{case} = (hi_{case} - lo_{case}) / {SEARCH_POINTS + 1}")
        for point in range(1, SEARCH_POINTS + 1):
            lines += [f"let start = {judged:.6g} + lo_{case} + {point} * step_{case} - {ramp / 2:.6g}",
                      f"let stop = start + {ramp:.6g}",
                      f"alter @vh_{case}_{point}[pwl] = [ {head}$&start {before} $&stop {after} ]"]
    lines += ["run", f"write {RAW}"]

    # Measure the race pairs in the first round
    lines.append("if round eq 1")
    for case, slew, sense, pattern in race_cases():
        value = SENSES[sense]
        edge = "rise" if value == 0 else "fall"
        start, end = ("low_band", "high_band") if edge == "rise" else ("high_band", "low_band")
        lines += [f"meas tran tcq_{case} trig v(clk_{slew}) val=$&half td={RACE_SETTLED:.6g} rise=1 "
                  f"targ v(q1_{case}) val=$&half td={RACE_SETTLED:.6g} {edge}=1",
                  f"meas tran qslew_{case} trig v(q1_{case}) val=$&{start} td={RACE_SETTLED:.6g} {edge}=1 "
                  f"targ v(q1_{case}) val=$&{end} td={RACE_SETTLED:.6g} {edge}=1",
                  f"meas tran q1old_{case} find v(q1_{case}) at={RACE_SETTLED:.6g}",
                  f"meas tran q1new_{case} find v(q1_{case}) at={RACE_END:.6g}",
                  f"meas tran q2old_{case} find v(q2_{case}) at={RACE_SETTLED:.6g}",
                  f"meas tran q2new_{case} find v(q2_{case}) at={RACE_END:.6g}",
                  f"meas tran q2far_{case} {'max' if value == 0 else 'min'} v(q2_{case}) {window}"]
    lines.append("end")

    # Measure the candidates, echo the round and narrow each bracket to the step after the last loss
    for case, _, sense, pattern in race_cases():
        value = SENSES[sense]
        extremes = [f"qh_{case}_{point}" for point in range(1, SEARCH_POINTS + 1)]
        if pattern == "keep":
            lines += [f"meas tran {name} {'max' if value == 0 else 'min'} v({name}) {window}" for name in extremes]
        else:
            lines += [f"meas tran {name} find v({name}) at={RACE_END:.6g}" for name in extremes]
        lines += [f"echo search {case} round $&round lo $&lo_{case} hi $&hi_{case} q "
                  + " ".join(f"$&{name}" for name in extremes), f"let last_{case} = 0"]
        for point, name in enumerate(extremes, 1):
            lines += [f"if {name} {'ge tenth' if value == 0 else 'le top'}", f"let last_{case} = {point}", "end"]
        lines += [f"let lo_{case} = lo_{case} + last_{case} * step_{case}", f"let hi_{case} = lo_{case} + step_{case}"]
    lines += ["destroy all", "let round = round + 1", "end", ".endc", ""]
    return lines


# ngspice

def deck(title, corner, vdd, temperature, subckt, body):
    """A whole deck: title, models, corner, cell, the bench body and the saves of the validity scan."""
    text = "\n".join([f"* {title}", f".lib sky130.lib.spice {corner}", f".temp {temperature}",
                      f".param vdd={vdd}", f".csparam vdd={vdd}", "", subckt, body, ""])
    return text + "\n".join(scan_saves(text) + [".end", ""])


def scan_saves(text):
    """The .save lines of every node that the validity scan reads.

    Save these nodes and no others, since saving all would add three inner body nodes of every device to the raw file.
    Every node that a bench measures is a terminal of the cell too, or is saved by the bench's own .save.
    """
    try:
        vectors = validity.deck_vectors(text, ROOT)
    except validity.ValidityError as error:
        raise netlist.NetlistError(f"the validity scan can't read the deck: {error}") from None
    lines = ["* nodes that the validity scan reads"]
    for start in range(0, len(vectors), SAVES_PER_LINE):
        lines.append((".save " if start == 0 else "+ ") + " ".join(vectors[start:start + SAVES_PER_LINE]))
    return lines


def extracted_subckt(cell, path):
    """Return the extracted netlist's text, once its ports and inner nets are the schematic's."""
    if not path.is_file():
        raise netlist.NetlistError(f"no extracted netlist at {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    text = path.read_text()
    headers = [line.split() for line in text.split("\n") if line.lower().startswith(".subckt")]
    if len(headers) != 1 or headers[0][1] != cell.name or headers[0][2:] != cell.ports:
        raise netlist.NetlistError(f"{path.name} must hold one .subckt {cell.name} {' '.join(cell.ports)}")
    if not re.search(r"(?im)^\.ends\b", text):
        raise netlist.NetlistError(f"{path.name} has no .ends")
    names = set(re.findall(r"[\w#]+", text))
    missing = [net for net in cell.internal_nets if net not in names]
    if missing:
        raise netlist.NetlistError(f"{path.name} lacks the schematic's nets {' '.join(missing)}")
    return text


def start_ngspice(folder, name, text):
    """Write a deck and its start-up file, and start ngspice on it in batch."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise netlist.NetlistError("PDK_ROOT is not set")
    models = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    if not (models / "sky130.lib.spice").is_file():
        raise netlist.NetlistError(f"no combined models under {models}")

    # Remove a raw file of an earlier run, since the race deck appends to it
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RAW).unlink(missing_ok=True)

    # Point ngspice at the models, so that the deck names no machine path
    init = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", f"setcs sourcepath = ( $sourcepath {models} )"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=os.environ | {"OMP_NUM_THREADS": "1"})


ERROR = re.compile(r"^\s*(error\b(?!: measure)|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"could not find a valid modelname|unable to open|no such vector|unknown subckt", re.I)


def read_log(path, returncode):
    """Return the measured values and their times from an ngspice log, and the measures that failed."""
    text = path.read_text(errors="replace")
    problems = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if returncode:
        problems.append(f"exit code {returncode}")
    if problems:
        shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
        raise netlist.NetlistError(f"ngspice failed, see {shown}: " + "; ".join(problems[:3]))
    values, times = {}, {}
    for match in re.finditer(rf"(?m)^(\w+)\s*=\s*({netlist.NUMBER})(?:\s+at=\s*({netlist.NUMBER}))?", text):
        values[match[1].lower()] = float(match[2])
        if match[3]:
            times[match[1].lower()] = float(match[3])
    failed = [name.lower() for name in re.findall(r"(?m)^\s*meas\w*\s+\w+\s+(\w+)\b.*failed!", text)]
    return values, times, failed


def run_decks(decks, folder, prefix, plots):
    """Run (name, text) decks, one ngspice process per core at a time, each in its own folder.

    Scan each run's raw file, which must hold the given number of plots, for model validity as its process ends.
    Record the scan as PREFIX_NAME under build/checks/validity and delete the raw file. Return {name: read_log result}
    and {name: RunScan}.
    """
    codes, scans, waiting, running = {}, {}, list(decks), []
    while waiting or running:
        while waiting and len(running) < len(os.sched_getaffinity(0)):
            name, text = waiting.pop(0)
            print(f"schematic-check: ngspice {name} started", flush=True)
            running.append((name, start_ngspice(folder / name, name, text)))
        name, process = running.pop(0)
        codes[name] = process.wait()
        print(f"schematic-check: ngspice {name} ended with exit code {codes[name]}", flush=True)

        # Scan the raw file, record the scan and delete the file
        raw = folder / name / RAW
        scan = validity.scan_run(folder / name / f"{name}.sp", raw, f"{prefix}_{name}", plots)
        validity.record(scan, VALIDITY_FOLDER)
        raw.unlink(missing_ok=True)
        scans[name] = scan
        print(f"schematic-check: validity {scan.name}: {scan.result}, {scan.plots} plots, {scan.samples} samples, "
              f"{scan.wrong_sign_vgs} samples of VGS with the wrong sign", flush=True)

    # Read the logs once every process has ended
    return {name: read_log(folder / name / f"{name}.log", code) for name, code in codes.items()}, scans


# Judgement

def read_waves(path):
    """Read time, CLK and Q from an ngspice wrdata file of v(clk) and v(q)."""
    if not path.is_file():
        raise netlist.NetlistError(f"no waveform file {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise netlist.NetlistError(f"{path.name}:{number}: expected 4 columns, found {len(words)}")
        time, clock, _, q = (float(word) for word in words)
        rows.append((time, clock, q))
    if len(rows) < 2:
        raise netlist.NetlistError(f"{path.name} holds no waveform")
    return rows


def crossing(rows, column, level, start, rising):
    """Return the first time after start where a column crosses level in the given sense, or None."""
    for (time_0, *values_0), (time_1, *values_1) in zip(rows, rows[1:]):
        before, after = values_0[column], values_1[column]
        if time_1 <= start:
            continue
        if (before < level <= after) if rising else (before > level >= after):
            return time_0 + (level - before) * (time_1 - time_0) / (after - before)
    return None


def waveform_delays(rows, bench, vdd):
    """Return clock to Q at each edge where Q changes, found from the waveform alone."""
    delays = {}
    for index, edge in enumerate(bench.edges):
        if not changes(bench, index):
            continue
        clock = crossing(rows, 0, vdd / 2, edge - 0.1e-9, rising=True)
        q = crossing(rows, 1, vdd / 2, clock, rising=bool(bench.expected[index])) if clock is not None else None
        delays[index] = None if q is None else q - clock
    return delays


def judge_tran(cell, bench, vdd, values, times, failed, waves):
    """Return the report's lines for one corner and the faults found."""
    faults = [f"measure {name} failed" for name in failed]

    def value(name):
        if name not in values:
            if name not in failed:
                faults.append(f"measure {name} missing")
            return float("nan")
        return values[name]

    # Judge Q after every edge
    lines = ["| edge (ns) | D captured | Q at end of high phase (V) | Q at end of low phase (V) | clock to Q (ps) |",
             "|---|---|---|---|---|"]
    delays = {0: [], 1: []}
    for index, (edge, bit) in enumerate(zip(bench.edges, bench.expected)):
        seen = [value(f"qhigh_{index}"), value(f"qlow_{index}")]
        for level in seen:
            if not (level >= 0.9 * vdd if bit else level <= 0.1 * vdd):
                faults.append(f"Q is {level:.3f} V after the edge at {edge * 1e9:g} ns, expected {bit}")
        delay = ""
        if changes(bench, index):
            delays[bit].append(value(f"tcq_{index}") * 1e12)
            delay = f"{delays[bit][-1]:.0f}"

            # Compare with the waveform, which catches a measure on the wrong edge or sense
            found = waves.get(index)
            if found is None:
                faults.append(f"the waveform shows no Q {'rise' if bit else 'fall'} after the edge at {edge * 1e9:g} ns")
            elif not abs(found - value(f"tcq_{index}")) <= WAVE_AGREEMENT:
                faults.append(f"clock to Q after the edge at {edge * 1e9:g} ns is {delays[bit][-1]:.1f} ps measured "
                              f"and {found * 1e12:.1f} ps from the waveform")
        lines.append(f"| {edge * 1e9:g} | {bit} | {seen[0]:.3f} | {seen[1]:.3f} | {delay} |")
    lines += [""] + [f"Clock to Q, Q {'rising' if bit else 'falling'}: {min(found):.0f} to {max(found):.0f} ps."
                     for bit, found in sorted(delays.items(), reverse=True) if found]

    # Report node extremes
    lines += ["", "| node | kind | lowest (V) | at (ns) | highest (V) | at (ns) |", "|---|---|---|---|---|---|"]
    for net in cell.ports + cell.internal_nets:
        low, high = f"lo_{net.lower()}", f"hi_{net.lower()}"
        kind = "port" if net in cell.ports else "internal"
        lines.append(f"| {net} | {kind} | {value(low):.3f} | {times.get(low, float('nan')) * 1e9:.2f} "
                     f"| {value(high):.3f} | {times.get(high, float('nan')) * 1e9:.2f} |")

    # Judge every device's terminals, with the bodies on the rails
    swings = {}
    for first, second in terminal_pairs(cell):
        vector = f"{first.lower()}_{second.lower()}"
        swings[first, second] = swings[second, first] = max(abs(value(f"hi_{vector}")), abs(value(f"lo_{vector}")))
    lines += ["", f"Limits: a pFET's source at most {PFET_SOURCE_OVER_BODY} V over its body, an nFET's at most "
              f"{NFET_SOURCE_UNDER_BODY} V under it, and at most {TERMINAL_SWING} V between any two of its terminals.",
              "", "| device | source beyond body (V) | largest of abs VDS, VGS, VGD (V) |", "|---|---|---|"]
    for device in cell.devices:
        channel = (device.drain, device.source)
        if device.polarity == "p":
            beyond, limit = max(value(f"hi_{net.lower()}") for net in channel) - vdd, PFET_SOURCE_OVER_BODY
        else:
            beyond, limit = -min(value(f"lo_{net.lower()}") for net in channel), NFET_SOURCE_UNDER_BODY
        pairs = [(device.drain, device.source), (device.gate, device.source), (device.gate, device.drain)]
        swing = max(swings.get(pair, 0.0) for pair in pairs)
        if beyond > limit:
            faults.append(f"{device.name}: source {beyond:.3f} V beyond its body, over {limit} V")
        if swing > TERMINAL_SWING:
            faults.append(f"{device.name}: {swing:.3f} V between terminals, over {TERMINAL_SWING} V")
        lines.append(f"| {device.name} | {beyond:.3f} | {swing:.3f} |")
    return lines, faults


def judge_retention(cell, vdd, values, failed):
    """Return the report's lines for one corner and the faults found."""
    nets = cell.internal_nets
    lines = ["| clock stopped | captured | Q at start (V) | Q at end (V) | Q within 10 % for (ns) | "
             + " | ".join(f"{net} start, end (V)" for net in nets) + " |",
             "|---|---|---|---|---|" + "---|" * len(nets)]
    faults = []
    for name, stop_high, bit in RETENTION_CASES:
        needed = [f"q0_{name}", f"qend_{name}"] + [f"{net}{when}_{name}" for net in nets for when in ("0", "end")]
        missing = [key for key in needed if key not in values]
        if missing:
            faults.append(f"measure {', '.join(missing)} missing")
            continue

        # Take a failed crossing as Q holding through the window, once Q at its end confirms it
        if f"hold_{name}" in values:
            hold = values[f"hold_{name}"] - RETENTION_START
            shown = f"{hold * 1e9:.0f}"
            if hold < RETENTION_BOUND:
                faults.append(f"clock stopped {'high' if stop_high else 'low'} with {bit}: Q held {shown} ns, "
                              f"under {RETENTION_BOUND * 1e9:.0f} ns")
        elif f"hold_{name}" in failed:
            shown = f"more than {RETENTION_WINDOW * 1e9:.0f}"
            if abs(values[f"qend_{name}"] - values[f"q0_{name}"]) >= vdd / 10:
                faults.append(f"clock stopped {'high' if stop_high else 'low'} with {bit}: Q found no crossing "
                              f"but moved from {values[f'q0_{name}']:.3f} to {values[f'qend_{name}']:.3f} V")
        else:
            faults.append(f"measure hold_{name} missing")
            continue
        inner = " | ".join(f"{values[f'{net}0_{name}']:.3f}, {values[f'{net}end_{name}']:.3f}" for net in nets)
        lines.append(f"| {'high' if stop_high else 'low'} | {bit} | {values[f'q0_{name}']:.3f} | "
                     f"{values[f'qend_{name}']:.3f} | {shown} | {inner} |")
    return lines, faults


SEARCH_LINE = re.compile(rf"^search (\w+) round (\d+) lo ({netlist.NUMBER}) hi ({netlist.NUMBER}) q((?: \S+)+)$")


def read_searches(path):
    """Return {case: [(lo, hi, extremes), ...]} from the search lines that the race deck echoes, round by round."""
    searches = {}
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        if not line.startswith("search"):
            continue
        match = SEARCH_LINE.match(line.strip())
        if not match:
            raise netlist.NetlistError(f"{path.name}:{number}: cannot read the search line '{line[:60]}'")
        try:
            extremes = [float(word) for word in match[5].split()]
        except ValueError:
            raise netlist.NetlistError(f"{path.name}:{number}: a Q extreme is not a number") from None
        if len(extremes) != SEARCH_POINTS:
            raise netlist.NetlistError(f"{path.name}:{number}: {len(extremes)} Q extremes, expected {SEARCH_POINTS}")
        rounds = searches.setdefault(match[1].lower(), [])
        if int(match[2]) != len(rounds) + 1:
            raise netlist.NetlistError(f"{path.name}:{number}: round {match[2]} of {match[1]} out of order")
        rounds.append((float(match[3]), float(match[4]), extremes))
    return searches


def keeps(level, value, vdd):
    """True when a Q level lies within a tenth of the supply of value, judged as the .control loop does."""
    return level < vdd / 10 if value == 0 else level > vdd - vdd / 10


def judge_search(rounds, value, vdd, start=HOLD_RANGE):
    """Follow a hold search round by round and return the hold, the least D delay that keeps value, faults and notes.

    The bracket that ngspice printed for each round must be the one that the round before leaves, and both ends of
    the last bracket must have been simulated, the lower one losing the value and the upper one keeping it.
    """
    if len(rounds) != SEARCH_ROUNDS:
        return None, [f"the search ran {len(rounds)} of {SEARCH_ROUNDS} rounds"], []
    (low, high), seen, notes = start, [False, False], []
    for number, (printed_low, printed_high, extremes) in enumerate(rounds, 1):
        if not (abs(printed_low - low) <= BRACKET_AGREEMENT and abs(printed_high - high) <= BRACKET_AGREEMENT):
            return None, [f"round {number}: ngspice searched {printed_low * 1e12:.3f} to "
                          f"{printed_high * 1e12:.3f} ps, not {low * 1e12:.3f} to {high * 1e12:.3f} ps"], notes

        # Keep the step after the last candidate that lost the value
        passed = [keeps(level, value, vdd) for level in extremes]
        last = max((point for point, kept in enumerate(passed, 1) if not kept), default=0)
        if any(passed[:max(last - 1, 0)]):
            notes.append(f"round {number}: Q kept the value at an earlier delay than the last loss")
        step = (high - low) / (SEARCH_POINTS + 1)
        seen = [seen[0] or last > 0, seen[1] or last < SEARCH_POINTS]
        low, high = low + last * step, low + (last + 1) * step

    # Require simulated ends and the resolution after the last round
    if not seen[0]:
        return None, [f"Q kept the value at every delay from {start[0] * 1e12:g} ps"], notes
    if not seen[1]:
        return None, [f"Q lost the value at every delay up to {start[1] * 1e12:g} ps"], notes
    if high - low > HOLD_RESOLUTION:
        return None, [f"the search ran out of its {SEARCH_ROUNDS} rounds at {(high - low) * 1e12:.3f} ps, "
                      f"over {HOLD_RESOLUTION * 1e12:g} ps"], notes
    return high, [], notes


def race_preamble():
    """The report's lines that say how the race and the hold search are run."""
    slews = " and ".join(f"{value * 1e12:g} ps" for value in CLOCK_SLEWS.values())
    return [f"Bench: benches/schematic/{RACE_BENCH.name}, the first cell's Q driving the second cell's D through the "
            "wire that the bench states.", "",
            f"Clock slews {slews}, data slew {DATA_SLEW * 1e12:g} ps. A slew is the 20 to 80 % time of a linear ramp, "
            f"as in the kit's Liberty files. The clock rises through half supply at "
            f"{', '.join(f'{edge * 1e9:g}' for edge in RACE_RISING_EDGES)} ns, and the last edge is judged. Clock to Q "
            "and hold run from CLK to Q or D at half supply.", "",
            "The second cell must capture the first cell's old Q. Before the judged edge it holds that value (keeps) "
            "or the other one (changes). A Q that keeps must stay within a tenth of the supply of its value from "
            f"{RACE_SETTLED * 1e9:g} to {RACE_END * 1e9:g} ns, and a Q that changes must end there.", "",
            "Hold: the least delay of D after CLK at which a lone cell with the same old value and load still captures "
            f"the value. Each of {SEARCH_ROUNDS} rounds tries {SEARCH_POINTS} delays evenly inside the bracket, which "
            f"starts at {HOLD_RANGE[0] * 1e12:g} to {HOLD_RANGE[1] * 1e12:g} ps, and keeps the step after the last "
            "delay that lost the value. The search fails unless both ends of its last bracket were simulated and lie within "
            f"{HOLD_RESOLUTION * 1e12:g} ps.", "",
            "Margin: the first cell's clock to Q less the hold for the same clock slew, data sense and old value. It "
            f"must be at least {RACE_MARGIN * 1e12:g} ps.", ""]


def worst_case(margins):
    """Return the (margin, case) pair with the least margin, the first of equals, or None for none."""
    worst = None
    for margin, case in margins:
        if worst is None or margin < worst[0]:
            worst = (margin, case)
    return worst


def judge_race(vdd, values, failed, searches):
    """Return the report's lines for one corner, the faults found and the worst margin with its case."""
    faults = [f"measure {name} failed" for name in failed]

    def value_of(name):
        if name not in values:
            if name not in failed:
                faults.append(f"measure {name} missing")
            return float("nan")
        return values[name]

    lines = ["| clock slew (ps) | first Q | second Q | clock to Q (ps) | Q slew (ps) | hold (ps) | margin (ps) | "
             "second Q, farthest or last (V) |", "|---|---|---|---|---|---|---|---|"]
    margins, notes = [], []
    for case, slew, sense, pattern in race_cases():
        value = SENSES[sense]
        named = f"{CLOCK_SLEWS[slew] * 1e12:g} ps clock slew, first Q {sense}s, second Q {PATTERNS[pattern]}"

        # Judge the captures of both cells
        if not keeps(value_of(f"q1old_{case}"), value, vdd):
            faults.append(f"{named}: the first cell does not hold {value} before the judged edge")
        if not keeps(value_of(f"q1new_{case}"), 1 - value, vdd):
            faults.append(f"{named}: the first cell does not capture {1 - value}")
        if pattern == "keep":
            seen = value_of(f"q2far_{case}")
            if not keeps(seen, value, vdd):
                faults.append(f"{named}: the second cell loses {value}, Q reaches {seen:.3f} V")
        else:
            seen = value_of(f"q2new_{case}")
            if not keeps(value_of(f"q2old_{case}"), 1 - value, vdd):
                faults.append(f"{named}: the second cell does not hold {1 - value} before the judged edge")
            if not keeps(seen, value, vdd):
                faults.append(f"{named}: the second cell does not capture {value}, Q ends at {seen:.3f} V")

        # Find the hold time and the margin
        hold, found, noted = judge_search(searches.get(case, []), value, vdd)
        faults += [f"{named}: hold search: {fault}" for fault in found]
        notes += [f"{named}: {note}" for note in noted]
        delay = value_of(f"tcq_{case}")
        margin = None if hold is None else delay - hold
        if margin is not None and not margin >= RACE_MARGIN:
            faults.append(f"{named}: margin {margin * 1e12:.1f} ps, under {RACE_MARGIN * 1e12:g} ps")
        margins += [] if margin is None else [(margin, named)]
        shown = [f"{delay * 1e12:.1f}", f"{value_of(f'qslew_{case}') * 1e12:.1f}",
                 "none" if hold is None else f"{hold * 1e12:.1f}", "none" if margin is None else f"{margin * 1e12:.1f}"]
        lines.append(f"| {CLOCK_SLEWS[slew] * 1e12:g} | {sense} | {PATTERNS[pattern]} | {' | '.join(shown)} "
                     f"| {seen:.3f} |")
    worst = worst_case(margins)
    if worst:
        lines += ["", f"Worst margin: {worst[0] * 1e12:.1f} ps, {worst[1]}."]
    if notes:
        lines += ["", "Notes:", "", *notes]
    return lines, faults, worst


# Listed misses

PENDING = ROOT / "signoff" / "pending"


def verdict(faults, key, pending_text):
    """Return the exit code and a line for the run, given the pending list.

    A run with faults passes only where the pending list holds its row, and a row under which nothing fails is an error.
    """
    keys = {line.split()[0] for line in pending_text.split("\n") if line.strip() and not line.startswith("#")}
    if faults and key in keys:
        return 0, f"FAIL, a listed miss ({key} in signoff/pending)"
    if faults:
        return 1, "FAIL"
    if key in keys:
        return 1, f"PASS, but signoff/pending still lists {key}; remove the row"
    return 0, "PASS"


# Command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="anshift schematic-check",
                                     description="Simulate a flip-flop schematic at tt and ss before layout.")
    parser.add_argument("cell", help="cell name, read from cells/CELL.cdl")
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--retention", action="store_true", help="run the retention probe instead of the transient bench")
    modes.add_argument("--race", action="store_true",
                       help="chain two cells on one clock edge and search the hold, instead of the transient bench")
    parser.add_argument("--schematic", type=Path, help="read this CDL file in place of cells/CELL.cdl")
    parser.add_argument("--extracted", action="store_true",
                        help="simulate build/extracted/CELL.spice from signoff extract in place of the schematic")
    arguments = parser.parse_args(argv)
    mode = "retention" if arguments.retention else "race" if arguments.race else "tran"
    command = (f"anshift schematic-check {arguments.cell}" + f" --{mode}" * (mode != "tran")
               + " --extracted" * arguments.extracted)

    # Read the schematic and the bench, and run one ngspice process per corner
    try:
        cell = netlist.read(arguments.schematic or ROOT / "cells" / f"{arguments.cell}.cdl", arguments.cell)
        print(f"schematic-check: read {cell.name}, {len(cell.devices)} devices", flush=True)
        if cell.ports != FLIP_FLOP_PORTS:
            raise netlist.NetlistError(f"no bench for ports {' '.join(cell.ports)}, only for {' '.join(FLIP_FLOP_PORTS)}")
        temperatures = {corner: temperature for corner, (_, temperature) in CORNERS.items()}
        if mode == "retention":
            temperatures = {corner: RETENTION_TEMPERATURE for corner in CORNERS}
            body = retention_body(cell)
        else:
            bench_path = RACE_BENCH if mode == "race" else TRAN_BENCH
            if not bench_path.is_file():
                raise netlist.NetlistError(f"no bench at {bench_path.relative_to(ROOT)}")
            text = bench_path.read_text()
            if mode == "race":
                body = race_body(cell, text)
            else:
                bench = parse_bench(text)
                body = text.split("\n", 1)[1].replace("anshift_tspcdff_1", cell.name) + tran_control(cell, bench)
        kind = mode
        if arguments.extracted:
            kind = f"extracted_{kind}"
            subckt = extracted_subckt(cell, ROOT / "build" / "extracted" / f"{cell.name}.spice")
        else:
            subckt = spice_subckt(cell)
        decks = [(f"{kind}_{corner}", deck(f"{cell.name} {kind} at {corner}", corner, vdd, temperatures[corner], subckt, body))
                 for corner, (vdd, _) in CORNERS.items()]
        folder = ROOT / "build" / "schematic" / cell.name
        plots = SEARCH_ROUNDS if mode == "race" else 1
        results, scans = run_decks(decks, folder, f"schematic_{cell.name}", plots)
    except netlist.NetlistError as error:
        print(f"schematic-check: error: {error}", file=sys.stderr)
        return 2

    # Judge each corner
    report = [f"# Made by {command}", ""]
    if arguments.extracted:
        report += [f"Netlist: build/extracted/{cell.name}.spice from signoff extract, with wiring capacitance.", ""]
    else:
        report += ["Netlist: the schematic, with estimated diffusion areas and no wiring.", ""]
    if mode == "tran":
        report += [f"Bench: benches/schematic/{TRAN_BENCH.name}.", ""]
    if mode == "race":
        report += race_preamble()
    faults, margins = [], []
    for corner, (vdd, _) in CORNERS.items():
        values, times, failed = results[f"{kind}_{corner}"]
        try:
            if mode == "retention":
                lines, found = judge_retention(cell, vdd, values, failed)
            elif mode == "race":
                searches = read_searches(folder / f"{kind}_{corner}" / f"{kind}_{corner}.log")
                lines, found, least = judge_race(vdd, values, failed, searches)
                margins += [(least[0], f"{corner}, {least[1]}")] if least else []
            else:
                rows = read_waves(folder / f"{kind}_{corner}" / WAVES)
                lines, found = judge_tran(cell, bench, vdd, values, times, failed, waveform_delays(rows, bench, vdd))
        except netlist.NetlistError as error:
            print(f"schematic-check: error: {error}", file=sys.stderr)
            return 2
        report += [f"## {corner}, {vdd} V, {temperatures[corner]} C", "", *lines, ""]
        faults += [f"{corner}: {fault}" for fault in found]
        print(f"schematic-check: {corner}: {len(found)} faults", flush=True)

    # Write the report
    name = f"{cell.name}{'_extracted' * arguments.extracted}{f'_{mode}' * (mode != 'tran')}.txt"
    worst = worst_case(margins)
    if worst:
        report += [f"Worst margin of the run: {worst[0] * 1e12:.1f} ps, {worst[1]}.", ""]
    report += ["## Model validity", "", f"Each run's scan, recorded in {validity.FOLDER}.", ""]
    for scan in scans.values():
        report += [f"### {scan.name}", "", *validity.summary(scan).split("\n")[2:]]
    unsound = [f"validity {scan.name}: {scan.result}" for scan in scans.values() if scan.result != "PASS"]
    report += ["## Result", "", *(faults + unsound or ["No faults."]), ""]
    (ROOT / "build" / "schematic" / name).write_text("\n".join(report))
    for fault in faults:
        print(f"schematic-check: FAIL {fault}", flush=True)
    if not PENDING.is_file():
        print(f"schematic-check: error: no pending list at {PENDING.relative_to(ROOT)}", file=sys.stderr)
        return 2
    code, summary = verdict(faults, f"misses:tests:{kind}_{cell.name}", PENDING.read_text())
    print(f"schematic-check: {summary}, report in build/schematic/{name}", flush=True)

    # Judge the validity scans, each against its own row of the pending list
    keys = validity.pending_keys(PENDING.read_text())
    for scan in scans.values():
        scan_code, word = validity.verdict(scan.result, scan.name, keys)
        for line in scan.errors + scan.faults:
            print(f"schematic-check: validity {scan.name}: {line}", flush=True)
        print(f"schematic-check: validity {scan.name}: {word}", flush=True)
        code = max(code, scan_code)
    return code


if __name__ == "__main__":
    sys.exit(main())
