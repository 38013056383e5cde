"""Hand-over views (shiver/flows/views.py, `make views`): the committed LEF abstract
of each core matches its layout (size = prBoundary = the area row's figure,
every top-level pin's layer and rectangle) and its symbol (pin set and
directions); the committed Verilog has the symbol's ports, parses in iverilog
and (blackbox) in yosys, and the behavioural model runs.  Cost: ~1 s per core
(the layouts draw in < 0.2 s)."""
from __future__ import annotations

import json
import re
import shutil
import subprocess

import pytest

from shiver import paths
from shiver.flows import views

CORES = views.BLOCKS


@pytest.fixture(scope="module", params=CORES)
def core(request, tmp_path_factory):
    c = request.param
    return c, views.abstract(c, tmp_path_factory.mktemp(c))


def _files(c):
    d = paths.BLOCKS / c
    return (d / f"{c}.lef").read_text(), (d / f"{c}.v").read_text()


def test_lef_size_and_pins_match_layout(core):
    c, a = core
    lef = views.parse_lef(_files(c)[0])
    assert lef["size"] == pytest.approx((a.width, a.height), abs=1e-3)
    assert lef["size"][0] * lef["size"][1] == pytest.approx(a.area_um2, rel=1e-6)
    assert set(lef["pins"]) == set(a.pins)
    for name, (_, shapes) in lef["pins"].items():
        assert sorted(shapes) == sorted(a.pins[name]), name
        for _, x0, y0, x1, y1 in shapes:
            assert 0 <= x0 < x1 <= a.width and 0 <= y0 < y1 <= a.height, (name, x0, y0, x1, y1)


def test_lef_pins_match_symbol(core):
    c, _ = core
    lef = views.parse_lef(_files(c)[0])
    sym = dict(views.symbol_pins(c))
    assert set(lef["pins"]) == set(sym)
    assert {n: d for n, (d, _) in lef["pins"].items()} == {n: d.upper() for n, d in sym.items()}
    for p in ("VDD", "VSS"):
        assert p in sym


def test_views_are_current(core):
    """The committed files are what `make views` makes from today's sources."""
    c, a = core
    lef, v = _files(c)
    assert lef == views.lef(a), f"{c}.lef stale: run `make views`"
    assert v == views.verilog(c), f"{c}.v stale: run `make views`"


def test_verilog_ports_match_symbol(core):
    c, _ = core
    assert views.parse_verilog_ports(_files(c)[1], c) == views.symbol_pins(c)


def test_yosys_reads_blackbox_ports(core, tmp_path):
    c, _ = core
    assert shutil.which("yosys"), "no yosys: `make test` installs it"
    j = tmp_path / "m.json"
    subprocess.run(["yosys", "-q", "-p", f"read_verilog -DSHIVER_BLACKBOX {paths.BLOCKS / c / (c + '.v')}; "
                    f"write_json {j}"], check=True, capture_output=True)
    ports = json.loads(j.read_text())["modules"][c]["ports"]
    back = {"input": "in", "output": "out", "inout": "inout"}
    assert {n: back[p["direction"]] for n, p in ports.items()} == dict(views.symbol_pins(c))


TB = {
    "rival_a": ("reg en = 0; wire vdd, vss, q, clko; integer n = 0, ones = 0;\n"
                "rival_a dut(.VDD(vdd), .VSS(vss), .EN(en), .Q(q), .CLKO(clko));\n"
                "always @(posedge clko) begin n = n + 1; ones = ones + q; end\n"
                "initial begin #1000000 en = 1; #100000000; "
                "$display(\"N %0d ONES %0d\", n, ones); $finish; end"),
    "rival_b": ("wire vdd, vss, b, clk; integer n = 0, ones = 0;\n"
                "rival_b dut(.VDD(vdd), .VSS(vss), .BIT(b), .CLK(clk));\n"
                "always @(posedge clk) begin #1 n = n + 1; ones = ones + b; end\n"
                "initial begin #100000000; $display(\"N %0d ONES %0d\", n, ones); $finish; end"),
    "rival_c": ("reg en = 0; wire vdd, vss; wire [7:0] q; wire ovf; integer n = 0, ones = 0;\n"
                "rival_c dut(.EN(en), .VDD(vdd), .VSS(vss), .Q0(q[0]), .Q1(q[1]), .Q2(q[2]), .Q3(q[3]),"
                " .Q4(q[4]), .Q5(q[5]), .Q6(q[6]), .Q7(q[7]), .OVF(ovf));\n"
                "initial begin repeat (200) begin en = 1; #400000; n = n + 1; ones = ones + q[0];"
                " if (q == 0 || ovf) $display(\"BAD\"); en = 0; #1000; end\n"
                "$display(\"N %0d ONES %0d\", n, ones); $finish; end"),
    "rival_c_block": ("reg en = 0, smp = 0, rb = 0, frz = 0; wire vdd, vss; wire [7:0] q; wire [4:0] t;\n"
                      "wire ovf, dir, lock, flag; integer n = 0, ones = 0;\n"
                      "rival_c_block dut(.EN(en), .SMP(smp), .RESET_B(rb), .FREEZE(frz), .VDD(vdd), .VSS(vss),"
                      " .Q0(q[0]), .Q1(q[1]), .Q2(q[2]), .Q3(q[3]), .Q4(q[4]), .Q5(q[5]), .Q6(q[6]), .Q7(q[7]),"
                      " .OVF(ovf), .DIR(dir), .TRIM0(t[0]), .TRIM1(t[1]), .TRIM2(t[2]), .TRIM3(t[3]), .TRIM4(t[4]),"
                      " .LOCK(lock), .FLAG(flag));\n"
                      "initial begin #10 rb = 1; repeat (200) begin en = 1; #400000; smp = 1; #10 smp = 0;"
                      " n = n + 1; ones = ones + q[0]; if (q == 0 || ovf || flag || t < 14 || t > 18)"
                      " $display(\"BAD\"); en = 0; #1000; end\n"
                      "$display(\"N %0d ONES %0d\", n, ones); $finish; end"),
}


def test_behavioural_model_runs(core, tmp_path):
    """The behavioural model compiles and gives bits: ~100 us of A and B
    (about f_slow x 100 us strobes), 200 races of C with the count never 0; C's block
    with its loop stepped by SMP: no FLAG, the code stays near mid range (14..18: the
    model's counts straddle the window only by chance)."""
    c, _ = core
    assert shutil.which("iverilog") and shutil.which("vvp"), "no iverilog: `make test` installs it"
    tb = tmp_path / "tb.v"
    tb.write_text(f"`timescale 1ps/1ps\nmodule tb;\n{TB[c]}\nendmodule\n")
    exe = tmp_path / "sim"
    subprocess.run(["iverilog", "-o", str(exe), str(paths.BLOCKS / c / f"{c}.v"), str(tb)], check=True)
    out = subprocess.run(["vvp", "-n", str(exe)], check=True, capture_output=True, text=True).stdout
    assert "BAD" not in out
    n, ones = map(int, re.search(r"N (\d+) ONES (\d+)", out).groups())
    assert n >= 100 and 0.3 < ones / n < 0.7, out
