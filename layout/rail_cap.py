# ============================================================================
# rail_cap.py     virtual rail capacitance of the extracted column
# ============================================================================
import sys
from collections import defaultdict

BUDGET_FF = 70.0
RAILS = ("vddv", "vssv")

netlist = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/column.spice"

# wiring capacitors, Magic's Cw lines with both node names and a value
total = defaultdict(float)
with open(netlist) as handle:
    for line in handle:
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c"):
            continue
        value = float(fields[3].lower().replace("f", "e-15"))
        for node in fields[1:3]:
            if node.lower() in RAILS:
                total[node.lower()] += value

for rail in RAILS:
    print("%s_wiring_fF = %.2f   (rail budget %.0f fF, devices not included)"
          % (rail.upper(), total[rail] * 1e15, BUDGET_FF))
