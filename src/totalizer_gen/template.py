# ------------------------------------------------------------------
#  template.py : the 12-track cell template, stated once
# ------------------------------------------------------------------
"""Every length is held in nanometres, on the 5 nm grid."""

from dataclasses import dataclass

# Grid and rows
GRID = 5
TRACK_PITCH = 340
TRACK_COUNT = 12
HEIGHT = TRACK_PITCH * TRACK_COUNT
SITE_NAME = "totalizer_12t"
SITE_WIDTH = 460
MAX_SITES = 48
TAP_PITCH_MAX = 28_000

# Rails and tracks
RAIL_WIDTH = 480
ROW_TRACK_FIRST = 170
COLUMN_TRACK_FIRST = 230

# Device bands and wells
N_BAND = (235, 1500)
P_BAND = (2420, 3845)
WELL_EDGE = 1960
NWELL_OVERHANG = 190

# Devices
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
LENGTH = 150
LEAST_WIDTH = 420
WIDEST_FINGER = {"n": 1260, "p": 1420}
# Wn and Wp of the unit pair, chosen by the energy study
UNIT_PAIR = (420, 420)
POLY_PITCH = 460

# Body ports, as the kit names them
BODY_PORTS = {"n": "VNB", "p": "VPB"}
SUPPLY_PORTS = ("VGND", "VNB", "VPB", "VPWR")


@dataclass(frozen=True)
class Track:
    index: int
    position: int


def row_tracks():
    """Horizontal li1 and met1 tracks, bottom up."""
    return [Track(k, ROW_TRACK_FIRST + TRACK_PITCH * k) for k in range(TRACK_COUNT)]


def column_tracks(sites):
    """Vertical li1 tracks of a cell that is `sites` sites wide."""
    return [Track(k, COLUMN_TRACK_FIRST + SITE_WIDTH * k) for k in range(sites)]


def width_of(sites):
    return sites * SITE_WIDTH


def on_grid(value):
    return value % GRID == 0


def um(value):
    """Nanometres to microns, as text without trailing zeros."""
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")
