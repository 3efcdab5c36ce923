# ------------------------------------------------------------------
#  test_budget.py : measured session times and the projection
# ------------------------------------------------------------------

import json

import pytest

from totalizer_gen.characterise import budget, ngspice
from totalizer_gen.errors import CellError


def session(folder, corner, load, runs):
    folder.mkdir(parents=True)
    entries = [{"cell": cell, "label": label, "kind": "grid" if "_s" in label else "cases", "seconds": seconds,
                "changes": changes} for cell, label, seconds, changes in runs]
    (folder / "timing.json").write_text(json.dumps({"corner": corner, "load_s": load, "runs": entries}))


@pytest.fixture
def run(tmp_path):
    session(tmp_path / "tt" / "first0", "tt", 10.0, [("FA_1", "leakage", 0.6, 0), ("FA_1", "FA_1_s0_l0", 2.4, 24),
                                                     ("FA_1", "FA_1_cases", 5.0, 56)])
    session(tmp_path / "ss" / "first0", "ss", 12.0, [("FA_1", "leakage", 1.2, 0), ("FA_1", "FA_1_s0_l0", 4.8, 24),
                                                     ("FA_1", "FA_1_cases", 10.0, 56)])
    return tmp_path


def test_projection_of_a_likened_cell_by_hand(run):
    # FA_1: 0.1 s a grid change at tt and 0.2 s at ss, mean 0.15 s, 0.15 s a case change.
    # A cell likened to FA_1 at twice its time: (0.3 * 4000 + 0.3 * 992) s a corner, three
    # corners, plus 11 s of load for each of 4 sessions a corner; on two cores.
    loads, found = budget.read_times(run)
    plan = [budget.Planned("CMPR42_1", 4000, 992, like="FA_1", factor=2.0)]
    cells, stage = budget.project(found, loads, plan, ["tt", "ss"], sessions_a_corner=4)
    assert cells["CMPR42_1"] == pytest.approx((0.3 * 4000 + 0.3 * 992) * 3)
    assert stage == pytest.approx(((0.3 * 4000 + 0.3 * 992) * 3 + 11.0 * 4 * 3) / 2)


def test_a_measured_cell_takes_its_own_time(run):
    loads, found = budget.read_times(run)
    cells, _ = budget.project(found, loads, [budget.Planned("FA_1", 600, 56)], ["tt", "ss"], 2)
    assert cells["FA_1"] == pytest.approx((0.15 * 600 + 0.15 * 56) * 3)


@pytest.mark.parametrize("order", [["tt", "ss"], ["ss", "tt"]])
def test_the_mean_over_corners_does_not_hang_on_their_order(run, order):
    loads, found = budget.read_times(run)
    assert budget.per_change(found, "FA_1", "grid", order) == pytest.approx(0.15)


def test_a_cell_never_measured_fails(run):
    loads, found = budget.read_times(run)
    with pytest.raises(CellError, match="no grid time of HA_1"):
        budget.project(found, loads, [budget.Planned("HA_1", 200, 12)], ["tt"], 2)


def test_a_session_without_its_timing_fails(run):
    (run / "tt" / "second0").mkdir()
    with pytest.raises(CellError, match="missing"):
        budget.read_times(run)


def test_a_run_of_no_known_kind_fails(run):
    (run / "tt" / "first0" / "timing.json").write_text(
        '{"corner": "tt", "load_s": 1, "runs": [{"cell": "FA_1", "label": "x", "kind": "other", "seconds": 1, '
        '"changes": 1}]}')
    with pytest.raises(CellError, match="not a session timing"):
        budget.read_times(run)


def test_a_garbled_timing_fails(run):
    (run / "tt" / "first0" / "timing.json").write_text('{"corner": "tt", "runs": []}')
    with pytest.raises(CellError, match="not a session timing"):
        budget.read_times(run)


def test_no_sessions_fail(tmp_path):
    with pytest.raises(CellError, match="no session folders"):
        budget.read_times(tmp_path)


# ------------------------------------------------------------------
#  Elapsed times printed by a session
# ------------------------------------------------------------------

LOG = """Circuit: x
 Total elapsed time (seconds) = 9.500
RUN FA_1 leakage
 Total elapsed time (seconds) = 9.700
RUN FA_1 FA_1_cases
 Total elapsed time (seconds) = 12.200
"""


def test_each_run_takes_the_time_since_the_last_print():
    load, runs = ngspice.run_times(LOG)
    assert load == pytest.approx(9.5)
    assert runs == [("FA_1", "leakage", pytest.approx(0.2)), ("FA_1", "FA_1_cases", pytest.approx(2.5))]


@pytest.mark.parametrize("text, cause", [("RUN FA_1 x\n", "no elapsed"),
                                         (" Total elapsed time (seconds) = 1\n Total elapsed time (seconds) = 2\n",
                                          "follows no announced run"),
                                         (" Total elapsed time (seconds) = 1.2.3\n", "not a number")])
def test_a_log_without_its_times_fails(text, cause):
    with pytest.raises(ngspice.SimulationError, match=cause):
        ngspice.run_times(text)


def test_a_folder_that_is_no_session_of_a_round_is_left_out(run):
    (run / "tt" / "FA_1" / "grid0").mkdir(parents=True)
    loads, found = budget.read_times(run)
    assert sorted(loads) == [10.0, 12.0]
