# ------------------------------------------------------------------
#  test_lclayout_fixes.py : break, pad and poly fixes on plain data
# ------------------------------------------------------------------

import math

import klayout.db as db
import pytest

from totalizer_gen.errors import CellError
from totalizer_gen.layout import lclayout_fixes as fixes

POLY_PAD = ("poly", (165, 165))
PADS = {"poly_contact": [POLY_PAD]}
WIRES = {"poly": (75, 210, True)}


def contact(x, y):
    return ("poly_contact", (x, y))


# ------------------------------------------------------------------
#  Diffusion breaks
# ------------------------------------------------------------------

def test_one_column_break_in_both_rows_becomes_two():
    lower, upper = fixes.widen_breaks(["a", "b", None, "c"], ["d", "e", None, "f"])
    assert lower == ["a", "b", None, None, "c"]
    assert upper == ["d", "e", None, None, "f"]


@pytest.mark.parametrize("lower, upper", [
    (["a", None, None, "b"], ["c", None, None, "d"]),
    ([None, "a", "b", None], [None, "c", "d", None]),
])
def test_wide_and_end_breaks_are_left_alone(lower, upper):
    assert fixes.widen_breaks(lower, upper) == (lower, upper)


def test_break_blocked_by_shared_diffusion_is_refused():
    with pytest.raises(CellError, match="upper row"):
        fixes.widen_breaks(["a", "b", "c"], ["d", None, "e"])


def test_break_widened_beside_an_empty_column_of_the_other_row():
    lower, upper = fixes.widen_breaks(["a", "b", None, None, "c"], ["d", None, "e", "f", "g"])
    assert lower == ["a", "b", None, None, None, "c"]
    assert upper == ["d", None, None, "e", "f", "g"]


# ------------------------------------------------------------------
#  Contact pads
# ------------------------------------------------------------------

@pytest.mark.parametrize("first, first_half, second, second_half, expected", [
    ((0, 0), (165, 165), (460, 0), (165, 165), 130),
    ((0, 0), (165, 165), (500, 0), (85, 165), 250),
    ((0, 0), (165, 165), (600, 700), (85, 85), math.sqrt(350 ** 2 + 450 ** 2)),
    ((0, 0), (165, 165), (100, 50), (85, 85), 0),
])
def test_gap_is_the_same_in_both_orders(first, first_half, second, second_half, expected):
    assert fixes.gap(first, first_half, second, second_half) == pytest.approx(expected)
    assert fixes.gap(second, second_half, first, first_half) == pytest.approx(expected)


@pytest.mark.parametrize("second, conflicting", [
    ((460, 0), True),
    ((540, 0), False),
    ((450, 450), True),
    ((500, 500), False),
])
def test_pads_conflict_below_the_spacing(second, conflicting):
    nodes = [contact(0, 0), contact(*second)]
    found = fixes.pad_conflicts(nodes, PADS, WIRES)
    expected = {nodes[0]: {nodes[1]}, nodes[1]: {nodes[0]}} if conflicting else {}
    assert found == expected


def test_nodes_at_one_point_never_conflict():
    pads = {"poly_contact": [POLY_PAD], "ndiff_contact": [POLY_PAD]}
    nodes = [contact(0, 0), ("ndiff_contact", (0, 0)), ("poly", (0, 0))]
    assert fixes.pad_conflicts(nodes, pads, WIRES) == {}


# ------------------------------------------------------------------
#  Poly over diffusion
# ------------------------------------------------------------------

HALF_POLY = 75
REACH = HALF_POLY + 75 - 1   # poly.4, less lclayout's touch allowance
DIFFUSION_LEFT = 200


def edge(layer, x):
    return ((layer, (x, 0)), (layer, (x, 1000)))


@pytest.mark.parametrize("found, layer, x", [
    (True, "poly", DIFFUSION_LEFT + 100),
    (True, "poly", DIFFUSION_LEFT - HALF_POLY - 74),
    (False, "poly", DIFFUSION_LEFT - HALF_POLY - 76),
    (False, "metal1", DIFFUSION_LEFT + 100),
])
def test_poly_edges_near_diffusion_are_found(found, layer, x):
    diffusion = db.Region(db.Box(DIFFUSION_LEFT, 400, DIFFUSION_LEFT + 400, 600))
    edges = [edge(layer, x)]
    assert fixes.crossing_edges(edges, diffusion, "poly", REACH, db) == (edges if found else [])


# ------------------------------------------------------------------
#  Pads beside fixed li1
# ------------------------------------------------------------------

PAD_HALF = (85, 165)
RAIL = db.Region(db.Box(0, -85, 2000, 85))


@pytest.mark.parametrize("found, layer, clearance", [
    (True, "ndiff_contact", 130),
    (False, "ndiff_contact", -50),
    (False, "ndiff_contact", 170),
    (False, "via1", 130),
])
def test_via_pads_near_a_rail_are_found(found, layer, clearance):
    y = 85 + clearance + PAD_HALF[1]
    via = (("ndiff", (500, y)), ("metal1", (500, y)), layer)
    result = fixes.near_fixed([via], {"ndiff_contact", "poly_contact"}, PAD_HALF, RAIL, 170, db)
    assert result == ([via[:2]] if found else [])


@pytest.mark.parametrize("found, clearance, may_join", [
    (True, -50, False),
    (False, -50, True),
    (True, 130, False),
    (False, 170, False),
])
def test_pads_on_a_rail_lclayout_cannot_see_are_found(found, clearance, may_join):
    y = 85 + clearance + PAD_HALF[1]
    via = (("metal1", (500, y)), ("metal2", (500, y)), "via1")
    result = fixes.near_fixed([via], {"via1"}, PAD_HALF, RAIL, 170, db, may_join=may_join)
    assert result == ([via[:2]] if found else [])


def test_a_pad_of_the_rails_own_net_is_kept():
    y = 85 + 130 + PAD_HALF[1]
    via = (("ndiff", (500, y)), ("metal1", (500, y)), "ndiff_contact")
    kept = fixes.near_fixed([via], {"ndiff_contact"}, PAD_HALF, RAIL, 170, db, joins=lambda point, pad: True)
    assert kept == []


# ------------------------------------------------------------------
#  Steps in width
# ------------------------------------------------------------------

WIDTHS = {"n1": 420, "n2": 420, "n3": 630, "p1": 420, "p2": 420, "p3": 420}


def test_a_step_in_width_gets_a_two_column_break_in_both_rows():
    lower, upper = fixes.split_steps(["n1", "n2", "n3"], ["p1", "p2", "p3"], WIDTHS.get)
    assert lower == ["n1", "n2", None, None, "n3"]
    assert upper == ["p1", "p2", None, None, "p3"]


def test_equal_widths_and_existing_breaks_are_left_alone():
    rows = (["n1", "n2", None, "n3"], ["p1", "p2", None, "p3"])
    assert fixes.split_steps(*rows, WIDTHS.get) == rows


def test_split_placement_is_split_no_further():
    once = fixes.split_steps(["n3", "n1", "n2"], ["p3", "p1", "p2"], WIDTHS.get)
    assert fixes.split_steps(*once, WIDTHS.get) == once
