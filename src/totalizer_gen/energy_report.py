# ------------------------------------------------------------------
#  energy_report.py : energy report and the sign-off bench
# ------------------------------------------------------------------

import os
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from . import catalogue, energy
from .characterise import corners, sessions, walks
from .errors import CellError
from .topology import drive_of

KIT = "sky130_fd_sc_hd__"
KIT_ROWS = (("fa_1", "tt_025C_1v80"), ("fa_1", "ss_100C_1v60"), ("fa_2", "tt_025C_1v80"),
            ("fa_4", "tt_025C_1v80"), ("ha_1", "tt_025C_1v80"), ("inv_4", "tt_025C_1v80"),
            ("buf_2", "tt_025C_1v80"))
NEAREST = {"FA_1": ("fa_1",), "FA_2": ("fa_2",), "FA_4": ("fa_4",), "HA_1": ("ha_1",), "INV_4": ("inv_4",),
           "BUF_2": ("buf_2",), "CMPR42_1": ("fa_1", "fa_1")}
TARGET = ("FA_1", "fa_1", "tt_025C_1v80")
TARGET_RATIO = 1.0
MARGIN = 0.05
# Each of the report's figures at this point must lie within the band times the second
# simulation's. In the report run of 2026-12-21 07:40 UTC they agreed within 0.14 %. Counting
# the falling input's charge in place of the rising one puts (c) at 0.30 times the deck's,
# and the faster edge in place of the slower puts the worst delay at 0.42 times.
SECOND = ("INV_4", "tt_025C_1v80", energy.LOAD)
SECOND_BAND = (0.98, 1.02)
CONFIG = "signoff/totalizer.toml"
FEMTO, PICO = 1e15, 1e12


# ------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------

