"""Tests of the schematic check"""

import pytest

from anshift import netlist
from anshift.benches import schematic_check
from anshift.netlist import NetlistError
from anshift.benches.schematic_check import parse_bench

BENCH = """* bench
Vclk clk 0 pulse(0 {vdd} 4.975n 50p 50p 4.95n 10n)
Vd d 0 pwl(0 0 6n 0 6.05n {vdd}
+ 16n {vdd} 16.05n 0)
Xdut clk d vgnd vgnd vpwr vpwr q anshift_tspcdff_1
.tran 1p 30n 0 10p
"""


def test_bench_reads_edges_and_values():
    print("reading the edges and captured values of a small bench")
    bench = parse_bench(BENCH)
    assert [round(edge * 1e9, 6) for edge in bench.edges] == [5, 15]
    assert bench.expected == [0, 1]
    assert bench.nets["VNB"] == "vgnd"


def test_transient_bench_keeps_its_captures():
    print("reading benches/schematic/flip_flop_tran.sp, whose D also pulses while CLK is low")
    bench = parse_bench(schematic_check.TRAN_BENCH.read_text())
    assert [round(edge * 1e9, 6) for edge in bench.edges] == [5 + 10 * index for index in range(12)]
    assert bench.expected == [0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1]


@pytest.mark.parametrize("old, new, message", [
    ("4.95n 10n)", "4.95n)", "seven pulse values"),
    ("pwl(0 0 6n", "pwl(0 0.9 6n", "0 or {vdd}"),
    ("6n 0 6.05n", "14.99n 0 15.04n", "moving at the edge"),
    (".tran 1p 30n", ".tran 1p 12n", "two whole clock periods"),
    ("Xdut clk d", "Xdut d", "one Xdut"),
    ("Vd d 0 pwl", "Vdata d 0 pwl", "no source Vd"),
])
def test_garbled_bench_fails(old, new, message):
    print(f"garbling the bench: {old!r} -> {new!r}")
    with pytest.raises(NetlistError, match=message):
        parse_bench(BENCH.replace(old, new, 1))


def test_failed_run_raises(tmp_path):
    print("reading a log with an ngspice error")
    log = tmp_path / "tran_tt.log"
    log.write_text("Error on line 12 :\nhi_x = 1.9 at= 1e-9\n")
    with pytest.raises(NetlistError, match="ngspice failed"):
        schematic_check.read_log(log, 0)
    log.write_text("hi_x              =  1.970831e+00 at=  1.050000e-07\n meas tran tcq_1 trig v(clk) failed!\n")
    values, times, failed = schematic_check.read_log(log, 0)
    assert values["hi_x"] == pytest.approx(1.970831) and times["hi_x"] == pytest.approx(1.05e-7)
    assert failed == ["tcq_1"]


# Judging a run, on an inverter with made-up measures
INVERTER = """* inverter
.subckt inv A VGND VNB VPB VPWR Y
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 m=1
.ends inv
"""
VDD = 1.8


def nominal_run():
    """Return a cell, a two-edge bench and measures that pass."""
    cell = netlist.parse(INVERTER)
    bench = schematic_check.Bench([5e-9, 15e-9], [0, 1], {})
    values = {"qhigh_0": 0.0, "qlow_0": 0.0, "qhigh_1": VDD, "qlow_1": VDD, "tcq_1": 1e-10}
    for net in cell.ports:
        level = VDD if net in ("VPWR", "VPB") else 0.0
        values[f"hi_{net.lower()}"] = VDD if net in ("A", "Y") else level
        values[f"lo_{net.lower()}"] = level if net not in ("A", "Y") else 0.0
    for first, second in schematic_check.terminal_pairs(cell):
        values[f"hi_{first.lower()}_{second.lower()}"] = VDD
        values[f"lo_{first.lower()}_{second.lower()}"] = -VDD
    return cell, bench, values


def faults_of(values, failed=(), waves=None):
    cell, bench, _ = nominal_run()
    waves = {1: 1e-10} if waves is None else waves
    return schematic_check.judge_tran(cell, bench, VDD, values, {}, list(failed), waves)[1]


def test_nominal_run_passes():
    print("judging a run that meets every limit")
    assert faults_of(nominal_run()[2]) == []


