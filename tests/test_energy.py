# ------------------------------------------------------------------
#  test_energy.py : energy per operation, hand check, study choice
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from totalizer_gen import energy, energy_report, study, topology
from totalizer_gen.characterise.changes import Change
from totalizer_gen.errors import CellError

TT, SS = 1.8, 1.6


def near(value):
    # Figures are femtojoules, far under pytest's default absolute tolerance.
    return pytest.approx(value, rel=1e-9, abs=0)


def change(edges, energy_j, charge, outputs=None):
    found = Change(0, 1, {}, dict(edges), window=2e-9, energy=energy_j)
    found.charge = dict(charge)
    found.outputs = outputs or {}
    return found


# ------------------------------------------------------------------
#  Definition (c)
# ------------------------------------------------------------------

def test_a_rising_input_adds_supply_times_its_charge_and_a_falling_one_nothing():
    rising = change({"A": "rise"}, 20e-15, {"A": 4e-15, "B": 0.0})
    falling = change({"A": "fall"}, 20e-15, {"A": -4e-15, "B": 0.0})
    assert energy.change_energy(rising, TT) == near(20e-15 + TT * 4e-15)
    assert energy.change_energy(falling, TT) == near(20e-15)


def test_inputs_are_charged_at_the_corner_supply():
    # At ss the input term is 1.6 V times the charge; 1.8 V would overstate it by 12.5 %.
    rising = change({"A": "rise", "B": "rise"}, 10e-15, {"A": 3e-15, "B": 5e-15})
    assert energy.change_energy(rising, SS) == near(10e-15 + SS * 8e-15)
    assert energy.change_energy(rising, SS) != near(10e-15 + TT * 8e-15)


def test_per_operation_is_the_mean_of_c_with_a_beside_it():
    changes = [change({"A": "rise"}, 10e-15, {"A": 2e-15}), change({"A": "fall"}, 30e-15, {"A": -2e-15})]
    c, a = energy.per_operation(changes, TT)
    assert c == near((10e-15 + TT * 2e-15 + 30e-15) / 2)
    assert a == near(20e-15)


def test_no_changes_fail():
    with pytest.raises(CellError, match="no changes"):
        energy.per_operation([], TT)


def test_a_rising_input_with_no_charge_fails():
    with pytest.raises(CellError, match="no source charge for A"):
        energy.change_energy(change({"A": "rise"}, 10e-15, {}), TT)


def delayed(pin, delays):
    return change({pin: "rise"}, 1e-15, {pin: 1e-15},
                  {name: {"edge": "rise", "delay": value, "slew": 1e-11} for name, value in delays.items()})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_delay_is_the_slowest_output_of_one_input_changes(order):
    changes = [delayed("A", {"SUM": 100e-12, "COUT": 300e-12}), delayed("B", {"SUM": 200e-12})][::order]
    both = change({"A": "rise", "B": "rise"}, 1e-15, {"A": 0, "B": 0},
                  {"SUM": {"edge": "rise", "delay": 900e-12, "slew": 1e-11}})
    assert energy.worst_delay(changes + [both]) == near(300e-12)


def test_no_switching_output_gives_no_delay():
    with pytest.raises(CellError, match="no delay"):
        energy.worst_delay([delayed("A", {})])


def test_pin_capacitance_is_charge_over_swing_on_rises_only():
    changes = [change({"A": "rise"}, 0, {"A": 3.6e-15}), change({"A": "rise"}, 0, {"A": 1.8e-15}),
               change({"A": "fall"}, 0, {"A": -9e-15})]
    assert energy.pin_capacitance(changes, TT)["A"] == near(1.5e-15)


# ------------------------------------------------------------------
#  Hand calculation
# ------------------------------------------------------------------

def test_hand_figure_weights_each_plate_by_its_move(tmp_path):
    caps = [("SUM", "VGND", 1e-15), ("SUM", "sumb", 1e-15), ("A", "SUM", 1e-15), ("SUM", "VPWR", 5e-15),
            ("SUM", "VPB", 5e-15), ("B", "SUM", 1e-15), ("A", "B", 7e-15)]
    moves = {"SUM": 1, "sumb": -1, "A": 1}
    # load 5 + ground 1 + falling plate 2 + rising plate 0 + supply plates 0 + still plate 1
    assert energy.hand_supply_energy(caps, "SUM", moves, 5e-15, TT) == near(9e-15 * TT ** 2)