def signoff_extract(config, cells, folder, what):
    """signoff extract of `cells` into folder/extracted, its logs in folder/signoff: {cell: netlist}."""
    target = Path(folder) / "extracted"
    done = subprocess.run(["signoff", "extract", str(config), *cells, "--to", str(target),
                           "--out", str(Path(folder) / "signoff")], capture_output=True, text=True)
    if done.returncode != 0:
        raise CellError(f"signoff extract failed on {what}\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    netlists = {cell: target / f"{cell}.spice" for cell in cells}
    missing = [cell for cell, path in netlists.items() if not path.is_file()]
    if missing:
        raise CellError(f"signoff extract wrote no netlist for {', '.join(missing)}")
    return netlists


def extract_kit(out, folder="energy"):
    """The kit's cells of table 10, extracted into out/folder: {short name: netlist}."""
    names = sorted({name for name, _ in KIT_ROWS})
    found = signoff_extract(CONFIG, [KIT + name for name in names], Path(out) / folder / "kit", "the kit's cells")
    return {name: found[KIT + name] for name in names}


def project_cells(cells_file, out):
    """{cell: (function, extracted netlist)} of the listed cells that have a kit partner."""
    found = {}
    for entry in catalogue.read(cells_file):
        if entry.name in NEAREST:
            netlist = Path(out) / "extracted" / f"{entry.name}.spice"
            if not netlist.is_file():
                raise CellError(f"{entry.name}: no extracted netlist at {netlist}; run signoff extract first")
            found[entry.name] = (entry.function, netlist)
    return found


def loads(name):
    """Loads of the cell's rows in F: the report's 5 fF, and its drive times that where the drive is over 1."""
    drive = drive_of(name)
    return (energy.LOAD,) if drive == 1 else (energy.LOAD, drive * energy.LOAD)


def weight(items):
    """Changes simulated by a session of (key, cell, source, load) items."""
    return sum(len(walks.all_pairs(len(cell.inputs))) - 1 for _, cell, _, _ in items)


def measure_all(cells_file, out, limits=corners.LIMITS, workers=None):
    """(figures, mine, hand, second): {(cell, corner, source, load): Figures} for table 10 and the
    project's cells, the hand checks {(cell, load): (simulated, reverse, hand)}, and the second
    simulation of SECOND, None where its cell is not built. Each corner takes one session for
    the kit's cells from its SPICE, one for them extracted, whose subcircuits share the kit's
    names, and one for the project's cells. Every session runs in one pool, the largest first,
    so that the hand checks and the second simulation fill the end."""
    kit_netlists = extract_kit(out)
    mine = project_cells(cells_file, out)
    kit_corners = {}
    for name, corner in KIT_ROWS:
        kit_corners.setdefault(name, []).append(corner)
    groups = {}
    for name, corner_name in KIT_ROWS:
        for source, netlist in (("kit SPICE", None), ("extracted", kit_netlists[name])):
            cell = energy.kit_cell(KIT + name, netlist)
            for load in loads(name):
                groups.setdefault((corner_name, f"kit {source.split()[0]}"), []).append(
                    ((name, corner_name, source, load), cell, source, load))
    for name, (function_name, netlist) in mine.items():
        cell = energy.cell_of(name, netlist, function_name)
        for corner_name in sorted({corner for kit in NEAREST[name] for corner in kit_corners.get(kit, [])}):
            for load in loads(name):
                groups.setdefault((corner_name, "own"), []).append(
                    ((name, corner_name, "extracted", load), cell, "extracted", load))
    folder = Path(out) / "energy"
    jobs = [("figures", weight(items), (energy.measure_together,
                                        (items, corners.find(corner_name, limits),
                                         folder / f"{corner_name}.{group.replace(' ', '_')}")))
            for (corner_name, group), items in groups.items()]

    # checks beside the figures
    hand = hand_items(mine)
    if hand:
        jobs.append(("hand", 2 * len(hand), (energy.hand_checks, (hand, corners.find(TARGET[2], limits),
                                                                  folder / "hand"))))
    name, corner_name, load = SECOND
    if name in mine:
        function_name, netlist = mine[name]
        jobs.append(("second", 2, (energy.second_simulation, (name, netlist, function_name,
                                                              corners.find(corner_name, limits),
                                                              folder / "second", load))))

    jobs.sort(key=lambda job: -job[1])
    found, checked, second = {}, {}, None
    for (kind, _, _), result in zip(jobs, sessions.run_all([job for _, _, job in jobs], workers)):
        if kind == "figures":
            found.update(result)
        elif kind == "hand":
            checked = result
        else:
            second = result
    return found, mine, checked, second


# ------------------------------------------------------------------
#  Hand checks
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Hand:
    cell: str
    load: float
    simulated: float     # J, VPWR energy of the hand change
    reverse: float       # J, of its reverse
    figure: float        # J, from the hand calculation
    band: tuple
    passed: bool
    ratio: float
    reverse_ratio: float


def hand_items(mine):
    """[(key, cell, netlist, function, load)] of a hand check of every cell whose function has
    a hand change, at each of its loads, the key being (cell, load)."""
    return [((name, load), name, netlist, function_name, load)
            for name, (function_name, netlist) in sorted(mine.items()) if function_name in energy.HAND_CHANGE
            for load in loads(name)]


def judged(name, load, simulated, reverse, figure):
    band = energy.hand_band(name)
    return Hand(name, load, simulated, reverse, figure, band, *energy.hand_judged(simulated, reverse, figure, band))


# ------------------------------------------------------------------
#  Second simulation
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Compared:
    figure: str
    report: float
    second: float
    ratio: float
    passed: bool


def second_compared(figures, second, band=SECOND_BAND):
    """[Compared] of the report's (c), (a) and worst delay of the second simulation's cell,
    corner and load, each over the second simulation's own."""
    key = (second.cell, second.corner, "extracted", second.load)
    if key not in figures:
        raise CellError(f"no figures of {second.cell} at {second.corner} and {_ff(second.load)} fF "
                        f"to hold beside the second simulation")
    found = figures[key]
    compared = []
    for name, report, own in (("(c)", found.per_operation, second.per_operation),
                              ("(a)", found.supply_only, second.supply_only),
                              ("worst delay", found.worst_delay, second.worst_delay)):
        if not own > 0:
            raise CellError(f"{second.cell}: the second simulation's {name} is {own!r}, "
                            f"which no ratio can be taken over")
        ratio = report / own
        compared.append(Compared(name, report, own, ratio, band[0] <= ratio <= band[1]))
    return compared


# ------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------

def _fj(value):
    return f"{value * FEMTO:.2f}"


def _ff(value):
    return f"{value * FEMTO:g}"


def _ps(value):
    return f"{value * PICO:.0f}"


def kit_figure(figures, kit, corner, source, load):
    key = (kit, corner, source, load)
    if key not in figures:
        raise CellError(f"no figures of the kit's {kit} ({source}) at {corner} and {_ff(load)} fF")
    return figures[key]


def target_figures(figures):
    """(ratio over the kit's SPICE, ratio over the kit's extraction) of the target row, or None."""
    name, kit, corner = TARGET
    if (name, corner, "extracted", energy.LOAD) not in figures:
        return None
    mine = figures[(name, corner, "extracted", energy.LOAD)].per_operation
    return (mine / kit_figure(figures, kit, corner, "kit SPICE", energy.LOAD).per_operation,
            mine / kit_figure(figures, kit, corner, "extracted", energy.LOAD).per_operation)


def misses(figures):
    """Lines naming every target that the figures miss."""
    found = target_figures(figures)
    if found is None:
        return [f"{TARGET[0]} is not built, so the target is not judged"]
    over_spice, over_extracted = found
    lines = []
    if over_spice > TARGET_RATIO:
        lines.append(f"miss: {TARGET[0]} draws {over_spice:.3f} times the kit's {TARGET[1]} from its SPICE, "
                     f"over the target of {TARGET_RATIO:g}")
    if over_spice > 1 - MARGIN:
        lines.append(f"miss: {TARGET[0]}'s margin under the kit's {TARGET[1]} from its SPICE is "
                     f"{(1 - over_spice) * 100:.1f} %, under the {MARGIN * 100:g} % that finding F6 asks")
    if over_extracted > 1 - MARGIN:
        lines.append(f"miss: {TARGET[0]}'s margin under the kit's extracted {TARGET[1]} is "
                     f"{(1 - over_extracted) * 100:.1f} %, under {MARGIN * 100:g} %")
    return lines


def drive_lines(figures, mine):
    """A margin or miss line of each built cell of drive over 1, at each corner and load of its
    kit cell, over each form of that kit cell."""
    lines = []
    for name in sorted(name for name in mine if drive_of(name) > 1):
        kit, = NEAREST[name]
        points = [(corner, load) for kit_name, corner in KIT_ROWS if kit_name == kit for load in loads(name)]
        for corner, load in points:
            key = (name, corner, "extracted", load)
            if key not in figures:
                raise CellError(f"no figures of {name} at {corner} and {_ff(load)} fF")
            for source, form in (("kit SPICE", f"the kit's {kit} from its SPICE"),
                                 ("extracted", f"the kit's extracted {kit}")):
                ratio = figures[key].per_operation / kit_figure(figures, kit, corner, source, load).per_operation
                if ratio > 1:
                    lines.append(f"miss: {name} at {_ff(load)} fF draws {ratio:.3f} times {form}, "
                                 f"{(ratio - 1) * 100:.1f} % over it")
                else:
                    lines.append(f"margin: {name} at {_ff(load)} fF draws {ratio:.3f} times {form}, "
                                 f"{(1 - ratio) * 100:.1f} % under it")
    return lines


def second_lines(second, compared, mine):
    name, corner, load = SECOND
    lines = ["", "## 5. Second simulation", ""]
    if second is None:
        reason = "" if name in mine else f", since {name} is not built"
        return lines + [f"FAILED: the second simulation did not run{reason}."]
    lines += [f"{name} at {corner} and {_ff(load)} fF is simulated again by a deck written apart from the bench "
              f"and read through ngspice's own measurements. Its input rises {energy.SECOND_LEAD * 1e9:g} ns in "
              f"and falls {energy.SECOND_HOLD * 1e9:g} ns later, each edge a {energy.RAMP * PICO:g} ps ramp, "
              f"with steps of {energy.SECOND_STEP * PICO:g} ps. The deck gives delays of "
              f"{second.delays['rise'] * PICO:.1f} ps as A rises and {second.delays['fall'] * PICO:.1f} ps as A "
              f"falls. Each of the report's figures must lie within {SECOND_BAND[0]:g} to {SECOND_BAND[1]:g} "
              "times the deck's.", "",
              "| figure | report | second simulation | report over second | verdict |",
              "|--------|--------|-------------------|--------------------|---------|"]
    for found in compared:
        if found.figure == "worst delay":
            label, report, own = "worst delay ps", f"{found.report * PICO:.1f}", f"{found.second * PICO:.1f}"
        else:
            label, report, own = f"{found.figure} fJ", _fj(found.report), _fj(found.second)
        lines.append(f"| {label} | {report} | {own} | {found.ratio:.4f} | {'passed' if found.passed else 'FAILED'} |")
    return lines


def report(figures, mine, hand, stamp="", chosen=(), second=None, compared=()):
    """The report's lines. `hand` is a list of Hand, `chosen` gives (cell, route, sizing) from
    cells.toml for each reported cell, `second` is the second simulation (None where it did
    not run) and `compared` its Compared."""
    driven = ", ".join(f"{name} and {NEAREST[name][0]} at {_ff(loads(name)[-1])} fF"
                       for name in NEAREST if drive_of(name) > 1)
    lines = ["# Energy per operation", "",
             "Generated by totalizer_gen.energy_report; rebuilt by `totalizer-gen report energy`"
             + (f", whose run of {stamp} made these figures." if stamp else "."), "",
             "Definition (c): the mean over every ordered pair of distinct input vectors of the energy of one "
             f"change, {energy.LOAD * FEMTO:g} fF on each output, {energy.RAMP * PICO:g} ps input ramps "
             f"(0 to 100 %), {energy.STEP * 1e9:g} ns a vector. A change draws its VPWR energy plus the corner's "
             "supply voltage times the charge of each input source that rises. (a) is VPWR alone. Worst delay "
             "is the slowest output of any change of one input, 50 % to 50 %.", "",
             f"Cells of drive 2 and 4 are also measured at their drive times {energy.LOAD * FEMTO:g} fF, the load "
             f"they are sized for ({driven}). Every row states its load on each output.", "",
             "## 1. Kit cells", "",
             "The kit's cells from its own SPICE and from `signoff extract`.", "",
             "| cell | corner | load fF | SPICE (a) fJ | SPICE (c) fJ | SPICE worst delay ps | extracted (a) fJ "
             "| extracted (c) fJ | extracted worst delay ps |",
             "|------|--------|---------|--------------|--------------|----------------------|------------------"
             "|------------------|--------------------------|"]
    for name, corner in KIT_ROWS:
        for load in loads(name):
            spice = kit_figure(figures, name, corner, "kit SPICE", load)
            extracted = kit_figure(figures, name, corner, "extracted", load)
            lines.append(f"| {name} | {corner} | {_ff(load)} | {_fj(spice.supply_only)} | {_fj(spice.per_operation)} | "
                         f"{_ps(spice.worst_delay)} | {_fj(extracted.supply_only)} | {_fj(extracted.per_operation)} | "
                         f"{_ps(extracted.worst_delay)} |")
    lines += ["", "## 2. Library cells", "",
              "The library's cells from `signoff extract`, each beside its nearest kit cell at the same corner and "
              "load (CMPR42_1 beside two fa_1). Ratios are of definition (c).", "",
              "| cell | corner | load fF | (a) fJ | (c) fJ | worst delay ps | kit cell | over kit SPICE "
              "| over kit extracted |",
              "|------|--------|---------|--------|--------|----------------|----------|----------------"
              "|--------------------|"]
    for (name, corner, _, load), found in sorted((key, value) for key, value in figures.items() if key[0] in mine):
        kits = NEAREST[name]
        spice = sum(kit_figure(figures, kit, corner, "kit SPICE", load).per_operation for kit in kits)
        extracted = sum(kit_figure(figures, kit, corner, "extracted", load).per_operation for kit in kits)
        lines.append(f"| {name} | {corner} | {_ff(load)} | {_fj(found.supply_only)} | {_fj(found.per_operation)} | "
                     f"{_ps(found.worst_delay)} | {' + '.join(kits)} | {found.per_operation / spice:.3f} | "
                     f"{found.per_operation / extracted:.3f} |")
    stated = [(name, route, sizing) for name, route, sizing in chosen if name in mine]
    if stated:
        lines += ["", "Routes and sizings, as cells.toml records them:", ""]
        lines += [f"- {name}, route {route}: {sizing or 'no sizing recorded'}" for name, route, sizing in stated]
    missing = [name for name in NEAREST if name not in mine]
    if missing:
        lines += ["", f"Not built yet, so not reported: {', '.join(missing)}."]
    if hand:
        lines += ["", "## 3. Hand calculation", "",
                  f"Each adder's VPWR energy at {TARGET[2]} as A rises with B and CIN low (SUM rises), simulated "
                  "and by the hand calculation from the row's load and the extracted capacitors on SUM. The ratio "
                  "must lie within the cell's band and that of the reverse change (SUM falls) outside it.", "",
                  "| cell | load fF | simulated fJ | hand fJ | ratio | band | reverse fJ | reverse ratio | verdict |",
                  "|------|---------|--------------|---------|-------|------|------------|---------------|---------|"]
        lines += [f"| {found.cell} | {_ff(found.load)} | {_fj(found.simulated)} | {_fj(found.figure)} | "
                  f"{found.ratio:.3f} | {found.band[0]:g} to {found.band[1]:g} | {_fj(found.reverse)} | "
                  f"{found.reverse_ratio:.3f} | {'passed' if found.passed else 'FAILED'} |" for found in hand]
    target = misses(figures) or ["Every target of FA_1 is met."]
    lines += ["", "## 4. Targets", ""] + target
    driven = drive_lines(figures, mine)
    if driven:
        lines += ["", "Cells of drive 2 and 4 over their kit cells at each load, by definition (c):", ""] + driven
    return lines + second_lines(second, compared, mine)


def run(cells_file, out, limits=corners.LIMITS, workers=None):
    """(report lines, failed). Failed where a hand calculation or the second simulation
    disagrees, or the second simulation could not run; misses of the target and of the drive
    cells are printed and stand in the pending list."""
    figures, mine, checked, second = measure_all(cells_file, out, limits, workers)
    hand = [judged(name, load, *found) for (name, load), found in checked.items()]
    compared = second_compared(figures, second) if second is not None else []
    chosen = [(entry.name, entry.route, entry.sizing) for entry in catalogue.read(cells_file)]
    lines = report(figures, mine, hand, time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), chosen, second, compared)
    target = Path(out) / "report" / "energy.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    failed = second is None or any(not found.passed for found in (*hand, *compared))
    return lines, failed


