"""Tests of the lclayout technology file writer."""

import pathlib
import re

import pytest

from anshift import rules, techfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "tech" / "lclayout" / "hd.py"


def write_table(root, text):
    """Write a rule table into a scratch root and return its path."""
    path = root / "tech" / "sky130_rules.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


@pytest.mark.parametrize("template", ["hd", "dh"])
def test_committed_file_is_fresh(tmp_path, template):
    print(f"techfile: writing {template} into a scratch root")
    path = write_table(tmp_path, rules.RULES_PATH.read_text())
    fresh = techfile.main(template, tmp_path, rules_path=path).read_bytes()
    committed = ROOT / "tech" / "lclayout" / f"{template}.py"
    print(f"techfile: comparing with {committed.relative_to(ROOT)}")
    assert fresh == committed.read_bytes()


def test_committed_site_is_fresh(tmp_path):
    print("site: writing the dh site into a scratch root")
    path = write_table(tmp_path, rules.RULES_PATH.read_text())
    fresh = techfile.write_site("dh", tmp_path, rules_path=path).read_text()
    committed = ROOT / "tech" / "lef" / "anshift_dh.lef"
    print(f"site: comparing with {committed.relative_to(ROOT)}")
    assert fresh == committed.read_text()
    assert "SIZE 0.460 BY 5.440 ;" in fresh and "CLASS CORE ;" in fresh and "SYMMETRY Y ;" in fresh


def test_template_without_site_fails(tmp_path):
    print("site: the dh template with its site name taken out")
    text = rules.RULES_PATH.read_text().replace('site = "anshift_dh"\n', "")
    path = write_table(tmp_path, text)
    with pytest.raises(rules.RuleError, match="names no site"):
        techfile.write_site("dh", tmp_path, rules_path=path)


def test_writing_twice_gives_the_same_bytes(tmp_path):
    print("techfile: writing hd twice")
    path = write_table(tmp_path, rules.RULES_PATH.read_text())
    first = techfile.main("hd", tmp_path, rules_path=path).read_bytes()
    second = techfile.main("hd", tmp_path, rules_path=path).read_bytes()
    assert first == second
    assert first.startswith(b"# Written by anshift techfile --template hd from tech/sky130_rules.toml\n")


def test_every_number_comes_from_the_table():
    print("techfile: reading the numbers of the committed file")
    table = rules.load()
    known = {str(entry.get("nm", entry.get("nm2"))) for entry in table["rules"].values()}
    for layer in table["layers"].values():
        known.update(str(part) for part in layer)
    known.update(str(value) for value in table["template"]["hd"].values())
    for value in table["lclayout"].values():
        if isinstance(value, dict):
            known.update(str(item) for item in value.values())
        else:
            known.add(str(value))
    body = COMMITTED.read_text()
    for line in body.splitlines()[1:]:
        code = line.split("#", 1)[0]

        # Skip the unit and the values derived from several entries
        if code.startswith(("grid_ys", "transistor_offset_y", "db_unit")):
            continue
        for number in re.findall(r"(?<![\w.])\d+(?:\.\d+)?", code):
            assert number in known, f"{number} in {line!r} is not in the rule table"


def test_missing_template_fails(tmp_path):
    print("techfile: asking for template xx")
    with pytest.raises(rules.RuleError, match="no template 'xx'"):
        techfile.main("xx", tmp_path, rules_path=rules.RULES_PATH)
    assert not (tmp_path / "tech" / "lclayout" / "xx.py").exists()


def test_kit_not_installed_is_refused(tmp_path):
    print("techfile: rule table naming kit nokit")
    text = rules.RULES_PATH.read_text().replace('kit = "sky130A"', 'kit = "nokit"')
    path = write_table(tmp_path, text)
    with pytest.raises(rules.RuleError, match="kit 'nokit' is not installed"):
        techfile.main("hd", tmp_path, rules_path=path)


def test_garbled_table_fails(tmp_path):
    print("techfile: garbled rule table")
    path = write_table(tmp_path, rules.RULES_PATH.read_text() + "\n[rules.poly_width\nnm = \n")
    with pytest.raises(rules.RuleError, match="can't be read"):
        techfile.main("hd", tmp_path, rules_path=path)


@pytest.mark.parametrize("original, replacement", [
    ('[rules.poly_width]\nrule = "poly.1a"\nnm = 150\n', '[rules.poly_width]\nnm = 150\n'),
    ('[rules.poly_width]\nrule = "poly.1a"\nnm = 150\n', '[rules.poly_width]\nrule = "poly.1a"\nnm = 0\n'),
    ('[rules.poly_width]\nrule = "poly.1a"\nnm = 150\n', '[rules.poly_width]\nrule = "poly.1a"\nnm = -150\n'),
], ids=["no kit rule name", "zero", "negative"])
def test_bad_rule_is_refused(tmp_path, original, replacement):
    print(f"techfile: poly_width rewritten as {replacement!r}")
    text = rules.RULES_PATH.read_text()
    assert original in text
    path = write_table(tmp_path, text.replace(original, replacement))
    with pytest.raises(rules.RuleError, match="poly_width"):
        techfile.main("hd", tmp_path, rules_path=path)
