# ------------------------------------------------------------------
#  test_generator.py : own route's gate order, breaks and pins
# ------------------------------------------------------------------

from dataclasses import replace
from types import SimpleNamespace

import pytest

from totalizer_gen import sizing, study, template
from totalizer_gen.errors import CellError
from totalizer_gen.layout import generator, layers
from totalizer_gen.topology import function


def sized(name, drive=1):
    found = function(name)
    return found, sizing.size(found, drive)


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


def route_spy(flags):
    """generator._route, noting the pads argument of every routing try in `flags`."""
    original = generator._route

    def spy(*arguments):
        flags.append(arguments[-1])
        return original(*arguments)

    return spy


def orders_spy(tried):
    """generator.orders, noting every list of orders it returns in `tried`."""
    original = generator.orders

    def spy(*arguments):
        tried.append(original(*arguments))
        return tried[-1]

    return spy


# Drawings shared by the tests below, each made once
@pytest.fixture(scope="module")
def half_drawn():
    """HA drawn without a check, with the pads argument of each routing try."""
    found, devices = sized("HA")
    flags = []
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(generator, "_route", route_spy(flags))
        drawing = generator.draw("HA", found, devices)
    return found, devices, drawing, flags


@pytest.fixture(scope="module")
def half(half_drawn):
    return half_drawn[:3]


@pytest.fixture(scope="module")
def full_drawn():
    """FA drawn without a check, with the orders its route tried."""
    found, devices = sized("FA")
    tried = []
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(generator, "orders", orders_spy(tried))
        drawing = generator.draw("FA", found, devices)
    return found, devices, drawing, tried


@pytest.fixture(scope="module")
def full(full_drawn):
    return full_drawn[:3]


@pytest.fixture(scope="module")
def refused():
    """Every drawing of HA given to a check that refuses them all, and the error that ends the
    draw (None if it ends without one)."""
    found, devices = sized("HA")
    seen = []

    def check(drawing):
        seen.append(drawing)
        raise CellError("li.3 left")

    try:
        generator.draw("HA", found, devices, check)
    except CellError as error:
        return seen, error
    return seen, None


# ------------------------------------------------------------------
#  One path where the trees allow
# ------------------------------------------------------------------

def test_half_adder_oai_stage_orders_as_one_path_of_both_trees():
    _, devices = sized("HA")
    gates = {(device.kind, device.gate): (device.drain, device.source) for device in devices if device.stage == 1}
    for kind in generator.KINDS:
        assert is_trail([gates[(kind, gate)] for gate in ("COUTb", "B", "A")])
    assert not is_trail([gates[("n", gate)] for gate in ("A", "COUTb", "B")])


def test_half_adder_draws_with_the_least_breaks_and_each_input_on_adjacent_columns(half):
    found, devices, drawing = half
    cells = generator.columns("HA", devices)
    placed = generator.order("HA", cells, found.inputs)
    assert drawing.order == [entry.column.gate for entry in placed]

    breaks = generator.boundaries(placed)
    least = next(budget for budget in range(len(cells)) if generator._search(cells, budget)[0] is not None)
    assert sum(1 for kinds in breaks if kinds) == least
    for net in found.inputs:
        places = [index for index, entry in enumerate(placed) if entry.column.gate == net]
        assert places == list(range(places[0], places[0] + len(places)))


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
#  Least input wiring among the orders
# ------------------------------------------------------------------

def inverters(gates):
    """One inverter column a gate, each on its own output and sharing both rails."""
    columns = []
    for index, gate in enumerate(gates):
        n = SimpleNamespace(drain=f"Y{index}", source="VGND", finger_width=420)
        p = SimpleNamespace(drain=f"Y{index}", source="VPWR", finger_width=630)
        columns.append(generator.Column(index, gate, 0, n, p))
    return columns


def spans_of(gates, inputs):
    placed = generator.order("INVS", inverters(gates), inputs)
    return [entry.column.gate for entry in placed], generator.wiring(placed, inputs)


@pytest.mark.parametrize("gates", [("A", "B", "A"), ("A", "A", "B"), ("B", "A", "A")])
def test_order_puts_an_input_on_adjacent_columns_whatever_the_listing(gates):
    order, (inputs, _) = spans_of(gates, ("A", "B"))
    assert inputs == 2
    places = [index for index, gate in enumerate(order) if gate == "A"]
    assert places[1] - places[0] == 1


