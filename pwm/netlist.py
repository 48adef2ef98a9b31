import re
import sys
from pathlib import Path

from pwm.spice import KIT_CELLS

KIT_PINS = KIT_CELLS.parent.parent / "verilog" / "sky130_fd_sc_hd__blackbox.v"
POWER = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
RAILS = {"0": "vgnd", "1": "vpwr"}
KEYWORDS = {"always", "assign", "begin", "defparam", "end", "endmodule", "function", "generate", "initial",
            "inout", "input", "integer", "localparam", "module", "output", "parameter", "reg", "supply0",
            "supply1", "task", "tri", "wand", "wire", "wor"}
TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+|[()\[\]{}:;,.=#]")


class NetlistError(ValueError):
    pass


# KIT VIEWS

def kit_ports(path=KIT_CELLS):
    """Port order of every subcircuit in the kit's SPICE file."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    if not ports:
        raise NetlistError(f"{path}: no .subckt")
    return ports


def kit_directions(path=KIT_PINS):
    """Direction of each signal pin of every cell in the kit's black-box Verilog."""
    directions = {}
    for match in re.finditer(r"(?ms)^module\s+(\S+)\s*\(.*?^endmodule", Path(path).read_text()):
        pins = re.findall(r"(?m)^\s*(input|output)\s+(\w+)\s*;", match.group(0))
        directions[match.group(1)] = {pin: kind for kind, pin in pins}
    if not directions:
        raise NetlistError(f"{path}: no module")
    return directions


# VERILOG READER

def tokens(text):
    text = re.sub(r"(?s)/\*.*?\*/", " ", text)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"(?s)\(\*.*?\*\)", " ", text)
    found = []
    for match in re.finditer(r"\S+", text):
        word = match.group(0)
        while word:
            token = TOKEN.match(word)
            if not token:
                line = text.count("\n", 0, match.start()) + 1
                raise NetlistError(f"line {line}: cannot read {word!r}")
            found.append(token.group(0))
            word = word[token.end():]
    return found


class Reader:
    def __init__(self, text):
        self.words = tokens(text)
        self.index = 0

    def peek(self):
        return self.words[self.index] if self.index < len(self.words) else ""

    def take(self, expected=None):
        word = self.peek()
        if not word or expected is not None and word != expected:
            raise NetlistError(f"expected {expected or 'more'} at {self.context()}")
        self.index += 1
        return word

    def context(self):
        return " ".join(self.words[max(0, self.index - 4):self.index + 4]) or "the end"

    def name(self):
        """A name, escaped ones keeping their backslash unless they are plain (\\clk is clk)."""
        word = self.take()
        if not re.fullmatch(r"\\\S+|[A-Za-z_][\w$]*", word):
            raise NetlistError(f"expected a name at {self.context()}")
        plain = re.fullmatch(r"\\([A-Za-z_][\w$]*)", word)
        return plain.group(1) if plain else word

    def number(self):
        word = self.take()
        if not word.isdigit():
            raise NetlistError(f"expected a number at {self.context()}")
        return int(word)


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []          # declared order
        self.directions = {}
        self.ranges = {}         # name: (msb, lsb), or None for a scalar
        self.assigns = []        # (left bits, right bits)
        self.instances = []      # (cell, instance, {pin: bit or None})

    def declare(self, name, width):
        if name in self.ranges and self.ranges[name] != width:
            raise NetlistError(f"{name} is declared twice with different widths")
        self.ranges[name] = width

    def bits(self, name):
        if name not in self.ranges:
            raise NetlistError(f"{name} is not declared")
        width = self.ranges[name]
        if width is None:
            return [name]
        msb, lsb = width
        step = -1 if msb >= lsb else 1
        return [f"{name}[{index}]" for index in range(msb, lsb + step, step)]


def read_range(reader):
    reader.take("[")
    msb = reader.number()
    reader.take(":")
    lsb = reader.number()
    reader.take("]")
    return msb, lsb


def constant_bits(word):
    match = re.fullmatch(r"(\d+)'[sS]?([bBoOdDhH])([0-9a-fA-FxXzZ_?]+)", word)
    size, base, digits = int(match.group(1)), match.group(2).lower(), match.group(3).replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise NetlistError(f"constant {word} has an unknown or floating bit")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    if value >> size:
        raise NetlistError(f"constant {word} does not fit its size")
    return [str((value >> bit) & 1) for bit in range(size - 1, -1, -1)]


