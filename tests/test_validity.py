"""Model validity scan tests"""

import json
import os
import pathlib
import shutil

import numpy
import pytest

from anshift import netlist
from anshift.benches import schematic_check
from anshift.checks import validity

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases" / "validity"
KIT_CELLS = pathlib.Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
KIT_CELL = "sky130_fd_sc_hd__dfxtp_1"

# Runs of the case decks: case and the parameter line that the test sets
RUNS = {
    "supply_1v95": ("inverter_supply", ".param level=1.95"),
    "supply_1v96": ("inverter_supply", ".param level=1.96"),
    "stack": ("nand2_stack", None),
    "lift_99mv": ("lift", ".param lift=0.199"),
    "lift_101mv": ("lift", ".param lift=0.201"),
    "pair_loop": ("pair_loop", None),
}


def kit_cell_text():
    """Return the kit's netlist of the flip-flop that the pair deck leaves out."""
    text = (pathlib.Path(os.environ["PDK_ROOT"]) / KIT_CELLS).read_text()
    start = text.index(f".subckt {KIT_CELL} ")
    return text[start:text.index(".ends", start)] + ".ends\n"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Simulate every case deck once, two ngspice processes at a time, and return {run: folder}."""
    base = tmp_path_factory.mktemp("runs")
    waiting, running, folders = list(RUNS.items()), [], {}
    while waiting or running:
        while waiting and len(running) < 2:
            run, (case, line) = waiting.pop(0)
            text = (CASES / f"{case}.sp").read_text()
            if line:
                key = line.split("=")[0]
                text = "\n".join(line if old.startswith(key) else old for old in text.split("\n"))
            folder = base / run
            folder.mkdir()
            if case == "pair_loop":
                (folder / "kit_cells.spice").write_text(kit_cell_text())
            print(f"simulating tests/cases/validity/{case}.sp as {run}")
            running.append((run, folder, schematic_check.start_ngspice(folder, case, text)))
        run, folder, process = running.pop(0)
        code = process.wait()
        case = RUNS[run][0]
        schematic_check.read_log(folder / f"{case}.log", code)
        folders[run] = folder
    return folders


def scan(runs, run, **options):
    """Scan one case run."""
    folder = runs[run]
    return validity.scan_run(folder / f"{RUNS[run][0]}.sp", folder / "waves.raw", run, **options)


def write_raw(path, plots):
    """Write an ngspice binary raw file of transient plots, each a dict of vector name to samples, time first."""
    chunks = []
    for plot in plots:
        names = list(plot)
        header = ["Title: * synthetic", "Date: none", "Command: ngspice-45", "Plotname: Transient Analysis",
                  "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(plot[names[0]])}", "Variables:"]
        header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
        data = numpy.array([plot[name] for name in names], dtype="<f8").T.tobytes()
        chunks.append(("\n".join(header + ["Binary:"]) + "\n").encode() + data)
    path.write_bytes(b"".join(chunks))


def two_cells(tmp_path, lifts, plots=1, drop=()):
    """Scan the two-cell deck on made-up samples: n of each cell lifted over VPWR by the given steps, one per plot."""
    deck = tmp_path / "two_cells.sp"
    shutil.copy(CASES / "two_cells.sp", deck)
    samples = []
    for plot in range(plots):
        waves = {"time": [0.0, 1e-9, 2e-9], "v(vpwr)": [1.8] * 3, "v(a1)": [0.0] * 3, "v(y1)": [1.8] * 3,
                 "v(a2)": [0.0] * 3, "v(y2)": [1.8] * 3}
        for cell, lift in zip(("xa", "xb"), lifts[plot]):
            waves[f"v({cell}.n)"] = [1.8, 1.8 + lift, 1.8]
        samples.append({name: values for name, values in waves.items() if name not in drop})
    write_raw(tmp_path / "waves.raw", samples)
    return validity.scan_run(deck, tmp_path / "waves.raw", "two_cells", plots)


# Limit table

def test_table_holds_the_four_devices():
    limits = validity.load_limits()
    print("reading tech/device_limits.toml")
    assert sorted(limits) == sorted(netlist.ALLOWED_MODELS)
    assert limits["sky130_fd_pr__nfet_01v8"].ranges == {"VDS": (-1.95, 1.95), "VGS": (-1.95, 1.95),
                                                        "VGD": (-1.95, 1.95), "VBS": (-1.95, 0.3)}
    assert limits["sky130_fd_pr__pfet_01v8"].ranges["VBS"] == (-0.1, 1.95)
    print("checking that pfet_01v8_hvt takes the row of pfet_01v8")
    assert limits["sky130_fd_pr__pfet_01v8_hvt"].takes == "sky130_fd_pr__pfet_01v8"
    assert limits["sky130_fd_pr__pfet_01v8_hvt"].ranges == limits["sky130_fd_pr__pfet_01v8"].ranges


@pytest.mark.parametrize("old, new, message", [
    ("vbs = [-1.95, 0.3]", "vbs = [0.3, -1.95]", "not a range from lowest to highest"),
    ("vbs = [-1.95, 0.3]", 'vbs = "wide"', r"needs vbs as \[lowest, highest\]"),
    ("vds = [0.0, 1.95]", "vds = [0.1, 1.95]", "must start at 0 for an nFET"),
    ('takes = "sky130_fd_pr__pfet_01v8"', 'takes = "sky130_fd_pr__nfet_01v8"', "of the other polarity"),
    ('takes = "sky130_fd_pr__pfet_01v8"', 'takes = "nokit__pfet"', "which has no ranges of its own"),
    ('model = "sky130_fd_pr__nfet_01v8_lvt"', 'model = "sky130_fd_pr__nfet_01v8"', "repeats a model"),
    ('polarity = "p"\ntakes', 'polarity = "x"\ntakes', "not n or p"),
    ("document = ", "author = ", "must hold document, section"),
    ("vgs = [0.0, 1.95]\nvbs = [-1.95, 0.3]\n\n[[device]]\nmodel = \"sky130_fd_pr__nfet_01v8_lvt\"",
     "vgs = [0.0, 1.95]\nvbs = [-1.95, 0.3]\n\n[[other]]\nmodel = \"sky130_fd_pr__nfet_01v8_lvt\"", "nothing else"),
])
def test_bad_table_fails(tmp_path, old, new, message):
    text = (ROOT / validity.LIMITS_PATH).read_text()
    assert old in text
    (tmp_path / "limits.toml").write_text(text.replace(old, new, 1))
    print(f"changing the limit table: {old.splitlines()[0]!r} -> {new.splitlines()[0]!r}")
    with pytest.raises(validity.ValidityError, match=message):
        validity.load_limits(tmp_path / "limits.toml")


def test_table_without_a_device_fails(tmp_path):
    text = (ROOT / validity.LIMITS_PATH).read_text()
    (tmp_path / "limits.toml").write_text(text[:text.rindex("# The document gives no row")])
    print("reading a limit table without the row of pfet_01v8_hvt")
    with pytest.raises(validity.ValidityError, match="lacks sky130_fd_pr__pfet_01v8_hvt"):
        validity.load_limits(tmp_path / "limits.toml")
    print("reading a garbled and a missing limit table")
    (tmp_path / "limits.toml").write_text("[[device]\nmodel = \n")
    with pytest.raises(validity.ValidityError, match="can't be read"):
        validity.load_limits(tmp_path / "limits.toml")
    with pytest.raises(validity.ValidityError, match="does not exist"):
        validity.load_limits(tmp_path / "none.toml")


# Ports and supplies

@pytest.mark.parametrize("run, result", [("supply_1v95", "PASS"), ("supply_1v96", "FAIL")])
def test_supply_stimulus_is_judged_on_both_sides(runs, run, result):
    found = scan(runs, run, plots=1)
    print(f"scanning an inverter whose VPWR rises to {run[-4]}.{run[-2:]} V: {found.result}")
    assert found.result == result and not found.errors
    worst = found.kinds[0].port
    if result == "PASS":
        assert worst.excess <= validity.RESOLUTION
    else:
        assert worst.excess == pytest.approx(0.010, abs=1e-4)
        assert len(found.faults) == 1 and "anshift_test_inv:" in found.faults[0] and "samples of port quantities" in found.faults[0]
        assert "10.0 mV past [-1.95, 1.95] V" in found.faults[0]


def test_off_stacked_nfet_passes_and_is_counted(runs):
    found = scan(runs, "stack")
    print(f"scanning a NAND2 whose stack node sits at 0.8 V with both inputs low: {found.result}, "
          f"{found.wrong_sign_vgs} samples of VGS with the wrong sign")
    assert found.result == "PASS"
    assert found.wrong_sign_vgs >= found.samples > 0
    assert found.kinds[0].internal.margin > 0.5


# Internal terminals

@pytest.mark.parametrize("run, result, excess", [("lift_99mv", "PASS", 0.099), ("lift_101mv", "FAIL", 0.101)])
def test_internal_lift_is_judged_on_both_sides(runs, run, result, excess):
    found = scan(runs, run)
    print(f"scanning a pFET whose source sits {excess + 0.1:.3f} V over its body: {found.result}")
    assert found.result == result and not found.errors
    worst = found.kinds[0].internal
    assert (worst.quantity, worst.device, worst.instance) == ("VBS", "X0", "Xlift")
    assert worst.excess == pytest.approx(excess, abs=1e-6)
    assert found.kinds[0].port.margin > 0


# Hierarchy and plots

def test_every_plot_and_nested_instance_is_scanned(runs):
    found = scan(runs, "pair_loop", plots=2)
    print(f"scanning two inverters in a pair subcircuit over two rounds of a .control loop: {found.result}")
    print(f"left out: {found.left_out}")
    assert found.plots == 2 and found.kinds[0].instances == 2
    assert found.left_out == [f"Xkit ({KIT_CELL})"]
    assert found.result == "FAIL" and found.kinds[0].port.plot == "waves.raw:2"
    assert found.kinds[0].port.instance in ("Xpair.Xfirst", "Xpair.Xsecond")


@pytest.mark.parametrize("first, second", [(0.15, 0.19), (0.19, 0.15)])
def test_worst_instance_is_the_greatest_in_either_order(tmp_path, first, second):
    print(f"scanning two cells lifted {first} and {second} V over VPWR")
    found = two_cells(tmp_path, [(first, second)])
    worst = found.kinds[0].internal
    assert worst.instance == ("Xa" if first > second else "Xb")
    assert worst.excess == pytest.approx(0.09) and worst.time == pytest.approx(1e-9)
    assert found.result == "PASS"


@pytest.mark.parametrize("first, second", [(0.15, 0.21), (0.21, 0.15)])
def test_worst_plot_is_the_greatest_in_either_order(tmp_path, first, second):
    print(f"scanning two plots with the lift of cell Xb at {first} and {second} V")
    found = two_cells(tmp_path, [(0.0, first), (0.0, second)], plots=2)
    worst = found.kinds[0].internal
    assert worst.plot == ("waves.raw:1" if first > second else "waves.raw:2")
    assert worst.excess == pytest.approx(0.11)
    assert found.result == "FAIL" and found.kinds[0].internal_past == 1


@pytest.mark.parametrize("first, second", [(-0.03, 0.02), (0.02, -0.03)])
def test_least_margin_over_kinds_in_either_order(first, second):
    print(f"picking the least of margins {first} and {second} V over two kinds of a run")
    kinds = [{"port": None, "internal": {"margin": margin, "device": name}}
             for margin, name in ((first, "first"), (second, "second"))]
    worst = validity.least_margin({"kinds": kinds}, "internal")
    assert worst["margin"] == -0.03 and worst["device"] == ("first" if first < second else "second")
    assert validity.least_margin({"kinds": kinds}, "port") is None


# Inputs that can't be used

@pytest.mark.parametrize("case, message", [
    ("unknown_model.sp", "is a sky130_fd_pr__special_nfet_01v8, a model outside tech/device_limits.toml"),
    ("unknown_m_model.sp", "is a nshort_model.1, a model outside tech/device_limits.toml"),
    ("no_cell.sp", "holds no instance of an anshift_ subcircuit"),
    ("undefined_cell.sp", "names anshift_test_missing, which the deck does not define"),
])
def test_unusable_deck_fails(runs, tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / case)
    shutil.copy(runs["pair_loop"] / "kit_cells.spice", tmp_path / "kit_cells.spice")
    print(f"scanning tests/cases/validity/{case} with the raw file of the 99 mV lift")
    found = validity.scan_run(tmp_path / case, runs["lift_99mv"] / "waves.raw", "unusable")
    assert found.result == "ERROR" and message in found.errors[0]


@pytest.mark.parametrize("garble, message", [
    ("cut in half", "the raw files hold 1 plots, and the run simulated 2"),
    ("counts changed", "bytes of data stated"),
    ("text", "has no binary section after byte 0"),
    ("empty", "holds no plot"),
    ("trailing bytes", "has no binary section after byte"),
])
def test_garbled_raw_file_fails(runs, tmp_path, garble, message):
    data = (runs["pair_loop"] / "waves.raw").read_bytes()
    garbled = {"cut in half": data[:len(data) // 2], "text": b"* not a raw file\n" * 20, "empty": b"",
               "counts changed": data.replace(b"No. Points: ", b"No. Points: 1", 1),
               "trailing bytes": data + b"\0" * 16}[garble]
    (tmp_path / "waves.raw").write_bytes(garbled)
    shutil.copy(CASES / "pair_loop.sp", tmp_path / "pair_loop.sp")
    shutil.copy(runs["pair_loop"] / "kit_cells.spice", tmp_path / "kit_cells.spice")
    print(f"scanning the pair deck's raw file, {garble}")
    found = validity.scan_run(tmp_path / "pair_loop.sp", tmp_path / "waves.raw", "garbled", plots=2)
    print(f"errors: {found.errors}")
    assert found.result == "ERROR" and message in found.errors[0]


def test_missing_raw_file_fails(runs):
    print("scanning the 99 mV lift with no raw file")
    found = validity.scan_run(runs["lift_99mv"] / "lift.sp", runs["lift_99mv"] / "none.raw", "missing")
    assert found.result == "ERROR" and "raw file" in found.errors[0] and "does not exist" in found.errors[0]
    print("scanning a deck that does not exist")
    found = validity.scan_run(runs["lift_99mv"] / "none.sp", runs["lift_99mv"] / "waves.raw", "missing")
    assert found.result == "ERROR" and "does not exist" in found.errors[0]


def test_deck_vector_missing_from_the_raw_file_fails(runs, tmp_path):
    print("scanning the NAND2 deck with the raw file of the lift deck")
    found = validity.scan_run(runs["stack"] / "nand2_stack.sp", runs["lift_99mv"] / "waves.raw", "mismatch")
    assert found.result == "ERROR" and "lacks" in found.errors[0] and "v(xnand." in found.errors[0]
    print("scanning the two-cell deck without the inner node of Xb")
    found = two_cells(tmp_path, [(0.0, 0.0)], drop=("v(xb.n)",))
    assert found.errors == ["plot waves.raw:1 lacks 1 vectors of the deck, first v(xb.n)"]


def test_fewer_plots_than_runs_fail(runs):
    print("scanning the two-round pair deck as a run of three rounds")
    found = scan(runs, "pair_loop", plots=3)
    assert found.errors == ["the raw files hold 2 plots, and the run simulated 3"]


# Record and report

def project(tmp_path, pending=""):
    """Make a scratch project with the limit table and a pending list."""
    (tmp_path / "tech").mkdir()
    shutil.copy(ROOT / validity.LIMITS_PATH, tmp_path / validity.LIMITS_PATH)
    (tmp_path / "signoff").mkdir()
    (tmp_path / validity.PENDING).write_text("# Misses\n" + pending)
    return tmp_path


def test_record_reads_back(runs, tmp_path):
    found = scan(runs, "lift_101mv")
    path = validity.record(found, tmp_path)
    print(f"recording the 101 mV lift in {path.name}")
    fields = validity.read_record(path)
    assert fields["result"] == "FAIL" and fields["faults"] == found.faults
    assert fields["kinds"][0]["internal"]["excess"] == pytest.approx(0.101, abs=1e-6)
    assert "result: FAIL" in (tmp_path / "lift_101mv.txt").read_text()


def test_report_of_an_empty_folder_fails(tmp_path, capsys):
    root = project(tmp_path)
    print("reporting with no recorded run")
    assert validity.report(root) == 1
    assert "no run recorded" in capsys.readouterr().out
    (root / validity.FOLDER).mkdir(parents=True)
    assert validity.report(root) == 1


@pytest.mark.parametrize("listed, code", [(False, 1), (True, 0)])
def test_report_passes_a_failed_run_only_where_listed(runs, tmp_path, capsys, listed, code):
    root = project(tmp_path, "misses:validity:lift_101mv    a reason\n" if listed else "")
    for run in ("supply_1v95", "lift_101mv"):
        validity.record(scan(runs, run), root / validity.FOLDER)
    print(f"reporting a failed run {'listed' if listed else 'not listed'} in the pending list")
    assert validity.report(root) == code
    out = capsys.readouterr().out
    assert "lift_101mv" in out and "supply_1v95" in out and "wrong-sign VGS" in out
    assert "sky130_fd_pr__pfet_01v8_hvt not stated" in out


@pytest.mark.parametrize("pending, words", [
    ("misses:validity:supply_1v95    a reason\n", "remove the row"),
    ("misses:validity:missing    a reason\n", "ERROR, which misses:validity:missing in signoff/pending can't excuse"),
])
def test_report_fails_a_stale_row_and_a_listed_error(runs, tmp_path, capsys, pending, words):
    root = project(tmp_path, pending)
    validity.record(scan(runs, "supply_1v95"), root / validity.FOLDER)
    validity.record(validity.scan_run(runs["stack"] / "nand2_stack.sp", runs["stack"] / "none.raw", "missing"),
                    root / validity.FOLDER)
    print(f"reporting with the pending rows {pending.strip()!r}")
    assert validity.report(root) == 1
    assert words in capsys.readouterr().out


@pytest.mark.parametrize("garble", ["not json", "result changed", "field dropped"])
def test_report_of_a_garbled_record_fails(runs, tmp_path, garble):
    root = project(tmp_path)
    path = validity.record(scan(runs, "supply_1v95"), root / validity.FOLDER)
    fields = json.loads(path.read_text())
    if garble == "not json":
        path.write_text(path.read_text()[:40])
    else:
        if garble == "result changed":
            fields["faults"] = ["a fault"]
        else:
            del fields["kinds"]
        path.write_text(json.dumps(fields))
    print(f"reporting a record with {garble}")
    with pytest.raises(validity.ValidityError):
        validity.read_record(path)
    assert validity.report(root) == 1


# Cross-check with the model files

def test_installed_model_files_state_no_limits_of_the_four():
    folder = pathlib.Path(os.environ["PDK_ROOT"]) / validity.MODELS
    print(f"searching $PDK_ROOT/{validity.MODELS} for stated limits")
    found = validity.model_file_limits(folder, netlist.ALLOWED_MODELS)
    assert found == {model: {} for model in netlist.ALLOWED_MODELS}


@pytest.mark.parametrize("text, stated", [
    (".subckt sky130_fd_pr__nfet_01v8 d g s b\n.model nshort_model.1 nmos vds_max = 1.98 vgs_max=1.98\n.ends\n",
     {"vds_max": "1.98", "vgs_max": "1.98"}),
    (".param sky130_fd_pr__nfet_01v8__vbs_min = '-1.9'\n.subckt sky130_fd_pr__nfet_01v8 d g s b\n.ends\n",
     {"vbs_min": "-1.9"}),
    (".param sky130_fd_pr__nfet_01v8_lvt__vbs_min = '-1.9'\n.subckt sky130_fd_pr__nfet_01v8 d g s b\n.ends\n", {}),
])
def test_stated_limits_are_found(tmp_path, text, stated):
    (tmp_path / "models.spice").write_text(text)
    print(f"searching a model file that states {stated or 'nothing for nfet_01v8'}")
    assert validity.model_file_limits(tmp_path, ["sky130_fd_pr__nfet_01v8"]) == {"sky130_fd_pr__nfet_01v8": stated}


def test_model_files_that_cannot_be_searched_fail(tmp_path):
    print("searching a folder without model files, and one without the model's subcircuit")
    with pytest.raises(validity.ValidityError, match="no model files"):
        validity.model_file_limits(tmp_path, ["sky130_fd_pr__nfet_01v8"])
    (tmp_path / "models.spice").write_text(".subckt sky130_fd_pr__nfet_01v8_lvt d g s b\n.ends\n")
    with pytest.raises(validity.ValidityError, match="define no subcircuit sky130_fd_pr__nfet_01v8"):
        validity.model_file_limits(tmp_path, ["sky130_fd_pr__nfet_01v8"])


# Schematic check decks

def test_schematic_decks_save_and_write_what_the_scan_reads():
    cell = netlist.read(ROOT / "cells" / "anshift_tspcdff_1.cdl", "anshift_tspcdff_1")
    body = schematic_check.race_body(cell, schematic_check.RACE_BENCH.read_text())
    text = schematic_check.deck("race", "tt", 1.8, 25, schematic_check.spice_subckt(cell), body)
    print("writing the race deck of anshift_tspcdff_1")
    assert "set appendwrite" in text and text.count(f"write {schematic_check.RAW}") == 1
    assert text.index("run\n") < text.index(f"write {schematic_check.RAW}") < text.index("destroy all")
    saved = " ".join(line[1:] for line in text.split("\n") if line.startswith((".save", "+ v(")))
    assert "v(xrace_fast_rise_keep.xfirst.x)" in saved and "v(xhold_slow_fall_change_7.xcell.qb)" in saved
    assert "v(q1_fast_rise_keep)" in saved
    print("writing the transient deck's control block")
    bench = schematic_check.parse_bench(schematic_check.TRAN_BENCH.read_text())
    assert f"run\nwrite {schematic_check.RAW}\n" in schematic_check.tran_control(cell, bench)