def test_a_moving_net_missing_from_the_netlist_fails():
    # SUMb extracted under another name would otherwise weigh 1 where it should weigh 2.
    caps = [("SUM", "VGND", 1e-15), ("SUM", "SUMb", 1e-15)]
    with pytest.raises(CellError, match="no capacitor on sumb"):
        energy.hand_supply_energy(caps, "SUM", {"SUM": 1, "sumb": -1}, 5e-15, TT)


def test_capacitors_of_an_extracted_netlist(cases):
    found = energy.capacitors(cases / "extracted_caps.spice")
    assert found == [("A", "Y", 2e-16), ("Y", "VGND", 1.5e-15)]


@pytest.mark.parametrize("line", ["Cw1 Y VGND", "Cw1 Y VGND 1.5x", "Cw1 Y VGND 1f extra", "Cw1 Y VGND -1e-15"])
def test_garbled_capacitor_line_fails(tmp_path, line):
    path = tmp_path / "bad.spice"
    path.write_text(f".subckt X A Y VGND\nCw0 A Y 2e-16\n{line}\n.ends\n")
    with pytest.raises(CellError, match="line 3"):
        energy.capacitors(path)


def test_missing_netlist_or_one_without_capacitors_fails(tmp_path):
    with pytest.raises(CellError, match="no extracted netlist"):
        energy.capacitors(tmp_path / "none.spice")
    (tmp_path / "bare.spice").write_text(".subckt X A Y\n.ends\n")
    with pytest.raises(CellError, match="no capacitor"):
        energy.capacitors(tmp_path / "bare.spice")


@pytest.mark.parametrize("simulated, passed", [(0.999, False), (1.0, True), (1.2, True), (1.201, False),
                                               (2.0, False), (0.5, False)])
def test_hand_band_edges_and_a_factor_of_two(simulated, passed):
    assert energy.hand_verdict(simulated, 1.0)[0] is passed


@pytest.mark.parametrize("simulated, reverse, passed", [(1.1, 1.42, True), (1.1, 1.2, False), (1.1, 1.201, True),
                                                        (1.42, 1.1, False), (1.1, 0.5, True)])
def test_the_reverse_change_must_fall_outside_the_band(simulated, reverse, passed):
    # A check that passes both edges could not tell a swapped edge from the right one.
    assert energy.hand_judged(simulated, reverse, 1.0)[0] is passed


@pytest.mark.parametrize("name, low, high", [("FA_2", 1.1, 1.4), ("FA_4", 1.05, 1.5)])
def test_each_drive_band_passes_at_its_edges_and_fails_just_past_them(name, low, high):
    for ratio, passed in ((low - 0.001, False), (low, True), (high, True), (high + 0.001, False)):
        assert energy_report.judged(name, 5e-15, ratio * 1e-15, 3.5e-15, 1e-15).passed is passed
    assert energy.hand_band("FA_1") == (1.0, 1.2)


# Ratios and reverse ratios of the energy report run of 2026-12-21 18:02 UTC
RUN_RATIOS = [("FA_2", 5e-15, 1.277, 4.237), ("FA_2", 10e-15, 1.150, 2.196),
              ("FA_4", 5e-15, 1.320, 7.699), ("FA_4", 20e-15, 1.097, 2.045)]


@pytest.mark.parametrize("name, load, ratio, reverse", RUN_RATIOS)
def test_the_runs_ratios_pass_and_a_factor_of_two_or_a_swapped_edge_does_not(name, load, ratio, reverse):
    judge = lambda simulated, back: energy_report.judged(name, load, simulated * 1e-15, back * 1e-15, 1e-15).passed
    assert judge(ratio, reverse)
    assert not judge(ratio * 2, reverse) and not judge(ratio / 2, reverse)
    assert not judge(reverse, ratio)


# ------------------------------------------------------------------
#  Study choice
# ------------------------------------------------------------------

ROWS = [study.Row("FA_1_T42_K3", 40e-15, 650e-12), study.Row("FA_1_T63_K3", 42e-15, 580e-12),
        study.Row("FA_1_T63_K2", 45e-15, 560e-12)]


@pytest.mark.parametrize("order", [1, -1])
def test_least_energy_within_the_delay_limit(order):
    assert study.choose(ROWS[::order], 600e-12).name == "FA_1_T63_K3"
    assert study.choose(ROWS[::order], 700e-12).name == "FA_1_T42_K3"


