# ------------------------------------------------------------------
#  liberty.py : NLDM Liberty libraries, written and read
# ------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import CellError
from .files import write_text

GENERATOR = "totalizer_gen.liberty"
RECORD_KEYS = ("cell", "corner", "area_um2", "inputs", "outputs", "functions", "ports", "grid",
               "arcs", "output_power", "input_power", "leakage", "capacitance")
TIE_KEYS = ("cell", "corner", "area_um2", "inputs", "outputs", "functions", "ports", "max_transition_ns",
            "drive", "leakage")
CORNER_KEYS = ("name", "process", "vdd", "temp")
KINDS = ("logic", "tie")
SENSES = ("positive_unate", "negative_unate", "non_unate")
EDGES = ("rise", "fall")
POWER_PIN = "VPWR"
GROUND_PIN = "VGND"

# Supply pins in the kit's order: (pg_type, related bias pin, device layer)
SUPPLIES = {
    "VGND": ("primary_ground", "VNB", False),
    "VNB":  ("pwell", None, True),
    "VPB":  ("nwell", None, True),
    "VPWR": ("primary_power", "VPB", False),
}
GROUNDED = ("VGND", "VNB")

# A tap ties the wells to the rails inside the cell
PHYSICAL_PORTS = ("VGND", "VPWR")

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
LOGIC = re.compile(r"[A-Za-z0-9_!&|^() ]*")

THRESHOLDS = (
    ("input_threshold_pct_rise", 50),
    ("input_threshold_pct_fall", 50),
    ("output_threshold_pct_rise", 50),
    ("output_threshold_pct_fall", 50),
    ("slew_lower_threshold_pct_rise", 20),
    ("slew_lower_threshold_pct_fall", 20),
    ("slew_upper_threshold_pct_rise", 80),
    ("slew_upper_threshold_pct_fall", 80),
    ("slew_derate_from_library", 1.0),
)


# ------------------------------------------------------------------
#  Text helpers
# ------------------------------------------------------------------

def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def _group(kind, argument, body):
    head = f'{kind} ("{argument}") {{' if argument is not None else f"{kind} () {{"
    return [head, *(f"    {line}" if line else line for line in body), "}"]


def _simple(name, value):
    return f"{name} : {number(value)};"


def _quoted(name, value):
    return f'{name} : "{value}";'


def _row(values):
    return ", ".join(number(value) for value in values)


def _table(kind, template, index_1, index_2, rows):
    body = [f'index_1("{_row(index_1)}");']
    if index_2 is not None:
        body.append(f'index_2("{_row(index_2)}");')
    lines = [f'"{_row(row)}"' for row in rows]
    if len(lines) == 1:
        body.append(f"values({lines[0]});")
    else:
        body.append(f"values({lines[0]}, \\")
        body += [f"    {line}, \\" for line in lines[1:-1]]
        body.append(f"    {lines[-1]});")
    return _group(kind, template, body)


def _axis_template(kind, name, variables, size):
    placeholder = ", ".join(str(k + 1) for k in range(size))
    body = [f'variable_{k + 1} : "{variable}";' for k, variable in enumerate(variables)]
    body += [f'index_{k + 1}("{placeholder}");' for k in range(len(variables))]
    return _group(kind, name, body)


# ------------------------------------------------------------------
#  Record checks
# ------------------------------------------------------------------

def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


