# ------------------------------------------------------------------
#  record.py : tables of one cell at one corner from its changes
# ------------------------------------------------------------------

from . import logic, side_states
from .power import internal, split
from ..errors import CellError

PICO = 1e12
NANO = 1e9


def sense(cell, pin):
    """Liberty timing_sense of pin to output, from the function over every side state."""
    def of(output):
        tree, found = logic.parse(cell.functions[output]), set()
        for vector in range(1 << len(cell.inputs)):
            values = cell.values(vector)
            if values[pin]:
                continue
            low, high = logic.evaluate(tree, values), logic.evaluate(tree, {**values, pin: 1})
            if low != high:
                found.add("positive_unate" if high else "negative_unate")
        return found
    return {output: (of(output).pop() if len(of(output)) == 1 else "non_unate" if of(output) else None)
            for output in cell.outputs}


def side_state(cell, change, pin):
    return logic.condition({name: value for name, value in change.inputs.items() if name != pin})


def single(changes):
    return [change for change in changes if len(change.edges) == 1]


def assemble(cell, corner, grid, points, leakage, area):
    """The record of one cell: `points` maps (slew index, load index) to the changes of that
    grid point's transient, `leakage` maps each input state to watts. Internal power is taken
    at the points of the power template only, where every side state was walked."""
    vdd = corner["vdd"]
    rows, columns = len(grid.slews), len(grid.loads)
    template = side_states.template(rows)
    places = {index: place for place, index in enumerate(template)}
    missing = [(i, j) for i in range(rows) for j in range(columns) if (i, j) not in points]
    if missing:
        raise CellError(f"{cell.name} at {corner['name']}: no transient for grid points {missing}")
    if sorted(leakage) != list(range(1 << len(cell.inputs))):
        raise CellError(f"{cell.name} at {corner['name']}: leakage of some input state is missing")

    empty = lambda: [[None] * columns for _ in range(rows)]
    coarse = lambda: [[None] * len(template) for _ in template]
    arcs, outputs, inputs, slowest = {}, {}, {}, {}
    for (i, j), changes in points.items():
        load = grid.loads[j] * 1e-12
        for change in single(changes):
            (pin, in_edge), = change.edges.items()
            when = side_state(cell, change, pin)
            for output, found in change.outputs.items():
                tables = arcs.setdefault((pin, output), {}).setdefault(found["edge"], {"delay": empty(), "slew": empty()})
                delay, slew = found["delay"] * NANO, found["slew"] * NANO
                if tables["delay"][i][j] is None or delay > tables["delay"][i][j]:
                    tables["delay"][i][j] = delay
                    slowest.setdefault((pin, output, found["edge"]), {})[(i, j)] = when
                if tables["slew"][i][j] is None or slew > tables["slew"][i][j]:
                    tables["slew"][i][j] = slew
            if i not in places or j not in places:
                continue
            shares = split(change, load, vdd, leakage)
            for output, (edge, energy) in shares.items():
                entry = outputs.setdefault((output, pin, when), {"rise": None, "fall": None})
                entry[edge] = entry[edge] or coarse()
                entry[edge][places[i]][places[j]] = energy * PICO
            if not shares and j == grid.middle[1]:
                entry = inputs.setdefault((pin, when), {"rise": None, "fall": None})
                entry[in_edge] = entry[in_edge] or [None] * len(template)
                entry[in_edge][places[i]] = internal(change, load, vdd, leakage) * PICO

    senses = {pin: sense(cell, pin) for pin in cell.inputs}
    record_arcs = []
    for (pin, output), edges in sorted(arcs.items(), key=lambda item: (cell.inputs.index(item[0][0]), cell.outputs.index(item[0][1]))):
        for edge, tables in edges.items():
            holes = [(i, j) for i in range(rows) for j in range(columns) if tables["delay"][i][j] is None]
            if holes:
                raise CellError(f"{cell.name}: {pin} to {output} {edge} was not measured at {holes}")
        record_arcs.append({"pin": pin, "output": output, "sense": senses[pin][output],
                            "rise": _tables(edges.get("rise")), "fall": _tables(edges.get("fall")),
                            "slowest_side": {edge: {f"{i},{j}": side for (i, j), side in slowest[(pin, output, edge)].items()}
                                             for edge in edges}})
    for pin in cell.inputs:
        for output in cell.outputs:
            if senses[pin][output] and (pin, output) not in arcs:
                raise CellError(f"{cell.name}: the function gives an arc {pin} to {output}, but no change measured it")

    return {
        "generator": "totalizer_gen.characterise",
        "cell": cell.name,
        "corner": dict(corner),
        "netlist": str(cell.netlist),
        "area_um2": area,
        "inputs": list(cell.inputs),
        "outputs": list(cell.outputs),
        "functions": dict(cell.functions),
        "ports": list(cell.ports),
        "grid": {"size": rows, "slews_ns": list(grid.slews), "loads_pf": list(grid.loads),
                 "datasheet": list(grid.middle),
                 "power": {"points": template, "slews_ns": [grid.slews[i] for i in template],
                           "loads_pf": [grid.loads[j] for j in template]}},
        "arcs": record_arcs,
        "output_power": [{"output": output, "pin": pin, "when": when, "rise_pj": tables["rise"], "fall_pj": tables["fall"]}
                         for (output, pin, when), tables in sorted(outputs.items(), key=_order(cell))],
        "input_power": [{"pin": pin, "when": when, "rise_pj": tables["rise"], "fall_pj": tables["fall"]}
                        for (pin, when), tables in sorted(inputs.items(), key=lambda item: (cell.inputs.index(item[0][0]), item[0][1]))],
        "leakage": [{"when": logic.condition(cell.values(state)), "nw": watts * NANO}
                    for state, watts in sorted(leakage.items())],
        "capacitance": capacitance(cell, single(points[grid.middle]), vdd),
        "changes": {f"{i},{j}": [_change(change) for change in changes] for (i, j), changes in sorted(points.items())},
    }


def _order(cell):
    return lambda item: (cell.outputs.index(item[0][0]), cell.inputs.index(item[0][1]), item[0][2])


def _tables(tables):
    return None if tables is None else {"delay_ns": tables["delay"], "slew_ns": tables["slew"]}


def _change(change):
    return {"from": change.start, "to": change.end, "edges": change.edges, "outputs": change.outputs,
            "energy_j": change.energy, "charge_c": change.charge, "window_s": change.window}


def capacitance(cell, changes, vdd):
    """Charge over swing of every input, the mean over its side states for each edge."""
    found = {}
    for pin in cell.inputs:
        rises = [change.charge[pin] / vdd for change in changes if change.edges.get(pin) == "rise"]
        falls = [-change.charge[pin] / vdd for change in changes if change.edges.get(pin) == "fall"]
        if not rises or not falls:
            raise CellError(f"{cell.name}: input {pin} has no rise or no fall at the middle grid point")
        rise, fall = sum(rises) / len(rises) * PICO, sum(falls) / len(falls) * PICO
        found[pin] = {"rise_pf": rise, "fall_pf": fall, "pf": (rise + fall) / 2}
    return found
