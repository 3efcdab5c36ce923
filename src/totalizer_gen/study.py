# ------------------------------------------------------------------
#  study.py : the energy study's candidates for FA_1
# ------------------------------------------------------------------
"""Each candidate is the mirror adder in one form and sizing. Every candidate
is drawn by the own route, and one with a stored placement by lclayout and
the repair step as well, and so is HA_1 at the library's sizing. Each drawing
is extracted by signoff and measured by the energy bench beside its schematic."""

import itertools
import json
import math
import re
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from . import build, energy, energy_report, sizing, spice, template, topology
from .catalogue import Entry
from .characterise import sessions
from .errors import CellError

UNIT_PFETS = (420, 630)
INNER_FACTORS = (Fraction(1), Fraction(1, 2), Fraction(1, 3))
FORM_CODES = {"textbook": "T", "inputs_next": "I"}

# Routes of the study, in the order that settles a full tie of the choice
ROUTES = ("own", "lclayout+repair")

# The library's sizing, drawn by the own route beside the candidates
LIBRARY = {"HA_1": "HA", "FA_1": "FA"}

# Candidates the own route cannot draw, each with its reason. Each must also stand in
# signoff/pending and be left out of signoff/study.toml.
UNDRAWN = {}

ROOT = Path(__file__).resolve().parents[2]
STORED = Path("layout/placements/study")
PLACEMENT = re.compile(r"^(?P<name>FA_1_[TI]\d\d_K\d|HA_1)\.seed(?P<seed>\d+)\.json$")
VIEWS = (("gds", "gds"), ("lef", "lef"), ("spice", "spice"), ("layout", "json"))


@dataclass(frozen=True)
class Candidate:
    form: str
    unit_p: int
    inner: Fraction

    @property
    def name(self):
        return f"FA_1_{FORM_CODES[self.form]}{self.unit_p // 10}_K{self.inner.denominator}"

    @property
    def unit(self):
        return (template.UNIT_PAIR[0], self.unit_p)

    @property
    def function(self):
        return "FA"

    @property
    def found(self):
        return topology.adder(self.form)

    def devices(self):
        return sizing.size(self.found, 1, unit=self.unit, name=self.name, inner=self.inner)

    def header(self):
        return sizing.header(self.found, self.unit, self.inner, self.form)


def candidates():
    return [Candidate(form, unit_p, inner)
            for form, unit_p, inner in itertools.product(topology.ADDER_FORMS, UNIT_PFETS, INNER_FACTORS)]


def find(name):
    for candidate in candidates():
        if candidate.name == name:
            return candidate
    raise CellError(f"{name} is no candidate of the energy study")


# ------------------------------------------------------------------
#  Placements
# ------------------------------------------------------------------

def stored(folder=STORED):
    """{drawing name: (placement path, seed)} of the committed placements, a candidate's or HA_1's."""
    found = {}
    for path in sorted((ROOT / folder).glob("*.json")):
        match = PLACEMENT.match(path.name)
        if not match:
            raise CellError(f"{path}: not named CANDIDATE.seedN.json")
        if match["name"] not in LIBRARY:
            find(match["name"])
        if match["name"] in found:
            raise CellError(f"{match['name']} has two stored placements in {folder}")
        found[match["name"]] = (path, int(match["seed"]))
    return found


def entry(candidate, placement, seed):
    return Entry(candidate.name, candidate.function, 1, "lclayout+repair", "energy study drawing",
                 placement=str(placement), seed=seed)


def adopt(source, candidate, target):
    """Another candidate's placement, renamed for this one. Only candidates of one form have
    the same devices on the same nets."""
    data = json.loads(Path(source).read_text())
    data["cell_name"] = candidate.name
    target.write_text(json.dumps(data, sort_keys=True) + "\n")