class _Checker:
    """Refusals for one record, each naming the library and the cell."""

    def __init__(self, path, cell):
        self.path, self.cell = path, cell

    def refuse(self, message):
        raise CellError(f"{self.path}: cell {self.cell}: {message}")

    def need(self, mapping, keys, where):
        if not isinstance(mapping, dict):
            self.refuse(f"{where} is not a mapping")
        missing = [key for key in keys if key not in mapping]
        if missing:
            self.refuse(f"{where} lacks {', '.join(missing)}")

    def value(self, value, where):
        if not _finite(value):
            self.refuse(f"{where} is {value!r}, not a finite number")

    def vector(self, values, size, where):
        if not isinstance(values, list) or len(values) != size:
            count = len(values) if isinstance(values, list) else "no"
            self.refuse(f"{where} has {count} entries, the grid has {size}")
        for k, value in enumerate(values):
            self.value(value, f"{where}[{k}]")

    def matrix(self, rows, size, where):
        if not isinstance(rows, list) or len(rows) != size:
            count = len(rows) if isinstance(rows, list) else "no"
            self.refuse(f"{where} has {count} rows, the {size} by {size} grid needs {size}")
        for k, row in enumerate(rows):
            self.vector(row, size, f"{where}[{k}]")

    def names(self, names, where):
        if not isinstance(names, list) or not all(isinstance(name, str) and NAME.fullmatch(name) for name in names):
            self.refuse(f"{where} is not a list of plain names: {names!r}")
        if len(set(names)) != len(names):
            self.refuse(f"{where} repeats a name: {names}")

    def logic(self, text, inputs, where):
        if not isinstance(text, str) or not LOGIC.fullmatch(text):
            self.refuse(f"{where} {text!r} is not a Liberty expression")
        unknown = sorted(set(NAME.findall(text)) - set(inputs))
        if unknown:
            self.refuse(f"{where} {text!r} names {', '.join(unknown)}, which are not inputs")


