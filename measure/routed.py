#!/usr/bin/env python3
"""The flow's routed Verilog netlist as an ngspice subcircuit of kit cell instances.

    routed.py NETLIST.v NETLIST.spef CELLS.spice CELLS.v OUT.spice

NETLIST.v is the flow's structural netlist (6_final.v), NETLIST.spef its extracted parasitics
(6_final.spef), CELLS.spice the kit's standard-cell SPICE (pin order of each cell) and CELLS.v the
kit's cell Verilog (pin directions, so that an unconnected output is told from an unconnected
input). The subcircuit has the module's name and the pins VDD VSS, then every port bit in the
order of the module's port list, a vector's bits in its declared order (act[31] first for
[31:0]), named without brackets (act31).

Every kit cell maps by its own SPICE pin order, so no list of cells is kept here. Each cell's
supply pins VDD and VSS go to the subcircuit's VDD and VSS. Cells whose kit subcircuit holds no
device (fill) are left out and counted in the header. The kit's standard-cell SPICE has no tap
cell (the flow's tapcell step for this kit only cuts rows), so a tap cell fails as an unknown
cell. Antenna cells (sg13g2_antennanp) hold two reverse-biased junction diodes and no transistor;
they are kept as instances, so their junction capacitance loads their nets. Decap cells hold
transistors between the supplies that never switch; they are kept, so their leakage is counted.

Each net's wire capacitance is the total of its *D_NET in the SPEF (ground and coupling, no pin
capacitance: the flow writes PIN_CAP NONE), added as the kit's cparasitic from the net to VSS,
so that it follows the corner's capacitance factor as the project's other wire loads do.

Anything that can't be mapped or read fails: a missing file, an unparsed line of either
netlist, an unknown cell or pin, an input left open, a net with two or more connections and no
capacitance, or a SPEF net that the netlist does not hold.
"""
import os
import re
import sys

SUPPLIES = ("VDD", "VSS")
CAP_UNITS = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}
# A net's total in the SPEF must equal the sum of its *CAP entries to this, relative, or to
# CAP_FLOOR; both are printed to six digits.
CAP_AGREEMENT = 1e-4
CAP_FLOOR = 1e-21


class RoutedError(ValueError):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise RoutedError(f"{path}: {error.strerror}") from None


# kit cells


def kit_cells(text, where):
    """{cell: (pins, devices)} from the kit's SPICE, in each .subckt's pin order."""
    cells, name = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if name is not None or len(words) < 2:
                raise RoutedError(f"{where}:{number}: unparsed line: {line.strip()}")
            name, pins, devices = words[1], [w for w in words[2:] if "=" not in w], 0
        elif head == ".ends":
            if name is None:
                raise RoutedError(f"{where}:{number}: .ends outside a subcircuit")
            cells[name] = (pins, devices)
            name = None
        elif name is not None and head[0] in "xmdrcq":
            devices += 1
        elif name is not None and head.startswith("+"):
            raise RoutedError(f"{where}:{number}: continued lines are not read: {line.strip()}")
        else:
            raise RoutedError(f"{where}:{number}: unparsed line: {line.strip()}")
    if name is not None:
        raise RoutedError(f"{where}: {name} has no .ends")
    if not cells:
        raise RoutedError(f"{where}: no subcircuit")
    return cells


