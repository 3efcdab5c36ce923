# ------------------------------------------------------------------
#  generator.py : the own layout route, from sized stages
# ------------------------------------------------------------------
"""Draws devices, contacts and li1 and met1 routing on the template from a
cell's sized devices. Implants, wells, rails, npc, the outline and pin
shapes are added by post.finish."""

import heapq
import itertools
import math
from dataclasses import dataclass, field, replace

import gdstk

from .. import template
from ..errors import CellError
from . import layers, rules

HALF_LICON = rules.LICON // 2
HALF_POLY = rules.POLY_WIDTH // 2
HALF_LI = rules.LI_WIDTH // 2
HALF_MCON = rules.MCON // 2
KINDS = ("n", "p")
RAILS = {"n": "VGND", "p": "VPWR"}

# Column pitches
CONTACT_OFFSET = HALF_POLY + rules.LICON_GATE_SPACE + HALF_LICON
CONTACT_END = HALF_LICON + rules.DIFF_ENCLOSES_LICON
DIFF_END = CONTACT_OFFSET + CONTACT_END
# A contact whose li1 crosses the gap keeps li.3 to the gate pads beside it.
THROUGH_OFFSET = 2 * HALF_LI + rules.LI_SPACE
PITCH_THROUGH = 2 * THROUGH_OFFSET
PITCH_SHARED = rules.POLY_WIDTH + rules.POLY_SPACE
PITCH_CONTACTED = template.POLY_PITCH
PITCH_STEP = 2 * HALF_POLY + rules.DIFF_PAST_POLY + rules.POLY_DIFF_SPACE
PITCH_BREAK = 2 * DIFF_END + rules.DIFF_SPACE
EDGE_MARGIN = rules.DIFF_SPACE // 2

# Gate contacts: poly pad 0.27 by 0.33 um, li1 pad 0.17 by 0.33 um
PAD_HALF_X = HALF_LICON + rules.POLY_ENCLOSES_LICON
PAD_HALF_Y = HALF_LICON + rules.POLY_ENCLOSES_LICON_END
LI_PAD_HALF_Y = HALF_LICON + rules.LI_ENCLOSES_LICON_END
PAD_TO_LINE = PAD_HALF_X + rules.POLY_SPACE + HALF_POLY
PAD_TO_PAD = 2 * PAD_HALF_X + rules.POLY_SPACE
GAP_LEVEL = template.ROW_TRACK_FIRST + 5 * template.TRACK_PITCH

# Routing. met1 runs as "mh" (horizontal) or "mv" (vertical), so each via's pad takes the
# m1.5 enclosure along its wire.
HALF_MET1 = rules.MET1_WIDTH // 2
PAD_SIDE = HALF_MCON + rules.MET1_ENCLOSES_MCON
PAD_END = HALF_MCON + rules.MET1_ENCLOSES_MCON_END
SPACING = {"li": rules.LI_SPACE, "m1": rules.MET1_SPACE, "mcon": rules.MCON_SPACE}
METAL = {"li": "li", "mh": "m1", "mv": "m1"}
LI_COST, MET1_COST, VIA_COST, TURN_COST, CROWD_COST = 1, 1.2, 400, 150, 300
ROUTE_PASSES = 40
SPREADS = (0, 60, 120, 240)
PRESSURE_GROWTH = 1.2
SEARCH_LIMIT = 400_000
IMPROVE_LIMIT = 40_000
ORDER_NAMES = ("least wiring", "first found")
BY_STAGE_ORDERS = 8


@dataclass
class Drawing:
    name: str
    sites: int
    role: str = "logic"
    boxes: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    order: list = field(default_factory=list)
    breaks: dict = field(default_factory=dict)
    spread: int = 0
    passes: int = 0
    spans: dict = field(default_factory=dict)

    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise CellError(f"{self.name}: empty box on {layer} at ({x0}, {y0}, {x1}, {y1})")
        if any(value % template.GRID for value in (x0, y0, x1, y1)):
            raise CellError(f"{self.name}: box off the {template.GRID} nm grid on {layer} at ({x0}, {y0}, {x1}, {y1})")
        self.boxes.setdefault(layer, []).append((x0, y0, x1, y1))

    def licon(self, x, y):
        self.box(layers.LICON, x - HALF_LICON, y - HALF_LICON, x + HALF_LICON, y + HALF_LICON)

    @property
    def width(self):
        return template.width_of(self.sites)

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(self.name)
        for (layer, datatype), boxes in sorted(self.boxes.items()):
            for x0, y0, x1, y1 in boxes:
                cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer, datatype=datatype))
        library.write_gds(str(path))
        return path


def contact_rows(low, high, end):
    """Centres of licons in a strip from low to high, with `end` of enclosure at both ends."""
    room = high - low - 2 * end
    if room < rules.LICON:
        raise CellError(f"a strip {high - low} nm long holds no contact")
    count = 1 + (room - rules.LICON) // (rules.LICON + rules.LICON_SPACE)
    span = count * rules.LICON + (count - 1) * rules.LICON_SPACE
    first = low + end + (room - span) // 2
    first -= first % template.GRID
    return [first + HALF_LICON + k * (rules.LICON + rules.LICON_SPACE) for k in range(count)]


def snap(value):
    return value - value % template.GRID


# ------------------------------------------------------------------
#  Columns: a gate's nfet and pfet finger pair on one poly column
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Column:
    index: int
    gate: str
    stage: int
    n: object
    p: object

    def edge(self, kind):
        device = self.n if kind == "n" else self.p
        return device.drain, device.source

    def width(self, kind):
        return (self.n if kind == "n" else self.p).finger_width


def check_devices(name, found, devices):
    """Every device of a known kind, and every gate driven by an input, a drain or a source."""
    for device in devices:
        if device.kind not in KINDS:
            raise CellError(f"{name}: device {device.name} is of unknown kind {device.kind!r}; "
                            f"the generator draws {template.NFET} and {template.PFET} only")
    driven = set(found.inputs) | {device.drain for device in devices} | {device.source for device in devices}
    for device in devices:
        if device.gate not in driven:
            raise CellError(f"{name}: the gate of {device.name} is on net {device.gate}, which no input, "
                            f"drain or source reaches")