@pytest.mark.parametrize("key, inside, outside, words", [
    ("hi_y", VDD + 0.199, VDD + 0.201, "MP1: source"),
    ("hi_vpwr", VDD + 0.199, VDD + 0.201, "MP1: source"),
    ("lo_y", -0.399, -0.401, "MN1: source"),
    ("lo_vgnd", -0.399, -0.401, "MN1: source"),
    ("hi_y_vgnd", 2.049, 2.051, "MN1: 2.051 V between terminals"),
    ("lo_y_vgnd", -2.049, -2.051, "MN1: 2.051 V between terminals"),
    ("qlow_1", 0.9 * VDD + 0.001, 0.9 * VDD - 0.001, "expected 1"),
    ("qhigh_0", 0.1 * VDD - 0.001, 0.1 * VDD + 0.001, "expected 0"),
])
def test_limit_is_judged_on_both_sides(key, inside, outside, words):
    print(f"judging {key} at {inside:.3f} and at {outside:.3f}")
    values = nominal_run()[2]
    values[key] = inside
    assert faults_of(values) == []
    values[key] = outside
    assert any(words in fault for fault in faults_of(values))


def test_missing_or_failed_measure_fails():
    print("judging a run with one measure missing and one failed")
    values = nominal_run()[2]
    del values["hi_a_y"]
    assert faults_of(values) == ["measure hi_a_y missing"]
    values = nominal_run()[2]
    del values["tcq_1"]
    assert faults_of(values, ["tcq_1"])[0] == "measure tcq_1 failed"


RETENTION_CELL = """* one internal node
.subckt inv A VGND VNB VPB VPWR Y
MN1 n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MN2 Y A n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 m=1
.ends inv
"""


def retention_values(hold_ns):
    """Return retention measures where every case holds for hold_ns, or finds no crossing."""
    values = {}
    for name, _, bit in schematic_check.RETENTION_CASES:
        values[f"q0_{name}"] = values[f"qend_{name}"] = VDD * bit
        values[f"n0_{name}"] = values[f"nend_{name}"] = 0.0
        if hold_ns is not None:
            values[f"hold_{name}"] = schematic_check.RETENTION_START + hold_ns * 1e-9
    return values


def test_retention_bound_is_judged_on_both_sides():
    cell = netlist.parse(RETENTION_CELL)
    print("judging retention of 501 ns and of 499 ns")
    assert schematic_check.judge_retention(cell, VDD, retention_values(501), [])[1] == []
    faults = schematic_check.judge_retention(cell, VDD, retention_values(499), [])[1]
    assert len(faults) == 4 and "under 500 ns" in faults[0]


def test_retention_without_crossing_needs_q_in_place():
    cell = netlist.parse(RETENTION_CELL)
    failed = [f"hold_{name}" for name, _, _ in schematic_check.RETENTION_CASES]
    print("judging retention where no crossing was found")
    assert schematic_check.judge_retention(cell, VDD, retention_values(None), failed)[1] == []
    values = retention_values(None)
    values["qend_high1"] = 0.5 * VDD
    faults = schematic_check.judge_retention(cell, VDD, values, failed)[1]
    assert faults == ["clock stopped high with 1: Q found no crossing but moved from 1.800 to 0.900 V"]
    print("judging retention with the crossing measure missing")
    faults = schematic_check.judge_retention(cell, VDD, retention_values(None), [])[1]
    assert faults[0] == "measure hold_high1 missing"


def test_clock_to_q_must_agree_with_the_waveform():
    print("judging clock to Q 1.9 ps and 2.1 ps away from the waveform's")
    values = nominal_run()[2]
    assert faults_of(values, waves={1: 1e-10 + 1.9e-12}) == []
    assert "from the waveform" in faults_of(values, waves={1: 1e-10 + 2.1e-12})[0]
    print("judging a waveform with no Q edge")
    assert "shows no Q rise" in faults_of(values, waves={1: None})[0]


def ramp_rows(q_rises):
    """Return a waveform where CLK rises at 5 ns and Q moves at 5.1 ns, 10 ps a row."""
    rows = []
    for step in range(1001):
        time = step * 1e-11
        clock = VDD * min(max((time - 4.975e-9) / 50e-12, 0), 1)
        moved = min(max((time - 5.075e-9) / 50e-12, 0), 1)
        rows.append((time, clock, VDD * (moved if q_rises else 1 - moved)))
    return rows