def _check(record, corner, path):
    cell = record.get("cell") if isinstance(record, dict) else None
    if not isinstance(cell, str) or not NAME.fullmatch(cell):
        raise CellError(f"{path}: a record has no usable cell name ({cell!r})")
    check = _Checker(path, cell)
    check.need(record, RECORD_KEYS, "the record")

    # Corner
    _check_corner(check, record["corner"], corner)

    # Grid
    grid = record["grid"]
    check.need(grid, ("size", "slews_ns", "loads_pf", "datasheet"), "grid")
    size = grid["size"]
    if not isinstance(size, int) or isinstance(size, bool) or size < 1:
        check.refuse(f"grid size {size!r} is not a positive whole number")
    for key in ("slews_ns", "loads_pf"):
        axis = grid[key]
        check.vector(axis, size, f"grid {key}")
        if axis[0] <= 0 or any(low >= high for low, high in zip(axis, axis[1:])):
            check.refuse(f"grid {key} {axis} is not positive and rising")
    if list(grid["datasheet"]) != [size // 2, size // 2]:
        check.refuse(f"datasheet point {grid['datasheet']} is not the middle of the {size} by {size} grid")
    check.need(grid, ("power",), "grid")
    power = grid["power"]
    check.need(power, ("points", "slews_ns", "loads_pf"), "grid power")
    points = power["points"]
    if (not isinstance(points, list) or not points or size // 2 not in points
            or any(not isinstance(index, int) or isinstance(index, bool) or not 0 <= index < size for index in points)
            or points != sorted(set(points))):
        check.refuse(f"power template points {points!r} are not rising grid indices through the middle")
    for key in ("slews_ns", "loads_pf"):
        check.vector(power[key], len(points), f"grid power {key}")
        if list(power[key]) != [grid[key][index] for index in points]:
            check.refuse(f"grid power {key} {power[key]} are not the grid's {key} at {points}")
    coarse = len(points)

    # Pins and functions
    check.value(record["area_um2"], "area_um2")
    if record["area_um2"] <= 0:
        check.refuse(f"area {record['area_um2']} um2 is not positive")
    inputs, outputs, ports = record["inputs"], record["outputs"], record["ports"]
    for names, where in ((inputs, "inputs"), (outputs, "outputs"), (ports, "ports")):
        check.names(names, where)
    if not outputs:
        check.refuse("has no output")
    signals = set(inputs) | set(outputs)
    if len(signals) != len(inputs) + len(outputs):
        check.refuse(f"a pin is both input and output: {inputs}, {outputs}")
    stray = sorted(set(ports) - signals - set(SUPPLIES))
    lost = sorted(signals - set(ports))
    if stray or lost:
        check.refuse(f"ports {ports} do not match inputs {inputs} and outputs {outputs}")
    functions = record["functions"]
    check.need(functions, outputs, "functions")
    for output in outputs:
        check.logic(functions[output], inputs, f"function of {output}")

    # Timing
    seen = set()
    for k, arc in enumerate(record["arcs"]):
        where = f"arcs[{k}]"
        check.need(arc, ("pin", "output", "sense", "rise", "fall"), where)
        if arc["pin"] not in inputs or arc["output"] not in outputs:
            check.refuse(f"{where} runs from {arc['pin']} to {arc['output']}, not from an input to an output")
        if (arc["pin"], arc["output"]) in seen:
            check.refuse(f"{where} repeats the arc {arc['pin']} to {arc['output']}")
        seen.add((arc["pin"], arc["output"]))
        if arc["sense"] not in SENSES:
            check.refuse(f"{where} sense {arc['sense']!r} is none of {', '.join(SENSES)}")
        if arc["rise"] is None and arc["fall"] is None:
            check.refuse(f"{where} has neither a rise nor a fall")
        for edge in EDGES:
            if arc[edge] is not None:
                check.need(arc[edge], ("delay_ns", "slew_ns"), f"{where}.{edge}")
                for key in ("delay_ns", "slew_ns"):
                    check.matrix(arc[edge][key], size, f"{where}.{edge}.{key}")

    # Power
    seen = set()
    for k, entry in enumerate(record["output_power"]):
        where = f"output_power[{k}]"
        check.need(entry, ("output", "pin", "when", "rise_pj", "fall_pj"), where)
        if entry["pin"] not in inputs or entry["output"] not in outputs:
            check.refuse(f"{where} runs from {entry['pin']} to {entry['output']}, not from an input to an output")
        check.logic(entry["when"], inputs, f"{where} when")
        key = (entry["output"], entry["pin"], entry["when"])
        if key in seen:
            check.refuse(f"{where} repeats {entry['pin']} to {entry['output']} when {entry['when']!r}")
        seen.add(key)
        if entry["rise_pj"] is None and entry["fall_pj"] is None:
            check.refuse(f"{where} has neither a rise nor a fall table")
        for edge in EDGES:
            if entry[f"{edge}_pj"] is not None:
                check.matrix(entry[f"{edge}_pj"], coarse, f"{where}.{edge}_pj")
    seen = set()
    for k, entry in enumerate(record["input_power"]):
        where = f"input_power[{k}]"
        check.need(entry, ("pin", "when", "rise_pj", "fall_pj"), where)
        if entry["pin"] not in inputs:
            check.refuse(f"{where} pin {entry['pin']} is not an input")
        check.logic(entry["when"], inputs, f"{where} when")
        if (entry["pin"], entry["when"]) in seen:
            check.refuse(f"{where} repeats {entry['pin']} when {entry['when']!r}")
        seen.add((entry["pin"], entry["when"]))
        if entry["rise_pj"] is None and entry["fall_pj"] is None:
            check.refuse(f"{where} has neither a rise nor a fall table")
        for edge in EDGES:
            if entry[f"{edge}_pj"] is not None:
                check.vector(entry[f"{edge}_pj"], coarse, f"{where}.{edge}_pj")

    # Leakage and capacitance
    leakage = record["leakage"]
    if not isinstance(leakage, list) or len(leakage) != 1 << len(inputs):
        check.refuse(f"leakage has {len(leakage) if isinstance(leakage, list) else 'no'} states, "
                     f"{len(inputs)} inputs give {1 << len(inputs)}")
    for k, entry in enumerate(leakage):
        check.need(entry, ("when", "nw"), f"leakage[{k}]")
        check.logic(entry["when"], inputs, f"leakage[{k}] when")
        check.value(entry["nw"], f"leakage[{k}].nw")
    if len({entry["when"] for entry in leakage}) != len(leakage):
        check.refuse("leakage repeats a state")
    capacitance = record["capacitance"]
    check.need(capacitance, inputs, "capacitance")
    for pin in inputs:
        check.need(capacitance[pin], ("rise_pf", "fall_pf", "pf"), f"capacitance of {pin}")
        for key in ("rise_pf", "fall_pf", "pf"):
            check.value(capacitance[pin][key], f"capacitance of {pin} {key}")


def _kind(record, path):
    kind = record.get("kind", "logic") if isinstance(record, dict) else None
    if kind not in KINDS:
        cell = record.get("cell") if isinstance(record, dict) else None
        raise CellError(f"{path}: record of {cell!r} is of kind {kind!r}, none of {', '.join(KINDS)}")
    return kind


def _check_corner(check, own, corner):
    check.need(own, CORNER_KEYS, "corner")
    if any(own[key] != corner[key] for key in CORNER_KEYS):
        check.refuse(f"characterised at corner {own['name']} ({own['process']}, {own['vdd']} V, {own['temp']} C), "
                     f"the library is {corner['name']} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C)")


def _check_tie(record, corner, path, limit):
    """A tie cell's record: constant outputs, each with its load limit, and one leakage state.
    `limit` is the library's default_max_transition, which the tie's outputs must share."""
    cell = record.get("cell")
    if not isinstance(cell, str) or not NAME.fullmatch(cell):
        raise CellError(f"{path}: a record has no usable cell name ({cell!r})")
    check = _Checker(path, cell)
    check.need(record, TIE_KEYS, "the tie record")
    _check_corner(check, record["corner"], corner)

    check.value(record["area_um2"], "area_um2")
    if record["area_um2"] <= 0:
        check.refuse(f"area {record['area_um2']} um2 is not positive")
    if record["inputs"] != []:
        check.refuse(f"a tie cell has no input, not {record['inputs']!r}")
    outputs, ports = record["outputs"], record["ports"]
    for names, where in ((outputs, "outputs"), (ports, "ports")):
        check.names(names, where)
    if not outputs:
        check.refuse("has no output")
    if sorted(set(ports) - set(SUPPLIES)) != sorted(outputs):
        check.refuse(f"ports {ports} do not match outputs {outputs}")
    check.need(record["functions"], outputs, "functions")
    for output in outputs:
        check.logic(record["functions"][output], [], f"function of {output}")

    check.value(record["max_transition_ns"], "max_transition_ns")
    if record["max_transition_ns"] != limit:
        check.refuse(f"outputs are limited at {record['max_transition_ns']} ns, the library's "
                     f"default_max_transition is {limit} ns")
    check.need(record["drive"], outputs, "drive")
    for output in outputs:
        figures = record["drive"][output]
        check.need(figures, ("max_capacitance_pf", "resistance_ohm"), f"drive of {output}")
        for key in ("max_capacitance_pf", "resistance_ohm"):
            check.value(figures[key], f"drive of {output} {key}")
            if figures[key] <= 0:
                check.refuse(f"drive of {output} {key} {figures[key]} is not positive")

    leakage = record["leakage"]
    if not isinstance(leakage, list) or len(leakage) != 1:
        check.refuse(f"leakage has {len(leakage) if isinstance(leakage, list) else 'no'} states, a tie cell has one")
    check.need(leakage[0], ("when", "nw"), "leakage[0]")
    if leakage[0]["when"] != "":
        check.refuse(f"leakage[0] when {leakage[0]['when']!r} names a state, a tie cell has none")
    check.value(leakage[0]["nw"], "leakage[0].nw")
    if leakage[0]["nw"] < 0:
        check.refuse(f"leakage {leakage[0]['nw']} nW is negative")


# ------------------------------------------------------------------
#  Writer
# ------------------------------------------------------------------

def _pg_pins(ports):
    lines = []
    for name, (kind, bias, device_layer) in SUPPLIES.items():
        if name not in ports:
            continue
        body = [_quoted("pg_type", kind)]
        if device_layer:
            body.append(_quoted("physical_connection", "device_layer"))
        if bias in ports:
            body.append(_quoted("related_bias_pin", bias))
        body.append(_quoted("voltage_name", name))
        lines += _group("pg_pin", name, body)
    return lines


def _input_pin(record, pin, templates):
    grid, capacitance = record["grid"], record["capacitance"][pin]
    body = [
        _simple("capacitance", capacitance["pf"]),
        _quoted("direction", "input"),
        _simple("fall_capacitance", capacitance["fall_pf"]),
    ]
    for entry in record["input_power"]:
        if entry["pin"] != pin:
            continue
        power = [_quoted("related_pg_pin", POWER_PIN)]
        if entry["when"]:
            power.append(_quoted("when", entry["when"]))
        for edge in EDGES:
            if entry[f"{edge}_pj"] is not None:
                power += _table(f"{edge}_power", templates["inputs"], grid["power"]["slews_ns"], None,
                                [entry[f"{edge}_pj"]])
        body += _group("internal_power", None, power)
    body += [
        _simple("max_transition", max(grid["slews_ns"])),
        _quoted("related_ground_pin", GROUND_PIN),
        _quoted("related_power_pin", POWER_PIN),
        _simple("rise_capacitance", capacitance["rise_pf"]),
    ]
    return _group("pin", pin, body)


def _output_pin(record, output, templates):
    grid = record["grid"]
    slews, loads = grid["slews_ns"], grid["loads_pf"]
    body = [
        _quoted("direction", "output"),
        _quoted("function", f"({record['functions'][output]})"),
    ]
    for entry in record["output_power"]:
        if entry["output"] != output:
            continue
        power = [_quoted("related_pg_pin", POWER_PIN), _quoted("related_pin", entry["pin"])]
        if entry["when"]:
            power.append(_quoted("when", entry["when"]))
        for edge in EDGES:
            if entry[f"{edge}_pj"] is not None:
                power += _table(f"{edge}_power", templates["power"], grid["power"]["slews_ns"],
                                grid["power"]["loads_pf"], entry[f"{edge}_pj"])
        body += _group("internal_power", None, power)
    body += [
        _simple("max_capacitance", max(loads)),
        _quoted("related_ground_pin", GROUND_PIN),
        _quoted("related_power_pin", POWER_PIN),
    ]
    for arc in record["arcs"]:
        if arc["output"] != output:
            continue
        timing = [_quoted("related_pin", arc["pin"])]
        for edge in EDGES:
            if arc[edge] is not None:
                timing += _table(f"cell_{edge}", templates["delay"], slews, loads, arc[edge]["delay_ns"])
                timing += _table(f"{edge}_transition", templates["delay"], slews, loads, arc[edge]["slew_ns"])
        timing += [_quoted("timing_sense", arc["sense"]), _quoted("timing_type", "combinational")]
        body += _group("timing", None, timing)
    return _group("pin", output, body)


def _cell(record, templates):
    leakage = record["leakage"]
    body = [
        _simple("area", record["area_um2"]),
        _simple("cell_leakage_power", sum(entry["nw"] for entry in leakage) / len(leakage)),
    ]
    for entry in leakage:
        state = [_quoted("related_pg_pin", POWER_PIN), _simple("value", entry["nw"])]
        if entry["when"]:
            state.append(_quoted("when", entry["when"]))
        body += _group("leakage_power", None, state)
    body += _pg_pins(record["ports"])
    for pin in record["inputs"]:
        body += _input_pin(record, pin, templates)
    for output in record["outputs"]:
        body += _output_pin(record, output, templates)
    return _group("cell", record["cell"], body)


def _tie_cell(record):
    leakage = record["leakage"][0]["nw"]
    body = [
        _simple("area", record["area_um2"]),
        _simple("cell_leakage_power", leakage),
        *_group("leakage_power", None, [_quoted("related_pg_pin", POWER_PIN), _simple("value", leakage)]),
        *_pg_pins(record["ports"]),
    ]
    for output in record["outputs"]:
        body += _group("pin", output, [
            _quoted("direction", "output"),
            _quoted("function", record["functions"][output]),
            _simple("max_capacitance", record["drive"][output]["max_capacitance_pf"]),
            _simple("max_transition", record["max_transition_ns"]),
            _quoted("related_ground_pin", GROUND_PIN),
            _quoted("related_power_pin", POWER_PIN),
        ])
    return _group("cell", record["cell"], body)


def _physical(entry, path):
    """(name, area, supply ports) of one physical cell, the ports defaulting to a tap's."""
    if not isinstance(entry, (tuple, list)) or len(entry) not in (2, 3):
        raise CellError(f"{path}: physical cell {entry!r} is not (name, area) or (name, area, ports)")
    name, area, ports = (*entry, PHYSICAL_PORTS)[:3]
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise CellError(f"{path}: physical cell name {name!r} is not a plain name")
    if not _finite(area) or area <= 0:
        raise CellError(f"{path}: cell {name}: area {area!r} um2 is not a positive number")
    stray = sorted(set(ports) - set(SUPPLIES))
    if stray:
        raise CellError(f"{path}: cell {name}: physical cells carry supply pins only, not {', '.join(stray)}")
    return name, area, tuple(ports)


def _loads_note(records):
    spans = sorted({(record["grid"]["loads_pf"][0], record["grid"]["loads_pf"][-1]) for record in records})
    femto = lambda span: f"{number(span[0] * 1e3)} to {number(span[1] * 1e3)} fF"
    if len(spans) == 1:
        return f"loads {femto(spans[0])}"
    return f"loads {femto(spans[0])} in the lightest cell up to {femto(spans[-1])} in the heaviest"


def render(records, corner, path="library", physical=()):
    """The Liberty text of one corner, after every record has been checked."""
    if not isinstance(corner, dict) or any(key not in corner for key in CORNER_KEYS):
        raise CellError(f"{path}: the corner {corner!r} lacks one of {', '.join(CORNER_KEYS)}")
    if not records:
        raise CellError(f"{path}: no characterised cell to write")
    kinds = [_kind(record, path) for record in records]
    logic = [record for record, kind in zip(records, kinds) if kind == "logic"]
    if not logic:
        raise CellError(f"{path}: no logic cell, whose grid the library's templates take")
    for record in logic:
        _check(record, corner, path)
    physical = [_physical(entry, path) for entry in physical]

    # One grid for the library
    first = logic[0]
    size, slews = first["grid"]["size"], first["grid"]["slews_ns"]
    for record in logic[1:]:
        if record["grid"]["size"] != size or record["grid"]["slews_ns"] != slews:
            raise CellError(f"{path}: cell {record['cell']}: grid {record['grid']['size']} by {record['grid']['size']} "
                            f"with slews {record['grid']['slews_ns']} differs from {first['cell']}'s")
        if record["grid"]["power"]["points"] != first["grid"]["power"]["points"]:
            raise CellError(f"{path}: cell {record['cell']}: power template at {record['grid']['power']['points']} "
                            f"differs from {first['cell']}'s")
    for record, kind in zip(records, kinds):
        if kind == "tie":
            _check_tie(record, corner, path, max(slews))
    points = len(first["grid"]["power"]["points"])
    names = [record["cell"] for record in records] + [entry[0] for entry in physical]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CellError(f"{path}: cell {', '.join(repeated)} is given twice")

    library = f"totalizer__{corner['name']}"
    templates = {"delay": f"delay_{size}x{size}", "power": f"power_{points}x{points}", "inputs": f"power_inputs_{points}"}
    vdd = corner["vdd"]
    body = [
        'technology("cmos");',
        _quoted("delay_model", "table_lookup"),
        _quoted("time_unit", "1ns"),
        _quoted("voltage_unit", "1V"),
        _quoted("current_unit", "1mA"),
        _quoted("leakage_power_unit", "1nW"),
        _quoted("pulling_resistance_unit", "1kohm"),
        'capacitive_load_unit(1, "pf");',
        *(_simple(name, value) for name, value in THRESHOLDS),
        _simple("nom_process", 1),
        _simple("nom_voltage", vdd),
        _simple("nom_temperature", corner["temp"]),
        _simple("default_max_transition", max(slews)),
        *_group("operating_conditions", corner["name"],
                [_simple("process", 1), _simple("temperature", corner["temp"]), _simple("voltage", vdd)]),
        _quoted("default_operating_conditions", corner["name"]),
        *(f'voltage_map("{name}", {number(0 if name in GROUNDED else vdd)});' for name in ("VPWR", "VGND", "VPB", "VNB")),
        *_axis_template("lu_table_template", templates["delay"],
                        ("input_net_transition", "total_output_net_capacitance"), size),
        *_axis_template("power_lut_template", templates["power"],
                        ("input_transition_time", "total_output_net_capacitance"), points),
        *_axis_template("power_lut_template", templates["inputs"], ("input_transition_time",), points),
    ]
    for record, kind in zip(records, kinds):
        body += ["", *(_tie_cell(record) if kind == "tie" else _cell(record, templates))]
    for name, area, ports in physical:
        body += ["", *_group("cell", name, [_simple("area", area), *_pg_pins(ports)])]

    lines = [
        f"/* {library}.lib : generated by {GENERATOR} from build/char/{corner['name']}/*.json; rebuilt by make library */",
        f"/* NLDM grid {size} by {size}, slews {number(slews[0])} to {number(slews[-1])} ns, {_loads_note(logic)}; "
        f"internal power on {points} by {points} of its points */",
        *_group("library", library, body),
        "",
    ]
    return "\n".join(lines)


def write(records, corner, path, physical=()):
    write_text(path, render(records, corner, path, physical))


# ------------------------------------------------------------------
#  Reader
# ------------------------------------------------------------------

TOKEN = re.compile(r"""
    (?P<blank>[ \t\r\f]+|\\[ \t\r]*\n|\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\[ \t\r]*\n|\\.)*")
  | (?P<punctuation>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
  | (?P<opened>/\*|")
""", re.S | re.X)
CONTINUATION = re.compile(r"\\[ \t\r]*\n")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


@dataclass
class Complex:
    name: str
    arguments: list
    lines: list
    line: int


@dataclass(eq=False)
class Group:
    name: str
    arguments: list
    source: str
    line: int
    parent: "Group | None" = field(default=None, repr=False)
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list, repr=False)

    @property
    def argument(self):
        return self.arguments[0] if self.arguments else None

    def children(self, name):
        return [group for group in self.groups if group.name == name]

    def complex_attribute(self, name):
        return next((entry for entry in self.complex if entry.name == name), None)

    def where(self, line=None):
        return f"{self.source}:{self.line if line is None else line}"