def columns(name, devices):
    """Finger pairs in drawing order: the k-th nfet and the k-th pfet on one gate of a stage share
    a column, finger by finger."""
    result = []
    for stage in sorted({device.stage for device in devices}):
        by_gate = {}
        for device in devices:
            if device.stage == stage:
                by_gate.setdefault(device.gate, {"n": [], "p": []})[device.kind].append(device)
        for gate, pairs in by_gate.items():
            if len(pairs["n"]) != len(pairs["p"]):
                raise CellError(f"{name}: stage {stage} has {len(pairs['n'])} nfet and {len(pairs['p'])} "
                                f"pfet on gate {gate}, so they cannot share columns")
            for nfet, pfet in zip(pairs["n"], pairs["p"]):
                if nfet.fingers != pfet.fingers:
                    raise CellError(f"{name}: {nfet.name} has {nfet.fingers} fingers and {pfet.name} "
                                    f"{pfet.fingers}; sizing must fold a gate's pair alike")
                for _ in range(nfet.fingers):
                    result.append(Column(len(result), gate, stage, nfet, pfet))
    return result


# ------------------------------------------------------------------
#  Gate order: one Euler path of both rows, broken only where needed
# ------------------------------------------------------------------

def odd_nodes(edges):
    degree = {}
    for a, b in edges:
        degree[a] = degree.get(a, 0) + 1
        degree[b] = degree.get(b, 0) + 1
    return sorted(node for node, count in degree.items() if count % 2)


