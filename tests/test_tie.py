# ------------------------------------------------------------------
#  test_tie.py : tie cell figures, fill bench and energy check notes
# ------------------------------------------------------------------

import numpy as np
import pytest

from totalizer_gen import energy_check
from totalizer_gen.characterise import corners, ngspice, static_benches, tie
from totalizer_gen.errors import CellError
from totalizer_gen.topology import function

from conftest import REPOSITORY

CORNER = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}
TIE = function("TIE")

# Loads of the simulated ladder in pF, each output's limit inside a fourfold bracket
LADDER = (0.02, 0.08, 0.32)


def tie_cell(netlist=REPOSITORY / "cells" / "TIE.spice"):
    return tie.Tie.from_netlist("TIE", netlist, TIE.outputs, TIE.logic)


# ------------------------------------------------------------------
#  Load limit
# ------------------------------------------------------------------

# Transitions that bend, so each bracket gives its own answer
LOADS = [0.01, 0.02, 0.04, 0.08]
TIMES = [0.5, 1.0, 1.4, 3.0]


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0], [2, 0, 3, 1]], ids=["rising", "falling", "shuffled"])
def test_limit_is_interpolated_in_the_bracket_around_it(order):
    loads, times = [LOADS[k] for k in order], [TIMES[k] for k in order]
    assert tie.limit_load(loads, times, 1.5) == pytest.approx(0.04 + 0.04 * 0.1 / 1.6)
    assert tie.limit_load(loads, times, 1.2) == pytest.approx(0.02 + 0.02 * 0.2 / 0.4)


def test_limit_on_a_ladder_point_gives_that_load():
    assert tie.limit_load(LOADS, TIMES, 3.0) == pytest.approx(0.08)
    assert tie.limit_load(LOADS, TIMES, 0.5) == pytest.approx(0.01)


@pytest.mark.parametrize("limit", [3.0001, 0.4999], ids=["past the heaviest", "short of the lightest"])
def test_limit_outside_the_ladder_is_not_extrapolated(limit):
    with pytest.raises(CellError, match="do not reach"):
        tie.limit_load(LOADS, TIMES, limit)


@pytest.mark.parametrize("times", [[0.5, 1.4, 1.0, 3.0], [0.5, 1.0, 1.0, 3.0]], ids=["falling", "flat"])
def test_transition_that_does_not_rise_with_load_fails(times):
    with pytest.raises(CellError, match="does not rise"):
        tie.limit_load(LOADS, times, 1.5)


@pytest.mark.parametrize("loads, times", [([0.01], [0.5]), ([0.01, 0.02], [0.5])], ids=["one point", "unequal"])
def test_ladder_too_short_or_unequal_fails(loads, times):
    with pytest.raises(CellError, match="make no ladder"):
        tie.limit_load(loads, times, 1.5)


# ------------------------------------------------------------------
#  Leakage floor
# ------------------------------------------------------------------

FLOOR_W = tie.LEAKAGE_FLOOR * 1.8


@pytest.mark.parametrize("reading", [0.0, 0.99 * FLOOR_W, -0.99 * FLOOR_W])
def test_reading_within_the_floor_gives_the_floor(reading):
    assert tie.leakage(reading, 1.8) == (pytest.approx(FLOOR_W), False)


def test_reading_over_the_floor_is_kept():
    assert tie.leakage(1.01 * FLOOR_W, 1.8) == (pytest.approx(1.01 * FLOOR_W), True)


def test_negative_reading_past_the_floor_fails():
    with pytest.raises(CellError, match="negative leakage"):
        tie.leakage(-1.01 * FLOOR_W, 1.8)


# ------------------------------------------------------------------
#  Cell, deck and readings
# ------------------------------------------------------------------

def test_outputs_hold_their_constants():
    assert {output: tie_cell().level(output) for output in TIE.outputs} == {"HI": 1, "LO": 0}


def test_output_that_follows_an_input_is_refused():
    with pytest.raises(CellError, match="not a constant"):
        tie.level("TIE", "HI", {"HI": "!A"})


@pytest.mark.parametrize("name, match", [("tie_extra_port.spice", "do not match"),
                                         ("tie_missing_output.spice", "do not match"),
                                         ("absent.spice", "no netlist")])
def test_netlist_with_other_ports_or_none_fails(cases, name, match):
    with pytest.raises(CellError, match=match):
        tie_cell(cases / name)


def test_deck_starts_each_output_at_the_other_rail_and_forces_current_away_from_its_rail():
    text = tie.deck(tie_cell(), CORNER, LADDER)
    assert ".ic v(t_hi)=0 v(t_lo)=1.8" in text
    assert "Ir_hi r_hi 0 1e-06" in text and "Ir_lo 0 r_lo 1e-06" in text
    assert text.count("alterparam load=") == len(LADDER)
    drives = [line for line in text.splitlines() if line.startswith("Xdrive_")]
    assert drives == ["Xdrive_hi vgnd vgnd vpwr vpwr t_hi o_hi_lo TIE", "Xdrive_lo vgnd vgnd vpwr vpwr o_lo_hi t_lo TIE"]


