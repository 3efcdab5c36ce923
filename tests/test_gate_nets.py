# ------------------------------------------------------------------
#  test_gate_nets.py : gate nets of the library's schematics
# ------------------------------------------------------------------

import pytest

from totalizer_gen import catalogue, gate_nets
from totalizer_gen.errors import CellError

from conftest import REPOSITORY

# Broken schematics, and a word of the error each must raise; gate_absent.spice is
# deliberately missing from tests/cases
BROKEN = {
    "gate_garbled.spice": "not a device line",
    "gate_no_subckt.spice": "holds no .subckt",
    "gate_absent.spice": "cannot be read",
}


# ------------------------------------------------------------------
#  Library
# ------------------------------------------------------------------

def test_library_gates_are_reached(cells_file):
    checked = gate_nets.check_library(REPOSITORY / "cells", cells_file)
    assert checked == [entry.name for entry in catalogue.read(cells_file)]


def test_schematic_that_lost_its_devices_fails(cases):
    with pytest.raises(CellError, match="0 transistors, where its function has 2"):
        gate_nets.check_file(cases / "gate_no_devices.spice", ("A",), 2)


# ------------------------------------------------------------------
#  Cases
# ------------------------------------------------------------------

def test_floating_gate_is_named(cases):
    with pytest.raises(CellError, match="BUF_CASE .*gate net MDI reaches"):
        gate_nets.check_file(cases / "gate_floating.spice", ("A",))


def test_gate_on_drain_passes(cases):
    text = (cases / "gate_floating.spice").read_text()
    assert gate_nets.floating(text.replace("MDI", "MID"), ("A",)) == []


def test_gate_on_input_passes(cases):
    text = (cases / "gate_floating.spice").read_text()
    assert gate_nets.floating(text.replace("MDI", "A"), ("A",)) == []


def test_input_must_be_a_port(cases):
    text = (cases / "gate_floating.spice").read_text()
    assert gate_nets.floating(text.replace("MDI", "B"), ("A", "B")) == ["B"]


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_schematic_is_refused(cases, case):
    with pytest.raises(CellError, match=BROKEN[case]):
        gate_nets.check_file(cases / case, ("A",))


def test_missing_ends_is_refused(cases):
    text = (cases / "gate_floating.spice").read_text()
    with pytest.raises(CellError, match="has no .ends"):
        gate_nets.floating(text.replace(".ends", ""), ("A",))


def test_continuation_is_refused(cases):
    text = (cases / "gate_floating.spice").read_text()
    with pytest.raises(CellError, match="continuation"):
        gate_nets.floating(text.replace(" w=0.42 l=0.15\n.ends", "\n+ w=0.42 l=0.15\n.ends"), ("A",))
