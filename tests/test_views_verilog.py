"""Verilog model tests"""

import decimal
import pathlib
import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from anshift import cli, views_verilog

CASES = pathlib.Path(__file__).parent / "cases" / "verilog"
CELL = "test_dff_1"
LIBRARY = pathlib.Path("views") / "lib" / "flip_flop.lib"

# Entry of each specify value: pin, timing type, table, row and column counted from 1, and the Liberty text there
EXPECTED = {
    "clock to Q rise": ("Q", "rising_edge", "cell_rise", (3, 3), "0.3133313300"),
    "clock to Q fall": ("Q", "rising_edge", "cell_fall", (3, 3), "0.3533353300"),
    "setup for posedge D": ("D", "setup_rising", "rise_constraint", (2, 2), "0.1122112200"),
    "hold for posedge D": ("D", "hold_rising", "rise_constraint", (2, 3), "0.6123612300"),
    "setup for negedge D": ("D", "setup_rising", "fall_constraint", (2, 2), "0.1522152200"),
    "hold for negedge D": ("D", "hold_rising", "fall_constraint", (2, 3), "-0.6523652300"),
    "high pulse": ("CLK", "min_pulse_width", "rise_constraint", (2,), "0.4124120000"),
    "low pulse": ("CLK", "min_pulse_width", "fall_constraint", (2,), "0.4524520000"),
}

# Every table that the model reads, by timing type
TABLES = [(timing_type, table) for _, timing_type, table, _, _ in EXPECTED.values()]

NUMBER = r"(-?[0-9.]+)"
SPECIFY = {
    ("clock to Q rise", "clock to Q fall"): rf"\(posedge CLK => \(Q \+: D\)\) = \({NUMBER}, {NUMBER}\);",
    ("setup for posedge D", "hold for posedge D"):
        rf"\$setuphold\(posedge CLK, posedge D, {NUMBER}, {NUMBER}, notifier\);",
    ("setup for negedge D", "hold for negedge D"):
        rf"\$setuphold\(posedge CLK, negedge D, {NUMBER}, {NUMBER}, notifier\);",
    ("high pulse",): rf"\$width\(posedge CLK, {NUMBER}\);",
    ("low pulse",): rf"\$width\(negedge CLK, {NUMBER}\);",
}

# Test bench: D rises before the first clock edge and falls before the second; Q is sampled around each delay
BENCH = """\
`timescale 1ns / 1ps
module bench;
    reg CLK = 0;
    reg D = 0;
    wire Q;
`ifdef USE_POWER_PINS
    test_dff_1 flip_flop (.Q(Q), .CLK(CLK), .D(D), .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0));
`else
    test_dff_1 flip_flop (.Q(Q), .CLK(CLK), .D(D));
`endif
    initial begin
        #5 D = 1;
        #5 CLK = 1;
        #0.310 $display("rise before %b", Q);
        #0.006 $display("rise after %b", Q);
        #4.684 CLK = 0;
        D = 0;
        #5 CLK = 1;
        #0.350 $display("fall before %b", Q);
        #0.006 $display("fall after %b", Q);
        #5 $finish;
    end
endmodule
"""


def case_text():
    return (CASES / "flip_flop.lib").read_text()


def project(tmp_path, text=None):
    """Lay out a scratch project with the case library, or an edited copy of it, at views/lib."""
    path = tmp_path / LIBRARY
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text if text is not None else case_text())
    return tmp_path


def model_path(root, cell=CELL):
    return root / "build" / "views" / "verilog" / f"{cell}.v"


def generate(root, cells=(CELL,)):
    """Write the models of the case library and return the first one's text."""
    assert views_verilog.main(list(cells), root / LIBRARY, root) == 0
    return model_path(root, cells[0]).read_text()


def specify_values(text):
    """Read each value of the specify block back as a Decimal."""
    values = {}
    for names, pattern in SPECIFY.items():
        found = re.findall(pattern, text)
        assert len(found) == 1, f"no single statement matches {pattern}"
        numbers = found[0] if isinstance(found[0], tuple) else (found[0],)
        values.update(zip(names, map(decimal.Decimal, numbers)))
    return values


