"""Tests of the retarget equivalence check"""

import os
import pathlib

import pytest

from anshift.checks import retarget_check
from anshift.checks.retarget_check import RetargetCheckError

CASES = pathlib.Path(__file__).parent / "cases" / "retarget_check"
CELL = "anshift_tspcdff_1"
HD = (CASES / f"{CELL}.spice").read_text()
PORTS = next(line.split()[2:] for line in HD.splitlines() if line.startswith(".subckt"))


def dh_copy(change=None):
    """The hd netlist written as a dh netlist: devices reversed and renumbered, every other device with drain and
    source swapped, and wiring capacitors 10 % larger. change(devices) edits the word lists of the devices."""
    devices, wires = [], []
    for line in HD.splitlines():
        words = line.split()
        if words[0].startswith("X"):
            devices.append(words[1:])
        elif words[0].startswith("Cw"):
            wires.append(f"{words[0]} {words[1]} {words[2]} {float(words[3]) * 1.1:.6g}")
    devices.reverse()
    for index, words in enumerate(devices):
        if index % 2:
            words[0], words[2] = words[2], words[0]
    if change:
        change(devices)
    return "\n".join([f"* {CELL}_dh, extracted by Magic", f".subckt {CELL}_dh {' '.join(PORTS)}",
                      *(f"X{number} {' '.join(words)}" for number, words in enumerate(devices)), *wires,
                      f".ends {CELL}_dh", ""])


def find(devices, drain, gate, source):
    """The word list of the device on these nets, in either channel order."""
    return next(words for words in devices if words[1] == gate and {words[0], words[2]} == {drain, source})


def write_netlists(root, dh_text, hd_text=HD):
    """Write both netlists under root/build/extracted."""
    folder = root / "build" / "extracted"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{CELL}.spice").write_text(hd_text)
    (folder / f"{CELL}_dh.spice").write_text(dh_text)


def run_check(root, dh_text, hd_text=HD):
    """Write both netlists and run the check."""
    write_netlists(root, dh_text, hd_text)
    return retarget_check.main(CELL, root)


def report(root):
    return (root / "build" / "checks" / "retarget" / f"{CELL}.txt").read_text()


def last_line(capsys):
    """Show the captured output again and return its last line."""
    text = capsys.readouterr().out
    print(text, end="")
    return text.strip().split("\n")[-1]


# Whole check with netgen, six runs

def test_renumbered_copy_passes(tmp_path, capsys):
    print("checking the hd netlist against itself, reordered, renumbered and with capacitors 10 % larger")
    assert run_check(tmp_path, dh_copy()) == 0
    assert last_line(capsys) == "retarget: PASS"
    stripped = (tmp_path / "build" / "checks" / "retarget" / f"{CELL}.dh.spice").read_text()
    assert f".subckt {CELL}_retarget " in stripped and "\nC" not in stripped
    assert "sky130_fd_pr__pfet_01v8_hvt        3.5200     3.5200     1.0500     1.0500  equal" in report(tmp_path)


def test_dropped_device_fails(tmp_path, capsys):
    print("dropping one nfet from the dh netlist")
    assert run_check(tmp_path, dh_copy(lambda devices: devices.remove(find(devices, "c", "y", "VGND")))) == 1
    last_line(capsys)
    text = report(tmp_path)
    assert "netgen counts 13 devices in hd and 12 in dh" in text
    assert "sky130_fd_pr__nfet_01v8 total W is 3.4400 um in hd and 2.7900 um in dh, 650.0 nm apart" in text


@pytest.mark.parametrize("extra_nm, code", [(0, 0), (5, 1)])
def test_split_device(tmp_path, capsys, extra_nm, code):
    print(f"splitting the 1 um output pfet into two parallel fingers that add up to {extra_nm} nm more")

    def split(devices):
        words = find(devices, "Q", "qb", "VPWR")
        devices.remove(words)
        sizes = [word for word in words if word.startswith(("w=", "l="))]
        devices.insert(3, words[:5] + ["w=0.5", sizes[1]])
        devices.insert(7, [words[2], words[1], words[0], words[3], words[4], f"w={0.5 + extra_nm / 1000:g}", sizes[1]])

    assert run_check(tmp_path, dh_copy(split)) == code
    last_line(capsys)
    if extra_nm:
        assert "pfet_01v8_hvt total W is 3.5200 um in hd and 3.5250 um in dh, 5.0 nm apart" in report(tmp_path)
        assert "netgen" not in report(tmp_path).split("## Result")[1]


def test_moved_device_fails(tmp_path, capsys):
    print("moving the gate of the clocked nfet under y from CLK to D")
    assert run_check(tmp_path, dh_copy(lambda devices: find(devices, "b", "CLK", "VGND").__setitem__(1, "D"))) == 1
    assert last_line(capsys).startswith("retarget: FAIL (netgen: the netlists do not match")
    assert "\nsky130_fd_pr__nfet_01v8            3.4400     3.4400     0.9000     0.9000  equal" in report(tmp_path)


