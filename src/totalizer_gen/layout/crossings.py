# ------------------------------------------------------------------
#  crossings.py : track crossings a router reaches from met1
# ------------------------------------------------------------------
"""A crossing counts as reached when an mcon square centred on it lies
wholly inside the pin's li1."""

import klayout.db as db

from .. import template
from . import rules


def square(x, y):
    half = rules.MCON // 2
    return db.Box(x - half, y - half, x + half, y + half)


def within(box):
    """Crossings (x, y) whose mcon square lies inside `box`, bottom up, then left to right."""
    sites = max(0, box.right) // template.SITE_WIDTH + 1
    return [(column.position, row.position)
            for row in template.row_tracks() for column in template.column_tracks(sites)
            if square(column.position, row.position).inside(box)]


def covered(region):
    """Crossings whose mcon square lies wholly inside `region`."""
    region = region.merged()
    return [(x, y) for x, y in within(region.bbox())
            if (db.Region(square(x, y)) - region).is_empty()]
