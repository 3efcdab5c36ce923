# ------------------------------------------------------------------
#  test_record.py : slowest side state, tables and second simulation
# ------------------------------------------------------------------

import numpy as np
import pytest

from totalizer_gen.characterise import bench, cases, corners, grid, measure, record, sessions, walks
from totalizer_gen.characterise.changes import Change
from totalizer_gen.errors import CellError

VDD = 1.8
XOR = bench.Cell("XOR", "none.spice", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A", "B"), ("Y",), {"Y": "A^B"})
SMALL = grid.grid(1, 3)


def walk_changes(delays):
    """Single-input changes of XOR, each with the delay that `delays` gives its (pin, side) pair."""
    path, found = walks.single_changes(2), []
    for first, second in zip(path, path[1:]):
        old, new = XOR.values(first), XOR.values(second)
        (pin,) = [name for name in old if old[name] != new[name]]
        side = new["B" if pin == "A" else "A"]
        edge = "rise" if XOR.expected(second)["Y"] else "fall"
        change = Change(first, second, new, {pin: "rise" if new[pin] else "fall"}, window=2e-9, energy=10e-15)
        change.outputs = {"Y": {"edge": edge, "delay": delays[(pin, side)], "slew": delays[(pin, side)] / 2}}
        change.charge = {name: (1e-15 if new[name] else -1e-15) if name == pin else 0.0 for name in ("A", "B")}
        found.append(change)
    return found


def assembled(delays):
    points = {(i, j): walk_changes(delays) for i in range(3) for j in range(3)}
    leakage = {state: 1e-12 for state in range(4)}
    return record.assemble(XOR, corners.find("tt_025C_1v80"), SMALL, points, leakage, 1.0)


def arc(found, pin, edge):
    return next(item for item in found["arcs"] if item["pin"] == pin)[edge]


@pytest.mark.parametrize("slow_side", [0, 1])
def test_arc_takes_the_slowest_side_state_in_either_order(slow_side):
    delays = {("A", slow_side): 300e-12, ("A", 1 - slow_side): 100e-12, ("B", 0): 50e-12, ("B", 1): 60e-12}
    found = assembled(delays)
    for edge in ("rise", "fall"):
        assert arc(found, "A", edge)["delay_ns"][1][1] == pytest.approx(0.3)
        assert arc(found, "A", edge)["slew_ns"][1][1] == pytest.approx(0.15)
        assert arc(found, "B", edge)["delay_ns"][1][1] == pytest.approx(0.06)
    assert next(item for item in found["arcs"] if item["pin"] == "A")["sense"] == "non_unate"


def test_power_is_kept_by_side_state():
    found = assembled({("A", 0): 1e-10, ("A", 1): 1e-10, ("B", 0): 1e-10, ("B", 1): 1e-10})
    whens = sorted((entry["pin"], entry["when"]) for entry in found["output_power"])
    assert whens == [("A", "!B"), ("A", "B"), ("B", "!A"), ("B", "A")]


def test_missing_grid_point_fails():
    delays = {("A", 0): 1e-10, ("A", 1): 1e-10, ("B", 0): 1e-10, ("B", 1): 1e-10}
    points = {(i, j): walk_changes(delays) for i in range(3) for j in range(3) if (i, j) != (2, 2)}
    with pytest.raises(CellError, match=r"\(2, 2\)"):
        record.assemble(XOR, corners.find("tt_025C_1v80"), SMALL, points, {s: 0.0 for s in range(4)}, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_simulated_extremes_in_either_order(order):
    slow, fast = Change(0, 1, {"A": 1}), Change(1, 0, {"A": 0})
    slow.outputs = {"Y": {"edge": "fall", "delay": 2e-10, "slew": 1e-10}}
    fast.outputs = {"Y": {"edge": "fall", "delay": 1e-10, "slew": 1e-10}}
    assert cases.extremes([slow, fast][::order]) == {("Y", "fall"): ((0, 1, 2e-10), (1, 0, 1e-10))}


def test_ten_to_ninety_of_a_straight_ramp():
    time = np.linspace(0, 1e-9, 1001)
    value = np.clip((time - 0.2e-9) / 0.5e-9, 0, 1) * VDD
    assert measure.edge(time, value, VDD, True, 0, 1e-9, points=(0.1, 0.9))[1] == pytest.approx(0.4e-9, rel=1e-6)


def test_case_pass_delay_matches_the_grid_session(built, tmp_path):
    # Two sessions of INV_1 at the datasheet point; a swapped edge or a factor of 2 shows at once.
    cell = bench.Cell.from_netlist("INV_1", built / "spice" / "INV_1.spice", ("A",), ("Y",), {"Y": "!A"})
    corner, found = corners.find("tt_025C_1v80"), grid.grid(1, 5)
    changes, _ = sessions.case_session(cell, corner, *found.datasheet, tmp_path / "cases", leakage=False)
    points = sessions.grid_session(cell, corner, found, [found.middle[0]], tmp_path / "grid")
    row = points[found.middle]
    for edge in ("rise", "fall"):
        case = next(change.outputs["Y"] for change in changes if change.outputs["Y"]["edge"] == edge)
        grid_change = next(change.outputs["Y"] for change in row if change.outputs["Y"]["edge"] == edge)
        assert case["delay"] == pytest.approx(grid_change["delay"], rel=0.01)
    rise = next(change.outputs["Y"]["delay"] for change in changes if change.outputs["Y"]["edge"] == "rise")
    fall = next(change.outputs["Y"]["delay"] for change in changes if change.outputs["Y"]["edge"] == "fall")
    assert rise > 1.5 * fall
