# ------------------------------------------------------------------
#  conftest.py : shared fixtures, the repository's cell list
# ------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor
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


# ------------------------------------------------------------------
#  Simulations that several tests read
# ------------------------------------------------------------------

def inverter_runs(folder):
    """INV_1's middle slew row and its case pass, in one session of two benches. Returns
    ({kind: result}, the session's folder, {kind: part})."""
    from totalizer_gen.characterise import bench, corners, grid, sessions
    cell = bench.Cell.from_netlist("INV_1", REPOSITORY / "cells" / "INV_1.spice", ("A",), ("Y",), {"Y": "!A"})
    corner, found = corners.find("tt_025C_1v80", REPOSITORY / "signoff" / "totalizer.limits.toml"), grid.grid(1, 5)
    parts = {"grid": sessions.Part(cell, 1, found, found.middle[0]), "cases": sessions.Part(cell, 1, found)}
    results = {kind: result for kind, _, result in sessions.session(corner, list(parts.values()), folder)}
    return results, folder, parts


def rival_runs(folder):
    """Both rival forms and the pass-sum case walked in one ngspice session, with the pass
    nfet's level sweep after the walk. Returns ({form: swing}, the log)."""
    from totalizer_gen import energy, rivals
    from totalizer_gen.characterise import bench, corners, ngspice
    cases = REPOSITORY / "tests" / "cases"
    corner = corners.find("tt_025C_1v80", REPOSITORY / "signoff" / "totalizer.limits.toml")
    cells = {"tg": rivals.cell(rivals.form("tg")), "hybrid": rivals.cell(rivals.form("hybrid")),
             "pass_sum": energy.cell_of("rivals_pass_sum", cases / "rivals_pass_sum.spice", "FA")}
    deck, run = rivals.swing_deck(list(cells.values()), corner, folder)
    deck = deck.removesuffix(".end\n") + (cases / "rivals_pass_level.inc").read_text()
    log = ngspice.run(deck, folder, run.label, bench.DONE)
    return dict(zip(cells, rivals.read_swings(folder, list(cells.values()), run, corner["vdd"]))), log


def lab_runs(folder):
    from totalizer_gen import lab
    return lab.report(folder)


def tie_runs_of(folder):
    from test_tie import tie_sessions
    return tie_sessions(folder)


SIMULATED = {"inverter_session": inverter_runs, "lab_report": lab_runs, "rival_swings": rival_runs,
             "tie_runs": tie_runs_of}


def pytest_collection_modifyitems(items):
    """Tests that read a simulation go last, so that the rest run beside the simulator."""
    items.sort(key=lambda item: any(name in item.fixturenames for name in SIMULATED))


@pytest.fixture(scope="session", autouse=True)
def simulations(request, tmp_path_factory):
    """The simulations that the collected tests read, started at once one after another on a
    thread of their own. ngspice runs in a process of its own, so the tests that need no
    simulator go on beside it on another core."""
    needed = [name for name in SIMULATED if any(name in item.fixturenames for item in request.session.items)]
    pool = ThreadPoolExecutor(max_workers=1)
    started = {name: pool.submit(SIMULATED[name], tmp_path_factory.mktemp(name)) for name in needed}
    yield started
    pool.shutdown(cancel_futures=True)


@pytest.fixture(scope="session")
def inverter_session(simulations):
    return simulations["inverter_session"].result()


@pytest.fixture(scope="session")
def lab_report(simulations):
    return simulations["lab_report"].result()


@pytest.fixture(scope="session")
def rival_swings(simulations):
    return simulations["rival_swings"].result()


@pytest.fixture(scope="session")
def tie_runs(simulations):
    return simulations["tie_runs"].result()
