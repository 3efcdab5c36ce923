# ------------------------------------------------------------------
#  cases.py : worst and best cases by the conducting network
# ------------------------------------------------------------------
"""The lab's method (ECE334 Lab 3, section P2(a)): a change is classed by
the network that conducts at its end in the stage driving the output.
Its resistance is summed from the sized widths, series devices adding and
parallel ones combining. The worst case ends on the highest resistance,
a deeper series path being worse at a tie; the best on the lowest."""

import itertools
from dataclasses import dataclass, field

from ..errors import CellError
from ..topology import Series, leaves
from . import walks

TIE = 1e-9


@dataclass(frozen=True)
class Network:
    name: str
    resistance: float
    depth: int


@dataclass
class Pick:
    output: str
    edge: str
    kind: str
    networks: list
    changes: dict = field(default_factory=dict)   # network name: [(from, to, delay)]


def conducting(network, on, widths):
    """(name, resistance, depth) of the part of `network` that conducts, or None.
    `on` tells whether a leaf's device conducts, `widths` gives its width, both by leaf index."""
    counter = itertools.count()

    def walk(part):
        if isinstance(part, str):
            index = next(counter)
            return (part, 1 / widths[index], 1) if on(part) else None
        found = [walk(inner) for inner in part.parts]
        if isinstance(part, Series):
            if any(item is None for item in found):
                return None
            return ("-".join(_wrap(item[0], "|") for item in found), sum(item[1] for item in found),
                    sum(item[2] for item in found))
        alive = [item for item in found if item is not None]
        if not alive:
            return None
        if len(alive) == 1:
            return alive[0]
        return (" | ".join(item[0] for item in alive), 1 / sum(1 / item[1] for item in alive),
                max(item[2] for item in alive))

    result = walk(network)
    return None if result is None else Network(*result)


def _wrap(name, operator):
    return f"({name})" if operator in name else name


def node_values(found, values):
    """Input values and the value of every stage output, stage by stage."""
    nodes = dict(values)
    for stage in found.stages:
        nodes[stage.output] = int(not _conducts(stage.pull_down, nodes))
    return nodes


def _conducts(network, nodes):
    if isinstance(network, str):
        if network not in nodes:
            raise CellError(f"gate {network} is neither an input nor an earlier stage's output")
        return bool(nodes[network])
    parts = [_conducts(part, nodes) for part in network.parts]
    return all(parts) if isinstance(network, Series) else any(parts)


def classify(found, devices, output, vector):
    """Network conducting at `vector` in the stage that drives `output`, with the edge it makes."""
    stages = [number for number, stage in enumerate(found.stages) if stage.output == output]
    if not stages:
        raise CellError(f"{found.name}: no stage drives {output}")
    number = stages[0]
    stage = found.stages[number]
    nodes = node_values(found, dict(zip(found.inputs, walks.bits(vector, len(found.inputs)))))
    falling = not nodes[output]
    kind = "n" if falling else "p"
    network = stage.pull_down if falling else stage.pull_up
    widths = [device.width / 1000 for device in devices if device.stage == number and device.kind == kind]
    if len(widths) != len(list(leaves(network))):
        raise CellError(f"{found.name}: stage {number} has {len(widths)} {kind} devices for "
                        f"{len(list(leaves(network)))} gates")
    on = (lambda gate: bool(nodes[gate])) if falling else (lambda gate: not nodes[gate])
    result = conducting(network, on, widths)
    if result is None:
        raise CellError(f"{found.name}: nothing drives {output} at vector {vector}")
    return ("fall" if falling else "rise"), result


def _close(first, second):
    return abs(first - second) <= TIE * max(abs(first), abs(second))


def choose(networks, kind):
    """Networks picked as worst or best: resistance first, deeper series worse at a tie.
    Networks equal in both are all returned."""
    if not networks:
        raise CellError("no network to pick from")
    sign = 1 if kind == "worst" else -1
    extreme = max(networks, key=lambda item: sign * item.resistance).resistance
    level = [item for item in networks if _close(item.resistance, extreme)]
    depth = max(item.depth for item in level) if kind == "worst" else min(item.depth for item in level)
    return sorted((item for item in level if item.depth == depth), key=lambda item: item.name)


def picks(found, devices, changes):
    """Worst and best pick of every output edge, each with every change ending on its network,
    and the simulated slowest and fastest change beside them."""
    by_edge = {}
    for change in changes:
        for output, measured in change.outputs.items():
            edge, network = classify(found, devices, output, change.end)
            if edge != measured["edge"]:
                raise CellError(f"{found.name}: {output} made a {measured['edge']} from {change.start} to "
                                f"{change.end}, but its stage's networks give a {edge}")
            entry = by_edge.setdefault((output, edge), {})
            entry.setdefault(network, []).append((change.start, change.end, measured["delay"]))
    result = []
    for (output, edge), networks in sorted(by_edge.items()):
        for kind in ("worst", "best"):
            chosen = choose(list(networks), kind)
            result.append(Pick(output, edge, kind, chosen, {item.name: networks[item] for item in chosen}))
    return result


def extremes(changes):
    """{(output, edge): (slowest, fastest)} of the simulated changes, each (from, to, delay)."""
    found = {}
    for change in changes:
        for output, measured in change.outputs.items():
            found.setdefault((output, measured["edge"]), []).append((change.start, change.end, measured["delay"]))
    return {key: (max(items, key=lambda item: item[2]), min(items, key=lambda item: item[2]))
            for key, items in sorted(found.items())}


def pattern(vector, count):
    return "".join(map(str, walks.bits(vector, count)))


def describe(found, picks_found, simulated):
    """Printable lines: each pick with its changes, and the simulated extremes."""
    count = len(found.inputs)
    lines = [f"inputs {''.join(found.inputs)}, vectors written in that order"]
    for pick in picks_found:
        names = " or ".join(f"{network.name} (1/W {network.resistance:.4g} per um, depth {network.depth})"
                            for network in pick.networks)
        lines.append(f"{pick.output} {pick.edge} {pick.kind}: {names}")
        for name, items in pick.changes.items():
            for start, end, delay in sorted(items):
                lines.append(f"    {pattern(start, count)} -> {pattern(end, count)}  {delay * 1e12:9.1f} ps  ({name})")
    for (output, edge), (slowest, fastest) in simulated.items():
        for label, (start, end, delay) in (("slowest", slowest), ("fastest", fastest)):
            lines.append(f"{output} {edge} simulated {label}: {pattern(start, count)} -> {pattern(end, count)}"
                         f"  {delay * 1e12:9.1f} ps")
    return lines