def test_a_delay_at_the_limit_fits_and_one_just_past_does_not():
    assert study.choose(ROWS, 650e-12).name == "FA_1_T42_K3"
    assert study.choose(ROWS, 649.9e-12).name == "FA_1_T63_K3"


@pytest.mark.parametrize("order", [1, -1])
def test_equal_energies_go_to_the_faster(order):
    rows = [study.Row("FA_1_T42_K2", 40e-15, 500e-12), study.Row("FA_1_I42_K2", 40e-15, 450e-12)][::order]
    assert study.choose(rows, 600e-12).name == "FA_1_I42_K2"


def test_no_candidate_within_the_limit_or_none_at_all_fails():
    with pytest.raises(CellError, match="FA_1_T63_K2, takes 560 ps"):
        study.choose(ROWS, 500e-12)
    with pytest.raises(CellError, match="no measured candidate"):
        study.choose([], 600e-12)


def test_a_row_with_no_energy_fails():
    with pytest.raises(CellError, match="positive"):
        study.choose([study.Row("FA_1_T42_K3", 0.0, 500e-12)], 600e-12)


def test_candidate_names_are_unique_and_found():
    names = [candidate.name for candidate in study.candidates()]
    assert len(names) == len(set(names)) == 12
    assert study.find("FA_1_I63_K3") == study.Candidate("inputs_next", 630, study.Fraction(1, 3))
    with pytest.raises(CellError, match="no candidate"):
        study.find("FA_1_T42_K4")


# ------------------------------------------------------------------
#  Targets
# ------------------------------------------------------------------

def made(value, load=energy.LOAD):
    return energy.Figures("x", "tt_025C_1v80", "", value, value, 1e-10, {}, 56, load)


def figures(mine, spice, extracted):
    return {("FA_1", "tt_025C_1v80", "extracted", energy.LOAD): made(mine),
            ("fa_1", "tt_025C_1v80", "kit SPICE", energy.LOAD): made(spice),
            ("fa_1", "tt_025C_1v80", "extracted", energy.LOAD): made(extracted)}


def every_kit_row(found):
    """`found` with the rows of table 10 that it lacks, each copied from fa_1 at tt and 5 fF."""
    for name, corner in energy_report.KIT_ROWS:
        for load in energy_report.loads(name):
            for source in ("kit SPICE", "extracted"):
                found.setdefault((name, corner, source, load), found[("fa_1", "tt_025C_1v80", source, energy.LOAD)])
    return found


def test_a_ratio_just_over_the_target_is_a_miss():
    found = energy_report.misses(figures(29.3e-15, 29.2e-15, 40e-15))
    assert any("over the target" in line for line in found)


def test_a_margin_just_under_five_percent_is_a_miss_and_one_over_is_not():
    assert any("F6" in line for line in energy_report.misses(figures(27.8e-15, 29.2e-15, 40e-15)))
    assert energy_report.misses(figures(27.7e-15, 29.2e-15, 40e-15)) == []


def test_the_report_states_each_cells_route_and_sizing_and_none_for_an_unreported_one():
    found = every_kit_row(figures(44e-15, 29.2e-15, 45e-15))
    chosen = [("FA_1", "own", "FA_1_T63_K3 by the study's second round"), ("HA_1", "own", "")]
    lines = energy_report.report(found, {"FA_1": ("FA", "x.spice")}, None, "now", chosen)
    assert "- FA_1, route own: FA_1_T63_K3 by the study's second round" in lines
    assert not any(line.startswith("- HA_1") for line in lines)


MINE = {"FA_1": ("FA", "x.spice"), "FA_2": ("FA", "x.spice"), "FA_4": ("FA", "x.spice")}


def driven(ratio_2, ratio_4, kit=30e-15):
    """FA_1 on its target, and FA_2 and FA_4 at both loads at the ratios given over both forms of their kit cells."""
    found = every_kit_row(figures(27e-15, 30e-15, 40e-15))
    for name, ratio in (("FA_2", ratio_2), ("FA_4", ratio_4)):
        for load in energy_report.loads(name):
            for source in ("kit SPICE", "extracted"):
                found[(name.lower(), "tt_025C_1v80", source, load)] = made(kit * load / energy.LOAD, load)
            found[(name, "tt_025C_1v80", "extracted", load)] = made(ratio * kit * load / energy.LOAD, load)
    return found