def expression(reader, module):
    """Bits of a net expression, most significant first. A constant bit is '0' or '1'."""
    word = reader.peek()
    if word == "{":
        reader.take("{")
        bits = expression(reader, module)
        while reader.peek() == ",":
            reader.take(",")
            bits += expression(reader, module)
        reader.take("}")
        return bits
    if re.fullmatch(r"\d+'.*", word):
        return constant_bits(reader.take())
    name = reader.name()
    every = module.bits(name)
    if reader.peek() != "[":
        return every
    reader.take("[")
    first = reader.number()
    last = first
    if reader.peek() == ":":
        reader.take(":")
        last = reader.number()
    reader.take("]")
    if module.ranges[name] is None:
        raise NetlistError(f"{name} is a scalar, not a bus")
    msb, lsb = module.ranges[name]
    step = -1 if first >= last else 1
    picked = []
    for index in range(first, last + step, step):
        if not min(msb, lsb) <= index <= max(msb, lsb):
            raise NetlistError(f"{name}[{index}] is outside {name}[{msb}:{lsb}]")
        picked.append(f"{name}[{index}]")
    return picked


def read_module(text):
    reader = Reader(text)
    reader.take("module")
    module = Module(reader.name())
    reader.take("(")
    if reader.peek() != ")":
        module.ports.append(reader.name())
        while reader.peek() == ",":
            reader.take(",")
            module.ports.append(reader.name())
    reader.take(")")
    reader.take(";")

    while reader.peek() != "endmodule":
        word = reader.take()
        if word in ("input", "output", "inout", "wire"):
            width = read_range(reader) if reader.peek() == "[" else None
            names = [reader.name()]
            while reader.peek() == ",":
                reader.take(",")
                names.append(reader.name())
            reader.take(";")
            for name in names:
                module.declare(name, width)
                if word != "wire":
                    if name not in module.ports or name in module.directions:
                        raise NetlistError(f"{word} {name} is not a port of {module.name}, or is declared twice")
                    module.directions[name] = word
        elif word == "assign":
            left = expression(reader, module)
            reader.take("=")
            right = expression(reader, module)
            reader.take(";")
            if len(left) != len(right):
                raise NetlistError(f"assign of {len(right)} bits to {len(left)} bits")
            if any(bit in RAILS for bit in left):
                raise NetlistError("assign to a constant")
            module.assigns.append((left, right))
        elif re.fullmatch(r"\\\S+|[A-Za-z_][\w$]*", word) and word not in KEYWORDS:
            cell = word.removeprefix("\\")
            if reader.peek() == "#":
                raise NetlistError(f"parameters on {cell} are not supported")
            instance = reader.name()
            reader.take("(")
            pins = {}
            while reader.peek() != ")":
                reader.take(".")
                pin = reader.name()
                reader.take("(")
                bits = [] if reader.peek() == ")" else expression(reader, module)
                reader.take(")")
                if len(bits) > 1:
                    raise NetlistError(f"{instance}.{pin} takes {len(bits)} bits")
                if pin in pins:
                    raise NetlistError(f"{instance}.{pin} is connected twice")
                pins[pin] = bits[0] if bits else None
                if reader.peek() != ")":
                    reader.take(",")
                    if reader.peek() == ")":
                        raise NetlistError(f"{instance}: a comma ends the pin list")
            reader.take(")")
            reader.take(";")
            module.instances.append((cell, instance, pins))
        else:
            raise NetlistError(f"unsupported construct at {reader.context()}")
    reader.take("endmodule")
    if reader.peek():
        raise NetlistError(f"only one module is read, but more follows: {reader.context()}")
    if missing := [port for port in module.ports if port not in module.directions]:
        raise NetlistError(f"ports without a direction: {', '.join(missing)}")
    return module


# SPICE WRITER

def safe(name):
    """A SPICE node or instance name for a Verilog name (code[11] and \\code[11] are code_11)."""
    text = re.sub(r"\[(\d+)\]", r"_\1", name.removeprefix("\\"))
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


