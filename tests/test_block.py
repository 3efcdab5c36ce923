# ------------------------------------------------------------------
#  test_block.py : reduction, mapping, simulation, platform and taps
# ------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from totalizer_gen import template
from totalizer_gen.block import flow, gatesim, platform, reduction, synth, taps
from totalizer_gen.errors import CellError

from conftest import REPOSITORY

LIBERTY = REPOSITORY / "lib" / "totalizer__tt_025C_1v80.lib"
MODELS = [REPOSITORY / "verilog" / f"{name}.v" for name in synth.MASTERS]


def signed(value, width):
    return value - ((value >> (width - 1) & 1) << width)


def evaluate(tree, a, b):
    """The tree's product bits for operands a and b, gate by gate. The operands may be arrays,
    one operand pair an element."""
    width, values = tree.width, {}
    for i in range(width):
        for j in range(width):
            values[f"pp[{width * i + j}]"] = (a >> j) & (b >> i) & 1
    for module, _, pins in tree.instances:
        inputs = [values[pins[port]] for port in reduction.GENERIC[module][0]]
        if module == "inverter":
            values[pins["y"]] = 1 - inputs[0]
        else:
            values[pins["sum"]], values[pins["cout"]] = sum(inputs) & 1, sum(inputs) >> 1
    return sum(values[net] << index for index, net in enumerate(tree.outputs))


# ------------------------------------------------------------------
#  Reduction
# ------------------------------------------------------------------

@pytest.mark.parametrize("width", [2, 3, 4, 5, 8])
def test_reduction_gives_every_signed_product(width):
    tree = reduction.build(width)
    a, b = np.divmod(np.arange(1 << 2 * width, dtype=np.int64), 1 << width)
    wrong = evaluate(tree, a, b) != (signed(a, width) * signed(b, width)) % (1 << 2 * width)
    assert not wrong.any(), list(zip(a[wrong][:5].tolist(), b[wrong][:5].tolist()))


def test_eight_bit_reduction_cells():
    assert reduction.counts(reduction.build(8)) == {"full_adder": 48, "half_adder": 15, "inverter": 17}


def test_fold_takes_an_inverted_bit_first():
    columns = [[reduction.Bit("x"), ~reduction.Bit("y")], []]
    assert reduction.fold(columns, 0)
    assert columns == [[reduction.Bit("x"), reduction.Bit("y")], [~reduction.Bit("y")]]


def test_fold_of_plain_bits_inverts_the_sum():
    columns = [[reduction.Bit("x")], []]
    assert reduction.fold(columns, 0)
    assert columns == [[~reduction.Bit("x")], [reduction.Bit("x")]]


def test_fold_of_an_empty_column_is_left_for_the_final_adder():
    columns = [[], []]
    assert not reduction.fold(columns, 0)
    assert columns == [[], []]


def test_constant_columns_of_baugh_wooley():
    assert reduction.partial_products(8)[1] == [8, 15]


def test_no_constant_reaches_the_netlist():
    text = reduction.verilog(reduction.build(8), "mul8_reduction")
    assert "1'b" not in text and "1'h" not in text


def test_no_input_reaches_an_output_unchanged():
    tree = reduction.build(8)
    drivers = {pins[port]: (module, pins) for module, _, pins in tree.instances
               for port in reduction.GENERIC[module][1]}
    assert all(net in drivers for net in tree.outputs)
    module, pins = drivers["product[0]"]
    assert module == "inverter" and drivers[pins["a"]][0] == "inverter"


@pytest.mark.parametrize("highest, expected", [(2, [2]), (3, [2]), (4, [3, 2]), (6, [4, 3, 2]),
                                               (9, [6, 4, 3, 2]), (10, [9, 6, 4, 3, 2])])
def test_dadda_heights(highest, expected):
    assert reduction.heights(highest) == expected


def test_final_adder_refuses_four_bits():
    tree = reduction.Tree(2)
    bits = [reduction.Bit(name) for name in "abcd"]
    with pytest.raises(CellError, match="column 0 holds 4 bits"):
        reduction.ripple(tree, [bits], set())


def test_final_adder_refuses_a_constant_with_no_bit():
    with pytest.raises(CellError, match="column 0 holds 0 bits"):
        reduction.ripple(reduction.Tree(2), [[]], {0})


@pytest.mark.parametrize("width", [1, 0, "8", 8.0])
def test_reduction_refuses_a_bad_width(width):
    with pytest.raises(CellError, match="width"):
        reduction.build(width)


