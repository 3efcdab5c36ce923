# ------------------------------------------------------------------
#  side_states.py : power template and the walk of slowest side states
# ------------------------------------------------------------------
"""Every side state is walked at the points of the power template: the
first, middle and last slew by the first, middle and last load. The rest of
the timing grid is walked through the changes that were slowest, or gave the
largest output slew, for some arc at some template point. Each such change
follows the change that comes before it in the full walk, so that charge
left on floating inner nodes is as it was there, and the walk reaches that
change's start from where it stands by one move of every input that
differs."""

from ..errors import CellError
from . import walks


def template(size):
    """Grid indices of the power template along either axis."""
    return sorted({0, size // 2, size - 1})


def is_template(point, size):
    points = template(size)
    return point[0] in points and point[1] in points


def worst_changes(points, cell):
    """(start, end) of every change that gave an arc its greatest delay or slew at one of
    `points`, {(i, j): changes} measured over every side state."""
    if not points:
        raise CellError(f"{cell.name}: no template point to find the slowest side states at")
    chosen = set()
    for point, changes in sorted(points.items()):
        best = {}
        for change in changes:
            if len(change.edges) != 1:
                continue
            (pin, _), = change.edges.items()
            for output, found in change.outputs.items():
                for what in ("delay", "slew"):
                    key = (pin, output, found["edge"], what)
                    if key not in best or found[what] > best[key][0]:
                        best[key] = (found[what], (change.start, change.end))
        if not best:
            raise CellError(f"{cell.name}: no change of one input switched an output at grid point {point}")
        chosen.update(move for _, move in best.values())
    return chosen


def walk_through(changes, inputs):
    """A walk from vector 0 that holds every change of `changes`, each after the change that
    precedes it in the walk of every single change. Changes are taken in the full walk's
    order. Where the walk does not stand at a predecessor's start, every differing input
    moves at once to it."""
    full = walks.single_changes(inputs)
    order = list(zip(full, full[1:]))
    remaining = set(changes)
    unknown = sorted(remaining - set(order))
    if unknown:
        raise CellError(f"walk through {unknown}: not changes of one of {inputs} inputs")
    path = [0]
    for number, change in enumerate(order):
        if change not in remaining:
            continue
        if number and tuple(path[-2:]) != order[number - 1]:
            before = order[number - 1]
            if path[-1] != before[0]:
                path.append(before[0])
            path.append(before[1])
        path.append(change[1])
    return path


def reduced_walk(points, cell):
    return walk_through(worst_changes(points, cell), len(cell.inputs))


def full_walk(cell):
    return walks.single_changes(len(cell.inputs))
