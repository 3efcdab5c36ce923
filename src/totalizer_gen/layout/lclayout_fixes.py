# ------------------------------------------------------------------
#  lclayout_fixes.py : rules lclayout 0.0.18 cannot be told
# ------------------------------------------------------------------
"""Loaded by the tech module, so they hold in every lclayout run of the
project. Each states a sky130 rule that lclayout's tables cannot carry:

- met1 rails: the post-processing step draws them, so lclayout routed met1
  along the rail's centre line and shorted a net to VPWR (FA_1's COUTb).
  Met1 wires and mcon pads are kept a spacing off them.
- poly.4 and the gate: lclayout checks a poly wire against diffusion only
  through `min_spacing`, and a poly-to-diffusion entry there also keeps
  every diffusion contact 0.27 um from a gate end, which blocks routing.
  Without it the router ran poly wires across diffusion, which draws
  transistors that the netlist does not have (HA_1 lost two pfets).
  Poly edges that cross or come within poly.4 of diffusion are removed.
- poly.2, li.3 and m1.2 between contact pads: lclayout leaves via nodes
  out of its conflict search, so two poly contacts of different nets sat
  0.46 um apart with their pads 0.13 um apart. Via nodes whose pads, as
  drawn or as the repair step will extend them (li.5, m1.5), would break
  the layer's spacing are made conflicting, and contacts whose extended
  pad would come within spacing of a rail of another net, without
  touching it, are not offered.
- difftap.3 at a break: a one-column break leaves 0.17 um between two
  diffusions, and no contact fits a narrower diffusion (0.24 um at best),
  so every break is widened to two columns.
- poly.4 and poly.7 at a step in width: two devices of unequal width can't
  share a diffusion on a 0.46 um pitch, so a break goes between them.

The functions on plain data are tested on their own; `install` patches
lclayout and is called by the tech module.
"""

import math

from ..errors import CellError

# ------------------------------------------------------------------
#  Diffusion breaks
# ------------------------------------------------------------------


def _gap_run(row, index):
    """Length of the run of empty columns at `index` if it lies between two devices, else 0."""
    if row[index] is not None:
        return 0
    left = index
    while left > 0 and row[left - 1] is None:
        left -= 1
    right = index
    while right + 1 < len(row) and row[right + 1] is None:
        right += 1
    if left == 0 or right == len(row) - 1:
        return 0
    return right - left + 1


def _free(row, position):
    """A column may be inserted before `position` without splitting a shared diffusion."""
    if position <= 0 or position >= len(row):
        return True
    return row[position - 1] is None or row[position] is None


def split_steps(lower, upper, width):
    """Both rows with a two-column break wherever neighbours in a row differ in width.

    A 0.46 um poly pitch leaves 0.31 um of shared diffusion between two gates,
    and a step in width there can keep neither poly.4 (0.075 um from the
    narrower gate's end) nor poly.7 (0.25 um of diffusion past the wider
    gate). The break splits the other row's shared diffusion as well, and the
    router joins the two halves."""
    lower, upper = list(lower), list(upper)
    position = 1
    while position < len(lower):
        step = any(row[position - 1] is not None and row[position] is not None
                   and width(row[position - 1]) != width(row[position]) for row in (lower, upper))
        if step:
            lower[position:position] = [None, None]
            upper[position:position] = [None, None]
        position += 1
    return lower, upper


def widen_breaks(lower, upper, limit=64):
    """Both rows with every diffusion break at least two columns wide.

    Devices beside each other in a row share a diffusion, so an empty column
    may only go where neither row would be split. Raises CellError when a
    break can't be widened that way."""
    lower, upper = list(lower), list(upper)
    if len(lower) != len(upper):
        raise CellError(f"placement rows differ in length ({len(lower)} and {len(upper)})")
    for _ in range(limit):
        short = [(index, name) for name, row in (("lower", lower), ("upper", upper))
                 for index in range(len(row)) if _gap_run(row, index) == 1]
        if not short:
            return lower, upper
        index, name = min(short)
        for position in (index, index + 1):
            if _free(lower, position) and _free(upper, position):
                lower.insert(position, None)
                upper.insert(position, None)
                break
        else:
            raise CellError(f"the one-column break at column {index} of the {name} row can't be widened "
                            f"without splitting a shared diffusion in the other row")
    raise CellError(f"placement breaks still short after {limit} widenings")


# ------------------------------------------------------------------
#  Contact pads
# ------------------------------------------------------------------

def gap(first, first_half, second, second_half):
    """Euclidean gap between two rectangles given by centre and (half width, half height)."""
    gap_x = max(0, abs(first[0] - second[0]) - first_half[0] - second_half[0])
    gap_y = max(0, abs(first[1] - second[1]) - first_half[1] - second_half[1])
    return math.hypot(gap_x, gap_y)


