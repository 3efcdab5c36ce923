# ------------------------------------------------------------------
#  test_sizing.py : series-stack rule, width cap and least width
# ------------------------------------------------------------------

import re
from types import SimpleNamespace

import pytest

from totalizer_gen import sizing, spice, template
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
#  Adders: inner stages at k times the drive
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