def kit_outputs(text, where):
    """{cell: set of output pins} from the kit's cell Verilog."""
    outputs = {}
    for match in re.finditer(r"(?s)\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text):
        found = set()
        for declared in re.finditer(r"\boutput\s+(?:wire\s+|reg\s+)?([^;]+);", match[3]):
            found.update(name.strip() for name in declared[1].split(","))
        outputs[match[1]] = found
    if not outputs:
        raise RoutedError(f"{where}: no module")
    return outputs


# Verilog

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<number>\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\];,.:={}])
""", re.X | re.S)


def tokens(text, where):
    """(kind, text, line) of each Verilog token; an escaped name loses its backslash."""
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise RoutedError(f"{where}:{line}: unparsed text: {text[position:position + 40].splitlines()[0]!r}")
        kind = match.lastgroup
        if kind == "escaped":
            found.append(("name", match[0][1:], line))
        elif kind not in ("space", "comment"):
            found.append((kind, match[0], line))
        line += match[0].count("\n")
        position = match.end()
    return found


class Reader:
    def __init__(self, items, where):
        self.items, self.index, self.where = items, 0, where

    def peek(self, ahead=0):
        index = self.index + ahead
        return self.items[index] if index < len(self.items) else ("end", "", self.items[-1][2] if self.items else 0)

    def fail(self, what):
        kind, text, line = self.peek()
        raise RoutedError(f"{self.where}:{line}: unparsed line: expected {what}, found {text or 'the end'!r}")

    def take(self, kind=None, text=None):
        item = self.peek()
        if (kind and item[0] != kind) or (text and item[1] != text):
            self.fail(text or kind)
        self.index += 1
        return item[1]

    def accept(self, text):
        if self.peek()[1] == text and self.peek()[0] == "symbol":
            self.index += 1
            return True
        return False

    def integer(self):
        return int(self.take("number"))


def net_reference(reader, vectors):
    """A net as a key: 'name' for a scalar, ('name', bit) for a vector bit."""
    kind, text, line = reader.peek()
    if kind == "number":
        raise RoutedError(f"{reader.where}:{line}: constant {text} on a pin; the netlist must use tie cells")
    if kind != "name":
        reader.fail("a net")
    name = reader.take("name")
    if reader.accept("["):
        bit = reader.integer()
        reader.take("symbol", "]")
        if name not in vectors:
            raise RoutedError(f"{reader.where}:{line}: {name}[{bit}] of no declared vector")
        low, high = sorted(vectors[name])
        if not low <= bit <= high:
            raise RoutedError(f"{reader.where}:{line}: {name}[{bit}] is outside its range")
        return (name, bit)
    if name in vectors:
        raise RoutedError(f"{reader.where}:{line}: whole vector {name} on a pin")
    return name


def declaration(reader, kind, module):
    """input, output, inout or wire, with an optional [msb:lsb]."""
    line = reader.peek()[2]
    if kind == "inout":
        raise RoutedError(f"{reader.where}:{line}: inout ports are not mapped")
    span = None
    if reader.accept("["):
        msb = reader.integer()
        reader.take("symbol", ":")
        lsb = reader.integer()
        reader.take("symbol", "]")
        span = (msb, lsb)
    while True:
        name = reader.take("name")
        if span:
            module["vectors"][name] = span
        if kind in ("input", "output"):
            module["directions"][name] = kind
        else:
            module["wires"].add(name)
        if reader.accept(";"):
            return
        reader.take("symbol", ",")


def instance(reader, cell, module):
    name = reader.take("name")
    line = reader.peek()[2]
    reader.take("symbol", "(")
    pins = {}
    if not reader.accept(")"):
        while True:
            reader.take("symbol", ".")
            pin = reader.take("name")
            reader.take("symbol", "(")
            net = None if reader.peek()[1] == ")" else net_reference(reader, module["vectors"])
            reader.take("symbol", ")")
            if pin in pins:
                raise RoutedError(f"{reader.where}:{line}: pin {pin} of {name} given twice")
            pins[pin] = net
            if reader.accept(")"):
                break
            reader.take("symbol", ",")
    reader.take("symbol", ";")
    module["instances"].append((name, cell, pins, line))


def read_verilog(text, where):
    """The one module of a structural netlist: ports, vectors, wires, instances and assigns."""
    reader = Reader(tokens(text, where), where)
    module = {"ports": [], "vectors": {}, "directions": {}, "wires": set(), "instances": [], "assigns": []}
    reader.take("name", "module")
    module["name"] = reader.take("name")
    reader.take("symbol", "(")
    if not reader.accept(")"):
        while True:
            module["ports"].append(reader.take("name"))
            if reader.accept(")"):
                break
            reader.take("symbol", ",")
    reader.take("symbol", ";")
    while True:
        kind, text_, line = reader.peek()
        if kind != "name":
            reader.fail("a declaration, an instance or endmodule")
        reader.index += 1
        if text_ == "endmodule":
            break
        if text_ in ("input", "output", "inout", "wire"):
            declaration(reader, text_, module)
        elif text_ == "assign":
            left = net_reference(reader, module["vectors"])
            reader.take("symbol", "=")
            right = net_reference(reader, module["vectors"])
            reader.take("symbol", ";")
            module["assigns"].append((left, right, line))
        else:
            instance(reader, text_, module)
    if reader.peek()[0] != "end":
        reader.fail("the end after endmodule")
    for port in module["ports"]:
        if port not in module["directions"]:
            raise RoutedError(f"{where}: port {port} has no direction")
    return module


def port_bits(module):
    """Port bits in the subcircuit's order: the port list, each vector in its declared order."""
    bits = []
    for port in module["ports"]:
        if port in module["vectors"]:
            msb, lsb = module["vectors"][port]
            step = -1 if msb >= lsb else 1
            bits += [(port, bit) for bit in range(msb, lsb + step, step)]
        else:
            bits.append(port)
    return bits


