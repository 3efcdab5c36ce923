# ------------------------------------------------------------------
#  test_repair.py : mends of raw lclayout cells, rule by rule
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from totalizer_gen import template
from totalizer_gen.errors import CellError
from totalizer_gen.layout import layers, repair, rules

NAME = "HA_1"
SITES = 3
WIDTH = template.width_of(SITES)
DIFFUSION = db.Box(460, 600, 920, 1500)
CONTACT = db.Box(600, 2000, 770, 2170)
# ABOVE sits 100 nm over an upward li.5 extension of CONTACT and 180 nm over a sideways one.
ABOVE = db.Box(600, 2350, 770, 2520)
HALF_SITE = template.SITE_WIDTH // 2


# ------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------

def region(*boxes):
    found = db.Region()
    for box in boxes:
        found.insert(box)
    return found


def covered(metal, box):
    return (db.Region(box) - metal).is_empty()


def same(first, second):
    return (first ^ second).is_empty()


def write_cell(path, shapes, name=NAME):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, boxes in shapes.items():
        for box in boxes:
            cell.shapes(layout.layer(*layer)).insert(box)
    layout.write(str(path))
    return path


def read_layer(path, layer, name=NAME):
    """Merged here, since a region read from a layout goes empty once the layout is freed."""
    layout = db.Layout()
    layout.read(str(path))
    return db.Region(layout.cell(name).begin_shapes_rec(layout.layer(*layer))).merged()


def contact_cell(path, past):
    """Diffusion well inside, one licon under an li1 pad `past` nm beyond it above and below."""
    return write_cell(path, {layers.DIFF: [DIFFUSION], layers.LICON: [CONTACT],
                             layers.LI1: [CONTACT.enlarged(0, past)]})


# ------------------------------------------------------------------
#  li.5 and m1.5
# ------------------------------------------------------------------

def test_short_licon_enclosure_is_mended(tmp_path):
    raw = contact_cell(tmp_path / "raw.gds", rules.LI_ENCLOSES_LICON_END - 5)
    target = tmp_path / "repaired.gds"
    result = repair.repair(raw, target, NAME, SITES, {})
    li1 = read_layer(target, layers.LI1)
    end = rules.LI_ENCLOSES_LICON_END
    assert result.mended["li.5"] == 1
    assert covered(li1, CONTACT.enlarged(0, end)) or covered(li1, CONTACT.enlarged(end, 0))


@pytest.mark.parametrize("amount, spacing, rule", [
    (rules.LI_ENCLOSES_LICON_END, rules.LI_SPACE, "li.5"),
    (rules.MET1_ENCLOSES_MCON_END, rules.MET1_SPACE, "m1.5"),
])
@pytest.mark.parametrize("short, expected", [(5, 1), (0, 0)])
def test_enclosure_mended_only_when_short(amount, spacing, rule, short, expected):
    metal = region(CONTACT.enlarged(0, amount - short))
    mended, count = repair.enclose(metal, region(CONTACT), amount, spacing, NAME, rule)
    assert count == expected
    assert covered(mended, CONTACT.enlarged(0, amount))
    if not expected:
        assert same(mended, metal)


def test_enclosure_takes_the_sides_when_above_is_taken():
    metal = region(CONTACT, ABOVE)
    mended, count = repair.enclose(metal, region(CONTACT), 80, rules.LI_SPACE, NAME, "li.5")
    assert count == 1
    assert covered(mended, CONTACT.enlarged(80, 0))
    assert mended.count() == 2


def test_enclosure_never_joins_another_piece():
    right = db.Box(850, 2000, 1020, 2170)  # touches a rightward extension
    metal = region(CONTACT, ABOVE, right)
    with pytest.raises(CellError, match=r"^HA_1: no room.*li\.5"):
        repair.enclose(metal, region(CONTACT), 80, rules.LI_SPACE, NAME, "li.5")


# ------------------------------------------------------------------
#  li.6 and m1.6
# ------------------------------------------------------------------