def test_wiring_counts_half_columns_of_inputs_and_signals():
    placed = [generator.Placed(column, {"n": (f"Y{column.index}", "VGND"), "p": (f"Y{column.index}", "VPWR")})
              for column in inverters(("A", "B", "A"))]
    assert generator.wiring(placed, ("A", "B")) == (4, 4)
    assert generator.wiring(placed[::-1], ("B", "A")) == (4, 4)
    assert generator.wiring(placed, ("A",)) == (4, 4)
    assert generator.wiring(placed, ("C",)) == (0, 4)


def test_full_adder_order_spans_less_input_than_the_first_found(full_drawn):
    found, devices, drawing, tried = full_drawn
    cells = generator.columns("FA", devices)
    plain, _ = generator._search(cells, 1, ())
    # the drawing's own search, which is searched("FA", cells, found.inputs)
    assert len(tried) == 1
    placed, spans, _, _ = tried[0][0]
    assert spans[0] < generator.wiring(plain, found.inputs)[0]
    assert drawing.spans["inputs"] == spans[0]


def test_order_search_cut_short_keeps_an_order_and_says_so(monkeypatch, full):
    found, devices, _ = full
    monkeypatch.setattr(generator, "IMPROVE_LIMIT", 0)
    placed, _, whole, _ = generator.searched("FA", generator.columns("FA", devices), found.inputs)
    assert not whole and len(placed) == len(generator.columns("FA", devices))


def test_order_search_without_an_order_within_its_limit_fails(monkeypatch):
    found, devices = sized("FA")
    monkeypatch.setattr(generator, "SEARCH_LIMIT", 1)
    with pytest.raises(CellError, match="column order search passed 1 steps"):
        generator.order("FA", generator.columns("FA", devices), found.inputs)


def test_a_drawing_its_check_refuses_is_drawn_again_wider():
    found, devices = sized("HA")
    seen = []

    def check(drawing):
        seen.append(drawing.spread)
        if drawing.spread == 0:
            raise CellError("li.3 left")

    drawing = generator.draw("HA", found, devices, check)
    assert seen == [0, generator.SPREADS[1]] and drawing.spread == generator.SPREADS[1]
    assert drawing.spans["order"] == "least wiring"


def test_a_drawing_every_check_refuses_fails_naming_each_try(refused):
    found, devices = sized("HA")
    seen, failure = refused
    assert isinstance(failure, CellError) and "no wiring fits" in str(failure)
    tries = len(generator.orders("HA", generator.columns("HA", devices), found.inputs)) * len(generator.SPREADS)
    # A try whose wiring does not converge is named with its own error, before any check.
    assert str(failure).count(" more pitch: ") == tries
    assert str(failure).count("li.3 left") == len(seen) > 0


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

def test_half_adder_draws_alike_twice(half, refused):
    _, _, drawing = half
    again = refused[0][0]
    assert (again.spread, again.order) == (drawing.spread, drawing.order)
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


# ------------------------------------------------------------------
#  Rows with no li1 track beside them: pins keep their via pads
# ------------------------------------------------------------------

@pytest.mark.parametrize("kind, width, free", [
    ("n", 420, [510, 850]), ("n", 800, [510]), ("n", 805, []), ("n", 1120, []),
    ("p", 420, [3230, 3570]), ("p", 945, [3570]), ("p", 1120, []),
], ids=["n_least", "n_last_track_at_li3", "n_just_past", "n_fa_4", "p_least", "p_one_track", "p_fa_4"])
def test_tracks_beside_a_row_of_fingers(kind, width, free):
    assert generator.tracks_beside(kind, width) == free


def widths(n_widths, p_width=420):
    return [generator.Column(index, "A", 0, SimpleNamespace(drain="Y", source="VGND", finger_width=width),
                             SimpleNamespace(drain="Y", source="VPWR", finger_width=p_width))
            for index, width in enumerate(n_widths)]


@pytest.mark.parametrize("n_widths, p_width, closed", [
    ((420, 800), 420, False), ((805, 420), 420, True), ((420, 805), 420, True), ((420,), 1120, True),
], ids=["open", "wide_first", "wide_last", "p_row_closed"])
def test_a_row_is_closed_by_its_widest_finger_wherever_it_stands(n_widths, p_width, closed):
    assert generator.rows_closed(widths(n_widths, p_width)) is closed