# SPEF


def spef_name(net):
    """A netlist net as the SPEF writes it: a vector bit as name[bit], other characters escaped."""
    if isinstance(net, tuple):
        return f"{net[0]}[{net[1]}]"
    return re.sub(r"([^A-Za-z0-9_])", r"\\\1", net)


def read_spef(text, where):
    """{net name: total capacitance in farads} from each *D_NET, checked against its *CAP entries."""
    names, totals, unit = {}, {}, None
    section, net, cap_sum = "header", None, 0.0
    header = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
              "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*R_UNIT", "*L_UNIT")

    def resolve(word, number):
        if word.startswith("*"):
            if word[1:] not in names:
                raise RoutedError(f"{where}:{number}: {word} is not in the name map")
            return names[word[1:]]
        return word

    def close(number):
        total = totals[net]
        if abs(total - cap_sum) > CAP_AGREEMENT * total + CAP_FLOOR:
            raise RoutedError(f"{where}:{number}: {net} totals {total:.6g} but its entries add to {cap_sum:.6g}")

    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        head = words[0]
        if head in header:
            if section != "header":
                raise RoutedError(f"{where}:{number}: unparsed line: {line.strip()}")
        elif head == "*C_UNIT":
            if section != "header" or len(words) != 3 or words[2].upper() not in CAP_UNITS:
                raise RoutedError(f"{where}:{number}: unparsed capacitance unit: {line.strip()}")
            unit = float(words[1]) * CAP_UNITS[words[2].upper()]
        elif head == "*NAME_MAP":
            section = "names"
        elif head in ("*PORTS", "*POWER_NETS", "*GROUND_NETS"):
            section = "ports"
        elif head == "*D_NET":
            if len(words) != 3 or section in ("conn", "cap", "res"):
                raise RoutedError(f"{where}:{number}: unparsed line: {line.strip()}")
            if unit is None:
                raise RoutedError(f"{where}:{number}: a net before *C_UNIT")
            net = resolve(words[1], number)
            if net in totals:
                raise RoutedError(f"{where}:{number}: {net} has two *D_NET")
            totals[net] = float(words[2]) * unit
            section, cap_sum = "net", 0.0
        elif head in ("*CONN", "*CAP", "*RES") and section in ("net", "conn", "cap", "res"):
            section = head[1:].lower()
        elif head == "*END" and section in ("net", "conn", "cap", "res"):
            close(number)
            section, net = "between", None
        elif section == "names" and len(words) == 2 and head.startswith("*"):
            names[head[1:]] = words[1]
        elif section == "ports" and len(words) >= 2 and words[1] in ("I", "O", "B"):
            pass
        elif section == "conn" and head in ("*I", "*P") and len(words) >= 3:
            pass
        elif section == "cap" and len(words) in (3, 4):
            cap_sum += float(words[-1]) * unit
        elif section == "res" and len(words) == 4:
            pass
        else:
            raise RoutedError(f"{where}:{number}: unparsed line: {line.strip()}")
    if section not in ("between",) or not totals:
        raise RoutedError(f"{where}: no complete *D_NET")
    return totals


# the subcircuit


def spice_node(name, taken):
    """A SPICE node name for a netlist net: letters, digits and underscores, unique."""
    base = re.sub(r"[^A-Za-z0-9_]", "_", name if isinstance(name, str) else f"{name[0]}{name[1]}")
    node, count = base, 1
    while node.lower() in taken:
        count += 1
        node = f"{base}_{count}"
    taken.add(node.lower())
    return node


