# ------------------------------------------------------------------
#  test_characterise.py : walks, measures, energy split and sessions
# ------------------------------------------------------------------

import numpy as np
import pytest

from totalizer_gen.characterise import bench, grid, logic, measure, ngspice, power, record, walks
from totalizer_gen.characterise.changes import Change
from totalizer_gen.errors import CellError

VDD = 1.8
RC_ENERGY = 10e-15 * VDD ** 2


# ------------------------------------------------------------------
#  Walks
# ------------------------------------------------------------------

@pytest.mark.parametrize("inputs", [1, 2, 3, 5])
def test_single_change_walk_holds_every_one_input_change_once(inputs):
    path = walks.single_changes(inputs)
    pairs = list(zip(path, path[1:]))
    expected = {(v, v ^ (1 << k)) for v in range(1 << inputs) for k in range(inputs)}
    assert len(pairs) == inputs * (1 << inputs) == len(expected)
    assert set(pairs) == expected


def test_all_pairs_walk_holds_every_ordered_pair_once():
    path = walks.all_pairs(3)
    pairs = list(zip(path, path[1:]))
    assert len(pairs) == 56
    assert set(pairs) == {(a, b) for a in range(8) for b in range(8) if a != b}


def test_walk_that_misses_an_edge_is_refused():
    with pytest.raises(CellError, match="misses"):
        walks.eulerian([(0, 1), (1, 0), (1, 2)], 3)


# ------------------------------------------------------------------
#  Grid
# ------------------------------------------------------------------