# ------------------------------------------------------------------
#  Mapping and master count
# ------------------------------------------------------------------

@pytest.mark.skipif(not shutil.which("yosys"), reason="yosys is not installed")
def test_synthesised_netlist_holds_only_the_library_cells(tmp_path):
    source = tmp_path / "mul8_reduction.v"
    source.write_text(reduction.verilog(reduction.build(8), "mul8_reduction"))
    netlist = synth.run(source, LIBERTY, "mul8_reduction", tmp_path)
    assert synth.require_library(synth.masters(netlist, "mul8_reduction")) == {"FA_1": 48, "HA_1": 15, "INV_1": 17}


def test_masters_read_both_instance_layouts(cases):
    assert synth.masters(cases / "block_two_layouts.v", "mul8_reduction") == {"INV_1": 1, "HA_1": 1, "FA_1": 1}


def test_foreign_master_fails(cases):
    found = synth.masters(cases / "block_foreign_master.v", "mul8_reduction")
    with pytest.raises(CellError, match="AND2_1"):
        synth.require_library(found)


def test_netlist_without_instances_fails():
    with pytest.raises(CellError, match="no instance"):
        synth.require_library({})


@pytest.mark.parametrize("case, message", [("block_no_endmodule.v", "no endmodule"),
                                           ("missing.v", "cannot be read"),
                                           ("mul2_wrong.v", "0 modules named mul8_reduction")])
def test_unreadable_netlist_fails(cases, case, message):
    with pytest.raises(CellError, match=message):
        synth.masters(cases / case, "mul8_reduction")


def test_synthesis_of_a_missing_source_fails(tmp_path):
    with pytest.raises(CellError, match="no file"):
        synth.run(tmp_path / "missing.v", LIBERTY, "mul8_reduction", tmp_path)


# ------------------------------------------------------------------
#  Gate-level simulation
# ------------------------------------------------------------------

needs_icarus = pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus Verilog is not installed")


@needs_icarus
def test_gatesim_passes_a_right_reduction(tmp_path):
    source = tmp_path / "mul2_reduction.v"
    source.write_text(reduction.verilog(reduction.build(2), "mul2_reduction"))
    assert gatesim.run(source, [], "mul2_reduction", 2, tmp_path / "run") == (16, 0, [])


@needs_icarus
def test_gatesim_finds_a_wrong_connection(cases, tmp_path):
    checked, wrong, shown = gatesim.run(cases / "mul2_wrong.v", [], "mul2_reduction", 2, tmp_path)
    assert checked == 16 and wrong > 0 and shown[0].startswith("wrong a=")


@needs_icarus
@pytest.mark.parametrize("case, message", [("mul2_garbled.v", "does not compile"), ("missing.v", "no file")])
def test_gatesim_of_a_bad_netlist_fails(cases, tmp_path, case, message):
    with pytest.raises(CellError, match=message):
        gatesim.run(cases / case, [], "mul2_reduction", 2, tmp_path)


@needs_icarus
def test_gatesim_of_a_missing_model_fails(cases, tmp_path):
    with pytest.raises(CellError, match="no file"):
        gatesim.run(cases / "mul2_wrong.v", [tmp_path / "FA_1.v"], "mul2_reduction", 2, tmp_path)


@pytest.mark.parametrize("text, message", [
    ("checked 16 pairs, 0 wrong\nsomething else", "unread line"),
    ("", "no verdict"),
    ("checked 15 pairs, 0 wrong", "15 pairs checked"),
    ("checked 16 pairs, 0 wrong\nchecked 16 pairs, 0 wrong", "two verdict"),
    ("checked 16 pairs, 2 wrong", "none printed"),
])
def test_gatesim_output_that_cannot_be_read_fails(text, message):
    with pytest.raises(CellError, match=message):
        gatesim.read(text, 2)


def test_gatesim_output_with_wrong_pairs_is_counted():
    text = "wrong a=1 b=-1 product=3 expected=15\nchecked 16 pairs, 1 wrong\n"
    assert gatesim.read(text, 2) == (16, 1, ["wrong a=1 b=-1 product=3 expected=15"])


# ------------------------------------------------------------------
#  Taps
# ------------------------------------------------------------------

def test_taps_exactly_at_both_limits_pass(cases):
    faults, widest = taps.check(cases / "taps_at_limits.def")
    assert faults == [] and widest == {"end": 14_000, "between": 28_000}


@pytest.mark.parametrize("case, message", [("taps_between_over.def", "28.005 um without a tap"),
                                           ("taps_end_over.def", "14.005 um without a tap"),
                                           ("taps_row_without_tap.def", "row ROW_1: 46 um")])
