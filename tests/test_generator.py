# ------------------------------------------------------------------
#  test_generator.py : own route's gate order, breaks and pins
# ------------------------------------------------------------------

from dataclasses import replace

import pytest

from totalizer_gen import sizing, study, template
from totalizer_gen.errors import CellError
from totalizer_gen.layout import generator, layers
from totalizer_gen.topology import function


def sized(name):
    found = function(name)
    return found, sizing.size(found, 1)


def row_edges(name, devices, kind):
    """(drain, source) of every finger of one row, as the generator places them."""
    return [column.edge(kind) for column in generator.columns(name, devices)]


def is_trail(edges):
    """True when the edges, in this order, can be oriented into one trail."""
    for first in (edges[0], edges[0][::-1]):
        end = first[1]
        for a, b in edges[1:]:
            if end not in (a, b):
                break
            end = b if end == a else a
        else:
            return True
    return False


@pytest.fixture(scope="module")
def half():
    found, devices = sized("HA")
    return found, devices, generator.draw("HA", found, devices)


@pytest.fixture(scope="module")
def full():
    found, devices = sized("FA")
    return found, devices, generator.draw("FA", found, devices)


# ------------------------------------------------------------------
#  One path where the trees allow
# ------------------------------------------------------------------

def test_half_adder_oai_stage_orders_as_one_path_of_both_trees():
    _, devices = sized("HA")
    gates = {(device.kind, device.gate): (device.drain, device.source) for device in devices if device.stage == 1}
    for kind in generator.KINDS:
        assert is_trail([gates[(kind, gate)] for gate in ("COUTb", "B", "A")])
    assert not is_trail([gates[("n", gate)] for gate in ("A", "COUTb", "B")])


def test_half_adder_oai_stage_draws_without_a_break(half):
    _, devices, drawing = half
    placed = generator.order("HA", generator.columns("HA", devices))
    assert drawing.order == [entry.column.gate for entry in placed]

    inside = [index for index, entry in enumerate(placed) if entry.column.stage == 1]
    assert len(inside) == 3
    assert inside == list(range(inside[0], inside[0] + 3))

    breaks = generator.boundaries(placed)
    for boundary in inside[:-1]:
        assert not breaks[boundary]
        assert all(boundary not in drawing.breaks[kind] for kind in generator.KINDS)


# ------------------------------------------------------------------
#  Breaks where the odd nodes require them
# ------------------------------------------------------------------

def assert_least_breaks(name, devices, breaks):
    for kind in generator.KINDS:
        edges = row_edges(name, devices, kind)
        odd = generator.odd_nodes(edges)
        assert len(odd) == 4
        assert len(breaks[kind]) == len(odd) // 2 - 1 == generator.least_breaks(edges)


def test_full_adder_rows_break_only_where_odd_nodes_require(full):
    _, devices, drawing = full
    assert_least_breaks("FA", devices, drawing.breaks)


@pytest.mark.parametrize("name", [candidate.name for candidate in study.candidates()])
def test_candidate_order_breaks_only_where_odd_nodes_require(name):
    devices = study.find(name).devices()
    placed = generator.order(name, generator.columns(name, devices))
    breaks = generator.boundaries(placed)
    assert_least_breaks(name, devices, {kind: [index for index, kinds in enumerate(breaks) if kind in kinds]
                                        for kind in generator.KINDS})


# ------------------------------------------------------------------
#  Refused devices
# ------------------------------------------------------------------

def altered(index, **changes):
    found, devices = sized("HA")
    devices = list(devices)
    devices[index] = replace(devices[index], **changes)
    return found, devices


def test_unknown_device_kind_is_refused_by_name():
    found, devices = altered(0, kind="x")
    with pytest.raises(CellError, match=r"device MN0 is of unknown kind 'x'"):
        generator.draw("HA", found, devices)


def test_floating_gate_is_refused_by_net_and_device():
    found, devices = altered(0, gate="FLOAT")
    with pytest.raises(CellError, match=r"gate of MN0 is on net FLOAT"):
        generator.draw("HA", found, devices)


def test_unequal_finger_counts_of_a_pair_are_refused_by_both_devices():
    found, devices = altered(0, fingers=2)
    with pytest.raises(CellError, match=r"MN0 has 2 fingers and MP0 1"):
        generator.draw("HA", found, devices)


# ------------------------------------------------------------------
#  Drawings
# ------------------------------------------------------------------

def test_half_adder_draws_alike_twice(half):
    found, devices, drawing = half
    again = generator.draw("HA", found, devices)
    assert again.boxes == drawing.boxes
    assert again.pins == drawing.pins


@pytest.mark.parametrize("adder", ["half", "full"])
def test_signal_pins_sit_on_track_crossings_inside_li1(adder, request):
    found, _, drawing = request.getfixturevalue(adder)
    assert set(drawing.pins) == set(found.inputs) | set(found.outputs)
    for port, (x, y) in drawing.pins.items():
        assert (x - template.COLUMN_TRACK_FIRST) % template.SITE_WIDTH == 0, port
        assert (y - template.ROW_TRACK_FIRST) % template.TRACK_PITCH == 0, port
        assert 0 < x < drawing.width and 0 < y < template.HEIGHT, port
        assert any(x0 <= x <= x1 and y0 <= y <= y1 for x0, y0, x1, y1 in drawing.boxes[layers.LI1]), port


def test_inverter_draws_one_poly_column_in_three_sites():
    found, devices = sized("INV")
    drawing = generator.draw("INV", found, devices)
    assert drawing.sites == 3
    assert drawing.order == ["A"]
    assert len({x0 + x1 for x0, _, x1, _ in drawing.boxes[layers.POLY]}) == 1
