# ------------------------------------------------------------------
#  test_verilog.py : timing models from a written tt Liberty
# ------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from test_liberty import CORNER, SLOW, half_adder, inverter, record, tie_record
from totalizer_gen import liberty, verilog
from totalizer_gen.errors import CellError

PATH = re.compile(r"^\s*\((\w+)\s+(-=>|\+=>|=>)\s+(\w+)\s*\) = \((-?[\d.]+), (-?[\d.]+)\);$", re.M)

# Four decimals of a Liberty number that kept six figures
ROUNDING = 6e-5

FULL_ADDER = {"COUT": "(A&B)|(A&CIN)|(B&CIN)", "SUM": "A^B^CIN"}

# Liberty function, and the Verilog expression it must become
EXPRESSIONS = {
    "(A&B)|(A&CIN)|(B&CIN)": "(A & B) | (A & CIN) | (B & CIN)",
    "A^B^CIN": "A ^ B ^ CIN",
    "!A": "~A",
    "(!A)": "~A",
    "A'": "~A",
    "!(A|B)": "~(A | B)",
    "A B+CIN": "(A & B) | CIN",
    "A^B&CIN": "(A ^ B) & CIN",
    "A*(B+CIN)": "A & (B | CIN)",
    "A&1": "A & 1'b1",
}

BENCH = """
module bench;
    reg A, B, CIN;
    wire COUT, SUM;
    integer k, wrong;
    FA_1 adder (.A(A), .B(B), .CIN(CIN), .COUT(COUT), .SUM(SUM));
    initial begin
        wrong = 0;
        for (k = 0; k < 8; k = k + 1) begin
            {A, B, CIN} = k;
            #5;
            if ({COUT, SUM} !== A + B + CIN) wrong = wrong + 1;
        end
        $display("wrong %0d", wrong);
    end
endmodule
"""


def full_adder():
    senses = {(pin, "COUT"): "positive_unate" for pin in ("A", "B", "CIN")}
    senses.update({(pin, "SUM"): "non_unate" for pin in ("A", "B", "CIN")})
    return record("FA_1", ["A", "B", "CIN"], FULL_ADDER, senses)


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "totalizer__tt_025C_1v80.lib"
    liberty.write([inverter(), half_adder(), full_adder()], CORNER, path, [("TAP", 1.3824)])
    return liberty.read(path)


def model(tmp_path, tree, cell, inputs, outputs):
    path = tmp_path / "verilog" / f"{cell}.v"
    verilog.write(cell, tree, inputs, outputs, path)
    return path.read_text()


