# ------------------------------------------------------------------
#  repair.py : KLayout step that mends lclayout cells to the rules
# ------------------------------------------------------------------
"""Runs on lclayout's drawn shapes before the post-processing step. Metal
and poly are only added beside shapes of the same piece, never touching or
coming within spacing of another piece, so no connection changes (sign-off's
lvs confirms it on every cell). The result is checked against the rules it
mends, the li1 and met1 widths and spacings, poly.4 (which the placement
keeps by splitting diffusion at every step in width) and licon.5a, and any
rule still broken fails the cell with its place."""

from dataclasses import dataclass, field

import klayout.db as db

from .. import template
from ..errors import CellError
from . import layers, rules

SIDE_MARGIN = rules.DIFF_SPACE // 2

# rule: (layer, cut layer, enclosure on two opposite sides, spacing, width, least area)
METALS = {
    "li": (layers.LI1, layers.LICON, rules.LI_ENCLOSES_LICON_END, rules.LI_SPACE, rules.LI_WIDTH, rules.LI_AREA),
    "m1": (layers.MET1, layers.MCON, rules.MET1_ENCLOSES_MCON_END, rules.MET1_SPACE, rules.MET1_WIDTH,
           rules.MET1_AREA),
}
RULE_NAMES = {"enclosure": {"li": "li.5", "m1": "m1.5"}, "notch": {"li": "li.3", "m1": "m1.2", "poly": "poly.2"},
              "area": {"li": "li.6", "m1": "m1.6"}, "spacing": {"li": "li.3", "m1": "m1.2", "poly": "poly.2"},
              "width": {"li": "li.1", "m1": "m1.1"}}


@dataclass
class Repaired:
    sites: int
    points: dict
    found: dict = field(default_factory=dict)    # rule: markers of the own checks before mending
    mended: dict = field(default_factory=dict)   # rule: shapes mended

    def add(self, rule, count=1):
        if count:
            self.mended[rule] = self.mended.get(rule, 0) + count


# ------------------------------------------------------------------
#  Geometry helpers
# ------------------------------------------------------------------

def covers(region, box):
    return (db.Region(box) - region).is_empty()


def own_piece(region, shape):
    return region.interacting(db.Region(shape))


def fits(region, own, addition, spacing):
    """`addition` joins `own` only: it touches no other piece and keeps the spacing to all of them."""
    others = region - own
    added = addition if isinstance(addition, db.Region) else db.Region(addition)
    if not (added & others).is_empty() or not added.interacting(others).is_empty():
        return False
    return added.separation_check(others, spacing).is_empty()


def extensions(box, amount):
    """The contact `box` extended by `amount` above and below, and left and right."""
    return [db.Box(box.left, box.bottom - amount, box.right, box.top + amount),
            db.Box(box.left - amount, box.bottom, box.right + amount, box.top)]


def enclosed(metal, box, amount):
    return any(covers(metal, pair) for pair in extensions(box, amount))


def smallest(choices, message):
    """The addition of the least added area, the earlier at a tie; `message` fails the cell when none fits."""
    if not choices:
        raise CellError(message)
    return min(choices)[2]


