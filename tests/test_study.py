# ------------------------------------------------------------------
#  test_study.py : study drawings, extraction, report and choice
# ------------------------------------------------------------------

import subprocess
import tomllib

import pytest

from totalizer_gen import build, cli, energy, energy_report, study
from totalizer_gen.errors import CellError
from totalizer_gen.layout import generator

OWN, PLACED = "own", "lclayout+repair"


def figures(name, per_operation, delay=500e-12, pins=None):
    pins = {"A": 2e-15, "B": 2e-15, "CIN": 2e-15} if pins is None else pins
    return energy.Figures(name, "tt_025C_1v80", "extracted", per_operation, per_operation * 0.8, delay, pins, 56)


# ------------------------------------------------------------------
#  Drawings by route
# ------------------------------------------------------------------

UNDRAWN = {"FA_1_I63_K1": "its wiring does not converge at any spread"}


@pytest.mark.parametrize("undrawn", [None, UNDRAWN], ids=["as_listed", "one_undrawn"])
def test_every_candidate_but_the_undrawn_and_the_library_adders_are_drawn_by_the_own_route(monkeypatch, undrawn):
    if undrawn is not None:
        monkeypatch.setattr(study, "UNDRAWN", undrawn)
    names = [drawing.name for drawing in study.drawings(OWN)]
    assert names == [candidate.name for candidate in study.candidates()
                     if candidate.name not in study.UNDRAWN] + ["HA_1", "FA_1"]
    assert {drawing.name for drawing in study.drawings(PLACED)} == set(study.stored())
    if undrawn is not None:
        assert "FA_1_I63_K1" not in names


def test_an_undrawn_candidate_named_for_the_own_route_fails_with_its_reason(monkeypatch):
    monkeypatch.setattr(study, "UNDRAWN", UNDRAWN)
    with pytest.raises(CellError, match="FA_1_I63_K1 is not drawn by the own route: its wiring does not converge"):
        study.named(["FA_1_I63_K1"], OWN)


def test_the_report_names_each_undrawn_candidate_and_why(monkeypatch):
    monkeypatch.setattr(study, "UNDRAWN", {})
    lines, _ = lines_of(45e-15, 30e-15)
    assert not any(line.startswith("Not drawn by the own route") for line in lines)

    monkeypatch.setattr(study, "UNDRAWN", UNDRAWN)
    lines, _ = lines_of(45e-15, 30e-15)
    assert "Not drawn by the own route: FA_1_I63_K1, because its wiring does not converge at any spread." in lines


def test_the_sign_off_configuration_lists_every_drawing_of_the_own_route():
    data = tomllib.loads((study.ROOT / "signoff" / "study.toml").read_text())
    assert data["library"]["cells"] == [drawing.name for drawing in study.drawings(OWN)] + ["TAP"]


def test_the_library_adders_take_the_library_sizing():
    from totalizer_gen import sizing
    from totalizer_gen.topology import function
    half = study.Drawing("HA_1", OWN)
    assert half.function == "HA" and half.devices() == sizing.size(function("HA"), 1)
    assert half.header() == sizing.header(function("HA"))
    assert study.Drawing("FA_1", OWN).devices() == sizing.size(function("FA"), 1)


def test_names_are_taken_once_in_order_and_none_means_all():
    found = study.named(["FA_1", "FA_1_T42_K3", "FA_1"], OWN)
    assert [drawing.name for drawing in found] == ["FA_1", "FA_1_T42_K3"]
    assert study.named([], OWN) == study.drawings(OWN)


def test_an_unknown_route_fails():
    with pytest.raises(CellError, match="lclayout'"):
        study.drawings("lclayout")


@pytest.mark.parametrize("arguments, named", [
    (["FA_1_T42_K4"], "FA_1_T42_K4"),
    (["FA_1_T42_K3", "NAND9"], "NAND9"),
    (["FA_1_T42_K3", "--route", PLACED], "FA_1_T42_K3"),
], ids=["unknown", "one_of_two_unknown", "no_stored_placement"])
def test_study_draw_of_an_unknown_name_fails_naming_it(tmp_path, capsys, arguments, named):
    out = tmp_path / "out"
    status = cli.main(["study", "draw", *arguments, "--out", str(out), "--workers", "1"])
    error = capsys.readouterr().err
    assert status != 0 and f"error: {named}" in error
    assert not out.exists()


