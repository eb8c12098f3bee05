"""Tests of the second check of characterised figures"""

import json
import pathlib
import shutil
import sys

import pytest

from anshift import cli
from anshift.benches import characterize, second_check
from anshift.benches.second_check import SecondCheckError
from anshift.checks import validity

CASES = pathlib.Path(__file__).parent / "cases" / "second_check"
CELL = "anshift_case_1"
VDD = 1.8
FIGURES = json.loads((CASES / "figures.json").read_text())
ENTRIES = (second_check.Entry("setup", "rise", 0.01, 0.5), second_check.Entry("setup", "fall", 0.01, 0.5),
           second_check.Entry("hold", "rise", 1.5, 1.5), second_check.Entry("high", None, 0.01))
PULSE = ENTRIES[3]


@pytest.fixture
def kit(monkeypatch):
    """Point PDK_ROOT at the tests' model library."""
    monkeypatch.setenv("PDK_ROOT", str(CASES / "kit"))


@pytest.fixture
def project(tmp_path, kit, monkeypatch):
    """A scratch project with the figures, CDL view and extracted netlist of the test cell, and ngspice's stand-in."""
    root = tmp_path / "project"
    figures = root / "build" / "characterize" / CELL / "tt"
    figures.mkdir(parents=True)
    shutil.copy(CASES / "figures.json", figures / "figures.json")
    (root / "build" / "views" / "cdl").mkdir(parents=True)
    shutil.copy(CASES / f"{CELL}.cdl", root / "build" / "views" / "cdl" / f"{CELL}.cdl")
    (root / "build" / "extracted").mkdir(parents=True)
    shutil.copy(CASES / f"{CELL}.spice", root / "build" / "extracted" / f"{CELL}.spice")
    (root / "signoff").mkdir()
    (root / "signoff" / "pending").write_text("# Open items\n")

    # Put the stand-in first on PATH
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_ngspice.py"}" "$@"\n')
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.delenv("SECOND_CHECK_FAKE", raising=False)
    return root


@pytest.fixture(autouse=True)
def plan(monkeypatch):
    """Sweep the case cell's setup at CLK 10 ps and D 500 ps, its hold at 1.5 ns and its CLK high pulse at 10 ps, and
    run its hand calculations."""
    monkeypatch.setitem(second_check.SWEPT, (CELL, "tt"), ENTRIES)
    monkeypatch.setattr(second_check, "CALCULATED", {(CELL, "tt")})


def write_figures(root, **changes):
    """Write the case's figures with some keys changed."""
    figures = dict(FIGURES, **changes)
    (root / "build" / "characterize" / CELL / "tt" / "figures.json").write_text(json.dumps(figures))


def row(rows, start):
    return next(found for found in rows if found.figure.startswith(start))


# Bounds

@pytest.mark.parametrize("bound, ratio, passed", [
    (second_check.CAPACITANCE_BOUND, 1.299, True), (second_check.CAPACITANCE_BOUND, 1.301, False),
    (second_check.CAPACITANCE_BOUND, 0.701, True), (second_check.CAPACITANCE_BOUND, 0.699, False),
    (second_check.ENERGY_BOUND, 1.399, True), (second_check.ENERGY_BOUND, 1.401, False),
    (second_check.ENERGY_BOUND, 0.601, True), (second_check.ENERGY_BOUND, 0.599, False),
    (second_check.LEAKAGE_BOUND, 1.349, True), (second_check.LEAKAGE_BOUND, 1.351, False),
    (second_check.LEAKAGE_BOUND, 0.651, True), (second_check.LEAKAGE_BOUND, 0.649, False),
])
def test_share_bounds(bound, ratio, passed):
    print(f"judging a ratio of {ratio} against a bound of {bound * 100:g} %")
    found = second_check.relative_row("figure", ratio * 10, 10.0, "fF", bound)
    assert found.passed is passed
    assert found.ratio == pytest.approx(ratio)


def test_bounds_are_the_stated_shares():
    print("checking the capacitance, energy and constraint bounds")
    assert second_check.CAPACITANCE_BOUND == 0.30
    assert second_check.ENERGY_BOUND == 0.40
    assert second_check.ALLOWANCE_SHARE == 0.05
    assert second_check.ALLOWANCE_FLOOR == 0.002


def test_missing_or_negative_second_value_fails():
    print("judging a row with no second value, and one with a negative second value")
    assert not second_check.relative_row("figure", 1.0, None, "nW", 0.35).passed
    assert not second_check.relative_row("figure", -1.0, -1.0, "nW", 0.35).passed


@pytest.mark.parametrize("second, allowed", [(0.01, 0.002), (-0.01, 0.002), (0.04, 0.002), (0.3, 0.015),
                                             (-0.3, 0.015)])