def placed(candidate, out, seed=None, source=None):
    """The views of a candidate, or of a drawing with a stored placement, by lclayout and the
    repair step in out/study. With a seed, from a fresh placement kept beside them, or from the
    placement file `source` of another candidate of its form; without, from its stored placement."""
    target = folder(out, "lclayout+repair")
    fresh = seed is not None
    if not fresh:
        placements = stored()
        if candidate.name not in placements:
            raise CellError(f"{candidate.name} has no stored placement in {STORED}")
        placement, seed = placements[candidate.name]
    else:
        placement = (target / "placements" / f"{candidate.name}.seed{seed}.json").resolve()
        placement.parent.mkdir(parents=True, exist_ok=True)
        placement.unlink(missing_ok=True)
        if source is not None:
            adopt(source, candidate, placement)
    return build.drawn(entry(candidate, placement, seed), candidate.found, candidate.devices(), target,
                       candidate.header(), fresh=fresh)


# ------------------------------------------------------------------
#  Drawings by route
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Drawing:
    """One cell of the study by one route: a candidate, or HA_1 or FA_1 at the library's sizing."""
    name: str
    route: str

    @property
    def candidate(self):
        return None if self.name in LIBRARY else find(self.name)

    @property
    def function(self):
        return LIBRARY.get(self.name, "FA")

    @property
    def found(self):
        candidate = self.candidate
        return candidate.found if candidate else topology.function(self.function)

    def devices(self):
        candidate = self.candidate
        return candidate.devices() if candidate else sizing.size(self.found, 1, name=self.name)

    def header(self):
        candidate = self.candidate
        return candidate.header() if candidate else sizing.header(self.found)

    def entry(self):
        return Entry(self.name, self.function, 1, "own", "energy study drawing by the own route")


def folder(out, route):
    """Where a route's drawings, extraction and figures go: out/study, or out/study/own."""
    if route not in ROUTES:
        raise CellError(f"the study draws by route {' or '.join(ROUTES)}, not {route!r}")
    base = Path(out) / "study"
    return base / "own" if route == "own" else base


def drawings(route):
    """Every drawing of a route: each candidate, HA_1 and FA_1 by the own route, and each
    candidate and HA_1 with a stored placement by lclayout and the repair step."""
    folder(".", route)
    if route == "own":
        return [Drawing(candidate.name, route) for candidate in candidates() if candidate.name not in UNDRAWN] + \
            [Drawing(name, route) for name in LIBRARY]
    placements = stored()
    return [Drawing(candidate.name, route) for candidate in candidates() if candidate.name in placements] + \
        [Drawing(name, route) for name in LIBRARY if name in placements]


def named(names, route):
    """The drawings of a route by name, or all of them when none is named. An unknown name fails."""
    known = {drawing.name: drawing for drawing in drawings(route)}
    if not names:
        return list(known.values())
    undrawn = [name for name in names if route == "own" and name in UNDRAWN]
    if undrawn:
        raise CellError("; ".join(f"{name} is not drawn by the own route: {UNDRAWN[name]}" for name in undrawn))
    unknown = [name for name in names if name not in known]
    if unknown:
        hint = f" (only candidates with a stored placement in {STORED})" if route != "own" else ""
        raise CellError(f"{', '.join(unknown)}: no drawing of the study by route {route}{hint}")
    return [known[name] for name in dict.fromkeys(names)]


def draw_one(drawing, out):
    """One drawing's views, its old ones removed first so that a failed drawing leaves none."""
    target = folder(out, drawing.route)
    for kind, suffix in VIEWS:
        (target / kind / f"{drawing.name}.{suffix}").unlink(missing_ok=True)
    if drawing.route == "own":
        return build.drawn(drawing.entry(), drawing.found, drawing.devices(), target, drawing.header())
    return placed(drawing, out)