def test_drive_loads_are_the_report_load_and_the_drive_times_it():
    assert energy_report.loads("FA_2") == (near(5e-15), near(10e-15))
    assert energy_report.loads("fa_4") == (near(5e-15), near(20e-15))
    assert energy_report.loads("FA_1") == energy_report.loads("ha_1") == (energy.LOAD,)


@pytest.mark.parametrize("name, drive", [("FA_4", 4), ("fa_2", 2), ("CMPR42_1", 1)])
def test_the_drive_is_read_from_the_end_of_the_name(name, drive):
    assert topology.drive_of(name) == drive


@pytest.mark.parametrize("name", ["FA", "FA_", "FA_x", "FA_0", "_4"])
def test_a_name_that_does_not_end_in_a_drive_fails(name):
    with pytest.raises(CellError, match="does not end in its drive"):
        topology.drive_of(name)


@pytest.mark.parametrize("ratio_2, ratio_4", [(0.9, 1.1), (1.1, 0.9)])
def test_the_report_prints_drive_rows_at_both_loads_and_their_margins_and_misses(ratio_2, ratio_4):
    lines = energy_report.report(driven(ratio_2, ratio_4), MINE, [], "now")
    for name, kit, load in (("FA_2", "fa_2", 10), ("FA_4", "fa_4", 20)):
        for size in (5, load):
            assert any(line.startswith(f"| {kit} | tt_025C_1v80 | {size} | ") for line in lines)
            assert any(line.startswith(f"| {name} | tt_025C_1v80 | {size} | ") for line in lines)
    verdict = {0.9: "margin", 1.1: "miss"}
    for name, ratio, load in (("FA_2", ratio_2, 10), ("FA_4", ratio_4, 20)):
        for size in (5, load):
            found = [line for line in lines if line.startswith(f"{verdict[ratio]}: {name} at {size} fF ")]
            assert len(found) == 2 and all(f"draws {ratio:.3f} times" in line for line in found)
    assert energy_report.misses(driven(ratio_2, ratio_4)) == []
    assert "Every target of FA_1 is met." in lines


@pytest.mark.parametrize("ratio, verdict", [(1.001, "miss"), (1.0, "margin"), (0.999, "margin")])
def test_a_drive_ratio_just_over_1_is_a_miss(ratio, verdict):
    lines = energy_report.drive_lines(driven(ratio, 0.5), {"FA_2": MINE["FA_2"]})
    assert len(lines) == 4 and all(line.startswith(f"{verdict}: FA_2 ") for line in lines)


@pytest.mark.parametrize("key", [("FA_2", "tt_025C_1v80", "extracted", 10e-15),
                                 ("fa_4", "tt_025C_1v80", "kit SPICE", 20e-15)])
def test_a_built_drive_cell_or_kit_cell_missing_a_load_fails(key):
    found = driven(0.9, 1.1)
    del found[key]
    with pytest.raises(CellError, match=f"{key[0]}.* at tt_025C_1v80 and {key[3] * 1e15:g} fF"):
        energy_report.report(found, MINE, [], "now")


def test_a_report_without_fa_2_and_fa_4_prints_no_drive_lines():
    mine = {"FA_1": MINE["FA_1"]}
    lines = energy_report.report(every_kit_row(figures(27e-15, 30e-15, 40e-15)), mine, [], "now")
    assert not any(line.startswith(("| FA_2", "| FA_4", "margin", "miss")) for line in lines)
    assert "Not built yet, so not reported: FA_2, FA_4, HA_1, INV_4, BUF_2, CMPR42_1." in lines
    assert "FAILED: the second simulation did not run, since INV_4 is not built." in lines
    assert "## 3. Hand calculation" not in lines


def test_every_adder_is_hand_checked_at_each_of_its_loads():
    items = energy_report.hand_items({**MINE, "HA_1": ("HA", "y.spice")})
    keys = [key for key, *_ in items]
    assert keys == [("FA_1", 5e-15), ("FA_2", 5e-15), ("FA_2", 10e-15), ("FA_4", 5e-15), ("FA_4", 20e-15)]
    assert [item[-1] for item in items] == [load for _, load in keys]
    assert [item[1] for item in items] == [name for name, _ in keys]
    assert energy_report.hand_items({"HA_1": ("HA", "y.spice")}) == []


TT_NAME = "tt_025C_1v80"


def second_of(c, a, rise, fall):
    return energy.Second("INV_4", TT_NAME, energy.LOAD, c, a, {"rise": rise, "fall": fall})