def liberty_table(pin, timing_type, table):
    """Return the rows of one table of the case library as texts."""
    library = parse_liberty(case_text())
    cell = library.get_group("cell", CELL)
    timing = next(group for group in cell.get_group("pin", pin).get_groups("timing")
                  if group["timing_type"].value == timing_type)
    rows = timing.get_group(table)["values"]
    return [[word.strip() for word in row.value.split(",")] for row in rows]


def edit_table(text, timing_type, table, change):
    """Apply change to the text of one table in the timing group of a type."""
    end = text.index(f'timing_type : "{timing_type}";')
    start = text.rindex("timing () {", 0, end)
    first = text.index(f"{table} (", start, end)
    last = text.index("}", first) + 1
    return text[:first] + change(text[first:last]) + text[last:]


def fails(tmp_path, text, message, cells=(CELL,)):
    """Run the generator on an edited library and check that it fails with the message and writes no model."""
    root = project(tmp_path, text)
    with pytest.raises(views_verilog.VerilogViewError, match=message):
        views_verilog.main(list(cells), root / LIBRARY, root)
    for cell in cells:
        assert not model_path(root, cell).exists()


# Entries

def test_each_value_is_the_named_entry(tmp_path, capsys):
    print("writing the model of the case library")
    values = specify_values(generate(project(tmp_path)))
    for name, (pin, timing_type, table, place, expected) in EXPECTED.items():
        rows = liberty_table(pin, timing_type, table)
        row, column = (place[0] - 1, place[1] - 1) if len(place) == 2 else (0, place[0] - 1)
        print(f"{name}: {timing_type} {table} {place}, {expected}")

        # Check that the case library holds the named entry, and that every neighbour differs from it
        assert rows[row][column] == expected
        neighbours = [rows[row + down][column + across] for down, across in ((-1, 0), (1, 0), (0, -1), (0, 1))
                      if 0 <= row + down < len(rows) and 0 <= column + across < len(rows[0])]
        assert neighbours and all(decimal.Decimal(other) != decimal.Decimal(expected) for other in neighbours)

        # Check the value read back
        assert values[name] == decimal.Decimal(expected), name
    assert "verilog: test_dff_1 hold_rising rise_constraint (2, 3) of 4 by 5" in capsys.readouterr().out


def test_comments_name_each_entry(tmp_path):
    text = generate(project(tmp_path))
    print("checking the comment above each specify statement")
    for comment in ("// rising_edge cell_rise (3, 3) of 5 by 5, rising_edge cell_fall (3, 3) of 5 by 5",
                    "// setup_rising rise_constraint (2, 2) of 3 by 3, hold_rising rise_constraint (2, 3) of 4 by 5",
                    "// setup_rising fall_constraint (2, 2) of 3 by 3, hold_rising fall_constraint (2, 3) of 4 by 5",
                    "// min_pulse_width rise_constraint 2 of 4", "// min_pulse_width fall_constraint 2 of 4"):
        assert comment in text


@pytest.mark.parametrize("count, position", [(1, 0), (2, 0), (3, 1), (4, 1), (5, 2), (6, 2), (7, 3)])
def test_middle_takes_the_lower_of_two(count, position):
    print(f"middle of {count} entries")
    assert views_verilog.middle(count) == position


def test_values_keep_the_printed_precision(tmp_path):
    text = edit_table(case_text(), "rising_edge", "cell_rise",
                      lambda table: table.replace("0.3133313300", "3.133313300e-01"))
    print("writing a model whose middle cell_rise entry is written with an exponent")
    values = specify_values(generate(project(tmp_path, text)))
    assert values["clock to Q rise"] == decimal.Decimal("0.31333133")
    assert "(0.31333133, 0.35333533)" in model_path(tmp_path).read_text()


def test_smallest_delay_passes(tmp_path):
    text = edit_table(case_text(), "rising_edge", "cell_rise",
                      lambda table: table.replace("0.3133313300", "0.0010000000"))
    print("writing a model with a CLK to Q rise of 1 ps")
    assert specify_values(generate(project(tmp_path, text)))["clock to Q rise"] == decimal.Decimal("0.001")


