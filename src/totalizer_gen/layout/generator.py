# ------------------------------------------------------------------
#  generator.py : the project's own gdstk layout generator
# ------------------------------------------------------------------
"""Draws devices, contacts and li1 routing on the template. Implants,
wells, rails, npc, the outline and pins are added by post.finish."""

from dataclasses import dataclass, field

import gdstk

from .. import template
from ..errors import CellError
from . import layers, rules

HALF_LICON = rules.LICON // 2


@dataclass
class Drawing:
    name: str
    sites: int
    role: str = "logic"
    boxes: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)

    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise CellError(f"{self.name}: empty box on {layer} at ({x0}, {y0}, {x1}, {y1})")
        if any(value % template.GRID for value in (x0, y0, x1, y1)):
            raise CellError(f"{self.name}: box off the {template.GRID} nm grid on {layer} at ({x0}, {y0}, {x1}, {y1})")
        self.boxes.setdefault(layer, []).append((x0, y0, x1, y1))

    def licon(self, x, y):
        self.box(layers.LICON, x - HALF_LICON, y - HALF_LICON, x + HALF_LICON, y + HALF_LICON)

    @property
    def width(self):
        return template.width_of(self.sites)

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(self.name)
        for (layer, datatype), boxes in sorted(self.boxes.items()):
            for x0, y0, x1, y1 in boxes:
                cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer, datatype=datatype))
        library.write_gds(str(path))
        return path


# ------------------------------------------------------------------
#  Contacts along a device's width
# ------------------------------------------------------------------

def contact_rows(low, high, end):
    """Centres of licons in a strip from low to high, with `end` of enclosure at both ends."""
    room = high - low - 2 * end
    if room < rules.LICON:
        raise CellError(f"a strip {high - low} nm long holds no contact")
    count = 1 + (room - rules.LICON) // (rules.LICON + rules.LICON_SPACE)
    span = count * rules.LICON + (count - 1) * rules.LICON_SPACE
    first = low + end + (room - span) // 2
    first -= first % template.GRID
    return [first + HALF_LICON + k * (rules.LICON + rules.LICON_SPACE) for k in range(count)]


# ------------------------------------------------------------------
#  Inverter, one column
# ------------------------------------------------------------------