def written(name, folder):
    for kind, suffix in study.VIEWS:
        (folder / kind).mkdir(parents=True, exist_ok=True)
        (folder / kind / f"{name}.{suffix}").write_text(f"{name} as drawn now\n")


def stub_drawn(entry, found, devices, out, header=(), fresh=False):
    written(entry.name, out)
    return 0.5


def test_study_draw_rebuilds_only_the_named_drawing(monkeypatch, tmp_path, capsys):
    out = tmp_path / "out"
    own = out / "study" / "own"
    for name in ("FA_1_T42_K3", "HA_1"):
        for kind, suffix in study.VIEWS:
            (own / kind).mkdir(parents=True, exist_ok=True)
            (own / kind / f"{name}.{suffix}").write_text("old\n")
    monkeypatch.setattr(build, "drawn", stub_drawn)
    assert cli.main(["study", "draw", "HA_1", "--out", str(out), "--workers", "1"]) == 0
    assert "HA_1" in capsys.readouterr().out
    assert (own / "gds" / "HA_1.gds").read_text() == "HA_1 as drawn now\n"
    assert (own / "gds" / "FA_1_T42_K3.gds").read_text() == "old\n"
    assert not (out / "study" / "gds").exists()


def crash(name, found, devices, check=None):
    raise RuntimeError("index out of range")


def test_a_drawing_that_crashes_fails_the_command_naming_the_cell_and_leaves_no_old_view(monkeypatch, tmp_path, capsys):
    out = tmp_path / "out"
    own = out / "study" / "own"
    (own / "gds").mkdir(parents=True)
    (own / "gds" / "FA_1_I63_K2.gds").write_text("old\n")
    monkeypatch.setattr(generator, "draw", crash)
    status = cli.main(["study", "draw", "FA_1_I63_K2", "--out", str(out), "--workers", "1"])
    error = capsys.readouterr().err
    assert status != 0 and "FA_1_I63_K2 by route own" in error and "index out of range" in error
    assert not (own / "gds" / "FA_1_I63_K2.gds").exists()


def test_every_failed_drawing_is_named(monkeypatch, tmp_path):
    monkeypatch.setattr(generator, "draw", crash)
    chosen = study.named(["FA_1_T42_K1", "HA_1"], OWN)
    with pytest.raises(CellError, match="2 of 2 drawings failed") as failure:
        study.draw(chosen, tmp_path, workers=2)
    assert "FA_1_T42_K1 by route own" in str(failure.value) and "HA_1 by route own" in str(failure.value)


@pytest.mark.parametrize("arguments, cause", [
    (["study", "run", "FA_1"], "takes no names"),
    (["study", "run", "--route", OWN], "takes no route"),
    (["study", "place"], "exactly one"),
], ids=["run_with_names", "run_with_route", "place_without_name"])
def test_study_arguments_that_do_not_fit_the_action_fail(tmp_path, capsys, arguments, cause):
    assert cli.main([*arguments, "--out", str(tmp_path / "out")]) != 0
    assert cause in capsys.readouterr().err


# ------------------------------------------------------------------
#  Extraction
# ------------------------------------------------------------------

def fake_signoff(commands, status=0):
    """Stands in for signoff extract: records the command and writes a netlist per cell."""
    def run(command, **_):
        commands.append(command)
        target = command[command.index("--to") + 1]
        for name in command[3:command.index("--to")]:
            path = study.Path(target) / f"{name}.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f".subckt {name} A B CIN VGND VNB VPB VPWR COUT SUM\n.ends\n")
        return subprocess.CompletedProcess(command, status, "", "")
    return run