@pytest.mark.parametrize("past, passed", [(-0.00001, True), (0.00001, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_constraint_allowance(second, allowed, past, passed, sign):
    first = second + sign * (allowed + past)
    print(f"judging a Liberty entry of {first * 1e3:g} ps against a sweep's {second * 1e3:g} ps")
    found = second_check.constraint_row(ENTRIES[0], first, second, "")
    assert found.passed is passed
    assert found.first == pytest.approx(first * 1e3)


def test_constraint_without_a_sweep_value_fails():
    print("judging a constraint whose sweep found no value")
    found = second_check.constraint_row(ENTRIES[0], 0.1, None, "every copy passes")
    assert not found.passed
    assert found.ratio is None


# Constraint sweeps

def test_candidates_span_the_allowance():
    print("checking the candidates round entries of 100 ps and 10 ps")
    assert second_check.candidates(0.1) == pytest.approx([0.09 + 0.00125 * index for index in range(13)])
    assert second_check.candidates(0.01) == pytest.approx([0.006 + 0.0005 * index for index in range(13)])
    assert second_check.candidates(-0.2)[0] == pytest.approx(-0.22)


def copies_of(entry, value, sense=None):
    """The copies of one sweep of an entry round a value."""
    make = second_check.pulse_copies if entry.kind == "high" else second_check.entry_copies
    return make(0, entry, sense or entry.senses[0], value, VDD)


@pytest.mark.parametrize("entry, sense, value", [(entry, sense, value) for entry in ENTRIES for sense in entry.senses
                                                 for value in ((0.05, 0.5) if entry.kind == "high" else (-0.3, 0.0, 0.5))])
def test_sweep_points_keep_time_order(entry, sense, value):
    print(f"checking the PWL points of every copy of {entry.figure}, {sense}, round {value} ns")
    copies, end = copies_of(entry, value, sense)
    for copy in copies:
        for points in (copy.clock, copy.data):
            times = [time for time, _ in points]
            assert times == sorted(times), copy.name
            assert times[-1] < end


def data_middle(copy):
    """The time at which a copy's D last crosses half supply, in ns."""
    (start, low), (stop, high) = copy.data[-2:]
    return start + (stop - start) * (VDD / 2 - low) / (high - low)


def clock_width(copy):
    """The width of a copy's last CLK pulse at half supply, in ns."""
    rise, fall = copy.clock[-4:-2], copy.clock[-2:]
    return (fall[0][0] + fall[1][0]) / 2 - (rise[0][0] + rise[1][0]) / 2


def test_sweep_copies_place_the_edge_at_the_candidate():
    print("checking where the D edge of a setup and a hold copy and the end of a pulse lie against the measured edge")
    setup, _ = copies_of(ENTRIES[0], 0.1)
    hold, _ = copies_of(ENTRIES[2], 0.1)
    pulse, _ = copies_of(PULSE, 0.2)
    for copy in setup[1:]:
        assert copy.edge - data_middle(copy) == pytest.approx(copy.value)
    for copy in hold[1:]:
        assert data_middle(copy) - copy.edge == pytest.approx(copy.value)
    for copy in pulse[1:]:
        assert clock_width(copy) == pytest.approx(copy.value)
        assert copy.edge - second_check.CAPTURE_FALL >= second_check.PULSE_LOW_BEFORE
        assert data_middle(copy) < copy.edge - second_check.PULSE_LOW_BEFORE / 2
    assert clock_width(pulse[0]) == pytest.approx(characterize.HIGH_PLATEAU)
    for copies in (setup, hold):
        assert copies[0].value is None
        assert copies[0].edge - second_check.DATA_SWITCH >= second_check.SETTLED


def test_pulse_sweep_under_a_full_swing_pulse_fails():
    print("sweeping a CLK high pulse of 10 ps at a 1.5 ns clock slew")
    with pytest.raises(SecondCheckError, match="under the full-swing pulse"):
        copies_of(second_check.Entry("high", None, 1.5), 0.01)


def sweep_measures(entry, value, failing, delays=None, changes=None, sense=None):
    """One sweep round an entry and its measures, with the copies of the given indices failing to capture."""
    sense = sense or entry.senses[0]
    new, old = characterize.captured({"kind": entry.kind, "sense": sense})
    copies, _ = copies_of(entry, value, sense)
    values = {}
    for copy in copies:
        index = None if copy.value is None else int(copy.name[-2:])
        fails = index in failing
        values[f"before_{copy.name}"] = old * VDD
        values[f"delay_{copy.name}"] = None if fails else (delays or {}).get(index, 1e-10)
        values[f"second_{copy.name}"] = None
        values[f"final_{copy.name}"] = (old if fails else new) * VDD
    values.update(changes or {})
    return second_check.Sweep(entry, sense, copies), values


def judged(sweep, values):
    return second_check.sweep_value(values, sweep, VDD, "sweeps.log")


@pytest.mark.parametrize("entry, sense", [(entry, sense) for entry in ENTRIES for sense in entry.senses])
def test_sweep_takes_the_least_value_above_the_greatest_failure(entry, sense):
    print(f"judging a sweep of {entry.figure}, {sense}, that fails at its lowest eight copies")
    sweep, values = sweep_measures(entry, 0.2, range(8), sense=sense)
    assert judged(sweep, values) == (pytest.approx(sweep.copies[9].value), "", "")


@pytest.mark.parametrize("failing", [(2, 5), (5, 2)])
def test_sweep_with_a_pass_below_a_failure(failing):
    print(f"judging a sweep whose copies {failing} fail and the ones between pass")
    sweep, values = sweep_measures(ENTRIES[0], 0.1, failing)
    value, note, _ = judged(sweep, values)
    assert value == pytest.approx(sweep.copies[max(failing) + 2].value)
    assert "passes below" in note


def test_sweep_push_out_bound():
    print("judging copies whose clock to Q lies just inside and just past 10 % over the reference")
    sweep, values = sweep_measures(ENTRIES[0], 0.1, (), delays={5: 1.101e-10, 6: 1.099e-10})
    assert judged(sweep, values)[0] == pytest.approx(sweep.copies[7].value)


@pytest.mark.parametrize("measure, level", [("second", 3e-9), ("final", VDD * 0.899)])
def test_sweep_copy_that_loses_the_value_fails(measure, level):
    print(f"judging a copy whose {measure} measure gives {level}")
    sweep, values = sweep_measures(ENTRIES[0], 0.1, (), changes={f"{measure}_sweep0_04": level})
    assert judged(sweep, values)[0] == pytest.approx(sweep.copies[6].value)


def test_sweep_that_never_fails_gives_no_value():
    print("judging a sweep whose every copy passes")
    sweep, values = sweep_measures(ENTRIES[0], 0.1, ())
    value, note, outside = judged(sweep, values)
    assert value is None and outside == "below"
    assert "every copy passes" in note


def test_sweep_whose_top_copy_fails_gives_no_value():
    print("judging a sweep whose last copy fails")
    sweep, values = sweep_measures(ENTRIES[1], 0.1, (3, 12))
    value, note, outside = judged(sweep, values)
    assert value is None and outside == "above"
    assert "no passing copy above" in note


@pytest.mark.parametrize("change", [{"final_sweep0_reference": 0.0}, {"second_sweep0_reference": 3e-9},
                                    {"delay_sweep0_reference": None}])
def test_sweep_with_a_failing_reference_fails(change):
    print(f"judging a sweep whose reference copy gives {change}")
    sweep, values = sweep_measures(ENTRIES[0], 0.1, (), changes=change)
    with pytest.raises(SecondCheckError, match="reference copy sweep0_reference"):
        judged(sweep, values)


def test_sweep_that_starts_from_the_wrong_value_fails():
    print("judging a sweep whose copy held the new value before the edge")
    sweep, values = sweep_measures(ENTRIES[0], 0.1, range(8), changes={"before_sweep0_03": VDD})
    with pytest.raises(SecondCheckError, match="copy sweep0_03 holds Q"):
        judged(sweep, values)
    values["before_sweep0_03"] = None
    with pytest.raises(SecondCheckError, match="measure before_sweep0_03 failed"):
        judged(sweep, values)


@pytest.mark.parametrize("rise, fall, expected", [(0.19, 0.2, 0.2), (0.2, 0.19, 0.2), (None, 0.2, 0.2),
                                                  (0.2, None, 0.2)])
def test_pulse_takes_the_wider_q_edge(rise, fall, expected):
    print(f"judging a pulse whose Q edges need {rise} and {fall} ns, None for passing at every copy")
    results = {sense: (value, "", "") if value is not None else (None, "every copy passes, down to 180 ps", "below")
               for sense, value in (("rise", rise), ("fall", fall))}
    value, note = second_check.widest(results)
    assert value == pytest.approx(expected)
    assert ("every copy passes" in note) is (None in (rise, fall))


@pytest.mark.parametrize("outside", ["above", "below"])
def test_pulse_without_a_value_fails(outside):
    print(f"judging a pulse whose one Q edge lies {outside} its sweep and the other below")
    results = {"rise": (None, "every copy passes, down to 180 ps", "below"),
               "fall": (None, "no passing copy above the failing one at 210 ps", "above") if outside == "above"
               else (None, "every copy passes, down to 180 ps", "below")}
    value, note = second_check.widest(results)
    assert value is None
    assert note.startswith("Q fall: no passing copy") if outside == "above" else "Q rise: every copy" in note


def test_cell_without_a_plan_fails(tmp_path):
    print("running the second check of a cell and corner that the plan does not name")
    with pytest.raises(SecondCheckError, match="no second check is set for anshift_case_1 at ss"):
        second_check.read_figures(tmp_path / "figures.json", CELL, "ss", tmp_path)


# Hand calculations

def case_netlist():
    text = (CASES / f"{CELL}.spice").read_text()
    return second_check.read_extracted(text, CELL, f"{CELL}.spice")


def case_cards(corner="tt"):
    transistors, _ = case_netlist()
    models = second_check.kit_models()
    parameters, files = second_check.corner_files(models, corner)
    cache = {}
    return {transistor.name: second_check.model_card(models, files, parameters, transistor.model,
                                                     transistor.sizes["w"], transistor.sizes["l"], cache)
            for transistor in transistors}


def oxide(toxe):
    return 3.9 * 8.8541878128e-12 / toxe


def test_pin_capacitance_by_hand(kit):
    print("summing the gate and wiring capacitance on CLK and D of the case cell")
    transistors, capacitors = case_netlist()
    cards = case_cards()
    clock = second_check.pin_capacitance("CLK", transistors, capacitors, cards)
    data = second_check.pin_capacitance("D", transistors, capacitors, cards)
    gate_n = oxide(4e-9) * 0.42e-6 * 0.15e-6 + 4e-10 * 0.42e-6
    gate_p = oxide(4.2e-9) * 0.42e-6 * 0.15e-6 + 2e-10 * 0.42e-6
    assert sum(part.farads for part in clock) == pytest.approx(3e-16 + gate_n)
    assert sum(part.farads for part in data) == pytest.approx(5e-17 + gate_p)


def test_model_cards_follow_width_bin_and_corner(kit):
    print("picking the model cards of the case cell at tt and ss")
    cards = case_cards()
    assert [cards[name].name for name in ("X0", "X1", "X2", "X3")] == \
        ["ptest_model.1", "ntest_model.1", "ptest_model.2", "ntest_model.2"]
    assert cards["X1"].values["cgso"] == pytest.approx(2e-10)
    assert case_cards("ss")["X1"].values["cgso"] == pytest.approx(4e-10)
    assert case_cards("ss")["X1"].values["cjs"] == pytest.approx(1.2e-3)


def test_size_outside_every_bin_fails(kit):
    print("picking a model card for a 0.3 um nFET")
    models = second_check.kit_models()
    parameters, files = second_check.corner_files(models, "tt")
    with pytest.raises(SecondCheckError, match="0 bins"):
        second_check.model_card(models, files, parameters, "sky130_fd_pr__nfet_01v8", 0.3, 0.15, {})


def test_missing_kit_fails(tmp_path, monkeypatch):
    print("reading the model cards with PDK_ROOT unset, and pointing at a folder without models")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SecondCheckError, match="PDK_ROOT is not set"):
        second_check.kit_models()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SecondCheckError, match="no sky130.lib.spice"):
        second_check.kit_models()


def test_parameters_evaluate_and_refuse():
    print("evaluating parameter expressions, a loop and an unknown name")
    parameters = second_check.Parameters({"a": "{2*b}", "b": "1.5u", "c": "agauss(3, 1, 3)", "d": "e", "e": "d"})
    assert parameters.evaluate("{a + c}") == pytest.approx(3 + 3e-6)
    with pytest.raises(SecondCheckError, match="defined by itself"):
        parameters.evaluate("d")
    with pytest.raises(SecondCheckError, match="no parameter nokit"):
        parameters.evaluate("nokit * 2")


def test_junction_charge():
    print("integrating a graded junction, and a forward bias")
    assert second_check.junction_charge(1.0, 1.0, 0.5, 3.0) == pytest.approx(2.0)
    assert second_check.junction_charge(2.0, 1.0, 0.5, -0.1) == pytest.approx(-0.2)


def test_node_charge_by_hand(kit):
    print("charging n1 of the case cell from ground to the supply, with junctions of no grading")
    transistors, capacitors = case_netlist()
    cards = case_cards()
    charge, linear = second_check.node_charge("n1", 0.0, VDD, transistors, capacitors, cards, VDD)
    wiring = 2e-16 + 3e-16 + 1e-17
    gates = (oxide(4.2e-9) * 1e-6 * 0.15e-6 + 3e-10 * 1e-6) + (oxide(4e-9) * 0.65e-6 * 0.15e-6 + 6e-10 * 0.65e-6)
    drain_p = 8e-4 * 0.1e-12 + 1.2e-10 * (1.2 - 0.42) * 1e-6 + 2.5e-10 * 0.42e-6 + 1e-10 * 0.42e-6
    drain_n = 1e-3 * 0.1e-12 + 1e-10 * (1.2 - 0.42) * 1e-6 + 2e-10 * 0.42e-6 + 2e-10 * 0.42e-6
    assert linear == pytest.approx(wiring + gates)
    assert charge == pytest.approx((wiring + gates + drain_p + drain_n) * VDD)


@pytest.mark.parametrize("voltages", [[0.0, VDD, 0.0, VDD], [VDD, 0.0, VDD, 0.0]])
def test_clock_energy_spans_either_order(kit, voltages):
    print(f"finding the span of n1 sampled at {voltages}")
    transistors, capacitors = case_netlist()
    cards = case_cards()
    levels = {0: {"q": [0.0] * 4, "n1": voltages, "m1": [0.5] * 4}, 1: {"q": [VDD] * 4, "n1": [0.9] * 4,
                                                                        "m1": [0.5] * 4}}
    energy, energies, moved = second_check.clock_energy(levels, transistors, capacitors, cards, VDD)
    charge, _ = second_check.node_charge("n1", 0.0, VDD, transistors, capacitors, cards, VDD)
    assert energies[0] == pytest.approx(VDD * charge)
    assert energies[1] == 0
    assert energy == pytest.approx(VDD * charge / 2)
    assert [node for node, *_ in moved[0]] == ["n1"]


@pytest.mark.parametrize("low, high, counted", [(0.0, 0.9, False), (0.0, 0.91, True), (0.91, 0.0, True)])
def test_clock_energy_move_bound(kit, low, high, counted):
    print(f"judging whether n1 switches between {low} and {high} V")
    transistors, capacitors = case_netlist()
    cards = case_cards()
    levels = {0: {"n1": [low, high, low, high]}}
    _, energies, _ = second_check.clock_energy(levels, transistors, capacitors, cards, VDD)
    assert (energies[0] > 0) is counted


# Extracted netlist

def test_extracted_netlist_is_read():
    print("reading the case cell's extracted netlist")
    transistors, capacitors = case_netlist()
    assert [transistor.name for transistor in transistors] == ["X0", "X1", "X2", "X3"]
    assert transistors[2].sizes["as"] == pytest.approx(0.2)
    assert [capacitor.farads for capacitor in capacitors] == pytest.approx([1e-16, 2e-16, 5e-17, 3e-16, 1e-17])
    assert second_check.internal_nets(transistors, capacitors) == ["n1", "m1"]


@pytest.mark.parametrize("change, message", [
    (("Rfloat0 m1 0 1e15", "Rw0 n1 m1 20"), "splits a net"),
    (("w=0.65 l=0.15", "w=0.65 l=0.15 m=2"), "multiplier"),
    (("ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42", "ad=0.1 pd=1.2 ps=1.2 w=0.42"), "gives no as"),
    (("Cw3 n1 VGND 0.3f", "Cw3 n1 VGND 0.3x"), "cannot read"),
    ((".ends anshift_case_1", ""), "closed by .ends"),
])
def test_garbled_extracted_netlist_fails(change, message):
    print(f"reading the case netlist with '{change[0]}' made '{change[1]}'")
    text = (CASES / f"{CELL}.spice").read_text()
    assert change[0] in text
    with pytest.raises(SecondCheckError, match=message):
        second_check.read_extracted(text.replace(change[0], change[1], 1), CELL, f"{CELL}.spice")


# Figures

def test_figures_are_read():
    print("reading the case figures")
    chosen = second_check.read_figures(CASES / "figures.json", CELL, "tt", CASES)
    assert list(chosen["entries"].values()) == [0.101, 0.0615, 0.2, 0.2]
    assert chosen["clock_energy"] == pytest.approx(0.013)
    assert chosen["load"] == 0.0005
    assert chosen["leakage"][(0, 1, 1)] == 0.99


def test_missing_figures_fail(tmp_path):
    print("reading figures.json where there is none")
    with pytest.raises(SecondCheckError, match="no figures at .*run anshift characterize"):
        second_check.read_figures(tmp_path / "figures.json", CELL, "tt", tmp_path)


def test_garbled_figures_fail():
    print("reading a figures.json cut short")
    with pytest.raises(SecondCheckError, match="can't be read"):
        second_check.read_figures(CASES / "garbled_figures.json", CELL, "tt", CASES)


@pytest.mark.parametrize("changes, message", [
    ({"setup_fall": [[0.05, None, 0.1]] * 3}, "setup_fall None at index \\[0, 1\\], not a number"),
    ({"setup_fall": None}, "no setup_fall at index"),
    ({"constraint_slews": [0.01, 1.5]}, "no 0.5 ns in constraint_slews"),
    ({"clock_rise_energy": [float("nan")] * 5}, "not a number"),
    ({"leakage": {"CLK&D&Q": 1.0}}, "no leakage of state"),
    ({"cell": "anshift_other_1"}, "holds anshift_other_1"),
    ({"vdd": 1.6}, "gives vdd 1.6"),
])
def test_wrong_figures_fail(tmp_path, changes, message):
    print(f"reading figures with {sorted(changes)} changed")
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(dict(FIGURES, **changes)))
    with pytest.raises(SecondCheckError, match=message):
        second_check.read_figures(path, CELL, "tt", tmp_path)


