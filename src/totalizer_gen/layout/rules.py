# ------------------------------------------------------------------
#  rules.py : sky130 design rules the layout routes draw to
# ------------------------------------------------------------------
"""Values in nm, named as in the SkyWater periphery rule tables."""

DIFF_WIDTH = 150             # difftap.1
DIFF_SPACE = 270             # difftap.3
POLY_WIDTH = 150             # poly.1a
POLY_SPACE = 210             # poly.2
POLY_DIFF_SPACE = 75         # poly.4
DIFF_PAST_POLY = 250         # poly.7
POLY_PAST_DIFF = 130         # poly.8
LICON = 170                  # licon.1
LICON_SPACE = 170            # licon.2
DIFF_ENCLOSES_LICON = 40     # licon.5a
DIFF_ENCLOSES_LICON_END = 60  # licon.5c
TAP_ENCLOSES_LICON_END = 120  # licon.7
POLY_ENCLOSES_LICON = 50     # licon.8
POLY_ENCLOSES_LICON_END = 80  # licon.8a
LICON_GATE_SPACE = 55        # licon.11
POLY_LICON_DIFF_SPACE = 190  # licon.14
NPC_ENCLOSES_LICON = 100     # licon.15, the foundry's value
LI_WIDTH = 170               # li.1
LI_SPACE = 170               # li.3
LI_ENCLOSES_LICON_END = 80   # li.5
LI_AREA = 56_100             # li.6, in nm^2
MCON = 170                   # ct.1
MCON_SPACE = 190             # ct.2
MET1_WIDTH = 140             # m1.1
MET1_SPACE = 140             # m1.2
MET1_ENCLOSES_MCON = 30      # m1.4
MET1_ENCLOSES_MCON_END = 60  # m1.5, on two opposite sides
MET1_AREA = 83_000           # m1.6, in nm^2
IMPLANT_WIDTH = 380          # nsd.1, psd.1
IMPLANT_SPACE = 380          # nsd.2, psd.2
IMPLANT_ENCLOSES_DIFF = 125  # nsd.5a, psd.5a
NPC_WIDTH = 270              # npc.1
NPC_SPACE = 270              # npc.2
NWELL_ENCLOSES_TAP = 180     # nwell.5
TAP_NWELL_SPACE = 130        # difftap.9