def grid_up(value):
    return -(-value // template.GRID) * template.GRID


# ------------------------------------------------------------------
#  Mends
# ------------------------------------------------------------------

def side_margin(diffusion, width):
    """Least distance from diffusion to either side of a cell `width` wide."""
    box = diffusion.bbox()
    return min(box.left, width - box.right)


def widen(shapes, width, result, name):
    """One more site, every shape moved half a site, when diffusion is too near a side."""
    margin = side_margin(shapes[layers.DIFF], width)
    if margin >= SIDE_MARGIN:
        return shapes, width
    shift = template.SITE_WIDTH // 2
    if margin + shift < SIDE_MARGIN:
        raise CellError(f"{name}: diffusion lies {template.um(margin)} um from a side; one more site "
                        f"can't bring it to {template.um(SIDE_MARGIN)} um (difftap.3)")
    move = db.Trans(shift, 0)
    result.points = {pin: (x + shift, y) for pin, (x, y) in result.points.items()}
    result.sites += 1
    result.add("difftap.3")
    return {layer: region.transformed(move) for layer, region in shapes.items()}, width + template.SITE_WIDTH


def enclose(metal, cuts, amount, spacing, name, rule):
    """Metal past each cut by `amount` on two opposite sides. Returns (metal, mended count)."""
    metal = metal.merged()
    mended = 0
    for cut in sorted(cuts.each(), key=lambda shape: (shape.bbox().bottom, shape.bbox().left)):
        box = cut.bbox()
        if enclosed(metal, box, amount):
            continue
        own = own_piece(metal, box)
        if own.is_empty():
            raise CellError(f"{name}: a contact at {_where(box)} has no metal over it ({rule})")
        # Above and below win a tie, being the room the lclayout route keeps free (lclayout_fixes).
        choices = []
        for order, pair in enumerate(extensions(box, amount)):
            addition = db.Region(pair) - metal
            if fits(metal, own, addition, spacing):
                choices.append((addition.area(), order, pair))
        chosen = smallest(choices, f"{name}: no room to extend metal past the contact at {_where(box)} ({rule})")
        metal = (metal + db.Region(chosen)).merged()
        mended += 1
    return metal, mended


def fill_notches(region, spacing, keep_off=None):
    """Notches narrower than `spacing` inside one piece, filled, except where a fill
    would reach `keep_off`. Returns (region, filled count)."""
    region = region.merged()
    filled = 0
    for _ in range(8):
        fills = db.Region()
        for pair in region.notch_check(spacing, False, db.Region.Projection).each():
            fill = db.Region(pair.polygon(0))
            if keep_off is None or fill.interacting(keep_off).is_empty():
                fills += fill
        if fills.is_empty():
            break
        region = (region + fills).merged()
        filled += fills.count()
    return region, filled


def pad_area(region, area, spacing, name, rule):
    """Pieces under `area`, lengthened along one side where they keep the spacing."""
    region = region.merged()
    mended = 0
    for piece in list(region.each()):
        if piece.area() >= area:
            continue
        box = piece.bbox()
        own = own_piece(region, piece)
        choices = []
        for order, (side, span) in enumerate((("right", box.height()), ("left", box.height()),
                                              ("top", box.width()), ("bottom", box.width()))):
            length = grid_up(-(-(area - piece.area()) // span))
            addition = {"right": db.Box(box.right, box.bottom, box.right + length, box.top),
                        "left": db.Box(box.left - length, box.bottom, box.left, box.top),
                        "top": db.Box(box.left, box.top, box.right, box.top + length),
                        "bottom": db.Box(box.left, box.bottom - length, box.right, box.bottom)}[side]
            if fits(region, own, db.Region(addition), spacing):
                choices.append((length * span, order, addition))
        chosen = smallest(choices, f"{name}: no room to pad the piece at {_where(box)} to {area / 1e6:g} um2 ({rule})")
        region = (region + db.Region(chosen)).merged()
        mended += 1
    return region, mended


# ------------------------------------------------------------------
#  Checks of the result
# ------------------------------------------------------------------

def _where(item):
    box = item.bbox()
    return f"({template.um(box.center().x)}, {template.um(box.center().y)})"


def broken(shapes):
    """(rule, place) of every repaired rule still broken, empty when clean."""
    found = []
    poly = shapes[layers.POLY].merged()
    diffusion = shapes[layers.DIFF].merged()
    for pair in poly.space_check(rules.POLY_SPACE).each():
        found.append((RULE_NAMES["spacing"]["poly"], _where(pair)))
    field = poly - diffusion
    # Poly meets diffusion at every gate's end; only edges apart count.
    for pair in field.separation_check(diffusion, rules.POLY_DIFF_SPACE, False, db.Region.Projection, None, None,
                                       None, True, db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
                                       db.Region.IgnoreProperties, db.Region.NeverIncludeZeroDistance).each():
        found.append(("poly.4", _where(pair)))
    for contact in (shapes[layers.LICON] & diffusion).each():
        box = contact.bbox()
        if not covers(diffusion, box.enlarged(rules.DIFF_ENCLOSES_LICON, rules.DIFF_ENCLOSES_LICON)):
            found.append(("licon.5a", _where(contact)))
    for key, (layer, cut, amount, spacing, width, area) in METALS.items():
        metal = shapes[layer].merged()
        for pair in metal.space_check(spacing).each():
            found.append((RULE_NAMES["spacing"][key], _where(pair)))
        for pair in metal.width_check(width).each():
            found.append((RULE_NAMES["width"][key], _where(pair)))
        for piece in metal.each():
            if piece.area() < area:
                found.append((RULE_NAMES["area"][key], _where(piece)))
        for shape in shapes[cut].each():
            if not enclosed(metal, shape.bbox(), amount):
                found.append((RULE_NAMES["enclosure"][key], _where(shape)))
    return found


# ------------------------------------------------------------------
#  Entry
# ------------------------------------------------------------------

def add_rails(shapes, width):
    """The rails that the post-processing step draws take part, so nothing mended comes near them."""
    for layer, half in ((layers.LI1, rules.LI_WIDTH // 2), (layers.MET1, template.RAIL_WIDTH // 2)):
        for y in (0, template.HEIGHT):
            shapes[layer] += db.Region(db.Box(0, y - half, width, y + half))


def read(source, name):
    layout = db.Layout()
    try:
        layout.read(str(source))
    except (RuntimeError, OSError) as error:
        raise CellError(f"{name}: {source} is not a readable layout ({error})") from None
    if not layout.has_cell(name):
        raise CellError(f"{name}: {source} holds no cell {name}")
    top = layout.cell(name)
    # Merged copies, since a region read from a layout empties once the layout is freed.
    shapes = {layer: db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged() for layer in layers.DRAWN}
    if shapes[layers.DIFF].is_empty():
        raise CellError(f"{name}: {source} holds no diffusion to repair")
    return layout, shapes


def write(shapes, dbu, name, target):
    out = db.Layout()
    out.dbu = dbu
    cell = out.create_cell(name)
    for layer, region in shapes.items():
        cell.shapes(out.layer(*layer)).insert(region)
    options = db.SaveLayoutOptions()
    options.format, options.write_context_info = "GDS2", False
    out.write(str(target), options)


def require_clean(source, name, sites):
    """A cell recorded under the plain lclayout route must need no mending."""
    _, shapes = read(source, name)
    width = template.width_of(sites)
    add_rails(shapes, width)
    left = broken(shapes)
    if side_margin(shapes[layers.DIFF], width) < SIDE_MARGIN:
        left.append(("difftap.3", "a cell side"))
    if left:
        rules_left = ", ".join(sorted({rule for rule, _ in left}))
        raise CellError(f"{name}: lclayout did not draw it clean ({rules_left}), so its route must be "
                        f"lclayout+repair in cells.toml")


def tidy(source, name, sites):
    """An own-route cell: notches inside a net filled and small pieces padded, as the repair step
    does, then the same rules checked. Nothing else is moved, and a rule still broken fails the cell.
    Returns {rule: shapes mended}."""
    layout, shapes = read(source, name)
    width = template.width_of(sites)
    add_rails(shapes, width)
    mended = {}
    for key, layer, spacing in (("li", layers.LI1, rules.LI_SPACE), ("m1", layers.MET1, rules.MET1_SPACE)):
        shapes[layer], count = fill_notches(shapes[layer], spacing)
        mended[RULE_NAMES["notch"][key]] = mended.get(RULE_NAMES["notch"][key], 0) + count
    for key, (layer, _, _, spacing, _, area) in METALS.items():
        shapes[layer], count = pad_area(shapes[layer], area, spacing, name, RULE_NAMES["area"][key])
        mended[RULE_NAMES["area"][key]] = mended.get(RULE_NAMES["area"][key], 0) + count
    left = broken(shapes)
    if side_margin(shapes[layers.DIFF], width) < SIDE_MARGIN:
        left.append(("difftap.3", "a cell side"))
    if left:
        listed = "; ".join(f"{rule} at {place}" for rule, place in left[:8])
        raise CellError(f"{name}: the own route left {len(left)} broken rule(s): {listed}")
    write(shapes, layout.dbu, name, source)
    return {rule: count for rule, count in mended.items() if count}


def repair(source, target, name, sites, points):
    """Mend the raw lclayout cell `source` into `target`. Returns a Repaired record."""
    layout, shapes = read(source, name)
    result = Repaired(sites, dict(points))
    shapes, width = widen(shapes, template.width_of(sites), result, name)
    add_rails(shapes, width)
    for rule, _ in broken(shapes):
        result.found[rule] = result.found.get(rule, 0) + 1
    result.found.update(result.mended)

    for key, (layer, cut, amount, spacing, _, _) in METALS.items():
        metal, count = enclose(shapes[layer], shapes[cut], amount, spacing, name, RULE_NAMES["enclosure"][key])
        shapes[layer] = metal
        result.add(RULE_NAMES["enclosure"][key], count)
    # Poly fills stay off diffusion (poly.4) and off diffusion contacts (licon.11).
    diffusion = shapes[layers.DIFF].merged()
    keep_off = {layers.POLY: diffusion.sized(rules.POLY_DIFF_SPACE)
                + (shapes[layers.LICON] & diffusion).sized(rules.LICON_GATE_SPACE)}
    for key, layer, spacing in (("poly", layers.POLY, rules.POLY_SPACE), ("li", layers.LI1, rules.LI_SPACE),
                                ("m1", layers.MET1, rules.MET1_SPACE)):
        shapes[layer], count = fill_notches(shapes[layer], spacing, keep_off.get(layer))
        result.add(RULE_NAMES["notch"][key], count)
    for key, (layer, _, _, spacing, _, area) in METALS.items():
        shapes[layer], count = pad_area(shapes[layer], area, spacing, name, RULE_NAMES["area"][key])
        result.add(RULE_NAMES["area"][key], count)

    if not result.mended:
        raise CellError(f"{name}: lclayout drew it clean and the repair mended nothing, so its route "
                        f"must be lclayout in cells.toml")
    left = broken(shapes)
    if left:
        listed = "; ".join(f"{rule} at {place}" for rule, place in left[:8])
        raise CellError(f"{name}: the repair left {len(left)} broken rule(s): {listed}")

    write(shapes, layout.dbu, name, target)
    return result
