# ============================================================================
# test_make_decks.py     known answers for the whole-macro deck writer
# ============================================================================
import importlib.util
import math
import re
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "make_decks", Path(__file__).resolve().parents[1] / "benches" / "make_decks.py")
decks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(decks)


def test_checkerboard_alternates_by_word_and_bit():
    assert decks.checkerboard(0) == 0xAAAA
    assert decks.checkerboard(1) == 0x5555
    assert decks.inverse(0xAAAA) == 0x5555


def test_strike_current_carries_its_charge():
    charge = 50e-15
    step = 1e-12
    total = sum(decks.strike_current(charge, time_ps) * step for time_ps in range(0, 4000))
    assert total == pytest.approx(charge, rel=0.01)


def test_strike_current_peaks_after_start():
    samples = [decks.strike_current(1e-15, time_ps) for time_ps in range(0, 1000, 10)]
    peak = samples.index(max(samples)) * 10
    # peak of the double exponential at ln(ta/tb) * ta * tb / (ta - tb)
    assert peak == pytest.approx(math.log(4) * 200 * 50 / 150, abs=10)
    assert samples[0] == 0


def test_strike_polarity_follows_stored_value():
    one = decks.Cycle(strike=(5, 3, 1, 10e-15))
    zero = decks.Cycle(strike=(5, 3, 0, 10e-15))
    assert "ISTRIKE xdut.xcol3.xc5.q 0 PWL(" in "\n".join(decks.strike_source([one]))
    assert "ISTRIKE vdd xdut.xcol3.xc5.q PWL(" in "\n".join(decks.strike_source([zero]))


def test_wave_edges_are_100_ps_and_ordered():
    wave = decks.Wave(0)
    wave.set(5.0, 1)
    wave.set(6.0, 1)
    wave.set(10.0, 0)
    assert wave.points == [(0.0, 0), (5.0, 0), (5.1, 1), (10.0, 1), (10.1, 0)]


def test_read_error_terms_count_the_wrong_level():
    cycles = [decks.Cycle(read=True, address=2, expect=0x0001)]
    meas, errors, *_ = decks.measures(cycles, "pattern")
    text = "\n".join(errors)
    assert "(q_0_0 lt half)" in text
    assert "(q_0_1 gt half)" in text
    assert len([line for line in meas if line.startswith("meas tran q_0_")]) == decks.BITS


def test_read_sample_falls_inside_its_cycle():
    cycles = [decks.Cycle(), decks.Cycle(read=True, address=1, expect=1)]
    meas, *_ = decks.measures(cycles, "pattern")
    times = {float(re.search(r"at=([0-9.]+)n", line).group(1)) for line in meas}
    assert times == {decks.rise_ns(1) + 8.0}


def test_first_access_waits_for_ready():
    # CLK passes the clock entry from cycle 4, two edges release the reset
    # synchroniser, one more the wake domain, then twelve wake counts raise
    # READY at cycle 18; the READY latch lets the edge after that through.
    assert len(decks.power_up()) == 4 + 2 + 1 + decks.WAKE_CYCLES
    assert all(cycle.pd for cycle in decks.power_up()[:3])


def test_supply_ramp_is_linear_with_a_point_every_step():
    points = decks.supply_ramp(2.0).split(" ")
    times = [float(word.rstrip("n")) for word in points[0::2]]
    levels = points[1::2]
    assert times[0] == 0 and times[-1] == 2.0
    assert len(times) == round(2.0 / decks.RAMP_STEP_NS) + 1
    assert levels[0] == "0" and levels[-1] == "{1.000*vdd}"
    assert levels[10] == "{0.500*vdd}"


def test_power_deck_ramps_slowly_at_reltol_1e3():
    text = (Path(decks.__file__).parent / "power.sp").read_text()
    words = " ".join(line.lstrip("+") for line in text.splitlines()
                     if line.startswith("VDD ") or line.startswith("+ ")).split()
    assert f"{decks.CELLS_RAMP_NS:.1f}n" in words
    assert ".option reltol=1e-3" in text
    assert decks.CELLS_RAMP_NS < decks.rise_ns(2) + 2.0


def test_out_of_range_cycle_is_refused():
    with pytest.raises(ValueError):
        decks.stimulus([decks.Cycle(write=True, address=16)])
    with pytest.raises(ValueError):
        decks.stimulus([decks.Cycle(read=True, write=True)])


def test_committed_decks_match_the_writer(tmp_path):
    decks_dir = Path(decks.__file__).parent
    import sys
    saved = sys.argv
    sys.argv = ["make_decks.py", "--out", str(tmp_path)]
    try:
        decks.main()
    finally:
        sys.argv = saved
    for name in ("pattern", "power", "wake", "idle"):
        assert (tmp_path / f"{name}.sp").read_text() == (decks_dir / f"{name}.sp").read_text()


def test_reads_before_ready_get_no_clamp_window():
    cycles = decks.wake_sequence()
    reads = decks.performed_reads(cycles)
    last_pd = max(index for index, cycle in enumerate(cycles) if cycle.pd)
    assert reads[0] < last_pd
    assert all(index > last_pd + decks.WAKE_CYCLES + 1 for index in reads[1:])
    requested = [index for index, cycle in enumerate(cycles) if cycle.read]
    assert len(requested) == decks.WAKE_CYCLES + 5
    assert len(reads) == 4


def test_every_pattern_read_is_clamped():
    cycles = decks.pattern_sequence()
    requested = [index for index, cycle in enumerate(cycles) if cycle.read]
    assert decks.performed_reads(cycles) == requested
    windows = decks.sense_windows(cycles)
    assert windows[0] == (decks.rise_ns(requested[0]) + decks.SENSE_FROM_NS,
                          decks.rise_ns(requested[0]) + decks.SENSE_TO_NS)


def test_clamp_envelope_is_off_between_windows():
    cycles = decks.pattern_sequence()
    lines = decks.step_clamp(cycles)
    source = " ".join(line.lstrip("+") for line in lines if line.startswith(("VENV", "+")))
    words = source.split("PWL(")[1].rstrip(" )").split()
    levels = words[1::2]
    assert levels[0] == "0"
    assert levels[1:] == ["0", "1", "1", "0"] * len(decks.sense_windows(cycles))
    assert not any(line.startswith("VGRID") for line in lines)


def test_decks_without_reads_carry_no_clamp():
    assert decks.step_clamp(decks.idle_sequence()) == []
    assert "v(env)" not in decks.deck("idle", "idle", decks.idle_sequence(), "seq.spice")


def test_longest_clamped_step_is_printed():
    text = (Path(decks.__file__).parent / "pattern.sp").read_text()
    assert "v(env)" in text.split("\ntran ")[0].split("\nsave ")[1]
    assert 'echo "steps reads=33 longest_ps=$&longest_ps"' in text
