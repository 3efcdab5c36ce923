# ------------------------------------------------------------------
#  logic.py : Liberty boolean functions, parsed and evaluated
# ------------------------------------------------------------------

import re

from ..errors import CellError

# Liberty function syntax
SYMBOL = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()]))")


def _symbols(function, refuse):
    symbols, position = [], 0
    while function[position:].strip():
        match = SYMBOL.match(function, position)
        if match is None:
            refuse(f"function {function!r} has {function[position:].strip()[0]!r} at column {position + 1}")
        name, constant, operator = match.groups()
        symbols.append(("name", name) if name else ("const", constant) if constant else ("op", operator))
        position = match.end()
    return symbols


def _raise(message):
    raise CellError(message)


def parse(function, refuse=_raise):
    """Liberty precedence: ' and ! first, then ^, then & * or a space, then | +."""
    symbols, position = _symbols(function, refuse), 0

    def peek():
        return symbols[position] if position < len(symbols) else (None, None)

    def take(expected=None):
        nonlocal position
        symbol = peek()
        if symbol[0] is None or (expected and symbol != ("op", expected)):
            refuse(f"function {function!r} ends or breaks off where {expected or 'an operand'} belongs")
        position += 1
        return symbol

    def chain(kind, operators, lower, implicit=False):
        terms = [lower()]
        while True:
            symbol = peek()
            if symbol[0] == "op" and symbol[1] in operators:
                take()
            elif not (implicit and (symbol[0] in ("name", "const") or symbol in (("op", "!"), ("op", "(")))):
                break
            terms.append(lower())
        flat = []
        for term in terms:
            flat += term[1] if term[0] == kind else [term]
        return terms[0] if len(terms) == 1 else (kind, flat)

    def either():
        return chain("or", "|+", both)

    def both():
        return chain("and", "&*", exclusive, implicit=True)

    def exclusive():
        return chain("xor", "^", unary)

    def unary():
        if peek() == ("op", "!"):
            take()
            return ("not", unary())
        kind, value = take()
        if kind == "op" and value == "(":
            node = either()
            take(")")
        elif kind in ("name", "const"):
            node = (kind, value)
        else:
            refuse(f"function {function!r} has {value!r} where an operand belongs")
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    tree = either()
    if position != len(symbols):
        refuse(f"function {function!r} has {symbols[position][1]!r} left over")
    return tree


def names(node):
    if node[0] == "name":
        return {node[1]}
    if node[0] == "const":
        return set()
    return set().union(*(names(child) for child in (node[1:] if node[0] == "not" else node[1])))


def evaluate(node, values):
    kind = node[0]
    if kind == "name":
        if node[1] not in values:
            raise CellError(f"function names {node[1]}, which is no input")
        return bool(values[node[1]])
    if kind == "const":
        return node[1] == "1"
    if kind == "not":
        return not evaluate(node[1], values)
    parts = [evaluate(child, values) for child in node[1]]
    if kind == "and":
        return all(parts)
    if kind == "or":
        return any(parts)
    return sum(parts) % 2 == 1


def condition(values):
    """Liberty `when` text of a side state, such as 'A&!B'; empty for no side input."""
    return "&".join(name if value else f"!{name}" for name, value in values.items())