def pad_router():
    xs, ys = [230, 690, 1150, 1610], [850, 1190, 1530]
    router = generator.Router("PADS", 1840, generator.Shapes(), xs, ys, pads=True)
    router.pins["A"] = (690, 1190)
    router.routed.add("m1", generator.pad_box(690, 1190), generator.pin_owner("A"))
    return router


@pytest.mark.parametrize("owner, gap, clash", [
    ("B", 140, False), ("B", 135, True), ("A", 140, False), ("A", 135, True),
], ids=["other_at_m1_2", "other_just_inside", "own_at_m1_2", "own_just_inside"])
def test_a_pin_pad_clashes_with_any_met1_inside_m1_2(owner, gap, clash):
    router = pad_router()
    left = generator.pad_box(690, 1190)[2] + gap
    router.routed.add("m1", (left, 1120, left + 140, 1260), owner)
    assert (("pad", ("li", 690, 1190)) in router.clashes()) is clash


def test_a_pin_pad_on_a_fixed_shape_is_refused():
    router = pad_router()
    router.fixed.add("m1", (900, 1120, 1040, 1260), "VPWR")
    assert router.pad_cost("A", ("li", 690, 1190)) is None
    assert router.pad_cost("A", ("li", 1610, 1190)) is not None


@pytest.fixture
def pad_flags(monkeypatch):
    """The pads argument of every routing try, in order."""
    flags = []
    monkeypatch.setattr(generator, "_route", route_spy(flags))
    return flags


def test_a_closed_cell_keeps_every_pin_pad_clear_of_met1(pad_flags):
    found = function("HA")
    devices = sizing.size(found, 2, name="HA_2")
    drawing = generator.draw("HA_2", found, devices)
    assert pad_flags and all(pad_flags)
    met1 = drawing.boxes[layers.MET1]
    for port, (x, y) in drawing.pins.items():
        x0, y0, x1, y1 = generator.pad_box(x, y)
        gaps = [max(left - x1, x0 - right, bottom - y1, y0 - top) for left, bottom, right, top in met1]
        assert min(gaps) >= generator.rules.MET1_SPACE, port


def test_an_open_cell_routes_without_pin_pads(pad_flags):
    # HA at k = 1/3 has every device at 0.42 um, which leaves li1 tracks beside both rows.
    found = function("HA")
    generator.draw("HA", found, sizing.size(found, 1, inner=sizing.Fraction(1, 3)))
    assert pad_flags and not any(pad_flags)