def test_figures_of_sweeps_alone_need_no_energy(tmp_path, monkeypatch):
    print("reading figures with no energy, capacitance or leakage where only a sweep runs")
    monkeypatch.setattr(second_check, "CALCULATED", set())
    path = tmp_path / "figures.json"
    path.write_text(json.dumps({key: value for key, value in FIGURES.items()
                                if "energy" not in key and "capacitance" not in key and "leakage" not in key}))
    chosen = second_check.read_figures(path, CELL, "tt", tmp_path)
    assert "clock_energy" not in chosen
    path.write_text(json.dumps({key: value for key, value in FIGURES.items() if key != "hold_rise"}))
    with pytest.raises(SecondCheckError, match="has no hold_rise"):
        second_check.read_figures(path, CELL, "tt", tmp_path)


def test_figures_without_a_key_fail(tmp_path):
    print("reading figures with no data_fall_capacitance")
    path = tmp_path / "figures.json"
    path.write_text(json.dumps({key: value for key, value in FIGURES.items() if key != "data_fall_capacitance"}))
    with pytest.raises(SecondCheckError, match="has no data_fall_capacitance"):
        second_check.read_figures(path, CELL, "tt", tmp_path)


# Logs

def test_measures_are_read(tmp_path):
    print("reading measures, a failed one and one with trig and targ times")
    log = tmp_path / "setup.log"
    log.write_text("\n".join(["delay_rise_00       =  1.234000e-10 targ=  2.32e-09 trig=  2.2e-09",
                              "Error: measure  delay_rise_01  trig(TARG) : out of interval",
                              " meas tran delay_rise_01 trig v(clk) val=0.9 rise=1 failed!",
                              "power_state_000 = -2.5e-09", ""]))
    values = second_check.read_measures(log, 0, ["delay_rise_00", "delay_rise_01", "power_state_000"], tmp_path)
    assert values == {"delay_rise_00": 1.234e-10, "delay_rise_01": None, "power_state_000": -2.5e-9}
    with pytest.raises(SecondCheckError, match="measure delay_rise_01 failed"):
        second_check.required(values, "delay_rise_01", "setup.log")