def middle(tree, cell, pin, output, edge):
    group = liberty.cells(tree)[cell]
    pin_group, = [group for group in group.children("pin") if group.argument == output]
    timing, = [timing for timing in pin_group.children("timing") if timing.attributes["related_pin"] == pin]
    index_1, index_2, rows = liberty.table(timing.children(edge)[0])
    return rows[len(index_1) // 2][len(index_2) // 2]


# ------------------------------------------------------------------
#  Specify paths
# ------------------------------------------------------------------

@pytest.mark.parametrize("maker", [inverter, half_adder, full_adder])
def test_path_delays_are_the_middle_entries(tmp_path, library, maker):
    entry = maker()
    text = model(tmp_path, library, entry["cell"], entry["inputs"], entry["outputs"])
    paths = PATH.findall(text)
    assert len(paths) == len(entry["arcs"])
    delays = verilog.datasheet_delays(library, entry["cell"])

    for arc, (pin, marker, output, rise, fall) in zip(entry["arcs"], paths):
        assert (pin, output) == (arc["pin"], arc["output"])
        expected = (middle(library, entry["cell"], pin, output, "cell_rise"),
                    middle(library, entry["cell"], pin, output, "cell_fall"))
        assert delays[(pin, output)] == expected
        assert (rise, fall) == (f"{expected[0]:.4f}", f"{expected[1]:.4f}")

        # The record's own middle entry stands off from every neighbour and from the other edge
        row, column = entry["grid"]["datasheet"]
        for printed, edge in ((rise, "rise"), (fall, "fall")):
            table = arc[edge]["delay_ns"]
            assert abs(float(printed) - table[row][column]) <= ROUNDING * (1 + table[row][column])
            neighbours = [table[row + i][column + j] for i in (-1, 0, 1) for j in (-1, 0, 1) if i or j]
            assert all(abs(float(printed) - value) > 1e-3 for value in neighbours)
        assert abs(float(rise) - float(fall)) > 1e-3


def test_rise_and_fall_differ_in_both_orders(library):
    delays = verilog.datasheet_delays(library, "HA_1")
    assert any(rise > fall for rise, fall in delays.values())
    assert any(rise < fall for rise, fall in delays.values())


def test_marker_follows_timing_sense(tmp_path, library):
    text = model(tmp_path, library, "HA_1", ["A", "B"], ["COUT", "SUM"])
    markers = {(pin, output): marker for pin, marker, output, _, _ in PATH.findall(text)}
    assert markers == {("A", "COUT"): "+=>", ("B", "COUT"): "+=>", ("A", "SUM"): "=>", ("B", "SUM"): "=>"}
    text = model(tmp_path, library, "INV_1", ["A"], ["Y"])
    assert [marker for _, marker, _, _, _ in PATH.findall(text)] == ["-=>"]


def test_grid_of_five_takes_index_two(tmp_path):
    path = tmp_path / "lib.lib"
    liberty.write([inverter(5)], CORNER, path)
    tree = liberty.read(path)
    arc = inverter(5)["arcs"][0]
    assert verilog.datasheet_delays(tree, "INV_1") == {
        ("A", "Y"): pytest.approx((arc["rise"]["delay_ns"][2][2], arc["fall"]["delay_ns"][2][2]), rel=1e-5)}


# ------------------------------------------------------------------
#  Module text
# ------------------------------------------------------------------

@pytest.mark.parametrize("function", sorted(EXPRESSIONS))
def test_function_becomes_expression(function):
    assert verilog.expression(verilog.parse(function)) == EXPRESSIONS[function]


@pytest.mark.parametrize("function", ["A&", "(A|B", "A|B)", "A$B", ""])
def test_garbled_function_is_refused(function):
    with pytest.raises(CellError, match="function"):
        verilog.parse(function)


def test_module_layout(tmp_path, library):
    text = model(tmp_path, library, "FA_1", ["A", "B", "CIN"], ["COUT", "SUM"])
    lines = text.splitlines()
    assert lines[0] == "// FA_1.v : generated by totalizer_gen.verilog from the tt Liberty; rebuilt by make library"
    assert lines[1] == "`timescale 1ns / 1ps"
    assert "`celldefine" in lines and lines[-1] == "`endcelldefine"
    assert "    assign COUT = (A & B) | (A & CIN) | (B & CIN);" in lines
    assert "    assign SUM = A ^ B ^ CIN;" in lines
    header = text[text.index("module FA_1 ("):text.index(");")]
    assert [word.strip(",") for word in header.split()[3:]] == [
        "A", "B", "CIN", "`ifdef", "USE_POWER_PINS", "VGND", "VNB", "VPB", "VPWR", "`endif", "COUT", "SUM"]
    assert "    supply0 VNB;" in lines and "    supply1 VPWR;" in lines


def test_cell_without_timing_has_no_specify(tmp_path, library):
    pin, = [pin for pin in liberty.cells(library)["INV_1"].children("pin") if pin.argument == "Y"]
    pin.groups = [group for group in pin.groups if group.name != "timing"]
    text = model(tmp_path, library, "INV_1", ["A"], ["Y"])
    assert "specify" not in text and "assign Y = ~A;" in text


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_iverilog_compiles_and_adds(tmp_path, library, defines):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not on PATH"
    model(tmp_path, library, "INV_1", ["A"], ["Y"])
    model(tmp_path, library, "FA_1", ["A", "B", "CIN"], ["COUT", "SUM"])
    (tmp_path / "bench.v").write_text(BENCH)
    binary = tmp_path / "bench.vvp"
    sources = [tmp_path / "verilog" / "INV_1.v", tmp_path / "verilog" / "FA_1.v", tmp_path / "bench.v"]
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", *defines, "-o", binary, *sources],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    assert not compiled.stderr.strip(), compiled.stderr
    run = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    assert "wrong 0" in run.stdout, run.stdout + run.stderr


TIE_BENCH = """
module bench;
    wire HI, LO;
    TIE tie (.HI(HI), .LO(LO));
    initial begin
        #1;
        $display("HI %b LO %b", HI, LO);
    end
endmodule
"""


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_tie_model_holds_its_constants_with_no_specify(tmp_path, defines):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not on PATH"
    path = tmp_path / "totalizer__tt_025C_1v80.lib"
    liberty.write([inverter(5), tie_record()], CORNER, path)
    text = model(tmp_path, liberty.read(path), "TIE", [], ["HI", "LO"])
    assert "    assign HI = 1'b1;" in text and "    assign LO = 1'b0;" in text
    assert "specify" not in text and "input  HI" not in text
    header = text[text.index("module TIE ("):text.index(");")]
    assert [word.strip(",") for word in header.split()[3:]] == [
        "`ifdef", "USE_POWER_PINS", "VGND", "VNB", "VPB", "VPWR", "`endif", "HI", "LO"]

    # With the power pins the bench leaves them open, so only the outputs are judged
    (tmp_path / "bench.v").write_text(TIE_BENCH)
    binary = tmp_path / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", *defines, "-o", binary,
                               tmp_path / "verilog" / "TIE.v", tmp_path / "bench.v"], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    assert "HI 1 LO 0" in run.stdout, run.stdout + run.stderr