def convert(verilog, spef, cells, outputs, sources=("netlist", "spef")):
    """The subcircuit's text for a read netlist, SPEF totals, kit cells and kit output pins."""
    name = verilog["name"]
    bits = port_bits(verilog)
    taken = {supply.lower() for supply in SUPPLIES}
    nodes = {}
    for bit in bits:
        nodes[bit] = spice_node(bit, taken)
        if not isinstance(bit, tuple) and nodes[bit] != bit:
            raise RoutedError(f"port {bit} can't keep its name in SPICE")

    # assign a = b joins two nets; the port keeps its node
    joined = {}

    def root(net):
        while net in joined:
            net = joined[net]
        return net

    for left, right, line in verilog["assigns"]:
        a, b = root(left), root(right)
        if a == b:
            continue
        if a in nodes and b in nodes:
            raise RoutedError(f"line {line}: assign joins the ports {spef_name(a)} and {spef_name(b)}")
        if a in nodes:
            joined[b] = a
        else:
            joined[a] = b

    connections = {}
    lines, left_out, counts = [], {}, {}
    for instance_name, cell, pins, line in verilog["instances"]:
        if cell not in cells:
            raise RoutedError(f"line {line}: cell {cell} of {instance_name} is not in the kit's SPICE")
        order, devices = cells[cell]
        for supply in SUPPLIES:
            if supply not in order:
                raise RoutedError(f"line {line}: the kit's {cell} has no {supply} pin")
        unknown = sorted(set(pins) - set(order))
        if unknown:
            raise RoutedError(f"line {line}: {cell} has no pin {', '.join(unknown)} ({instance_name})")
        if devices == 0:
            left_out[cell] = left_out.get(cell, 0) + 1
            if any(pin not in SUPPLIES for pin in pins):
                raise RoutedError(f"line {line}: {instance_name} is an empty {cell} with signal pins")
            continue
        counts[cell] = counts.get(cell, 0) + 1
        words = []
        for pin in order:
            if pin in SUPPLIES:
                net = pins.get(pin)
                if net is not None and net != pin:
                    raise RoutedError(f"line {line}: {pin} of {instance_name} is on {spef_name(net)}")
                words.append(pin)
                continue
            net = pins.get(pin)
            if net is None:
                if cell not in outputs or pin not in outputs[cell]:
                    raise RoutedError(f"line {line}: input {pin} of {instance_name} ({cell}) is not connected")
                words.append(spice_node(f"open_{instance_name}_{pin}", taken))
                continue
            net = root(net)
            if net not in nodes:
                nodes[net] = spice_node(net, taken)
            connections[net] = connections.get(net, 0) + 1
            words.append(nodes[net])
        lines.append(f"x{spice_node(instance_name, taken)} {' '.join(words)} {cell}")

    for bit in bits:
        connections[bit] = connections.get(bit, 0) + 1
    unknown = sorted(net for net in spef if net not in {spef_name(n) for n in nodes})
    if unknown:
        raise RoutedError(f"spef nets not in the netlist: {', '.join(unknown[:5])}")
    by_spef = {spef_name(net): net for net in nodes}
    wires, total = [], 0.0
    for net, node in nodes.items():
        capacitance = spef.get(spef_name(net))
        if capacitance is None:
            if connections.get(net, 0) >= 2:
                raise RoutedError(f"net {spef_name(net)} has no capacitance in the spef")
            continue
        total += capacitance
        wires.append(f"xc_{node} {node} VSS cparasitic c={capacitance * 1e15:.6g}f")
    assert len(by_spef) == len(nodes)

    header = [f"* {name}: the routed netlist as kit cell instances, with each net's wire capacitance",
              f"* generated by measure/routed.py from {sources[0]} and {sources[1]}; do not edit",
              f"* {sum(counts.values())} cells, {sum(counts[c] * cells[c][1] for c in counts)} devices, "
              f"{len(wires)} wire loads, {total * 1e12:.4f} pF of wire",
              "* left out, no device in the kit's subcircuit: "
              + (", ".join(f"{n} {c}" for c, n in sorted(left_out.items())) or "none")]
    ports = " ".join(nodes[bit] for bit in bits)
    return "\n".join(header + [f".subckt {name} VDD VSS {ports}"] + lines + wires + [f".ends {name}", ""])


def main(argv):
    if len(argv) != 6:
        raise RoutedError("usage: routed.py NETLIST.v NETLIST.spef CELLS.spice CELLS.v OUT.spice")
    netlist, parasitics, kit_spice, kit_verilog, output = argv[1:]
    text = convert(read_verilog(read(netlist), netlist), read_spef(read(parasitics), parasitics),
                   kit_cells(read(kit_spice), kit_spice), kit_outputs(read(kit_verilog), kit_verilog),
                   (os.path.basename(netlist), os.path.basename(parasitics)))
    with open(output + ".tmp", "w") as handle:
        handle.write(text)
    os.replace(output + ".tmp", output)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RoutedError as error:
        sys.exit(f"routed.py: {error}")
