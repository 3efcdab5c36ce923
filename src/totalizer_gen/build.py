# ------------------------------------------------------------------
#  build.py : one cell from function and drive to its views
# ------------------------------------------------------------------

import os
import shutil
import signal
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path

from . import catalogue, lef, sizing, spice, template
from .errors import CellError
from .layout import generator, post
from .topology import cell_name, function

KIT = "sky130A"
LAYOUT_SECONDS = 300

DIRECTIONS = {"VGND": ("INOUT", "GROUND"), "VNB": ("INOUT", "GROUND"),
              "VPB": ("INOUT", "POWER"), "VPWR": ("INOUT", "POWER")}
CLASSES = {"tap": "CORE WELLTAP", "logic": "CORE"}


def check_kit(kit):
    """The kit must be installed under PDK_ROOT, and must be the one the template is drawn for."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CellError("PDK_ROOT is not set, so no kit can be found")
    if not (Path(root) / kit / "libs.tech").is_dir():
        raise CellError(f"kit {kit!r} is not installed under {root}")
    if kit != KIT:
        raise CellError(f"kit {kit!r} is installed, but the template is drawn for {KIT} only")
    return Path(root) / kit


def pins_of(found):
    rows = [(name, "INPUT", "SIGNAL") for name in found.inputs]
    rows += [(name, *DIRECTIONS[name]) for name in found.ports if name in DIRECTIONS]
    rows += [(name, "OUTPUT", "SIGNAL") for name in found.outputs]
    return rows


@contextmanager
def guard(name, route, seconds):
    """Fails the build, naming the cell, when a route hangs. It never switches route."""
    def expired(*_):
        raise CellError(f"{name}: layout by route {route!r} did not finish within {seconds} s")
    previous = signal.signal(signal.SIGALRM, expired)
    signal.alarm(seconds)
    try:
        yield
    finally:
        signal.alarm(0)
        signal.signal(signal.SIGALRM, previous)


def draw(entry, devices, folder):
    """Raw layout by the cell's recorded route: (GDS path, sites, pin points, role)."""
    found = function(entry.function)
    raw = folder / f"{entry.name}.raw.gds"
    if entry.route == "own":
        drawing = generator.draw(entry.name, found, devices)
        drawing.write(raw)
        return raw, drawing.sites, drawing.pins, drawing.role
    from .layout import lclayout_route
    return lclayout_route.draw(entry, found, devices, folder)


def cell(entry, out, kit=KIT):
    """Schematic, final GDS and LEF of one listed cell, written only when all of them succeed."""
    check_kit(kit)
    found = function(entry.function)
    name = cell_name(entry.function, entry.drive)
    devices = sizing.size(found, entry.drive, name=name)
    text = spice.subcircuit(name, found.ports, devices)
    out = Path(out)
    started = time.monotonic()
    with tempfile.TemporaryDirectory(prefix=f"{name}.") as scratch:
        scratch = Path(scratch)
        with guard(name, entry.route, LAYOUT_SECONDS):
            raw, sites, points, role = draw(entry, devices, scratch)
        sizing.fit(name, sites)
        gds = post.finish(raw, scratch / f"{name}.gds", name, sites, points, role)
        lef.write_cell(gds, name, pins_of(found), scratch / f"{name}.lef", klass=CLASSES[found.role])
        (scratch / f"{name}.spice").write_text(text)
        for kind, suffix in (("gds", "gds"), ("lef", "lef"), ("spice", "spice")):
            (out / kind).mkdir(parents=True, exist_ok=True)
            shutil.move(scratch / f"{name}.{suffix}", out / kind / f"{name}.{suffix}")
    return time.monotonic() - started


def library(cells_file, out, kit=KIT, names=None):
    """Every listed cell (or those named) and the site LEF. Returns {cell: seconds}."""
    check_kit(kit)
    entries = catalogue.read(cells_file)
    chosen = [catalogue.find(entries, name) for name in names] if names else entries
    times = {}
    for entry in chosen:
        times[entry.name] = cell(entry, out, kit)
    (Path(out) / "lef").mkdir(parents=True, exist_ok=True)
    lef.write_site(Path(out) / "lef" / "totalizer_site.lef")
    return times
