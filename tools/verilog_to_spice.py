#!/usr/bin/env python3
"""Turn a flat Yosys gate netlist in kit cells into a SPICE subcircuit.

Each cell instance lists its pins in the order of the kit's own .subckt.
The kit cells' definitions are not copied.
"""

import argparse
import re
import sys

POWER_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}


def kit_pin_orders(path):
    orders = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                orders[words[1]] = words[2:]
    return orders


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def tokens(text):
    # Escaped identifiers run to the next white space.
    pattern = r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBdDhH][0-9a-fA-FxXzZ_]+|\d+|\S"
    return re.findall(pattern, text)


class Netlist:
    def __init__(self, text, top):
        self.ports = {}
        self.instances = []
        self.aliases = []
        self.parse(tokens(strip_comments(text)), top)

    def parse(self, words, top):
        position = 0
        found = False
        while position < len(words):
            if words[position] == "module" and words[position + 1] == top:
                found = True
                position = self.parse_module(words, position + 2)
            else:
                position += 1
        if not found:
            sys.exit(f"module {top} not found")

    def parse_module(self, words, position):
        position = words.index(";", position) + 1
        while words[position] != "endmodule":
            word = words[position]
            if word in ("input", "output", "inout", "wire"):
                position = self.parse_declaration(words, position)
            elif word == "assign":
                end = words.index(";", position)
                equals = words.index("=", position)
                self.aliases.append((self.net(words[position + 1:equals]), self.net(words[equals + 1:end])))
                position = end + 1
            else:
                position = self.parse_instance(words, position)
        return position + 1

    def parse_declaration(self, words, position):
        kind = words[position]
        end = words.index(";", position)
        body = words[position + 1:end]
        width = None
        if body and body[0] == "[":
            close = body.index("]")
            high, low = int(body[1]), int(body[3])
            width = (high, low)
            body = body[close + 1:]
        if kind != "wire":
            for name in body:
                if name != ",":
                    self.ports[name.lstrip("\\")] = width
        return end + 1

    def parse_instance(self, words, position):
        cell = words[position].lstrip("\\")
        name = words[position + 1].lstrip("\\")
        end = words.index(";", position)
        body = words[position + 2:end]
        pins = {}
        index = 0
        while index < len(body):
            if body[index] == "." and index + 2 < len(body) and body[index + 2] == "(":
                pin = body[index + 1]
                depth = 0
                start = index + 3
                index = start
                while True:
                    if body[index] == "(":
                        depth += 1
                    elif body[index] == ")":
                        if depth == 0:
                            break
                        depth -= 1
                    index += 1
                expression = body[start:index]
                pins[pin] = self.net(expression) if expression else None
            index += 1
        self.instances.append((cell, name, pins))
        return end + 1

    def net(self, expression):
        if len(expression) == 1:
            word = expression[0]
            if "'" in word:
                sys.exit(f"constant {word} left in the netlist; map it to a tie cell")
            return (word.lstrip("\\"), None)
        if len(expression) == 4 and expression[1] == "[" and expression[3] == "]":
            return (expression[0].lstrip("\\"), int(expression[2]))
        sys.exit("unsupported expression: " + " ".join(expression))


def spice_name(net):
    name, bit = net
    text = name if bit is None else f"{name}_{bit}"
    return "n" + re.sub(r"[^A-Za-z0-9_]", "_", text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--kit", required=True, help="the kit's cell SPICE file")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="subcircuit ports in order, buses as NAME0 NAME1")
    parser.add_argument("--power", default="vdd")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()

    with open(arguments.netlist) as handle:
        netlist = Netlist(handle.read(), arguments.top)
    orders = kit_pin_orders(arguments.kit)
    supplies = {"power": arguments.power, "ground": arguments.ground}

    # Port bits to subcircuit ports
    names = {}
    for port, width in netlist.ports.items():
        if width is None:
            names[(port, None)] = port
        else:
            for bit in range(min(width), max(width) + 1):
                names[(port, bit)] = f"{port}{bit}"
    wanted = arguments.ports.split()
    missing = set(names.values()) - set(wanted)
    if missing:
        sys.exit("ports missing from --ports: " + " ".join(sorted(missing)))

    # Aliases from assign statements
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in netlist.aliases:
        left, right = find(left), find(right)
        if left == right:
            continue
        if left in names and right in names:
            sys.exit(f"ports {names[left]} and {names[right]} are shorted; insert a buffer")
        if right in names:
            left, right = right, left
        parent[right] = left

    def node(net):
        net = find(net)
        return names.get(net) or spice_name(net)

    # Instances
    lines = []
    floating = 0
    for cell, name, pins in netlist.instances:
        if cell not in orders:
            sys.exit(f"cell {cell} has no .subckt in {arguments.kit}")
        nodes = []
        for pin in orders[cell]:
            if pin in POWER_PINS:
                nodes.append(supplies[POWER_PINS[pin]])
            elif pins.get(pin) is not None:
                nodes.append(node(pins[pin]))
            else:
                floating += 1
                nodes.append(f"nfloat{floating}")
        unknown = set(pins) - set(orders[cell])
        if unknown:
            sys.exit(f"{name}: pins {' '.join(sorted(unknown))} not on {cell}")
        lines.append("X" + re.sub(r"[^A-Za-z0-9_]", "_", name) + " " + " ".join(nodes) + " " + cell)

    with open(arguments.output, "w") as handle:
        handle.write(f"* Generated by tools/verilog_to_spice.py from {arguments.netlist}. Do not edit.\n")
        handle.write(f".subckt {arguments.top} {arguments.power} {arguments.ground} {' '.join(wanted)}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {arguments.top}\n")


if __name__ == "__main__":
    main()
