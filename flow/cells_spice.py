#!/usr/bin/env python3
# ============================================================================
# cells_spice.py     Yosys netlist to a SPICE subcircuit of kit cells
# ============================================================================
"""Write the mapped sequencer as a SPICE subcircuit of kit cell instances.

Usage: cells_spice.py NETLIST.json CELLS.spice OUT.spice

The kit's cell SPICE is read only for pin orders; the simulation includes it
separately. Every output pin is driven through a kit buffer, and every net
over the Liberty's fanout limit through a tree of kit buffers.
"""

import json
import re
import sys

COLUMNS = 16
TOP = "sequencer"

INPUT_PINS = (["CLK", "RSTN", "CEN", "PD"]
              + [f"FLAG{i}" for i in range(COLUMNS)]
              + [f"ECLR{i}" for i in range(COLUMNS)])
OUTPUT_PINS = (["BYP", "ARM", "PDREF", "READY"]
               + [f"CLR{i}" for i in range(COLUMNS)]
               + [f"ERR{i}" for i in range(COLUMNS)])
SUPPLY_PINS = ["VDD", "VSS"]

# BYP and ARM each reach all sixteen columns
OUTPUT_BUFFERS = {"BYP": "sg13g2_buf_8", "ARM": "sg13g2_buf_8"}
DEFAULT_BUFFER = "sg13g2_buf_2"
BUFFER_PINS = ("A", "X")

