"""Import order of the layout steps."""

import ast
import pathlib

import pytest

LAYOUT = pathlib.Path(__file__).resolve().parent.parent / "anshift" / "layout"

# Layout modules in step order; each may import only those before it
STEPS = ("geometry", "search", "place", "route", "synthesize", "finish", "retarget")

# Packages that come after every layout step
AFTER_LAYOUT = ("anshift.checks", "anshift.benches")


def imported(source):
    """Return (line, module) for every import of a source, inside functions too."""
    found = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            found += [(node.lineno, alias.name) for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                raise ValueError(f"line {node.lineno}: a relative import can't be judged")
            found += [(node.lineno, f"{node.module}.{alias.name}") for alias in node.names]
    return sorted(found)


def step_of(name):
    """Return the step of an imported name, or None for a module outside the layout steps."""
    if any(name == package or name.startswith(package + ".") for package in AFTER_LAYOUT):
        return len(STEPS)
    if name == "anshift.layout":
        raise ValueError("an import of the layout package itself can't be judged")
    if not name.startswith("anshift.layout."):
        return None
    module = name.split(".")[2]
    if module not in STEPS:
        raise ValueError(f"anshift.layout.{module} is not a layout step")
    return STEPS.index(module)


def backward(module, source):
    """Return (line, name) for each import of a later step than module."""
    if module not in STEPS:
        raise ValueError(f"anshift.layout.{module} is not a layout step")
    own = STEPS.index(module)
    return [(line, name) for line, name in imported(source) if (step_of(name) or 0) > own]


def test_every_step_is_a_module():
    found = sorted(path.stem for path in LAYOUT.glob("*.py") if path.stem != "__init__")
    print(f"layout modules: {', '.join(found)}")
    assert found == sorted(STEPS)


@pytest.mark.parametrize("module", STEPS)
def test_no_layout_module_imports_a_later_step(module):
    path = LAYOUT / f"{module}.py"
    print(f"reading the imports of {path.name}")
    assert backward(module, path.read_text()) == []


@pytest.mark.parametrize("module, source, refused", [
    ("place", "from anshift.layout import route\n", True),
    ("place", "from anshift.layout.search import unreachable\n", False),
    ("route", "from anshift.layout.place import Layout\n", False),
    ("route", "from anshift.layout.synthesize import build\n", True),
    ("geometry", "def draw():\n    from anshift.layout import place\n", True),
    ("finish", "import anshift.layout.retarget\n", True),
    ("retarget", "from anshift.layout import finish, geometry\n", False),
    ("retarget", "from anshift.checks import device_check\n", True),
    ("search", "from anshift import netlist, rules\n", False),
])
def test_made_up_imports(module, source, refused):
    print(f"{module}: {source.strip()!r}")
    assert bool(backward(module, source)) == refused


@pytest.mark.parametrize("module, source, message", [
    ("draw", "from anshift.layout import geometry\n", "not a layout step"),
    ("place", "from anshift.layout import draw\n", "not a layout step"),
    ("place", "from . import route\n", "relative import"),
    ("place", "import anshift.layout\n", "layout package itself"),
])
def test_unjudged_import_fails(module, source, message):
    print(f"{module}: {source.strip()!r}")
    with pytest.raises(ValueError, match=message):
        backward(module, source)


def test_garbled_source_fails():
    print("reading a source that does not parse")
    with pytest.raises(SyntaxError):
        backward("place", "from anshift.layout import (route\n")