def with_inv_4(found):
    """`found` with INV_4 at 5 fF at 23 fJ (c), 15 fJ (a) and 57.5 ps, and at 20 fF."""
    found[("INV_4", TT_NAME, "extracted", energy.LOAD)] = energy.Figures(
        "INV_4", TT_NAME, "extracted", 23e-15, 15e-15, 57.5e-12, {}, 2)
    found[("INV_4", TT_NAME, "extracted", 20e-15)] = made(50e-15, 20e-15)
    return found


AGREED = second_of(23.1e-15, 14.9e-15, 24.4e-12, 57.6e-12)


@pytest.mark.parametrize("doubled, second", [(None, AGREED), (("FA_4", 20e-15), AGREED), (("FA_2", 5e-15), AGREED),
                                             (None, None), (None, second_of(46e-15, 14.9e-15, 24.4e-12, 57.6e-12))])
def test_the_report_fails_on_a_hand_or_second_check_and_never_on_a_miss(monkeypatch, cells_file, tmp_path,
                                                                       doubled, second):
    ratios = {(name, load): (ratio, reverse) for name, load, ratio, reverse in RUN_RATIOS}
    ratios[("FA_1", energy.LOAD)] = (1.168, 2.059)
    mine = {**MINE, "INV_4": ("INV", "z.spice")}

    def hand_checks(items):
        found = {}
        for key, name, netlist, function_name, load in items:
            ratio, reverse = ratios[(name, load)]
            found[key] = ratio * (2 if (name, load) == doubled else 1) * 1e-15, reverse * 1e-15, 1e-15
        return found

    monkeypatch.setattr(energy_report, "measure_all", lambda *_: (
        with_inv_4(driven(0.9, 1.1)), mine, hand_checks(energy_report.hand_items(mine)), second))
    lines, failed = energy_report.run(cells_file, tmp_path, workers=1)
    assert failed is (doubled is not None or second is not AGREED)
    section = lines[lines.index("## 3. Hand calculation"):lines.index("## 4. Targets")]
    rows = [line for line in section if line.startswith("| FA_")]
    assert [row.split(" | ")[:2] for row in rows] == [["| FA_1", "5"], ["| FA_2", "5"], ["| FA_2", "10"],
                                                      ["| FA_4", "5"], ["| FA_4", "20"]]
    assert [row for row in rows if row.endswith("FAILED |")] == \
        [row for row in rows if doubled and row.startswith(f"| {doubled[0]} | {doubled[1] * 1e15:g} |")]
    assert any(line.startswith("miss: FA_4 at 20 fF") for line in lines)
    checked = lines[lines.index("## 5. Second simulation"):]
    if second is None:
        assert "FAILED: the second simulation did not run." in checked
    else:
        verdicts = [line.rsplit(" | ", 2)[-1] for line in checked if line.startswith("| (")]
        assert verdicts == (["passed |", "passed |"] if second is AGREED else ["FAILED |", "passed |"])
    assert (tmp_path / "report" / "energy.md").read_text().splitlines() == lines


def test_the_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(CellError, match="SIGNOFF_CORNER"):
        energy_report.bench()


def test_stored_placements_are_read_by_name_and_seed(tmp_path):
    (tmp_path / "FA_1_T42_K3.seed4.json").write_text("{}")
    (tmp_path / "FA_1_I63_K1.seed0.json").write_text("{}")
    found = study.stored(tmp_path)
    assert {name: seed for name, (_, seed) in found.items()} == {"FA_1_T42_K3": 4, "FA_1_I63_K1": 0}


@pytest.mark.parametrize("names, message", [
    (["FA_1_T42_K3.json"], "not named"),
    (["FA_1_T42_K3.seed1.json", "FA_1_T42_K3.seed2.json"], "two stored placements"),
    (["FA_1_T42_K5.seed1.json"], "no candidate"),
])
def test_a_misnamed_or_doubled_placement_fails(tmp_path, names, message):
    for name in names:
        (tmp_path / name).write_text("{}")
    with pytest.raises(CellError, match=message):
        study.stored(tmp_path)


# ------------------------------------------------------------------
#  Decks
# ------------------------------------------------------------------

def inverter(cases):
    from totalizer_gen.characterise.bench import Cell
    return Cell.from_netlist("INVX", cases / "extracted_caps.spice", ("A",), ("Y",), {"Y": "!A"})


