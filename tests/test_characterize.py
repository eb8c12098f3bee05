"""Tests of the characteriser"""

import random

import pytest

from anshift import netlist
from anshift.benches import characterize
from anshift.benches.characterize import CharacterizeError

VDD = 1.8
SETUP = characterize.searches()[0]
PULSE = next(search for search in characterize.searches() if search["kind"] == "high")
REFERENCE = 0.100


def sample(number, value, delay, final=VDD, second=-1):
    return (number, value, delay, final, second)


def converging(points):
    """Samples of a setup search that fails below and passes above, numbered in order."""
    return [sample(number, value, delay) for number, (value, delay) in enumerate(points, 1)]


def test_search_takes_the_least_passing_value_within_resolution():
    print("judging a search whose last pass and fail lie 1 ps apart")
    rounds = converging([(0.2, 0.100), (0.05, 1e9), (0.1, 0.104), (0.061, 0.125), (0.062, 0.108)])
    value, note = characterize.judge_search(SETUP, rounds, VDD, REFERENCE)
    assert value == pytest.approx(0.062)
    assert note == ""


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_search_result_does_not_hang_on_the_order_of_samples(seed):
    print(f"judging the same samples in shuffled order {seed}")
    rounds = converging([(0.2, 0.100), (0.05, 1e9), (0.1, 0.104), (0.061, 0.125), (0.062, 0.108)])
    random.Random(seed).shuffle(rounds)
    assert characterize.judge_search(SETUP, rounds, VDD, REFERENCE)[0] == pytest.approx(0.062)


@pytest.mark.parametrize("failing, passing, decided", [
    (-0.0005, 0.00052, False), (-0.0005, 0.0005, True),
    (0.1, 0.10252, False), (0.1, 0.1025, True),
    (-0.20502, -0.2, False), (-0.205, -0.2, True),
])
def test_search_just_past_its_resolution_is_undecided(failing, passing, decided):
    print(f"judging a search whose last fail and pass lie at {failing} and {passing} ns")
    rounds = converging([(0.3, 0.100), (-0.3, 1e9), (failing, 1e9), (passing, 0.105)])
    if decided:
        assert characterize.judge_search(SETUP, rounds, VDD, REFERENCE)[0] == pytest.approx(passing)
    else:
        with pytest.raises(CharacterizeError, match="undecided after 4 rounds"):
            characterize.judge_search(SETUP, rounds, VDD, REFERENCE)


@pytest.mark.parametrize("low, high", [(0.1, 0.2), (-0.2, -0.1), (-0.1, 0.2)])
def test_resolution_takes_the_end_nearer_zero(low, high):
    print(f"checking the resolution of a bracket from {low} to {high} ns")
    nearer = 0.0 if low * high < 0 else 0.1
    expected = max(characterize.CONSTRAINT_RESOLUTION, characterize.CONSTRAINT_SHARE * nearer)
    assert characterize.resolution(SETUP, low, high) == pytest.approx(expected)
    assert characterize.resolution(SETUP, low, high) == characterize.resolution(SETUP, high, low)


def test_resolution_stays_half_the_liberty_allowance():
    print("checking that a search stops at half of 2 ps or 5 %")
    assert characterize.CONSTRAINT_RESOLUTION == pytest.approx(0.002 / 2)
    assert characterize.CONSTRAINT_SHARE == pytest.approx(0.05 / 2)


@pytest.mark.parametrize("delay, passed", [(0.110, True), (0.1101, False)])
def test_push_out_limit(delay, passed):
    print(f"judging a candidate with clock to Q {delay} ns against a 0.1 ns reference")
    assert characterize.passes(sample(1, 0.1, delay), REFERENCE, 1, VDD) is passed


@pytest.mark.parametrize("final, new, passed", [(1.62, 1, False), (1.621, 1, True), (0.18, 0, False),
                                                (0.179, 0, True)])