@pytest.mark.parametrize("area, spacing, width", [
    (rules.LI_AREA, rules.LI_SPACE, 170),
    (rules.MET1_AREA, rules.MET1_SPACE, 200),
])
@pytest.mark.parametrize("short, expected", [(template.GRID, 1), (0, 0)])
def test_small_piece_padded_to_the_area(area, spacing, width, short, expected):
    piece = region(db.Box(0, 0, width, area // width - short))
    padded, count = repair.pad_area(piece, area, spacing, NAME, "area")
    assert count == expected
    assert padded.area() >= area
    assert covered(padded, piece.bbox())
    if not expected:
        assert same(padded, piece)


# ------------------------------------------------------------------
#  poly.2 notch
# ------------------------------------------------------------------

def u_shape(notch, arm=175, base=150, height=600):
    right = 2 * arm + notch
    points = [(0, 0), (right, 0), (right, height), (arm + notch, height), (arm + notch, base),
              (arm, base), (arm, height), (0, height)]
    return db.Polygon([db.Point(x, y) for x, y in points])


@pytest.mark.parametrize("notch, expected", [(rules.POLY_SPACE - 5, 1), (rules.POLY_SPACE, 0)])
def test_poly_notch_filled_only_when_narrow(notch, expected):
    shape = u_shape(notch)
    poly, count = repair.fill_notches(db.Region(shape), rules.POLY_SPACE)
    assert count == expected
    assert same(poly, region(shape.bbox()) if expected else db.Region(shape))


# ------------------------------------------------------------------
#  difftap.3 side margin
# ------------------------------------------------------------------

def test_diffusion_near_a_side_widens_the_cell(tmp_path):
    diffusion = db.Box(repair.SIDE_MARGIN - 5, 600, 920, 1500)
    raw = write_cell(tmp_path / "raw.gds", {layers.DIFF: [diffusion]})
    target = tmp_path / "repaired.gds"
    result = repair.repair(raw, target, NAME, SITES, {"A": (230, 1190)})
    half_rail = rules.LI_WIDTH // 2
    assert result.sites == SITES + 1
    assert result.mended == {"difftap.3": 1}
    assert result.points == {"A": (230 + HALF_SITE, 1190)}
    assert read_layer(target, layers.DIFF).bbox() == diffusion.moved(HALF_SITE, 0)
    assert read_layer(target, layers.LI1).bbox() == db.Box(0, -half_rail, WIDTH + template.SITE_WIDTH,
                                                           template.HEIGHT + half_rail)


def test_diffusion_at_the_margin_is_left_alone():
    shapes = {layers.DIFF: region(db.Box(repair.SIDE_MARGIN, 600, WIDTH - repair.SIDE_MARGIN, 1500))}
    result = repair.Repaired(SITES, {"A": (230, 1190)})
    moved, width = repair.widen(shapes, WIDTH, result, NAME)
    assert width == WIDTH
    assert moved is shapes
    assert result.sites == SITES
    assert result.points == {"A": (230, 1190)}
    assert not result.mended


# ------------------------------------------------------------------
#  Unreadable sources
# ------------------------------------------------------------------

def missing(path):
    return path


def garbled(path):
    path.write_text("not a layout\n")
    return path


def other_cell(path):
    return write_cell(path, {layers.DIFF: [DIFFUSION]}, name="INV_1")


@pytest.mark.parametrize("make, message", [
    (missing, "is not a readable layout"),
    (garbled, "is not a readable layout"),
    (other_cell, "holds no cell HA_1"),
])
def test_unreadable_source_names_the_cell(tmp_path, make, message):
    source = make(tmp_path / "raw.gds")
    with pytest.raises(CellError, match=rf"^HA_1: .*{message}"):
        repair.repair(source, tmp_path / "repaired.gds", NAME, SITES, {})


# ------------------------------------------------------------------
#  Plain lclayout route
# ------------------------------------------------------------------

def test_plain_route_refuses_a_cell_that_needs_mending(tmp_path):
    raw = contact_cell(tmp_path / "raw.gds", rules.LI_ENCLOSES_LICON_END - 5)
    with pytest.raises(CellError, match=r"^HA_1: .*li\.5.*lclayout\+repair"):
        repair.require_clean(raw, NAME, SITES)


def test_plain_route_accepts_a_clean_cell(tmp_path):
    raw = contact_cell(tmp_path / "raw.gds", rules.LI_ENCLOSES_LICON_END)
    assert repair.require_clean(raw, NAME, SITES) is None


def test_repair_route_refuses_a_cell_that_needs_none(tmp_path):
    raw = contact_cell(tmp_path / "raw.gds", rules.LI_ENCLOSES_LICON_END)
    with pytest.raises(CellError, match=r"^HA_1: .*mended nothing.*route\s+must be lclayout"):
        repair.repair(raw, tmp_path / "repaired.gds", NAME, SITES, {})


def test_markers_found_are_counted_before_mending(tmp_path):
    raw = contact_cell(tmp_path / "raw.gds", rules.LI_ENCLOSES_LICON_END - 5)
    result = repair.repair(raw, tmp_path / "repaired.gds", NAME, SITES, {})
    # The pad, 170 by 320 nm, is also under the li1 area (li.6), and the li.5 mend clears both.
    assert result.found == {"li.5": 1, "li.6": 1}
    assert result.mended == {"li.5": 1}


# ------------------------------------------------------------------
#  Checks the repair does not mend
# ------------------------------------------------------------------

def checked(poly_boxes, diffusion_boxes, licon_boxes=()):
    shapes = {layer: db.Region() for layer in layers.DRAWN}
    shapes[layers.POLY] = region(*poly_boxes)
    shapes[layers.DIFF] = region(*diffusion_boxes)
    shapes[layers.LICON] = region(*licon_boxes)
    return [rule for rule, _ in repair.broken(shapes)]


@pytest.mark.parametrize("gap, found", [(rules.POLY_DIFF_SPACE - 5, True), (rules.POLY_DIFF_SPACE, False)])
def test_poly_beside_diffusion_is_found_but_not_a_gate_end(gap, found):
    # A gate crossing its own diffusion, and a second diffusion beside the gate's end.
    gate = db.Box(1000, 400, 1150, 1300)
    own = db.Box(700, 600, 1450, 1100)
    beside = db.Box(1150 + gap, 1150, 1600, 1500)
    assert ("poly.4" in checked([gate], [own, beside])) == found


@pytest.mark.parametrize("inset, found", [(rules.DIFF_ENCLOSES_LICON - 5, True), (rules.DIFF_ENCLOSES_LICON, False)])
def test_contact_too_near_its_diffusion_edge_is_found(inset, found):
    diffusion = db.Box(500, 500, 1000, 1000)
    contact = db.Box(500 + inset, 600, 500 + inset + rules.LICON, 600 + rules.LICON)
    assert ("licon.5a" in checked([], [diffusion], [contact])) == found


# ------------------------------------------------------------------
#  Own route tidy
# ------------------------------------------------------------------

def rails(layer):
    """The rails tidy adds to li1 and met1, which it writes back with the cell."""
    half = rules.LI_WIDTH // 2 if layer == layers.LI1 else template.RAIL_WIDTH // 2
    return region(*(db.Box(0, y - half, WIDTH, y + half) for y in (0, template.HEIGHT)))


def drawn(path, layer):
    return read_layer(path, layer) - rails(layer)


def test_tidy_leaves_a_clean_cell_alone(tmp_path):
    li1, met1 = CONTACT.enlarged(0, 150), CONTACT.enlarged(30, 150)
    shapes = {layers.DIFF: [DIFFUSION], layers.LICON: [CONTACT], layers.LI1: [li1],
              layers.MCON: [CONTACT], layers.MET1: [met1]}
    raw = write_cell(tmp_path / "raw.gds", shapes)
    assert repair.tidy(raw, NAME, SITES) == {}
    assert same(read_layer(raw, layers.LI1), region(li1) + rails(layers.LI1))
    assert same(read_layer(raw, layers.MET1), region(met1) + rails(layers.MET1))
    for layer in (layers.DIFF, layers.LICON, layers.MCON):
        assert same(read_layer(raw, layer), region(*shapes[layer]))


@pytest.mark.parametrize("notch, expected", [(rules.LI_SPACE - 10, {"li.3": 1}), (rules.LI_SPACE, {})])
def test_tidy_fills_an_li1_notch_only_when_narrow(tmp_path, notch, expected):
    shape = u_shape(notch, base=rules.LI_WIDTH).moved(400, 1000)
    raw = write_cell(tmp_path / "raw.gds", {layers.DIFF: [DIFFUSION], layers.LI1: [shape]})
    assert repair.tidy(raw, NAME, SITES) == expected
    assert same(drawn(raw, layers.LI1), region(shape.bbox()) if expected else db.Region(shape))


@pytest.mark.parametrize("short, expected", [(template.GRID, {"m1.6": 1}), (0, {})])
def test_tidy_pads_a_met1_piece_only_when_small(tmp_path, short, expected):
    width = 200
    piece = db.Box(600, 1000, 600 + width, 1000 + rules.MET1_AREA // width - short)
    raw = write_cell(tmp_path / "raw.gds", {layers.DIFF: [DIFFUSION], layers.MET1: [piece]})
    assert repair.tidy(raw, NAME, SITES) == expected
    met1 = drawn(raw, layers.MET1)
    assert met1.area() >= rules.MET1_AREA
    assert covered(met1, piece)
    if not expected:
        assert same(met1, region(piece))


@pytest.mark.parametrize("gap, fails", [(rules.LI_SPACE - 10, True), (rules.LI_SPACE, False)])
def test_tidy_fails_on_two_li1_pieces_too_close(tmp_path, gap, fails):
    # Two pieces, so there is no notch to fill and tidy can only report the spacing.
    left = db.Box(400, 1000, 400 + rules.LI_WIDTH, 1400)
    right = left.moved(rules.LI_WIDTH + gap, 0)
    raw = write_cell(tmp_path / "raw.gds", {layers.DIFF: [DIFFUSION], layers.LI1: [left, right]})
    before = raw.read_bytes()
    if not fails:
        assert repair.tidy(raw, NAME, SITES) == {}
        return
    with pytest.raises(CellError, match=r"^HA_1: the own route left 1 broken rule\(s\): li\.3 at \(0\.65, 1\.2\)$"):
        repair.tidy(raw, NAME, SITES)
    assert raw.read_bytes() == before


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("margin, fails", [(repair.SIDE_MARGIN - 5, True), (repair.SIDE_MARGIN, False)])
def test_tidy_fails_on_diffusion_near_a_side(tmp_path, side, margin, fails):
    if side == "left":
        diffusion = db.Box(margin, 600, 920, 1500)
    else:
        diffusion = db.Box(460, 600, WIDTH - margin, 1500)
    raw = write_cell(tmp_path / "raw.gds", {layers.DIFF: [diffusion]})
    if not fails:
        assert repair.tidy(raw, NAME, SITES) == {}
        assert read_layer(raw, layers.DIFF).bbox() == diffusion
        return
    with pytest.raises(CellError, match=r"^HA_1: .*difftap\.3 at a cell side"):
        repair.tidy(raw, NAME, SITES)


def truncated(path):
    write_cell(path, {layers.DIFF: [DIFFUSION]})
    path.write_bytes(path.read_bytes()[:100])
    return path


def no_diffusion(path):
    return write_cell(path, {layers.LI1: [CONTACT.enlarged(0, 150)]})


@pytest.mark.parametrize("make, message", [
    (missing, "is not a readable layout"),
    (garbled, "is not a readable layout"),
    (truncated, "is not a readable layout"),
    (other_cell, "holds no cell HA_1"),
    (no_diffusion, "holds no diffusion"),
])
def test_tidy_unreadable_source_names_the_cell(tmp_path, make, message):
    source = make(tmp_path / "raw.gds")
    with pytest.raises(CellError, match=rf"^HA_1: .*{message}"):
        repair.tidy(source, NAME, SITES)
