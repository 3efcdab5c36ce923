# ------------------------------------------------------------------
#  test_rivals.py : rival adder decks, full swing and report
# ------------------------------------------------------------------

import dataclasses
import shutil
from pathlib import Path

import pytest

from totalizer_gen import cli, energy, rivals
from totalizer_gen.characterise import corners, ngspice
from totalizer_gen.errors import CellError

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases"
TT = corners.find("tt_025C_1v80", REPOSITORY / corners.LIMITS)
VDD = TT["vdd"]
RUN = energy.transient("swing")
MARGIN = rivals.SWING_LIMIT * VDD


@pytest.fixture
def adder():
    return rivals.cell(rivals.form("tg"))


def table(cell, levels=None, path=rivals.SWING_PATH, stop=None):
    """Outputs at their rails at every window end, with {(vector, output): V} in place."""
    levels = levels or {}
    times = [0.0]
    columns = {output: [cell.expected(path[0])[output] * VDD] for output in cell.outputs}
    for change, vector in enumerate(path[1:]):
        times.append(0.5e-9 + change * RUN.step + RUN.step)
        for output, expected in cell.expected(vector).items():
            columns[output].append(levels.get((vector, output), expected * VDD))
    found = {"time": times, **{f"v(n_{output.lower()})": values for output, values in columns.items()}}
    if stop is not None:
        found = {name: [value for at, value in zip(times, values) if at <= stop] for name, values in found.items()}
    return found


def judged(cell, levels=None, **options):
    return rivals.judge(table(cell, levels, **options), cell, rivals.SWING_PATH, RUN, VDD)


# ------------------------------------------------------------------
#  Swing judgement
# ------------------------------------------------------------------

def test_outputs_on_their_rails_pass_in_every_vector(adder):
    found = judged(adder)
    assert found.passed and not found.wrong
    assert sorted({level.vector for level in found.levels}) == list(range(8))
    assert len(found.levels) == 16


# Vector 001 asks for SUM high and COUT low.
@pytest.mark.parametrize("output, rail, step, passed", [
    ("SUM", VDD, -(MARGIN - 1e-3), True),
    ("SUM", VDD, -(MARGIN + 1e-3), False),
    ("COUT", 0.0, MARGIN - 1e-3, True),
    ("COUT", 0.0, MARGIN + 1e-3, False),
    ("SUM", VDD, MARGIN + 1e-3, False),
])
def test_a_level_just_inside_the_limit_passes_and_just_past_it_fails(adder, output, rail, step, passed):
    found = judged(adder, {(0b001, output): rail + step})
    assert found.passed is passed
    assert not found.wrong
    if not passed:
        assert [(level.vector, level.output) for level in found.failed] == [(0b001, output)]
        assert found.worst.volts == pytest.approx(rail + step)


def test_the_wrong_logic_level_fails_even_on_a_rail(adder):
    found = judged(adder, {(0b110, "SUM"): VDD, (0b110, "COUT"): 0.0})
    assert not found.passed
    assert {(level.vector, level.output) for level in found.wrong} == {(0b110, "SUM"), (0b110, "COUT")}


def test_a_level_that_is_no_number_fails(adder):
    with pytest.raises(CellError, match="SUM at vector 100 is nan"):
        judged(adder, {(0b100, "SUM"): float("nan")})


def test_a_transient_that_stops_short_fails(adder):
    with pytest.raises(CellError, match="stops before"):
        judged(adder, stop=10e-9)


def test_a_walk_that_misses_a_vector_fails(adder):
    with pytest.raises(CellError, match="each of the 8 vectors"):
        rivals.judge(table(adder), adder, (0, 1, 2, 3, 4, 5, 6, 0), RUN, VDD)


# ------------------------------------------------------------------
#  ngspice results
# ------------------------------------------------------------------

def test_the_good_result_file_passes(adder, cases, tmp_path):
    shutil.copy(cases / "rivals_swing_good.txt", tmp_path / "swing.txt")
    assert rivals.read_swing(tmp_path, adder, RUN, VDD).passed


@pytest.mark.parametrize("case, cause", [
    ("rivals_swing_garbled.txt", "not a number"),
    ("rivals_swing_nan.txt", "SUM at vector 100 is nan"),
    ("rivals_swing_short.txt", "stops before"),
    ("rivals_swing_no_sum.txt", r"lack v\(n_sum\)"),
])
def test_a_garbled_result_fails(adder, cases, tmp_path, case, cause):
    shutil.copy(cases / case, tmp_path / "swing.txt")
    with pytest.raises(CellError, match=cause):
        rivals.read_swing(tmp_path, adder, RUN, VDD)


def test_a_missing_result_fails(adder, tmp_path):
    with pytest.raises(CellError, match="no waveform file"):
        rivals.read_swing(tmp_path, adder, RUN, VDD)