# Yosys leaves high-fanout nets unbuffered. The flow repairs every net over
# the Liberty's default_max_fanout and builds the clock trees from the buffers
# in flow/config.mk, so the same trees are added here. Without them the capture
# clock gate drives 96 clock pins with 2.2 ns edges, and one reset synchroniser
# flip-flop drives 131 pins (0.63 pF, its limit is 0.3 pF).
MAX_FANOUT = 8
CLOCK_PIN = "CLK"
CLOCK_ROOT = "sg13g2_buf_16"
CLOCK_BUFFER = "sg13g2_buf_8"


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit pin orders
# ----------------------------------------------------------------------------
def read_pin_orders(text):
    """Pin order of every .subckt in a SPICE text, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    orders = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            orders[words[1]] = [w for w in words[2:] if "=" not in w]
    return orders


# ----------------------------------------------------------------------------
# Port bits to pin names
# ----------------------------------------------------------------------------
def pin_names(ports):
    """Map each port bit of the top module to its SPICE pin name."""
    names = {}
    directions = {}
    for port, info in ports.items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            pin = port.upper() + (str(index) if len(bits) > 1 else "")
            names[pin] = bit
            directions[pin] = info["direction"]
    expected = set(INPUT_PINS + OUTPUT_PINS)
    if set(names) != expected:
        missing = sorted(expected - set(names))
        extra = sorted(set(names) - expected)
        raise NetlistError(f"port mismatch: missing {missing}, extra {extra}")
    for pin in INPUT_PINS:
        if directions[pin] != "input":
            raise NetlistError(f"{pin} is not an input")
    for pin in OUTPUT_PINS:
        if directions[pin] != "output":
            raise NetlistError(f"{pin} is not an output")
    return names


def net_name(bit, input_bits):
    if isinstance(bit, str):
        raise NetlistError(f"constant {bit} left in the netlist; tie cells expected")
    return input_bits.get(bit, f"n{bit}")


# ----------------------------------------------------------------------------
# Buffers and fanout trees
# ----------------------------------------------------------------------------
def buffer_instance(name, kind, source, output, pin_orders):
    """[name, nodes, kind, input positions] of a kit buffer."""
    order = pin_orders.get(kind)
    if order is None:
        raise NetlistError(f"buffer {kind} not in the kit")
    connect = {BUFFER_PINS[0]: source, BUFFER_PINS[1]: output}
    nodes = [connect.get(pin, pin) for pin in order]
    return [name, nodes, kind, [order.index(BUFFER_PINS[0])]]


def clusters(loads, size):
    """Split loads in order into the fewest groups of at most size, evenly."""
    count = -(-len(loads) // size)
    groups = []
    for index in range(count):
        groups.append(loads[index * len(loads) // count:(index + 1) * len(loads) // count])
    return groups


def fanout_trees(instances, pin_orders):
    """Drive every net over MAX_FANOUT through a balanced buffer tree.

    The loads of each such net are rewritten in place, and the tree buffers
    are returned. Clock trees get a root buffer, as the flow's tree builder
    places one.
    """
    loads_of = {}
    clocks = set()
    for instance in instances:
        _, nodes, kind, inputs = instance
        for position in inputs:
            loads_of.setdefault(nodes[position], []).append((instance, position))
            if pin_orders[kind][position] == CLOCK_PIN:
                clocks.add(nodes[position])

    buffers = []
    for net, loads in loads_of.items():
        if len(loads) <= MAX_FANOUT:
            continue
        clock = net in clocks
        kind = CLOCK_BUFFER if clock else DEFAULT_BUFFER
        level = 0
        while len(loads) > MAX_FANOUT:
            level += 1
            parents = []
            for index, group in enumerate(clusters(loads, MAX_FANOUT)):
                output = f"{net}_tree{level}_{index}"
                for instance, position in group:
                    instance[1][position] = output
                parent = buffer_instance(f"XTREE_{net}_{level}_{index}", kind, net, output,
                                         pin_orders)
                buffers.append(parent)
                parents.append((parent, parent[3][0]))
            loads = parents
        if clock:
            output = f"{net}_root"
            for instance, position in loads:
                instance[1][position] = output
            buffers.append(buffer_instance(f"XTREE_{net}_root", CLOCK_ROOT, net, output,
                                           pin_orders))
    return buffers


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------
def write_subcircuit(netlist, pin_orders):
    module = netlist["modules"].get(TOP)
    if module is None:
        raise NetlistError(f"module {TOP} not in the netlist")

    pins = pin_names(module["ports"])
    input_bits = {pins[p]: p for p in INPUT_PINS}

    cells = []
    for name, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in pin_orders:
            raise NetlistError(f"cell {name} of type {kind} is not a kit cell")
        instance = f"XU{len(cells) + 1}"
        nodes = []
        inputs = []
        for pin in pin_orders[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(pin)
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise NetlistError(f"{name}.{pin} is {len(bits)} bits wide")
                if cell["port_directions"].get(pin) == "input":
                    inputs.append(len(nodes))
                nodes.append(net_name(bits[0], input_bits))
            elif cell["port_directions"].get(pin, "output") == "output":
                nodes.append(f"open_{instance}_{pin}")
            else:
                raise NetlistError(f"input {name}.{pin} is unconnected")
        unknown = set(cell["connections"]) - set(pin_orders[kind])
        if unknown:
            raise NetlistError(f"{name}: pins {sorted(unknown)} not in {kind}")
        cells.append([instance, nodes, kind, inputs])

    outputs = []
    for pin in OUTPUT_PINS:
        buffer = OUTPUT_BUFFERS.get(pin, DEFAULT_BUFFER)
        source = net_name(pins[pin], input_bits)
        outputs.append(buffer_instance(f"XOUT_{pin}", buffer, source, pin, pin_orders))

    trees = fanout_trees(cells + outputs, pin_orders)

    lines = [f".subckt {TOP} " + " ".join(INPUT_PINS + OUTPUT_PINS + SUPPLY_PINS)]
    for title, group in (("", cells), ("output buffers", outputs), ("fanout trees", trees)):
        if title and group:
            lines += ["", f"* {title}"]
        lines += [f"{name} " + " ".join(nodes) + f" {kind}" for name, nodes, kind, _ in group]
    lines.append(f".ends {TOP}")
    return lines, len(cells) + len(outputs) + len(trees)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    json_path, library_path, out_path = argv[1:]
    try:
        with open(json_path) as handle:
            netlist = json.load(handle)
        with open(library_path) as handle:
            orders = read_pin_orders(handle.read())
        lines, cells = write_subcircuit(netlist, orders)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"cells_spice: {error}", file=sys.stderr)
        return 1

    banner = "* " + "=" * 76
    header = [banner,
              f"* {out_path.split('/')[-1]}     sequencer as kit cells",
              banner,
              f"* {cells} cell instances, written from {json_path}"]
    with open(out_path, "w") as handle:
        handle.write("\n".join(header + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
