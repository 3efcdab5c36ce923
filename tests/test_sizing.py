# ------------------------------------------------------------------
#  test_sizing.py : series-stack rule, finger fold, width cap, least width
# ------------------------------------------------------------------

import math
import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from totalizer_gen import catalogue, sizing, spice, template, topology
from totalizer_gen.errors import CellError
from totalizer_gen.topology import Function, Stage, adder, function, parallel, series

INV = function("INV")
LEAST = (template.LEAST_WIDTH, template.LEAST_WIDTH)

# Lab case: Y = !(A + B C)
AOI21 = Function("AOI21", ("A", "B", "C"), ("Y",), (1,), (Stage("Y", parallel("A", series("B", "C"))),))


def widths(devices):
    return {(device.kind, device.gate): device.width for device in devices}


# ------------------------------------------------------------------
#  Series-stack rule
# ------------------------------------------------------------------

def test_aoi21_lab_case_widths():
    devices = sizing.size(AOI21, 5, unit=(1000, 3000), drawn=False)
    assert len(devices) == 6
    assert widths(devices) == {
        ("n", "A"): 5000, ("n", "B"): 10000, ("n", "C"): 10000,
        ("p", "A"): 30000, ("p", "B"): 30000, ("p", "C"): 30000,
    }


# ------------------------------------------------------------------
#  Finger fold
# ------------------------------------------------------------------

def folded(devices):
    """{kind: [(width, fingers, finger width)]} in nm."""
    found = {"n": [], "p": []}
    for device in devices:
        found[device.kind].append((device.width, device.fingers, device.finger_width))
    return found


def test_fa_4_carry_stage_folds_into_the_pfets_two_fingers():
    # The third review's case (R12), at the first round's unit pair with Wp = 0.63 um and k = 1/3
    devices = [device for device in sizing.fold(sizing.size(function("FA"), 4, unit=(420, 630), drawn=False,
                                                            inner=sizing.Fraction(1, 3)))
               if device.stage == 0]
    assert [sizing.fingers_of(device.kind, device.width) for device in devices] == [1] * 5 + [2] * 5
    assert folded(devices) == {"n": [(1120, 2, 560)] * 5, "p": [(1680, 2, 840)] * 5}
    assert spice.device_line(devices[0]).endswith("w=0.56 l=0.15 m=2")


@pytest.mark.parametrize("unit, expected", [
    ((1300, 420), {"n": [(1300, 2, 650)], "p": [(420, 2, 420)]}),
    ((420, 1500), {"n": [(420, 2, 420)], "p": [(1500, 2, 750)]}),
], ids=["nfet_wider", "pfet_wider"])
def test_the_pair_takes_the_larger_finger_count(unit, expected):
    devices = sizing.size(INV, 1, unit=unit)
    assert folded(devices) == expected
    assert sizing.columns(devices) == [2]


@pytest.mark.parametrize("kind, width, fingers", [
    ("n", 1260, 1), ("n", 1265, 2), ("p", 1420, 1), ("p", 1425, 2),
], ids=["nfet_at_widest", "nfet_past_widest", "pfet_at_widest", "pfet_past_widest"])
def test_fingers_at_and_just_past_the_widest_finger(kind, width, fingers):
    unit = (width, template.LEAST_WIDTH) if kind == "n" else (template.LEAST_WIDTH, width)
    devices = sizing.size(INV, 1, unit=unit)
    assert [device.fingers for device in devices] == [fingers, fingers]


def test_the_lab_s_undrawn_cells_keep_the_rule_s_fingers():
    unfolded = sizing.size(INV, 1, unit=(1300, 420), drawn=False)
    assert folded(unfolded) == {"n": [(1300, 2, 650)], "p": [(420, 1, 420)]}


def test_columns_count_one_a_finger_pair():
    nand = Function("NAND2", ("A", "B"), ("Y",), (1,), (Stage("Y", series("A", "B")),))
    counts = {("n", "A"): 2, ("n", "B"): 1, ("p", "A"): 1, ("p", "B"): 2}
    devices = [replace(device, fingers=counts[(device.kind, device.gate)])
               for device in sizing.size(nand, 1, drawn=False)]
    assert sizing.columns(devices) == [4]
    assert sizing.sites_needed(devices) == 6


@pytest.mark.parametrize("pull_up, gate", [
    (parallel("A", "A"), "A"),
    ("A", "B"),
], ids=["gate_twice", "gate_missing"])
def test_a_stage_whose_trees_hold_other_gates_fails(pull_up, gate):
    stage = SimpleNamespace(output="Y", pull_down=series("A", "B"), pull_up=pull_up, mirror=False)
    garbled = Function("GARBLED", ("A", "B"), ("Y",), (1,), (stage,))
    with pytest.raises(CellError, match=f"GARBLED_1 stage 0 .* gated by {gate},"):
        sizing.fold(sizing.size(garbled, 1, drawn=False), "GARBLED_1")