def test_the_deck_at_ss_drives_supply_and_inputs_at_1v6(cases):
    from totalizer_gen.characterise import corners
    text, path, run = energy.deck(inverter(cases), corners.find("ss_100C_1v60"))
    assert "Vvpwr vpwr 0 1.6" in text and " 1.6 " in text.split("v_a ")[1].splitlines()[0]
    assert "1.8" not in text.split("v_a ")[1].splitlines()[0]
    assert path == [0, 1, 0] and run.load == energy.LOAD and run.step == energy.STEP


def test_a_header_file_takes_the_place_of_the_corner_models(cases, tmp_path):
    from totalizer_gen.characterise import corners
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    text, _, _ = energy.deck(inverter(cases), corners.find("tt_025C_1v80"), header)
    assert f".include {header}" in text and ".lib" not in text


def deck_load(text):
    """(load of the .param line, load of the run's alterparam line) in F, read back from the deck."""
    first = next(line for line in text.splitlines() if line.startswith(".param ramp="))
    run = next(line for line in text.splitlines() if line.startswith("alterparam load="))
    return float(first.split("load=")[1].split()[0]), float(run.split("=")[1])


@pytest.mark.parametrize("load", [10e-15, 20e-15])
def test_the_load_reaches_the_output_capacitor_of_the_deck(cases, load):
    from totalizer_gen.characterise import corners
    corner = corners.find("tt_025C_1v80")
    text, _, run = energy.deck(inverter(cases), corner, load=load)
    assert "Cload_y n_y 0 {load}" in text
    assert deck_load(text) == (near(load), near(load)) and run.load == load
    assert deck_load(energy.deck(inverter(cases), corner)[0]) == (near(energy.LOAD), near(energy.LOAD))


@pytest.mark.parametrize("load", [0.0, -5e-15, float("nan"), "10f", None])
def test_a_load_that_is_no_positive_capacitance_fails(cases, load):
    from totalizer_gen.characterise import corners
    with pytest.raises(CellError, match="positive capacitance"):
        energy.deck(inverter(cases), corners.find("tt_025C_1v80"), load=load)


def test_an_unknown_kit_cell_fails():
    with pytest.raises(CellError, match="no kit cell that the energy bench knows"):
        energy.kit_cell("sky130_fd_sc_hd__mux2_1")


# ------------------------------------------------------------------
#  Cells of one input
# ------------------------------------------------------------------

@pytest.mark.parametrize("kit, output", [("inv_4", "Y"), ("buf_2", "X")])
def test_the_kits_inverter_and_buffer_are_known_by_their_pins(tmp_path, kit, output):
    netlist = tmp_path / f"{kit}.spice"
    netlist.write_text(f".subckt {energy_report.KIT}{kit} A VGND VNB VPB VPWR {output}\n.ends\n")
    cell = energy.kit_cell(energy_report.KIT + kit, netlist)
    assert (cell.inputs, cell.outputs) == (("A",), (output,))
    assert cell.expected(1)[output] == (0 if kit == "inv_4" else 1)


@pytest.mark.parametrize("ratio_inv, ratio_buf", [(0.6, 1.2), (1.2, 0.6)])
def test_the_inverter_and_buffer_are_judged_at_both_loads_over_both_kit_forms(ratio_inv, ratio_buf):
    found = every_kit_row(figures(27e-15, 30e-15, 40e-15))
    for name, ratio in (("INV_4", ratio_inv), ("BUF_2", ratio_buf)):
        for load in energy_report.loads(name):
            for source, kit in (("kit SPICE", 20e-15), ("extracted", 25e-15)):
                found[(name.lower(), TT_NAME, source, load)] = made(kit * load / energy.LOAD, load)
            found[(name, TT_NAME, "extracted", load)] = made(ratio * 20e-15 * load / energy.LOAD, load)
    mine = {"FA_1": MINE["FA_1"], "INV_4": ("INV", "z.spice"), "BUF_2": ("BUF", "w.spice")}
    lines = energy_report.report(found, mine, [], "now")
    for name, ratio, load in (("INV_4", ratio_inv, 20), ("BUF_2", ratio_buf, 10)):
        for size in (5, load):
            assert any(line.startswith(f"| {name} | {TT_NAME} | {size} | ") for line in lines)
            assert any(line.startswith(f"| {name.lower()} | {TT_NAME} | {size} | ") for line in lines)
            spice, extracted = [line for line in lines if line.startswith(("miss", "margin"))
                                and f" {name} at {size} fF " in line]
            assert spice.startswith("miss" if ratio > 1 else "margin") and f"draws {ratio:.3f} times" in spice
            assert extracted.startswith("miss" if ratio * 0.8 > 1 else "margin")
            assert f"draws {ratio * 0.8:.3f} times the kit's extracted" in extracted


