# ------------------------------------------------------------------
#  sky130a_tech.py : lclayout tech module for the sky130A template
# ------------------------------------------------------------------
"""Loaded by lclayout with `--tech`, so the lower-case names are lclayout's.

Lengths are in nanometres (`db_unit` = 1 nm). Dimensions come from the
template and rule values from `rules`. Rule names are those of the kit's
KLayout deck (sky130A_mr.drc) and Magic tech file (sky130A.tech).
"""

from types import SimpleNamespace

from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter
from lclayout.writer.lef_writer import LefWriter

from totalizer_gen import template
from totalizer_gen.layout import layers, lclayout_fixes, rules

db_unit = 1e-9

# Rules that rules.py does not hold
POLY_LICON_PDIFF_SPACE = 235     # licon.9 + psdm.5a
NWELL_ENCLOSES_PDIFF = 180       # difftap.8

# ------------------------------------------------------------------
#  Template
# ------------------------------------------------------------------
unit_cell_width = template.SITE_WIDTH
unit_cell_height = template.HEIGHT

gate_length = template.LENGTH
gate_extension = rules.POLY_PAST_DIFF

transistor_channel_width_sizing = 1
minimum_gate_width_nfet = template.LEAST_WIDTH
minimum_gate_width_pfet = template.LEAST_WIDTH

# lclayout uses one offset for both rows, so the bands must mirror.
transistor_offset_y = template.N_BAND[0]
assert template.HEIGHT - template.P_BAND[1] == transistor_offset_y

# Gates sit on 460k, li1 columns on 230 + 460k
routing_grid_pitch_x = template.SITE_WIDTH // 2
routing_grid_pitch_y = template.TRACK_PITCH
grid_offset_x = template.COLUMN_TRACK_FIRST
grid_offset_y = template.ROW_TRACK_FIRST

# lclayout appends device access rows to this list, so it stays a list.
# The first and last tracks lie under the met1 rails and are no use to a
# signal, so the rails' centre lines take their place: a supply reaches its
# rail there, and no other net can come nearer than a track to it.
grid_ys = [0] + [track.position for track in template.row_tracks()[1:-1]] + [template.HEIGHT]

# ------------------------------------------------------------------
#  Rails and pins
# ------------------------------------------------------------------
# Rails on li1 only. Drawn on met1 as well, lclayout stacks mcon on the
# rail contacts and leaves met1 notches (m1.2) beside the rail, and at a
# 460 nm unit it draws no rail mcon of its own. The met1 rails and their
# mcon come from the post-processing step.
power_rail_width = rules.LI_WIDTH
power_layer = [l_metal1]