def inverter(name, devices):
    """One nfet and one pfet on a single poly column, output on the right-hand track."""
    by_kind = {device.kind: device for device in devices}
    if sorted(by_kind) != ["n", "p"] or len(devices) != 2 or any(device.fingers != 1 for device in devices):
        raise CellError(f"{name}: the own generator draws a one-column inverter only")
    drawing = Drawing(name, sites=3)
    gate_x = template.COLUMN_TRACK_FIRST + template.POLY_PITCH
    source_x, drain_x = gate_x - template.POLY_PITCH // 2, gate_x + template.POLY_PITCH // 2
    output_x = gate_x + template.POLY_PITCH
    half_poly = rules.POLY_WIDTH // 2
    diff_left = source_x - HALF_LICON - rules.DIFF_ENCLOSES_LICON
    diff_right = drain_x + HALF_LICON + rules.DIFF_ENCLOSES_LICON

    # diffusion, sized from the band edges nearest the middle
    n_width, p_width = by_kind["n"].finger_width, by_kind["p"].finger_width
    n_diff = (template.N_BAND[1] - n_width, template.N_BAND[1])
    p_diff = (template.P_BAND[0], template.P_BAND[0] + p_width)
    if n_diff[0] < template.N_BAND[0] or p_diff[1] > template.P_BAND[1]:
        raise CellError(f"{name}: a device is wider than its diffusion band")
    drawing.box(layers.DIFF, diff_left, n_diff[0], diff_right, n_diff[1])
    drawing.box(layers.DIFF, diff_left, p_diff[0], diff_right, p_diff[1])

    # gate column and its contact
    gate_y = template.ROW_TRACK_FIRST + 5 * template.TRACK_PITCH
    drawing.box(layers.POLY, gate_x - half_poly, n_diff[0] - rules.POLY_PAST_DIFF,
                gate_x + half_poly, p_diff[1] + rules.POLY_PAST_DIFF)
    drawing.box(layers.POLY, gate_x - HALF_LICON - rules.POLY_ENCLOSES_LICON, gate_y - HALF_LICON - rules.POLY_ENCLOSES_LICON_END,
                gate_x + HALF_LICON + rules.POLY_ENCLOSES_LICON, gate_y + HALF_LICON + rules.POLY_ENCLOSES_LICON_END)
    drawing.licon(gate_x, gate_y)
    pad = (gate_x - HALF_LICON, gate_y - HALF_LICON - rules.LI_ENCLOSES_LICON_END - 5,
           gate_x + HALF_LICON, gate_y + HALF_LICON + rules.LI_ENCLOSES_LICON_END + 5)
    drawing.box(layers.LI1, *pad)
    drawing.pins[by_kind["n"].gate] = (gate_x, gate_y)

    # source and drain contacts
    reach = {}
    for kind, (low, high) in (("n", n_diff), ("p", p_diff)):
        rows = contact_rows(low, high, rules.DIFF_ENCLOSES_LICON_END)
        for x in (source_x, drain_x):
            for y in rows:
                drawing.licon(x, y)
        reach[kind] = (rows[0] - HALF_LICON - rules.LI_ENCLOSES_LICON_END, rows[-1] + HALF_LICON + rules.LI_ENCLOSES_LICON_END)

    # sources to the rails
    rail_half = rules.LI_WIDTH // 2
    drawing.box(layers.LI1, source_x - HALF_LICON, -rail_half, source_x + HALF_LICON, reach["n"][1])
    drawing.box(layers.LI1, source_x - HALF_LICON, reach["p"][0], source_x + HALF_LICON, template.HEIGHT + rail_half)

    # drains to the output track
    right = output_x + rules.LI_WIDTH // 2
    drawing.box(layers.LI1, drain_x - HALF_LICON, reach["n"][0], right, reach["n"][1])
    drawing.box(layers.LI1, drain_x - HALF_LICON, reach["p"][0], right, reach["p"][1])
    drawing.box(layers.LI1, output_x - rules.LI_WIDTH // 2, reach["n"][0], right, reach["p"][1])
    drawing.pins[by_kind["n"].drain] = (output_x, gate_y)
    return drawing


# ------------------------------------------------------------------
#  Well tap, one site
# ------------------------------------------------------------------

TAP_IMPLANT_EDGE = 1300

# Along the top and bottom edges a tap carries a logic cell's implant (psdm
# at the top, nsdm at the bottom), one implant width deep. Two taps placed
# corner to corner in flipped rows otherwise met at a point with the same
# implant on both (nsdm.1 and psdm.1 at every such corner).
TAP_EDGE_STRIP = rules.IMPLANT_WIDTH


def tap(name):
    """n tap in the nwell to VPWR, p tap in the substrate to VGND, and the implants that abut every neighbour."""
    drawing = Drawing(name, sites=1, role="tap")
    x = template.COLUMN_TRACK_FIRST
    strip = (x - HALF_LICON, x + HALF_LICON)
    rail_half = rules.LI_WIDTH // 2
    top_strip = template.HEIGHT - TAP_EDGE_STRIP
    p_tap = (TAP_EDGE_STRIP + rules.IMPLANT_ENCLOSES_DIFF, 1120)
    n_tap = (2960, top_strip - rules.IMPLANT_ENCLOSES_DIFF)
    if p_tap[1] + rules.IMPLANT_ENCLOSES_DIFF > TAP_IMPLANT_EDGE or n_tap[0] - rules.NWELL_ENCLOSES_TAP < template.WELL_EDGE:
        raise CellError(f"{name}: a tap lies outside its implant or well")
    for low, high in (p_tap, n_tap):
        drawing.box(layers.TAP, strip[0], low, strip[1], high)
        for y in contact_rows(low, high, rules.TAP_ENCLOSES_LICON_END):
            drawing.licon(x, y)
    low_rows = contact_rows(*p_tap, rules.TAP_ENCLOSES_LICON_END)
    high_rows = contact_rows(*n_tap, rules.TAP_ENCLOSES_LICON_END)
    drawing.box(layers.LI1, strip[0], -rail_half, strip[1], low_rows[-1] + HALF_LICON + rules.LI_ENCLOSES_LICON_END)
    drawing.box(layers.LI1, strip[0], high_rows[0] - HALF_LICON - rules.LI_ENCLOSES_LICON_END, strip[1], template.HEIGHT + rail_half)
    drawing.box(layers.NSDM, 0, 0, drawing.width, TAP_EDGE_STRIP)
    drawing.box(layers.PSDM, 0, TAP_EDGE_STRIP, drawing.width, TAP_IMPLANT_EDGE)
    drawing.box(layers.NSDM, 0, TAP_IMPLANT_EDGE, drawing.width, top_strip)
    drawing.box(layers.PSDM, 0, top_strip, drawing.width, template.HEIGHT)
    return drawing


# ------------------------------------------------------------------
#  Dispatch
# ------------------------------------------------------------------

def draw(name, found, devices):
    if found.role == "tap":
        return tap(name)
    if found.name == "INV":
        return inverter(name, devices)
    raise CellError(f"{name}: the own generator has no drawing for {found.name} yet")
