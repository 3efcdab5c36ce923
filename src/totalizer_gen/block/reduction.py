# ------------------------------------------------------------------
#  reduction.py : Baugh-Wooley partial-product reduction, Dadda tree
# ------------------------------------------------------------------
"""The partial product pp[n i + j] is a[j] b[i]. Baugh-Wooley complements
the products with exactly one sign bit and adds a one in columns n and
2n - 1. Each one is folded into its column: x + 1 leaves a sum of !x and
a carry of x. Inversions are kept on the bits and drawn as inverters only
where a net is needed."""

from dataclasses import dataclass, field

from ..errors import CellError

GENERIC = {"full_adder": (("a", "b", "cin"), ("sum", "cout")),
           "half_adder": (("a", "b"), ("sum", "cout")),
           "inverter": (("a",), ("y",))}

PREFIXES = {"full_adder": "fa", "half_adder": "ha"}
DADDA_FIRST = 2


@dataclass(frozen=True)
class Bit:
    net: str
    inverted: bool = False

    def __invert__(self):
        return Bit(self.net, not self.inverted)


@dataclass
class Tree:
    width: int
    instances: list = field(default_factory=list)   # (module, name, {port: net})
    inverses: dict = field(default_factory=dict)
    outputs: list = field(default_factory=list)

    def net(self, bit):
        """The net carrying a bit, with an inverter where the bit is inverted (one for each net)."""
        if not bit.inverted:
            return bit.net
        if bit.net not in self.inverses:
            name = f"inv{len(self.inverses)}"
            self.inverses[bit.net] = f"{name}_y"
            self.instances.append(("inverter", name, {"a": bit.net, "y": f"{name}_y"}))
        return self.inverses[bit.net]

    def add(self, bits):
        """A full adder on three bits, or a half adder on two: (sum, carry)."""
        module = {3: "full_adder", 2: "half_adder"}[len(bits)]
        name = f"{PREFIXES[module]}{sum(1 for item in self.instances if item[0] == module)}"
        pins = dict(zip(GENERIC[module][0], (self.net(bit) for bit in bits)))
        pins.update(sum=f"{name}_s", cout=f"{name}_c")
        self.instances.append((module, name, pins))
        return Bit(f"{name}_s"), Bit(f"{name}_c")


def partial_products(width):
    """Columns of Baugh-Wooley bits, and the columns holding a constant one."""
    top = width - 1
    columns = [[] for _ in range(2 * width)]
    for i in range(width):
        for j in range(width):
            bit = Bit(f"pp[{width * i + j}]")
            columns[i + j].append(~bit if (i == top) != (j == top) else bit)
    return columns, [width, 2 * width - 1]


def fold(columns, column):
    """x + 1 in a column: sum !x stays, carry x moves up. An inverted x is taken first, so its sum needs no inverter."""
    bits = columns[column]
    if not bits:
        return False
    chosen = next((bit for bit in bits if bit.inverted), bits[-1])
    bits[bits.index(chosen)] = ~chosen
    if column + 1 < len(columns):
        columns[column + 1].append(chosen)
    return True


def heights(highest):
    """Dadda's stage heights, from the largest under the tallest column down to two."""
    found = [DADDA_FIRST]
    while found[-1] * 3 // 2 < highest:
        found.append(found[-1] * 3 // 2)
    return found[::-1]


def reduce(tree, columns):
    """Dadda reduction to at most two bits a column."""
    for target in heights(max(len(bits) for bits in columns)):
        carries = [[] for _ in columns]
        for column, bits in enumerate(columns):
            while len(bits) + len(carries[column]) > target:
                excess = len(bits) + len(carries[column]) - target
                taken = 3 if excess >= 2 else 2
                if len(bits) < taken:
                    raise CellError(f"column {column} has {len(bits)} bits left for a {taken}-input adder")
                total, carry = tree.add([bits.pop(0) for _ in range(taken)])
                carries[column].append(total)
                if column + 1 < len(columns):
                    carries[column + 1].append(carry)
            bits.extend(carries[column])
            carries[column] = []
    return columns


def ripple(tree, columns, constants):
    """The final two rows, carries rippling up. A constant one left in a column is folded into the
    column's sum x, which then sends x up beside the adder's own carry."""
    incoming, product = [], []
    for column, bits in enumerate(columns):
        bits, incoming = bits + incoming, []
        if not bits or len(bits) > 3:
            raise CellError(f"column {column} holds {len(bits)} bits and carries, which no single adder takes")
        if len(bits) > 1:
            total, carry = tree.add(bits)
            bits = [total]
            incoming.append(carry)
        if column in constants:
            incoming.append(bits[0])
            product.append(~bits[0])
        else:
            product.append(bits[0])
    return product


def build(width=8):
    """The reduction of a signed width-by-width product: a Tree whose outputs are the 2 width product bits."""
    if not isinstance(width, int) or width < 2:
        raise CellError(f"a multiplier needs a width of 2 or more, not {width!r}")
    tree = Tree(width)
    columns, constants = partial_products(width)
    pending = [column for column in constants if not fold(columns, column)]
    reduce(tree, columns)
    product = ripple(tree, columns, set(pending))
    nets = [buffered(tree, bit) for bit in product]
    if len(set(nets)) != len(nets):
        raise CellError("two product bits share a net")
    renamed = {net: f"product[{index}]" for index, net in enumerate(nets)}
    tree.instances = [(module, name, {port: renamed.get(net, net) for port, net in pins.items()})
                      for module, name, pins in tree.instances]
    tree.outputs = list(renamed.values())
    return tree


def buffered(tree, bit):
    """The net of an output bit. An input that would reach an output unchanged goes through two inverters,
    so that no net joins two ports."""
    if not bit.inverted and bit.net.startswith("pp["):
        return tree.net(~Bit(tree.net(~bit)))
    return tree.net(bit)


# ------------------------------------------------------------------
#  Verilog
# ------------------------------------------------------------------

MODELS = {
    "full_adder": "    assign sum = a ^ b ^ cin;\n    assign cout = (a & b) | (a & cin) | (b & cin);",
    "half_adder": "    assign sum = a ^ b;\n    assign cout = a & b;",
    "inverter": "    assign y = ~a;",
}


def verilog(tree, top):
    """The reduction as structural Verilog of the generic modules, which are defined after it."""
    width = tree.width
    lines = [f"// {top}.v : generated by totalizer_gen.block.reduction; rebuilt by make block",
             f"module {top} (pp, product);",
             f"    input  [{width * width - 1}:0] pp;",
             f"    output [{2 * width - 1}:0] product;", ""]
    wires = sorted({net for _, _, pins in tree.instances for net in pins.values() if "[" not in net})
    lines += [f"    wire {net};" for net in wires] + [""]
    for module, name, pins in tree.instances:
        ports = ", ".join(f".{port}({net})" for port, net in pins.items())
        lines.append(f"    {module} {name} ({ports});")
    lines += ["endmodule", ""]
    for module, (inputs, outputs) in GENERIC.items():
        lines += [f"module {module} ({', '.join(inputs + outputs)});",
                  f"    input  {', '.join(inputs)};", f"    output {', '.join(outputs)};",
                  MODELS[module], "endmodule", ""]
    return "\n".join(lines)


def counts(tree):
    found = {}
    for module, _, _ in tree.instances:
        found[module] = found.get(module, 0) + 1
    return found
