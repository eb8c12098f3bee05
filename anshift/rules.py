"""Rule table access."""

import os
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
RULES_PATH = ROOT / "tech" / "sky130_rules.toml"


class RuleError(Exception):
    """A rule table that can't be used."""


def kit_path(kit):
    """Return the kit's folder under PDK_ROOT, refusing a kit that is not installed."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set")
    path = pathlib.Path(pdk_root) / kit
    if not (path / "libs.tech").is_dir():
        raise RuleError(f"kit {kit!r} is not installed under {pdk_root}")
    return path


def load(path=RULES_PATH, check_kit=True):
    """Read the rule table and return it as a dictionary."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"rule table {path} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"rule table {path} can't be read: {error}") from error

    # Check every entry
    for key in ("kit", "layers", "rules", "template"):
        if key not in table:
            raise RuleError(f"rule table {path} has no {key!r}")
    for name, entry in table["rules"].items():
        if not isinstance(entry, dict) or "rule" not in entry:
            raise RuleError(f"rule {name!r} names no kit rule")
        values = [entry[unit] for unit in ("nm", "nm2") if unit in entry]
        if len(values) != 1 or not isinstance(values[0], int) or values[0] <= 0:
            raise RuleError(f"rule {name!r} needs one positive whole value in nm or nm2")
    if check_kit:
        kit_path(table["kit"])
    return table


def nm(table, name):
    """Return one rule's value in nanometres."""
    try:
        entry = table["rules"][name]
    except KeyError as error:
        raise RuleError(f"rule table has no rule {name!r}") from error
    return entry["nm"] if "nm" in entry else entry["nm2"]


def um(table, name):
    """Return one rule's value in microns."""
    return nm(table, name) / 1000.0


def template(table, name):
    """Return one template's dimensions."""
    try:
        return table["template"][name]
    except KeyError as error:
        raise RuleError(f"rule table has no template {name!r}") from error
