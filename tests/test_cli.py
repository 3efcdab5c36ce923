# ------------------------------------------------------------------
#  test_cli.py : the totalizer-gen command and the layout guard
# ------------------------------------------------------------------

import time

import pytest

from totalizer_gen import build, cli
from totalizer_gen.errors import CellError

GARBLED = ["cells_not_toml.toml", "cells_missing_route.toml", "cells_unknown_route.toml",
           "cells_wrong_name.toml", "cells_duplicate.toml", "cells_empty_reason.toml"]


def empty_or_absent(folder):
    return not folder.exists() or not any(folder.iterdir())


# ------------------------------------------------------------------
#  Good run
# ------------------------------------------------------------------

def test_cell_inv_writes_gds_lef_and_schematic(cells_file, tmp_path):
    out = tmp_path / "out"
    assert cli.main(["cell", "INV", "--drive", "1", "--cells", str(cells_file), "--out", str(out)]) == 0
    for view in ("gds/INV_1.gds", "lef/INV_1.lef", "spice/INV_1.spice"):
        assert (out / view).is_file(), view


# ------------------------------------------------------------------
#  Refusals
# ------------------------------------------------------------------

@pytest.mark.parametrize("function, drive, kit, cause", [
    ("NAND9", "1", "sky130A", "NAND9"),
    ("INV", "0", "sky130A", "drive 0"),
    ("INV", "3", "sky130A", "drive 3"),
    ("INV", "1", "nokit", "nokit"),
], ids=["unknown_function", "drive_0", "drive_3_for_inv", "nokit"])
def test_refused_request_names_cause_and_writes_nothing(cells_file, tmp_path, capsys, function, drive, kit, cause):
    out = tmp_path / "out"
    status = cli.main(["cell", function, "--drive", drive, "--kit", kit,
                       "--cells", str(cells_file), "--out", str(out)])
    error = capsys.readouterr().err
    assert status != 0
    assert "error" in error and cause in error
    assert empty_or_absent(out)


@pytest.mark.parametrize("command", [["cell", "INV", "--drive", "1"], ["library"]], ids=["cell", "library"])
@pytest.mark.parametrize("case", GARBLED + ["absent.toml"])
def test_garbled_list_stops_the_command(cases, tmp_path, capsys, command, case):
    out = tmp_path / "out"
    status = cli.main([*command, "--cells", str(cases / case), "--out", str(out)])
    assert status != 0
    assert case in capsys.readouterr().err
    assert empty_or_absent(out)


# ------------------------------------------------------------------
#  Layout guard
# ------------------------------------------------------------------

def test_guard_fails_a_hung_layout_naming_the_cell():
    with pytest.raises(CellError, match="INV_1"):
        with build.guard("INV_1", "own", 1):
            time.sleep(3)
