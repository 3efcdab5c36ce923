# ------------------------------------------------------------------
#  verilog.py : timing models read from the tt Liberty
# ------------------------------------------------------------------

from . import liberty
from .characterise.logic import names, parse
from .errors import CellError
from .files import write_text

GENERATOR = "totalizer_gen.verilog"
MARKERS = {"negative_unate": "-=>", "positive_unate": "+=>", "non_unate": "=>"}
SUPPLY_NETS = {"VGND": "supply0", "VNB": "supply0", "VPB": "supply1", "VPWR": "supply1"}
DECIMALS = 4

OPERATORS = {"and": " & ", "or": " | ", "xor": " ^ "}


# ------------------------------------------------------------------
#  Functions
# ------------------------------------------------------------------

def expression(node):
    kind = node[0]
    if kind == "name":
        return node[1]
    if kind == "const":
        return f"1'b{node[1]}"
    if kind == "not":
        inner = expression(node[1])
        return f"~{inner}" if node[1][0] in ("name", "const", "not") else f"~({inner})"
    parts = [expression(child) if child[0] in ("name", "const", "not") else f"({expression(child)})"
             for child in node[1]]
    return OPERATORS[kind].join(parts)


# ------------------------------------------------------------------
#  Liberty lookups
# ------------------------------------------------------------------

def _cell(tree, cell):
    found = liberty.cells(tree)
    if cell not in found:
        raise CellError(f"{tree.source}: cell {cell} is not in library {tree.argument}")
    return found[cell]


def _arcs(tree, cell):
    """(pin, output, sense, rise ns, fall ns) of every timing group, at the datasheet point."""
    group = _cell(tree, cell)
    arcs, seen = [], set()
    for pin in group.children("pin"):
        output = pin.argument
        for timing in pin.children("timing"):
            where = f"{timing.where()}: cell {cell} pin {output}"
            kind = timing.attributes.get("timing_type", "combinational")
            if kind != "combinational":
                raise CellError(f"{where}: timing_type {kind} has no place in a combinational model")
            sense = timing.attributes.get("timing_sense")
            if sense not in MARKERS:
                raise CellError(f"{where}: timing_sense {sense!r} is none of {', '.join(MARKERS)}")
            delays = []
            for edge in ("cell_rise", "cell_fall"):
                tables = timing.children(edge)
                if len(tables) != 1:
                    raise CellError(f"{where}: timing group has {len(tables)} {edge} tables, not one")
                index_1, index_2, rows = liberty.table(tables[0])
                if not index_1 or index_2 is None:
                    raise CellError(f"{tables[0].where()}: cell {cell} {edge} is not a two-index table")
                delays.append(rows[len(index_1) // 2][len(index_2) // 2])
            related = timing.attributes.get("related_pin", "").split()
            if not related:
                raise CellError(f"{where}: timing group has no related_pin")
            for source in related:
                if (source, output) in seen:
                    raise CellError(f"{where}: a second timing group from {source}")
                seen.add((source, output))
                arcs.append((source, output, sense, *delays))
    return arcs


def datasheet_delays(tree, cell):
    """{(pin, output): (rise ns, fall ns)} at the middle of index_1 and index_2."""
    return {(pin, output): (rise, fall) for pin, output, _, rise, fall in _arcs(tree, cell)}


# ------------------------------------------------------------------
#  Writer
# ------------------------------------------------------------------

def render(cell, tree, inputs, outputs):
    group = _cell(tree, cell)

    def refuse(message):
        raise CellError(f"{tree.source}: cell {cell}: {message}")

    corner = tree.attributes.get("default_operating_conditions", "")
    if not corner.startswith("tt_"):
        refuse(f"library {tree.argument} is at corner {corner!r}, the model is taken from tt")
    directions = {pin.argument: pin.attributes.get("direction") for pin in group.children("pin")}
    given = [pin for pin, direction in directions.items() if direction == "input"]
    driven = [pin for pin, direction in directions.items() if direction == "output"]
    if sorted(given) != sorted(inputs) or sorted(driven) != sorted(outputs):
        refuse(f"inputs {list(inputs)} and outputs {list(outputs)} differ from the Liberty's {given} and {driven}")
    if not outputs:
        refuse("has no output to model")
    supplies = [pin.argument for pin in group.children("pg_pin")]
    stray = [name for name in supplies if name not in SUPPLY_NETS]
    if stray:
        refuse(f"supply pins {stray} are none of {', '.join(SUPPLY_NETS)}")
    supplies = [name for name in SUPPLY_NETS if name in supplies]

    # Behaviour
    assigns = []
    for output in outputs:
        pin = next(pin for pin in group.children("pin") if pin.argument == output)
        function = pin.attributes.get("function")
        if function is None:
            refuse(f"output {output} has no function")
        node = parse(function, lambda message: refuse(f"output {output}: {message}"))
        unknown = sorted(names(node) - set(inputs))
        if unknown:
            refuse(f"function of {output} names {', '.join(unknown)}, which are not inputs")
        assigns.append(f"    assign {output} = {expression(node)};")

    # Module
    lines = [
        f"// {cell}.v : generated by {GENERATOR} from the tt Liberty; rebuilt by make library",
        "`timescale 1ns / 1ps",
        "",
        "`celldefine",
        f"module {cell} (",
        *(f"    {name}," for name in inputs),
        "`ifdef USE_POWER_PINS",
        *(f"    {name}," for name in supplies),
        "`endif",
        *(f"    {name}," for name in outputs[:-1]),
        f"    {outputs[-1]}",
        ");",
        "",
        *(f"    input  {name};" for name in inputs),
        *(f"    output {name};" for name in outputs),
        "",
        "`ifdef USE_POWER_PINS",
        *(f"    input  {name};" for name in supplies),
        "`else",
        *(f"    {SUPPLY_NETS[name]} {name};" for name in supplies),
        "`endif",
        "",
        *assigns,
    ]

    # Paths
    arcs = _arcs(tree, cell)
    if arcs:
        pins, ends = (max(len(arc[k]) for arc in arcs) for k in (0, 1))
        lines += ["", "    specify"]
        for pin, output, sense, rise, fall in arcs:
            path = f"({pin.ljust(pins)} {MARKERS[sense].rjust(3)} {output.ljust(ends)})"
            lines.append(f"        {path} = ({rise:.{DECIMALS}f}, {fall:.{DECIMALS}f});")
        lines.append("    endspecify")
    lines += ["", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write(cell, tree, inputs, outputs, path):
    write_text(path, render(cell, tree, list(inputs), list(outputs)))
