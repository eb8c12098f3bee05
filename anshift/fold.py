"""Fold a schematic into the lclayout input view."""

import pathlib

from anshift import netlist

# Map kit models to the names lclayout reads
SHORT_MODELS = {model: model.split("__", 1)[1] for model in netlist.ALLOWED_MODELS}
SUPPLY = "VPWR"
GROUND = "VGND"
BODY_PORTS = ("VPB", "VNB")


def lclayout_view(circuit, template):
    """Return the text of the lclayout input view."""
    # Drop body ports, which no device reaches once bodies are tied
    ports = [port for port in circuit.ports if port not in BODY_PORTS]
    lines = [
        f"* Written by anshift fold {circuit.name} --template {template}",
        f".subckt {circuit.name} {' '.join(ports)}",
    ]

    # Tie bodies to rails
    for device in circuit.devices:
        body = SUPPLY if device.polarity == "p" else GROUND
        lines.append(
            f"{device.name} {device.drain} {device.gate} {device.source} {body} "
            f"{SHORT_MODELS[device.model]} W={device.width:g}u L={device.length:g}u")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(cell, template, root):
    """Write build/views/lclayout/TEMPLATE/CELL.sp."""
    root = pathlib.Path(root)
    circuit = netlist.read(root / "cells" / f"{cell}.cdl", cell)
    out = root / "build" / "views" / "lclayout" / template / f"{cell}.sp"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(lclayout_view(circuit, template))
    print(f"fold: wrote {out.relative_to(root)}")
    return out