# ------------------------------------------------------------------
#  Width cap
# ------------------------------------------------------------------

def test_fit_accepts_exactly_the_cap():
    assert sizing.fit("WIDE_X", template.MAX_SITES) == template.MAX_SITES


def test_fit_refuses_one_site_past_the_cap_naming_the_cell():
    with pytest.raises(CellError, match="WIDE_X"):
        sizing.fit("WIDE_X", template.MAX_SITES + 1)


def cap_drive():
    """Largest INV drive whose folded nfet still fits: a site at each end, a column a finger."""
    fingers = template.MAX_SITES - 2
    return fingers * template.WIDEST_FINGER["n"] // template.LEAST_WIDTH


def test_inv_at_cap_drive_is_exactly_48_sites():
    devices = sizing.size(INV, cap_drive(), unit=LEAST)
    assert sizing.sites_needed(devices) == template.MAX_SITES


def test_inv_one_step_past_cap_drive_is_refused_naming_the_cell():
    drive = cap_drive() + 1
    assert sizing.sites_needed(sizing.size(INV, drive, unit=LEAST, drawn=False)) == template.MAX_SITES + 1
    with pytest.raises(CellError, match=f"INV_{drive}"):
        sizing.size(INV, drive, unit=LEAST)


# ------------------------------------------------------------------
#  Least width
# ------------------------------------------------------------------

def test_tiny_drive_is_raised_to_least_width():
    devices = sizing.size(INV, 0.1)
    assert [device.width for device in devices] == [template.LEAST_WIDTH] * 2
    assert [device.finger_width for device in devices] == [template.LEAST_WIDTH] * 2


@pytest.mark.parametrize("width", [415, 422], ids=["under_least", "off_grid"])
def test_device_line_refuses_bad_width(width):
    device = SimpleNamespace(name="MN0", kind="n", drain="Y", gate="A", source="VGND", body="VNB",
                             finger_width=width, fingers=1)
    with pytest.raises(CellError, match="MN0"):
        spice.device_line(device)


def test_built_schematics_hold_no_width_under_least(built):
    found = [float(value) for path in sorted((built / "spice").glob("*.spice"))
             for value in re.findall(r"\bw=(\S+)", path.read_text())]
    assert found, "no device widths in the built schematics"
    assert min(found) >= template.LEAST_WIDTH / 1000


# ------------------------------------------------------------------
#  Adders: inner stages at k times the drive, as the study drew them
# ------------------------------------------------------------------

def stage_widths(devices):
    """{(stage, kind): sorted widths} in nm."""
    found = {}
    for device in devices:
        found.setdefault((device.stage, device.kind), []).append(device.width)
    return {key: sorted(values) for key, values in found.items()}


@pytest.mark.parametrize("inner, carry, three_high, carry_bar_branch", [
    (0.5, 420, 630, 420),
    (1, 840, 1260, 840),
])
def test_mirror_adder_sizing(inner, carry, three_high, carry_bar_branch):
    devices = sizing.size(function("FA"), 1, unit=(420, 420), inner=inner)
    widths = stage_widths(devices)
    assert len(devices) == 28
    for kind in "np":
        assert widths[(0, kind)] == [carry] * 5
        assert widths[(1, kind)] == [carry_bar_branch] * 4 + [three_high] * 3
        assert widths[(2, kind)] == widths[(3, kind)] == [template.LEAST_WIDTH]


def test_mirror_stage_pull_up_is_the_pull_down():
    carry = function("FA").stages[0]
    assert carry.mirror and carry.pull_up == carry.pull_down