@pytest.mark.parametrize("size", [5, 7])
def test_datasheet_point_is_a_grid_point_at_the_geometric_middle(size):
    found = grid.grid(2, size)
    assert found.slews[0] == 0.01 and found.slews[-1] == 1.5
    assert found.loads[0] == pytest.approx(0.001) and found.loads[-1] == pytest.approx(0.08)
    assert found.datasheet == (found.slews[size // 2], found.loads[size // 2])
    assert found.datasheet[0] == pytest.approx((0.01 * 1.5) ** 0.5, rel=1e-4)


def test_even_grid_is_refused():
    with pytest.raises(CellError, match="middle"):
        grid.grid(1, 6)


# ------------------------------------------------------------------
#  Functions
# ------------------------------------------------------------------

def test_majority_and_parity_evaluate_over_every_vector():
    carry, total = logic.parse("(A&B)|(A&CIN)|(B&CIN)"), logic.parse("A^B^CIN")
    for vector in range(8):
        values = dict(zip(("A", "B", "CIN"), walks.bits(vector, 3)))
        assert logic.evaluate(carry, values) == (sum(values.values()) >= 2)
        assert logic.evaluate(total, values) == (sum(values.values()) % 2 == 1)


@pytest.mark.parametrize("text", ["A&", "(A|B", "A$B", "A B)"])
def test_garbled_function_is_refused(text):
    with pytest.raises(CellError):
        logic.parse(text)


def test_sense_of_inverter_and_xor():
    inverter = bench.Cell("INV_1", None, (), ("A",), ("Y",), {"Y": "!A"})
    xor = bench.Cell("X", None, (), ("A", "B"), ("Y", "Z"), {"Y": "A^B", "Z": "A&B"})
    assert record.sense(inverter, "A") == {"Y": "negative_unate"}
    assert record.sense(xor, "A") == {"Y": "non_unate", "Z": "positive_unate"}


# ------------------------------------------------------------------
#  Waveform measures
# ------------------------------------------------------------------

def ramp(rising):
    time = np.linspace(0, 1e-9, 1001)
    value = np.clip((time - 0.2e-9) / 0.5e-9, 0, 1) * VDD
    return time, (value if rising else VDD - value)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_of_a_straight_ramp(rising):
    time, value = ramp(rising)
    middle, slew = measure.edge(time, value, VDD, rising, 0, 1e-9)
    assert middle == pytest.approx(0.45e-9, rel=1e-6)
    assert slew == pytest.approx(0.3e-9, rel=1e-6)


def test_edge_that_never_crosses_fails():
    time, value = ramp(True)
    with pytest.raises(measure.MeasureError, match="does not fall"):
        measure.edge(time, value, VDD, False, 0, 1e-9)


def test_window_with_no_samples_fails():
    time, value = ramp(True)
    with pytest.raises(measure.MeasureError, match="fewer than two samples"):
        measure.energy(time, value, 2e-9, 3e-9)


# ------------------------------------------------------------------
#  Energy split
# ------------------------------------------------------------------

def two_output_change():
    change = Change(1, 3, {"A": 1, "B": 1}, {"B": "rise"}, window=2e-9, energy=40e-15)
    change.outputs = {"Y": {"edge": "rise", "delay": 1e-10, "slew": 1e-10},
                      "Z": {"edge": "fall", "delay": 2e-10, "slew": 1e-10}}
    return change


def test_tables_of_one_change_add_up_to_its_internal_energy():
    change, load, leakage = two_output_change(), 5e-15, {1: 2e-12, 3: 4e-12}
    shares = power.split(change, load, VDD, leakage)
    expected = 40e-15 - load * VDD ** 2 - 3e-12 * 2e-9
    assert sum(energy for _, energy in shares.values()) == pytest.approx(expected, rel=1e-12)
    assert shares == {"Y": ("rise", pytest.approx(expected / 2, rel=1e-9, abs=0)), "Z": ("fall", pytest.approx(expected / 2, rel=1e-9, abs=0))}


def test_a_falling_output_is_not_charged_its_load():
    change = two_output_change()
    change.outputs["Y"]["edge"] = "fall"
    shares = power.split(change, 5e-15, VDD, {1: 0.0, 3: 0.0})
    assert sum(energy for _, energy in shares.values()) == pytest.approx(40e-15, rel=1e-9, abs=0)


# ------------------------------------------------------------------
#  Largest transient step
# ------------------------------------------------------------------

def largest_steps(slews):
    cell = bench.Cell("INV_1", "INV_1.spice", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",), {"Y": "!A"})
    runs = [bench.Run(f"s{index}", slew, 1e-15, 5e-9) for index, slew in enumerate(slews)]
    deck = bench.walk_deck(cell, {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25}, [0, 1, 0], runs, "steps")
    steps = [float(line.split()[4]) for line in deck.splitlines() if line.startswith("tran ")]
    return list(zip((run.ramp for run in runs), steps))


def test_no_ramp_is_a_whole_number_of_largest_steps():
    slews = [value * 1e-9 for value in grid.grid().slews] + [0.03e-9, 6e-9]
    found = largest_steps(slews)
    assert len(found) == len(slews)
    for ramp, step in found:
        assert step <= min(ramp / 10, bench.LONGEST_STEP)
        ratio = ramp / step
        assert abs(ratio - round(ratio)) > 0.05, (ramp, step)


# ------------------------------------------------------------------
#  ngspice runs
# ------------------------------------------------------------------

def rc_waves(cases, folder):
    ngspice.run((cases / "rc_energy.cir").read_text(), folder, "rc")
    table = ngspice.read_table(folder / "rc.txt")
    time = np.asarray(table["time"])
    return time, -np.asarray(table["v(in)"]) * np.asarray(table["i(vstep)"])


def test_supply_energy_of_an_rc_rise_is_c_v_squared_and_of_its_fall_nothing(cases, tmp_path):
    # Half of C V^2 would be a stored-energy integral; a swapped window would give the fall's near zero.
    time, supplied = rc_waves(cases, tmp_path)
    rise = measure.energy(time, supplied, 1e-9, 3e-9)
    fall = measure.energy(time, supplied, 3e-9, 5e-9)
    assert rise == pytest.approx(RC_ENERGY, rel=0.02)
    assert abs(fall) < 0.02 * RC_ENERGY


def test_ngspice_error_fails(cases, tmp_path):
    deck = (cases / "rc_energy.cir").read_text().replace("R1    in out 10k", "R1    in out")
    with pytest.raises(ngspice.SimulationError, match="ngspice"):
        ngspice.run(deck, tmp_path, "rc")


def test_session_that_stops_early_fails(cases, tmp_path):
    deck = (cases / "rc_energy.cir").read_text().replace("echo SESSION DONE\n", "")
    with pytest.raises(ngspice.SimulationError, match="stopped before its end"):
        ngspice.run(deck, tmp_path, "rc")


def test_garbled_waveform_line_fails(cases):
    with pytest.raises(ngspice.SimulationError, match="line 3"):
        ngspice.read_table(cases / "garbled_wave.txt")


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no waveform"):
        ngspice.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("printed", ["", "leak0 = 1.2e-12\nleak1 = 3.4x-12\n"], ids=["missing", "garbled"])
def test_printed_value_missing_or_garbled_fails(printed):
    with pytest.raises(ngspice.SimulationError, match="leak1"):
        ngspice.read_values(printed, ["leak0", "leak1"])


# ------------------------------------------------------------------
#  Settle guard
# ------------------------------------------------------------------

def inverter_walk(low):
    """Waveforms of an inverter walked 0, 1, 0 one ns a change, whose output falls to `low`
    of the supply and rises back to the rail."""
    from totalizer_gen.characterise.bench import LEAD, Run
    run = Run("settle", 30e-12, 1e-15, 1e-9)
    time = np.arange(0, LEAD + 2e-9 + 1e-12, 1e-12)
    rise, fall = LEAD, LEAD + run.step
    a = np.clip((time - rise) / run.ramp, 0, 1) - np.clip((time - fall) / run.ramp, 0, 1)
    y = np.where(time < rise + run.ramp / 2, VDD,
                 low * VDD + (1 - low) * VDD * np.exp(-np.clip(time - rise - run.ramp / 2, 0, None) / 50e-12))
    back = time >= fall + run.ramp / 2
    y[back] = VDD - (VDD - low * VDD) * np.exp(-(time[back] - fall - run.ramp / 2) / 50e-12)
    table = {"time": list(time), "v(n_a)": list(a * VDD), "v(n_y)": list(y), "i(vvpwr)": [0.0] * len(time),
             "i(v_a)": [0.0] * len(time)}
    cell = bench.Cell("INV_1", "INV_1.spice", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",), {"Y": "!A"})
    return table, cell, [0, 1, 0], run


def test_an_output_just_inside_the_settle_limit_passes():
    from totalizer_gen.characterise.changes import measure_walk
    found = measure_walk(*inverter_walk(0.049), VDD)
    assert [change.outputs["Y"]["edge"] for change in found] == ["fall", "rise"]


def test_an_output_just_past_the_settle_limit_fails():
    from totalizer_gen.characterise.changes import measure_walk
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure_walk(*inverter_walk(0.051), VDD)


# ------------------------------------------------------------------
#  Crossings between samples
# ------------------------------------------------------------------

def test_a_crossing_of_a_curved_edge_is_found_nearer_by_the_cubic_than_by_a_line():
    # An RC fall from the rail sampled every 10 ps with a 40 ps time constant; the 20 % point
    # lies at 40 ps times ln(5) after the start.
    tau, step = 40e-12, 10e-12
    time = np.arange(0, 400e-12, step)
    wave = VDD * np.exp(-time / tau)
    exact = tau * np.log(5)
    cubic = measure.last_crossing(time, wave, 0.2 * VDD, False, 0, time[-1])
    line = measure.last_crossing(time, wave, 0.2 * VDD, False, 0, time[-1], cubic=False)
    assert abs(cubic - exact) < 0.01e-12 < abs(line - exact)


def test_a_straight_ramp_read_as_a_line_is_exact_at_its_bends():
    time = np.array([0.0, 10e-12, 20e-12, 30e-12, 40e-12])
    wave = np.array([0.0, 0.0, 0.9, 1.8, 1.8])
    assert measure.last_crossing(time, wave, 0.45, True, 0, 40e-12, cubic=False) == pytest.approx(15e-12)