def _tokens(text, source):
    tokens, line, position = [], 1, 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise CellError(f"{source}:{line}: unexpected character {text[position]!r}")
        kind, value = match.lastgroup, match.group()
        if kind == "opened":
            what = "string" if value == '"' else "comment"
            raise CellError(f"{source}:{line}: unterminated {what}")
        if kind == "string":
            tokens.append(("string", CONTINUATION.sub("", value[1:-1]), line))
        elif kind in ("punctuation", "word"):
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


def _parse(tokens, source):
    stack, root, position, count = [], None, 0, len(tokens)

    def fail(line, message):
        raise CellError(f"{source}:{line}: {message}")

    def take():
        nonlocal position
        if position >= count:
            opened = stack[-1] if stack else None
            fail(tokens[-1][2] if tokens else 1,
                 f"unbalanced braces, the file ends inside {opened.name} opened at line {opened.line}"
                 if opened else "the file ends inside a statement")
        token = tokens[position]
        position += 1
        return token

    while position < count:
        kind, value, line = take()
        if (kind, value) == ("punctuation", "}"):
            if not stack:
                fail(line, "unbalanced braces, this } closes no group")
            finished = stack.pop()
            if position < count and tokens[position][:2] == ("punctuation", ";"):
                position += 1
            if not stack:
                root = finished
            continue
        if kind != "word":
            fail(line, f"expected a name, found {value!r}")
        name = value
        kind, value, at = take()

        # name : value ;
        if value == ":" and kind == "punctuation":
            words = []
            while True:
                kind, value, at = take()
                if (kind, value) == ("punctuation", ";"):
                    break
                if kind == "punctuation":
                    fail(at, f"attribute {name} has {value!r} in its value, or lacks its ;")
                words.append(value)
            if not words:
                fail(line, f"attribute {name} has no value")
            if not stack:
                fail(line, f"attribute {name} lies outside the library group")
            stack[-1].attributes[name] = " ".join(words)
            continue

        # name ( arguments ) then { or ;
        if not (value == "(" and kind == "punctuation"):
            fail(at, f"{name} is followed by {value!r}, not by : or (")
        arguments, lines = [], []
        kind, value, at = take()
        while (kind, value) != ("punctuation", ")"):
            if kind == "punctuation":
                fail(at, f"{name} has {value!r} where an argument belongs")
            arguments.append(value)
            lines.append(at)
            kind, value, at = take()
            if (kind, value) == ("punctuation", ","):
                kind, value, at = take()
                if (kind, value) == ("punctuation", ")"):
                    fail(at, f"{name} ends its arguments with a comma")
            elif (kind, value) != ("punctuation", ")"):
                fail(at, f"{name} lacks a comma before {value!r}")
        kind, value, at = take()
        if (kind, value) == ("punctuation", "{"):
            if root is not None:
                fail(line, f"group {name} follows the library group")
            group = Group(name, arguments, source, line, parent=stack[-1] if stack else None)
            if stack:
                stack[-1].groups.append(group)
            stack.append(group)
        elif (kind, value) == ("punctuation", ";"):
            if not stack:
                fail(line, f"attribute {name} lies outside the library group")
            stack[-1].complex.append(Complex(name, arguments, lines, line))
        else:
            fail(at, f"{name}(...) is followed by {value!r}, not by {{ or ;")

    if stack:
        fail(stack[-1].line, f"unbalanced braces, {stack[-1].name} opened here is never closed")
    if root is None:
        fail(1, "no library group")
    return root


