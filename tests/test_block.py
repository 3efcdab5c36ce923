# ------------------------------------------------------------------
#  test_block.py : reduction, mapping, simulation, taps, fill and supplies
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

needs_icarus = pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus Verilog is not installed")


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
        if module == "tie":
            values[pins["one"]] = 1
        elif module in ("inverter", "inverter_port"):
            values[pins["y"]] = 1 - inputs[0]
        elif module == "buffer":
            values[pins["y"]] = inputs[0]
        else:
            values[pins["sum"]], values[pins["cout"]] = sum(inputs) & 1, sum(inputs) >> 1
    return sum(values[net] << index for index, net in enumerate(tree.outputs))


def drivers(tree):
    return {pins[port]: (module, pins) for module, _, pins in tree.instances for port in reduction.GENERIC[module][1]}


# ------------------------------------------------------------------
#  Reduction
# ------------------------------------------------------------------

@pytest.mark.parametrize("constants", ["tie", "fold"])
@pytest.mark.parametrize("width", [2, 3, 4, 5, 8])
def test_reduction_gives_every_signed_product(width, constants):
    tree = reduction.build(width, constants)
    a, b = np.divmod(np.arange(1 << 2 * width, dtype=np.int64), 1 << width)
    wrong = evaluate(tree, a, b) != (signed(a, width) * signed(b, width)) % (1 << 2 * width)
    assert not wrong.any(), list(zip(a[wrong][:5].tolist(), b[wrong][:5].tolist()))


@pytest.mark.parametrize("constants, expected", [
    ("tie", {"full_adder": 35, "full_adder_chain": 13, "full_adder_port": 1, "half_adder": 8,
             "inverter": 15, "inverter_port": 1, "buffer": 2, "tie": 2}),
    ("fold", {"full_adder": 34, "full_adder_chain": 13, "full_adder_port": 1, "half_adder": 15,
              "inverter": 15, "inverter_port": 2, "buffer": 1}),
])
def test_eight_bit_reduction_cells(constants, expected):
    assert reduction.counts(reduction.build(8, constants)) == expected


def test_reduction_refuses_an_unknown_constant_form():
    with pytest.raises(CellError, match="tied or folded"):
        reduction.build(8, "folded")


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


def test_constant_ones_come_from_ties():
    tree = reduction.build(8)
    top = reduction.verilog(tree, "mul8_reduction").split("endmodule")[0]
    assert "1'b" not in top and "1'h" not in top
    ties = [pins["one"] for module, _, pins in tree.instances if module == "tie"]
    loads = [net for module, _, pins in tree.instances for port, net in pins.items()
             if port in reduction.GENERIC[module][0] and net in ties]
    assert len(ties) == 2 and sorted(loads) == sorted(ties)


def test_no_input_reaches_an_output_unchanged():
    tree = reduction.build(8)
    found = drivers(tree)
    assert all(net in found for net in tree.outputs)
    module, pins = found["product[0]"]
    assert module == "inverter_port" and found[pins["a"]][0] == "inverter"


def test_every_port_is_driven_by_a_cell_placed_for_it():
    tree = reduction.build(8)
    modules = [drivers(tree)[net][0] for net in tree.outputs]
    assert modules == ["inverter_port", "buffer"] + ["full_adder_chain"] * 12 + ["full_adder_port", "buffer"]


def test_the_adders_feeding_the_port_adder_are_drawn_at_drive_2():
    tree = reduction.build(8)
    port = next(pins for module, _, pins in tree.instances if module == "full_adder_port")
    feeders = [module for module, _, pins in tree.instances
               if {pins.get("sum"), pins.get("cout")} & {port["a"], port["b"], port["cin"]}]
    assert feeders and set(feeders) == {"full_adder_chain"}