def test_capture_band(final, new, passed):
    print(f"judging Q ending at {final} V for a captured {new}")
    assert characterize.passes(sample(1, 0.1, 0.1, final), REFERENCE, new, VDD) is passed


def test_second_crossing_fails():
    print("judging a candidate whose Q crosses half supply twice")
    assert not characterize.passes(sample(1, 0.1, 0.1, VDD, 2.3e-9), REFERENCE, 1, VDD)


def test_search_that_never_fails_is_refused():
    print("judging a setup search that passes at every candidate")
    rounds = converging([(0.2, 0.100), (0.0, 0.100), (-0.2, 0.101)])
    with pytest.raises(CharacterizeError, match="passes at every candidate"):
        characterize.judge_search(SETUP, rounds, VDD, REFERENCE)


def test_search_that_never_passes_is_refused():
    print("judging a setup search that fails at every candidate")
    rounds = converging([(0.2, 1e9), (0.1, 1e9)])
    with pytest.raises(CharacterizeError, match="fails at every candidate"):
        characterize.judge_search(SETUP, rounds, VDD, REFERENCE)


def test_pulse_width_stops_at_the_narrowest_full_swing_pulse():
    print("judging a pulse width that passes at the bottom of its range")
    lowest = characterize.search_range(PULSE)[0]
    value, note = characterize.judge_search(PULSE, [sample(1, lowest, 0.1)], VDD, REFERENCE)
    assert value == lowest
    assert "narrowest" in note


def test_non_monotone_samples_are_noted():
    print("judging samples that pass below the greatest failure")
    rounds = converging([(0.2, 0.100), (0.01, 0.100), (0.05, 1e9), (0.051, 0.105)])
    value, note = characterize.judge_search(SETUP, rounds, VDD, REFERENCE)
    assert value == pytest.approx(0.051)
    assert "passes below" in note


def test_search_lines_are_read_round_by_round(tmp_path):
    print("reading two rounds of two searches from a log")
    log = tmp_path / "tables.log"
    log.write_text("\n".join(["search 0 round 1 value 0.1 delay 0.2 final 1.8 second -1",
                              "search 1 round 1 value -0.1 delay 1E+09 final 5E-09 second -1",
                              "search 0 round 2 value 0.05 delay 0.21 final 1.8 second -1", ""]))
    samples = characterize.read_samples(log)
    assert samples[0] == [(1, 0.1, 0.2, 1.8, -1.0), (2, 0.05, 0.21, 1.8, -1.0)]
    assert samples[1] == [(1, -0.1, 1e9, 5e-9, -1.0)]


@pytest.mark.parametrize("line, message", [
    ("search 0 round 1 value 0.1 delay final 1.8 second -1", "cannot read"),
    ("search 0 round 2 value 0.1 delay 0.2 final 1.8 second -1", "out of order"),
])
def test_garbled_search_lines_fail(tmp_path, line, message):
    print(f"reading the search line '{line}'")
    log = tmp_path / "tables.log"
    log.write_text(line + "\n")
    with pytest.raises(CharacterizeError, match=message):
        characterize.read_samples(log)


def test_missing_and_failed_measures_fail():
    print("reading a measure that failed and one that is missing")
    with pytest.raises(CharacterizeError, match="failed"):
        characterize.value_of({}, ["delay_0_0_rise_delay"], "delay_0_0_rise_delay")
    with pytest.raises(CharacterizeError, match="missing"):
        characterize.value_of({"other": 1.0}, [], "delay_0_0_rise_delay")