@pytest.mark.parametrize("text, code, message", [
    ("delay_rise_00 = 1.2.3e-10\n", 0, "cannot read the measure line"),
    ("delay_rise_00 = \n", 0, "cannot read the measure line"),
    ("other = 1.0\n", 0, "lacks measure delay_rise_00"),
    ("delay_rise_00 = 1.0\ndelay_rise_00 = 2.0\n", 0, "a second time"),
    ("delay_rise_00 = 1.0\nError: no such vector v(q_x)\n", 0, "ngspice failed"),
    ("delay_rise_00 = 1.0\n", 1, "exit code 1"),
])
def test_garbled_logs_fail(tmp_path, text, code, message):
    print(f"reading a log {text!r} with exit code {code}")
    log = tmp_path / "setup.log"
    log.write_text(text)
    with pytest.raises(SecondCheckError, match=message):
        second_check.read_measures(log, code, ["delay_rise_00"], tmp_path)


def test_missing_log_fails(tmp_path):
    print("reading a log that ngspice never wrote")
    with pytest.raises(SecondCheckError, match="no log at"):
        second_check.read_measures(tmp_path / "setup.log", 0, ["delay_rise_00"], tmp_path)


def test_leakage_row_loses_its_state():
    print("judging leakage whose operating point puts Q at the other level")
    figures, nodesets, values = leakage_case()
    values["qop_state_101"] = 0.0
    rows = second_check.leakage_rows(figures, values, nodesets, VDD, "leakage.log")
    assert [found.passed for found in rows].count(False) == 1
    assert "loses the state" in row(rows, "leakage CLK&!D&Q").note


