# ------------------------------------------------------------------
#  reduction.py : Baugh-Wooley partial-product reduction, Dadda tree
# ------------------------------------------------------------------
"""The partial product pp[n i + j] is a[j] b[i]. Baugh-Wooley complements
the products with exactly one sign bit and adds a one in columns n and
2n - 1, which a TIE cell supplies as a bit of its column. Inversions are
kept on the bits and drawn as inverters only where a net is needed."""

from dataclasses import dataclass, field

from ..errors import CellError

ADDER = (("a", "b", "cin"), ("sum", "cout"))
GENERIC = {"full_adder":       ADDER,
           "full_adder_chain": ADDER,
           "full_adder_port":  ADDER,
           "half_adder":       (("a", "b"), ("sum", "cout")),
           "inverter":         (("a",), ("y",)),
           "inverter_port":    (("a",), ("y",)),
           "buffer":           (("a",), ("y",)),
           "tie":              ((), ("one",))}

PREFIXES = {"full_adder": "fa", "full_adder_chain": "chain", "full_adder_port": "port", "half_adder": "ha",
            "inverter": "inv", "inverter_port": "drive", "buffer": "buf", "tie": "tie"}
FULL_ADDERS = ("full_adder", "full_adder_chain", "full_adder_port")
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

    def place(self, module, inputs):
        """An instance of a generic module on the given nets; returns its output nets."""
        name = f"{PREFIXES[module]}{sum(1 for item in self.instances if item[0] == module)}"
        ports, results = GENERIC[module]
        pins = dict(zip(ports, inputs))
        pins.update((port, f"{name}_{port[0]}") for port in results)
        self.instances.append((module, name, pins))
        return [pins[port] for port in results]

    def net(self, bit):
        """The net carrying a bit, with an inverter where the bit is inverted (one for each net)."""
        if not bit.inverted:
            return bit.net
        if bit.net not in self.inverses:
            self.inverses[bit.net] = self.place("inverter", [bit.net])[0]
        return self.inverses[bit.net]

    def add(self, bits, module=None):
        """A full adder on three bits, or a half adder on two: (sum, carry)."""
        module = module or {3: "full_adder", 2: "half_adder"}[len(bits)]
        total, carry = self.place(module, [self.net(bit) for bit in bits])
        return Bit(total), Bit(carry)

    def one(self):
        return Bit(self.place("tie", [])[0])

    def drivers(self):
        return {pins[port]: module for module, _, pins in self.instances for port in GENERIC[module][1]}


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
    column's sum x, which then sends x up beside the adder's own carry. The full adders form the
    carry chain, and the most significant of them is the port adder."""
    sizes, carries = [], 0
    for column, bits in enumerate(columns):
        size = len(bits) + carries
        if not size or size > 3:
            raise CellError(f"column {column} holds {size} bits and carries, which no single adder takes")
        sizes.append(size)
        carries = (size > 1) + (column in constants)
    last = max((column for column, size in enumerate(sizes) if size == 3), default=None)

    incoming, product = [], []
    for column, bits in enumerate(columns):
        bits, incoming = bits + incoming, []
        if len(bits) > 1:
            module = None if len(bits) == 2 else "full_adder_port" if column == last else "full_adder_chain"
            total, carry = tree.add(bits, module)
            bits = [total]
            incoming.append(carry)
        if column in constants:
            incoming.append(bits[0])
            product.append(~bits[0])
        else:
            product.append(bits[0])
    return product


def upsize_port_feeders(tree):
    """A full adder of the tree whose output feeds the port adder is drawn at drive 2, because
    each input pin of FA_4 is over the max_capacitance of a drive-1 output."""
    feeding = {net for module, _, pins in tree.instances if module == "full_adder_port"
               for port, net in pins.items() if port in GENERIC[module][0]}
    tree.instances = [("full_adder_chain" if module == "full_adder" and
                       any(pins[port] in feeding for port in GENERIC[module][1]) else module, name, pins)
                      for module, name, pins in tree.instances]


def build(width=8, constants="tie"):
    """The reduction of a signed width-by-width product: a Tree whose outputs are the 2 width product bits.
    The constant ones come from TIE cells, or with constants="fold" are folded into their columns."""
    if not isinstance(width, int) or width < 2:
        raise CellError(f"a multiplier needs a width of 2 or more, not {width!r}")
    if constants not in ("tie", "fold"):
        raise CellError(f"the constant ones are tied or folded, not {constants!r}")
    tree = Tree(width)
    columns, ones = partial_products(width)
    if constants == "tie":
        for column in ones:
            columns[column].append(tree.one())
        pending = []
    else:
        pending = [column for column in ones if not fold(columns, column)]
    reduce(tree, columns)
    product = ripple(tree, columns, set(pending))
    upsize_port_feeders(tree)
    nets = [driven(tree, bit) for bit in product]
    if len(set(nets)) != len(nets):
        raise CellError("two product bits share a net")
    renamed = {net: f"product[{index}]" for index, net in enumerate(nets)}
    tree.instances = [(module, name, {port: renamed.get(net, net) for port, net in pins.items()})
                      for module, name, pins in tree.instances]
    tree.outputs = list(renamed.values())
    return tree


def driven(tree, bit):
    """The net of a product bit, driven at drive 2 or more. A full adder's sum drives its port, a half
    adder's sum or a tie goes through a buffer, an inverted bit through the port inverter, and an input
    through an inverter and the port inverter, so that no net joins two ports."""
    module = tree.drivers().get(bit.net)
    if bit.inverted:
        return tree.place("inverter_port", [tree.net(Bit(bit.net))])[0]
    if module is None:
        return tree.place("inverter_port", [tree.net(~bit)])[0]
    if module in FULL_ADDERS:
        return bit.net
    return tree.place("buffer", [bit.net])[0]


# ------------------------------------------------------------------
#  Verilog
# ------------------------------------------------------------------

ADDER_MODEL = "    assign sum = a ^ b ^ cin;\n    assign cout = (a & b) | (a & cin) | (b & cin);"
MODELS = {
    "full_adder":       ADDER_MODEL,
    "full_adder_chain": ADDER_MODEL,
    "full_adder_port":  ADDER_MODEL,
    "half_adder":       "    assign sum = a ^ b;\n    assign cout = a & b;",
    "inverter":         "    assign y = ~a;",
    "inverter_port":    "    assign y = ~a;",
    "buffer":           "    assign y = a;",
    "tie":              "    assign one = 1'b1;",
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
        lines += [f"module {module} ({', '.join(inputs + outputs)});"]
        lines += [f"    input  {', '.join(inputs)};"] if inputs else []
        lines += [f"    output {', '.join(outputs)};", MODELS[module], "endmodule", ""]
    return "\n".join(lines)


def counts(tree):
    found = {}
    for module, _, _ in tree.instances:
        found[module] = found.get(module, 0) + 1
    return found