class Nets:
    """Union of the bits that assigns join."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def wrapped(words, width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    return "\n".join(lines + [line])


def convert(text, ports=None, directions=None, name=None, source="a Verilog netlist"):
    """SPICE subcircuit of a structural Verilog netlist of kit cells, supply pins first."""
    ports = kit_ports() if ports is None else ports
    directions = kit_directions() if directions is None else directions
    module = read_module(text)
    name = name or f"{module.name}_cells"

    # ports of the subcircuit
    port_bits = [bit for port in module.ports for bit in module.bits(port)]
    direction = {bit: module.directions[port] for port in module.ports for bit in module.bits(port)}
    if "inout" in direction.values():
        raise NetlistError("inout ports are not supported")

    # bits joined by assigns
    nets = Nets()
    for left, right in module.assigns:
        for first, second in zip(left, right):
            nets.join(first, second)
    if nets.find("0") == nets.find("1"):
        raise NetlistError("an assign joins the constants 0 and 1")
    every = list(dict.fromkeys([*RAILS, *port_bits, *(bit for wire in module.ranges for bit in module.bits(wire))]))
    groups = {}
    for bit in every:
        groups.setdefault(nets.find(bit), []).append(bit)

    # one node for each group
    node = {}
    ties = []  # (port, node that an assign joins it to)
    for members in groups.values():
        rail = next((RAILS[bit] for bit in members if bit in RAILS), None)
        joined = [bit for bit in members if bit in direction]
        input_bits = [bit for bit in joined if direction[bit] == "input"]
        if len(input_bits) > 1 or input_bits and rail:
            raise NetlistError(f"an assign joins the input {input_bits[0]} to another input or a constant")
        common = rail or safe((input_bits or joined or members)[0])
        for bit in members:
            node[bit] = common
        ties += [(safe(bit), common) for bit in joined if safe(bit) != common]

    # name clashes, which SPICE folds to lower case
    seen = {}
    for bit in every:
        key = safe(bit).lower()
        if bit not in RAILS and (key in RAILS.values() or seen.setdefault(key, bit) != bit):
            raise NetlistError(f"{bit} and {seen.get(key, key)} both become the node {safe(bit)}")

    # cells
    inputs = {node[bit]: bit for bit in port_bits if direction[bit] == "input"}
    lines = []
    driven = {}
    read = set()
    labels = set()
    for cell, instance, pins in module.instances:
        if cell not in ports or cell not in directions:
            raise NetlistError(f"{instance}: {cell} is not a cell of the kit")
        kinds = directions[cell]
        if set(kinds) != {pin for pin in ports[cell] if pin not in POWER}:
            raise NetlistError(f"{cell}: the kit's SPICE and Verilog views differ in their pins")
        if power := [pin for pin in pins if pin in POWER]:
            raise NetlistError(f"{instance}: power pin {power[0]} is connected in the netlist")
        if unknown := [pin for pin in pins if pin not in kinds]:
            raise NetlistError(f"{instance}: {cell} has no pin {unknown[0]}")
        label = "X" + safe(instance)
        if label.lower() in labels:
            raise NetlistError(f"{instance}: the instance name {label} is taken")
        labels.add(label.lower())
        nodes = []
        for pin in ports[cell]:
            bit = pins.get(pin)
            if pin in POWER:
                nodes.append(POWER[pin])
            elif kinds[pin] == "output" and bit is None:
                open_node = f"{label}_{pin}_open"
                if open_node.lower() in seen:
                    raise NetlistError(f"{instance}: the node {open_node} is taken")
                nodes.append(open_node)
            elif kinds[pin] == "output":
                if node[bit] in RAILS.values():
                    raise NetlistError(f"{instance}.{pin} drives a constant")
                if node[bit] in driven:
                    raise NetlistError(f"{instance}.{pin} and {driven[node[bit]]} drive the same net")
                if node[bit] in inputs:
                    raise NetlistError(f"{instance}.{pin} drives the input {inputs[node[bit]]}")
                driven[node[bit]] = f"{instance}.{pin}"
                nodes.append(node[bit])
            elif bit is None:
                raise NetlistError(f"{instance}: input {pin} is not connected")
            else:
                read.add(node[bit])
                nodes.append(node[bit])
        lines.append(wrapped([label, *nodes, cell]))

    # every net that is read has a source
    sources = set(driven) | set(RAILS.values()) | set(inputs)
    if floating := sorted(read - sources):
        raise NetlistError(f"read but driven by nothing: {', '.join(floating[:5])}")
    if undriven := [bit for bit in port_bits if direction[bit] == "output" and node[bit] not in sources]:
        raise NetlistError(f"output {undriven[0]} is driven by nothing")

    # A port that an assign joins to another port or to a constant is tied to it by a 0 V
    # source, since a subcircuit cannot list one node under two port names.
    header = [f"* Generated by pwm.netlist from {source}; edits are lost when it is made again",
              wrapped([".subckt", name, "vpwr", "vgnd", *(safe(bit) for bit in port_bits)])]
    tie_lines = [f"Vtie_{port} {port} {common} 0" for port, common in ties]
    return "\n".join(header + lines + tie_lines + [f".ends {name}", ""])


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m pwm.netlist NETLIST.v OUT.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text = convert(source.read_text(), source=source.name)
    except (OSError, NetlistError) as error:
        print(f"pwm.netlist: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
