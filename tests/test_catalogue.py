# ------------------------------------------------------------------
#  test_catalogue.py : cells.toml reading and the route report
# ------------------------------------------------------------------

import json
import re
from fractions import Fraction

import pytest

from totalizer_gen import catalogue, report, sizing, template, topology
from totalizer_gen.errors import CellError

# Garbled lists in tests/cases, and a word of the error each must raise
GARBLED = {
    "cells_not_toml.toml": "not valid TOML",
    "cells_missing_route.toml": "missing \\['route'\\]",
    "cells_unknown_route.toml": "handdrawn",
    "cells_wrong_name.toml": "INV_2",
    "cells_duplicate.toml": "listed twice",
    "cells_empty_reason.toml": "no reason",
    "cells_no_placement.toml": "needs the stored placement",
    "cells_placement_on_own.toml": "takes no placement",
    "cells_figures_without_run.toml": "the run that measured them",
    "cells_bad_seed.toml": "seed must be a whole number",
    "cells_empty_waits.toml": "waits must say",
    "cells_empty_sizing.toml": "sizing must state",
}


# ------------------------------------------------------------------
#  cells.toml
# ------------------------------------------------------------------

def test_repository_list_reads(cells_file):
    names = [entry.name for entry in catalogue.read(cells_file)]
    assert {"INV_1", "TAP"} <= set(names)


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_list_is_refused(cases, case):
    with pytest.raises(CellError, match=GARBLED[case]):
        catalogue.read(cases / case)


def test_stated_sizing_of_fa_1_is_the_one_built(cells_file):
    # The choice is written in cells.toml for the reader; the build takes it from the code.
    stated = catalogue.find(catalogue.read(cells_file), "FA_1").sizing
    found = re.search(r"the (\w+) mirror adder at Wn = ([\d.]+) um, Wp = ([\d.]+) um and k = (\d+)(?:/(\d+))?", stated)
    assert found, stated
    form, wn, wp, top, bottom = found.groups()
    assert form == topology.ADDER_FORM
    assert (round(float(wn) * 1000), round(float(wp) * 1000)) == template.UNIT_PAIR
    assert Fraction(int(top), int(bottom or 1)) == sizing.INNER_FACTOR


def test_missing_list_is_refused(tmp_path):
    with pytest.raises(CellError, match="cannot be read"):
        catalogue.read(tmp_path / "absent.toml")


# ------------------------------------------------------------------
#  Route report
# ------------------------------------------------------------------

RECORD = {"route": "lclayout+repair", "lclayout_sites": 12, "sites": 13,
          "found": {"li.5": 26, "difftap.3": 1}, "mended": {"li.5": 24, "difftap.3": 1}}


def records(out, cells_file, **changed):
    """Layout records of every repaired cell of the list, as the build writes them."""
    (out / "layout").mkdir(parents=True, exist_ok=True)
    for entry in catalogue.read(cells_file):
        if entry.route == "lclayout+repair":
            (out / "layout" / f"{entry.name}.json").write_text(json.dumps({**RECORD, **changed}))
    return out


def test_report_without_signoff_says_so(cells_file, tmp_path):
    absent = tmp_path / "report.json"
    text = report.routes(cells_file, records(tmp_path / "out", cells_file), absent).read_text()
    assert f"No sign-off report was found at {absent}" in text
    assert "area (um2)" not in text


def test_report_refuses_garbled_signoff(cells_file, tmp_path):
    garbled = tmp_path / "report.json"
    garbled.write_text('{"figures": {"INV_1.area_um2": ')
    with pytest.raises(CellError, match="not a sign-off report"):
        report.routes(cells_file, records(tmp_path / "out", cells_file), garbled)