def least_breaks(edges):
    """Breaks a row of these devices needs at least: one fewer than its paths."""
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for a, b in edges:
        parent[root(a)] = root(b)
    groups = {}
    for node in parent:
        groups.setdefault(root(node), []).append(node)
    odd = set(odd_nodes(edges))
    paths = sum(max(1, len(odd & set(members)) // 2) for members in groups.values())
    return paths - 1


@dataclass(frozen=True)
class Placed:
    column: Column
    nodes: dict    # kind: (left node, right node)


def order(name, cells, inputs=()):
    """The columns in one order that is an Euler path of the nfet row and of the pfet row
    wherever both allow, with the fewest column boundaries at which either row breaks and,
    among those, the least wiring by `wiring`."""
    if not cells:
        return []
    return searched(name, cells, inputs)[0]


def searched(name, cells, inputs=()):
    """(order, wiring, whether the search ran to its end, the order's name) of `order`."""
    return orders(name, cells, inputs)[0]


def orders(name, cells, inputs=()):
    """The orders the route tries in turn, each as (order, wiring, whether its search ran to its
    end, name): the least wiring, then the first order the search meets without regard to
    wiring, where the two differ. Where the search passes its limit undecided, the orders of
    `by_stage` instead."""
    lower = max(least_breaks([column.edge(kind) for column in cells]) for kind in KINDS)
    for budget in range(lower, len(cells)):
        try:
            found, whole = _search(cells, budget, tuple(inputs))
        except SearchLimit:
            return by_stage(name, cells, tuple(inputs))
        if found is None:
            continue
        tried = [(found, wiring(found, inputs), whole, ORDER_NAMES[0])]
        try:
            plain = found if not inputs else _search(cells, budget, ())[0]
        except SearchLimit:
            plain = found
        if [entry.column.index for entry in plain] != [entry.column.index for entry in found]:
            tried.append((plain, wiring(plain, inputs), True, ORDER_NAMES[1]))
        return tried
    raise CellError(f"{name}: no column order found")


class SearchLimit(CellError):
    pass


def by_stage(name, cells, inputs, count=BY_STAGE_ORDERS):
    """Where the search of the whole cell passes its limit undecided, each stage is searched
    alone at the fewest breaks it allows, once by input span and once for the first order, and
    the stages are joined in turn, each in one of its variants. Of the joined orders with the
    most joins that share their node in both rows, the `count` of least wiring are returned,
    least first, each as (order, wiring, whether its stages' searches ran to their ends, name)."""
    stages = []
    for stage in sorted({column.stage for column in cells}):
        own = [replace(column, index=index) for index, column in
               enumerate(column for column in cells if column.stage == stage)]
        lower = max(least_breaks([column.edge(kind) for column in own]) for kind in KINDS)
        options, complete = [], True
        for wanted in (inputs, ()):
            for budget in range(lower, len(own)):
                found, whole = _search(own, budget, wanted)
                if found is not None:
                    options += [variant for variant in variants(found)
                                if not any(same(variant, other) for other in options)]
                    complete = complete and whole
                    break
        if not options:
            raise CellError(f"{name}: stage {stage} has no column order")
        stages.append((options, complete))

    def joins(parts):
        return sum(all(left[-1].nodes[kind][1] == right[0].nodes[kind][0] for kind in KINDS)
                   for left, right in zip(parts, parts[1:]))

    whole = all(complete for _, complete in stages)
    originals = {}
    for column in cells:
        originals.setdefault((column.stage, column.n.name, column.p.name), []).append(column)

    def restored(parts):
        used = {key: iter(columns) for key, columns in originals.items()}
        return [Placed(next(used[(entry.column.stage, entry.column.n.name, entry.column.p.name)]), entry.nodes)
                for part in parts for entry in part]

    joined = [(joins(parts), parts) for parts in itertools.product(*(options for options, _ in stages))]
    most = max(found for found, _ in joined)
    candidates = [restored(parts) for found, parts in joined if found == most]
    ranked = sorted(((wiring(order, inputs), order) for order in candidates), key=lambda pair: pair[0])
    return [(order, spans, whole, f"stage by stage, {rank + 1} of {len(ranked)} by wiring")
            for rank, (spans, order) in enumerate(ranked[:count])]


def same(one, other):
    return [(entry.column.gate, entry.nodes["n"], entry.nodes["p"]) for entry in one] == \
        [(entry.column.gate, entry.nodes["n"], entry.nodes["p"]) for entry in other]


def variants(found):
    """A stage's order and its turn end for end; for a closed path, also each turn of it that
    starts at a boundary where neither row breaks."""
    def turned(order):
        return [Placed(entry.column, {kind: entry.nodes[kind][::-1] for kind in KINDS}) for entry in reversed(order)]

    result = [found, turned(found)]
    closed = all(found[0].nodes[kind][0] == found[-1].nodes[kind][1] for kind in KINDS)
    if closed:
        for index, kinds in enumerate(boundaries(found)):
            if not kinds:
                rotated = found[index + 1:] + found[:index + 1]
                result += [rotated, turned(rotated)]
    return result


def _spans(places, nets):
    return sum(max(places[net]) - min(places[net]) for net in nets if len(places.get(net, ())) > 1)


def wiring(placed, inputs):
    """(span of the input nets, span of every signal net), in half columns. A gate sits at its
    column, a diffusion node on the boundary it meets, so a net's span is the run of columns its
    track must cover. Inputs come first because every rise of an input pays for its track."""
    places = {}
    for index, entry in enumerate(placed):
        places.setdefault(entry.column.gate, []).append(2 * index)
        for kind in KINDS:
            for side, node in enumerate(entry.nodes[kind]):
                places.setdefault(node, []).append(2 * index + 2 * side - 1)
    signals = [net for net in places if net not in RAILS.values()]
    return _spans(places, inputs), _spans(places, signals)


def _search(cells, budget, inputs=()):
    """Branch and bound over the orders within `budget` breaks, by the span of the input nets.
    A partial order bounds every completion from below: an input with columns still to place
    reaches at least the next free places, and one not yet placed spans its own columns. Of
    equal orders the first found is kept, in the search's order: a column on the gate just
    placed first, then one of the same stage. With no inputs the search keeps the first order
    it meets, trying a column of the same stage first, then one on the same gate. The search
    fails past SEARCH_LIMIT steps without an order, and keeps the least found once
    IMPROVE_LIMIT steps pass after the first. Returns (order or None, whether the search ran
    to its end)."""
    count = len(cells)
    failed = set()
    visits, found_at, cut = [0], [None], [False]
    best = [None, None]
    edges = {column.index: {kind: column.edge(kind) for kind in KINDS} for column in cells}
    totals = {}
    for column in cells:
        totals[column.gate] = totals.get(column.gate, 0) + 1
    inputs = [net for net in dict.fromkeys(inputs) if net in totals]
    placed = dict.fromkeys(totals, 0)
    first, last = {}, {}

    # Fingers of one pair are alike, so they are placed in index order only.
    sibling, previous = {}, {}
    for column in cells:
        pair = (id(column.n), id(column.p))
        sibling[column.index] = previous.get(pair)
        previous[pair] = column.index

    def bound(length):
        reach = 0
        for net in inputs:
            left = totals[net] - placed[net]
            if not placed[net]:
                reach += 2 * max(left - 1, 0)
            elif left:
                reach += 2 * (length + left - 1) - first[net]
            else:
                reach += last[net] - first[net]
        return reach

    def ends(column, kind, current):
        a, b = edges[column.index][kind]
        if current == a:
            return [((a, b), False)]
        if current == b:
            return [((b, a), False)]
        return [((a, b), True), ((b, a), True)] if a != b else [((a, b), True)]

    def candidates(used, last_column):
        rest = [column for column in cells if not used >> column.index & 1
                and (sibling[column.index] is None or used >> sibling[column.index] & 1)]
        if last_column is None:
            return rest
        if inputs:
            return sorted(rest, key=lambda column: (column.gate != last_column.gate,
                                                    column.stage != last_column.stage, column.stage, column.index))
        return sorted(rest, key=lambda column: (column.stage != last_column.stage, column.stage,
                                                column.gate != last_column.gate, column.index))

    def walk(used, path, current, breaks):
        if best[0] is not None and bound(len(path)) >= best[1]:
            return True
        if len(path) == count:
            best[0], best[1] = list(path), bound(count)
            found_at[0] = found_at[0] if found_at[0] is not None else visits[0]
            return True
        key = (used, current, breaks)
        if key in failed:
            return False
        visits[0] += 1
        if best[0] is None and visits[0] > SEARCH_LIMIT:
            raise SearchLimit(f"column order search passed {SEARCH_LIMIT} steps")
        if best[0] is not None and visits[0] - found_at[0] > IMPROVE_LIMIT:
            cut[0] = True
            return True
        completes = False
        for column in candidates(used, path[-1].column if path else None):
            gate, position = column.gate, 2 * len(path)
            for n_nodes, n_break in ends(column, "n", current[0]):
                for p_nodes, p_break in ends(column, "p", current[1]):
                    cost = breaks + (1 if path and (n_break or p_break) else 0)
                    if cost > budget:
                        continue
                    kept = first.get(gate), last.get(gate)
                    placed[gate] += 1
                    first.setdefault(gate, position)
                    last[gate] = position
                    path.append(Placed(column, {"n": n_nodes, "p": p_nodes}))
                    completes = walk(used | 1 << column.index, path, (n_nodes[1], p_nodes[1]), cost) or completes
                    path.pop()
                    placed[gate] -= 1
                    for table, value in zip((first, last), kept):
                        if value is None:
                            table.pop(gate, None)
                        else:
                            table[gate] = value
        if not completes:
            failed.add(key)
        return completes

    walk(0, [], (None, None), 0)
    return best[0], not cut[0]


def boundaries(placed):
    """For each boundary between neighbouring columns, the kinds whose diffusion breaks there."""
    result = []
    for left, right in zip(placed, placed[1:]):
        result.append({kind for kind in KINDS if left.nodes[kind][1] != right.nodes[kind][0]})
    return result


# ------------------------------------------------------------------
#  Placement: column pitches, diffusion contacts and gate contact levels
# ------------------------------------------------------------------

@dataclass
class Contact:
    kind: str
    net: str
    x: int
    low: int       # diffusion span the licons sit in
    high: int


@dataclass
class Plan:
    placed: list
    xs: list
    levels: list          # y of each column's gate contact
    contacts: list
    diffusion: list       # (kind, x0, x1, y0, y1)
    width: int
    crossing: set = field(default_factory=set)    # boundaries where li1 may cross the gap


def band(kind, width):
    """Diffusion span of a device, against the inner edge of its band."""
    if kind == "n":
        low, high = template.N_BAND[1] - width, template.N_BAND[1]
        if low < template.N_BAND[0]:
            raise CellError(f"an nfet finger of {template.um(width)} um is wider than the n band")
        return low, high
    low, high = template.P_BAND[0], template.P_BAND[0] + width
    if high > template.P_BAND[1]:
        raise CellError(f"a pfet finger of {template.um(width)} um is wider than the p band")
    return low, high


def external(placed, found_ports):
    """Nodes that need a contact wherever they meet diffusion: rails, ports, gate nets and nodes
    met at more than one place in a row."""
    gates = {entry.column.gate for entry in placed}
    seen = {}
    for kind in KINDS:
        for index, entry in enumerate(placed):
            for side, node in enumerate(entry.nodes[kind]):
                seen.setdefault((kind, node), set()).add(index + side)
    needed = set()
    for (kind, node), places in seen.items():
        if node in gates or node in found_ports or node in RAILS.values() or len(places) > 1:
            needed.add((kind, node))
    return needed


def pitches(placed, breaks, needed):
    result = []
    for index, (left, right) in enumerate(zip(placed, placed[1:])):
        pitch = PITCH_SHARED
        for kind in KINDS:
            if kind in breaks[index]:
                pitch = max(pitch, PITCH_BREAK)
                continue
            node = left.nodes[kind][1]
            if (kind, node) in needed:
                pitch = max(pitch, PITCH_CONTACTED)
            if left.column.width(kind) != right.column.width(kind):
                pitch = max(pitch, PITCH_STEP)
        result.append(pitch)
    return result


def level_room(kind, index, xs, placed):
    """Gate contact centre outside the rows for column `index`, or None where there is no room.
    Below the n row it sits on the highest track that keeps licon.14 to its own diffusion and
    poly.2 to the line ends of near columns; above the p row, the lowest."""
    x = xs[index]
    near = [other for other in range(len(xs)) if other != index and abs(xs[other] - x) < PAD_TO_LINE]
    tracks = [track.position for track in template.row_tracks()]
    # The diffusion beside the column runs to the midpoints of its pitches, so the pad keeps
    # its spacing to the wider of the column and its neighbours.
    beside = [other for other in (index - 1, index, index + 1) if 0 <= other < len(placed)]
    if kind == "n":
        own = min(band("n", placed[other].column.width("n"))[0] for other in beside)
        bound = own - rules.POLY_LICON_DIFF_SPACE - HALF_LICON
        bound = min(bound, own - rules.LI_ENCLOSES_LICON_END + rules.DIFF_ENCLOSES_LICON_END
                    - rules.LI_SPACE - LI_PAD_HALF_Y)
        for other in near:
            line_end = band("n", placed[other].column.width("n"))[0] - rules.POLY_PAST_DIFF
            bound = min(bound, line_end - rules.POLY_SPACE - PAD_HALF_Y)
        floor = HALF_LI + rules.LI_SPACE + LI_PAD_HALF_Y
        fitting = [y for y in tracks if floor <= y <= bound]
        return max(fitting) if fitting else None
    own = max(band("p", placed[other].column.width("p"))[1] for other in beside)
    bound = own + rules.POLY_LICON_DIFF_SPACE + HALF_LICON
    bound = max(bound, own + rules.LI_ENCLOSES_LICON_END - rules.DIFF_ENCLOSES_LICON_END
                + rules.LI_SPACE + LI_PAD_HALF_Y)
    for other in near:
        line_end = band("p", placed[other].column.width("p"))[1] + rules.POLY_PAST_DIFF
        bound = max(bound, line_end + rules.POLY_SPACE + PAD_HALF_Y)
    ceiling = template.HEIGHT - HALF_LI - rules.LI_SPACE - LI_PAD_HALF_Y
    fitting = [y for y in tracks if bound <= y <= ceiling]
    return min(fitting) if fitting else None


def bridged(placed, index):
    """True where the columns at index and index + 1 are on one gate, so that a gate pad of each
    in the gap is drawn as one poly bar."""
    return 0 <= index < len(placed) - 1 and placed[index].column.gate == placed[index + 1].column.gate


def assign_levels(xs, placed):
    """A gate contact level for each column, left to right. Returns (levels, None), or (levels so
    far, (column, left pitch, right pitch)) for the first column that needs wider pitches. A
    column takes the gap where it can; one beside a contacted node widens its pitch to reach the
    gap rather than contact outside the rows, which would block its neighbours' stubs there."""
    levels = []
    for index, x in enumerate(xs):
        left = x - xs[index - 1] if index else None
        right = xs[index + 1] - x if index + 1 < len(xs) else None
        beside = [bridged(placed, index - 1), bridged(placed, index)]
        taken = {}
        for other, y in enumerate(levels):
            if not (other == index - 1 and beside[0] and y == GAP_LEVEL):
                taken.setdefault(y, []).append(xs[other])

        def free(y):
            return all(abs(x - other) >= PAD_TO_PAD for other in taken.get(y, []))

        lines_clear = all(pitch is None or same or pitch >= PAD_TO_LINE for pitch, same in zip((left, right), beside))
        if lines_clear and free(GAP_LEVEL):
            levels.append(GAP_LEVEL)
            continue
        if left is not None and left >= PITCH_CONTACTED and (right is None or right >= PITCH_CONTACTED):
            return levels, (index, PAD_TO_PAD, PAD_TO_LINE)
        outside = [y for y in (level_room("n", index, xs, placed), level_room("p", index, xs, placed))
                   if y and free(y)]
        if outside:
            levels.append(outside[0])
            continue
        return levels, (index, PAD_TO_PAD, PAD_TO_LINE)
    return levels, None


def throughs(placed, breaks, needed):
    """Where a net meets the nfet row and the pfet row at one place, its li1 can cross the gap
    straight. Returns (boundaries with such a contact, {(kind, column, side): contact offset})
    for the contacts at segment ends, which move out to leave the gate pads room."""
    offsets = {}
    # One crossing joins a net's rows. It is drawn at the middle of the net's boundaries between
    # columns on two gates, or where it has none, at the middle of those between columns of one
    # gate, whose pads it parts.
    candidates = {}
    for index, kinds in enumerate(breaks):
        nets = {kind: placed[index].nodes[kind][1] for kind in KINDS}
        if not kinds and nets["n"] == nets["p"] and nets["n"] not in RAILS.values() \
                and all((kind, nets[kind]) in needed for kind in KINDS):
            candidates.setdefault(nets["n"], []).append(index)
    crossing = set()
    for places in candidates.values():
        apart = [index for index in places if not bridged(placed, index)]
        chosen = apart or places
        crossing.add(chosen[(len(chosen) - 1) // 2])
    for index, kinds in enumerate(breaks):
        if kinds == set(KINDS):
            for column, side in ((index, 1), (index + 1, 0)):
                ends = {placed[column].nodes[kind][side] for kind in KINDS}
                if len(ends) == 1 and not ends & set(RAILS.values()):
                    offsets.update({(kind, column, side): THROUGH_OFFSET for kind in KINDS})
    for column, side in ((0, 0), (len(placed) - 1, 1)):
        ends = {placed[column].nodes[kind][side] for kind in KINDS}
        if len(ends) == 1 and not ends & set(RAILS.values()):
            offsets.update({(kind, column, side): THROUGH_OFFSET for kind in KINDS})
    return crossing, offsets


def plan(name, found, placed, spread=0):
    """Column positions, gate contact levels, contacts and diffusion. `spread` widens every
    boundary, for a cell whose wiring did not fit at the least pitches."""
    breaks = boundaries(placed)
    needed = external(placed, set(found.inputs) | set(found.outputs))
    steps = [pitch + spread for pitch in pitches(placed, breaks, needed)]
    crossing, offsets = throughs(placed, breaks, needed)

    def offset(kind, column, side):
        return offsets.get((kind, column, side), CONTACT_OFFSET)

    for index, kinds in enumerate(breaks):
        if index in crossing:
            steps[index] = max(steps[index], PITCH_THROUGH)
        if kinds:
            steps[index] = max(steps[index], max(offset(kind, index, 1) + offset(kind, index + 1, 0)
                                                 for kind in kinds) + 2 * CONTACT_END + rules.DIFF_SPACE)
    while True:
        xs = [0]
        for pitch in steps:
            xs.append(xs[-1] + pitch)
        levels, stuck = assign_levels(xs, placed)
        if stuck is None:
            break
        index, left, right = stuck
        if index > 0:
            steps[index - 1] = max(steps[index - 1], left)
        if index < len(steps):
            steps[index] = max(steps[index], right)
    last = len(placed) - 1
    first = EDGE_MARGIN + CONTACT_END + max(offset(kind, 0, 0) for kind in KINDS)
    xs = [x + first for x in xs]
    width = xs[-1] + max(offset(kind, last, 1) for kind in KINDS) + CONTACT_END + EDGE_MARGIN
    sites = math.ceil(width / template.SITE_WIDTH)
    shift = snap((sites * template.SITE_WIDTH - width) // 2)
    xs = [x + shift for x in xs]

    contacts, diffusion = [], []
    for kind in KINDS:
        start = 0
        for index in range(len(placed)):
            if index < last and kind not in breaks[index]:
                continue
            segment = list(range(start, index + 1))
            ends = (offset(kind, segment[0], 0), offset(kind, segment[-1], 1))
            _segment(kind, segment, placed, xs, needed, ends, contacts, diffusion)
            start = index + 1
    return Plan(placed, xs, levels, contacts, diffusion, sites * template.SITE_WIDTH, crossing), breaks


def _segment(kind, segment, placed, xs, needed, ends, contacts, diffusion):
    """Diffusion and contacts of one unbroken run of columns in one row. Where widths step, the
    wider device's diffusion runs poly.7's extension past its gate at full width."""
    spans = [band(kind, placed[index].column.width(kind)) for index in segment]
    for position, index in enumerate(segment):
        x, (low, high) = xs[index], spans[position]
        if position == 0:
            left = x - ends[0] - CONTACT_END
        else:
            left = (xs[segment[position - 1]] + x) // 2
            if spans[position - 1][1] - spans[position - 1][0] < high - low:
                left = min(left, x - HALF_POLY - rules.DIFF_PAST_POLY)
        if position == len(segment) - 1:
            right = x + ends[1] + CONTACT_END
        else:
            right = (x + xs[segment[position + 1]]) // 2
            if spans[position + 1][1] - spans[position + 1][0] < high - low:
                right = max(right, x + HALF_POLY + rules.DIFF_PAST_POLY)
        diffusion.append((kind, snap(left), -snap(-right), low, high))

    first, last = segment[0], segment[-1]
    found = [(xs[first] - ends[0], placed[first].nodes[kind][0], spans[0]),
             (xs[last] + ends[1], placed[last].nodes[kind][1], spans[-1])]
    for position in range(len(segment) - 1):
        node = placed[segment[position]].nodes[kind][1]
        if (kind, node) in needed:
            low = max(spans[position][0], spans[position + 1][0])
            high = min(spans[position][1], spans[position + 1][1])
            found.append((snap((xs[segment[position]] + xs[segment[position + 1]]) // 2), node, (low, high)))
    for x, node, (low, high) in found:
        contacts.append(Contact(kind, node, snap(x), low, high))


# ------------------------------------------------------------------
#  Router: li1 tracks with vertical li1 stubs, met1 where nets cross
# ------------------------------------------------------------------

class Shapes:
    """Boxes by layer, each with its net, hashed into bins for spacing queries."""
    BIN = 500

    def __init__(self):
        self.bins = {}

    def _keys(self, layer, box):
        reach = SPACING[layer]
        for column in range((box[0] - reach) // self.BIN, (box[2] + reach) // self.BIN + 1):
            for row in range((box[1] - reach) // self.BIN, (box[3] + reach) // self.BIN + 1):
                yield layer, column, row

    def add(self, layer, box, net):
        for key in self._keys(layer, box):
            self.bins.setdefault(key, []).append((box, net))

    def remove(self, layer, box, net):
        for key in self._keys(layer, box):
            self.bins[key].remove((box, net))

    def conflicts(self, layer, box, net):
        """Nets other than `net` whose boxes come within the layer's spacing of `box`. mcon keeps
        its spacing within a net too."""
        found = set()
        space = SPACING[layer]
        left, bottom, right, top = box
        within = layer == "mcon"
        for key in self._keys(layer, box):
            for other, owner in self.bins.get(key, ()):
                if owner in found or (owner == net and (not within or other == box)):
                    continue
                if max(other[0] - right, left - other[2], other[1] - top, bottom - other[3]) < space:
                    found.add(owner)
        return found


def segment_box(layer, a, b):
    (x0, y0), (x1, y1) = sorted([a, b])
    half = HALF_LI if layer == "li" else HALF_MET1
    return (x0 - half, y0 - half, x1 + half, y1 + half)


def via_boxes(x, y, metal):
    """mcon, its met1 pad along the wire's direction, and the li1 under it."""
    along, across = (PAD_END, PAD_SIDE) if metal == "mh" else (PAD_SIDE, PAD_END)
    return [("mcon", (x - HALF_MCON, y - HALF_MCON, x + HALF_MCON, y + HALF_MCON)),
            ("m1", (x - along, y - across, x + along, y + across)),
            ("li", (x - HALF_LI, y - HALF_LI, x + HALF_LI, y + HALF_LI))]


def edge_boxes(node, following):
    """(metal, box) of one step: a wire, a via, or a turn of met1 (nothing more to draw)."""
    layers_met = {node[0], following[0]}
    if node[0] == following[0]:
        return [(METAL[node[0]], segment_box(node[0], node[1:], following[1:]))]
    if layers_met == {"mh", "mv"}:
        return []
    metal = following[0] if node[0] == "li" else node[0]
    return via_boxes(node[1], node[2], metal)


def pad_box(x, y):
    """The flat met1 pad of a via on a pin's crossing, as the pin rule of post.pins asks."""
    return (x - PAD_END, y - PAD_SIDE, x + PAD_END, y + PAD_SIDE)


def pin_owner(net):
    """Owner of a pin's pad among the routed shapes, so that the pin's own met1 keeps clear too."""
    return f"{net} pin"


# Marks a frontier entry whose path ends on a pin crossing with its via pad paid for
PAD = ("pad",)


@dataclass
class Net:
    name: str
    groups: list          # (nodes, joined): the tree must reach one node of each
    pin: bool = False


class Router:
    """Negotiated routing: drawn terminals of other nets are hard obstacles, routed wires of other
    nets cost more on every pass that they still conflict, until none do."""

    def __init__(self, name, width, fixed, xs, ys, pads=False):
        self.name, self.width = name, width
        self.fixed = fixed
        self.pads = pads
        self.pins = {}         # net: crossing of its pin, where pads are kept clear
        self.routed = Shapes()
        self.xs, self.ys = sorted(set(xs)), sorted(set(ys))
        self.column = {x: index for index, x in enumerate(self.xs)}
        self.row = {y: index for index, y in enumerate(self.ys)}
        self.history = {}
        self.legal = {}
        self.pressure = 1
        self.passes = 0
        self.edges = {}        # net: [(node, following)]

    def inside(self, metal, box):
        if metal == "mcon":
            return True
        margin = rules.LI_SPACE // 2 if metal == "li" else rules.MET1_SPACE // 2
        return box[0] >= margin and box[2] <= self.width - margin

    def neighbours(self, node):
        layer, x, y = node
        column, row = self.column[x], self.row[y]
        for step in (-1, 1):
            if layer != "mv" and 0 <= column + step < len(self.xs):
                yield (layer, self.xs[column + step], y)
            if layer != "mh" and 0 <= row + step < len(self.ys):
                yield (layer, x, self.ys[row + step])
        for other in ("li", "mh", "mv"):
            if other != layer:
                yield (other, x, y)

    def allowed(self, node, following, net):
        key = (node, following, net)
        if key not in self.legal:
            self.legal[key] = self._allowed(node, following, net)
        return self.legal[key]

    def _allowed(self, node, following, net):
        layer = node[0]
        rails = {node[2], following[2]} & {0, template.HEIGHT}
        if following[0] != layer:
            if rails:
                return False
        elif rails and (net not in RAILS.values() or layer == "mh"):
            return False
        for kind, box in edge_boxes(node, following):
            if not self.inside(kind, box) or self.fixed.conflicts(kind, box, net):
                return False
        return True

    def cost(self, node, following, previous, net):
        if {node[0], following[0]} == {"mh", "mv"}:
            value = TURN_COST
        elif following[0] != node[0]:
            value = VIA_COST
        else:
            length = abs(following[1] - node[1]) + abs(following[2] - node[2])
            value = length * (LI_COST if node[0] == "li" else MET1_COST)
            if node[0] == "li" and previous is not None and previous[0] == "li":
                value += TURN_COST if (previous[1] == node[1]) != (node[1] == following[1]) else 0
        crowd = sum(len(self.routed.conflicts(kind, box, net)) for kind, box in edge_boxes(node, following))
        key = (node, following) if node < following else (following, node)
        return value * (1 + self.history.get(key, 0)) + crowd * self.pressure * CROWD_COST

    def pad_cost(self, net, node):
        """Cost of a pin's via pad at a crossing: other wiring within m1.2 of it, the pin's own
        met1 included, weighed as crowding is; None where a fixed shape is in the way."""
        box = pad_box(node[1], node[2])
        if self.fixed.conflicts("m1", box, pin_owner(net)):
            return None
        crowd = len(self.routed.conflicts("m1", box, pin_owner(net)))
        return (VIA_COST * (1 + self.history.get(("pad", node), 0))
                + crowd * self.pressure * CROWD_COST)

    def connect(self, net, tree, targets, pin=False):
        """Least-cost path from the tree to any target; its nodes, or None. For a pin, reaching
        a crossing also pays for its via pad, and the tree may end on a crossing it holds."""
        frontier, best, back = [], {}, {}
        for node in sorted(tree):
            best[node] = 0
            heapq.heappush(frontier, (0, node, None))
            if pin and node in targets and (pad := self.pad_cost(net, node)) is not None:
                heapq.heappush(frontier, (pad, node, PAD))
        while frontier:
            spent, node, previous = heapq.heappop(frontier)
            if previous is PAD:
                path = [node]
                while path[-1] in back and path[-1] not in tree:
                    path.append(back[path[-1]])
                return path[::-1]
            if spent > best.get(node, math.inf):
                continue
            if not pin and node in targets and node not in tree:
                path = [node]
                while path[-1] in back:
                    path.append(back[path[-1]])
                return path[::-1]
            for following in self.neighbours(node):
                if following in tree or not self.allowed(node, following, net):
                    continue
                total = spent + self.cost(node, following, previous, net)
                if total < best.get(following, math.inf):
                    best[following] = total
                    back[following] = node
                    heapq.heappush(frontier, (total, following, node))
                    if pin and following in targets and (pad := self.pad_cost(net, following)) is not None:
                        heapq.heappush(frontier, (total + pad, following, PAD))
        return None

    def rip(self, net):
        for node, following in self.edges.pop(net, []):
            for kind, box in edge_boxes(node, following):
                self.routed.remove(kind, box, net)
        if net in self.pins:
            self.routed.remove("m1", pad_box(*self.pins.pop(net)), pin_owner(net))

    def commit(self, net, path):
        for node, following in zip(path, path[1:]):
            self.edges.setdefault(net, []).append((node, following))
            for kind, box in edge_boxes(node, following):
                self.routed.add(kind, box, net)

    def route(self, net):
        """Join every group of the net, the nearest first and the pin's crossing last; returns the
        nodes of its tree. A joined group is one piece already (a rail, a contact strip or a gate
        pad); of any other group one node is reached."""
        self.rip(net.name)
        tree = set(net.groups[0][0])
        remaining = list(net.groups[1:])
        while remaining:
            terminals = [group for group in remaining if group[1]] or remaining
            targets = set().union(*(nodes for nodes, _ in terminals))
            pin = self.pads and net.pin and not any(group[1] for group in terminals)
            if tree & targets and not pin:
                end = min(tree & targets)
            else:
                path = self.connect(net.name, tree, targets, pin)
                if path is None:
                    raise CellError(f"{self.name}: net {net.name} has no legal way to a terminal")
                self.commit(net.name, path)
                tree |= set(path)
                end = path[-1]
                if pin:
                    self.pins[net.name] = end[1:]
                    self.routed.add("m1", pad_box(*end[1:]), pin_owner(net.name))
            for group in terminals:
                if end in group[0]:
                    tree |= group[0] if group[1] else set()
                    remaining.remove(group)
                    break
        return tree

    def clashes(self):
        """Edges of routed nets that still conflict with another net's wiring."""
        found = set()
        for net, edges in self.edges.items():
            for node, following in edges:
                for kind, box in edge_boxes(node, following):
                    if self.routed.conflicts(kind, box, net):
                        found.add((node, following) if node < following else (following, node))
        for net, (x, y) in self.pins.items():
            if self.routed.conflicts("m1", pad_box(x, y), pin_owner(net)):
                found.add(("pad", ("li", x, y)))
        return found

    def wires(self):
        for net, edges in sorted(self.edges.items()):
            for node, following in edges:
                yield net, node, following


# ------------------------------------------------------------------
#  Drawing a cell
# ------------------------------------------------------------------

def _devices(drawing, cell_plan, shapes, terminals):
    """Diffusion, poly columns with their contacts, diffusion contacts and their li1 strips."""
    placed, xs = cell_plan.placed, cell_plan.xs
    for kind, x0, x1, y0, y1 in cell_plan.diffusion:
        drawing.box(layers.DIFF, x0, y0, x1, y1)

    for index, entry in enumerate(placed):
        x, level = xs[index], cell_plan.levels[index]
        n_low = band("n", entry.column.width("n"))[0]
        p_high = band("p", entry.column.width("p"))[1]
        bottom = min(n_low - rules.POLY_PAST_DIFF, level - PAD_HALF_Y)
        top = max(p_high + rules.POLY_PAST_DIFF, level + PAD_HALF_Y)
        drawing.box(layers.POLY, x - HALF_POLY, bottom, x + HALF_POLY, top)
        drawing.box(layers.POLY, x - PAD_HALF_X, level - PAD_HALF_Y, x + PAD_HALF_X, level + PAD_HALF_Y)
        drawing.licon(x, level)
        pad = (x - HALF_LI, level - LI_PAD_HALF_Y, x + HALF_LI, level + LI_PAD_HALF_Y)
        drawing.box(layers.LI1, *pad)
        shapes.add("li", pad, entry.column.gate)
        if index and bridged(placed, index - 1) and cell_plan.levels[index - 1] == level == GAP_LEVEL:
            # Pads of one gate side by side in the gap are one poly bar, and one li1 bar where
            # no net crosses the gap between them.
            drawing.box(layers.POLY, xs[index - 1], level - PAD_HALF_Y, x, level + PAD_HALF_Y)
            if index - 1 not in cell_plan.crossing:
                bar = (xs[index - 1], level - HALF_LI, x, level + HALF_LI)
                drawing.box(layers.LI1, *bar)
                shapes.add("li", bar, entry.column.gate)
            terminals[entry.column.gate][-1].add((x, level))
        else:
            terminals.setdefault(entry.column.gate, []).append({(x, level)})

    for contact in cell_plan.contacts:
        rows = contact_rows(contact.low, contact.high, rules.DIFF_ENCLOSES_LICON_END)
        for y in rows:
            drawing.licon(contact.x, y)
        strip = (contact.x - HALF_LI, rows[0] - HALF_LICON - rules.LI_ENCLOSES_LICON_END,
                 contact.x + HALF_LI, rows[-1] + HALF_LICON + rules.LI_ENCLOSES_LICON_END)
        drawing.box(layers.LI1, *strip)
        shapes.add("li", strip, contact.net)
        nodes = {(contact.x, track.position) for track in template.row_tracks()
                 if strip[1] <= track.position - HALF_LI and track.position + HALF_LI <= strip[3]}
        if not nodes:
            nodes = {(contact.x, rows[len(rows) // 2])}
        terminals.setdefault(contact.net, []).append(nodes)


def _nets(found, terminals, crossings, rail_xs):
    """Nets to route, rails first, then by falling terminal count. A rail net also reaches its
    rail, and a signal port a crossing of the vertical and horizontal tracks, for its pin."""
    nets = []
    for net, groups in terminals.items():
        groups = [({("li", x, y) for x, y in group}, True) for group in groups]
        if net in RAILS.values():
            y = 0 if net == "VGND" else template.HEIGHT
            groups.insert(0, ({(layer, x, y) for layer in ("li", "mv") for x in rail_xs}, True))
        pin = net in found.inputs or net in found.outputs
        if pin:
            groups.append(({("li", x, y) for x, y in crossings}, False))
        if len(groups) > 1:
            nets.append(Net(net, groups, pin))
    missing = sorted((set(found.inputs) | set(found.outputs)) - set(terminals))
    if missing:
        raise CellError(f"{found.name}: ports {', '.join(missing)} reach no device")
    return sorted(nets, key=lambda net: (net.name not in RAILS.values(), -len(net.groups), net.name))


def strip_of(kind, width):
    """(bottom, top) of the li1 strip over a finger's diffusion contacts."""
    rows = contact_rows(*band(kind, width), rules.DIFF_ENCLOSES_LICON_END)
    return rows[0] - HALF_LICON - rules.LI_ENCLOSES_LICON_END, rows[-1] + HALF_LICON + rules.LI_ENCLOSES_LICON_END


def tracks_beside(kind, width):
    """Inner row tracks outside a row of fingers this wide that its contact strips leave free for li1."""
    bottom, top = strip_of(kind, width)
    inner = [track.position for track in template.row_tracks()][1:-1]
    if kind == "n":
        return [y for y in inner if y + HALF_LI + rules.LI_SPACE <= bottom]
    return [y for y in inner if y - HALF_LI - rules.LI_SPACE >= top]


def rows_closed(cells):
    """True where the widest finger of a row leaves no li1 track beside it. Such a cell's wiring
    crosses the rows in met1, where it would cover the pins' crossings, so its pins keep their
    via pads clear while it is routed."""
    return bool(cells) and any(not tracks_beside(kind, max(column.width(kind) for column in cells))
                               for kind in KINDS)


def _route(name, cell_plan, found, fixed, terminals, pads=False):
    width = cell_plan.width
    columns_x = [track.position for track in template.column_tracks(width // template.SITE_WIDTH)]
    rows_y = [track.position for track in template.row_tracks()][1:-1]
    crossings = [(x, y) for x in columns_x for y in rows_y]
    xs = set(columns_x) | set(cell_plan.xs) | {contact.x for contact in cell_plan.contacts}
    ys = set(rows_y) | {0, template.HEIGHT} | set(cell_plan.levels)
    for groups in terminals.values():
        for group in groups:
            ys |= {y for _, y in group}
    nets = _nets(found, terminals, crossings, xs)
    router = Router(name, width, fixed, xs, ys, pads)
    on_crossing = set(crossings)
    for _ in range(ROUTE_PASSES):
        pins = {}
        for net in nets:
            tree = router.route(net)
            if net.pin and pads:
                pins[net.name] = router.pins[net.name]
            elif net.pin:
                pins[net.name] = min((x, y) for layer, x, y in tree if layer == "li" and (x, y) in on_crossing)
        clashes = router.clashes()
        router.passes += 1
        if not clashes:
            return router, pins
        for key in clashes:
            router.history[key] = router.history.get(key, 0) + 1
        router.pressure *= PRESSURE_GROWTH
        # Nets still in a clash go first on the next pass.
        crowded = {net for net, edges in router.edges.items()
                   if any(((a, b) if a < b else (b, a)) in clashes for a, b in edges)}
        nets.sort(key=lambda net: net.name not in crowded)
    raise CellError(f"{name}: {len(clashes)} wires still clash after {ROUTE_PASSES} routing passes")


def _wiring(drawing, router):
    names = {"li": layers.LI1, "m1": layers.MET1, "mcon": layers.MCON}
    for _, node, following in router.wires():
        for kind, box in edge_boxes(node, following):
            drawing.box(names[kind], *box)


def _rails(shapes, width):
    shapes.add("li", (0, -HALF_LI, width, HALF_LI), "VGND")
    shapes.add("li", (0, template.HEIGHT - HALF_LI, width, template.HEIGHT + HALF_LI), "VPWR")
    half = template.RAIL_WIDTH // 2
    shapes.add("m1", (0, -half, width, half), "VGND")
    shapes.add("m1", (0, template.HEIGHT - half, width, template.HEIGHT + half), "VPWR")


def cell(name, found, devices, check=None):
    """The general route: order, place, draw and route the cell's finger pairs, at the least
    pitches first and then at each wider spread in turn until the wiring fits and `check`, given
    the drawing, raises no CellError; the order of least wiring first, then the first found."""
    check_devices(name, found, devices)
    misses = []
    cells = columns(name, devices)
    pads = rows_closed(cells)
    for placed, spans, whole, order_name in orders(name, cells, found.inputs):
        for spread in SPREADS:
            cell_plan, breaks = plan(name, found, placed, spread)
            if cell_plan.width > template.width_of(template.MAX_SITES):
                misses.append(f"{order_name} order at {spread} nm more pitch: "
                              f"{cell_plan.width // template.SITE_WIDTH} sites, over the template's cap")
                continue
            drawing = Drawing(name, sites=cell_plan.width // template.SITE_WIDTH)
            drawing.order = [entry.column.gate for entry in placed]
            drawing.breaks = {kind: [index for index, kinds in enumerate(breaks) if kind in kinds] for kind in KINDS}
            drawing.spread = spread
            drawing.spans = {"inputs": spans[0], "signals": spans[1], "search": "whole" if whole else "cut short",
                             "order": order_name}
            shapes, terminals = Shapes(), {}
            _rails(shapes, cell_plan.width)
            _devices(drawing, cell_plan, shapes, terminals)
            try:
                router, pins = _route(name, cell_plan, found, shapes, terminals, pads)
                _wiring(drawing, router)
                drawing.pins = pins
                drawing.passes = router.passes
                if check is not None:
                    check(drawing)
            except CellError as error:
                misses.append(f"{order_name} order at {spread} nm more pitch: {error}")
                continue
            return drawing
    raise CellError(f"{name}: no wiring fits; " + "; ".join(misses))


# ------------------------------------------------------------------
#  Well tap, one site
# ------------------------------------------------------------------

TAP_IMPLANT_EDGE = 1300

# Along the top and bottom edges a tap carries a logic cell's implant (psdm
# at the top, nsdm at the bottom), one implant width deep. Two taps placed
# corner to corner in flipped rows otherwise met at a point with the same
# implant on both (nsdm.1 and psdm.1 at every such corner).
TAP_EDGE_STRIP = rules.IMPLANT_WIDTH


def tap(name):
    """n tap in the nwell to VPWR, p tap in the substrate to VGND, and the implants that abut every neighbour."""
    drawing = Drawing(name, sites=1, role="tap")
    x = template.COLUMN_TRACK_FIRST
    strip = (x - HALF_LICON, x + HALF_LICON)
    rail_half = rules.LI_WIDTH // 2
    top_strip = template.HEIGHT - TAP_EDGE_STRIP
    p_tap = (TAP_EDGE_STRIP + rules.IMPLANT_ENCLOSES_DIFF, 1120)
    n_tap = (2960, top_strip - rules.IMPLANT_ENCLOSES_DIFF)
    if p_tap[1] + rules.IMPLANT_ENCLOSES_DIFF > TAP_IMPLANT_EDGE or n_tap[0] - rules.NWELL_ENCLOSES_TAP < template.WELL_EDGE:
        raise CellError(f"{name}: a tap lies outside its implant or well")
    for low, high in (p_tap, n_tap):
        drawing.box(layers.TAP, strip[0], low, strip[1], high)
        for y in contact_rows(low, high, rules.TAP_ENCLOSES_LICON_END):
            drawing.licon(x, y)
    low_rows = contact_rows(*p_tap, rules.TAP_ENCLOSES_LICON_END)
    high_rows = contact_rows(*n_tap, rules.TAP_ENCLOSES_LICON_END)
    drawing.box(layers.LI1, strip[0], -rail_half, strip[1], low_rows[-1] + HALF_LICON + rules.LI_ENCLOSES_LICON_END)
    drawing.box(layers.LI1, strip[0], high_rows[0] - HALF_LICON - rules.LI_ENCLOSES_LICON_END, strip[1], template.HEIGHT + rail_half)
    drawing.box(layers.NSDM, 0, 0, drawing.width, TAP_EDGE_STRIP)
    drawing.box(layers.PSDM, 0, TAP_EDGE_STRIP, drawing.width, TAP_IMPLANT_EDGE)
    drawing.box(layers.NSDM, 0, TAP_IMPLANT_EDGE, drawing.width, top_strip)
    drawing.box(layers.PSDM, 0, top_strip, drawing.width, template.HEIGHT)
    return drawing


# ------------------------------------------------------------------
#  Fill, one or two sites
# ------------------------------------------------------------------

def fill(name, sites):
    """Nothing of the route's own: post.finish adds the rails, the nwell and a logic cell's
    implants, so a fill keeps the wells and implants of its neighbours whole."""
    if sites < 1:
        raise CellError(f"{name}: a fill needs one site or more, not {sites}")
    return Drawing(name, sites=sites, role="fill")


# ------------------------------------------------------------------
#  Dispatch
# ------------------------------------------------------------------

def draw(name, found, devices, check=None):
    if found.role in ("tap", "fill"):
        drawing = tap(name) if found.role == "tap" else fill(name, found.sites)
        if check is not None:
            check(drawing)
        return drawing
    if not found.stages and not found.held:
        raise CellError(f"{name}: {found.name} has no stages to draw")
    return cell(name, found, devices, check)
