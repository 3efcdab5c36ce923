# ------------------------------------------------------------------
#  test_lclayout_tech.py : lclayout tech module, aliases and runner
# ------------------------------------------------------------------

import sys

import pytest

from totalizer_gen import template
from totalizer_gen.errors import CellError
from totalizer_gen.layout import layers, lclayout_route
from totalizer_gen.layout import sky130a_tech as tech

SCHEMATIC = """* INV_1
.subckt INV_1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
"""


# ------------------------------------------------------------------
#  Tech module
# ------------------------------------------------------------------

def test_cell_frame_is_the_template():
    assert tech.unit_cell_height == template.HEIGHT
    assert tech.unit_cell_width == template.SITE_WIDTH
    assert tech.power_rail_width == tech.rules.LI_WIDTH
    assert tech.gate_length == template.LENGTH
    assert tech.minimum_gate_width_nfet == tech.minimum_gate_width_pfet == template.LEAST_WIDTH


def test_grid_is_the_template_tracks_with_the_rails_for_the_outer_two():
    inner = [track.position for track in template.row_tracks()[1:-1]]
    assert tech.grid_ys[:template.TRACK_COUNT] == [0, *inner, template.HEIGHT]
    assert tech.routing_grid_pitch_y == template.TRACK_PITCH
    assert tech.grid_offset_x == template.COLUMN_TRACK_FIRST
    assert 2 * tech.routing_grid_pitch_x == template.SITE_WIDTH


def test_devices_sit_in_the_bands():
    assert tech.transistor_offset_y == template.N_BAND[0]
    assert template.HEIGHT - tech.transistor_offset_y == template.P_BAND[1]


def test_output_layers_are_the_kit_layers():
    assert tech.output_map[tech.l_metal1] == layers.LI1
    assert tech.output_map[tech.l_metal2] == layers.MET1
    assert tech.output_map[tech.l_via1] == layers.MCON
    assert tech.output_map[tech.l_poly_contact] == layers.LICON
    assert tech.output_map[tech.l_abutment_box] == layers.BOUNDARY


# ------------------------------------------------------------------
#  Aliases
# ------------------------------------------------------------------

def test_aliases_map_back_to_the_kit_models():
    aliased = lclayout_route.alias_netlist(SCHEMATIC)
    assert "sky130_fd_pr" not in aliased
    assert "MMN0 Y A VGND VNB nmos W=0.42u L=0.15u" in aliased
    assert "MMP0 Y A VPWR VPB pmos W=0.42u L=0.15u" in aliased
    assert lclayout_route.restore_models(aliased) == SCHEMATIC


def test_unknown_device_is_refused():
    with pytest.raises(CellError, match="nokit_nfet"):
        lclayout_route.alias_netlist("XM1 Y A VGND VNB nokit_nfet w=0.42 l=0.15\n")


# ------------------------------------------------------------------
#  Runner
# ------------------------------------------------------------------

def fake(code):
    return [sys.executable, "-c", code]


def test_missing_executable_names_the_cell(tmp_path):
    with pytest.raises(CellError, match="INV_1.*not found"):
        lclayout_route.run("INV_1", SCHEMATIC, tmp_path / "run", tmp_path / "INV_1.json",
                           command=[str(tmp_path / "no_lclayout")])


def test_nonzero_exit_names_the_cell(tmp_path):
    with pytest.raises(CellError, match="INV_1: lclayout crashed"):
        lclayout_route.run("INV_1", SCHEMATIC, tmp_path / "run", tmp_path / "INV_1.json",
                           command=fake("import sys; sys.exit(3)"))
    assert not (tmp_path / "INV_1.json").exists()


def test_lvs_failure_is_reported(tmp_path):
    code = ("import sys; log = sys.argv[sys.argv.index('--log') + 1]; "
            "open(log, 'w').write('ERROR: LVS check failed!\\n'); sys.exit(1)")
    with pytest.raises(CellError, match="INV_1: lclayout's own LVS failed"):
        lclayout_route.run("INV_1", SCHEMATIC, tmp_path / "run", tmp_path / "INV_1.json",
                           command=fake(code))


def test_guard_names_the_cell(tmp_path):
    with pytest.raises(CellError, match="INV_1: lclayout gave no result within the 1 s guard"):
        lclayout_route.run("INV_1", SCHEMATIC, tmp_path / "run", tmp_path / "INV_1.json",
                           command=fake("import time; time.sleep(30)"), wall_clock_limit=1)


def test_a_cell_without_its_stored_placement_is_refused(tmp_path):
    from totalizer_gen import sizing
    from totalizer_gen.catalogue import Entry
    from totalizer_gen.topology import function
    found = function("HA")
    entry = Entry("HA_1", "HA", 1, "lclayout+repair", "a test entry", placement=str(tmp_path / "absent.json"))
    with pytest.raises(CellError, match="HA_1: no stored placement"):
        lclayout_route.draw(entry, found, sizing.size(found, 1), tmp_path)


def test_lclayout_not_installed_names_the_cell(tmp_path, monkeypatch):
    monkeypatch.setattr(lclayout_route, "_command", lambda: None)
    with pytest.raises(CellError, match="INV_1: lclayout is not installed"):
        lclayout_route.run("INV_1", SCHEMATIC, tmp_path / "run", tmp_path / "INV_1.json")


def test_a_stored_placement_is_never_written(tmp_path):
    stored = tmp_path / "INV_1.json"
    stored.write_text("{}")
    code = ("import sys; path = sys.argv[sys.argv.index('--placement-file') + 1]; "
            "open(path, 'w').write('rewritten'); "
            "out = sys.argv[sys.argv.index('--output-dir') + 1]; open(out + '/INV_1.gds', 'w').write('')")
    lclayout_route.run("INV_1", SCHEMATIC, tmp_path / "run", stored, command=fake(code))
    assert stored.read_text() == "{}"