# ------------------------------------------------------------------
#  Second simulation
# ------------------------------------------------------------------

# Printed by the deck of INV_4 at tt_025C_1v80 and 5 fF in the report run of 2026-12-21 07:40 UTC
PRINTED = {"supply_rise": 4.16956e-16, "supply_fall": -1.70461e-14, "input_rise": -8.95016e-15,
           "input_fall": 8.95159e-15, "delay_rise": 2.440648e-11, "delay_fall": 5.759920e-11,
           "end_rise": 3.283627e-09, "end_fall": 1.8}


def committed(name, function_name):
    return energy.cell_of(name, Path(__file__).parents[1] / "cells" / f"{name}.spice", function_name)


def test_the_second_figures_by_hand():
    # (c) = (-0.7505 + 30.683 + 1.8 x 8.950) / 2 = 23.02 fJ and (a) = 14.97 fJ, as the report printed
    found = energy.second_figures(PRINTED, committed("INV_4", "INV"), {"name": TT_NAME, "vdd": TT}, energy.LOAD)
    assert found.per_operation == pytest.approx(23.02e-15, abs=0.005e-15)
    assert found.supply_only == pytest.approx(14.97e-15, abs=0.005e-15)
    assert found.worst_delay == PRINTED["delay_fall"]


@pytest.mark.parametrize("rise, fall", [(24e-12, 57e-12), (57e-12, 24e-12)])
def test_the_second_worst_delay_is_the_slower_edge(rise, fall):
    assert second_of(1, 1, rise, fall).worst_delay == 57e-12


@pytest.mark.parametrize("change", [{"delay_fall": float("nan")}, {"end_rise": 0.1}, {"input_rise": 1e-15},
                                    {"delay_rise": -1e-12}, {"supply_fall": None}])
def test_a_garbled_or_missing_second_value_fails(change):
    values = {**PRINTED, **change}
    values = {name: value for name, value in values.items() if value is not None}
    with pytest.raises(CellError, match="INV_4"):
        energy.second_figures(values, committed("INV_4", "INV"), {"name": TT_NAME, "vdd": TT}, energy.LOAD)


def test_the_second_deck_maps_ports_by_name_and_takes_its_load():
    corner = {"name": TT_NAME, "process": "tt", "vdd": TT, "temp": 25}
    text = energy.second_deck(committed("BUF_2", "BUF"), corner, 10e-15)
    assert "Xcell in 0 0 supply supply out BUF_2" in text and "Cload out 0 1e-14" in text
    assert "Vin in 0 pwl(0 0 1e-09 0 1.05e-09 1.8 4e-09 1.8 4.05e-09 0)" in text
    with pytest.raises(CellError, match="one input"):
        energy.second_deck(committed("FA_1", "FA"), corner)
    with pytest.raises(CellError, match="positive capacitance"):
        energy.second_deck(committed("INV_4", "INV"), corner, 0.0)


REPORTED = {("INV_4", TT_NAME, "extracted", energy.LOAD):
            energy.Figures("INV_4", TT_NAME, "extracted", 23e-15, 15e-15, 57.5e-12, {}, 2)}


@pytest.mark.parametrize("ratio, passed", [(0.9799, False), (0.9801, True), (1.0199, True), (1.0201, False),
                                           (2.0, False), (0.5, False)])
def test_each_second_figure_passes_inside_its_band_only(ratio, passed):
    own = second_of(23e-15 / ratio, 15e-15 / ratio, 24e-12, 57.5e-12 / ratio)
    assert [found.passed for found in energy_report.second_compared(REPORTED, own)] == [passed] * 3


def test_a_swapped_edge_fails_the_second_check():
    # The report's worst delay taken from the faster edge, and its (c) charging a falling input
    swapped = {key: energy.Figures("INV_4", TT_NAME, "extracted", 6.9e-15, 15e-15, 24.4e-12, {}, 2)
               for key in REPORTED}
    found = energy_report.second_compared(swapped, second_of(23e-15, 15e-15, 24.4e-12, 57.5e-12))
    assert [row.passed for row in found] == [False, True, False]