def leakage_case(lost=()):
    """Figures, node voltages and measures of eight held leakage states, less the states the characteriser lost."""
    figures = {"leakage": {state: 1.0 for state in second_check.leakage_states() if state not in lost},
               "lost": set(lost)}
    nodesets = {f"state_{''.join(map(str, state))}": {f"q_state_{''.join(map(str, state))}": state[2] * VDD}
                for state in second_check.leakage_states()}
    values = {f"power_state_{''.join(map(str, state))}": 1e-9 for state in second_check.leakage_states()}
    values.update({f"qop_state_{''.join(map(str, state))}": state[2] * VDD for state in second_check.leakage_states()})
    return figures, nodesets, values


def test_state_lost_in_both_passes():
    print("judging a state that the characteriser and the operating point here both lose")
    figures, nodesets, values = leakage_case(lost=[(0, 0, 1)])
    values["qop_state_001"] = 0.0
    rows = second_check.leakage_rows(figures, values, nodesets, VDD, "leakage.log")
    assert all(found.passed for found in rows)
    assert "lost in both" in row(rows, "leakage !CLK&!D&Q").note


def test_state_lost_only_by_the_characteriser_fails():
    print("judging a state that the characteriser lost and the operating point here holds")
    figures, nodesets, values = leakage_case(lost=[(0, 0, 1)])
    rows = second_check.leakage_rows(figures, values, nodesets, VDD, "leakage.log")
    assert [found.passed for found in rows].count(False) == 1
    assert "here Q holds" in row(rows, "leakage !CLK&!D&Q").note