@pytest.mark.parametrize("timing_type, table, entry", [
    ("rising_edge", "cell_rise", "0.3133313300"),
    ("rising_edge", "cell_fall", "0.3533353300"),
    ("min_pulse_width", "rise_constraint", "0.4124120000"),
    ("min_pulse_width", "fall_constraint", "0.4524520000"),
])
def test_delay_or_width_under_a_picosecond_fails(tmp_path, timing_type, table, entry):
    text = edit_table(case_text(), timing_type, table, lambda found: found.replace(entry, "0.0009999999"))
    print(f"writing a model whose {timing_type} {table} is just under 1 ps")
    fails(tmp_path, text, rf"{timing_type} {table} is 0.0009999999 ns at entry .*, less than the timescale's 0.001 ns")


# Output file

def test_first_line_names_the_command(tmp_path):
    text = generate(project(tmp_path))
    print("checking the first line and that no machine path is written")
    assert text.splitlines()[0] == "// Generated by anshift verilog test_dff_1 from views/lib/flip_flop.lib"
    assert str(tmp_path) not in text
    assert "specify block comes from the characteriser" not in text
    assert "reg notifier;" in text


def test_model_written_twice_is_identical(tmp_path):
    root = project(tmp_path)
    print("writing the model twice")
    generate(root)
    first = model_path(root).read_bytes()
    generate(root)
    assert model_path(root).read_bytes() == first


def test_dh_cell_names_its_hd_cell(tmp_path):
    root = project(tmp_path, case_text().replace('cell ("test_dff_1")', 'cell ("test_dff_1_dh")'))
    print("writing the model of a dh cell")
    text = generate(root, ["test_dff_1_dh"])
    assert "// Rising-edge D flip-flop, the double-height version of test_dff_1." in text
    assert "module test_dff_1_dh (" in text


def test_command_line_writes_each_cell(tmp_path, monkeypatch, capsys):
    text = case_text()
    latch = '\n\n    cell ("test_dlxtp_1")'
    flip_flop = text[text.index('    cell ("test_dff_1")'):text.index(latch)]
    root = project(tmp_path, text.replace(latch, "\n" + flip_flop.replace("test_dff_1", "test_dff_2") + latch))
    monkeypatch.setattr(cli, "ROOT", root)
    print("running anshift verilog test_dff_1 test_dff_2 through the command line")
    assert cli.main(["verilog", CELL, "test_dff_2", "--lib", str(root / LIBRARY)]) == 0
    out = capsys.readouterr().out
    for cell in (CELL, "test_dff_2"):
        assert f"verilog: wrote build/views/verilog/{cell}.v" in out
        assert f"module {cell} (" in model_path(root, cell).read_text()


# Icarus Verilog

