# ------------------------------------------------------------------
#  conftest.py : shared fixtures, the repository's cell list
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from totalizer_gen import build, catalogue, lef

REPOSITORY = Path(__file__).resolve().parents[1]


@pytest.fixture
def cells_file():
    return REPOSITORY / "cells.toml"


@pytest.fixture
def cases():
    return REPOSITORY / "tests" / "cases"


@pytest.fixture
def built(cells_file, tmp_path):
    """INV_1, TAP and the site LEF, built into tmp_path."""
    entries = catalogue.read(cells_file)
    for name in ("INV_1", "TAP"):
        build.cell(catalogue.find(entries, name), tmp_path)
    lef.write_site(tmp_path / "lef" / "totalizer_site.lef")
    return tmp_path
