# ------------------------------------------------------------------
#  test_energy_check.py : states, edges, tolerance and bad input
# ------------------------------------------------------------------

import pytest

from totalizer_gen import energy_check
from totalizer_gen.energy_check import Check
from totalizer_gen.errors import CellError


def check(output="Y", when="", edge="rise", functions=None, inputs=("A",), pin="A"):
    functions = functions or {"Y": "(!A)"}
    return Check(0, "INV_2", pin, output, when, edge, 0.12247, 0.0044721, 0.001, inputs, tuple(functions),
                 (*inputs, "VGND", "VNB", "VPB", "VPWR", *functions), functions, {})


# ------------------------------------------------------------------
#  Tolerance
# ------------------------------------------------------------------

@pytest.mark.parametrize("table, good", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)],
                         ids=["high_inside", "high_past", "low_inside", "low_past"])
def test_five_percent_either_way(table, good):
    error, passed = energy_check.compare(table, 1.0)
    assert passed is good
    assert error == pytest.approx(table - 1.0)


def test_halved_table_fails():
    assert energy_check.compare(0.5, 1.0)[1] is False


def test_negative_energy_is_compared_by_its_size():
    assert energy_check.compare(-0.96, -1.0)[1] is True
    assert energy_check.compare(-1.06, -1.0)[1] is False


def test_simulated_zero_can_not_be_compared():
    with pytest.raises(CellError, match="zero"):
        energy_check.compare(0.0, 0.0)


# ------------------------------------------------------------------
#  Walk of the characteriser
# ------------------------------------------------------------------

@pytest.mark.parametrize("side, edge", [("B", "rise"), ("!B", "rise"), ("B", "fall"), ("!B", "fall")])
def test_each_change_sits_where_the_characterisers_walk_makes_it(side, edge):
    from totalizer_gen.characterise import walks
    found = check(when=side, edge=edge, functions={"Y": "(A^B)"}, inputs=("A", "B"))
    start, end = energy_check.states(found)
    path = walks.single_changes(2)
    index = energy_check.place(found)
    assert (path[index], path[index + 1]) == (walks.vector(start.values()), walks.vector(end.values()))


def test_the_walk_circuit_steps_each_input_one_window_apart():
    from totalizer_gen.characterise import bench
    found = check()
    text = energy_check.circuit(3, found, 1.8, None)
    span, ramp = energy_check.window(found), bench.ramp_of(found.slew * 1e-9)
    first, second = bench.LEAD, bench.LEAD + span
    wave = (f"pwl(0.000000e+00 0 {first:.6e} 0 {first + ramp:.6e} 1.8 "
            f"{second:.6e} 1.8 {second + ramp:.6e} 0)")
    assert f"Va {bench.node('A')} 0 {wave}" in text
    assert text.startswith("* walk 3: INV_2") and ".subckt walk3" in text


def test_the_walk_holds_each_change_as_long_as_the_characteriser_does():
    from dataclasses import replace
    from totalizer_gen.characterise import bench, grid, sessions
    found = check()
    cell = bench.Cell("INV_2", "INV_2.spice", found.ports, found.inputs, found.outputs, found.functions)
    cells_grid = grid.grid(2)
    row, column = cells_grid.middle
    slew, load = cells_grid.datasheet
    runs = sessions.Part(cell, 2, cells_grid, row).runs()
    assert energy_check.window(replace(found, slew=slew, load=load)) == pytest.approx(runs[column].step)


# ------------------------------------------------------------------
#  Internal energy by the characteriser's rule
# ------------------------------------------------------------------

def test_the_checks_internal_energy_follows_the_characterisers_rule():
    # Unequal leakages in the two states, so a sum in place of their mean moves the result by a third.
    import numpy as np
    from totalizer_gen.characterise import bench, power
    from totalizer_gen.characterise.changes import Change
    from dataclasses import replace
    found = replace(check(edge="fall"), leakage={"!A": 1e-6, "A": 3e-6})
    span, vdd, supplied = energy_check.window(found), 1.8, 20e-15
    begin = bench.LEAD + energy_check.place(found) * span
    time = np.array([0.0, begin, begin + span, begin + 2 * span])
    drawn = supplied / span
    table = {"time": list(time), "i(v.xwalk0.vvpwr)": [0.0, -drawn / vdd, -drawn / vdd, 0.0],
             "v(xwalk0.n_y)": [vdd, vdd, 0.0, 0.0]}
    measured = energy_check.simulated(found, table, vdd, 0)
    change = Change(0, 1, {"A": 1}, {"A": "rise"}, {"Y": {"edge": "fall", "delay": 0.0, "slew": 0.0}},
                    supplied, {}, span)
    expected = power.internal(change, found.load * 1e-12, vdd, {0: 1e-6, 1: 3e-6}) * 1e12
    assert measured == pytest.approx(expected, rel=1e-9)
    assert measured == pytest.approx((supplied - 2e-6 * span) * 1e12, rel=1e-9)


