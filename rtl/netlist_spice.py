#!/usr/bin/env python3
import argparse
import re
import sys

SUPPLIES = ("VDD", "VSS")
OUTPUT_PINS = ("X", "Y", "Q", "Q_N", "Z", "GCLK", "L_HI", "L_LO")
IDENT = r"(?:\\\S+|[A-Za-z_][\w$]*)"
CONSTANT = r"\d+'[bhd][0-9a-fA-FxXzZ_]+"
NET = rf"(?:{CONSTANT}|{IDENT}(?:\s*\[\d+\])?)"


class NetlistError(Exception):
    pass


def plain(name):
    """Verilog name without the escape, the bracket padding or the trailing blank."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return re.sub(r"\s+", "", name)


def bits(name):
    """Expand 'waddr[3:0]' into its bits, lowest first; a scalar stays as it is."""
    match = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
    if not match:
        return [name]
    base, high, low = match.group(1), int(match.group(2)), int(match.group(3))
    return [f"{base}[{index}]" for index in range(min(high, low), max(high, low) + 1)]


def port_node(bit):
    match = re.fullmatch(r"(\w+)\[(\d+)\]", bit)
    return (match.group(1) + match.group(2)).upper() if match else bit.upper()


def inner_node(bit):
    node = re.sub(r"\W", "", re.sub(r"[.\[]", "_", bit.replace("]", "")))
    return "n" + node.strip("_") if bit.startswith("_") else node


# KIT PIN ORDER
def read_kit(path):
    pins = {}
    devices = {}
    current = None
    with open(path) as kit:
        lines = kit.read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            pins[current] = [word for word in words[2:] if "=" not in word]
            devices[current] = 0
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] in "xm":
            devices[current] += 1
    if not pins:
        raise NetlistError(f"{path}: no .subckt found")
    return pins, devices


# GATE NETLIST
def read_netlist(path):
    with open(path) as source:
        text = re.sub(r"/\*.*?\*/|//[^\n]*", "", source.read(), flags=re.S)
    statements = [statement.strip() for statement in re.sub(r"\bendmodule\b", "endmodule;", text).split(";")]

    module = None
    header = []
    directions = {}
    instances = []
    aliases = []
    for statement in statements:
        if not statement:
            continue
        flat = " ".join(statement.split())
        match = re.fullmatch(rf"module ({IDENT})\s*\((.*)\)", flat)
        if match:
            if module is not None:
                raise NetlistError(f"{path}: more than one module; flatten the design first")
            module = plain(match.group(1))
            header = [plain(port) for port in re.findall(rf"{IDENT}", match.group(2))]
            continue
        if flat == "endmodule":
            continue
        match = re.fullmatch(rf"(input|output|inout|wire)\s*(\[\d+:\d+\])?\s*({IDENT})", flat)
        if match:
            kind, width, name = match.groups()
            name = plain(name)
            if kind != "wire":
                for bit in bits(name + width if width else name):
                    directions[bit] = kind
            continue
        match = re.fullmatch(rf"assign ({NET}) = ({NET})", flat)
        if match:
            aliases.append((plain(match.group(1)), plain(match.group(2))))
            continue
        match = re.fullmatch(rf"({IDENT}) ({IDENT}) \((.*)\)", flat)
        if match:
            cell, name, body = plain(match.group(1)), plain(match.group(2)), match.group(3)
            pins = {}
            for item in [part.strip() for part in body.split(",") if part.strip()]:
                pin = re.fullmatch(rf"\.(\w+)\(\s*({NET})?\s*\)", item)
                if not pin:
                    raise NetlistError(f"{path}: instance {name}: can't read connection '{item}'")
                if pin.group(1) in pins:
                    raise NetlistError(f"{path}: instance {name}: pin {pin.group(1)} is connected twice")
                if pin.group(2) is not None:
                    pins[pin.group(1)] = plain(pin.group(2))
            instances.append((cell, name, pins))
            continue
        raise NetlistError(f"{path}: unparsed statement '{flat[:80]}'")

    if module is None:
        raise NetlistError(f"{path}: no module found")
    for port in header:
        if port not in directions and not any(bit.startswith(port + "[") for bit in directions):
            raise NetlistError(f"{path}: port {port} has no direction")
    return module, directions, instances, aliases


# NODE NAMES
def resolve(directions, instances, aliases):
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = find(left), find(right)
        if a in directions and b in directions:
            raise NetlistError(f"ports {left} and {right} share a net; give one of them a buffer")
        if a in directions:
            a, b = b, a
        parent[a] = b

    names = {}
    for net in {find(net) for _, _, pins in instances for net in pins.values()} | set(directions):
        if re.fullmatch(CONSTANT, net):
            raise NetlistError(f"constant {net} is left in the netlist; map it to a tie cell")
        names[net] = port_node(net) if net in directions else inner_node(net)
    taken = {}
    for net, node in names.items():
        if node.lower() in taken or node.upper() in SUPPLIES:
            raise NetlistError(f"nets {net} and {taken.get(node.lower(), node)} both map to node {node}")
        taken[node.lower()] = net
    return lambda net: names[find(net)]


def convert(netlist, kit, ports):
    module, directions, instances, aliases = read_netlist(netlist)
    pins, devices = read_kit(kit)
    node = resolve(directions, instances, aliases)

    order = [bit for port in ports for bit in bits(port)]
    if sorted(order) != sorted(directions):
        missing = sorted(set(order) - set(directions))
        extra = sorted(set(directions) - set(order))
        raise NetlistError(f"port list differs from {module}: missing {missing}, not listed {extra}")

    named = {node(net).lower() for _, _, connections in instances for net in connections.values()}
    named |= {port_node(bit).lower() for bit in directions}
    labels = {}
    driven = set()
    lines = []
    transistors = 0
    for cell, name, connections in instances:
        if cell not in pins:
            raise NetlistError(f"instance {name}: cell {cell} is not in {kit}")
        kit_pins = pins[cell]
        unknown = set(connections) - set(kit_pins)
        if unknown:
            raise NetlistError(f"instance {name}: {cell} has no pin {sorted(unknown)}")
        label = inner_node(name) if name.startswith("_") else re.sub(r"\W", "_", name)
        if label.lower() in labels:
            raise NetlistError(f"instances {name} and {labels[label.lower()]} both map to X{label}")
        labels[label.lower()] = name

        # An output left open, such as a flip-flop's unused Q_N, gets a node of its own
        nodes = []
        for pin in kit_pins:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pin in connections:
                nodes.append(node(connections[pin]))
            elif pin in OUTPUT_PINS:
                open_node = f"open_{label}_{pin}"
                if open_node.lower() in named:
                    raise NetlistError(f"instance {name}: open pin {pin} clashes with net {open_node}")
                nodes.append(open_node)
            else:
                raise NetlistError(f"instance {name}: input {pin} of {cell} is not connected")
        driven.update(node(connections[pin]) for pin in connections if pin in OUTPUT_PINS)
        lines.append(f"X{label} {' '.join(nodes)} {cell}")
        transistors += devices[cell]

    for bit, kind in directions.items():
        if kind == "output" and port_node(bit) not in driven:
            raise NetlistError(f"output {bit} has no driver")
    used = {node(net) for _, _, connections in instances for net in connections.values()}
    unused = [bit for bit in order if directions[bit] == "input" and port_node(bit) not in used]

    subckt = [port_node(bit) for bit in order] + list(SUPPLIES)
    text = [f"* Generated by rtl/netlist_spice.py from the gate-level netlist {netlist}", ""]
    text.append(f".subckt {module} " + " ".join(subckt[:12]))
    for start in range(12, len(subckt), 12):
        text.append("+ " + " ".join(subckt[start:start + 12]))
    text += lines
    text.append(f".ends {module}")
    return "\n".join(text) + "\n", len(instances), transistors, unused


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a gate-level netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="flat gate-level Verilog, such as the flow's final netlist")
    parser.add_argument("kit", help="the kit's standard-cell SPICE, for the pin order")
    parser.add_argument("--ports", required=True, help="subcircuit port order, buses as name[msb:lsb]")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        text, cells, transistors, unused = convert(args.netlist, args.kit, args.ports.split())
    except (NetlistError, OSError) as error:
        sys.exit(f"netlist_spice: {error}")
    with open(args.output, "w") as output:
        output.write(text)
    print(f"{args.output}: {cells} cells, {transistors} transistors")
    if unused:
        print(f"inputs that drive no cell: {' '.join(unused)}")


if __name__ == "__main__":
    main()