def test_state_both_lost_and_given_fails(tmp_path):
    print("reading figures that give leakage of a state they list as lost")
    figures = json.loads((CASES / "figures.json").read_text())
    figures["leakage_lost_states"] = ["!CLK&!D&Q"]
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(figures))
    with pytest.raises(second_check.SecondCheckError, match="lists as lost"):
        second_check.read_figures(path, figures["cell"], figures["corner"], tmp_path)


# Whole runs on ngspice's stand-in

def test_whole_run_passes(project, capsys):
    print("running the second check of the case cell on ngspice's stand-in")
    assert second_check.main(CELL, "tt", project) == 0
    report = (project / "build" / "second_check" / f"{CELL}_tt.md").read_text()
    for figure in ("setup, D rising", "setup, D falling", "hold, D rising, CLK 1500 ps, D 1500 ps",
                   "CLK rise capacitance", "D fall capacitance", "CLK rise plus fall energy", "leakage !CLK&!D&!Q"):
        assert f"| {figure}" in report
    assert "FAIL" not in report.split("## Constraint sweeps")[0]
    assert "| setup, D rising, CLK 10 ps, D 500 ps | 101 | 101 | ps |" in report
    assert "| setup, D falling, CLK 10 ps, D 500 ps | 61.5 | 60.73 | ps |" in report
    assert "| hold, D rising, CLK 1500 ps, D 1500 ps | 200 | 200 | ps |" in report
    assert "| CLK high pulse, CLK 10 ps | 200 | 200 | ps |" in report

    # Check that every run went through the model validity scan and left no raw file
    for run in ("sweeps", "states", "leakage"):
        assert (project / validity.FOLDER / f"second_check_{CELL}_tt_{run}.json").is_file()
        assert not (project / "build" / "second_check" / CELL / "tt" / run / "waves.raw").exists()
        deck = (project / "build" / "second_check" / CELL / "tt" / run / f"{run}.sp").read_text()
        assert "set num_threads=1" in deck