# ------------------------------------------------------------------
#  Sign-off bench
# ------------------------------------------------------------------

def environment_corner():
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "process": os.environ["SIGNOFF_PROCESS"],
                "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
    except KeyError as error:
        raise CellError(f"the energy bench runs under signoff, and {error.args[0]} is not set") from None
    except ValueError as error:
        raise CellError(f"the energy bench can't read the corner from signoff ({error})") from None


def bench():
    """FA_1 from signoff's netlist and the kit's fa_1 from its SPICE, both under signoff's header.
    Prints FA_1_over_fa_1 = RATIO."""
    corner = environment_corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = Path(os.environ.get("SIGNOFF_HEADER", ""))
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not header.is_file() or not netlist.is_file():
        raise CellError("the energy bench needs SIGNOFF_HEADER and SIGNOFF_NETLIST, and one of them is no file")
    name, kit, _ = TARGET
    jobs = [(energy.measure, (energy.cell_of(name, netlist, "FA"), corner, folder / name, "extracted", header)),
            (energy.measure, (energy.kit_cell(KIT + kit), corner, folder / kit, "kit SPICE", header))]
    mine, theirs = sessions.run_all(jobs, 2)
    lines = [f"{found.cell} ({found.source}) at {corner['name']}: definition (c) {_fj(found.per_operation)} fJ, "
             f"(a) {_fj(found.supply_only)} fJ, worst delay {_ps(found.worst_delay)} ps"
             for found in (mine, theirs)]
    lines.append(f"{name}_over_{kit} = {mine.per_operation / theirs.per_operation:.4f}")
    return lines