def test_report_quotes_signoff_figures(cells_file, tmp_path):
    signoff = tmp_path / "report.json"
    signoff.write_text(json.dumps({"figures": {"INV_1.area_um2": 5.6304, "INV_1.wiring_fF": 0.731},
                                   "verdict": "PASS", "version": "test-1"}))
    text = report.routes(cells_file, records(tmp_path / "out", cells_file), signoff).read_text()
    assert "| INV_1 | 5.63 | 0.731 |" in text
    assert "`signoff run` test-1" in text and "verdict PASS" in text
    assert "| TAP | not in the report | not in the report |" in text


def test_report_lists_repaired_cells_with_their_rules(cases, tmp_path):
    cells_file = cases / "cells_repaired.toml"
    text = report.routes(cells_file, records(tmp_path / "out", cells_file), tmp_path / "absent.json").read_text()
    section = text.split("## 2.")[1].split("## 3.")[0]
    assert "| HA_1 | 12 | 13 | difftap.3 1, li.5 26 | difftap.3 1, li.5 24 |" in section
    assert "| INV_1 |" not in section


def test_report_fails_on_a_repaired_cell_without_its_record(cases, tmp_path):
    cells_file = cases / "cells_repaired.toml"
    with pytest.raises(CellError, match="HA_1: no layout record"):
        report.routes(cells_file, tmp_path / "out", tmp_path / "absent.json")


def test_report_fails_on_a_stale_record(cases, tmp_path):
    cells_file = cases / "cells_repaired.toml"
    out = records(tmp_path / "out", cells_file, route="lclayout")
    with pytest.raises(CellError, match="HA_1: .* built by route 'lclayout'"):
        report.routes(cells_file, out, tmp_path / "absent.json")


def test_report_fails_on_a_record_without_counts(cases, tmp_path):
    cells_file = cases / "cells_repaired.toml"
    out = records(tmp_path / "out", cells_file, found=["li.5"])
    with pytest.raises(CellError, match="HA_1: .* not a repair record"):
        report.routes(cells_file, out, tmp_path / "absent.json")


def test_report_quotes_the_recorded_figures(cells_file, tmp_path):
    signoff = tmp_path / "report.json"
    signoff.write_text(json.dumps({"figures": {}, "verdict": "OPEN", "version": "test-1"}))
    entry = catalogue.find(catalogue.read(cells_file), "HA_1")
    text = report.routes(cells_file, records(tmp_path / "out", cells_file), signoff).read_text()
    row = (f"| HA_1 | not in the report | not in the report | {entry.area_um2:.4g} | "
           f"{entry.wiring_fF:.4g} | {entry.measured} |")
    assert row in text


def test_report_fails_on_a_garbled_record(cases, tmp_path):
    cells_file = cases / "cells_repaired.toml"
    out = records(tmp_path / "out", cells_file)
    (out / "layout" / "HA_1.json").write_text('{"route": "lclayout+repair", "found": ')
    with pytest.raises(CellError, match="HA_1: .* is not a repair record"):
        report.routes(cells_file, out, tmp_path / "absent.json")


def listed(tmp_path, route):
    text = ('[[cell]]\nname = "INV_1"\nfunction = "INV"\ndrive = 1\nroute = "own"\nreason = "test"\n\n'
            f'[[cell]]\nname = "HA_1"\nfunction = "HA"\ndrive = 1\nroute = "{route}"\nreason = "test"\n')
    if route != "own":
        text += 'placement = "layout/placements/study/HA_1.seed0.json"\n'
    path = tmp_path / "cells.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("route, says", [
    ("own", "No cell of the list is drawn by lclayout."),
    ("lclayout", "Every cell on an lclayout route was drawn clean by lclayout alone."),
    ("lclayout+repair", "| HA_1 | 12 | 13 | difftap.3 1, li.5 26 | difftap.3 1, li.5 24 |")])
def test_report_says_which_cells_lclayout_drew(tmp_path, route, says):
    cells = listed(tmp_path, route)
    text = report.routes(cells, records(tmp_path / "out", cells), tmp_path / "absent.json").read_text()
    assert says in text