def test_swapped_setup_senses_fail(project):
    print("running the second check with the rising and falling setup tables swapped")
    write_figures(project, setup_rise=FIGURES["setup_fall"], setup_fall=FIGURES["setup_rise"])
    assert second_check.main(CELL, "tt", project) == 1
    report = (project / "build" / "second_check" / f"{CELL}_tt.md").read_text()
    rising = next(line for line in report.split("\n") if line.startswith("| setup, D rising"))
    falling = next(line for line in report.split("\n") if line.startswith("| setup, D falling"))
    assert "FAIL, no passing copy above" in rising
    assert "FAIL, every copy passes" in falling


@pytest.mark.parametrize("scale", [2, 0.5])
def test_doubled_or_halved_pulse_fails(project, scale):
    print(f"running the second check with the CLK high pulse widths scaled by {scale}")
    write_figures(project, pulse_high=[value * scale for value in FIGURES["pulse_high"]])
    assert second_check.main(CELL, "tt", project) == 1


@pytest.mark.parametrize("scale", [2, 0.5])
def test_doubled_or_halved_hold_fails(project, scale):
    print(f"running the second check with the hold table scaled by {scale}")
    write_figures(project, hold_rise=[[value * scale for value in row] for row in FIGURES["hold_rise"]])
    assert second_check.main(CELL, "tt", project) == 1


def test_sweeps_alone_run_one_deck(project, monkeypatch):
    print("running the second check of a cell and corner whose plan holds sweeps alone")
    monkeypatch.setattr(second_check, "CALCULATED", set())
    assert second_check.main(CELL, "tt", project) == 0
    report = (project / "build" / "second_check" / f"{CELL}_tt.md").read_text()
    assert "## Constraint sweeps" in report and "## Clock energy" not in report
    assert sorted(path.name for path in (project / "build" / "second_check" / CELL / "tt").iterdir()) == ["sweeps"]