def test_changed_model_fails(tmp_path, capsys):
    print("changing the output nfet to nfet_01v8_lvt")
    assert run_check(tmp_path, dh_copy(lambda devices: find(devices, "Q", "qb", "VGND").__setitem__(
        4, "sky130_fd_pr__nfet_01v8_lvt"))) == 1
    last_line(capsys)
    text = report(tmp_path).split("## Result")[1]
    assert "netgen: the netlists do not match" in text
    assert "sky130_fd_pr__nfet_01v8_lvt is in the dh netlist only" in text
    assert "sky130_fd_pr__nfet_01v8 total W is 3.4400 um in hd and 2.7900 um in dh" in text


# Whole check without netgen

@pytest.mark.parametrize("missing", [CELL, f"{CELL}_dh"])
def test_missing_netlist_fails(tmp_path, missing):
    print(f"running with no build/extracted/{missing}.spice")
    write_netlists(tmp_path, dh_copy())
    (tmp_path / "build" / "extracted" / f"{missing}.spice").unlink()
    with pytest.raises(RetargetCheckError, match=f"build/extracted/{missing}.spice does not exist"):
        retarget_check.main(CELL, tmp_path)


def test_garbled_dh_line_fails(tmp_path):
    print("running with a device line that has lost its body")
    with pytest.raises(RetargetCheckError, match=f"{CELL}_dh.spice: line 4: X1 needs drain"):
        run_check(tmp_path, dh_copy(lambda devices: devices[1].pop(3)))


def test_missing_netgen_fails(tmp_path, monkeypatch, capsys):
    print("running with a PATH where netgen can't be found")
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    assert run_check(tmp_path, dh_copy()) == 1
    assert last_line(capsys) == "retarget: FAIL (netgen is not on PATH)"
    assert "pfet_01v8_hvt        3.5200     3.5200" in report(tmp_path)


def test_missing_setup_fails(tmp_path, monkeypatch, capsys):
    print("running with PDK_ROOT on a kit folder that does not exist")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert run_check(tmp_path, dh_copy()) == 1
    assert "netgen setup file" in last_line(capsys)


@pytest.mark.parametrize("script, message", [
    ("exit 3", "netgen ended with exit code 3"),
    ("exec sleep 20", "netgen did not finish within 1 s"),
    ("exit 0", "netgen wrote no comparison output"),
    ('echo "Subcircuit summary:" > "$6"', "netgen's output has no final result"),
])
def test_broken_netgen_fails(tmp_path, monkeypatch, capsys, script, message):
    print(f"running with a netgen that does: {script}")
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "netgen").write_text(f"#!/bin/sh\n{script}\n")
    (folder / "netgen").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(retarget_check, "NETGEN_TIMEOUT", 1)
    assert run_check(tmp_path, dh_copy()) == 1
    assert last_line(capsys).startswith(f"retarget: FAIL ({message}")


# Reading netlists

@pytest.mark.parametrize("old, new, message", [
    (f"* {CELL}, extracted by Magic\n", "", "title comment"),
    (f".ends {CELL}\n", "", "has no .ends"),
    (f".subckt {CELL} ", ".subckt other ", "holds .subckt other"),
    (f".subckt {CELL} CLK D VGND VNB VPB VPWR Q", "", "line 3: cannot read 'X0"),
    ("ps=1.9 w=0.65 l=0.15", "ps=1.9 l=0.15", "X2 has no w"),
    ("ps=1.9 w=0.65 l=0.15", "ps=1.9 w=0.65", "X2 has no l"),
    ("X3 y x b VNB sky130", "X3 y x b sky130", "X3 needs drain, gate, source, body and a model, found 4"),
    ("ps=0.73 w=0.42", "ps=0.73 w=0.42u", "'0.42u' is not a plain number"),
    ("ps=0.73 w=0.42", "ps=0.73 w=0.42 m=2", "m=2, and only 1 is allowed"),
    ("ps=0.73 w=0.42", "ps=0.73 w=0.42 sa=0", "property sa"),
    ("X1 qb", "X0 qb", "names a device twice"),
    ("X0 VPWR", "M0 VPWR", "cannot read 'M0"),
    ("Cw0 CLK D 9.79e-18", "Cw0 CLK D", "cannot read 'Cw0"),
])
def test_garbled_netlist_is_refused(old, new, message):
    print(f"garbling the hd netlist: {old!r} -> {new!r}")
    assert old in HD
    with pytest.raises(RetargetCheckError, match=message.replace(".", r"\.")):
        retarget_check.parse(HD.replace(old, new, 1), CELL, "hd")