def test_waveform_delay_follows_the_edge_sense():
    print("finding a 100 ps clock to Q on made-up waveforms, with Q rising and with Q falling")
    rising = schematic_check.Bench([4e-9, 5e-9], [0, 1], {})
    falling = schematic_check.Bench([4e-9, 5e-9], [1, 0], {})
    assert schematic_check.waveform_delays(ramp_rows(True), rising, VDD)[1] == pytest.approx(1e-10, abs=1e-13)
    assert schematic_check.waveform_delays(ramp_rows(False), falling, VDD)[1] == pytest.approx(1e-10, abs=1e-13)
    print("finding none where Q moves the other way")
    assert schematic_check.waveform_delays(ramp_rows(False), rising, VDD)[1] is None
    assert schematic_check.waveform_delays(ramp_rows(True), falling, VDD)[1] is None


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "waves.txt"
    print("reading a waveform file with a short row")
    path.write_text(" 0 0 0 0\n 1e-12 0 1e-12\n")
    with pytest.raises(NetlistError, match="expected 4 columns"):
        schematic_check.read_waves(path)
    print("reading a missing waveform file")
    with pytest.raises(NetlistError, match="no waveform file"):
        schematic_check.read_waves(tmp_path / "none.txt")


@pytest.mark.parametrize("faults, listed, code", [
    (["tt: MN1: 2.051 V between terminals"], True, 0),
    (["tt: MN1: 2.051 V between terminals"], False, 1),
    ([], True, 1),
    ([], False, 0),
])
def test_fault_passes_only_as_a_listed_miss(faults, listed, code):
    key = "misses:tests:extracted_tran_test_inv_1"
    pending = "# Misses\n" + (f"{key}    a reason\n" if listed else "misses:tests:other    a reason\n")
    print(f"judging {len(faults)} faults with the row {'listed' if listed else 'not listed'}")
    assert schematic_check.verdict(faults, key, pending)[0] == code


# Race case, on made-up measures and searches
def search_rounds(boundary, old, start=schematic_check.HOLD_RANGE):
    """Return the echoed rounds of a search on a cell that keeps its old value once D moves at or after boundary."""
    (low, high), rounds = start, []
    for _ in range(schematic_check.SEARCH_ROUNDS):
        step = (high - low) / (schematic_check.SEARCH_POINTS + 1)
        delays = [low + point * step for point in range(1, schematic_check.SEARCH_POINTS + 1)]
        kept = [delay >= boundary for delay in delays]
        rounds.append((low, high, [VDD * old if keep else VDD * (1 - old) for keep in kept]))
        last = max((point for point, keep in enumerate(kept, 1) if not keep), default=0)
        low, high = low + last * step, low + (last + 1) * step
    return rounds


def race_run(delays=None):
    """Return measures and searches of one corner where every case passes with a wide margin."""
    values, searches = {}, {}
    for case, _, sense, pattern in schematic_check.race_cases():
        value = schematic_check.SENSES[sense]
        values[f"tcq_{case}"] = (delays or {}).get(case, 300e-12)
        values[f"qslew_{case}"] = 40e-12
        values[f"q1old_{case}"] = VDD * value
        values[f"q1new_{case}"] = VDD * (1 - value)
        values[f"q2old_{case}"] = VDD * (value if pattern == "keep" else 1 - value)
        values[f"q2new_{case}"] = values[f"q2far_{case}"] = VDD * value
        searches[case] = search_rounds(50.05e-12, value)
    return values, searches


def hold_found(boundary, old=0):
    return schematic_check.judge_search(search_rounds(boundary, old), old, VDD)[0]


def test_search_finds_the_hold_within_a_picosecond():
    for boundary, old in ((50.05e-12, 0), (-130.3e-12, 1), (1234.5e-12, 0)):
        print(f"searching a cell that keeps its old value {old} from {boundary * 1e12:g} ps")
        hold = hold_found(boundary, old)
        assert boundary <= hold <= boundary + schematic_check.HOLD_RESOLUTION


def test_nominal_race_passes():
    print("judging a race where every case keeps a wide margin")
    values, searches = race_run()
    lines, faults, worst = schematic_check.judge_race(VDD, values, [], searches)
    assert faults == []
    assert "Worst margin" in lines[-1]