@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_model_simulates_in_icarus(tmp_path, defines):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"
    root = project(tmp_path)
    generate(root)
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH)
    print(f"compiling the model in Icarus Verilog with specify delays {' '.join(defines)}")
    compiled = subprocess.run(["iverilog", "-gspecify", *defines, "-o", str(tmp_path / "bench.vvp"),
                               str(model_path(root)), str(bench)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    print(run.stdout)

    # Check that Q takes D after each specify delay, which Icarus rounds to 1 ps
    assert [line for line in run.stdout.splitlines() if " before " in line or " after " in line] == [
        "rise before x", "rise after 1", "fall before 1", "fall after 0"]


# Failures

def test_missing_file_fails(tmp_path):
    print("reading a Liberty file that does not exist")
    with pytest.raises(views_verilog.VerilogViewError, match="Liberty file views/lib/none.lib does not exist"):
        views_verilog.main([CELL], tmp_path / "views" / "lib" / "none.lib", tmp_path)


@pytest.mark.parametrize("name, line", [("garbled.lib", 72), ("truncated.lib", 125)])
def test_garbled_file_fails(tmp_path, name, line):
    print(f"reading tests/cases/verilog/{name}")
    fails(tmp_path, (CASES / name).read_text(),
          f"Liberty file views/lib/flip_flop.lib can't be parsed near line {line}")


def test_file_that_is_not_text_fails(tmp_path):
    root = project(tmp_path)
    (root / LIBRARY).write_bytes(b"library (\xff\xfe) {\n}\n")
    print("reading a Liberty file that is not text")
    with pytest.raises(views_verilog.VerilogViewError, match="is not text"):
        views_verilog.main([CELL], root / LIBRARY, root)


def test_group_other_than_a_library_fails(tmp_path):
    print("reading a file whose top group is a cell")
    fails(tmp_path, 'cell ("test_dff_1") {\n    area : 1.0;\n}\n', "holds a cell group, not a library")


@pytest.mark.parametrize("old, new, found", [
    ('    time_unit : "1ns";\n', '    time_unit : "1ps";\n', "1ps"),
    ('    time_unit : "1ns";\n', "", "none"),
])
def test_time_unit_other_than_ns_fails(tmp_path, old, new, found):
    print(f"reading a library with time_unit {found}")
    fails(tmp_path, case_text().replace(old, new), f"has time_unit {found}, not the 1ns of the model's timescale")


def test_cell_not_in_library_fails(tmp_path):
    print("asking for a cell that the library does not hold")
    fails(tmp_path, case_text(), "flip_flop.lib has no cell test_dff_9", cells=("test_dff_1", "test_dff_9"))


def test_cell_with_no_flip_flop_group_fails(tmp_path):
    print("asking for the latch of the case library")
    fails(tmp_path, case_text(), "cell test_dlxtp_1 has no ff group", cells=("test_dlxtp_1",))


def test_cell_listed_twice_fails(tmp_path):
    print("reading a library that lists the latch under the flip-flop's name")
    fails(tmp_path, case_text().replace('cell ("test_dlxtp_1")', 'cell ("test_dff_1")'),
          "has 2 cell groups named test_dff_1")


@pytest.mark.parametrize("old, new, message", [
    ('clocked_on : "CLK";', 'clocked_on : "D";', "ff has clocked_on D, not CLK"),
    ('next_state : "D";', 'next_state : "!D";', "ff has next_state !D, not D"),
    ('function : "IQ";\n            max_capacitance', 'function : "IQ_N";\n            max_capacitance',
     "pin Q has function IQ_N, not IQ"),
    ('pin ("D") {\n            capacitance', 'pin ("DATA") {\n            capacitance', "has no pin D"),
])
def test_cell_other_than_a_rising_edge_flip_flop_fails(tmp_path, old, new, message):
    assert case_text().count(old) == 1
    print(f"reading a flip-flop with {new.split(chr(10))[0].strip()}")
    fails(tmp_path, case_text().replace(old, new), message)


@pytest.mark.parametrize("timing_type", ["rising_edge", "setup_rising", "hold_rising", "min_pulse_width"])
def test_missing_timing_group_fails(tmp_path, timing_type):
    print(f"reading a flip-flop with no {timing_type} group")
    text = case_text().replace(f'timing_type : "{timing_type}";', 'timing_type : "recovery_rising";')
    fails(tmp_path, text, f"has no {timing_type} timing group")


def test_timing_group_given_twice_fails(tmp_path):
    print("reading a flip-flop with two setup_rising groups")
    fails(tmp_path, case_text().replace('timing_type : "hold_rising";', 'timing_type : "setup_rising";'),
          "pin D has 2 setup_rising timing groups")


def test_timing_group_related_to_another_pin_fails(tmp_path):
    text = case_text()
    end = text.index('timing_type : "setup_rising";')
    start = text.rindex('related_pin : "CLK";', 0, end)
    text = text[:start] + 'related_pin : "D";' + text[start + len('related_pin : "CLK";'):]
    print("reading a setup_rising group related to D")
    fails(tmp_path, text, "pin D, setup_rising is related to D, not CLK")


@pytest.mark.parametrize("timing_type, table", TABLES)
def test_missing_table_fails(tmp_path, timing_type, table):
    print(f"reading a flip-flop with no {timing_type} {table}")
    fails(tmp_path, edit_table(case_text(), timing_type, table, lambda found: ""),
          f"{timing_type} has no {table} group")


@pytest.mark.parametrize("timing_type, table, change, message", [
    ("rising_edge", "cell_rise", lambda table: table.replace(", 0.3135313500", ""),
     "rising_edge cell_rise has values in 5 rows of 5, 5, 4, 5, 5 entries, not 5 rows of 5 as its index gives"),
    ("hold_rising", "rise_constraint", lambda table: table.replace(
        ', \\\n                        "0.6141614100, 0.6142614200, 0.6143614300, 0.6144614400, 0.6145614500"', ""),
     "hold_rising rise_constraint has values in 3 rows of 5, 5, 5 entries, not 4 rows of 5"),
    ("min_pulse_width", "fall_constraint", lambda table: table.replace(", 0.4544540000", ""),
     "min_pulse_width fall_constraint has values in 1 row of 3 entries, not 1 row of 4"),
    ("setup_rising", "fall_constraint", lambda table: table.replace("0.1522152200", "0.15x2"),
     "setup_rising fall_constraint, values holds '0.15x2', not a number"),
    ("rising_edge", "cell_fall", lambda table: table.replace("0.3533353300", "nan"),
     "rising_edge cell_fall, values holds 'nan', not a finite number"),
    ("rising_edge", "cell_fall", lambda table: table.replace(
        "0.0500000000, 0.2000000000, 0.6000000000", "0.2000000000, 0.0500000000, 0.6000000000"),
     "rising_edge cell_fall, index_1 does not rise from entry to entry"),
    ("rising_edge", "cell_fall", lambda table: table.replace(
        "0.0500000000, 0.2000000000, 0.6000000000", "0.2000000000, 0.2000000000, 0.6000000000"),
     "rising_edge cell_fall, index_1 does not rise from entry to entry"),
    ("setup_rising", "rise_constraint", lambda table: table.replace('("vio_3_3_1")', '("vio_9_9_1")'),
     "setup_rising rise_constraint uses template vio_9_9_1, which the library defines 0 times, not once"),
    ("setup_rising", "rise_constraint", lambda table: table.replace('("vio_3_3_1")', "()"),
     "setup_rising rise_constraint names no template"),
])
def test_garbled_table_fails(tmp_path, timing_type, table, change, message):
    print(f"reading a garbled {timing_type} {table}")
    fails(tmp_path, edit_table(case_text(), timing_type, table, change), re.escape(message))


def test_index_taken_from_the_template(tmp_path):
    text = case_text().replace('index_1("1, 2, 3, 4");\n    }', 'index_1("0.01, 0.2, 0.6, 1.5");\n    }', 1)
    text = edit_table(text, "min_pulse_width", "rise_constraint",
                      lambda table: re.sub(r"\n *index_1\([^)]*\);", "", table))
    print("writing a model whose min_pulse_width rise_constraint takes its index from the template")
    assert specify_values(generate(project(tmp_path, text)))["high pulse"] == decimal.Decimal("0.412412")


def test_template_with_swapped_variables_fails(tmp_path):
    old = ('variable_1 : "input_net_transition";\n        variable_2 : "total_output_net_capacitance";')
    new = ('variable_1 : "total_output_net_capacitance";\n        variable_2 : "input_net_transition";')
    assert case_text().count(old) == 1
    print("reading a delay template whose variables are swapped")
    fails(tmp_path, case_text().replace(old, new),
          "rising_edge cell_rise has template del_1_5_5 over total_output_net_capacitance, input_net_transition, "
          "not input_net_transition, total_output_net_capacitance")


def test_failed_run_leaves_no_earlier_model(tmp_path):
    root = project(tmp_path)
    generate(root)
    print("writing the model, then failing on a truncated copy of the library")
    (root / LIBRARY).write_text((CASES / "truncated.lib").read_text())
    with pytest.raises(views_verilog.VerilogViewError):
        views_verilog.main([CELL], root / LIBRARY, root)
    assert not model_path(root).exists()


@pytest.mark.parametrize("cell, text, message", [
    ("test_dff_9", case_text(), "views/lib/flip_flop.lib has no cell test_dff_9"),
    ("test_dlxtp_1", case_text(), "cell test_dlxtp_1 has no ff group"),
    (CELL, (CASES / "garbled.lib").read_text(), "Liberty file views/lib/flip_flop.lib can't be parsed near line 72"),
    (CELL, None, "Liberty file views/lib/flip_flop.lib does not exist"),
    (CELL, edit_table(case_text(), "rising_edge", "cell_fall", lambda table: ""),
     "pin Q, rising_edge has no cell_fall group"),
])
def test_command_line_failure_exits_non_zero(tmp_path, monkeypatch, capsys, cell, text, message):
    root = project(tmp_path, text) if text is not None else tmp_path
    monkeypatch.setattr(cli, "ROOT", root)
    print(f"running anshift verilog {cell}, which must fail with: {message}")
    assert cli.main(["verilog", cell, "--lib", str(root / LIBRARY)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("anshift verilog: ") and message in error
    assert not model_path(root, cell).exists()