@pytest.mark.parametrize("text, message", [
    ("* title only\n", "no .subckt found"),
    (f"* no devices\n.subckt {CELL} A\nCw0 A B 1e-18\n.ends\n", "has no devices"),
])
def test_empty_netlist_is_refused(text, message):
    print(f"reading a netlist that should say: {message}")
    with pytest.raises(RetargetCheckError, match=message.replace(".", r"\.")):
        retarget_check.parse(text, CELL, "hd")


def test_wiring_is_dropped():
    print("reading the hd netlist with a continuation line and wiring resistors added")
    text = HD.replace(" w=1 l=0.15", "\n+ w=1 l=0.15").replace(f".ends {CELL}", f"Rw0 Q Q 1m\nRtie0 VPB VPB 1m\n.ends {CELL}\n.end")
    circuit = retarget_check.parse(text, CELL, "hd")
    assert (len(circuit.devices), circuit.wiring) == (13, 60)
    assert circuit.lines[9].endswith(" w=1 l=0.15")


# Totals

INVERTERS = """* two inverters
.subckt inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={n} l={nl}
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w={p} l=0.15
.ends
"""


def inverter_totals(n=0.65, p=1.0, nl=0.15):
    return retarget_check.totals(retarget_check.parse(INVERTERS.format(n=n, p=p, nl=nl), "inv", "inv").devices)


@pytest.mark.parametrize("order", ["hd first", "dh first"])
def test_two_models_differ_both_reported(order):
    print(f"comparing totals that differ for both models, {order}")
    pair = [inverter_totals(), inverter_totals(n=0.64, p=1.02)]
    if order == "dh first":
        pair.reverse()
    rows, faults = retarget_check.compare_totals(*pair)
    assert [fault.split()[:3] for fault in faults] == [["sky130_fd_pr__nfet_01v8", "total", "W"],
                                                      ["sky130_fd_pr__pfet_01v8", "total", "W"]]
    assert [row.endswith("W differ") for row in rows[1:]] == [True, True]


@pytest.mark.parametrize("change, passes", [
    ({"n": 0.6505}, True), ({"n": 0.6506}, False), ({"nl": 0.1505}, True), ({"nl": 0.1506}, False)])
def test_total_limit(change, passes):
    print(f"comparing totals with {change} against w=0.65 l=0.15")
    rows, faults = retarget_check.compare_totals(inverter_totals(), inverter_totals(**change))
    print("\n".join(rows + faults))
    assert (not faults) == passes


def test_parallel_fingers_keep_length():
    print("splitting the nfet into two parallel fingers and summing W and L")
    text = INVERTERS.format(n=0.65, p=1.0, nl=0.15).replace("X1 ", "X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.35 l=0.15\nX1 ")
    split = retarget_check.totals(retarget_check.parse(text.replace("w=0.65", "w=0.3"), "inv", "inv").devices)
    assert retarget_check.compare_totals(inverter_totals(), split)[1] == []
    assert split["sky130_fd_pr__nfet_01v8"][1] == 0.15


# Reading netgen's output

def judge(name, old=None, new=None):
    text = (CASES / name).read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    return retarget_check.judge_netgen(text, CELL, f"{CELL}_retarget")[1]


def test_unique_match_passes():
    print("judging netgen's output for a unique match")
    assert judge("unique.netgen.txt") == []


@pytest.mark.parametrize("name, old, new, fault", [
    ("property_errors.netgen.txt", None, None, "netgen found property errors"),
    ("property_errors.netgen.txt", None, None, "summary says 'Netlists match uniquely with property errors.'"),
    ("port_renamed.netgen.txt", None, None, "netgen: the ports do not match"),
    ("port_renamed.netgen.txt", None, None, "netgen: the port lists do not match"),
    ("unique.netgen.txt", "Circuits match uniquely.", "Circuits match with 2 symmetries.", "not uniquely"),
    ("unique.netgen.txt", "Circuits match uniquely.", "Circuits match well.", "'Circuits match well.' is not recognised"),
    ("unique.netgen.txt", "uniquely.\n.", "uniquely.\nAll is fine.", "'All is fine.', which is not recognised"),
    ("unique.netgen.txt", "Final result: ", "Result: ", "no final result"),
    ("unique.netgen.txt", "Number of nets: 13                         |Number of nets: 13",
     "Number of nets: 13                         |Number of nets: 12", "netgen counts 13 nets in hd and 12 in dh"),
    ("unique.netgen.txt", "Subcircuit summary:", "Summary:", "no summary"),
])
def test_bad_netgen_output_fails(name, old, new, fault):
    print(f"judging {name} with {old!r} -> {new!r}")
    faults = judge(name, old, new)
    print("\n".join(faults))
    assert any(fault in line for line in faults)
