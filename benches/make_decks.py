#!/usr/bin/env python3
# ============================================================================
# make_decks.py     writes the whole-macro benches from cycle lists
# ============================================================================
"""Write benches/pattern.sp, power.sp, wake.sp and idle.sp.

Each bench is a list of clock cycles. The script turns the list into PWL
stimuli, each fed to the macro through a kit buffer, and into the measures
that judge the run. Run it after changing a sequence and commit its output.
"""

import argparse
import math
from dataclasses import dataclass, field
from pathlib import Path

WORDS = 16
BITS = 16
PERIOD_NS = 10.0
EDGE_NS = 0.1
FIRST_RISE_NS = 5.0
RAMP_NS = 2.0
CELLS_RAMP_NS = 20.0
RAMP_STEP_NS = 0.1
STRIKE_STEP_PS = 10
STRIKE_SPAN_PS = 2000
SENSE_FROM_NS = 0.5
SENSE_TO_NS = 2.5
CLAMP_GHZ = 10
WAKE_CYCLES = 12

# ----------------------------------------------------------------------------
# Cycle description
# ----------------------------------------------------------------------------


@dataclass
class Cycle:
    """Inputs sampled at one rising CLK edge, and what to check after it."""

    read: bool = False
    write: bool = False
    address: int = 0
    data: int = 0
    pd: bool = False
    rstn: bool = True
    eclr: int = 0
    expect: int | None = None
    strike: tuple | None = None
    checks: list = field(default_factory=list)


def rise_ns(index):
    return FIRST_RISE_NS + index * PERIOD_NS


def checkerboard(word):
    return sum(((word + bit) % 2) << bit for bit in range(BITS))


def inverse(value):
    return ~value & ((1 << BITS) - 1)


# ----------------------------------------------------------------------------
# Sequences
# ----------------------------------------------------------------------------


def power_up():
    """Reset low, then a release of power-down and the wake count."""
    cycles = [Cycle(rstn=False, pd=True) for _ in range(2)]
    cycles += [Cycle(pd=True)]
    # CLK reaches the sequencer from cycle 4, once PD is low. The reset
    # synchroniser releases after cycle 5 and the wake count starts at cycle 7,
    # so READY rises at cycle 18 and admits the first access at cycle 19.
    cycles += [Cycle() for _ in range(WAKE_CYCLES + 4)]
    return cycles


def pattern_sequence():
    memory = [0] * WORDS
    cycles = power_up()
    cycles[-1].checks.append(("no_flags", "wake"))

    for phase in (checkerboard, lambda word: inverse(checkerboard(word))):
        for word in range(WORDS):
            memory[word] = phase(word)
            cycles.append(Cycle(write=True, address=word, data=memory[word]))
            if word % 8 == 7:
                cycles.append(Cycle())
        for word in range(WORDS):
            cycles.append(Cycle(read=True, address=word, expect=memory[word]))
            if word % 8 == 7:
                cycles.append(Cycle())
    cycles.append(Cycle())
    cycles[-1].checks.append(("no_flags", "pattern"))

    # strike on a holding cell, then read the flipped word back
    word, bit = 5, 3
    stored = (memory[word] >> bit) & 1
    cycles.append(Cycle(strike=(word, bit, stored, 50e-15)))
    cycles += [Cycle() for _ in range(5)]
    cycles[-1].checks.append(("flag_set", bit))
    memory[word] ^= 1 << bit
    cycles.append(Cycle(read=True, address=word, expect=memory[word]))
    cycles.append(Cycle(eclr=1 << bit))
    cycles += [Cycle() for _ in range(3)]
    cycles[-1].checks.append(("no_flags", "after clear"))
    return cycles


def power_sequence():
    """Kept short, because the kit-cell sequencer is slow to simulate."""
    cycles = power_up()
    for word in range(2):
        cycles.append(Cycle(write=True, address=word, data=checkerboard(word)))
    start = len(cycles)
    for index in range(6):
        word = index % 2
        if index % 2:
            cycles.append(Cycle(write=True, address=word, data=inverse(checkerboard(word))))
        else:
            cycles.append(Cycle(read=True, address=word))
    cycles[start].checks.append(("power_from", "active"))
    cycles[-1].checks.append(("power_to", "active"))
    cycles += [Cycle(pd=True) for _ in range(6)]
    cycles[-4].checks.append(("power_from", "pd"))
    cycles[-1].checks.append(("power_to", "pd"))
    return cycles


