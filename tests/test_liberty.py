# ------------------------------------------------------------------
#  test_liberty.py : Liberty writer and reader on made-up records
# ------------------------------------------------------------------

import itertools
import json
import math
import os
from pathlib import Path

import pytest

from totalizer_gen import liberty
from totalizer_gen.characterise import grid, side_states
from totalizer_gen.errors import CellError

CORNER = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}
SLOW = {"name": "ss_100C_1v60", "process": "ss", "vdd": 1.6, "temp": 100}
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# Garbled files in tests/cases, and a word of the error each must raise
GARBLED = {
    "liberty_open_brace.lib": "never closed",
    "liberty_extra_brace.lib": "closes no group",
    "liberty_short_row.lib": "row 2 has 2 entries, index_2 has 3",
    "liberty_long_row.lib": "row 1 has 4 entries, index_2 has 3",
    "liberty_garbled_number.lib": "'0.0x31'",
    "liberty_unterminated_string.lib": "unterminated string",
    "liberty_unterminated_comment.lib": "unterminated comment",
    "liberty_falling_index.lib": "does not rise",
}

# Line of the fault in each garbled file
GARBLED_LINES = {
    "liberty_short_row.lib": 12,
    "liberty_long_row.lib": 11,
    "liberty_garbled_number.lib": 12,
    "liberty_unterminated_string.lib": 5,
    "liberty_unterminated_comment.lib": 7,
    "liberty_falling_index.lib": 9,
    "liberty_open_brace.lib": 2,
    "liberty_extra_brace.lib": 18,
}


# ------------------------------------------------------------------
#  Records
# ------------------------------------------------------------------

def axes(size, drive=1):
    found = grid.grid(drive, size)
    return list(found.slews), list(found.loads)


