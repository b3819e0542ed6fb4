# ============================================================================
# rail_cap.py     virtual rail wiring capacitance of the extracted column
# ============================================================================
import re
import sys
from collections import defaultdict

BUDGET_FF = 70.0
RAILS = ("vddv", "vssv")


class RailError(Exception):
    pass


def rail_of(node):
    # An RC extraction splits a net into sub-nodes (VSSV__1, vssv.n2), which
    # all count towards the rail.
    name = node.lower()
    for rail in RAILS:
        if re.fullmatch(re.escape(rail) + r"((__|\.|#|:)\w+)?", name):
            return rail
    return None


def value(text):
    text = text.lower()
    scale = {"f": 1e-15, "p": 1e-12, "a": 1e-18}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def rail_wiring(lines):
    """Sums the capacitors with one end on each rail; returns fF per rail."""
    total = defaultdict(float)
    found = defaultdict(int)
    for line in lines:
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c"):
            continue
        ends = {rail_of(node) for node in fields[1:3]} - {None}
        for rail in ends:
            total[rail] += value(fields[3]) * 1e15
            found[rail] += 1
    missing = [rail.upper() for rail in RAILS if not found[rail]]
    if missing:
        raise RailError("no capacitor found on %s" % ", ".join(missing))
    return {rail: total[rail] for rail in RAILS}


def main(argv):
    netlist = argv[1] if len(argv) > 1 else "build/extracted/column.spice"
    with open(netlist) as handle:
        lines = handle.read().replace("\n+", " ").splitlines()
    try:
        wiring = rail_wiring(lines)
    except RailError as error:
        sys.stderr.write("rail_cap: %s in %s\n" % (error, netlist))
        return 1
    for rail in RAILS:
        print("%s_wiring_fF = %.2f   (rail budget %.0f fF with devices, wiring only here)"
              % (rail.upper(), wiring[rail], BUDGET_FF))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