def draw(chosen, out, workers=None, failures=None):
    """The drawings, one a worker, slowest route first: {drawing: seconds}. Every failure is
    named once all have ended; given a dict, `failures` takes {drawing: error} instead."""
    workers = max(1, min(len(chosen), workers or sessions.cores()))
    chosen = sorted(chosen, key=lambda drawing: drawing.route == "own")
    times, failed = {}, {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {drawing: pool.submit(draw_one, drawing, out) for drawing in chosen}
        for drawing, future in futures.items():
            try:
                times[drawing] = future.result()
            except Exception as error:
                failed[drawing] = str(error)
    if failures is not None:
        failures.update(failed)
    elif failed:
        raise CellError(f"{len(failed)} of {len(chosen)} drawings failed\n  " + "\n  ".join(
            f"{drawing.name} by route {drawing.route}: {error}" for drawing, error in failed.items()))
    return times


# ------------------------------------------------------------------
#  Extraction
# ------------------------------------------------------------------

def extraction_config(names, base, what):
    """A sign-off configuration of the drawings `names` under `base` (gds/ and spice/), written
    there and used for extraction only; `what` completes its generated-by line."""
    base.mkdir(parents=True, exist_ok=True)
    lines = [f"# generated by {what}", 'kind = "cells"', 'kit  = "sky130"', "", "[library]",
             f"cells     = [{', '.join(json.dumps(name) for name in names)}]",
             f"layout    = {json.dumps(str(base / 'gds' / '{cell}.gds'))}",
             f"schematic = {json.dumps(str(base / 'spice' / '{cell}.spice'))}", ""]
    path = base / "extraction.toml"
    path.write_text("\n".join(lines))
    return path


def config(names, out, route):
    """One route's configuration, in its own folder, so a candidate's two drawings never share a path."""
    return extraction_config(names, folder(out, route),
                             f"totalizer_gen.study for the extraction of the study's drawings by route {route}")


def extract(names, out, route):
    """signoff extract on one route's drawings into its folder: {name: extracted netlist}."""
    return energy_report.signoff_extract(config(names, out, route), names, folder(out, route),
                                         f"the study's drawings by route {route}")


# ------------------------------------------------------------------
#  Choice
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    per_operation: float     # J, definition (c)
    worst_delay: float       # s
    route: str = "own"


def choose(rows, delay_limit):
    """The row of least energy whose worst delay is within the limit. Equal energies go to
    the faster row, then to the name first in order, then to the route first in ROUTES, so
    the pick never follows list order."""
    if not rows:
        raise CellError("the study has no measured candidate")
    for row in rows:
        if not (row.per_operation > 0 and row.worst_delay > 0):
            raise CellError(f"{row.name}: energy and delay must both be positive")
        if row.route not in ROUTES:
            raise CellError(f"{row.name}: route {row.route!r} is none of the study's {', '.join(ROUTES)}")
    order = lambda row: (row.name, ROUTES.index(row.route))
    fitting = [row for row in rows if row.worst_delay <= delay_limit]
    if not fitting:
        fastest = min(rows, key=lambda row: (row.worst_delay, *order(row)))
        raise CellError(f"no candidate is within the kit's extracted fa_1 ({delay_limit * 1e12:.0f} ps); "
                        f"the fastest, {fastest.name}, takes {fastest.worst_delay * 1e12:.0f} ps "
                        f"by route {fastest.route}")
    return min(fitting, key=lambda row: (row.per_operation, row.worst_delay, *order(row)))


# ------------------------------------------------------------------
#  Measurement
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Measured:
    """One drawing's figures from its extraction beside its schematic's."""
    name: str
    route: str
    sites: int
    extracted: energy.Figures
    schematic: energy.Figures = None     # none for a kit cell


def parasitic(extracted, schematic):
    """The energy the layout adds, definition (c): extracted less schematic, in J."""
    return extracted.per_operation - schematic.per_operation


def sites_of(name, record):
    """The sites of a drawing from its layout record."""
    try:
        sites = json.loads(Path(record).read_text())["sites"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CellError(f"{name}: no layout record with its sites at {record} ({error})") from None
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
        raise CellError(f"{name}: the layout record {record} gives {sites!r} sites")
    return sites


def schematics(out):
    """{name: schematic netlist} of every candidate and library adder, for its figures without
    parasitics."""
    target = Path(out) / "study" / "schematic"
    target.mkdir(parents=True, exist_ok=True)
    found = {}
    every = [candidate.name for candidate in candidates()] + list(LIBRARY)
    for drawing in [Drawing(name, "own") for name in every]:
        path = target / f"{drawing.name}.spice"
        path.write_text(spice.subcircuit(drawing.name, drawing.found.ports, drawing.devices(),
                                         header=drawing.header()))
        found[drawing.name] = path
    return found


def run(out, corner, workers=None):
    """Every drawing of both routes drawn, extracted and measured beside its schematic, with
    the kit's extracted fa_1 and ha_1. Writes out/report/energy_study.md; returns (lines,
    chosen row)."""
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    workers = workers or sessions.cores()
    chosen = drawings("own") + drawings("lclayout+repair")
    failures = {}
    draw(chosen, out, workers, failures)
    chosen = [drawing for drawing in chosen if drawing not in failures]

    # extraction, a configuration a route
    netlists = {}
    for route in ROUTES:
        names = [drawing.name for drawing in chosen if drawing.route == route]
        if names:
            netlists.update({Drawing(name, route): path for name, path in extract(names, out, route).items()})
    kit = energy_report.extract_kit(out, "study")
    plain = schematics(out)

    # one ngspice run a job
    runs = Path(out) / "study" / "energy"
    keys, jobs = [], []

    def job(key, cell, target, source):
        keys.append(key)
        jobs.append((energy.measure, (cell, corner, target, source)))

    for drawing in chosen:
        job(drawing, energy.cell_of(drawing.name, netlists[drawing], drawing.function),
            folder(out, drawing.route) / "energy" / drawing.name, "extracted")
    for name, netlist in plain.items():
        job(("schematic", name), energy.cell_of(name, netlist, LIBRARY.get(name, "FA")),
            runs / f"{name}.schematic", "schematic")
    for name in ("fa_1", "ha_1"):
        job(("kit", name), energy.kit_cell(energy_report.KIT + name, kit[name]), runs / name, "extracted")
    found = dict(zip(keys, sessions.run_all(jobs, workers)))

    measured = [Measured(drawing.name, drawing.route,
                         sites_of(drawing.name, folder(out, drawing.route) / "layout" / f"{drawing.name}.json"),
                         found[drawing], found[("schematic", drawing.name)]) for drawing in chosen]
    order = list(plain)
    adders = sorted((row for row in measured if LIBRARY.get(row.name) != "HA"),
                    key=lambda row: (order.index(row.name), ROUTES.index(row.route)))
    halves = sorted((row for row in measured if LIBRARY.get(row.name) == "HA"), key=lambda row: ROUTES.index(row.route))
    halves.append(Measured("ha_1", "kit", None, found[("kit", "ha_1")]))
    placements = stored()
    missing = [name for name in order if name not in LIBRARY and name not in placements]

    lines, pick = report(adders, halves, found[("kit", "fa_1")], corner["name"], stamp, missing, failures)
    target = Path(out) / "report" / "energy_study.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("Generated by totalizer_gen.study; rebuilt by `totalizer-gen study run`.\n\n"
                      + "\n".join(lines) + "\n")
    return lines, pick


# ------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------

def _fj(value):
    return f"{value * 1e15:.2f}"


def _pins(figures, pins):
    missing = [pin for pin in pins if pin not in figures.pin_capacitance]
    if missing:
        raise CellError(f"{figures.cell} ({figures.source}): no pin capacitance of {', '.join(missing)}")
    return [_fj(figures.pin_capacitance[pin]) for pin in pins]


def line(row, pins):
    """A table row: extracted figures, then the schematic's and the parasitic share of (c)."""
    found = row.extracted
    cells = [row.name, row.route, "-" if row.sites is None else str(row.sites), *_pins(found, pins),
             _fj(found.per_operation), _fj(found.supply_only), f"{found.worst_delay * 1e12:.0f}"]
    if row.schematic is None:
        cells += ["-"] * (len(pins) + 2)
    else:
        cells += [*_pins(row.schematic, pins), _fj(row.schematic.per_operation),
                  _fj(parasitic(found, row.schematic))]
    return "| " + " | ".join(cells) + " |"


def header_lines(first, pins):
    names = [first, "route", "sites", *(f"{pin} fF" for pin in pins), "(c) fJ", "(a) fJ", "worst delay ps",
             *(f"schematic {pin} fF" for pin in pins), "schematic (c) fJ", "parasitic (c) fJ"]
    return ["| " + " | ".join(names) + " |", "|" + "|".join("-" * (len(name) + 2) for name in names) + "|"]


def report(adders, halves, reference, corner_name, stamp, missing=(), failures=None):
    """(lines, chosen row). The choice is over the candidates' drawings of both routes, and
    FA_1 at the library's sizing is shown beside them only. HA_1 takes the route of its
    drawing of least (c), with no delay limit."""
    rows = [Row(row.name, row.extracted.per_operation, row.extracted.worst_delay, row.route)
            for row in adders if row.name not in LIBRARY]
    pick = choose(rows, reference.worst_delay)
    adder_pins = topology.function("FA").inputs
    half_pins = topology.function("HA").inputs

    lines = ["# Energy study of FA_1", "",
             f"Run of {stamp} (`totalizer-gen study run`) at {corner_name}. Definition (c), definition (a), "
             f"worst delay and pin capacitance are those of the energy report, with {energy.LOAD * 1e15:g} fF "
             "on each output. Each extracted netlist is from `signoff extract`, and each schematic is the "
             "drawing's own netlist with no parasitics. The parasitic share is (c) extracted less (c) from "
             "the schematic.", "",
             "## 1. Full adder drawings", "",
             "Every candidate is drawn by the own route, and each with a stored placement by lclayout and the "
             "repair step as well. A candidate's name gives its form (T textbook, I inputs next), its unit pfet "
             "width in tens of nanometres and the denominator of its inner factor k. FA_1 is the library's "
             "sizing by the own route, shown for comparison. Table 1 gives every drawing.", "",
             *header_lines("drawing", adder_pins)]
    lines += [line(row, adder_pins) for row in adders]
    if missing:
        lines += ["", f"Not drawn by lclayout and the repair step, for want of a stored placement: {', '.join(missing)}."]
    lines += [f"Not drawn by the own route: {name}, because {reason}." for name, reason in UNDRAWN.items()]
    lines += [f"Failed in this run, so not measured: {drawing.name} by route {drawing.route} ({' '.join(error.split())})."
              for drawing, error in (failures or {}).items()]

    lines += ["", "## 2. Choice", "",
              f"The kit's fa_1, extracted, draws {_fj(reference.per_operation)} fJ by (c) and "
              f"{_fj(reference.supply_only)} fJ by (a), with a worst delay of {reference.worst_delay * 1e12:.0f} ps.", "",
              f"Chosen: {pick.name} by route {pick.route}, the least energy by (c) of the candidates' drawings "
              "whose worst delay is within the kit's extracted fa_1's. Equal energies go to the faster drawing, and "
              "two drawings of one candidate equal in both to the own route."]

    drawn = [row for row in halves if row.route in ROUTES]
    if not drawn:
        raise CellError("the study has no drawing of HA_1")
    half = choose([Row(row.name, row.extracted.per_operation, row.extracted.worst_delay, row.route) for row in drawn],
                  math.inf)
    lines += ["", "## 3. Half adder", "",
              "HA_1 at the library's sizing is drawn by the own route, and from its stored placement by lclayout "
              "and the repair step. Table 2 gives its drawings beside the kit's ha_1, all extracted.", "",
              *header_lines("cell", half_pins)]
    lines += [line(row, half_pins) for row in halves]
    lines += ["", f"HA_1 takes route {half.route}, the drawing of least energy by (c)."]
    return lines, pick