def matrix(size, seed):
    """Distinct entries, the middle one standing off from its neighbours."""
    rows = [[seed + 0.01 * i + 0.0013 * j + 0.000017 * i * j for j in range(size)] for i in range(size)]
    rows[size // 2][size // 2] += 0.25
    return rows


def states(inputs):
    for bits in itertools.product((1, 0), repeat=len(inputs)):
        yield "&".join(name if bit else f"!{name}" for name, bit in zip(inputs, bits))


def record(cell, inputs, functions, senses, size=7, corner=CORNER, input_power=(), drive=1):
    """A characterisation record, every table unequal; senses maps (pin, output) to timing_sense."""
    slews, loads = axes(size, drive)
    points = side_states.template(size)
    seeds = itertools.count(1)
    arcs, output_power = [], []
    for (pin, output), sense in senses.items():
        rise, fall = 0.05 * next(seeds), 0.05 * next(seeds)
        if len(arcs) % 2:
            rise, fall = fall, rise
        arcs.append({"pin": pin, "output": output, "sense": sense,
                     "rise": {"delay_ns": matrix(size, rise), "slew_ns": matrix(size, rise + 0.011)},
                     "fall": {"delay_ns": matrix(size, fall), "slew_ns": matrix(size, fall + 0.013)}})
        sides = [name for name in inputs if name != pin]
        for when in (list(states(sides)) or [""])[:2]:
            scale = -1e-4 * next(seeds)
            output_power.append({"output": output, "pin": pin, "when": when,
                                 "rise_pj": matrix(len(points), scale), "fall_pj": matrix(len(points), 2.5 * scale)})
    return {
        "generator": "totalizer_gen.characterise",
        "cell": cell,
        "corner": dict(corner),
        "netlist": f"build/extracted/{cell}.spice",
        "area_um2": 5.6304 * len(inputs),
        "inputs": list(inputs),
        "outputs": list(functions),
        "functions": dict(functions),
        "ports": sorted([*inputs, *functions, "VGND", "VNB", "VPB", "VPWR"]),
        "grid": {"size": size, "slews_ns": slews, "loads_pf": loads, "datasheet": [size // 2, size // 2],
                 "power": {"points": points, "slews_ns": [slews[i] for i in points],
                           "loads_pf": [loads[j] for j in points]}},
        "arcs": arcs,
        "output_power": output_power,
        "input_power": [dict(entry) for entry in input_power],
        "leakage": [{"when": when, "nw": 0.0104 / (k + 1) + 0.0002 * k} for k, when in enumerate(states(inputs))],
        "capacitance": {pin: {"rise_pf": 0.0023 + 0.0001 * k, "fall_pf": 0.0022 + 0.0001 * k,
                              "pf": 0.00225 + 0.0001 * k} for k, pin in enumerate(inputs)},
        "changes": [],
    }


def inverter(size=7, corner=CORNER, cell="INV_1", drive=1):
    return record(cell, ["A"], {"Y": "!A"}, {("A", "Y"): "negative_unate"}, size, corner, drive=drive)


def half_adder(size=7, corner=CORNER):
    """Two inputs, two outputs, non-unate arcs, side states and an input-only change."""
    slews, _ = axes(size)
    found = record("HA_1", ["A", "B"], {"COUT": "A&B", "SUM": "A^B"},
                   {("A", "COUT"): "positive_unate", ("B", "COUT"): "positive_unate",
                    ("A", "SUM"): "non_unate", ("B", "SUM"): "non_unate"}, size, corner,
                   input_power=[{"pin": "B", "when": "!A", "rise_pj": [0.004 + 0.0001 * k for k in range(3)],
                                 "fall_pj": None},
                                {"pin": "A", "when": "B", "rise_pj": None,
                                 "fall_pj": [-0.003 - 0.0002 * k for k in range(3)]}])
    found["output_power"][0]["fall_pj"] = None
    return found


def write(tmp_path, records, corner=CORNER, physical=(("TAP", 1.3824),), name="lib.lib"):
    path = tmp_path / name
    liberty.write(records, corner, path, physical)
    return path


def close(found, expected):
    assert len(found) == len(expected)
    for row_found, row_expected in zip(found, expected):
        assert row_found == pytest.approx(row_expected, rel=1e-5, abs=1e-12)


# ------------------------------------------------------------------
#  Writer
# ------------------------------------------------------------------

@pytest.mark.parametrize("size", [5, 7])
def test_every_table_reads_back(tmp_path, size):
    records = [inverter(size), half_adder(size)]
    tree = liberty.read(write(tmp_path, records))
    found = liberty.cells(tree)
    assert list(found) == ["INV_1", "HA_1", "TAP"]

    for entry in records:
        cell = found[entry["cell"]]
        slews, loads = entry["grid"]["slews_ns"], entry["grid"]["loads_pf"]
        pins = {pin.argument: pin for pin in cell.children("pin")}
        assert list(pins) == entry["inputs"] + entry["outputs"]
        assert float(cell.attributes["area"]) == pytest.approx(entry["area_um2"], rel=1e-5)

        # Timing
        timings = {(group.attributes["related_pin"], output): group
                   for output in entry["outputs"] for group in pins[output].children("timing")}
        assert len(timings) == len(entry["arcs"])
        for arc in entry["arcs"]:
            timing = timings[(arc["pin"], arc["output"])]
            assert timing.attributes["timing_sense"] == arc["sense"]
            assert timing.attributes["timing_type"] == "combinational"
            for edge in liberty.EDGES:
                for kind, key in ((f"cell_{edge}", "delay_ns"), (f"{edge}_transition", "slew_ns")):
                    group, = timing.children(kind)
                    assert group.argument == f"delay_{size}x{size}"
                    index_1, index_2, rows = liberty.table(group)
                    close([index_1, index_2], [slews, loads])
                    close(rows, arc[edge][key])

        # Power
        tables = liberty.power_tables(cell)
        power = entry["grid"]["power"]
        assert power["slews_ns"] == [slews[i] for i in power["points"]]
        expected = [(entry_power["output"], entry_power["pin"], entry_power["when"], edge,
                     [power["slews_ns"], power["loads_pf"]],
                     entry_power[f"{edge}_pj"])
                    for entry_power in entry["output_power"] for edge in liberty.EDGES
                    if entry_power[f"{edge}_pj"] is not None]
        expected += [(entry_power["pin"], None, entry_power["when"], edge, [power["slews_ns"], None],
                      [entry_power[f"{edge}_pj"]])
                     for entry_power in entry["input_power"] for edge in liberty.EDGES
                     if entry_power[f"{edge}_pj"] is not None]
        assert len(tables) == len(expected)
        keyed = {(table["pin"], table["related_pin"], table["when"], table["edge"]): table for table in tables}
        for pin, related, when, edge, index, values in expected:
            table = keyed[(pin, related, when, edge)]
            assert table["cell"] == entry["cell"]
            assert table["index_1"] == pytest.approx(index[0], rel=1e-5)
            if index[1] is None:
                assert table["index_2"] is None
            else:
                assert table["index_2"] == pytest.approx(index[1], rel=1e-5)
            close(table["values"], values)

        # Leakage and capacitance
        leakage = [(group.attributes["when"], float(group.attributes["value"]))
                   for group in cell.children("leakage_power")]
        assert [when for when, _ in leakage] == [state["when"] for state in entry["leakage"]]
        close([[value for _, value in leakage]], [[state["nw"] for state in entry["leakage"]]])
        mean = sum(state["nw"] for state in entry["leakage"]) / len(entry["leakage"])
        assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(mean, rel=1e-5)
        for pin, capacitance in entry["capacitance"].items():
            for key, attribute in (("pf", "capacitance"), ("rise_pf", "rise_capacitance"),
                                   ("fall_pf", "fall_capacitance")):
                assert float(pins[pin].attributes[attribute]) == pytest.approx(capacitance[key], rel=1e-5)
            assert float(pins[pin].attributes["max_transition"]) == pytest.approx(slews[-1], rel=1e-5)
        for output in entry["outputs"]:
            assert pins[output].attributes["function"] == f"({entry['functions'][output]})"
            assert float(pins[output].attributes["max_capacitance"]) == pytest.approx(loads[-1], rel=1e-5)


def test_library_header_and_units(tmp_path):
    path = write(tmp_path, [inverter(5)])
    lines = path.read_text().splitlines()
    assert lines[0] == ("/* totalizer__tt_025C_1v80.lib : generated by totalizer_gen.liberty from "
                        "build/char/tt_025C_1v80/*.json; rebuilt by make library */")
    assert lines[1] == ("/* NLDM grid 5 by 5, slews 0.01 to 1.5 ns, loads 0.5 to 40 fF; "
                        "internal power on 3 by 3 of its points */")

    tree = liberty.read(path)
    assert (tree.name, tree.argument) == ("library", "totalizer__tt_025C_1v80")
    attributes = tree.attributes
    assert attributes["time_unit"] == "1ns" and attributes["leakage_power_unit"] == "1nW"
    assert attributes["delay_model"] == "table_lookup"
    assert float(attributes["nom_voltage"]) == 1.8 and float(attributes["nom_temperature"]) == 25
    assert float(attributes["default_max_transition"]) == 1.5
    assert float(attributes["slew_upper_threshold_pct_fall"]) == 80
    assert attributes["default_operating_conditions"] == "tt_025C_1v80"
    voltages = {entry.arguments[0]: float(entry.arguments[1]) for entry in tree.complex if entry.name == "voltage_map"}
    assert voltages == {"VPWR": 1.8, "VGND": 0, "VPB": 1.8, "VNB": 0}
    assert tree.complex_attribute("capacitive_load_unit").arguments == ["1", "pf"]
    templates = {group.argument: group.name for group in tree.groups if group.name.endswith("_template")}
    assert templates == {"delay_5x5": "lu_table_template", "power_3x3": "power_lut_template",
                         "power_inputs_3": "power_lut_template"}


def test_loads_note_names_lightest_and_heaviest(tmp_path):
    light, heavy = inverter(cell="INV_1"), inverter(cell="INV_4", drive=4)
    for records in ([light, heavy], [heavy, light]):
        lines = write(tmp_path, records).read_text().splitlines()
        assert lines[1].endswith("loads 0.5 to 40 fF in the lightest cell up to 2 to 160 fF in the heaviest; internal power on 3 by 3 of its points */")


def test_edgeless_power_table_is_refused(tmp_path):
    cell = liberty.cells(liberty.read(write(tmp_path, [inverter()])))["INV_1"]
    power = cell.children("pin")[1].children("internal_power")[0]
    power.children("rise_power")[0].name = "power"
    with pytest.raises(CellError, match="cell INV_1 pin Y: internal_power holds power"):
        liberty.power_tables(cell)


def test_physical_cell_has_area_and_rails_only(tmp_path):
    tree = liberty.read(write(tmp_path, [inverter()], physical=[("TAP", 1.3824)]))
    tap = liberty.cells(tree)["TAP"]
    assert tap.attributes == {"area": "1.3824"}
    assert [group.argument for group in tap.groups] == ["VGND", "VPWR"]
    assert [group.attributes["pg_type"] for group in tap.groups] == ["primary_ground", "primary_power"]
    assert all(not group.groups and "related_bias_pin" not in group.attributes for group in tap.groups)


def test_pg_pins_follow_the_kit(tmp_path):
    cell = liberty.cells(liberty.read(write(tmp_path, [inverter()])))["INV_1"]
    found = {group.argument: group.attributes for group in cell.children("pg_pin")}
    assert found["VGND"] == {"pg_type": "primary_ground", "related_bias_pin": "VNB", "voltage_name": "VGND"}
    assert found["VPB"] == {"pg_type": "nwell", "physical_connection": "device_layer", "voltage_name": "VPB"}


def test_written_file_is_readable_by_all(tmp_path):
    mask = os.umask(0o022)
    try:
        path = write(tmp_path, [inverter()])
    finally:
        os.umask(mask)
    assert path.stat().st_mode & 0o777 == 0o644


def test_write_is_deterministic(tmp_path):
    records = [inverter(), half_adder()]
    first = write(tmp_path, records, name="first.lib").read_bytes()
    shuffled = [json.loads(json.dumps(entry, sort_keys=True)) for entry in records]
    assert write(tmp_path, shuffled, name="second.lib").read_bytes() == first
    assert write(tmp_path, records, name="first.lib").read_bytes() == first


# ------------------------------------------------------------------
#  Refused records
# ------------------------------------------------------------------

def spoil_short_table(entry):
    entry["arcs"][0]["rise"]["delay_ns"].pop()


def spoil_long_table(entry):
    entry["arcs"][0]["fall"]["slew_ns"].append(list(entry["arcs"][0]["fall"]["slew_ns"][0]))


def spoil_short_row(entry):
    entry["output_power"][1]["rise_pj"][1].pop()


def spoil_long_vector(entry):
    entry["input_power"][0]["rise_pj"].append(0.005)


def spoil_grid(entry):
    entry["grid"]["size"] = 5


def spoil_none(entry):
    entry["arcs"][1]["fall"]["delay_ns"][3][3] = None


def spoil_nan(entry):
    entry["arcs"][2]["rise"]["slew_ns"][0][1] = math.nan


def spoil_infinite_leakage(entry):
    entry["leakage"][3]["nw"] = math.inf


def spoil_missing_leakage(entry):
    del entry["leakage"]


def spoil_missing_table(entry):
    del entry["arcs"][0]["rise"]["slew_ns"]


def spoil_corner(entry):
    entry["corner"] = dict(SLOW)


def spoil_falling_loads(entry):
    entry["grid"]["loads_pf"].reverse()


def spoil_equal_slews(entry):
    entry["grid"]["slews_ns"][4] = entry["grid"]["slews_ns"][3]


def spoil_datasheet(entry):
    entry["grid"]["datasheet"] = [3, 4]


def spoil_missing_state(entry):
    entry["leakage"].pop()


def spoil_unknown_name(entry):
    entry["functions"]["SUM"] = "A^C"


def spoil_power_off_middle(entry):
    entry["grid"]["power"]["points"] = [0, 2, 6]


def spoil_power_slews(entry):
    entry["grid"]["power"]["slews_ns"][1] = entry["grid"]["slews_ns"][2]


def spoil_missing_power(entry):
    del entry["grid"]["power"]


SPOILED = {
    spoil_short_table: "rise.delay_ns has 6 rows",
    spoil_long_table: "fall.slew_ns has 8 rows",
    spoil_short_row: r"rise_pj\[1\] has 2 entries",
    spoil_long_vector: "rise_pj has 4 entries",
    spoil_grid: "has 7 entries, the grid has 5",
    spoil_none: "None, not a finite number",
    spoil_nan: "nan, not a finite number",
    spoil_infinite_leakage: "inf, not a finite number",
    spoil_missing_leakage: "lacks leakage",
    spoil_missing_table: "lacks slew_ns",
    spoil_corner: "characterised at corner ss_100C_1v60",
    spoil_falling_loads: "not positive and rising",
    spoil_equal_slews: "not positive and rising",
    spoil_datasheet: "not the middle",
    spoil_missing_state: "leakage has 3 states",
    spoil_unknown_name: "names C",
    spoil_power_off_middle: "not rising grid indices through the middle",
    spoil_power_slews: "are not the grid's slews_ns",
    spoil_missing_power: "grid lacks power",
}


@pytest.mark.parametrize("spoil", SPOILED, ids=lambda spoil: spoil.__name__)
def test_spoiled_record_is_refused(tmp_path, spoil):
    entry = half_adder()
    spoil(entry)
    path = tmp_path / "lib.lib"
    with pytest.raises(CellError, match=SPOILED[spoil]) as refusal:
        liberty.write([inverter(), entry], CORNER, path)
    assert "cell HA_1" in str(refusal.value) and str(path) in str(refusal.value)
    assert not path.exists()


def test_mixed_grids_are_refused(tmp_path):
    with pytest.raises(CellError, match="INV_1: grid 5 by 5"):
        write(tmp_path, [half_adder(7), inverter(5)])


def test_repeated_cell_is_refused(tmp_path):
    with pytest.raises(CellError, match="INV_1 is given twice"):
        write(tmp_path, [inverter()], physical=[("INV_1", 1.0)])


def test_no_record_is_refused(tmp_path):
    with pytest.raises(CellError, match="no characterised cell"):
        write(tmp_path, [])


def test_physical_cell_with_signal_pin_is_refused(tmp_path):
    with pytest.raises(CellError, match="TAP: physical cells carry supply pins only, not A"):
        write(tmp_path, [inverter()], physical=[("TAP", 1.3824, ("VGND", "A"))])


# ------------------------------------------------------------------
#  Tie cell
# ------------------------------------------------------------------

def tie_record(corner=CORNER, limit=1.5):
    return {
        "generator": "totalizer_gen.characterise.tie",
        "kind": "tie",
        "cell": "TIE",
        "corner": dict(corner),
        "netlist": "build/extracted/TIE.spice",
        "area_um2": 7.5072,
        "inputs": [],
        "outputs": ["HI", "LO"],
        "functions": {"HI": "1", "LO": "0"},
        "ports": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"],
        "max_transition_ns": limit,
        "drive": {"HI": {"resistance_ohm": 10491.0, "max_capacitance_pf": 0.0575642},
                  "LO": {"resistance_ohm": 2300.4, "max_capacitance_pf": 0.203039}},
        "leakage": [{"when": "", "nw": 1.8e-06}],
        "leakage_resolved": False,
    }


def test_tie_cell_has_constant_outputs_with_their_limits_and_no_timing(tmp_path):
    tree = liberty.read(write(tmp_path, [inverter(5), tie_record()]))
    cell = liberty.cells(tree)["TIE"]
    assert cell.attributes == {"area": "7.5072", "cell_leakage_power": "1.8e-06"}
    leakage, = cell.children("leakage_power")
    assert leakage.attributes == {"related_pg_pin": "VPWR", "value": "1.8e-06"}
    assert [group.argument for group in cell.children("pg_pin")] == ["VGND", "VNB", "VPB", "VPWR"]
    pins = {pin.argument: pin for pin in cell.children("pin")}
    assert pins["HI"].attributes == {"direction": "output", "function": "1", "max_capacitance": "0.0575642",
                                     "max_transition": "1.5", "related_ground_pin": "VGND",
                                     "related_power_pin": "VPWR"}
    assert pins["LO"].attributes["function"] == "0" and pins["LO"].attributes["max_capacitance"] == "0.203039"
    assert all(not pin.groups for pin in pins.values())
    assert tree.attributes["default_max_transition"] == "1.5"


def spoil_tie_input(entry):
    entry["inputs"] = ["A"]


def spoil_tie_function(entry):
    entry["functions"]["HI"] = "A"


def spoil_tie_limit(entry):
    entry["max_transition_ns"] = 1.0


def spoil_tie_leakage(entry):
    entry["leakage"][0]["nw"] = -1e-9


def spoil_tie_leakage_state(entry):
    entry["leakage"].append({"when": "", "nw": 1e-6})


def spoil_tie_capacitance(entry):
    entry["drive"]["LO"]["max_capacitance_pf"] = float("nan")


def spoil_tie_missing_drive(entry):
    del entry["drive"]["HI"]


def spoil_tie_corner(entry):
    entry["corner"] = dict(SLOW)


TIE_SPOILED = {
    spoil_tie_input: "a tie cell has no input",
    spoil_tie_function: "names A, which are not inputs",
    spoil_tie_limit: "limited at 1.0 ns, the library's default_max_transition is 1.5 ns",
    spoil_tie_leakage: "is negative",
    spoil_tie_leakage_state: "leakage has 2 states, a tie cell has one",
    spoil_tie_capacitance: "max_capacitance_pf is nan",
    spoil_tie_missing_drive: "drive lacks HI",
    spoil_tie_corner: "characterised at corner ss_100C_1v60",
}


@pytest.mark.parametrize("spoil", TIE_SPOILED, ids=lambda spoil: spoil.__name__)
def test_spoiled_tie_record_is_refused(tmp_path, spoil):
    entry = tie_record()
    spoil(entry)
    path = tmp_path / "lib.lib"
    with pytest.raises(CellError, match=TIE_SPOILED[spoil]) as refusal:
        liberty.write([inverter(5), entry], CORNER, path)
    assert "cell TIE" in str(refusal.value)
    assert not path.exists()


def test_unknown_record_kind_is_refused(tmp_path):
    entry = tie_record()
    entry["kind"] = "bias"
    with pytest.raises(CellError, match="kind 'bias'"):
        write(tmp_path, [inverter(5), entry])


def test_library_of_tie_cells_alone_is_refused(tmp_path):
    with pytest.raises(CellError, match="no logic cell"):
        write(tmp_path, [tie_record()])


# ------------------------------------------------------------------
#  Reader
# ------------------------------------------------------------------

@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_file_is_refused(cases, case):
    path = cases / case
    with pytest.raises(CellError, match=GARBLED[case]) as refusal:
        liberty.read(path)
    assert str(path) in str(refusal.value)
    if case in GARBLED_LINES:
        assert f"{path}:{GARBLED_LINES[case]}:" in str(refusal.value)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(CellError, match="absent.lib: cannot be read"):
        liberty.read(tmp_path / "absent.lib")


def test_good_case_reads(cases):
    tree = liberty.read(cases / "liberty_good.lib")
    table = liberty.cells(tree)["TOY"].children("pin")[1].children("timing")[0].children("cell_rise")[0]
    assert liberty.table(table) == ([0.01, 0.1], [0.001, 0.01, 0.1], [[0.01, 0.02, 0.03], [0.04, 0.05, 0.06]])


def test_kit_library_reads():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's Liberty cannot be found"
    tree = liberty.read(Path(root) / KIT_LIBRARY)
    inverter_cell = liberty.cells(tree)["sky130_fd_sc_hd__inv_1"]
    output, = [pin for pin in inverter_cell.children("pin") if pin.attributes["direction"] == "output"]
    timing, = output.children("timing")
    index_1, index_2, rows = liberty.table(timing.children("cell_rise")[0])
    assert len(index_1) == len(index_2) == 7
    assert len(rows) == 7 and all(len(row) == 7 for row in rows)
    assert rows[0][0] == pytest.approx(0.0203433)
    edges = sorted(table["edge"] for table in liberty.power_tables(inverter_cell))
    assert edges == ["fall", "rise"]