# ------------------------------------------------------------------
#  Refusals
# ------------------------------------------------------------------

@pytest.mark.parametrize("edge", ["cell_fall", "cell_rise"])
def test_timing_without_an_edge_is_refused(tmp_path, library, edge):
    pin, = [pin for pin in liberty.cells(library)["HA_1"].children("pin") if pin.argument == "SUM"]
    timing = pin.children("timing")[1]
    timing.groups = [group for group in timing.groups if group.name != edge]
    with pytest.raises(CellError, match=f"cell HA_1 pin SUM: timing group has 0 {edge} tables"):
        model(tmp_path, library, "HA_1", ["A", "B"], ["COUT", "SUM"])
    with pytest.raises(CellError, match=f"0 {edge} tables"):
        verilog.datasheet_delays(library, "HA_1")
    assert not (tmp_path / "verilog" / "HA_1.v").exists()


def test_sequential_timing_is_refused(tmp_path, library):
    pin, = [pin for pin in liberty.cells(library)["INV_1"].children("pin") if pin.argument == "Y"]
    pin.children("timing")[0].attributes["timing_type"] = "rising_edge"
    with pytest.raises(CellError, match="timing_type rising_edge"):
        model(tmp_path, library, "INV_1", ["A"], ["Y"])


def test_second_timing_group_is_refused(tmp_path, library):
    pin, = [pin for pin in liberty.cells(library)["INV_1"].children("pin") if pin.argument == "Y"]
    pin.groups.append(pin.children("timing")[0])
    with pytest.raises(CellError, match="a second timing group from A"):
        model(tmp_path, library, "INV_1", ["A"], ["Y"])


def test_missing_cell_is_refused(tmp_path, library):
    with pytest.raises(CellError, match="cell XOR2_1 is not in library totalizer__tt_025C_1v80"):
        model(tmp_path, library, "XOR2_1", ["A", "B"], ["X"])


def test_other_pins_are_refused(tmp_path, library):
    with pytest.raises(CellError, match="cell HA_1: inputs"):
        model(tmp_path, library, "HA_1", ["A", "CIN"], ["COUT", "SUM"])


def test_slow_corner_is_refused(tmp_path):
    path = tmp_path / "slow.lib"
    liberty.write([inverter(corner=SLOW)], SLOW, path)
    with pytest.raises(CellError, match="cell INV_1: library totalizer__ss_100C_1v60 is at corner"):
        model(tmp_path, liberty.read(path), "INV_1", ["A"], ["Y"])
