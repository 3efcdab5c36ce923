# ------------------------------------------------------------------
#  test_side_states.py : power template and the pruned walk
# ------------------------------------------------------------------

import pytest

from totalizer_gen.characterise import bench, corners, grid, record, side_states, walks
from totalizer_gen.characterise.changes import Change
from totalizer_gen.errors import CellError

XOR = bench.Cell("XOR", "none.spice", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A", "B"), ("Y",), {"Y": "A^B"})
FULL = walks.single_changes(2)


def changes(path, delays, energy=10e-15):
    """Changes of XOR along `path`, each with the delay that `delays` gives its move."""
    found = []
    for first, second in zip(path, path[1:]):
        old, new = XOR.values(first), XOR.values(second)
        moved = {name: "rise" if new[name] else "fall" for name in old if old[name] != new[name]}
        change = Change(first, second, new, moved, window=2e-9, energy=energy)
        edge = "rise" if XOR.expected(second)["Y"] else "fall"
        delay = delays.get((first, second), 100e-12)
        change.outputs = {"Y": {"edge": edge, "delay": delay, "slew": delay / 2}}
        change.charge = {name: 0.0 for name in ("A", "B")}
        found.append(change)
    return found


# ------------------------------------------------------------------
#  Template
# ------------------------------------------------------------------

@pytest.mark.parametrize("size, points", [(3, [0, 1, 2]), (5, [0, 2, 4]), (7, [0, 3, 6])])
def test_template_is_the_first_middle_and_last_point(size, points):
    assert side_states.template(size) == points
    assert side_states.is_template((points[-1], points[0]), size)
    assert side_states.is_template((1, 1), size) is (size == 3)


# ------------------------------------------------------------------
#  Slowest side states
# ------------------------------------------------------------------

@pytest.mark.parametrize("slow", [(0, 2), (1, 3)])
def test_the_slower_side_state_of_an_arc_is_chosen_whichever_it_is(slow):
    # A rising with B low (0 to 2) and with B high (1 to 3) make opposite Y edges, so each is
    # its own arc; A rising makes Y rise from 0 to 2 only. Make the chosen one slower than
    # every other change of its arc.
    other = (1, 3) if slow == (0, 2) else (0, 2)
    points = {(2, 2): changes(FULL, {slow: 300e-12, other: 200e-12})}
    chosen = side_states.worst_changes(points, XOR)
    assert slow in chosen and other in chosen


def test_the_worst_at_any_template_point_is_kept():
    first = changes(FULL, {(3, 1): 400e-12})
    second = changes(FULL, {(2, 0): 400e-12})
    chosen = side_states.worst_changes({(0, 0): first, (4, 4): second}, XOR)
    assert {(3, 1), (2, 0)} <= chosen


def test_no_template_point_fails():
    with pytest.raises(CellError, match="no template point"):
        side_states.worst_changes({}, XOR)


# ------------------------------------------------------------------
#  Walk through the chosen changes
# ------------------------------------------------------------------

def test_each_chosen_change_follows_its_predecessor_in_the_full_walk():
    order = list(zip(FULL, FULL[1:]))
    chosen = {order[3], order[6]}
    path = side_states.walk_through(chosen, 2)
    moves = list(zip(path, path[1:]))
    for change in chosen:
        place = moves.index(change)
        assert moves[place - 1] == order[order.index(change) - 1]
    assert path[0] == 0


def test_a_change_that_starts_the_full_walk_needs_no_predecessor():
    order = list(zip(FULL, FULL[1:]))
    assert side_states.walk_through({order[0]}, 2) == [0, order[0][1]]


def test_a_move_of_two_inputs_is_no_change_to_walk_through():
    with pytest.raises(CellError, match="not changes of one"):
        side_states.walk_through({(0, 3)}, 2)


# ------------------------------------------------------------------
#  Records on the template
# ------------------------------------------------------------------

def test_power_comes_from_the_template_points_only():
    found = grid.grid(1, 5)
    walked = {}
    for i in range(5):
        for j in range(5):
            inside = side_states.is_template((i, j), 5)
            walked[(i, j)] = changes(FULL, {}, energy=10e-15 if inside else 99e-15)
    entry = record.assemble(XOR, corners.find("tt_025C_1v80"), found, walked, {state: 0.0 for state in range(4)}, 1.0)
    assert entry["grid"]["power"] == {"points": [0, 2, 4], "slews_ns": [found.slews[i] for i in (0, 2, 4)],
                                      "loads_pf": [found.loads[j] for j in (0, 2, 4)]}
    for table in entry["output_power"]:
        for edge in ("rise_pj", "fall_pj"):
            if table[edge] is not None:
                assert len(table[edge]) == 3 and all(len(row) == 3 for row in table[edge])
                assert all(value < 0.02 for row in table[edge] for value in row)
    assert len(entry["arcs"][0]["rise"]["delay_ns"]) == 5
