# ------------------------------------------------------------------
#  build.py : one cell from function and drive to its views
# ------------------------------------------------------------------

import json
import os
import shutil
import signal
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from contextlib import contextmanager
from dataclasses import replace
from pathlib import Path

from . import catalogue, lef, sizing, spice, template
from .errors import CellError
from .layout import generator, post
from .topology import cell_name, function

KIT = "sky130A"
LAYOUT_SECONDS = 660

DIRECTIONS = {"VGND": ("INOUT", "GROUND"), "VNB": ("INOUT", "GROUND"),
              "VPB": ("INOUT", "POWER"), "VPWR": ("INOUT", "POWER")}
CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER", "tie": "CORE", "logic": "CORE"}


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


def draw(entry, found, devices, folder, fresh=False, tech=None):
    """Final layout by the cell's recorded route: (GDS path, sites, role, record). With `fresh`,
    an lclayout cell whose placement file does not exist yet is placed anew. `tech` is an
    lclayout tech module in place of the project's."""
    raw, final = folder / f"{entry.name}.raw.gds", folder / f"{entry.name}.gds"
    record = {"route": entry.route}
    if entry.route == "own":
        from .layout import repair

        # The own route finishes each try itself, so a try whose rules or pins can't be
        # mended is drawn again wider.
        def finished(drawing):
            drawing.write(raw)
            if drawing.role == "logic":
                record["tidied"] = repair.tidy(raw, entry.name, drawing.sites)
            post.finish(raw, final, entry.name, drawing.sites, drawing.pins, drawing.role)

        drawing = generator.draw(entry.name, found, devices, finished)
        if drawing.role == "logic":
            record.update(order=drawing.order, breaks=drawing.breaks, spread=drawing.spread,
                          passes=drawing.passes, spans=drawing.spans)
        return final, drawing.sites, drawing.role, record
    from .layout import lclayout_route
    raw, sites, points, role, record = mend(entry, *lclayout_route.draw(entry, found, devices, folder, fresh, tech),
                                            folder, record)
    return post.finish(raw, final, entry.name, sites, points, role), sites, role, record


def mend(entry, raw, sites, points, role, folder, record):
    """An lclayout cell checked clean, or repaired, by its recorded route."""
    from .layout import repair
    record["lclayout_sites"] = sites
    if entry.route == "lclayout":
        repair.require_clean(raw, entry.name, sites)
        return raw, sites, points, role, record
    mended = repair.repair(raw, folder / f"{entry.name}.repaired.gds", entry.name, sites, points)
    record.update(found=mended.found, mended=mended.mended)
    return folder / f"{entry.name}.repaired.gds", mended.sites, mended.points, role, record


def place(entry, out, seed):
    """A fresh placement of a cell on an lclayout route, drawn as the build would into a scratch
    folder. Returns (placement path, layout record). The placement is kept only when all of it passes."""
    if entry.route not in catalogue.PLACED:
        raise CellError(f"{entry.name}: route {entry.route} places nothing")
    placement = Path(out).resolve() / "placements" / f"{entry.name}.seed{seed}.json"
    placement.parent.mkdir(parents=True, exist_ok=True)
    placement.unlink(missing_ok=True)
    found = function(entry.function)
    devices = sizing.size(found, entry.drive, name=entry.name)
    with tempfile.TemporaryDirectory(prefix=f"{entry.name}.") as scratch:
        drawn(replace(entry, placement=str(placement), seed=seed), found, devices, scratch, fresh=True)
        record = json.loads((Path(scratch) / "layout" / f"{entry.name}.json").read_text())
    return placement, record


def cell(entry, out, kit=KIT):
    """Schematic, final GDS and LEF of one listed cell, written only when all of them succeed."""
    check_kit(kit)
    found = function(entry.function)
    name = cell_name(entry.function, entry.drive)
    devices = sizing.size(found, entry.drive, name=name)
    return drawn(entry, found, devices, out, sizing.header(found))


def drawn(entry, found, devices, out, header=(), fresh=False, tech=None):
    """Views of a sized cell by its entry's route, into out/gds, lef, spice and layout.
    Returns the seconds taken. A `fresh` placement file belongs to this run: lclayout makes it
    if it is missing, and it is removed unless every step passes."""
    text = spice.subcircuit(entry.name, found.ports, devices, header=header)
    started = time.monotonic()
    try:
        _views(entry, found, devices, Path(out), text, fresh, tech)
    except BaseException:
        if fresh:
            from .layout import lclayout_route
            lclayout_route.placement_of(entry).unlink(missing_ok=True)
        raise
    return time.monotonic() - started


def _views(entry, found, devices, out, text, fresh, tech=None):
    name = entry.name
    with tempfile.TemporaryDirectory(prefix=f"{name}.") as scratch:
        scratch = Path(scratch)
        with guard(name, entry.route, LAYOUT_SECONDS):
            gds, sites, role, record = draw(entry, found, devices, scratch, fresh, tech)
        sizing.fit(name, sites)
        lef.write_cell(gds, name, pins_of(found), scratch / f"{name}.lef", klass=CLASSES[found.role])
        (scratch / f"{name}.spice").write_text(text)
        record["sites"] = sites
        (scratch / f"{name}.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
        for kind, suffix in (("gds", "gds"), ("lef", "lef"), ("spice", "spice"), ("layout", "json")):
            (out / kind).mkdir(parents=True, exist_ok=True)
            shutil.move(scratch / f"{name}.{suffix}", out / kind / f"{name}.{suffix}")


def library(cells_file, out, kit=KIT, names=None, workers=None):
    """Every listed cell (or those named) and the site LEF, a cell a worker. Returns {cell: seconds}."""
    check_kit(kit)
    entries = catalogue.read(cells_file)
    chosen = [catalogue.find(entries, name) for name in names] if names else entries
    workers = max(1, min(len(chosen), workers or len(os.sched_getaffinity(0))))
    # Slowest first, so the lclayout cells start at once.
    chosen = sorted(chosen, key=lambda entry: entry.route == "own")
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {entry.name: pool.submit(cell, entry, out, kit) for entry in chosen}
        times = {name: future.result() for name, future in futures.items()}
    (Path(out) / "lef").mkdir(parents=True, exist_ok=True)
    lef.write_site(Path(out) / "lef" / "totalizer_site.lef")
    return times