def test_a_check_with_an_input_its_state_leaves_unset_fails_before_its_walk():
    found = check(inputs=("A", "B"), when="B", functions={"Y": "(A^B)"})
    broken = Check(*[getattr(found, field) for field in found.__dataclass_fields__][:9], ("A", "B", "C"),
                   *[getattr(found, field) for field in found.__dataclass_fields__][10:])
    with pytest.raises(CellError, match="unset"):
        energy_check.place(broken)


# ------------------------------------------------------------------
#  Change of each table
# ------------------------------------------------------------------

@pytest.mark.parametrize("edge, pin_edge", [("rise", "fall"), ("fall", "rise")])
def test_inverter_output_edge_comes_from_the_opposite_input_edge(edge, pin_edge):
    assert energy_check.input_edge(check(edge=edge)) == pin_edge


@pytest.mark.parametrize("side, edge, pin_edge", [("B", "rise", "fall"), ("!B", "rise", "rise"),
                                                  ("B", "fall", "rise"), ("!B", "fall", "fall")])
def test_xor_edge_follows_the_side_state(side, edge, pin_edge):
    found = check(when=side, edge=edge, functions={"Y": "(A^B)"}, inputs=("A", "B"))
    assert energy_check.input_edge(found) == pin_edge
    start, end = energy_check.states(found)
    assert start["B"] == end["B"] == (0 if side.startswith("!") else 1)
    assert (start["A"], end["A"]) == ((0, 1) if pin_edge == "rise" else (1, 0))


def test_input_table_switches_its_own_pin():
    found = check(output="", when="!B", edge="fall", functions={"Y": "(A&B)"}, inputs=("A", "B"))
    assert energy_check.states(found) == ({"A": 1, "B": 0}, {"A": 0, "B": 0})


def test_when_naming_no_input_fails():
    with pytest.raises(CellError, match="no side input"):
        energy_check.states(check(when="C", functions={"Y": "(A^B)"}, inputs=("A", "B")))


def test_when_leaving_a_side_input_unset_fails():
    with pytest.raises(CellError, match="unset"):
        energy_check.states(check(when="", functions={"Y": "(A^B)"}, inputs=("A", "B")))


def test_output_that_does_not_follow_the_pin_fails():
    with pytest.raises(CellError, match="does not follow"):
        energy_check.input_edge(check(when="!B", functions={"Y": "(A&B)"}, inputs=("A", "B")))


# ------------------------------------------------------------------
#  Liberty files
# ------------------------------------------------------------------

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CellError, match="cannot be read"):
        energy_check.checks_of(tmp_path / "totalizer__tt_025C_1v80.lib", tmp_path)


def test_liberty_without_power_tables_fails(cases, tmp_path):
    with pytest.raises(CellError, match="no internal-power table"):
        energy_check.checks_of(cases / "liberty_good.lib", tmp_path)


def test_garbled_liberty_fails(cases, tmp_path):
    with pytest.raises(CellError, match="liberty_garbled_number"):
        energy_check.checks_of(cases / "liberty_garbled_number.lib", tmp_path)


# ------------------------------------------------------------------
#  Points checked
# ------------------------------------------------------------------

def test_each_table_is_checked_at_its_datasheet_point_and_at_the_lightest_load():
    two = {"index_1": [0.01, 0.12, 1.5], "index_2": [0.0005, 0.0045, 0.04]}
    one = {"index_1": [0.01, 0.12, 1.5], "index_2": None}
    assert energy_check.points_of(two) == [(1, 1), (1, 0)]
    assert energy_check.points_of(one) == [(1, None), (2, None)]


def test_the_check_simulates_at_the_characterisers_tolerances(monkeypatch, tmp_path):
    from totalizer_gen.characterise import corners, sessions
    decks = []

    def run(deck, folder, label, done):
        decks.append(deck)

    monkeypatch.setattr(energy_check.ngspice, "run", run)
    monkeypatch.setattr(energy_check.ngspice, "read_table", lambda path: {})
    corner = corners.find("tt_025C_1v80")
    energy_check.session([check()], corner, tmp_path / "tt", tmp_path)
    assert len(decks) == 1 and all(option in decks[0].splitlines() for option in sessions.OPTIONS)