def test_the_two_routes_of_one_candidate_extract_apart(monkeypatch, tmp_path):
    commands = []
    monkeypatch.setattr(energy_report.subprocess, "run", fake_signoff(commands))
    netlists = {route: study.extract(["FA_1_T63_K3"], tmp_path, route)["FA_1_T63_K3"] for route in (OWN, PLACED)}
    assert netlists[OWN] != netlists[PLACED] and all(path.is_file() for path in netlists.values())

    configs = [command[2] for command in commands]
    assert configs[0] != configs[1]
    for route, config in zip((OWN, PLACED), configs):
        data = tomllib.loads(study.Path(config).read_text())
        base = study.folder(tmp_path, route)
        assert data["library"]["cells"] == ["FA_1_T63_K3"]
        assert data["library"]["layout"] == f"{base}/gds/{{cell}}.gds"
        assert data["library"]["schematic"] == f"{base}/spice/{{cell}}.spice"
        assert netlists[route].parent == base / "extracted"
    assert commands[0][commands[0].index("--out") + 1] != commands[1][commands[1].index("--out") + 1]


def test_a_failed_extraction_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(energy_report.subprocess, "run", fake_signoff([], status=1))
    with pytest.raises(CellError, match="signoff extract failed on the study's drawings by route own"):
        study.extract(["FA_1"], tmp_path, OWN)


# ------------------------------------------------------------------
#  Layout records
# ------------------------------------------------------------------

def test_sites_come_from_the_layout_record(cases):
    assert study.sites_of("FA_1", cases / "study_record_good.json") == 17


@pytest.mark.parametrize("case, cause", [
    ("study_record_absent.json", "no layout record"),
    ("study_record_garbled.json", "no layout record"),
    ("study_record_no_sites.json", "no layout record"),
    ("study_record_zero_sites.json", "gives 0 sites"),
])
def test_a_missing_or_garbled_layout_record_fails(cases, case, cause):
    with pytest.raises(CellError, match=cause):
        study.sites_of("FA_1", cases / case)


# ------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------

def half(name, route, per_operation, schematic=True):
    pins = {"A": 1e-15, "B": 1e-15}
    return study.Measured(name, route, 9 if route != "kit" else None, figures(name, per_operation, pins=pins),
                          figures(name, 20e-15, pins=pins) if schematic else None)


def lines_of(extracted, schematic):
    adders = [study.Measured("FA_1_T63_K3", OWN, 17, figures("FA_1_T63_K3", extracted),
                             figures("FA_1_T63_K3", schematic)),
              study.Measured("FA_1_T63_K3", PLACED, 20, figures("FA_1_T63_K3", 50e-15),
                             figures("FA_1_T63_K3", schematic))]
    halves = [half("HA_1", OWN, 25e-15), half("HA_1", PLACED, 26e-15), half("ha_1", "kit", 24e-15, schematic=False)]
    return study.report(adders, halves, figures("fa_1", 60e-15, 600e-12), "tt_025C_1v80", "now")


@pytest.mark.parametrize("extracted, schematic, share", [(45e-15, 30e-15, "15.00"), (30e-15, 45e-15, "-15.00")],
                         ids=["extracted_over", "schematic_over"])
