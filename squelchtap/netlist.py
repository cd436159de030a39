"""Gate-level Verilog to SPICE conversion"""

import argparse
import os
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}

# Estimated wire load: 1 fF per net plus 0.5 fF per load pin. Every cell pin
# on a net counts as a load except one driver, and a net on an input port has
# no driver inside the cell.
WIRE_BASE_FF = 1.0
WIRE_PER_LOAD_FF = 0.5


class NetlistError(ValueError):
    """A netlist or cell library that can't be converted."""


def default_cells_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so give the kit cell SPICE file with --cells")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def read_cells(path):
    """Map each .subckt name in a SPICE file to its pin list, in order."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such cell library")
    cells = {}
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) >= 2:
            pins = [word for word in words[2:] if "=" not in word]
            cells[words[1]] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt lines found")
    return cells


# Tokens of the gate-level subset that Yosys writes
TOKEN = re.compile(
    r"""(?P<space>\s+)
      | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
      | (?P<escaped>\\\S+)
      | (?P<const>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
      | (?P<number>\d+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<punct>[()\[\]{},;.=:#])
    """,
    re.VERBOSE | re.DOTALL,
)


def tokenize(text, source):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 20].split("\n")[0]
            raise NetlistError(f"{source}:{line}: unexpected text '{snippet}'")
        kind = match.lastgroup
        value = match.group()
        if kind not in ("space", "comment"):
            if kind == "escaped":
                value = value[1:]
                kind = "name"
            tokens.append((kind, value, line))
        line += value.count("\n") if kind in ("space", "comment") else 0
        position = match.end()
    return tokens


def constant_bits(text, source, line):
    """Bits of a Verilog constant, most significant first."""
    text = text.replace(" ", "").replace("_", "")
    width_text, _, rest = text.partition("'")
    rest = rest.lstrip("sS")
    base, digits = rest[0].lower(), rest[1:]
    if any(c in "xXzZ?" for c in digits):
        raise NetlistError(f"{source}:{line}: constant {text} has unknown or floating bits")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    width = int(width_text) if width_text else max(value.bit_length(), 1)
    return [("const", (value >> i) & 1) for i in reversed(range(width))]


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.index = 0

    def peek(self, offset=0):
        at = self.index + offset
        return self.tokens[at] if at < len(self.tokens) else ("end", "", self.tokens[-1][2] if self.tokens else 0)

    def fail(self, text):
        raise NetlistError(f"{self.source}:{self.peek()[2]}: {text}")

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] == "end":
            self.fail(f"netlist ends early, expected '{value or kind}'")
        if (value is not None and token[1] != value) or (kind is not None and token[0] != kind):
            self.fail(f"expected '{value or kind}', found '{token[1]}'")
        self.index += 1
        return token[1]

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "punct":
            self.index += 1
            return True
        return False

    def modules(self):
        found = []
        while self.peek()[0] != "end":
            if self.peek()[1] != "module":
                self.fail(f"expected 'module', found '{self.peek()[1]}'")
            found.append(self.module())
        return found

    def range_(self):
        if not self.accept("["):
            return None
        msb = int(self.take(kind="number"))
        self.take(":")
        lsb = int(self.take(kind="number"))
        self.take("]")
        return (msb, lsb)

    def module(self):
        self.take("module")
        module = {"name": self.take(kind="name"), "ports": [], "directions": {},
                  "ranges": {}, "assigns": [], "instances": []}
        if self.accept("("):
            while not self.accept(")"):
                if self.peek()[1] in ("input", "output", "inout"):
                    direction = self.take(kind="name")
                    if self.peek()[1] in ("wire", "reg", "logic"):
                        self.index += 1
                    width = self.range_()
                    name = self.take(kind="name")
                    module["directions"][name] = direction
                    module["ranges"][name] = width
                else:
                    name = self.take(kind="name")
                module["ports"].append(name)
                if not self.accept(","):
                    self.take(")")
                    break
        self.take(";")
        while True:
            token = self.peek()
            if token[0] == "end":
                self.fail(f"module {module['name']} has no endmodule")
            word = token[1]
            if word == "endmodule":
                self.index += 1
                return module
            if word in ("input", "output", "inout", "wire", "reg", "supply0", "supply1"):
                self.declaration(module)
            elif word == "assign":
                self.assign(module)
            elif token[0] == "name":
                self.instance(module)
            else:
                self.fail(f"unexpected '{word}' in module {module['name']}")

    def declaration(self, module):
        kind = self.take(kind="name")
        if self.peek()[1] in ("wire", "reg"):
            self.index += 1
        width = self.range_()
        while True:
            name = self.take(kind="name")
            if kind in ("input", "output", "inout"):
                module["directions"][name] = kind
            if width is not None or name not in module["ranges"]:
                module["ranges"][name] = width
            if not self.accept(","):
                break
        self.take(";")

    def assign(self, module):
        self.take("assign")
        while True:
            line = self.peek()[2]
            left = self.expression()
            self.take("=")
            right = self.expression()
            module["assigns"].append((left, right, line))
            if not self.accept(","):
                break
        self.take(";")

    def instance(self, module):
        cell = self.take(kind="name")
        if self.accept("#"):
            self.fail(f"instance of {cell} has parameters, which a kit cell never takes")
        name = self.take(kind="name")
        line = self.peek()[2]
        self.take("(")
        pins = {}
        if not self.accept(")"):
            while True:
                if self.peek()[1] != ".":
                    self.fail(f"instance {name} must connect its pins by name (.PIN(net))")
                self.take(".")
                pin = self.take(kind="name")
                self.take("(")
                pins[pin] = None if self.peek()[1] == ")" else self.expression()
                self.take(")")
                if not self.accept(","):
                    self.take(")")
                    break
        self.take(";")
        module["instances"].append({"cell": cell, "name": name, "pins": pins, "line": line})

    def expression(self):
        """An expression as a list of terms: (name, select, line) or a constant token."""
        token = self.peek()
        if token[0] == "const" or token[0] == "number":
            self.index += 1
            text = token[1] if token[0] == "const" else "'d" + token[1]
            return [("const", text, token[2])]
        if self.accept("{"):
            terms = []
            while True:
                terms.extend(self.expression())
                if not self.accept(","):
                    break
            self.take("}")
            return terms
        if token[0] != "name":
            self.fail(f"expected a net, found '{token[1]}'")
        name = self.take(kind="name")
        select = None
        if self.accept("["):
            high = int(self.take(kind="number"))
            low = high
            if self.accept(":"):
                low = int(self.take(kind="number"))
            self.take("]")
            select = (high, low)
        return [("net", name, select, token[2])]


def bits_of(module, terms, source):
    """Expand expression terms to single bits, most significant first."""
    bits = []
    for term in terms:
        if term[0] == "const":
            bits.extend(constant_bits(term[1], source, term[2]))
            continue
        _, name, select, line = term
        width = module["ranges"].get(name)
        if select is None:
            if width is None:
                bits.append(("net", name, None))
            else:
                step = -1 if width[0] >= width[1] else 1
                bits.extend(("net", name, i) for i in range(width[0], width[1] + step, step))
            continue
        if width is None:
            raise NetlistError(f"{source}:{line}: {name} is not a bus, yet it is indexed")
        top, bottom = max(width), min(width)
        step = -1 if select[0] >= select[1] else 1
        for i in range(select[0], select[1] + step, step):
            if not bottom <= i <= top:
                raise NetlistError(f"{source}:{line}: bit {i} is outside {name}[{width[0]}:{width[1]}]")
            bits.append(("net", name, i))
    return bits


class Nets:
    """Union-find over net bits and constants."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        root_first, root_second = self.find(first), self.find(second)
        if root_first != root_second:
            self.parent[root_second] = root_first


def spice_name(bit):
    _, name, index = bit
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return base if index is None else f"{base}_{index}"


def convert(verilog_text, cells, source="netlist", top=None, supplies=("vdd", "vss")):
    """Return SPICE text of one .subckt for the module top of a gate-level netlist."""
    vdd, vss = supplies
    tokens = tokenize(verilog_text, source)
    if not tokens:
        raise NetlistError(f"{source}: empty netlist")
    modules = Parser(tokens, source).modules()
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{source}: {len(modules)} modules found, so name the top with --top")
        module = modules[0]
    else:
        matches = [m for m in modules if m["name"] == top]
        if not matches:
            raise NetlistError(f"{source}: no module named {top}")
        module = matches[0]

    # Collect port bits in header order
    port_bits = []
    for port in module["ports"]:
        if port not in module["directions"]:
            raise NetlistError(f"{source}: port {port} has no input or output declaration")
        port_bits.extend(bits_of(module, [("net", port, None, 0)], source))
    input_bits = {bit for bit in port_bits if module["directions"][bit[1]] == "input"}

    # Join assigned nets
    nets = Nets()
    zero, one = ("const", 0), ("const", 1)
    for left, right, line in module["assigns"]:
        left_bits = bits_of(module, left, source)
        right_bits = bits_of(module, right, source)
        if any(bit[0] == "const" for bit in left_bits):
            raise NetlistError(f"{source}:{line}: a constant can't be assigned to")
        if len(left_bits) != len(right_bits):
            raise NetlistError(f"{source}:{line}: assign of {len(right_bits)} bits to {len(left_bits)} bits")
        for left_bit, right_bit in zip(left_bits, right_bits):
            nets.join(left_bit, right_bit)

    # Connect every instance pin in kit order
    rows = []
    loads = {}
    for instance in module["instances"]:
        cell, name = instance["cell"], instance["name"]
        if cell not in cells:
            raise NetlistError(f"{source}:{instance['line']}: cell {cell} of instance {name} is not in the kit cell library")
        order = cells[cell]
        for pin in instance["pins"]:
            if pin not in order:
                raise NetlistError(
                    f"{source}:{instance['line']}: instance {name} connects pin {pin}, "
                    f"which {cell} lacks (its pins are {' '.join(order)})")
        connections = []
        for pin in order:
            terms = instance["pins"].get(pin)
            if terms is None:
                if pin in SUPPLY_PINS:
                    connections.append(("supply", SUPPLY_PINS[pin]))
                else:
                    connections.append(("open", f"{name}_{pin}"))
                continue
            bits = bits_of(module, terms, source)
            if len(bits) != 1:
                raise NetlistError(f"{source}:{instance['line']}: pin {pin} of instance {name} gets {len(bits)} bits")
            connections.append(("bit", bits[0]))
            loads[nets.find(bits[0])] = loads.get(nets.find(bits[0]), 0) + 1
        rows.append((name, cell, connections))

    # Name each net
    groups = {}
    for bit in list(nets.parent) + port_bits + [c[1] for _, _, cs in rows for c in cs if c[0] == "bit"]:
        groups.setdefault(nets.find(bit), set()).add(bit)
    names = {}
    taken = {vdd.lower(), vss.lower(), "0"}
    for bit in port_bits:
        root = nets.find(bit)
        if root in names:
            raise NetlistError(f"{source}: ports {names[root]} and {spice_name(bit)} are the same net, which a subcircuit can't express")
        if zero in groups[root] or one in groups[root]:
            raise NetlistError(f"{source}: port {spice_name(bit)} is tied to a constant, which needs a tie cell")
        names[root] = spice_name(bit)
        taken.add(names[root].lower())
    for root in sorted(groups, key=lambda r: sorted(map(str, groups[r]))):
        members = groups[root]
        if root in names:
            continue
        if zero in members and one in members:
            raise NetlistError(f"{source}: a net is tied to both 0 and 1")
        if zero in members:
            names[root] = vss
            continue
        if one in members:
            names[root] = vdd
            continue
        candidates = sorted((bit for bit in members if bit[0] == "net"),
                            key=lambda bit: (bit[1].startswith("_"), len(spice_name(bit)), spice_name(bit)))
        base = spice_name(candidates[0])
        unique, suffix = base, 1
        while unique.lower() in taken:
            suffix += 1
            unique = f"{base}_{suffix}"
        taken.add(unique.lower())
        names[root] = unique

    # Write the subcircuit
    port_names = [spice_name(bit) for bit in port_bits]
    lines = [f"* {module['name']} gate-level netlist, converted from {source}",
             f".subckt {module['name']} {vdd} {vss} {' '.join(port_names)}"]
    used = {}
    for name, cell, connections in rows:
        nodes = []
        for kind, value in connections:
            if kind == "bit":
                node = names[nets.find(value)]
            elif kind == "supply":
                node = vdd if value == "vdd" else vss
            else:
                node = "nc_" + re.sub(r"[^A-Za-z0-9_]", "_", value)
            nodes.append(node)
        instance = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        used[instance.lower()] = used.get(instance.lower(), 0) + 1
        if used[instance.lower()] > 1:
            instance += f"_{used[instance.lower()]}"
        lines.append(f"{instance} {' '.join(nodes)} {cell}")

    # Add estimated wire loads
    count = 0
    for root in sorted(groups, key=lambda r: names[r]):
        node = names[root]
        if node in (vdd, vss):
            continue
        pins = loads.get(root, 0)
        driven_outside = any(bit in input_bits for bit in groups[root])
        load_pins = pins if driven_outside else max(pins - 1, 0)
        if pins == 0 and not any(bit in port_bits for bit in groups[root]):
            continue
        count += 1
        lines.append(f"Cw{count} {node} {vss} {WIRE_BASE_FF + WIRE_PER_LOAD_FF * load_pins:g}f")
    lines.append(f".ends {module['name']}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m squelchtap.netlist",
                                     description="Convert a gate-level Verilog netlist into a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="gate-level Verilog from Yosys")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--cells", help="kit cell SPICE file (default: the sky130_fd_sc_hd file under PDK_ROOT)")
    parser.add_argument("--top", help="module to convert when the netlist holds several")
    args = parser.parse_args(argv)
    try:
        source = Path(args.netlist)
        if not source.is_file():
            raise NetlistError(f"{source}: no such netlist")
        cells = read_cells(args.cells if args.cells else default_cells_path())
        text = convert(source.read_text(errors="replace"), cells, source=str(source), top=args.top)
    except NetlistError as error:
        print(f"netlist: error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"netlist: wrote {args.output} ({sum(1 for line in text.splitlines() if line.startswith('X'))} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