def _walk(group):
    yield group
    for child in group.groups:
        yield from _walk(child)


def read(path):
    """The library group of a Liberty file, every table in it checked."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CellError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from None
    tree = _parse(_tokens(text, str(path)), str(path))
    for group in _walk(tree):
        if group.complex_attribute("values") is not None:
            table(group)
    return tree


# ------------------------------------------------------------------
#  Tree helpers
# ------------------------------------------------------------------

def cells(tree):
    found = {}
    for group in tree.children("cell"):
        if group.argument in found:
            raise CellError(f"{group.where()}: cell {group.argument} is given twice")
        found[group.argument] = group
    return found


def _numbers(text, group, line, what):
    items = [item.strip() for item in text.split(",")]
    for item in items:
        if not NUMBER.fullmatch(item):
            raise CellError(f"{group.where(line)}: {group.name} {what} holds {item!r}, not a number")
    return [float(item) for item in items]


def _template(group):
    root = group
    while root.parent is not None:
        root = root.parent
    for candidate in root.groups:
        if candidate.name.endswith("_template") and candidate.argument == group.argument:
            return candidate
    return None


def _axis(group, name, template):
    entry = group.complex_attribute(name) or (template.complex_attribute(name) if template else None)
    if entry is None:
        return None
    owner = group if group.complex_attribute(name) else template
    if len(entry.arguments) != 1:
        raise CellError(f"{owner.where(entry.line)}: {name} of {group.name} has {len(entry.arguments)} strings, not one")
    axis = _numbers(entry.arguments[0], owner, entry.line, name)
    if any(low >= high for low, high in zip(axis, axis[1:])):
        raise CellError(f"{owner.where(entry.line)}: {name} of {group.name} does not rise: {axis}")
    return axis


def table(group):
    """(index_1, index_2 or None, rows of values) of one table group."""
    values = group.complex_attribute("values")
    if values is None:
        raise CellError(f"{group.where()}: {group.name} has no values")
    template = _template(group)
    if _axis(group, "index_3", template) is not None:
        raise CellError(f"{group.where()}: {group.name} has three indices, which are not read")
    index_1, index_2 = _axis(group, "index_1", template), _axis(group, "index_2", template)
    rows = [_numbers(text, group, line, "values") for text, line in zip(values.arguments, values.lines)]

    if index_2 is not None:
        if index_1 is None:
            raise CellError(f"{group.where()}: {group.name} has index_2 but no index_1")
        if len(rows) != len(index_1):
            raise CellError(f"{group.where(values.line)}: {group.name} values has {len(rows)} rows, "
                            f"index_1 has {len(index_1)} points")
        for k, (row, line) in enumerate(zip(rows, values.lines)):
            if len(row) != len(index_2):
                raise CellError(f"{group.where(line)}: {group.name} values row {k + 1} has {len(row)} entries, "
                                f"index_2 has {len(index_2)}")
    elif index_1 is not None:
        if len(rows) != 1 or len(rows[0]) != len(index_1):
            raise CellError(f"{group.where(values.line)}: {group.name} values do not make one row of "
                            f"{len(index_1)} entries, as index_1 needs")
    else:
        if len(rows) != 1 or len(rows[0]) != 1:
            raise CellError(f"{group.where(values.line)}: {group.name} has no index, so its values must be one number")
        index_1 = []
    return index_1, index_2, rows


def power_tables(cell):
    """Every rise_power and fall_power table under the pins of one cell group."""
    found = []
    for pin in cell.children("pin"):
        for power in pin.children("internal_power"):
            stray = [group.name for group in power.groups if group.name not in ("rise_power", "fall_power")]
            if stray:
                raise CellError(f"{power.where()}: cell {cell.argument} pin {pin.argument}: "
                                f"internal_power holds {', '.join(stray)}, which is not read")
            for edge in EDGES:
                for group in power.children(f"{edge}_power"):
                    index_1, index_2, rows = table(group)
                    for name in pin.arguments:
                        found.append({
                            "cell": cell.argument,
                            "pin": name,
                            "related_pin": power.attributes.get("related_pin"),
                            "when": power.attributes.get("when", ""),
                            "edge": edge,
                            "index_1": index_1,
                            "index_2": index_2,
                            "values": rows,
                        })
    return found
