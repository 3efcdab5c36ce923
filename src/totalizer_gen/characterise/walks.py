# ------------------------------------------------------------------
#  walks.py : Eulerian circuits over input changes
# ------------------------------------------------------------------
"""A vector is an int whose bit k is input k, the first input in the
highest bit. Both walks start and end at vector 0."""

from ..errors import CellError


def bits(vector, count):
    return tuple((vector >> (count - 1 - k)) & 1 for k in range(count))


def vector(values):
    result = 0
    for value in values:
        result = (result << 1) | int(value)
    return result


def eulerian(edges, count):
    """Hierholzer's circuit through every directed edge once, from vertex 0."""
    remaining = {vertex: [] for vertex in range(count)}
    for first, second in edges:
        remaining[first].append(second)
    for targets in remaining.values():
        targets.sort(reverse=True)
    stack, path = [0], []
    while stack:
        vertex = stack[-1]
        if remaining[vertex]:
            stack.append(remaining[vertex].pop())
        else:
            path.append(stack.pop())
    path.reverse()
    walked = list(zip(path, path[1:]))
    if sorted(walked) != sorted(edges):
        raise CellError("the walk misses or repeats an input change")
    return path


def single_changes(inputs):
    """Every change of one input, both ways: n 2^n changes for n inputs."""
    count = 1 << inputs
    edges = [(v, v ^ (1 << k)) for v in range(count) for k in range(inputs)]
    return eulerian(edges, count) if inputs else [0]


def all_pairs(inputs):
    """Every ordered pair of distinct vectors: 2^n (2^n - 1) changes."""
    count = 1 << inputs
    edges = [(v, w) for v in range(count) for w in range(count) if v != w]
    return eulerian(edges, count) if inputs else [0]
