#!/usr/bin/env python3
# ============================================================================
# cells_spice.py     Yosys netlist to a SPICE subcircuit of kit cells
# ============================================================================
"""Write the mapped sequencer as a SPICE subcircuit of kit cell instances.

Usage: cells_spice.py NETLIST.json CELLS.spice OUT.spice

The kit's cell SPICE is read only for pin orders; the simulation includes it
separately. Every output pin is driven through a kit buffer.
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
# Writer
# ----------------------------------------------------------------------------
def write_subcircuit(netlist, pin_orders):
    module = netlist["modules"].get(TOP)
    if module is None:
        raise NetlistError(f"module {TOP} not in the netlist")

    pins = pin_names(module["ports"])
    input_bits = {pins[p]: p for p in INPUT_PINS}

    lines = [f".subckt {TOP} " + " ".join(INPUT_PINS + OUTPUT_PINS + SUPPLY_PINS)]
    cells = 0

    for name, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in pin_orders:
            raise NetlistError(f"cell {name} of type {kind} is not a kit cell")
        instance = f"XU{cells + 1}"
        nodes = []
        for pin in pin_orders[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(pin)
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise NetlistError(f"{name}.{pin} is {len(bits)} bits wide")
                nodes.append(net_name(bits[0], input_bits))
            elif cell["port_directions"].get(pin, "output") == "output":
                nodes.append(f"open_{instance}_{pin}")
            else:
                raise NetlistError(f"input {name}.{pin} is unconnected")
        unknown = set(cell["connections"]) - set(pin_orders[kind])
        if unknown:
            raise NetlistError(f"{name}: pins {sorted(unknown)} not in {kind}")
        lines.append(f"{instance} " + " ".join(nodes) + f" {kind}")
        cells += 1

    lines.append("")
    lines.append("* output buffers")
    for pin in OUTPUT_PINS:
        buffer = OUTPUT_BUFFERS.get(pin, DEFAULT_BUFFER)
        order = pin_orders.get(buffer)
        if order is None:
            raise NetlistError(f"buffer {buffer} not in the kit")
        source = net_name(pins[pin], input_bits)
        connect = {BUFFER_PINS[0]: source, BUFFER_PINS[1]: pin}
        nodes = [connect.get(p, p) for p in order]
        lines.append(f"XOUT_{pin} " + " ".join(nodes) + f" {buffer}")
        cells += 1

    lines.append(f".ends {TOP}")
    return lines, cells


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