def test_loads_follow_the_output_pfet():
    print("deriving the load index of a cell with 2 um of pFET on Q")
    cell = netlist.Subcircuit("anshift_test_1", ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"], [
        netlist.Device("MP7", "Q", "qb", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8", 2.0, 0.15),
        netlist.Device("MN6", "Q", "qb", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", 1.3, 0.15)])
    loads = characterize.loads_for(cell)
    assert loads[0] == characterize.LOAD_LEAST
    assert loads[-1] == pytest.approx(2 * characterize.LOAD_PER_UM)
    assert loads == sorted(loads)


def test_reference_pairs_the_captured_edge():
    print("pairing each search with the table delay of the edge Q makes")
    setup_rise = next(s for s in characterize.searches() if s["kind"] == "setup" and s["sense"] == "rise")
    hold_rise = next(s for s in characterize.searches() if s["kind"] == "hold" and s["sense"] == "rise")
    assert characterize.reference_name(setup_rise).endswith("_rise_delay")
    assert characterize.reference_name(hold_rise).endswith("_fall_delay")


def test_search_points_keep_time_order():
    print("checking that every PWL point of every search copy follows the one before, across its whole range")
    for search in characterize.searches():
        for value in characterize.search_range(search):
            for points in characterize.search_source(search):
                times = [time + share * value for time, share, _ in points]
                assert times == sorted(times), (search, value)


def test_missing_netlist_and_view_fail(tmp_path, monkeypatch):
    print("characterising a cell with no CDL view, and one with no extracted netlist")
    schematic = (characterize.ROOT / "cells" / "anshift_tspcdff_1.cdl").read_text()
    monkeypatch.setattr(characterize, "ROOT", tmp_path)
    with pytest.raises(CharacterizeError, match="no CDL view"):
        characterize.run("anshift_tspcdff_1", "tt", tmp_path / "run")
    views = tmp_path / "build" / "views" / "cdl"
    views.mkdir(parents=True)
    (views / "anshift_tspcdff_1.cdl").write_text(schematic)
    with pytest.raises(CharacterizeError, match="no extracted netlist"):
        characterize.run("anshift_tspcdff_1", "tt", tmp_path / "run")


def test_unknown_corner_fails():
    print("characterising at the corner nokit")
    with pytest.raises(CharacterizeError, match="no corner nokit"):
        characterize.run("anshift_tspcdff_1", "nokit")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("starting a deck with no ngspice on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacterizeError, match="ngspice"):
        characterize.start(tmp_path / "run", "tables", "* empty deck\n.end\n")


def creeping(rounds, gap):
    """Samples of a search whose passes creep down on a fail, ending gap ns above it after a count of rounds."""
    points = [(-0.05, 1e9)]
    for number in range(rounds - 1):
        points.append((-0.05 + gap * 2 ** (rounds - 2 - number), 0.105))
    return converging(points)


def test_search_bound_just_past_its_round_count_is_undecided():
    print(f"judging a search cut off by its bound of {characterize.SEARCH_ROUNDS} rounds, 1.24 ps short")
    rounds = creeping(characterize.SEARCH_ROUNDS, 0.00124)
    assert len(rounds) == characterize.SEARCH_ROUNDS
    with pytest.raises(CharacterizeError, match=f"undecided after {characterize.SEARCH_ROUNDS} rounds"):
        characterize.judge_search(SETUP, rounds, VDD, REFERENCE)
    print("judging the same search ending 1.21 ps short, within 2.5 % of 48.79 ps")
    rounds = creeping(characterize.SEARCH_ROUNDS, 0.00121)
    assert characterize.judge_search(SETUP, rounds, VDD, REFERENCE)[0] == pytest.approx(-0.04879)


def test_pulse_resolution_follows_the_clock_ramp():
    print("checking the stopping width of a fast and a slow pulse-width search")
    slow = next(search for search in characterize.searches() if search["kind"] == "high" and search["clock_slew"] == 1.5)
    assert characterize.resolution(PULSE, 0.1, 0.2) == pytest.approx(characterize.PULSE_RESOLUTION)
    assert characterize.resolution(slow, 2.5, 2.6) == pytest.approx(characterize.PULSE_SHARE * 1.5 / 0.6)


def test_groups_hold_every_search_once_by_clock_slew():
    print("checking that each search runs in the group of its clock slew")
    groups = characterize.search_groups()
    indices = sorted(index for group in groups for index, _ in group)
    assert indices == list(range(len(characterize.searches())))
    for group, members in enumerate(groups):
        assert {search["clock_slew"] for _, search in members} == {characterize.CONSTRAINT_SLEWS[group]}


def every_search(widths):
    """Samples of every search that pass at a value and fail 1 ps below it, with pulse widths by (kind, sense)."""
    samples, values = {}, {}
    for index, search in enumerate(characterize.searches()):
        new, _ = characterize.captured(search)
        final = VDD if new else 0.0
        passing = widths.get((search["kind"], search["sense"]), 0.1)
        samples[index] = [sample(1, passing - 0.001, 1e9, final), sample(2, passing, REFERENCE, final)]
        values[characterize.reference_name(search).lower()] = REFERENCE * 1e-9
    return samples, values


@pytest.mark.parametrize("rise, fall", [(0.1, 0.2), (0.2, 0.1)])
def test_pulse_width_takes_the_wider_sense(rise, fall):
    print(f"judging pulse widths of {rise} ns for Q rising and {fall} ns for Q falling")
    samples, values = every_search({("high", "rise"): rise, ("high", "fall"): fall,
                                    ("low", "rise"): fall, ("low", "fall"): rise})
    figures = characterize.search_figures(samples, VDD, values, [])
    assert figures["pulse_high"] == [pytest.approx(0.2)] * 3
    assert figures["pulse_low"] == [pytest.approx(0.2)] * 3


def leakage_measures(q_levels):
    """Measures of the leakage deck with each state's Q at the given level in V, 1 nW each."""
    values = {}
    for state in characterize.leakage_states():
        name = "leakage_" + "".join(map(str, state))
        for suffix in ("low_gmin", "default"):
            values[f"{name}_{suffix}"] = 1e-18
            values[f"{name}_q_{suffix}"] = q_levels.get(state, state[2] * VDD)
    return values.__getitem__


@pytest.mark.parametrize("offset, kept", [(0.179, True), (0.181, False)])
def test_leakage_state_just_past_the_band_is_left_out(offset, kept):
    print(f"judging a state whose Q sits {offset * 1e3:g} mV from its rail at the operating point")
    figures = characterize.leakage_figures(leakage_measures({(0, 0, 1): VDD - offset}), VDD)
    assert ("!CLK&!D&Q" in figures["leakage"]) == kept
    assert ("!CLK&!D&Q" in figures["leakage_lost_states"]) != kept
    assert len(figures["leakage"]) == 8 - (not kept)


def test_every_leakage_state_lost_fails():
    print("judging an operating point that loses every state")
    flipped = {state: (1 - state[2]) * VDD for state in characterize.leakage_states()}
    with pytest.raises(CharacterizeError, match="loses every leakage state"):
        characterize.leakage_figures(leakage_measures(flipped), VDD)


def test_pulse_copies_keep_the_phase_before_the_pulse():
    print(f"checking that every pulse-width copy spends {characterize.PULSE_BEFORE} ns in the phase before its pulse")
    for search in characterize.searches():
        if search["kind"] not in ("high", "low"):
            continue
        clock, data = characterize.search_source(search)
        edge, _ = characterize.search_timeline(search)
        start = edge - characterize.ramp(search["clock_slew"]) / 2

        # Find where CLK last turned before the measured pulse, and the level it kept since
        fixed = [(time, level) for time, share, level in clock if share == 0 and time <= start + 1e-9]
        turns = [(after, level) for (_, before), (after, level) in zip(fixed, fixed[1:]) if level != before]
        turned, level = turns[-1]
        assert level == (0 if search["kind"] == "high" else 1), search
        assert start - turned >= characterize.PULSE_BEFORE - characterize.FAST_RAMP / 2, search
        assert start - data[-1][0] >= characterize.PULSE_BEFORE, search
