# ============================================================================
# test_rail_cap.py     rail capacitance of extracted netlists
# ============================================================================
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import rail_cap  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "rail_cap")
SCRIPT = os.path.join(ROOT, "layout", "rail_cap.py")


def lines(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read().splitlines()


def test_sub_nodes_count_towards_their_rail():
    wiring = rail_cap.rail_wiring(lines("split.spice"))
    assert wiring["vddv"] == pytest.approx(4.5)
    assert wiring["vssv"] == pytest.approx(3.5)


def test_similar_names_are_not_rails():
    assert rail_cap.rail_of("vddv_strap") is None
    assert rail_cap.rail_of("vssvx") is None
    assert rail_cap.rail_of("VSSV__12") == "vssv"


def test_netlist_without_rail_capacitors_fails():
    with pytest.raises(rail_cap.RailError):
        rail_cap.rail_wiring(lines("no_rail.spice"))
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "no_rail.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no capacitor found on VDDV, VSSV" in result.stderr