def test_the_parasitic_share_is_extracted_less_schematic(extracted, schematic, share):
    lines, _ = lines_of(extracted, schematic)
    row = next(line for line in lines if line.startswith("| FA_1_T63_K3 | own |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[2] == "17" and cells[6] == study._fj(extracted) and cells[-2] == study._fj(schematic)
    assert cells[-1] == share
    assert study.parasitic(figures("x", extracted), figures("x", schematic)) == pytest.approx(
        extracted - schematic, rel=1e-9, abs=0)


def test_the_report_states_the_choice_and_both_half_adder_drawings():
    lines, pick = lines_of(45e-15, 30e-15)
    assert (pick.name, pick.route) == ("FA_1_T63_K3", OWN)
    assert any(line.startswith("Chosen: FA_1_T63_K3 by route own") for line in lines)
    assert any(line.startswith("| HA_1 | own | 9 |") for line in lines)
    assert any(line.startswith("| HA_1 | lclayout+repair | 9 |") for line in lines)
    assert any(line.startswith("| ha_1 | kit | - |") and line.endswith("| - | - | - | - |") for line in lines)
    assert "HA_1 takes route own, the drawing of least energy by (c)." in lines


@pytest.mark.parametrize("own, placed, route", [(25e-15, 26e-15, OWN), (26e-15, 25e-15, PLACED)],
                         ids=["own_less", "lclayout_less"])
def test_the_half_adder_takes_its_drawing_of_least_energy_with_no_delay_limit(own, placed, route):
    adders = [study.Measured("FA_1_T63_K3", OWN, 17, figures("FA_1_T63_K3", 40e-15), figures("FA_1_T63_K3", 30e-15))]
    slow = study.Measured("HA_1", PLACED, 9, figures("HA_1", placed, 900e-12), figures("HA_1", 20e-15))
    for halves in ([half("HA_1", OWN, own), slow], [slow, half("HA_1", OWN, own)]):
        lines, _ = study.report(adders, halves + [half("ha_1", "kit", 24e-15, schematic=False)],
                                figures("fa_1", 60e-15, 600e-12), "tt_025C_1v80", "now")
        assert f"HA_1 takes route {route}, the drawing of least energy by (c)." in lines


def test_a_report_without_a_half_adder_drawing_fails():
    adders = [study.Measured("FA_1_T63_K3", OWN, 17, figures("FA_1_T63_K3", 40e-15), figures("FA_1_T63_K3", 30e-15))]
    with pytest.raises(CellError, match="no drawing of HA_1"):
        study.report(adders, [half("ha_1", "kit", 24e-15, schematic=False)], figures("fa_1", 60e-15, 600e-12),
                     "tt_025C_1v80", "now")


def test_the_library_adder_takes_no_part_in_the_choice():
    adders = [study.Measured("FA_1", OWN, 17, figures("FA_1", 30e-15), figures("FA_1", 25e-15)),
              study.Measured("FA_1_T42_K2", OWN, 17, figures("FA_1_T42_K2", 40e-15), figures("FA_1_T42_K2", 25e-15))]
    halves = [half("HA_1", OWN, 25e-15), half("ha_1", "kit", 24e-15, schematic=False)]
    _, pick = study.report(adders, halves, figures("fa_1", 60e-15, 600e-12), "tt_025C_1v80", "now")
    assert pick.name == "FA_1_T42_K2"


def test_a_figure_without_a_pin_capacitance_fails():
    row = study.Measured("FA_1_T63_K3", OWN, 17, figures("FA_1_T63_K3", 40e-15, pins={"A": 1e-15, "B": 1e-15}),
                         figures("FA_1_T63_K3", 30e-15))
    with pytest.raises(CellError, match="no pin capacitance of CIN"):
        study.line(row, ("A", "B", "CIN"))


# ------------------------------------------------------------------
#  Choice over two routes
# ------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_two_routes_of_one_candidate_equal_in_energy_go_to_the_faster(order):
    rows = [study.Row("FA_1_T63_K3", 40e-15, 560e-12, OWN), study.Row("FA_1_T63_K3", 40e-15, 540e-12, PLACED)]
    pick = study.choose(rows[::order], 600e-12)
    assert (pick.route, pick.worst_delay) == (PLACED, 540e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_two_routes_of_one_candidate_equal_in_energy_and_delay_go_to_the_own_route(order):
    rows = [study.Row("FA_1_T63_K3", 40e-15, 560e-12, PLACED), study.Row("FA_1_T63_K3", 40e-15, 560e-12, OWN)]
    assert study.choose(rows[::order], 600e-12).route == OWN


@pytest.mark.parametrize("order", [1, -1])
def test_the_lesser_energy_wins_across_routes(order):
    rows = [study.Row("FA_1_T63_K3", 40e-15, 560e-12, OWN), study.Row("FA_1_T63_K3", 39.9e-15, 590e-12, PLACED)]
    assert study.choose(rows[::order], 600e-12).route == PLACED
    assert study.choose(rows[::order], 589.9e-12).route == OWN


@pytest.mark.parametrize("order", [1, -1])
def test_the_fastest_named_when_none_fits_is_the_same_in_either_order(order):
    rows = [study.Row("FA_1_T63_K3", 40e-15, 620e-12, PLACED), study.Row("FA_1_T63_K3", 41e-15, 620e-12, OWN)]
    with pytest.raises(CellError, match="FA_1_T63_K3, takes 620 ps by route own"):
        study.choose(rows[::order], 600e-12)


def test_a_row_of_an_unknown_route_fails():
    with pytest.raises(CellError, match="route 'lclayout'"):
        study.choose([study.Row("FA_1_T63_K3", 40e-15, 560e-12, "lclayout")], 600e-12)


# ------------------------------------------------------------------
#  A whole run, with tools and simulator stood in
# ------------------------------------------------------------------

@pytest.mark.parametrize("undrawn", [None, UNDRAWN], ids=["as_listed", "one_undrawn"])
def test_a_study_run_reports_every_drawing_of_both_routes(monkeypatch, tmp_path, undrawn):
    if undrawn is not None:
        monkeypatch.setattr(study, "UNDRAWN", undrawn)

    def draw(chosen, out, workers=None, failures=None):
        for drawing in chosen:
            if (drawing.name, drawing.route) == ("FA_1_T63_K2", PLACED):
                failures[drawing] = "FA_1_T63_K2: pin B covers no track crossing\n  clear of met1"
                continue
            record = study.folder(out, drawing.route) / "layout" / f"{drawing.name}.json"
            record.parent.mkdir(parents=True, exist_ok=True)
            record.write_text('{"sites": 17}\n')
        return {}

    def measure(cell, corner, folder, source):
        name, _ = cell
        if name.startswith(energy_report.KIT):
            return figures(name, 60e-15, 600e-12)
        if source == "schematic":
            return figures(name, 30e-15)
        placed = study.Path(folder).parent.parent.name != "own"
        if placed:
            return figures(name, 39e-15 if name == "FA_1_T63_K3" else 45e-15)
        return figures(name, 40e-15)

    commands = []
    monkeypatch.setattr(study, "draw", draw)
    monkeypatch.setattr(energy_report.subprocess, "run", fake_signoff(commands))
    monkeypatch.setattr(energy_report, "extract_kit", lambda out, folder: {"fa_1": "fa_1.spice", "ha_1": "ha_1.spice"})
    monkeypatch.setattr(energy, "cell_of", lambda name, netlist, function: (name, netlist))
    monkeypatch.setattr(energy, "kit_cell", lambda name, netlist: (name, netlist))
    monkeypatch.setattr(energy, "measure", measure)

    lines, pick = study.run(tmp_path, {"name": "tt_025C_1v80"}, workers=1)
    text = (tmp_path / "report" / "energy_study.md").read_text()
    assert text.startswith("Generated by totalizer_gen.study; rebuilt by `totalizer-gen study run`.\n")
    assert (pick.name, pick.route) == ("FA_1_T63_K3", PLACED)
    assert len({command[2] for command in commands}) == 2
    rows = [line for line in lines if line.startswith("| FA_1")]
    assert len(rows) == 12 - len(study.UNDRAWN) + len([name for name in study.stored() if name != "HA_1"])
    assert "| FA_1_T63_K2 | lclayout+repair |" not in text
    assert ("Failed in this run, so not measured: FA_1_T63_K2 by route lclayout+repair (FA_1_T63_K2: pin B covers "
            "no track crossing clear of met1).") in lines
    assert "| FA_1_T63_K3 | lclayout+repair | 17 |" in text and "| HA_1 | own | 17 |" in text
    assert "| HA_1 | lclayout+repair | 17 |" in text
    assert "HA_1 takes route own" in text
    for name in study.UNDRAWN:
        assert f"| {name} | own |" not in text and f"Not drawn by the own route: {name}," in text
