# ------------------------------------------------------------------
#  test_record.py : slowest side state, tables and second simulation
# ------------------------------------------------------------------

import numpy as np
import pytest

from totalizer_gen.characterise import bench, cases, corners, grid, measure, record, walks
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


def test_case_pass_delay_matches_the_grid_session(inverter_session):
    # The case pass and the middle slew row of INV_1 in one session, each walk in its own branch
    # of the switch; a swapped edge or a factor of 2 shows at once.
    results, folder, parts = inverter_session
    found = parts["grid"].grid
    assert "alterparam cell=1" in (folder / "session.cir").read_text()
    import json
    timing = json.loads((folder / "timing.json").read_text())
    kinds = {entry["label"]: (entry["kind"], entry["changes"]) for entry in timing["runs"]}
    assert kinds["leakage"] == ("cases", 0) and kinds["INV_1_cases"] == ("cases", 2)
    assert kinds[f"INV_1_s{found.middle[0]}_l0"] == ("grid", 2) and timing["load_s"] > 0
    changes, leakage = results["cases"]
    assert sorted(leakage) == [0, 1] and all(watts > 0 for watts in leakage.values())
    row = results["grid"][found.middle]
    for edge in ("rise", "fall"):
        case = next(change.outputs["Y"] for change in changes if change.outputs["Y"]["edge"] == edge)
        grid_change = next(change.outputs["Y"] for change in row if change.outputs["Y"]["edge"] == edge)
        assert case["delay"] == pytest.approx(grid_change["delay"], rel=0.01)
    rise = next(change.outputs["Y"]["delay"] for change in changes if change.outputs["Y"]["edge"] == "rise")
    fall = next(change.outputs["Y"]["delay"] for change in changes if change.outputs["Y"]["edge"] == "fall")
    assert rise > 1.5 * fall


# ------------------------------------------------------------------
#  Internal power of a two-output cell
# ------------------------------------------------------------------

HALF = bench.Cell("HALF", "none.spice", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"), ("A", "B"),
                  ("COUT", "SUM"), {"COUT": "A&B", "SUM": "A^B"})


def half_changes():
    """Single-input changes of a half adder, each drawing 30 fJ plus 1 fJ for every output that switches."""
    path, found = walks.single_changes(2), []
    for first, second in zip(path, path[1:]):
        old, new = HALF.values(first), HALF.values(second)
        (pin,) = [name for name in old if old[name] != new[name]]
        before, after = HALF.expected(first), HALF.expected(second)
        change = Change(first, second, new, {pin: "rise" if new[pin] else "fall"}, window=2e-9)
        change.outputs = {output: {"edge": "rise" if after[output] else "fall", "delay": 1e-10, "slew": 5e-11}
                          for output in HALF.outputs if before[output] != after[output]}
        change.energy = 30e-15 + 1e-15 * len(change.outputs)
        change.charge = {name: (1e-15 if new[name] else -1e-15) if name == pin else 0.0 for name in ("A", "B")}
        found.append(change)
    return found


def test_tables_of_a_two_output_change_add_up_to_its_internal_energy():
    points = {(i, j): half_changes() for i in range(3) for j in range(3)}
    leakage = {state: 1e-12 * (state + 1) for state in range(4)}
    found = record.assemble(HALF, corners.find("tt_025C_1v80"), SMALL, points, leakage, 1.0)
    load = SMALL.loads[1] * 1e-12
    # A rises with B high: COUT rises and SUM falls
    change = next(item for item in points[(1, 1)] if item.start == 0b01 and item.end == 0b11)
    tables = {entry["output"]: entry for entry in found["output_power"] if entry["pin"] == "A" and entry["when"] == "B"}
    total = (tables["COUT"]["rise_pj"][1][1] + tables["SUM"]["fall_pj"][1][1]) * 1e-12
    expected = change.energy - load * VDD ** 2 - (2e-12 + 4e-12) / 2 * 2e-9
    assert total == pytest.approx(expected, rel=1e-9, abs=0)
    assert tables["COUT"]["rise_pj"][1][1] == pytest.approx(tables["SUM"]["fall_pj"][1][1], rel=1e-9, abs=0)
