"""Tests of the schematic check's readers"""

import pytest

from anshift import schematic_check
from anshift.netlist import NetlistError
from anshift.schematic_check import parse_bench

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
