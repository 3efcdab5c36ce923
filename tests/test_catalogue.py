# ------------------------------------------------------------------
#  test_catalogue.py : cells.toml reading and the route report
# ------------------------------------------------------------------

import json

import pytest

from totalizer_gen import catalogue, report
from totalizer_gen.errors import CellError

# Garbled lists in tests/cases, and a word of the error each must raise
GARBLED = {
    "cells_not_toml.toml": "not valid TOML",
    "cells_missing_route.toml": "missing \\['route'\\]",
    "cells_unknown_route.toml": "handdrawn",
    "cells_wrong_name.toml": "INV_2",
    "cells_duplicate.toml": "listed twice",
    "cells_empty_reason.toml": "no reason",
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


def test_missing_list_is_refused(tmp_path):
    with pytest.raises(CellError, match="cannot be read"):
        catalogue.read(tmp_path / "absent.toml")


# ------------------------------------------------------------------
#  Route report
# ------------------------------------------------------------------

def test_report_without_signoff_says_so(cells_file, tmp_path):
    absent = tmp_path / "report.json"
    text = report.routes(cells_file, tmp_path / "out", absent).read_text()
    assert f"No sign-off report was found at {absent}" in text
    assert "area (um2)" not in text


def test_report_refuses_garbled_signoff(cells_file, tmp_path):
    garbled = tmp_path / "report.json"
    garbled.write_text('{"figures": {"INV_1.area_um2": ')
    with pytest.raises(CellError, match="not a sign-off report"):
        report.routes(cells_file, tmp_path / "out", garbled)


def test_report_quotes_signoff_figures(cells_file, tmp_path):
    signoff = tmp_path / "report.json"
    signoff.write_text(json.dumps({"figures": {"INV_1.area_um2": 5.6304, "INV_1.wiring_fF": 0.731},
                                   "verdict": "PASS", "version": "test-1"}))
    text = report.routes(cells_file, tmp_path / "out", signoff).read_text()
    assert "| INV_1 | 5.63 | 0.731 |" in text
    assert "`signoff run` test-1" in text and "verdict PASS" in text
    assert "| TAP | not in the report | not in the report |" in text