@pytest.mark.parametrize("over, failing", [(20.1e-12, False), (19.9e-12, True)])
def test_margin_is_judged_on_both_sides(over, failing):
    hold = hold_found(50.05e-12)
    print(f"judging a margin of {over * 1e12:.1f} ps against the {schematic_check.RACE_MARGIN * 1e12:g} ps bound")
    values, searches = race_run(delays={"fast_rise_keep": hold + over})
    faults = schematic_check.judge_race(VDD, values, [], searches)[1]
    assert bool(faults) == failing
    if failing:
        assert faults == ["10 ps clock slew, first Q rises, second Q keeps: margin 19.9 ps, under 20 ps"]


@pytest.mark.parametrize("first, second", [("fast_rise_keep", "slow_fall_change"), ("slow_fall_change", "fast_rise_keep")])
def test_worst_margin_is_the_least_in_either_order(first, second):
    print(f"judging a race where {first} has 30 ps of margin and {second} 40 ps")
    hold = hold_found(50.05e-12)
    values, searches = race_run(delays={first: hold + 30e-12, second: hold + 40e-12})
    worst = schematic_check.judge_race(VDD, values, [], searches)[2]
    assert worst[0] == pytest.approx(30e-12)
    assert worst[1] == ("10 ps clock slew, first Q rises, second Q keeps" if first == "fast_rise_keep"
                        else "1500 ps clock slew, first Q falls, second Q changes")
    print("picking the least of two margins given in both orders")
    assert schematic_check.worst_case([(4e-11, "b"), (3e-11, "a")]) == (3e-11, "a")
    assert schematic_check.worst_case([(3e-11, "a"), (4e-11, "b")]) == (3e-11, "a")
    assert schematic_check.worst_case([]) is None


@pytest.mark.parametrize("key, inside, outside, words", [
    ("q2far_fast_rise_keep", 0.1 * VDD - 0.001, 0.1 * VDD, "second Q keeps: the second cell loses 0, Q reaches 0.180 V"),
    ("q2new_fast_rise_change", 0.1 * VDD - 0.001, 0.1 * VDD, "second Q changes: the second cell does not capture 0"),
    ("q2old_slow_fall_change", 0.1 * VDD - 0.001, 0.1 * VDD, "the second cell does not hold 0 before the judged edge"),
    ("q1new_fast_fall_keep", 0.1 * VDD - 0.001, 0.1 * VDD, "the first cell does not capture 0"),
])
def test_second_cell_capture_is_judged_on_both_sides(key, inside, outside, words):
    values, searches = race_run()
    values[key] = inside
    print(f"judging {key} at {inside:.3f} V")
    assert schematic_check.judge_race(VDD, values, [], searches)[1] == []
    values[key] = outside
    print(f"judging {key} at {outside:.3f} V")
    faults = schematic_check.judge_race(VDD, values, [], searches)[1]
    assert len(faults) == 1 and words in faults[0]


def test_missing_race_measure_fails():
    values, searches = race_run()
    del values["tcq_slow_rise_keep"]
    print("judging a race with the clock to Q of one case missing")
    faults = schematic_check.judge_race(VDD, values, [], searches)[1]
    assert faults[0] == "measure tcq_slow_rise_keep missing"
    print("judging a race with one search missing")
    values, searches = race_run()
    del searches["fast_fall_change"]
    assert schematic_check.judge_race(VDD, values, [], searches)[1] == [
        "10 ps clock slew, first Q falls, second Q changes: hold search: the search ran 0 of 4 rounds"]


def test_search_that_runs_out_of_rounds_fails():
    start = (-2e-8, 2e-8)
    print(f"searching {start[0] * 1e12:g} to {start[1] * 1e12:g} ps, too wide to resolve to 1 ps in 4 rounds")
    hold, faults, _ = schematic_check.judge_search(search_rounds(50.05e-12, 0, start), 0, VDD, start)
    assert hold is None and faults == ["the search ran out of its 4 rounds at 9.766 ps, over 1 ps"]
    print("searching the normal range, which resolves within 1 ps in 4 rounds")
    assert schematic_check.judge_search(search_rounds(50.05e-12, 0), 0, VDD)[1] == []


