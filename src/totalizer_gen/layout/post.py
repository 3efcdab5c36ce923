# ------------------------------------------------------------------
#  post.py : KLayout step that finishes a drawn cell
# ------------------------------------------------------------------
"""Adds what both layout routes leave out: wells, implants, hvtp, npc,
rails with mcon, the outline, and pin shapes with their labels."""

import klayout.db as db

from .. import template
from ..errors import CellError
from . import crossings, layers, repair, rules


def region(cell, layer):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def add(cell, layer, shapes):
    cell.shapes(cell.layout().layer(*layer)).insert(shapes)


def npc_over(cell):
    """npc around every poly contact, with gaps under the npc spacing closed."""
    contacts = region(cell, layers.LICON) & region(cell, layers.POLY)
    grown = contacts.sized(rules.NPC_ENCLOSES_LICON).merged()
    half = rules.NPC_SPACE // 2
    return grown.sized(half).sized(-half)


def rails(cell, width):
    half_metal, half_li = template.RAIL_WIDTH // 2, rules.LI_WIDTH // 2
    half_mcon = rules.MCON // 2
    for y in (0, template.HEIGHT):
        add(cell, layers.MET1, db.Box(0, y - half_metal, width, y + half_metal))
        add(cell, layers.MET1_PIN, db.Box(0, y - half_metal, width, y + half_metal))
        add(cell, layers.LI1, db.Box(0, y - half_li, width, y + half_li))
        for track in template.column_tracks(width // template.SITE_WIDTH):
            add(cell, layers.MCON, db.Box(track.position - half_mcon, y - half_mcon, track.position + half_mcon, y + half_mcon))


def wells(cell, width, role):
    """A tap's nwell also runs past its sides, so a tap that ends a row still encloses its n tap."""
    top, past = template.HEIGHT, template.NWELL_OVERHANG
    side = past if role == "tap" else 0
    add(cell, layers.NWELL, db.Box(-side, template.WELL_EDGE, width + side, top + past))
    add(cell, layers.HVTP, db.Box(0, template.WELL_EDGE, width, top))
    if role != "tap":
        add(cell, layers.NSDM, db.Box(0, 0, width, template.WELL_EDGE))
        add(cell, layers.PSDM, db.Box(0, template.WELL_EDGE, width, top))


# ------------------------------------------------------------------
#  Pins on track crossings
# ------------------------------------------------------------------

def spans(piece, strip, horizontal):
    """Stretches (low, high) along `strip` over which `piece` covers the strip from side to side."""
    low, high = (strip.left, strip.right) if horizontal else (strip.bottom, strip.top)
    # Each gap is connected, so its bounding box gives exactly the stretch it blocks.
    blocked = sorted((box.left, box.right) if horizontal else (box.bottom, box.top)
                     for box in (gap.bbox() for gap in (db.Region(strip) - piece).each()))
    found = []
    for begin, end in blocked:
        if begin > low:
            found.append((low, begin))
        low = max(low, end)
    if low < high:
        found.append((low, high))
    return found


def bars(piece, spot, width):
    """Boxes one mcon wide along the crossing's row or column that cover `spot` and
    meet `piece` across their whole width."""
    bounds = piece.bbox() + spot
    found = []
    for horizontal in (True, False):
        if horizontal:
            strip = db.Box(bounds.left, spot.bottom, bounds.right, spot.top)
            near, far = spot.left, spot.right
        else:
            strip = db.Box(spot.left, bounds.bottom, spot.right, bounds.top)
            near, far = spot.bottom, spot.top
        for low, high in spans(piece, strip, horizontal):
            start, end = min(near, high), max(far, low)
            if horizontal:
                found.append(db.Box(start, spot.bottom, end, spot.top))
            else:
                found.append(db.Box(spot.left, start, spot.right, end))
    return [bar for bar in found if bar.left >= 0 and bar.right <= width]


def fits(keep_clear, piece, bar):
    """`bar` joins `piece` only, keeps li.3 to every other piece and opens no notch or neck."""
    addition = db.Region(bar)
    if not repair.fits(keep_clear, piece, addition, rules.LI_SPACE):
        return False
    grown = (piece + addition).merged()
    if grown.count() != 1:
        return False
    flags = grown.space_check(rules.LI_SPACE).polygons() + grown.width_check(rules.LI_WIDTH).polygons()
    return flags.interacting(addition).is_empty()


def reach(name, pin, li, piece, width, point, met1=None):
    """The least li1 bar that brings `piece` over a track crossing whose met1 pad keeps clear of
    `met1`, and that crossing."""
    keep_clear = li.dup()
    half = rules.LI_WIDTH // 2
    for y in (0, template.HEIGHT):
        keep_clear.insert(db.Box(0, y - half, width, y + half))
    keep_clear.merge()

    # Least area first, then nearest the pin's point, then lowest and leftmost
    choices = []
    for x, y in crossings.within(db.Box(0, 0, width, template.HEIGHT)):
        if met1 is not None and not crossings.free(x, y, met1):
            continue
        for bar in bars(piece, crossings.square(x, y), width):
            rank = (bar.area(), (x - point[0]) ** 2 + (y - point[1]) ** 2, y, x,
                    bar.bottom, bar.left, bar.top, bar.right)
            choices.append((rank, bar, (x, y)))
    for _, bar, crossing in sorted(choices, key=lambda choice: choice[0]):
        if fits(keep_clear, piece, bar):
            return bar, crossing

    box = piece.bbox()
    raise CellError(f"{name}: pin {pin} covers no track crossing clear of met1, and none of {len(choices)} li1 bars "
                    f"from its piece at x {template.um(box.left)} to {template.um(box.right)} um, "
                    f"y {template.um(box.bottom)} to {template.um(box.top)} um toward the crossings "
                    f"inside 0 to {template.um(width)} um keeps li.3 spacing")


def pins(cell, width, points, role):
    """Pin shapes over the whole li1 piece at each pin's point, and the labels. A piece
    that covers no track crossing, or has no room for a via whose met1 clears the cell's
    met1, first gets the least bar that reaches a crossing with that room, and its label
    goes on that crossing."""
    li = region(cell, layers.LI1).merged()
    met1 = region(cell, layers.MET1).merged()
    widened = False
    for name in sorted(points):
        x, y = points[name]
        piece = li.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        if piece.is_empty():
            raise CellError(f"{cell.name}: no li1 under pin {name} at ({template.um(x)}, {template.um(y)})")
        if not crossings.covered(piece) or not crossings.reachable(piece, met1):
            bar, (x, y) = reach(cell.name, name, li, piece, width, (x, y), met1)
            li = (li + db.Region(bar)).merged()
            piece = li.interacting(db.Region(bar))
            widened = True
        add(cell, layers.LI1_PIN, piece)
        add(cell, layers.LI1_LABEL, db.Text(name, x, y))
    if widened:
        cell.shapes(cell.layout().layer(*layers.LI1)).clear()
        add(cell, layers.LI1, li)

    label_x = template.COLUMN_TRACK_FIRST
    add(cell, layers.MET1_LABEL, db.Text("VGND", label_x, 0))
    add(cell, layers.MET1_LABEL, db.Text("VPWR", label_x, template.HEIGHT))
    if role == "logic":
        add(cell, layers.NWELL_LABEL, db.Text("VPB", label_x, template.HEIGHT))
        add(cell, layers.PWELL_LABEL, db.Text("VNB", label_x, 0))


def finish(source, target, name, sites, points, role="logic"):
    """Read the route's GDS, add the template's layers, write the final cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    try:
        layout.read(str(source))
    except RuntimeError as error:
        raise CellError(f"{name}: {source} is not a readable layout ({error})") from None
    if not layout.has_cell(name):
        raise CellError(f"{name}: {source} holds no cell {name}")
    cell = layout.cell(name)
    cell.flatten(True)
    width = template.width_of(sites)
    if sites > template.MAX_SITES:
        raise CellError(f"{name} is {sites} sites wide, over the template's cap of {template.MAX_SITES}")
    drawn = cell.bbox()
    if drawn.left < 0 or drawn.right > width:
        raise CellError(f"{name}: drawn shapes reach past its {sites} sites")

    wells(cell, width, role)
    add(cell, layers.NPC, npc_over(cell))
    rails(cell, width)
    add(cell, layers.BOUNDARY, db.Box(0, 0, width, template.HEIGHT))
    for layer in (layers.LI1, layers.MET1, layers.NWELL, layers.NSDM, layers.PSDM, layers.HVTP):
        merged = region(cell, layer).merged()
        cell.shapes(layout.layer(*layer)).clear()
        add(cell, layer, merged)
    pins(cell, width, points, role)

    options = db.SaveLayoutOptions()
    options.format, options.write_context_info = "GDS2", False
    layout.write(str(target), options)
    return target