@pytest.mark.parametrize("with_inverter", [True, False])
def test_every_session_runs_in_one_pool_largest_first(monkeypatch, tmp_path, with_inverter):
    from types import SimpleNamespace
    from totalizer_gen.characterise import sessions
    counts = {"fa": 3, "ha": 2, "inv": 1, "buf": 1, "FA": 3, "INV": 1}
    stub = lambda name, count: SimpleNamespace(name=name, inputs=tuple("ABC"[:count]))
    mine = {"FA_1": ("FA", "x.spice"), **({"INV_4": ("INV", "y.spice")} if with_inverter else {})}
    monkeypatch.setattr(energy_report, "extract_kit", lambda out: {name: None for name, _ in energy_report.KIT_ROWS})
    monkeypatch.setattr(energy_report, "project_cells", lambda cells_file, out: mine)
    monkeypatch.setattr(energy, "kit_cell", lambda name, netlist: stub(name, counts[name[17:].split("_")[0]]))
    monkeypatch.setattr(energy, "cell_of", lambda name, netlist, function_name: stub(name, counts[function_name]))
    ran = []

    def run_all(jobs, workers):
        ran.extend(jobs)
        results = {"measure_together": lambda items, *_: {key: key[0] for key, *_ in items},
                   "hand_checks": lambda *_: {"hand": 1}, "second_simulation": lambda *_: "second"}
        return [results[function.__name__](*arguments) for function, arguments in jobs]

    monkeypatch.setattr(sessions, "run_all", run_all)
    found, _, checked, second = energy_report.measure_all("cells.toml", tmp_path)
    folders = [next(value.name for value in arguments if isinstance(value, Path)) for _, arguments in ran]
    # FA_1 alone at tt weighs as much as at ss, and keeps its place after the sessions at ss
    small = ["ss_100C_1v60.kit_kit", "ss_100C_1v60.kit_extracted", "ss_100C_1v60.own"]
    small = ["tt_025C_1v80.own", *small] if with_inverter else [*small, "tt_025C_1v80.own"]
    assert folders == ["tt_025C_1v80.kit_kit", "tt_025C_1v80.kit_extracted", *small,
                       "hand", *(["second"] if with_inverter else [])]
    assert checked == {"hand": 1} and second == ("second" if with_inverter else None)
    assert {key[0] for key in found} == {name for name, _ in energy_report.KIT_ROWS} | set(mine)


def test_a_second_check_with_no_report_figure_fails():
    with pytest.raises(CellError, match="INV_4 at tt_025C_1v80 and 5 fF"):
        energy_report.second_compared({}, AGREED)


# ------------------------------------------------------------------
#  Placements of one run
# ------------------------------------------------------------------

def failing_views(*_):
    raise CellError("the route failed")


@pytest.mark.parametrize("fresh, kept", [(True, False), (False, True)])
def test_a_fresh_placement_goes_when_the_draw_fails_and_a_stored_one_stays(monkeypatch, tmp_path, fresh, kept):
    from totalizer_gen import build
    placement = tmp_path / "FA_1_T63_K3.seed0.json"
    placement.write_text("{}")
    candidate = study.find("FA_1_T63_K3")
    monkeypatch.setattr(build, "_views", failing_views)
    with pytest.raises(CellError, match="the route failed"):
        build.drawn(study.entry(candidate, placement, 0), candidate.found, candidate.devices(), tmp_path,
                    fresh=fresh)
    assert placement.exists() is kept


def test_a_route_that_places_nothing_takes_no_placement(cells_file, tmp_path):
    from totalizer_gen import build, catalogue
    with pytest.raises(CellError, match="places nothing"):
        build.place(catalogue.find(catalogue.read(cells_file), "INV_1"), tmp_path, 0)


# ------------------------------------------------------------------
#  The bench's input ramp, read back from its deck
# ------------------------------------------------------------------

def test_the_benchs_deck_ramps_every_input_over_50_ps():
    import re
    from pathlib import Path
    cell = energy.cell_of("INV_1", Path(__file__).parents[1] / "cells" / "INV_1.spice", "INV")
    text, path, run = energy.deck(cell, {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25})
    (ramp,) = re.findall(r"^\.param ramp=(\S+)", text, re.MULTILINE)
    assert float(ramp) == pytest.approx(50e-12, rel=1e-6)
    assert run.step == pytest.approx(2e-9) and run.load == pytest.approx(5e-15)