# Rail mcon, one at each site centre as in the kit's cells. Release 0.0.18
# does not read this.
power_vias = {l_via1: [template.SITE_WIDTH // 2]}

pin_layer = l_metal1
minimum_pin_width = rules.LI_WIDTH

connectable_layers = {l_nwell}

# ------------------------------------------------------------------
#  Routing
# ------------------------------------------------------------------
routing_layers = {
    l_ndiffusion: '',
    l_pdiffusion: '',
    l_poly: 'hv',
    l_metal1: 'hv',
    l_metal2: 'hv',
}

wire_width = {
    l_poly: rules.POLY_WIDTH,
    l_metal1: rules.LI_WIDTH,
    l_metal2: rules.MET1_WIDTH,
}
wire_width_horizontal = dict(wire_width)

via_size = {
    l_ndiff_contact: rules.LICON,
    l_pdiff_contact: rules.LICON,
    l_poly_contact: rules.LICON,
    l_via1: rules.MCON,
}

minimum_width = dict(wire_width)

# lclayout marks two routing nodes as conflicting when they sit exactly at
# the rule distance (its search box counts touching), which would block every
# second 340 nm track. Each spacing is therefore given 1 nm short. Shapes sit
# on the 5 nm grid, so no gap between the rule and 1 nm less can be drawn.
TOUCH_ALLOWANCE = 1

spacing_rules = {
    (l_ndiffusion, l_ndiffusion): rules.DIFF_SPACE,
    (l_pdiffusion, l_pdiffusion): rules.DIFF_SPACE,
    (l_ndiffusion, l_pdiffusion): rules.DIFF_SPACE,
    (l_poly, l_poly): rules.POLY_SPACE,
    (l_poly, l_ndiff_contact): rules.LICON_GATE_SPACE,
    (l_poly, l_pdiff_contact): rules.LICON_GATE_SPACE,
    (l_poly_contact, l_ndiffusion): rules.POLY_LICON_DIFF_SPACE,
    (l_poly_contact, l_pdiffusion): POLY_LICON_PDIFF_SPACE,
    (l_poly_contact, l_poly_contact): rules.LICON_SPACE,
    (l_ndiff_contact, l_ndiff_contact): rules.LICON_SPACE,
    (l_pdiff_contact, l_pdiff_contact): rules.LICON_SPACE,
    (l_ndiff_contact, l_pdiff_contact): rules.LICON_SPACE,
    (l_ndiff_contact, l_poly_contact): rules.LICON_SPACE,
    (l_pdiff_contact, l_poly_contact): rules.LICON_SPACE,
    (l_metal1, l_metal1): rules.LI_SPACE,
    (l_via1, l_via1): rules.MCON_SPACE,
    (l_metal2, l_metal2): rules.MET1_SPACE,
}

# poly.4 is left out. lclayout adds it to the diffusion enclosure of a
# contact and so keeps every diffusion contact 0.27 um from poly, which
# blocks the contact row beside a gate end, and its negotiation never
# moves the contact away.
min_spacing = {pair: rule - TOUCH_ALLOWANCE for pair, rule in spacing_rules.items()}

# Internal wells only, the real nwell is drawn at the template edge later.
min_spacing[l_nwell, l_pwell] = 0

# li.5 asks 80 nm of li1 past licon on two opposite sides only. lclayout
# draws square enclosures, and 80 on every side puts a device's source and
# drain pads 130 nm apart (li.3 needs 170), so li1 gets none here. Likewise
# met1 gets the 30 nm of m1.4 and not the 60 nm of m1.5, because a 290 nm
# pad on the contact row next to a rail ends 125 nm from it (m1.2 needs 140).
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): rules.DIFF_ENCLOSES_LICON_END,
    (l_pdiffusion, l_pdiff_contact): rules.DIFF_ENCLOSES_LICON_END,
    (l_poly, l_poly_contact): rules.POLY_ENCLOSES_LICON_END,
    (l_metal1, l_ndiff_contact): 0,
    (l_metal1, l_pdiff_contact): 0,
    (l_metal1, l_poly_contact): 0,
    (l_metal1, l_via1): 0,
    (l_metal2, l_via1): rules.MET1_ENCLOSES_MCON,
    (l_nwell, l_pdiffusion): NWELL_ENCLOSES_PDIFF,
    # Logic cells carry no taps, so no tap site may fit in either well.
    (l_nwell, l_nplus): template.HEIGHT,
    (l_pwell, l_pplus): template.HEIGHT,
    (l_nplus, l_ndiff_contact): rules.DIFF_ENCLOSES_LICON_END,
    (l_pplus, l_pdiff_contact): rules.DIFF_ENCLOSES_LICON_END,
}

# No notch filling. Release 0.0.18 fills notches of separate shapes with
# `Region += shape`, which KLayout 0.30 refuses for its PolygonWithProperties,
# so the run stops there. Notches are left to the DRC run.
minimum_notch = {}

# No minimum areas. lclayout's area fixer (an SMT model) returned UNSAT on
# INV_1, HA_1 and FA_1 alike and left the shapes as drawn, so small li1 and
# met1 pieces are padded by the repair step instead (li.6 and m1.6).
min_area = {}

# Routing costs
orientation_change_penalty = 100

weights_horizontal = {
    l_poly: 2,
    l_metal1: 1,
    l_metal2: 2,
}
weights_vertical = dict(weights_horizontal)

via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 1000,
}

multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}

# ------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------
# Wells, implants and tap markers are left to the post-processing step.
output_map = {
    l_ndiffusion: layers.DIFF,
    l_pdiffusion: layers.DIFF,
    l_poly: layers.POLY,
    l_ndiff_contact: layers.LICON,
    l_pdiff_contact: layers.LICON,
    l_poly_contact: layers.LICON,
    l_metal1: layers.LI1,
    l_metal1_label: layers.LI1_LABEL,
    l_metal1_pin: layers.LI1_PIN,
    l_via1: layers.MCON,
    l_metal2: layers.MET1,
    l_metal2_label: layers.MET1_LABEL,
    l_metal2_pin: layers.MET1_PIN,
    l_abutment_box: layers.BOUNDARY,
}

lef_layer_names = {
    l_metal1: 'li1',
    l_metal2: 'met1',
}

output_writers = [
    GdsWriter(db_unit=db_unit, output_map=output_map),
    LefWriter(
        output_map=lef_layer_names,
        obstruction_layers=[l_metal1, l_metal2],
        site=template.SITE_NAME,
        db_unit=1e-6,
    ),
]

# ------------------------------------------------------------------
#  Rules the tables above can't carry
# ------------------------------------------------------------------
# Poly kept off diffusion, met1 kept off the rails, contact pads kept apart
# and off the rails, diffusion broken at every step in width and every break
# two columns wide: see lclayout_fixes.
lclayout_fixes.install(SimpleNamespace(**globals()))