def test_a_rail_met_once_between_two_fingers_is_contacted():
    # INV_4's two finger pairs share their rail node between them, met at one place only.
    found, devices = sized("INV", drive=4)
    drawing = generator.draw("INV_4", found, devices)
    licons = {(x0 + x1) // 2 for x0, y0, x1, y1 in drawing.boxes[layers.LICON] if y1 < template.N_BAND[1] + 1}
    poly = sorted({(x0 + x1) // 2 for x0, y0, x1, y1 in drawing.boxes[layers.POLY] if y1 - y0 > x1 - x0})
    assert len(poly) == 2
    assert any(poly[0] < x < poly[1] for x in licons)


def test_tie_draws_two_columns_each_with_its_diode_held_gate():
    found, devices = sized("TIE")
    drawing = generator.draw("TIE", found, devices)
    assert sorted(drawing.order) == ["HIb", "LOb"]
    assert set(drawing.pins) == {"HI", "LO"}


@pytest.mark.parametrize("name, sites", [("FILL1", 1), ("FILL2", 2)])
def test_a_fill_draws_nothing_of_its_own(name, sites):
    found, devices = sized(name)
    drawing = generator.draw(name, found, devices)
    assert (drawing.role, drawing.sites, drawing.boxes) == ("fill", sites, {})


def test_a_fill_of_no_site_is_refused():
    with pytest.raises(CellError, match="FILL0: a fill needs one site"):
        generator.fill("FILL0", 0)


# ------------------------------------------------------------------
#  Folded adders: fingers in turn, stages alone, pads joined
# ------------------------------------------------------------------

def test_the_fingers_of_a_pair_are_placed_in_turn():
    found = function("HA")
    cells = generator.columns("HA_2", sizing.size(found, 2, name="HA_2"))
    placed, _ = generator._search(cells, 2, found.inputs)
    seen = {}
    for entry in placed:
        seen.setdefault(id(entry.column.n), []).append(entry.column.index)
    assert any(len(indices) > 1 for indices in seen.values())
    assert all(indices == sorted(indices) for indices in seen.values())


@pytest.fixture(scope="module")
def staged():
    found, devices = sized("FA", drive=4)
    cells = generator.columns("FA_4", devices)
    return cells, generator.by_stage("FA_4", cells, found.inputs)


def test_stage_by_stage_orders_hold_every_column_once_and_each_stage_together(staged):
    cells, tried = staged
    assert len(tried) == generator.BY_STAGE_ORDERS
    for placed, _, _, name in tried:
        assert sorted(entry.column.index for entry in placed) == list(range(len(cells)))
        stages = [entry.column.stage for entry in placed]
        assert stages == sorted(stages) and name.startswith("stage by stage")


def test_stage_by_stage_breaks_only_where_no_stage_end_meets_the_next(staged):
    # The carry stage ends and the sum stage starts on the rail; the sum stage ends on SUMb.
    _, tried = staged
    assert all(sum(1 for kinds in generator.boundaries(placed) if kinds) == 1 for placed, *_ in tried)


def test_a_search_past_its_limit_is_ordered_stage_by_stage(monkeypatch):
    found, devices = sized("FA")
    monkeypatch.setattr(generator, "SEARCH_LIMIT", 100)
    tried = generator.orders("FA", generator.columns("FA", devices), found.inputs)
    assert tried and all(name.startswith("stage by stage") for *_, name in tried)


def test_side_by_side_pads_of_one_gate_are_one_poly_bar():
    found, devices = sized("INV", drive=4)
    drawing = generator.draw("INV_4", found, devices)
    poly = drawing.boxes[layers.POLY]
    columns = sorted({(x0 + x1) // 2 for x0, y0, x1, y1 in poly if y1 - y0 > x1 - x0})
    bars = [box for box in poly if (box[0], box[2]) == (columns[0], columns[1])]
    assert len(bars) == 1 and bars[0][1] < generator.GAP_LEVEL < bars[0][3]
    assert any((box[0], box[2]) == (columns[0], columns[1]) for box in drawing.boxes[layers.LI1])


def row(gates):
    """Columns alternating VGND and X in the nfet row, VPWR and X in the pfet row."""
    placed = []
    for index, gate in enumerate(gates):
        ends = ("VGND", "X") if index % 2 == 0 else ("X", "VGND")
        column = generator.Column(index, gate, 0, SimpleNamespace(), SimpleNamespace())
        placed.append(generator.Placed(column, {"n": ends, "p": tuple("VPWR" if end == "VGND" else end for end in ends)}))
    return placed


@pytest.mark.parametrize("gates, crossing", [
    (("A", "A", "B", "C"), {2}),
    (("A", "A", "B", "B"), {0}),
], ids=["apart_preferred", "middle_of_bridged"])
def test_a_net_crosses_the_gap_at_one_boundary(gates, crossing):
    placed = row(gates)
    found, _ = generator.throughs(placed, generator.boundaries(placed), {("n", "X"), ("p", "X")})
    assert found == crossing


@pytest.mark.parametrize("neighbour", [420, 630], ids=["as_wide", "wider"])
def test_a_pad_beside_the_rows_clears_its_neighbours_diffusion(neighbour):
    # Above a 0.42 um pfet the first track clear of licon.14 is 3.23 um; a 0.63 um neighbour's
    # diffusion, running to the midpoint of the pitch, pushes the pad to the next track.
    placed = [generator.Placed(generator.Column(index, gate, 0, SimpleNamespace(finger_width=420),
                                                SimpleNamespace(finger_width=width)), {})
              for index, (gate, width) in enumerate(zip("ABC", (420, neighbour, 420)))]
    y = generator.level_room("p", 0, [0, 460, 920], placed)
    top = generator.band("p", neighbour)[1]
    assert y == (3230 if neighbour == 420 else 3570)
    assert y - generator.HALF_LICON - top >= generator.rules.POLY_LICON_DIFF_SPACE
