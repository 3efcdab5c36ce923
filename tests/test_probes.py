# ------------------------------------------------------------------
#  test_probes.py : the energy probe's walk, integral and failures
# ------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

PROBES = Path(__file__).resolve().parents[1] / "benches" / "probes"
sys.path.insert(0, str(PROBES))
import walk56  # noqa: E402

RC_SUPPLY_ENERGY = 10e-15 * 1.8 ** 2


def copy_deck(name, folder):
    target = folder / name
    shutil.copy(PROBES / name, target)
    return target


def test_walk_holds_every_ordered_pair_once():
    path = walk56.eulerian_walk()
    pairs = list(zip(path, path[1:]))
    assert len(pairs) == 56
    assert set(pairs) == {(a, b) for a in range(8) for b in range(8) if a != b}


def test_supply_energy_of_rc_step_is_c_v_squared(tmp_path):
    # Half of C V^2 would mean a stored-energy integral; a swapped sign, a negative figure.
    measures = walk56.run(copy_deck("rc_check.cir", tmp_path), tmp_path / "rc.log")
    assert measures["e_source"] == pytest.approx(RC_SUPPLY_ENERGY, rel=0.02)
    assert measures["e_stored"] == pytest.approx(RC_SUPPLY_ENERGY / 2, rel=0.02)


def test_input_rise_charge_and_net_energy_of_a_pin(tmp_path):
    # walk56 takes a source's charge as minus its integrated current; VDD Q is C V^2, the net C V^2 / 2.
    measures = walk56.run(copy_deck("rc_check.cir", tmp_path), tmp_path / "rc.log")
    charge = -measures["q_pin"]
    assert charge / 1.8 == pytest.approx(10e-15, rel=0.02)
    assert 1.8 * charge == pytest.approx(RC_SUPPLY_ENERGY, rel=0.02)
    assert measures["e_pin"] == pytest.approx(RC_SUPPLY_ENERGY / 2, rel=0.02)


def test_measure_that_never_crosses_fails(tmp_path):
    deck = copy_deck("rc_check.cir", tmp_path)
    deck.write_text(deck.read_text().replace(".end", ".meas tran never when v(out)=5 rise=1\n.end"))
    with pytest.raises(RuntimeError, match="ngspice reported: .*never"):
        walk56.run(deck, tmp_path / "rc.log")


def test_ngspice_error_fails(tmp_path):
    deck = copy_deck("rc_check.cir", tmp_path)
    deck.write_text(deck.read_text().replace("R1    in out 10k", "R1    in out"))
    with pytest.raises(RuntimeError, match="ngspice reported"):
        walk56.run(deck, tmp_path / "rc.log")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no deck"):
        walk56.run(tmp_path / "absent.cir", tmp_path / "absent.log")


def test_garbled_measure_value_fails(tmp_path, monkeypatch):
    deck = copy_deck("rc_check.cir", tmp_path)
    log = tmp_path / "rc.log"

    def garbled(command, **options):
        log.write_text("e_source = 3.2x-14\nv_end = 1.8\ne_stored = 1.62e-14\n")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(walk56.subprocess, "run", garbled)
    with pytest.raises(RuntimeError, match="failed measures: e_source"):
        walk56.run(deck, log)