def test_an_ngspice_run_that_fails_fails(cases, tmp_path, monkeypatch):
    # The kit is stood in by an empty tt section, which fails on the unknown model just as
    # the kit does, without the 9 s the kit's models take to load.
    kit = tmp_path / "pdk" / ngspice.KIT / ngspice.MODELS
    kit.parent.mkdir(parents=True)
    kit.write_text("* stand-in kit, no models\n.lib tt\n.endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    cell = energy.cell_of("rivals_unknown_model", cases / "rivals_unknown_model.spice", "FA")
    with pytest.raises(ngspice.SimulationError, match="unknown subckt.*nfet_01v8_nowhere"):
        rivals.swing(cell, TT, tmp_path / "swing")


# ------------------------------------------------------------------
#  Schematic decks
# ------------------------------------------------------------------

@pytest.mark.parametrize("key, count", [("mirror", 28), ("tg", 20), ("hybrid", 24)])
def test_each_deck_parses_with_its_stated_count(key, count):
    chosen = rivals.form(key)
    assert len(rivals.checked(chosen)) == count
    assert rivals.cell(chosen).ports == ("A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM")


@pytest.mark.parametrize("key", ["tg", "hybrid"])
def test_the_rival_decks_are_at_the_unit_pair_under_a_title_line(key):
    chosen = rivals.form(key)
    found = rivals.transistors(chosen.netlist, chosen.name)
    assert {device.width for device in found if device.kind == "n"} == {0.42}
    assert {device.width for device in found if device.kind == "p"} == {0.42}
    title = chosen.netlist.read_text().splitlines()[0]
    assert title.startswith("* ") and title.strip("* -")


def test_a_stated_count_that_differs_fails():
    with pytest.raises(CellError, match="20 transistors, not 22"):
        rivals.checked(dataclasses.replace(rivals.form("tg"), transistors=22))


@pytest.mark.parametrize("name, cause", [
    ("narrow", "0.36 um wide, under"),
    ("suffixed", "not plain microns"),
    ("long", "0.18 um long"),
    ("fingered", "w and l and nothing else"),
    ("standard", "is no sky130_fd_pr__nfet_01v8 or"),
    ("resistor", "is no sky130_fd_pr__nfet_01v8 or"),
    ("unclosed", "no closed subcircuit"),
    ("absent", "no closed subcircuit"),
])
def test_a_faulty_device_line_fails(cases, name, cause):
    assert len(rivals.transistors(cases / "rivals_bad_devices.spice", "good")) == 2
    with pytest.raises(CellError, match=cause):
        rivals.transistors(cases / "rivals_bad_devices.spice", name)


# ------------------------------------------------------------------
#  Simulated swing
# ------------------------------------------------------------------

@pytest.mark.parametrize("key", ["tg", "hybrid"])
def test_the_rival_forms_swing_rail_to_rail(key, rival_swings):
    found = rival_swings[0][key]
    assert found.passed and not found.wrong


def test_an_unrestored_pass_sum_fails_at_the_level_its_threshold_gives(rival_swings):
    # SUM is passed high by a lone nfet, so it stops near VDD - Vt with Vt raised by body
    # effect. By 2 ns it lies between the source level at the constant-current threshold and
    # the level where 1 nA still flows, both found by a sweep of the same device.
    found, log = rival_swings[0]["pass_sum"], rival_swings[1]
    bounds = ngspice.read_values(log, ["threshold_level", "leakage_level"])

    highs = [level for level in found.levels if level.output == "SUM" and level.expected]
    assert not found.passed and not found.wrong
    assert {(level.vector, level.output) for level in found.failed} == {(level.vector, "SUM") for level in highs}
    assert 0.9 < bounds["threshold_level"] < bounds["leakage_level"] < VDD - MARGIN
    for level in highs:
        assert bounds["threshold_level"] <= level.volts <= bounds["leakage_level"]


def test_cells_walked_in_one_session_must_share_inputs_and_differ_in_name(adder, tmp_path):
    with pytest.raises(CellError, match="must differ in name"):
        rivals.swing_deck([adder, adder], TT, tmp_path)
    half = energy.cell_of("HA_1", REPOSITORY / "cells" / "HA_1.spice", "HA")
    with pytest.raises(CellError, match="must share their inputs"):
        rivals.swing_deck([adder, half], TT, tmp_path)


# ------------------------------------------------------------------
#  Report and command
# ------------------------------------------------------------------

def figures(name):
    return energy.Figures(name, TT["name"], "schematic", 30e-15, 20e-15, 300e-12,
                          {"A": 4e-15, "B": 3e-15, "CIN": 2e-15}, 56)


def test_a_form_that_fails_swing_is_still_measured_and_named(monkeypatch, tmp_path):
    def swing(cell, corner, folder):
        levels = table(cell, {(0b111, "SUM"): 1.05} if cell.name == "totalizer_hybrid_fa" else None)
        return rivals.judge(levels, cell, rivals.SWING_PATH, RUN, VDD)

    def measure(cell, corner, folder, source):
        if cell.name == "totalizer_tg_fa":
            raise CellError("SUM ends at 1.000 V, not settled")
        return figures(cell.name)

    monkeypatch.setattr(rivals, "swing", swing)
    monkeypatch.setattr(energy, "measure", measure)
    lines, failed = rivals.run(tmp_path, TT, workers=1)
    text = (tmp_path / "report" / "rival_forms.md").read_text()
    assert failed
    assert text.startswith("Generated by totalizer_gen.rivals from the run of ")
    assert "| hybrid-CMOS adder | 30.00 | 20.00 | 300 | 4.00 | 3.00 | 2.00 | FAIL |" in text
    assert "hybrid-CMOS adder fails full swing: SUM at vector 111 settles at 1.0500 V, short of its rail" in text
    assert "transmission-gate adder was not measured: SUM ends at 1.000 V" in text
    assert "| mirror adder (FA_1) | 30.00 | 20.00 | 300 | 4.00 | 3.00 | 2.00 | pass |" in text


def test_every_form_passing_gives_no_failure(monkeypatch, tmp_path):
    monkeypatch.setattr(rivals, "swing", lambda cell, corner, folder: judged(cell))
    monkeypatch.setattr(energy, "measure", lambda cell, corner, folder, source: figures(cell.name))
    lines, failed = rivals.run(tmp_path, TT, workers=1)
    assert not failed
    assert lines[-1] == "Every form was measured and every form passes full swing."


def test_study_rivals_takes_no_names(tmp_path, capsys):
    assert cli.main(["study", "rivals", "FA_1", "--out", str(tmp_path)]) == 2
    assert "study rivals takes no names" in capsys.readouterr().err