@pytest.mark.parametrize("boundary, message", [
    (-2.5e-9, "kept the value at every delay from -2000 ps"),
    (2.5e-9, "lost the value at every delay up to 2000 ps"),
])
def test_hold_outside_the_range_fails(boundary, message):
    print(f"searching a cell whose hold lies at {boundary * 1e12:g} ps, outside the range")
    hold, faults, _ = schematic_check.judge_search(search_rounds(boundary, 0), 0, VDD)
    assert hold is None and message in faults[0]


def test_search_that_ngspice_narrowed_wrongly_fails():
    rounds = search_rounds(50.05e-12, 0)
    low, high, extremes = rounds[2]
    rounds[2] = (low + 1e-12, high, extremes)
    print("judging a search whose third bracket does not follow from the second round")
    assert "round 3: ngspice searched" in schematic_check.judge_search(rounds, 0, VDD)[1][0]


def test_noisy_search_keeps_the_last_loss():
    rounds = search_rounds(50.05e-12, 0)
    low, high, extremes = rounds[3]
    extremes = [VDD] + [0.0] + [VDD] * 2 + [0.0] * 3
    rounds[3] = (low, high, extremes)
    print("judging a last round where Q keeps its value at one delay before a later loss")
    hold, faults, notes = schematic_check.judge_search(rounds, 0, VDD)
    step = (high - low) / (schematic_check.SEARCH_POINTS + 1)
    assert faults == [] and hold == pytest.approx(low + 5 * step)
    assert notes == ["round 4: Q kept the value at an earlier delay than the last loss"]


def search_log(rounds):
    return "\n".join(f"search fast_rise round {number} lo {low:g} hi {high:g} q " + " ".join(f"{level:g}" for level in extremes)
                     for number, (low, high, extremes) in enumerate(rounds, 1)) + "\n"


def test_search_lines_read_back(tmp_path):
    rounds = search_rounds(-1010e-12, 0)
    path = tmp_path / "race_tt.log"
    path.write_text("Note: ngspice\n" + search_log(rounds))
    print("reading four echoed rounds of one search")
    found = schematic_check.read_searches(path)
    assert list(found) == ["fast_rise"] and len(found["fast_rise"]) == 4
    assert found["fast_rise"][1][0] == pytest.approx(rounds[1][0], rel=1e-5)
    print("following the rounds read back, their brackets rounded to six digits as ngspice echoes them")
    assert found["fast_rise"][3][0] != rounds[3][0]
    assert schematic_check.judge_search(found["fast_rise"], 0, VDD)[1] == []


@pytest.mark.parametrize("old, new, message", [
    (" hi ", " high ", "cannot read the search line"),
    (" q 1.8", " q nan?", "not a number"),
    (" q 1.8 ", " q ", "6 Q extremes"),
    ("round 2", "round 3", "out of order"),
])
def test_garbled_search_line_fails(tmp_path, old, new, message):
    path = tmp_path / "race_tt.log"
    path.write_text(search_log(search_rounds(50.05e-12, 0)).replace(old, new, 1))
    print(f"reading a search log garbled by {old!r} -> {new!r}")
    with pytest.raises(NetlistError, match=message):
        schematic_check.read_searches(path)


def test_race_deck_holds_every_copy():
    cell = netlist.parse(RETENTION_CELL)
    body = schematic_check.race_body(cell, "* bench\n.subckt race_pair clk d q1 q2 vgnd vpwr\n.ends race_pair\n")
    cases = len(schematic_check.race_cases())
    print(f"writing a race deck with {cases} pairs and {cases * schematic_check.SEARCH_POINTS} hold copies")
    assert body.count(" race_pair\n") == cases + 1
    assert body.count(" hold_copy\n") == cases * schematic_check.SEARCH_POINTS
    assert body.count("\nrun\n") == 1 and f"while round le {schematic_check.SEARCH_ROUNDS}" in body


def test_data_holds_the_other_value_before_a_change():
    print("writing D for a cell that keeps 0 and for one that changes to 0, D turning over at 20 ns")
    keep = schematic_check.data_points(0, "keep", [10e-9, 20e-9])
    change = schematic_check.data_points(0, "change", [10e-9, 20e-9])
    assert keep.split()[:2] == ["0", "0"] and keep.split()[-1] == "{vdd}" and len(keep.split()) == 6
    assert change.split()[:2] == ["0", "{vdd}"] and change.split()[5] == "0" and change.split()[-1] == "{vdd}"
    assert float(change.split()[2]) < 10e-9 < float(change.split()[4]) < 20e-9