def wake_sequence():
    cycles = power_up()
    word, other = 9, 6
    cycles.append(Cycle(write=True, address=word, data=checkerboard(word)))
    cycles.append(Cycle(write=True, address=other, data=inverse(checkerboard(word))))
    cycles.append(Cycle(read=True, address=other, expect=inverse(checkerboard(word))))
    cycles += [Cycle(pd=True) for _ in range(4)]
    cycles[-1].checks.append(("wake_edge", None))
    # a read is requested on every edge; the first one after READY counts
    for _ in range(WAKE_CYCLES + 4):
        cycles.append(Cycle(read=True, address=word))
    cycles[-1].checks.append(("wake_data", checkerboard(word)))
    cycles += [Cycle() for _ in range(6)]
    cycles[-1].checks.append(("no_flags", "wake"))
    return cycles


def idle_sequence(idle_ns=2000.0):
    cycles = power_up()
    # four words put both values in every column; the others hold power-up data
    for word in range(4):
        cycles.append(Cycle(write=True, address=word, data=checkerboard(word)))
    cycles.append(Cycle())
    cycles[-1].checks.append(("no_flags", "before idle"))
    cycles += [Cycle() for _ in range(int(idle_ns / PERIOD_NS))]
    cycles[-1].checks.append(("no_flags", "idle"))
    return cycles


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------


