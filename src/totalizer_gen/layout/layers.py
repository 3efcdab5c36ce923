# ------------------------------------------------------------------
#  layers.py : sky130A GDS layer and datatype numbers
# ------------------------------------------------------------------

NWELL = (64, 20)
NWELL_LABEL = (64, 5)
NWELL_PIN = (64, 16)
PWELL_LABEL = (64, 59)
PWELL_PIN = (122, 16)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
HVTP = (78, 44)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
LI1_PIN = (67, 16)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA = (68, 44)
MET2 = (69, 20)
BOUNDARY = (235, 4)

# Layers a layout route draws, before the post-processing step
DRAWN = [DIFF, POLY, LICON, LI1, MCON, MET1]