REST = "leak = 1e-17\nlevel_hi = 1.8\ndrop_hi = 0.0105\nlevel_lo = 1e-12\ndrop_lo = 0.0023\n"


def test_levels_and_resistances_are_read_from_the_operating_point():
    found, reading = tie.at_rest(tie_cell(), CORNER, REST)
    assert reading == pytest.approx(1e-17)
    assert found["HI"]["resistance_ohm"] == pytest.approx(10500)
    assert found["LO"]["resistance_ohm"] == pytest.approx(2300)


@pytest.mark.parametrize("old, new, match", [("level_hi = 1.8", "level_hi = 1.7", "HI sits at 1.7 V"),
                                             ("level_lo = 1e-12", "level_lo = 0.02", "LO sits at 0.02 V"),
                                             ("drop_lo = 0.0023", "drop_lo = -0.0023", "LO moved"),
                                             ("drop_hi = 0.0105", "drop_hi = 0.01x5", "drop_hi"),
                                             ("leak = 1e-17\n", "", "leak")])
def test_output_off_its_rail_or_a_garbled_or_missing_value_fails(old, new, match):
    with pytest.raises(CellError, match=match):
        tie.at_rest(tie_cell(), CORNER, REST.replace(old, new))


def test_output_that_stops_short_of_eighty_percent_fails(cases, tmp_path):
    (tmp_path / "load0.txt").write_text((cases / "tie_short_wave.txt").read_text())
    with pytest.raises(CellError, match="HI does not rise"):
        tie.transitions(tie_cell(), CORNER, tmp_path, [0.002])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(CellError, match="no waveform"):
        tie.transitions(tie_cell(), CORNER, tmp_path, [0.002])


# ------------------------------------------------------------------
#  Fill bench and sign-off inputs
# ------------------------------------------------------------------

def test_fill_netlist_devices_are_counted(cases):
    name, ports, body = static_benches.subckt(cases / "tie_fill_device.spice")
    assert (name, ports) == ("FILL1", ("VGND", "VPWR"))
    assert [line.split()[0] for line in static_benches.devices(body)] == ["X0"]
    _, _, drawn = static_benches.subckt(REPOSITORY / "cells" / "FILL1.spice")
    assert static_benches.devices(drawn) == []


def test_unclosed_subcircuit_fails(cases):
    with pytest.raises(CellError, match="no whole subcircuit"):
        static_benches.subckt(cases / "tie_fill_open.spice")


SIGNOFF = {"SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25"}


def test_bench_outside_signoff_fails(monkeypatch):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(CellError, match="SIGNOFF_CORNER is not set"):
        static_benches.signoff_inputs("tie")


def test_bench_without_its_netlist_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in {**SIGNOFF, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "no.spice")}.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(CellError, match="one of them is no file"):
        static_benches.signoff_inputs("fill")


def test_bench_with_a_garbled_corner_fails(monkeypatch):
    for name, value in {**SIGNOFF, "SIGNOFF_VDD": "1.8x"}.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(CellError, match="can't read the corner"):
        static_benches.signoff_inputs("tie")


@pytest.mark.parametrize("old, new, match", [("max_capacitance : 0.0575642;", "", "max_capacitance"),
                                             ("max_capacitance : 0.0575642;", "max_capacitance : 0.05x;", "0.05x"),
                                             ('cell ("TIE")', 'cell ("TIE2")', "no cell TIE")])
def test_tie_limits_missing_or_garbled_fail(tmp_path, old, new, match):
    text = LIBERTY.replace(old, new)
    (tmp_path / "tie.lib").write_text(text)
    with pytest.raises(CellError, match=match):
        static_benches.liberty_limits(tmp_path / "tie.lib", "TIE", ("HI", "LO"))


def test_tie_limits_are_read_per_pin(tmp_path):
    (tmp_path / "tie.lib").write_text(LIBERTY)
    limits, leakage = static_benches.liberty_limits(tmp_path / "tie.lib", "TIE", ("HI", "LO"))
    assert limits == {"HI": (pytest.approx(0.0575642), 1.5), "LO": (pytest.approx(0.203039), 1.5)}
    assert leakage == pytest.approx(1.8e-6)


LIBERTY = """library ("tie") {
    cell ("TIE") {
        area : 7.5072;
        cell_leakage_power : 1.8e-06;
        pin ("HI") {
            direction : "output";
            function : "1";
            max_capacitance : 0.0575642;
            max_transition : 1.5;
        }
        pin ("LO") {
            direction : "output";
            function : "0";
            max_capacitance : 0.203039;
            max_transition : 1.5;
        }
    }
}
"""


# ------------------------------------------------------------------
#  Energy check
# ------------------------------------------------------------------

def test_cells_without_inputs_are_named_and_skipped(cases, tmp_path):
    assert energy_check.inputless(cases / "tie_energy_inputless.lib") == ["TIE", "TAP"]
    with pytest.raises(CellError, match="no internal-power table to check"):
        energy_check.checks_of(cases / "tie_energy_inputless.lib", tmp_path)


