# ------------------------------------------------------------------
#  test_sessions.py : sessions of several cells, step rule, accuracy
# ------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from totalizer_gen.characterise import accuracy, bench, grid, sessions, switch
from totalizer_gen.characterise.changes import Change
from totalizer_gen.errors import CellError

TT = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}
INVERTER = {"Y": "!A"}


def inverter(name, netlist):
    return bench.Cell(name, netlist, ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",), INVERTER)


# ------------------------------------------------------------------
#  Decks of several cells
# ------------------------------------------------------------------

def two_benches():
    first = bench.Bench(inverter("INV_1", "a/INV_1.spice"), (0, 1, 0), (bench.Run("INV_1_s0_l0", 1e-11, 1e-15, 3e-9),))
    second = bench.Bench(inverter("INV_2", "b/INV_2.spice"), (0, 1, 0), (bench.Run("INV_2_cases", 1e-10, 2e-15, 3e-9),),
                         leakage=True)
    return first, second


def test_a_deck_of_several_cells_switches_each_into_its_own_branch():
    deck = bench.session_deck(TT, two_benches(), "two")
    lines = deck.splitlines()
    assert lines.index(".if (cell == 0)") < lines.index("Xdut n_a vgnd vgnd vpwr vpwr n_y INV_1") \
        < lines.index(".elseif (cell == 1)") < lines.index(".endif")
    control = lines[lines.index(".control"):]
    first, second = control.index("alterparam cell=0"), control.index("alterparam cell=1")
    assert first < control.index("wrdata INV_1_s0_l0.txt v(n_a) v(n_y) i(vvpwr) i(v_a)") < second
    assert second < control.index("print leakc1_0") < control.index("wrdata INV_2_cases.txt v(n_a) v(n_y) i(vvpwr) i(v_a)")
    assert switch.unset_line() in lines


def test_a_deck_of_one_cell_has_no_switch():
    deck = bench.session_deck(TT, two_benches()[:1], "one")
    assert ".if" not in deck and "alterparam cell" not in deck and switch.unset_line() not in deck


def test_two_runs_of_one_label_are_refused():
    first, second = two_benches()
    twin = bench.Bench(second.cell, second.path, (bench.Run("INV_1_s0_l0", 1e-10, 2e-15, 3e-9),))
    with pytest.raises(CellError, match="share a label"):
        bench.session_deck(TT, [first, twin], "twins")


def test_every_run_is_announced_before_its_transient():
    deck = bench.session_deck(TT, two_benches(), "two")
    lines = deck.splitlines()
    for label, cell in (("INV_1_s0_l0", "INV_1"), ("INV_2_cases", "INV_2")):
        announced = lines.index(f"echo RUN {cell} {label}")
        assert lines[announced + 1].startswith("tran ")


def test_a_failed_session_names_the_run_it_was_in():
    log = "Circuit: x\nRUN INV_1 leakage\nRUN INV_1 INV_1_s0_l0\nRUN FA_1 FA_1_s2_l3\nError: timestep too small\n"
    from totalizer_gen.characterise import ngspice
    assert ngspice.last_run(log) == ", in FA_1 FA_1_s2_l3"
    assert ngspice.last_run("no marks here\n") == ""


# ------------------------------------------------------------------
#  Kit parameters the switch sets
# ------------------------------------------------------------------

def kit_section(process):
    root = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"
    library = root / "sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"no kit model library at {library}")
    text = library.read_text()
    found = re.search(rf"^\.lib {process}\s*$(.*?)^\.endl {process}\s*$", text, re.MULTILINE | re.DOTALL)
    assert found, f"no section {process} in {library}"
    return root, [root / name for name in re.findall(r"^\.include (\S+)", found.group(1), re.MULTILINE)]


def defined(paths):
    names = set()
    for path in paths:
        joined = re.sub(r"\n\+", " ", path.read_text().lower())
        for line in joined.splitlines():
            if line.lstrip().startswith(".param"):
                names.update(re.findall(r"(\w+)\s*=", line))
    return names


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_the_switch_sets_no_parameter_that_the_kit_defines(process):
    _, paths = kit_section(process)
    assert len(paths) > 5
    assert not defined(paths) & set(switch.UNSET)


def test_every_parameter_the_switch_sets_is_named_by_a_kit_model():
    root, paths = kit_section("tt")
    words = set(re.findall(r"\w+", " ".join(path.read_text().lower() for path in paths)))
    assert not [name for name in switch.UNSET if name not in words]


# ------------------------------------------------------------------
#  Step rule and window
# ------------------------------------------------------------------

def test_largest_step_is_a_tenth_of_the_ramp_held_between_its_bounds():
    assert sessions.largest_step(16.7e-12) == pytest.approx(0.99 * sessions.FASTEST_STEP)
    assert sessions.largest_step(717e-12) == pytest.approx(0.99 * 71.7e-12)
    assert sessions.largest_step(2.5e-9) == pytest.approx(0.99 * sessions.LONGEST_STEP)
    assert sessions.largest_step(717e-12, scale=0.1) == pytest.approx(0.099 * 71.7e-12)
    assert sessions.largest_step(16.7e-12, fastest=0, longest=10e-12) == pytest.approx(0.99 * 1.67e-12)


def test_no_grid_ramp_is_a_whole_number_of_the_characterisers_steps():
    for slew in grid.grid().slews:
        ramp = bench.ramp_of(slew * 1e-9)
        ratio = ramp / sessions.largest_step(ramp)
        assert abs(ratio - round(ratio)) > 0.05 or ratio < 1, (slew, ratio)


def test_the_characterisers_sessions_carry_its_tolerances():
    deck = bench.session_deck(TT, two_benches(), "two", options=sessions.OPTIONS)
    assert ".option chgtol=1e-18 trtol=1" in deck.splitlines()
    assert sessions.session.__defaults__ == (sessions.OPTIONS,)


@pytest.mark.parametrize("drive", [1, 2, 4])
def test_the_window_per_load_is_shared_by_the_drive(drive):
    fixed = sessions.step_of(0.01, 0, drive=drive)
    assert sessions.step_of(0.01, 0.04 * drive, drive=drive) - fixed == pytest.approx(4e-9)


def test_grid_runs_use_the_characterisers_step_and_case_runs_too():
    cell = inverter("INV_1", "INV_1.spice")
    found = grid.grid()
    rows = sessions.Part(cell, 1, found, 0).runs()
    assert [run.largest for run in rows] == [pytest.approx(0.99 * sessions.FASTEST_STEP)] * len(found.loads)
    (case,) = sessions.Part(cell, 1, found).runs()
    ramp = bench.ramp_of(found.datasheet[0] * 1e-9)
    assert case.label == "INV_1_cases" and case.largest == pytest.approx(0.99 * ramp / 10)


# ------------------------------------------------------------------
#  Sharing parts among sessions
# ------------------------------------------------------------------

class Costed:
    def __init__(self, name, cost):
        self.name, self._cost = name, cost

    def cost(self):
        return self._cost


@pytest.mark.parametrize("costs", [(9, 1, 1, 1, 8), (1, 8, 1, 9, 1)])
def test_parts_are_shared_by_cost_whatever_their_order(costs):
    bins = sessions.share([Costed(str(number), cost) for number, cost in enumerate(costs)], 2)
    totals = sorted(sum(part.cost() for part in found) for found in bins)
    assert totals == [10, 10]


def test_no_session_is_left_empty():
    assert len(sessions.share([Costed("a", 1)], 4)) == 1


# ------------------------------------------------------------------
#  Accuracy of two runs
# ------------------------------------------------------------------

def change(delay, slew, energy, edge="rise"):
    found = Change(0, 1, {"A": 1}, {"A": "rise"}, {"Y": {"edge": edge, "delay": delay, "slew": slew}}, energy,
                   {"A": 0.0}, 1e-9)
    return found


LEAK = {0: 0.0, 1: 0.0}


def compared(mine, theirs):
    return accuracy.compare({(0, 0): [mine]}, {(0, 0): [theirs]}, [0.0], 1.8, LEAK, "test")


@pytest.mark.parametrize("what, under, over", [
    ("delay", (50.9e-12, 40e-12, 1e-15), (51.1e-12, 40e-12, 1e-15)),           # 1 ps floor on 50 ps
    ("delay", (505e-12, 40e-12, 1e-15), (505.1e-12 + 1e-15, 40e-12, 1e-15)),  # 1 % of 500 ps
    ("slew", (50e-12, 40.99e-12, 1e-15), (50e-12, 41.01e-12, 1e-15)),
    ("energy", (50e-12, 40e-12, 1.0099e-15), (50e-12, 40e-12, 1.0101e-15)),
])
def test_a_difference_just_inside_each_limit_passes_and_just_past_it_fails(what, under, over):
    reference = change(50e-12 if what != "delay" or under[0] < 100e-12 else 500e-12, 40e-12, 1e-15)
    assert compared(change(*under), reference)[what].passed
    assert not compared(change(*over), reference)[what].passed


def test_the_worst_is_kept_whichever_comes_first():
    small, large = change(50.5e-12, 40e-12, 1e-15), change(53e-12, 40e-12, 1e-15)
    reference = change(50e-12, 40e-12, 1e-15)
    for order in ((small, large), (large, small)):
        worst = accuracy.compare({(0, 0): list(order)}, {(0, 0): [reference, reference]}, [0.0], 1.8, LEAK, "t")
        assert worst["delay"].difference == pytest.approx(3e-12)
        assert "change 1" in worst["delay"].where if order[1] is large else "change 0" in worst["delay"].where


def test_merge_keeps_the_greater_ratio_in_both_orders():
    low = {"delay": accuracy.Worst("delay", 1e-12, 2e-12, "low")}
    high = {"delay": accuracy.Worst("delay", 3e-12, 2e-12, "high")}
    assert accuracy.merge([low, high])["delay"].where == "high"
    assert accuracy.merge([high, low])["delay"].where == "high"


def test_a_point_missing_from_the_run_under_test_fails():
    reference = change(50e-12, 40e-12, 1e-15)
    with pytest.raises(CellError, match="missing"):
        accuracy.compare({}, {(0, 0): [reference]}, [0.0], 1.8, LEAK, "test")


def test_runs_of_different_changes_fail():
    reference = change(50e-12, 40e-12, 1e-15)
    other = change(50e-12, 40e-12, 1e-15)
    other.end = 0
    with pytest.raises(CellError, match="same changes"):
        compared(other, reference)
    with pytest.raises(CellError, match="no grid point"):
        accuracy.compare({(0, 0): [other]}, {}, [0.0], 1.8, LEAK, "test")
