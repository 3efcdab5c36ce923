# ------------------------------------------------------------------
#  test_cases.py : worst and best picks, and the lab comparison
# ------------------------------------------------------------------

import pytest

from totalizer_gen import lab, sizing
from totalizer_gen.characterise import bench, cases
from totalizer_gen.characterise.cases import Network
from totalizer_gen.characterise.measure import MeasureError

AOI21_DEVICES = sizing.size(lab.AOI21, 5, unit=lab.UNIT, drawn=False)

# The lab's networks (section P2(a)) and patterns (section L2), vectors as ABC
LAB = {
    ("fall", "worst"): (["B-C"], ("001", "011")),
    ("fall", "best"): (["A | B-C"], ("000", "111")),
    ("rise", "worst"): (["A-B", "A-C"], ("011", "001")),
    ("rise", "best"): (["A-(B | C)"], ("100", "000")),
}


# ------------------------------------------------------------------
#  Picker
# ------------------------------------------------------------------

HIGH, LOW = Network("high", 2.0, 1), Network("low", 1.0, 1)


@pytest.mark.parametrize("order", [[HIGH, LOW], [LOW, HIGH]], ids=["high_first", "low_first"])
def test_worst_is_highest_and_best_lowest_in_either_order(order):
    assert cases.choose(order, "worst") == [HIGH]
    assert cases.choose(order, "best") == [LOW]


@pytest.mark.parametrize("order", [0, 1])
def test_deeper_series_is_worse_at_a_tie(order):
    shallow, deep = Network("shallow", 1.0, 1), Network("deep", 1.0, 2)
    pair = [shallow, deep][::1 if order else -1]
    assert cases.choose(pair, "worst") == [deep]
    assert cases.choose(pair, "best") == [shallow]


def test_networks_equal_in_resistance_and_depth_are_both_picked():
    first, second = Network("A-B", 1 / 15, 2), Network("A-C", 1 / 15, 2)
    assert cases.choose([second, first], "worst") == [first, second]


def test_resistance_just_past_a_tie_decides():
    close, far = Network("close", 1.0, 2), Network("far", 1.0 + 1e-6, 1)
    assert cases.choose([close, far], "worst") == [far]


def test_no_network_to_pick_from_fails():
    with pytest.raises(Exception, match="no network"):
        cases.choose([], "worst")


# ------------------------------------------------------------------
#  AOI21 networks by the sized widths
# ------------------------------------------------------------------

@pytest.mark.parametrize("vector, edge, name, resistance, depth", [
    (0b011, "fall", "B-C", 1 / 10 + 1 / 10, 2),
    (0b100, "fall", "A", 1 / 5, 1),
    (0b111, "fall", "A | B-C", 1 / 10, 2),
    (0b001, "rise", "A-B", 1 / 30 + 1 / 30, 2),
    (0b000, "rise", "A-(B | C)", 1 / 30 + 1 / 60, 2),
])
def test_aoi21_network_at_end_vector(vector, edge, name, resistance, depth):
    found_edge, network = cases.classify(lab.AOI21, AOI21_DEVICES, "Y", vector)
    assert (found_edge, network.name, network.depth) == (edge, name, depth)
    assert network.resistance == pytest.approx(resistance)


# ------------------------------------------------------------------
#  Lab comparison and the AOI21's case pass, simulated once
# ------------------------------------------------------------------


@pytest.mark.parametrize("key", list(LAB), ids=lambda key: "_".join(key))
def test_aoi21_picks_are_the_labs_networks_and_hold_its_pattern(lab_report, key):
    _, picked = lab_report
    networks, (start, end) = LAB[key]
    pick = next(item for item in picked if (item.edge, item.kind) == key)
    assert [network.name for network in pick.networks] == networks
    changes = [(cases.pattern(first, 3), cases.pattern(second, 3)) for items in pick.changes.values()
               for first, second, _ in items]
    assert (start, end) in changes
    assert all(delay > 0 for items in pick.changes.values() for _, _, delay in items)


def test_lab_report_prints_every_lab_figure_and_the_simulated_extremes(lab_report):
    lines, _ = lab_report
    text = "\n".join(lines)
    for figure in (3906, 2397, 2078, 1092, 4150, 3231):
        assert f"{figure} ps" in text
    assert text.count("simulated slowest") == 2 and text.count("simulated fastest") == 2


# ------------------------------------------------------------------
#  A wrong cell fails its session
# ------------------------------------------------------------------

def test_output_that_does_not_settle_as_the_function_says_fails(inverter_session):
    # INV_1's case pass measured again as if the cell were a buffer
    from totalizer_gen.characterise import ngspice
    from totalizer_gen.characterise.changes import measure_walk
    _, folder, parts = inverter_session
    part = parts["cases"]
    wrong = bench.Cell(part.cell.name, part.cell.netlist, part.cell.ports, ("A",), ("Y",), {"Y": "A"})
    (run,) = part.runs()
    table = ngspice.read_table(folder / f"{run.label}.txt")
    measure_walk(table, part.cell, part.path(), run, 1.8)
    with pytest.raises(MeasureError, match="not settled"):
        measure_walk(table, wrong, part.path(), run, 1.8)