@pytest.mark.parametrize("key, scale", [("clock_rise_capacitance", 2), ("data_fall_capacitance", 0.5)])
def test_doubled_or_halved_capacitance_fails(project, key, scale):
    print(f"running the second check with {key} scaled by {scale}")
    write_figures(project, **{key: FIGURES[key] * scale})
    assert second_check.main(CELL, "tt", project) == 1


def test_doubled_energy_fails(project):
    print("running the second check with the clock energy doubled")
    write_figures(project, clock_rise_energy=[value * 2 for value in FIGURES["clock_rise_energy"]],
                  clock_fall_energy=[value * 2 for value in FIGURES["clock_fall_energy"]])
    assert second_check.main(CELL, "tt", project) == 1


@pytest.mark.parametrize("fault, message", [
    ("states:drop", "lacks measure"), ("states:fail", "measure energy_0_node0_0 failed"),
    ("sweeps:garble", "cannot read the measure line"), ("sweeps:fail", "measure before_sweep0_reference failed"),
    ("sweeps:drop", "lacks measure final_sweep4_12"), ("leakage:crash", "ngspice failed"),
])
def test_faulty_runs_fail(project, monkeypatch, fault, message):
    print(f"running the second check with the fault {fault}")
    monkeypatch.setenv("SECOND_CHECK_FAKE", fault)
    with pytest.raises(SecondCheckError, match=message):
        second_check.main(CELL, "tt", project)


def test_missing_ngspice_fails(project, monkeypatch):
    print("running the second check with no ngspice on PATH")
    monkeypatch.setenv("PATH", str(project))
    with pytest.raises(SecondCheckError, match="ngspice can't start"):
        second_check.main(CELL, "tt", project)


@pytest.mark.parametrize("missing, message", [
    (pathlib.Path("build") / "extracted" / f"{CELL}.spice", "no extracted netlist"),
    (pathlib.Path("build") / "views" / "cdl" / f"{CELL}.cdl", "no CDL view"),
    (pathlib.Path("build") / "characterize" / CELL / "tt" / "figures.json", "no figures"),
])
def test_missing_inputs_fail(project, missing, message):
    print(f"running the second check without {missing}")
    (project / missing).unlink()
    with pytest.raises(SecondCheckError, match=message):
        second_check.main(CELL, "tt", project)


def test_unknown_corner_fails(project):
    print("running the second check at the corner nokit")
    with pytest.raises(SecondCheckError, match="no corner nokit"):
        second_check.main(CELL, "nokit", project)


def test_command_line_exit_codes(project, monkeypatch, capsys):
    print("running anshift second-check on the case cell, then without its netlist")
    monkeypatch.setattr(cli, "ROOT", project)
    assert cli.main(["second-check", CELL, "--corner", "tt"]) == 0
    write_figures(project, data_rise_capacitance=FIGURES["data_rise_capacitance"] * 2)
    assert cli.main(["second-check", CELL, "--corner", "tt"]) == 1
    (project / "build" / "extracted" / f"{CELL}.spice").unlink()
    assert cli.main(["second-check", CELL, "--corner", "tt"]) == 1
    assert "anshift second-check: no extracted netlist" in capsys.readouterr().err


# Verdict against the pending list

def verdict_rows():
    """Two rows, the second failing."""
    return [second_check.Row("CLK rise capacitance", 3.0, 3.1, "fF", "30 %", True),
            second_check.Row("leakage CLK&D&!Q", 13.0, 7.0, "nW", "35 %", False)]


def pending(tmp_path, text):
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "pending").write_text(text)
    return tmp_path


def test_failed_row_fails_unless_listed(tmp_path):
    print("judging a failed row without and with its pending row")
    root = pending(tmp_path, "# Open items\n")
    assert second_check.verdict(verdict_rows(), CELL, "tt", root) == 1
    key = f"misses:second-check:{CELL}/tt/leakage_CLK&D&!Q"
    root = pending(tmp_path, f"{key}  the operating point depends on its tolerance\n")
    assert second_check.verdict(verdict_rows(), CELL, "tt", root) == 0


def test_pending_row_over_a_passing_row_fails(tmp_path):
    print("judging a pending row whose row passes")
    key = f"misses:second-check:{CELL}/tt/CLK_rise_capacitance"
    listed = f"misses:second-check:{CELL}/tt/leakage_CLK&D&!Q"
    root = pending(tmp_path, f"{key}  stale\n{listed}  listed\n")
    assert second_check.verdict(verdict_rows(), CELL, "tt", root) == 1


def test_missing_pending_list_fails(tmp_path):
    print("judging rows with no pending list")
    with pytest.raises(SecondCheckError, match="no pending list"):
        second_check.verdict(verdict_rows(), CELL, "tt", tmp_path)
