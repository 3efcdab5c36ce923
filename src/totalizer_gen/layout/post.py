# ------------------------------------------------------------------
#  post.py : KLayout step that finishes a drawn cell
# ------------------------------------------------------------------
"""Adds what both layout routes leave out: wells, implants, hvtp, npc,
rails with mcon, the outline, and pin shapes with their labels."""

import klayout.db as db

from .. import template
from ..errors import CellError
from . import layers, rules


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


def pins(cell, width, points, role):
    """Pin shapes over the whole li1 piece at each pin's point, and the labels."""
    li = region(cell, layers.LI1).merged()
    for name, (x, y) in points.items():
        piece = li.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        if piece.is_empty():
            raise CellError(f"{cell.name}: no li1 under pin {name} at ({template.um(x)}, {template.um(y)})")
        add(cell, layers.LI1_PIN, piece)
        add(cell, layers.LI1_LABEL, db.Text(name, x, y))
    label_x = template.COLUMN_TRACK_FIRST
    add(cell, layers.MET1_LABEL, db.Text("VGND", label_x, 0))
    add(cell, layers.MET1_LABEL, db.Text("VPWR", label_x, template.HEIGHT))
    if role != "tap":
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