class Wave:
    """A PWL waveform built from level changes with 100 ps edges."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def set(self, time_ns, level):
        last_time, last_level = self.points[-1]
        if level == last_level:
            return
        start = max(time_ns, last_time + 1e-3)
        self.points.append((start, last_level))
        self.points.append((start + EDGE_NS, level))

    def pwl(self, supply):
        words = []
        for time_ns, level in self.points:
            words.append(f"{time_ns:.3f}n {supply if level else '0'}")
        return " ".join(words)


def stimulus(cycles):
    """PWL waves for every macro input; inputs change half a period early."""
    for cycle in cycles:
        if not 0 <= cycle.address < WORDS or not 0 <= cycle.data < 1 << BITS:
            raise ValueError(f"cycle out of range: {cycle}")
        if cycle.read and cycle.write:
            raise ValueError(f"cycle both reads and writes: {cycle}")
    waves = {"CLK": Wave(0), "RSTN": Wave(0), "PD": Wave(1), "CEN": Wave(1), "WEN": Wave(1)}
    waves |= {f"A{bit}": Wave(0) for bit in range(4)}
    waves |= {f"D{bit}": Wave(0) for bit in range(BITS)}
    waves |= {f"ECLR{bit}": Wave(0) for bit in range(BITS)}

    for index, cycle in enumerate(cycles):
        edge = rise_ns(index)
        setup = edge - PERIOD_NS / 2
        waves["CLK"].set(edge, 1)
        waves["CLK"].set(edge + PERIOD_NS / 2, 0)
        # PD and RSTN move only while CLK is high
        waves["PD"].set(edge + 2.0, int(cycle.pd))
        waves["RSTN"].set(edge + 2.0, int(cycle.rstn))
        access = cycle.read or cycle.write
        waves["CEN"].set(setup, int(not access))
        waves["WEN"].set(setup, int(not cycle.write))
        if access:
            for bit in range(4):
                waves[f"A{bit}"].set(setup, (cycle.address >> bit) & 1)
        if cycle.write:
            for bit in range(BITS):
                waves[f"D{bit}"].set(setup, (cycle.data >> bit) & 1)
        for bit in range(BITS):
            waves[f"ECLR{bit}"].set(setup, (cycle.eclr >> bit) & 1)
    return waves


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

MACRO_PINS = (["CLK", "RSTN", "CEN", "WEN"] + [f"A{bit}" for bit in range(4)]
              + [f"D{bit}" for bit in range(BITS)] + [f"Q{bit}" for bit in range(BITS)]
              + ["PD", "READY"] + [f"ERR{bit}" for bit in range(BITS)]
              + [f"ECLR{bit}" for bit in range(BITS)] + ["VDD", "VSS"])


def wrap(words, first):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > 78:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return lines


def supply_ramp(ramp_ns):
    """A linear ramp from zero to the supply, with a point every RAMP_STEP_NS."""
    steps = round(ramp_ns / RAMP_STEP_NS)
    points = ["0 0"] + [f"{ramp_ns * step / steps:.1f}n {{{step / steps:.3f}*vdd}}"
                        for step in range(1, steps + 1)]
    return " ".join(points)


def netlist(waves, sequencer, options, ramp_ns):
    lines = ["* ----------------------------------------------------------------------------",
             "* Macro, supplies and loads",
             "* ----------------------------------------------------------------------------",
             "* KLU: the sparse solver stalls on the kit cells at the first edges",
             ".option klu"]
    lines += options
    lines += [
             ".include $ROOT/spice/column.spice",
             ".include $ROOT/spice/sram16x16.spice",
             f".include {sequencer}",
             "",
             "* the macro alone is measured; stimulus and load buffers have their own supply",
             "* Both supplies ramp up with RSTN low, as at power-up, so every latch starts",
             "* from a state it can really reach. The ramp carries a breakpoint every",
             "* 100 ps: at reltol 1e-3 one step of 350 ps across the threshold region,",
             "* where every device turns on at once, ends in 'timestep too small'."]
    ramp = supply_ramp(ramp_ns).split(" ")
    for source in ("VDD    vdd    0", "VBENCH vbench 0"):
        lines += wrap(ramp, f"{source} PWL(")
        lines[-1] += " )"
    lines += [""]
    pins = [name.lower() if name not in ("VDD", "VSS") else {"VDD": "vdd", "VSS": "0"}[name]
            for name in MACRO_PINS]
    lines += wrap(pins + ["sram16x16"], "XDUT")
    lines += ["", "* Q loads: a kit buffer input plus 10 fF"]
    for bit in range(BITS):
        lines.append(f"XQLOAD{bit:<3} qload{bit:<3} q{bit:<3} vbench 0 sg13g2_buf_1")
        lines.append(f"CQLOAD{bit:<3} q{bit:<3} 0 10f")
    lines += ["", "* ----------------------------------------------------------------------------",
              "* Stimuli through kit buffers, 100 ps edges",
              "* ----------------------------------------------------------------------------"]
    for name, wave in waves.items():
        node = name.lower()
        lines += wrap(wave.pwl("{vdd}").split(" "), f"V{name:<6} {node}_src 0 PWL(")
        lines[-1] += " )"
        lines.append(f"XB{name:<6} {node} {node}_src vbench 0 sg13g2_buf_1")
    return lines


def strike_current(charge, time_ps):
    """Double-exponential strike current, tau_a 200 ps and tau_b 50 ps."""
    tau_a, tau_b = 200e-12, 50e-12
    time = time_ps * 1e-12
    return charge / (tau_a - tau_b) * (math.exp(-time / tau_a) - math.exp(-time / tau_b))


def strike_source(cycles):
    """A PWL current, so that every sample is a breakpoint of the solver."""
    lines = []
    for index, cycle in enumerate(cycles):
        if not cycle.strike:
            continue
        word, bit, stored, charge = cycle.strike
        start_ps = (rise_ns(index) + 3.0) * 1e3
        node = f"xdut.xcol{bit}.xc{word}.q"
        # a node at 1 loses charge to the substrate, a node at 0 gains it from the well
        plus, minus = (node, "0") if stored else ("vdd", node)
        points = [f"{start_ps - 1:.0f}p 0"]
        for time_ps in range(0, STRIKE_SPAN_PS + 1, STRIKE_STEP_PS):
            points.append(f"{start_ps + time_ps:.0f}p {strike_current(charge, time_ps):.4e}")
        points.append(f"{start_ps + STRIKE_SPAN_PS + STRIKE_STEP_PS:.0f}p 0")
        lines += ["* ----------------------------------------------------------------------------",
                  f"* Strike, {charge * 1e15:.0f} fC on word {word} bit {bit} storing {stored}",
                  "* ----------------------------------------------------------------------------"]
        lines += wrap(points, f"ISTRIKE {plus} {minus} PWL(")
        lines[-1] += " )"
    return lines


def performed_reads(cycles):
    """Read cycles that the macro carries out.

    READY stays low while PD is high and for at least WAKE_CYCLES edges after
    its release, and CE is gated by READY, so earlier read requests never fire
    the sense amplifiers.
    """
    refused_to = -1
    reads = []
    for index, cycle in enumerate(cycles):
        if cycle.pd:
            refused_to = index + WAKE_CYCLES + 1
        elif cycle.read and index > refused_to:
            reads.append(index)
    return reads


def sense_windows(cycles):
    return [(rise_ns(index) + SENSE_FROM_NS, rise_ns(index) + SENSE_TO_NS)
            for index in performed_reads(cycles)]


def step_clamp(cycles):
    """Two capacitors driven in quadrature, switched on while the amplifiers resolve."""
    windows = sense_windows(cycles)
    if not windows:
        return []
    points = ["0 0"]
    for start, stop in windows:
        points += [f"{start - 0.02:.3f}n 0", f"{start:.3f}n 1", f"{stop:.3f}n 1", f"{stop + 0.02:.3f}n 0"]
    lines = ["* ----------------------------------------------------------------------------",
             "* Step clamp",
             "* ----------------------------------------------------------------------------",
             "* At reltol 1e-3 the step control crosses the sense amplifiers' regeneration",
             "* in one step of up to 80 ps, and the Newton solve after it can diverge and",
             "* never recover ('timestep too small'). Two capacitors driven in quadrature",
             "* are switched on from 0.5 to 2.5 ns after each read edge, and their",
             "* truncation error holds the step there under 25 ps. A breakpoint grid did",
             "* the same at four time points a breakpoint.",
             f".param clampfreq={CLAMP_GHZ}e9"]
    lines += wrap(points, "VENV env 0 PWL(")
    lines[-1] += " )"
    lines += ["BCLS cls 0 V=1+0.1*v(env)*sin(6.283185307*clampfreq*time)",
              "BCLC clc 0 V=1+0.1*v(env)*cos(6.283185307*clampfreq*time)",
              "CCLS cls 0 1p",
              "CCLC clc 0 1p"]
    return lines


def step_report(cycles):
    """The longest step inside the clamp windows, printed beside the figures."""
    count = len(performed_reads(cycles))
    if not count:
        return []
    return ["let points = length(time)",
            "let step_end = time[1,points-1]",
            "let step = step_end - time[0,points-2]",
            "let clamped = v(env)[1,points-1] gt 0.5",
            "let longest_ps = vecmax(step*clamped)*1e12",
            f"echo \"steps reads={count} longest_ps=$&longest_ps\""]


def measures(cycles, name):
    """Measures and the figures that the bench prints."""
    meas, errors, false_flags, figures = [], [], [], []
    saves = {"v(ready)", "v(vdd)"} | {f"v(q{bit})" for bit in range(BITS)} | {f"v(err{bit})" for bit in range(BITS)}
    power = {}
    for index, cycle in enumerate(cycles):
        edge = rise_ns(index)
        if cycle.expect is not None:
            at = edge + 8.0
            terms = []
            for bit in range(BITS):
                vector = f"q_{index}_{bit}"
                meas.append(f"meas tran {vector} find v(q{bit}) at={at:.3f}n")
                level = (cycle.expect >> bit) & 1
                terms.append(f"({vector} {'lt' if level else 'gt'} half)")
            errors.append(f"let word_{index} = ({' + '.join(terms[:8])})")
            errors.append(f"let word_{index} = word_{index} + ({' + '.join(terms[8:])})")
            errors.append(f"let errors = errors + (word_{index} gt 0)")
        for kind, value in cycle.checks:
            at = edge + 8.0
            if kind == "no_flags":
                for bit in range(BITS):
                    vector = f"err_{index}_{bit}"
                    meas.append(f"meas tran {vector} find v(err{bit}) at={at:.3f}n")
                    false_flags.append(f"let false_flags = false_flags + ({vector} gt half)")
            elif kind == "flag_set":
                vector = f"err_{index}_{value}"
                meas.append(f"meas tran {vector} find v(err{value}) at={at:.3f}n")
                errors.append(f"let errors = errors + ({vector} lt half)")
            elif kind == "power_from":
                power[value] = [edge]
            elif kind == "power_to":
                power[value].append(edge)
            elif kind == "wake_edge":
                # PD falls while CLK is high in the next cycle; the edge after that wakes
                figures.append(("wake_edge", edge + 2 * PERIOD_NS))
            elif kind == "wake_data":
                figures.append(("wake_data", value))
    return meas, errors, false_flags, saves, power, figures


def deck(name, title, cycles, sequencer, options=(), ramp_ns=RAMP_NS):
    waves = stimulus(cycles)
    meas, errors, false_flags, saves, power, figures = measures(cycles, name)
    stop = rise_ns(len(cycles))
    lines = [f"* {title}",
             "* Generated by benches/make_decks.py from its cycle list; edit that, not this.",
             ""]
    lines += netlist(waves, sequencer, list(options), ramp_ns)
    lines += [""] + strike_source(cycles)
    lines += [""] + step_clamp(cycles)
    lines += ["", ".control", "set num_threads=1",
              "* XSPICE cuts trtol to 1 when A devices are present; keep the analog default",
              "set xtrtol=7"]
    if performed_reads(cycles):
        saves.add("v(env)")
    lines += wrap(sorted(saves) + (["i(vdd)"] if power else []), "save")
    # quiet stretches may take 1 ns steps; the strike PWL sets its own breakpoints
    lines += [f"tran 100p {stop:.1f}n 0 1n", ""]
    lines += meas
    lines += ["", "let vdd = vecmax(v(vdd))", "let half = vdd / 2", "let errors = 0", "let false_flags = 0"]
    lines += errors + false_flags
    lines += step_report(cycles)
    if name == "pattern":
        lines += ["echo \"errors = $&errors\"", "echo \"false_flags = $&false_flags\""]
    if name in ("wake", "idle"):
        lines += ["echo \"false_flags = $&false_flags\""]
    if name == "wake":
        edge = dict(figures)["wake_edge"]
        data = dict(figures)["wake_data"]
        # the first read after READY turns every Q bit from the other word's value
        bit = 0
        level = (data >> bit) & 1
        lines += [f"meas tran q_valid when v(q{bit})=$&half {'rise' if level else 'fall'}=1 from={edge:.3f}n",
                  f"let wake_ns = (q_valid - {edge:.3f}e-9) * 1e9",
                  "echo \"wake_ns = $&wake_ns\""]
    for label, (start, end) in power.items():
        lines += [f"meas tran i_{label} avg i(vdd) from={start:.3f}n to={end:.3f}n"]
    if "active" in power:
        lines += ["let active_uw = -i_active * vdd * 1e6", "echo \"active_uw = $&active_uw\""]
    if "pd" in power:
        lines += ["let pd_ua = -i_pd * 1e6", "echo \"pd_ua = $&pd_ua\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=Path(__file__).parent, type=Path)
    args = parser.parse_args()
    # Decks that judge levels and counts run at reltol 1e-3, which reads the
    # same levels in well under half the time; the configuration's 1e-4 stays
    # for the benches that measure an analog figure.
    function = ["* levels and counts only: a looser reltol reads the same levels",
                ".option reltol=1e-3"]
    supply = ["* average supply current at reltol 1e-3, because 1e-4 is far too slow here",
              ".option reltol=1e-3"]
    cosim = "$ROOT/spice/sequencer_cosim.spice"
    cells = "$ROOT/build/logic/sequencer_cells.spice"
    # The kit-cell sequencer adds 124 registers that all resolve as the supply
    # crosses the transistor threshold, so its deck ramps over 20 ns. The ramp
    # still ends with RSTN low.
    benches = {
        "pattern": ("pattern bench: checkerboard and inverse, then a strike", pattern_sequence(),
                    cosim, function, RAMP_NS),
        "power": ("power bench: alternating reads and writes, then power-down", power_sequence(),
                  cells, supply, CELLS_RAMP_NS),
        "wake": ("wake bench: power-down release to first valid read", wake_sequence(),
                 cosim, function, RAMP_NS),
        "idle": ("idle bench: 2 us hold with the sensors armed", idle_sequence(),
                 cosim, function, RAMP_NS),
    }
    for name, (title, cycles, sequencer, options, ramp_ns) in benches.items():
        text = deck(name, title, cycles, sequencer, options, ramp_ns)
        (args.out / f"{name}.sp").write_text(text)


if __name__ == "__main__":
    main()