def test_carry_chain_runs_through_the_final_adder():
    tree = reduction.build(8)
    chain = [pins for module, name, pins in tree.instances
             if module in ("full_adder_chain", "full_adder_port") and not name.startswith("fa")]
    assert all(later["cin"] == earlier["cout"] for earlier, later in zip(chain, chain[1:]))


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

MAPPED = {"FA_1": 35, "FA_2": 13, "FA_4": 1, "HA_1": 8, "INV_1": 15, "INV_4": 1, "BUF_2": 2, "TIE": 2}


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    if not shutil.which("yosys"):
        pytest.skip("yosys is not installed")
    folder = tmp_path_factory.mktemp("mapped")
    source = folder / "mul8_reduction.v"
    source.write_text(reduction.verilog(reduction.build(8), "mul8_reduction"))
    return synth.run(source, LIBERTY, "mul8_reduction", folder)


def test_synthesised_netlist_holds_the_expected_masters(mapped):
    found = synth.instances(mapped, "mul8_reduction")
    assert synth.require_library(synth.tally(found)) == MAPPED
    named = {name for name, master in found.items() if master in synth.NAMED}
    assert named == {name for module, name, _ in reduction.build(8).instances
                     if module in ("full_adder_chain", "full_adder_port", "inverter_port", "buffer", "tie")}


@needs_icarus
def test_synthesised_netlist_gives_every_product(mapped, tmp_path):
    assert gatesim.run(mapped, MODELS, "mul8_reduction", 8, tmp_path)[:2] == (65_536, 0)


def test_masters_read_both_instance_layouts(cases):
    assert synth.masters(cases / "block_two_layouts.v", "mul8_reduction") == {"INV_1": 1, "HA_1": 1, "FA_1": 1}
    assert synth.instances(cases / "block_two_layouts.v", "mul8_reduction") == {"inv0": "INV_1", "ha0": "HA_1",
                                                                                "fa0": "FA_1"}


def test_foreign_master_fails(cases):
    found = synth.masters(cases / "block_foreign_master.v", "mul8_reduction")
    with pytest.raises(CellError, match="AND2_1"):
        synth.require_library(found)


def test_netlist_without_instances_fails():
    with pytest.raises(CellError, match="no instance"):
        synth.require_library({})


@pytest.mark.parametrize("case, message", [("block_no_endmodule.v", "no endmodule"),
                                           ("block_instance_twice.v", "inv0 appears twice"),
                                           ("missing.v", "cannot be read"),
                                           ("mul2_wrong.v", "0 modules named mul8_reduction")])
def test_unreadable_netlist_fails(cases, case, message):
    with pytest.raises(CellError, match=message):
        synth.masters(cases / case, "mul8_reduction")


ROUTED = {"inv0": "INV_1", "fa0": "FA_1", "chain0": "FA_2", "buf0": "BUF_2"}


def test_routed_netlist_equal_to_the_mapped_one_passes():
    assert synth.compare(ROUTED, dict(ROUTED)) == (["nothing added, resized or removed"], [])


def test_resizer_additions_and_resizing_are_stated():
    routed = dict(ROUTED, fa0="FA_2", output1="BUF_2", rebuffer2="BUF_2")
    lines, faults = synth.compare(ROUTED, routed)
    assert faults == [] and lines == ["added 2 BUF_2 (output1, rebuffer2)", "resized 1 (fa0 FA_1 to FA_2)"]


@pytest.mark.parametrize("change, message", [({"chain0": "FA_1"}, "chain0 changed from FA_2 to FA_1"),
                                             ({"buf0": None}, "1 mapped instances are not in the routed")])
def test_routed_netlist_that_lost_a_kept_instance_fails(change, message):
    routed = {name: master for name, master in dict(ROUTED, **change).items() if master}
    assert message in synth.compare(ROUTED, routed)[1][0]


def test_synthesis_of_a_missing_source_fails(tmp_path):
    with pytest.raises(CellError, match="no file"):
        synth.run(tmp_path / "missing.v", LIBERTY, "mul8_reduction", tmp_path)