def test_cell_with_an_input_but_no_table_fails(cases, tmp_path):
    with pytest.raises(CellError, match="TOY has inputs but no internal-power table"):
        energy_check.checks_of(cases / "tie_energy.lib", tmp_path)


# ------------------------------------------------------------------
#  Simulations at tt: the ladder, then a second session at the limits
# ------------------------------------------------------------------

def iv_lines(cell):
    """An own copy of the cell whose outputs are swept by sources, and the sweeps."""
    nodes = {output: f"s_{output.lower()}" for output in cell.outputs}
    circuit = [tie.instance(cell, "Xswept", nodes)] + [f"Vs_{output.lower()} s_{output.lower()} 0 0" for output in cell.outputs]
    control = []
    for output in cell.outputs:
        control += [f"dc Vs_{output.lower()} 0 {CORNER['vdd']} 0.001", f"wrdata iv_{output.lower()}.txt i(vs_{output.lower()})"]
    return circuit, control


def tie_sessions(folder):
    """The ladder's figures, and a second session: transients at each output's limit and
    the DC current of each output swept over the rails. conftest starts it in the background
    as the fixture tie_runs."""
    cell, corner = tie_cell(), corners.find("tt_025C_1v80", REPOSITORY / "signoff" / "totalizer.limits.toml")
    first, second = folder / "ladder", folder / "limits"
    first.mkdir()
    second.mkdir()
    drive, _ = tie.session(cell, corner, first, LADDER)
    log = (first / "tie.log").read_text()
    limits = [drive[output]["max_capacitance_pf"] for output in cell.outputs]
    circuit, control = iv_lines(cell)
    text = tie.deck(cell, corner, limits)
    text = text.replace(".control\n", "\n".join(circuit) + "\n.control\n", 1)
    text = text.replace(f"echo {tie.DONE}\n", "\n".join(control) + f"\necho {tie.DONE}\n", 1)
    ngspice.run(text, second, "tie", tie.DONE)
    return cell, corner, drive, log, limits, tie.transitions(cell, corner, second, limits), second


def sweep(folder, output):
    """(volts, amps) of an output's DC sweep, as wrdata wrote it."""
    path = folder / f"iv_{output.lower()}.txt"
    header = path.read_text().splitlines()[0].split()
    assert header == ["v-sweep", f"i(vs_{output.lower()})"]
    volts, amps = np.loadtxt(path, skiprows=1, unpack=True)
    return volts, np.abs(amps)


def quasi_static(folder, output, load_pf, vdd):
    """20 to 80 % time in ns of a load charged by the output's DC current at each voltage."""
    volts, amps = sweep(folder, output)
    inside = (volts >= 0.2 * vdd) & (volts <= 0.8 * vdd)
    return float(np.trapezoid(load_pf * 1e-12 / amps[inside], volts[inside])) * 1e9


def test_each_limit_gives_the_library_slew_on_a_fresh_run(tie_runs):
    cell, _, _, _, limits, fresh, _ = tie_runs
    for number, output in enumerate(cell.outputs):
        assert fresh[output][number] == pytest.approx(tie.MAX_TRANSITION_NS, rel=0.02)


def test_transition_at_the_limit_is_the_dc_currents_charging_time_slowed_by_the_held_gate(tie_runs):
    # The edge pushes each diode-held gate through the output device's gate-drain capacitance,
    # and the diode restores it only by subthreshold current: on the schematic LOb falls to
    # 1.50 V and HIb rises to 0.17 V. The transient is therefore slower than the charging time
    # by the DC current at the resting gate, by up to 14 % on the schematic. HI and LO differ
    # by 3.5 times, so a swapped edge or a factor of 2 falls far outside.
    cell, corner, _, _, limits, fresh, folder = tie_runs
    for number, output in enumerate(cell.outputs):
        expected = quasi_static(folder, output, limits[number], corner["vdd"])
        print(f"{output}: {fresh[output][number]:.4f} ns at {limits[number] * 1e3:.2f} fF, "
              f"quasi-static {expected:.4f} ns")
        assert 1.0 <= fresh[output][number] / expected <= 1.20


def test_resistance_is_the_swept_current_near_the_rail(tie_runs):
    cell, corner, drive, _, _, _, folder = tie_runs
    vdd = corner["vdd"]
    for output in cell.outputs:
        volts, amps = sweep(folder, output)
        drops = vdd - volts if cell.level(output) else volts
        order = np.argsort(amps[drops < 0.1])
        drop = np.interp(tie.FORCED_CURRENT, amps[drops < 0.1][order], drops[drops < 0.1][order])
        assert drive[output]["resistance_ohm"] == pytest.approx(drop / tie.FORCED_CURRENT, rel=0.01)


def test_leakage_reading_lies_within_the_floor(tie_runs):
    # Every device rests with no voltage across it, so the expected leakage is zero and the reading is rounding.
    *_, log = tie_runs[:4]
    reading = ngspice.read_values(log, ["leak"])["leak"]
    assert abs(reading) < FLOOR_W
