"""CDL view of a cell."""

import pathlib

from anshift import netlist

SUPPLY_PORTS = ("VPWR", "VGND", "VPB", "VNB")


def directions(circuit):
    """Return each port's direction: I for gate-only nets and supplies, O for driven ones."""
    driven = set()
    for device in circuit.devices:
        driven.update((device.drain, device.source))
    result = {}
    for port in circuit.ports:
        if port in SUPPLY_PORTS or port not in driven:
            result[port] = "I"
        else:
            result[port] = "O"
    return result


def cdl_text(circuit, name, command):
    """Return the CDL view of a circuit under a subcircuit name."""
    kinds = directions(circuit)
    lines = [
        f"* Written by {command}",
        f".SUBCKT {name} {' '.join(circuit.ports)}",
        "*.PININFO " + " ".join(f"{port}:{kinds[port]}" for port in circuit.ports),
    ]
    for device in circuit.devices:
        lines.append(
            f"{device.name} {device.drain} {device.gate} {device.source} {device.body} "
            f"{device.model} w={device.width:g} l={device.length:g} m=1")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def write_cdl(cell, root, name=None):
    """Write build/views/cdl/NAME.cdl from cells/CELL.cdl."""
    root = pathlib.Path(root)
    name = name or cell
    circuit = netlist.read(root / "cells" / f"{cell}.cdl", cell)
    out = root / "build" / "views" / "cdl" / f"{name}.cdl"
    out.parent.mkdir(parents=True, exist_ok=True)
    command = f"anshift cdl {cell}" + (f" --name {name}" if name != cell else "")
    out.write_text(cdl_text(circuit, name, command))
    print(f"cdl: wrote {out.relative_to(root)}")
    return out