def test_half_adder_sizing_and_ports():
    found = function("HA")
    devices = sizing.size(found, 1, unit=(420, 420), inner=1)
    widths = stage_widths(devices)
    assert found.ports == ("A", "B", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM")
    assert widths[(0, "n")] == [840, 840] and widths[(0, "p")] == [420, 420]
    assert widths[(1, "n")] == [840, 840, 840] and widths[(1, "p")] == [420, 840, 840]
    assert len(devices) == 14


def sum_stage(form):
    return {(device.kind, device.drain, device.gate, device.source)
            for device in sizing.size(adder(form), 1) if device.stage == 1 and device.series == 2}


def test_the_two_adder_forms_differ_only_in_which_device_meets_sumb():
    textbook, inputs_next = sum_stage("textbook"), sum_stage("inputs_next")
    assert {gate for kind, drain, gate, _ in textbook if drain == "SUMb"} == {"COUTb"}
    assert {gate for kind, drain, gate, _ in inputs_next if drain == "SUMb"} == {"A", "B", "CIN"}
    assert len(sizing.size(adder("inputs_next"), 1)) == 28


def test_an_unknown_adder_form_fails():
    with pytest.raises(CellError, match="no form .ripple."):
        adder("ripple")


def test_the_header_states_the_sizing():
    found = sizing.header(adder("inputs_next"), (420, 630), sizing.Fraction(1, 3), "inputs_next")
    assert found == ["* sized by the series-stack rule at Wn = 0.42 um, Wp = 0.63 um and inner factor k = 1/3",
                     "* sum stage in the inputs next form of the mirror adder"]
    library = sizing.header(function("HA"))
    assert len(library) == 2 and "chosen by the energy study" in library[1]
    assert len(sizing.header(function("HA"), (420, 420), sizing.Fraction(1, 2))) == 1


# ------------------------------------------------------------------
#  FA_4, device by device
# ------------------------------------------------------------------

# The rule at the library's unit pair (Wn = Wp = 0.42 um), drive d = 4, every stage at d:
#   carry stage (COUTb), every device in a two-high path:  0.42 * 2 * 4 = 3.36 um
#   sum stage (SUMb), the CIN-B-A stack, three high:       0.42 * 3 * 4 = 5.04 um
#   sum stage, COUTb and the A, B, CIN group, two high:    0.42 * 2 * 4 = 3.36 um
#   output inverters (COUT, SUM), alone:                   0.42 * 1 * 4 = 1.68 um
# Widest fingers are 1.26 um (nfet) and 1.42 um (pfet): 3.36 um folds into three fingers of
# 1.12 um, 5.04 um into four of 1.26 um and 1.68 um into two of 0.84 um, for the nfet and pfet
# of a gate alike.
FA_4_FROM_THE_RULE = {
    # carry stage, pull-down then its mirror pull-up
    "MN0": ("B", 1.12, 3), "MN1": ("A", 1.12, 3), "MN2": ("CIN", 1.12, 3), "MN3": ("A", 1.12, 3),
    "MN4": ("B", 1.12, 3),
    "MP0": ("B", 1.12, 3), "MP1": ("A", 1.12, 3), "MP2": ("CIN", 1.12, 3), "MP3": ("A", 1.12, 3),
    "MP4": ("B", 1.12, 3),
    # sum stage: the three-high stack, then COUTb over the parallel group
    "MN5": ("CIN", 1.26, 4), "MN6": ("B", 1.26, 4), "MN7": ("A", 1.26, 4), "MN8": ("COUTb", 1.12, 3),
    "MN9": ("A", 1.12, 3), "MN10": ("B", 1.12, 3), "MN11": ("CIN", 1.12, 3),
    "MP5": ("CIN", 1.26, 4), "MP6": ("B", 1.26, 4), "MP7": ("A", 1.26, 4), "MP8": ("COUTb", 1.12, 3),
    "MP9": ("A", 1.12, 3), "MP10": ("B", 1.12, 3), "MP11": ("CIN", 1.12, 3),
    # output inverters
    "MN12": ("COUTb", 0.84, 2), "MP12": ("COUTb", 0.84, 2),
    "MN13": ("SUMb", 0.84, 2), "MP13": ("SUMb", 0.84, 2),
}


def schematic_devices(text):
    """{device: (gate, finger width in um, fingers)} from a schematic's device lines."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            values = dict(field.split("=") for field in fields[6:])
            found[fields[0][1:]] = (fields[2], float(values["w"]), int(values.get("m", 1)))
    return found


def test_fa_4_schematic_holds_the_widths_and_fingers_worked_from_the_rule():
    found = function("FA")
    text = spice.subcircuit("FA_4", found.ports, sizing.size(found, 4, name="FA_4"), header=sizing.header(found))
    assert schematic_devices(text) == FA_4_FROM_THE_RULE


# ------------------------------------------------------------------
#  Buffer, inverter at drive 4, tie and fills
# ------------------------------------------------------------------

def test_buffer_sizes_both_inverters_at_the_drive():
    # Each stage: 0.42 um x 1 x 2 = 0.84 um, one finger of each kind.
    devices = sizing.size(function("BUF"), 2)
    table = {(device.stage, device.kind): (device.width, device.fingers) for device in devices}
    assert table == {(0, "n"): (840, 1), (0, "p"): (840, 1), (1, "n"): (840, 1), (1, "p"): (840, 1)}
    assert function("BUF").ports == ("A", "VGND", "VNB", "VPB", "VPWR", "X")


def test_inverter_at_drive_4_folds_into_two_finger_pairs():
    # 0.42 um x 4 = 1.68 um: over the pfet's widest finger of 1.42 um, so two fingers of
    # 0.84 um, and the nfet folded alike.
    devices = sizing.size(function("INV"), 4)
    assert [(device.kind, device.width, device.fingers, device.finger_width) for device in devices] == \
        [("n", 1680, 2, 840), ("p", 1680, 2, 840)]


def test_tie_drives_each_output_by_one_device_whose_gate_a_diode_holds():
    devices = sizing.size(function("TIE"), 1)
    assert all(device.width == 420 and device.fingers == 1 for device in devices)
    rails = {"VGND", "VPWR"}
    assert not any(device.gate in rails for device in devices)
    for output, kind in (("HI", "p"), ("LO", "n")):
        drivers = [device for device in devices if output in (device.drain, device.source)]
        assert [device.kind for device in drivers] == [kind]
        holder = [device for device in devices if device.drain == device.gate == drivers[0].gate]
        assert len(holder) == 1 and holder[0].kind != kind and holder[0].source in rails


def test_fills_and_tap_have_no_device_and_no_body_port():
    for name in ("FILL1", "FILL2", "TAP"):
        found = function(name)
        assert sizing.size(found, 1) == [] and found.ports == ("VGND", "VPWR")
    assert (function("FILL1").sites, function("FILL2").sites) == (1, 2)


# ------------------------------------------------------------------
#  Every listed cell's schematic on the rule
# ------------------------------------------------------------------

# Each device is the unit pair's width for its kind, times its series count, times the
# cell's drive, raised to the least width. A device folded into m fingers has fingers of
# that width over m, rounded up to the grid and raised to the least width.

REPOSITORY = Path(__file__).resolve().parents[1]


def rule_widths(entry):
    """{device: rule width in nm} from the cell's wiring and drive alone."""
    unit = dict(zip("np", template.UNIT_PAIR))
    return {device.name: max(unit[device.kind] * device.series * entry.drive, template.LEAST_WIDTH)
            for device in topology.devices(function(entry.function))}


def drawn_widths(path):
    """{device: (finger width in nm, fingers)} from a schematic's device lines."""
    return {name: (round(width * 1000), fingers) for name, (_, width, fingers) in
            schematic_devices(path.read_text()).items()}


def off_rule(entry, path):
    """Devices of the schematic that are not on the rule, as (device, drawn, rule) in nm."""
    rule, drawn = rule_widths(entry), drawn_widths(path)
    if set(rule) != set(drawn):
        raise AssertionError(f"{entry.name}: schematic devices {sorted(drawn)} against {sorted(rule)}")
    found = []
    for name, (width, fingers) in sorted(drawn.items()):
        finger = max(math.ceil(rule[name] / fingers / template.GRID) * template.GRID, template.LEAST_WIDTH)
        if width != finger:
            found.append((name, width * fingers, rule[name]))
    return found


def listed_cells_with_devices():
    return [entry for entry in catalogue.read(REPOSITORY / "cells.toml")
            if topology.devices(function(entry.function))]


@pytest.mark.parametrize("entry", listed_cells_with_devices(), ids=lambda entry: entry.name)
def test_committed_schematic_is_on_the_rule(entry):
    assert off_rule(entry, REPOSITORY / "cells" / f"{entry.name}.spice") == []


def on_rule_fa_1(tmp_path, old="", new=""):
    """FA_1's schematic worked from the rule with k = 1, one device line edited, written to tmp_path."""
    text = spice.subcircuit("FA_1", function("FA").ports, sizing.size(function("FA"), 1, inner=1))
    edited = text.replace(old, new)
    assert edited != text or old == new
    path = tmp_path / "FA_1.spice"
    path.write_text(edited)
    return catalogue.Entry("FA_1", "FA", 1, "own", "test case"), path


STACK_DEVICE = "XMN5 SUMb CIN n1_5 VNB sky130_fd_pr__nfet_01v8 w="


def test_fa_1_worked_from_the_rule_passes(tmp_path):
    assert off_rule(*on_rule_fa_1(tmp_path)) == []


@pytest.mark.parametrize("width, total", [("1.255", 1255), ("1.265", 1265)], ids=["under", "over"])
def test_a_device_one_grid_step_off_the_rule_is_found(tmp_path, width, total):
    found = off_rule(*on_rule_fa_1(tmp_path, STACK_DEVICE + "1.26 ", STACK_DEVICE + width + " "))
    assert found == [("MN5", total, 1260)]


def test_a_schematic_short_of_a_device_fails(tmp_path):
    with pytest.raises(AssertionError, match="schematic devices"):
        off_rule(*on_rule_fa_1(tmp_path, "XMN5 ", "* XMN5 "))


def test_a_garbled_width_fails(tmp_path):
    with pytest.raises(ValueError):
        off_rule(*on_rule_fa_1(tmp_path, STACK_DEVICE + "1.26 ", STACK_DEVICE + "1.26u "))


def test_a_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        off_rule(catalogue.Entry("FA_1", "FA", 1, "own", "test case"), tmp_path / "absent.spice")