def pad_conflicts(nodes, pads, wires):
    """{node: set of nodes} whose shapes on a metal would break its spacing.

    `pads` maps a via layer to [(metal, (half width, half height))]: the pad
    each of its nodes draws, or will draw once mended, on that metal.
    `wires` maps a metal to (half wire width, spacing, whether pads are
    checked against its routing nodes as well as against other pads). Only
    pairs at different points are made conflicting, since a node and the
    via at its point belong to one signal."""
    shapes = {}
    for node in nodes:
        if not (isinstance(node, tuple) and len(node) == 2 and isinstance(node[1], tuple)):
            continue
        layer, point = node
        for metal, half in pads.get(layer, ()):
            shapes.setdefault(metal, []).append((node, point, half, True))
        if layer in wires and wires[layer][2]:
            half = wires[layer][0]
            shapes.setdefault(layer, []).append((node, point, (half, half), False))
    found = {}
    for metal, members in shapes.items():
        if metal not in wires:
            continue
        spacing = wires[metal][1]
        reach = max(max(half) for _, _, half, _ in members) * 2 + spacing
        buckets = {}
        for member in members:
            key = (member[1][0] // reach, member[1][1] // reach)
            buckets.setdefault(key, []).append(member)
        for (column, row), group in buckets.items():
            near = [other for dx in (-1, 0, 1) for dy in (-1, 0, 1)
                    for other in buckets.get((column + dx, row + dy), ())]
            for node, point, half, is_pad in group:
                if not is_pad:
                    continue
                for other, other_point, other_half, _ in near:
                    if other_point == point:
                        continue
                    if gap(point, half, other_point, other_half) < spacing:
                        found.setdefault(node, set()).add(other)
                        found.setdefault(other, set()).add(node)
    return found


def merge_conflicts(existing, extra):
    merged = {node: set(values) for node, values in (existing or {}).items()}
    for node, values in extra.items():
        merged.setdefault(node, set()).update(values)
    return merged


# ------------------------------------------------------------------
#  Poly over diffusion
# ------------------------------------------------------------------

def crossing_edges(edges, diffusion, poly_layer, reach, db):
    """Edges on `poly_layer` whose wire, grown by `reach`, touches the region
    (diffusion for poly, and the rails lclayout can't see for met1)."""
    found = []
    for first, second in edges:
        (layer1, p1), (layer2, p2) = first, second
        if layer1 == layer2 == poly_layer:
            box = db.Box(db.Point(*p1), db.Point(*p2)).enlarged(reach, reach)
            if not diffusion.interacting(db.Region(box)).is_empty():
                found.append((first, second))
    return found


def near_fixed(edges, via_layers, half, fixed, spacing, db, joins=None, may_join=True):
    """Via edges of `via_layers` whose pad, once mended, would come within
    `spacing` of a fixed shape (a rail), or touch it where `may_join` is off.
    `joins(point, pad)`, where given, tells a via of the rail's own net,
    whose pad the repair step may run into the rail, and such a via is kept."""
    found = []
    for first, second, layer in edges:
        if layer not in via_layers:
            continue
        x, y = first[1]
        pad = db.Region(db.Box(x - half[0], y - half[1], x + half[0], y + half[1]))
        touching = not pad.interacting(fixed).is_empty()
        if touching and not may_join:
            found.append((first, second))
        elif not touching and not pad.separation_check(fixed, spacing).is_empty():
            if joins is None or not joins((x, y), pad):
                found.append((first, second))
    return found


# ------------------------------------------------------------------
#  Install
# ------------------------------------------------------------------

def pad_rules(tech, names):
    """Pads as drawn or as the repair step will mend them.

    Poly contacts: lclayout's square poly pad. Every licon: li1 170 nm wide
    and 80 nm past the contact above and below (li.5), one of the two
    extensions the repair step may draw, and the one kept free here. Every mcon: met1 with lclayout's 30 nm at the
    sides and 60 nm above and below (m1.5)."""
    rules = tech.rules
    half_cut = rules.LICON // 2
    poly = tech.minimum_enclosure[(names.l_poly, names.l_poly_contact)] + half_cut
    li_pad = (half_cut, half_cut + rules.LI_ENCLOSES_LICON_END)
    mcon = tech.via_size[names.l_via1] // 2
    met1_pad = (mcon + rules.MET1_ENCLOSES_MCON, mcon + rules.MET1_ENCLOSES_MCON_END)
    pads = {
        names.l_poly_contact: [(names.l_poly, (poly, poly)), (names.l_metal1, li_pad)],
        names.l_ndiff_contact: [(names.l_metal1, li_pad)],
        names.l_pdiff_contact: [(names.l_metal1, li_pad)],
        names.l_via1: [(names.l_metal1, (mcon, mcon)), (names.l_metal2, met1_pad)],
    }
    # met1 pads are kept from other pads only. Kept from met1 wires as well,
    # FA_1 found no route within 60 iterations for any of the hash seeds 0
    # to 6; the repair step takes the other pair of sides where a wire is near.
    wires = {layer: (tech.wire_width[layer] // 2, tech.spacing_rules[(layer, layer)], layer != names.l_metal2)
             for layer in (names.l_poly, names.l_metal1, names.l_metal2)}
    return pads, wires


def install(tech):
    """Patch lclayout's router, signal router and placement step for this run."""
    import klayout.db as db
    import networkx as nx
    from lclayout import router, standalone
    from lclayout.data_types import Cell
    from lclayout.graphrouter import hv_router
    from lclayout.layout import layers as names

    if getattr(router, "_totalizer_fixes", False):
        return
    router._totalizer_fixes = True

    remove_illegal = router.remove_illegal_routing_edges
    reach = tech.rules.POLY_WIDTH // 2 + tech.rules.POLY_DIFF_SPACE - tech.TOUCH_ALLOWANCE

    pads, wires = pad_rules(tech, names)
    li_pad = dict(pads[names.l_ndiff_contact])[names.l_metal1]
    li_spacing = wires[names.l_metal1][1]

    # The met1 rails come later, from the post-processing step, so lclayout
    # can't see them; met1 wires and mcon pads are kept off them here.
    met1_pad = dict(pads[names.l_via1])[names.l_metal2]
    met1_spacing = wires[names.l_metal2][1]
    half_rail, reach_x = tech.template.RAIL_WIDTH // 2, 10 * tech.template.HEIGHT
    met1_reach = wires[names.l_metal2][0] + met1_spacing - tech.TOUCH_ALLOWANCE
    met1_rails = db.Region()
    for y in (0, tech.template.HEIGHT):
        met1_rails.insert(db.Box(-reach_x, y - half_rail, reach_x, y + half_rail))

    def remove_illegal_and_crossing(graph, shapes, tech_module):
        remove_illegal(graph, shapes, tech_module)
        diffusion = db.Region(shapes[names.l_ndiffusion]) + db.Region(shapes[names.l_pdiffusion])
        graph.remove_edges_from(crossing_edges(list(graph.edges), diffusion, names.l_poly, reach, db))
        fixed = db.Region(shapes[names.l_metal1]).merged()
        rails = [(db.Region(shape.polygon), shape.property("net")) for shape in shapes[names.l_metal1].each()
                 if shape.property("net") is not None]
        terminals = [(shape.bbox(), shape.property("net")) for layer in (names.l_ndiffusion, names.l_pdiffusion)
                     for shape in shapes[layer].each() if shape.property("net") is not None]

        def joins(point, pad):
            nets = {net for box, net in terminals if box.contains(db.Point(*point))}
            near = {net for rail, net in rails if not pad.separation_check(rail, li_spacing).is_empty()}
            return bool(near) and near <= nets

        vias = [(first, second, data.get("layer")) for first, second, data in graph.edges(data=True)]
        graph.remove_edges_from(near_fixed(vias, set(pads) - {names.l_via1}, li_pad, fixed, li_spacing, db,
                                           joins))
        graph.remove_edges_from(near_fixed(vias, {names.l_via1}, met1_pad, met1_rails, met1_spacing, db,
                                           may_join=False))
        graph.remove_edges_from(crossing_edges(list(graph.edges), met1_rails, names.l_metal2, met1_reach, db))
        graph.remove_nodes_from([node for node in list(graph) if nx.degree(graph, node) < 1])

    router.remove_illegal_routing_edges = remove_illegal_and_crossing

    route = hv_router.HVGraphRouter.route

    def route_with_pads(self, graph, signals, reserved_nodes=None, node_conflict=None, **rest):
        conflicts = merge_conflicts(node_conflict, pad_conflicts(list(graph.nodes), pads, wires))
        return route(self, graph, signals, reserved_nodes=reserved_nodes, node_conflict=conflicts, **rest)

    hv_router.HVGraphRouter.route = route_with_pads

    next_placement = standalone.LcLayout._03_2_next_placement

    def next_placement_with_breaks(self):
        placed = next_placement(self)
        lower, upper = split_steps(placed.lower, placed.upper, lambda device: device.channel_width)
        lower, upper = widen_breaks(lower, upper)
        widened = Cell(len(lower))
        widened.lower, widened.upper = lower, upper
        self._abstract_cell = widened
        return widened

    standalone.LcLayout._03_2_next_placement = next_placement_with_breaks