def test_taps_just_past_a_limit_fail(cases, case, message):
    faults, _ = taps.check(cases / case)
    assert len(faults) == 1 and message in faults[0]


@pytest.mark.parametrize("case", ["taps_wider_first.def", "taps_wider_second.def"])
def test_widest_stretch_in_either_row_order(cases, case):
    assert taps.check(cases / case) == ([], {"end": 12_000, "between": 25_540})


@pytest.mark.parametrize("case, message", [("taps_garbled.def", "unread component"),
                                           ("taps_unplaced.def", "cell0 is not placed"),
                                           ("taps_no_units.def", "no UNITS"),
                                           ("missing.def", "cannot be read")])
def test_taps_of_a_bad_def_fail(cases, case, message):
    with pytest.raises(CellError, match=message):
        taps.check(cases / case)


def test_unplaced_cells_are_passed_over_after_the_tap_step(cases):
    assert taps.check(cases / "taps_unplaced.def", placed=False)[0] == []


# ------------------------------------------------------------------
#  Platform and floorplan
# ------------------------------------------------------------------

def test_tracks_follow_the_template():
    lines = platform.tracks().splitlines()
    assert lines[0] == "make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34"
    assert lines[1] == "make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34"


def test_rails_are_met1_follow_pins_of_the_rail_width():
    assert "-layer {met1} -width {0.48} -pitch {8.16} -offset {0} -followpins" in platform.pdn()


def test_tap_step_stays_within_the_template_pitch():
    assert 2 * platform.TAP_DISTANCE <= template.TAP_PITCH_MAX


def test_merged_lef_puts_the_site_first():
    text = platform.merged_lef(REPOSITORY / "lef", ["INV_1", "TAP"])
    assert text.index("SITE totalizer_12t") < text.index("MACRO INV_1") < text.index("MACRO TAP")
    assert text.count("END LIBRARY") == 1


@pytest.mark.parametrize("case, message", [("missing", "cannot be read"), ("cut", "no END LIBRARY")])
def test_merged_lef_of_a_bad_abstract_fails(tmp_path, case, message):
    shutil.copy(REPOSITORY / "lef" / "totalizer_site.lef", tmp_path)
    if case == "cut":
        (tmp_path / "INV_1.lef").write_text((REPOSITORY / "lef" / "INV_1.lef").read_text().replace("END LIBRARY", ""))
    with pytest.raises(CellError, match=message):
        platform.merged_lef(tmp_path, ["INV_1"])


def test_platform_without_a_cell_gds_fails(tmp_path):
    with pytest.raises(CellError, match="no GDS"):
        platform.write(tmp_path / "platform", ["INV_1"], REPOSITORY / "lef", LIBERTY, tmp_path / "gds")


def test_floorplan_is_whole_rows_and_sites_at_the_utilisation():
    area = 2_319_724_800
    die, core = flow.floorplan(area)
    width, height = core[2] - core[0], core[3] - core[1]
    assert width % template.SITE_WIDTH == 0 and height % template.HEIGHT == 0
    assert core[0] % template.SITE_WIDTH == 0 and core[1] % template.HEIGHT == 0
    assert area / (width * height) <= flow.UTILISATION
    assert area / (width * (height - template.HEIGHT)) > flow.UTILISATION or \
        area / ((width - template.SITE_WIDTH) * height) > flow.UTILISATION
    assert die[2] - core[2] == core[0] and die[3] - core[3] == core[1]


def test_floorplan_of_nothing_fails():
    with pytest.raises(CellError, match="no cell area"):
        flow.floorplan(0)


# ------------------------------------------------------------------
#  Command
# ------------------------------------------------------------------

def test_block_refuses_a_kit_that_is_not_installed(cells_file, tmp_path, capsys):
    from totalizer_gen import cli
    assert cli.main(["block", "--kit", "nokit", "--cells", str(cells_file), "--out", str(tmp_path / "out")]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_flow_configuration_names_the_seed_and_hooks(tmp_path):
    text = flow.config(tmp_path, tmp_path / "platform", tmp_path / "netlist.v", (0, 0, 10, 10), (1, 1, 9, 9))
    assert f"export OR_SEED = {flow.SEED}" in text
    assert f"export PRE_RESIZE_TCL = {flow.HOOKS.resolve()}" in text
    assert f"export POST_TAPCELL_TCL = {flow.TAP_HOOK.resolve()}" in text
    assert "export DIE_AREA = 0 0 0.01 0.01" in text