# ------------------------------------------------------------------
#  Gate-level simulation
# ------------------------------------------------------------------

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


@pytest.mark.parametrize("sites, count", [(61, 1), (62, 2), (122, 2), (123, 3)])
def test_tap_plan_takes_one_more_tap_just_past_a_limit(sites, count):
    assert len(taps.plan(sites)) == count


def test_tap_plan_holds_every_row_length():
    for sites in range(1, 400):
        row = taps.Row("ROW_0", 0, 0, sites * template.SITE_WIDTH)
        components = [("tap", "TAP", site * template.SITE_WIDTH, 0) for site in taps.plan(sites)]
        for _, stretches in taps.gaps([row], components):
            assert all(end - start <= (template.TAP_PITCH_MAX if kind == "between" else template.TAP_PITCH_MAX // 2)
                       for kind, start, end in stretches), sites


def test_tap_plan_of_no_row_fails():
    with pytest.raises(CellError, match="a row of 0 sites"):
        taps.plan(0)


def test_filled_rows_pass(cases):
    assert taps.empty(cases / "block_filled.def", REPOSITORY / "lef") == \
        ([], {"FILL1": 1, "FILL2": 1, "INV_1": 1, "TAP": 2})


def test_one_empty_site_is_found(cases):
    assert taps.empty(cases / "block_fill_gap.def", REPOSITORY / "lef")[0] == [("ROW_0", 2760, 3220)]


@pytest.mark.parametrize("case, message", [("taps_garbled.def", "unread component"),
                                           ("block_foreign_filler.def", "FILL3: no LEF at"),
                                           ("missing.def", "cannot be read")])
def test_fill_check_of_a_bad_def_fails(cases, case, message):
    with pytest.raises(CellError, match=message):
        taps.empty(cases / case, REPOSITORY / "lef")


# ------------------------------------------------------------------
#  Platform and floorplan
# ------------------------------------------------------------------

def test_tracks_follow_the_template():
    lines = platform.tracks().splitlines()
    assert lines[0] == "make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34"
    assert lines[1] == "make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34"


def test_rails_are_met1_follow_pins_of_the_rail_width():
    assert "-layer {met1} -width {0.48} -pitch {8.16} -offset {0} -followpins" in platform.pdn()


def test_supplies_of_kept_instances_are_joined_with_the_flag_lifted():
    lines = platform.pdn().splitlines()
    lifted, joined = lines.index(platform.LIFT[1]), lines.index("global_connect")
    assert lifted < lines.index(next(line for line in lines if line.startswith("add_global_connection")))
    assert lines[joined + 1] == platform.RESTORE


def test_platform_fills_with_fill1_and_fill2_and_places_taps_by_plan(tmp_path):
    text = platform.config(tmp_path, tmp_path / "lib", [])
    assert "export FILL_CELLS = FILL1 FILL2" in text
    assert f"export TAPCELL_TCL = {platform.TAP_SCRIPT.resolve()}" in text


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
    text = flow.config(tmp_path, tmp_path / "platform", tmp_path / "netlist.v", (0, 0, 10, 10), (1, 1, 9, 9),
                       ["buf0", "chain0"], [22, 66])
    assert f"export OR_SEED = {flow.SEED}" in text
    assert f"export PRE_FLOORPLAN_TCL = {flow.KEEP_HOOK.resolve()}" in text
    assert f"export PRE_RESIZE_TCL = {flow.KEEP_HOOK.resolve()}" in text
    assert f"export POST_TAPCELL_TCL = {flow.TAP_HOOK.resolve()}" in text
    assert "export KEEP_INSTANCES = buf0 chain0" in text and "export TAP_SITES = 22 66" in text
    assert "export BUFFER_PORTS_ARGS = -outputs" in text and "export SKIP_INCREMENTAL_REPAIR = 0" in text
    assert "export DIE_AREA = 0 0 0.01 0.01" in text
