# ------------------------------------------------------------------
#  test_template.py : template values against the written LEF
# ------------------------------------------------------------------

import re

import pytest

from totalizer_gen import template


def nm(text):
    return round(float(text) * 1000)


def size_of(text):
    width, height = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.M).groups()
    return nm(width), nm(height)


def pin_rects(text, pin, layer):
    """RECTs of one layer inside one PIN block, in nm."""
    block = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}\n", text, re.M | re.S).group(1)
    found, current = [], None
    for line in block.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            current = words[1]
        elif words[:1] == ["RECT"] and current == layer:
            found.append(tuple(nm(word) for word in words[1:5]))
    return found


# ------------------------------------------------------------------
#  Plain template facts
# ------------------------------------------------------------------

def test_height_is_twelve_tracks_of_340_nm():
    assert (template.TRACK_COUNT, template.TRACK_PITCH) == (12, 340)
    assert template.HEIGHT == 4080
    assert template.um(template.HEIGHT) == "4.08"


def test_row_tracks_sit_at_170_plus_340_k():
    assert [track.position for track in template.row_tracks()] == [170 + 340 * k for k in range(12)]


def test_well_edge_lies_between_the_device_bands():
    assert template.WELL_EDGE == 1960
    assert template.N_BAND[1] < template.WELL_EDGE < template.P_BAND[0]


# ------------------------------------------------------------------
#  Written LEF
# ------------------------------------------------------------------

def test_site_lef_matches_template(built):
    text = (built / "lef" / "totalizer_site.lef").read_text()
    assert re.search(rf"^SITE {template.SITE_NAME}$", text, re.M)
    assert size_of(text) == (template.SITE_WIDTH, template.HEIGHT)


@pytest.mark.parametrize("name", ["INV_1", "TAP"])
def test_cell_size_is_whole_sites_of_template_height(built, name):
    text = (built / "lef" / f"{name}.lef").read_text()
    width, height = size_of(text)
    assert height == template.HEIGHT
    assert width > 0 and width % template.SITE_WIDTH == 0
    assert re.search(r"^  SITE (\S+) ;", text, re.M).group(1) == template.SITE_NAME


@pytest.mark.parametrize("name", ["INV_1", "TAP"])
def test_met1_rails_are_rail_width_centred_on_rows(built, name):
    text = (built / "lef" / f"{name}.lef").read_text()
    for pin, centre in (("VGND", 0), ("VPWR", template.HEIGHT)):
        rails = pin_rects(text, pin, "met1")
        assert rails, f"{name}: no met1 on {pin}"
        for _, bottom, _, top in rails:
            assert top - bottom == template.RAIL_WIDTH
            assert bottom + top == 2 * centre


def test_tap_is_a_core_welltap(built):
    text = (built / "lef" / "TAP.lef").read_text()
    assert re.search(r"^  CLASS (.+) ;", text, re.M).group(1) == "CORE WELLTAP"
