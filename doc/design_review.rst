==========================
sram16x16 design review
==========================

1 Review of the plan
====================

The plan was reviewed before any design work by reviewers who had no part in
it and who were given only the requirements and the plan. They worked concrete
cases through it and reported only faults that they could show. Nothing was
simulated at that stage, so every figure in the failing cases is a hand
estimate. A second reading of the plan later added the cases of section 2.

The table below gives each finding, its severity, the fix taken into the plan
and the bench or case that covers it. The last column says whether that case
passes in the last sign-off run, which is named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 1
     - slow_cold, idle: a diode-connected sensor drops a threshold per rail
       and leaves the cells 0.15 to 0.4 V, so hold SNM and retention fail.
     - blocks hold SNM, strike, function
     - Level-shifted mirror input. A replica follower carrying the bleed
       drives the shared gate, so each rail drops 80 to 150 mV.
     - snm bench (hold_mv) and stability bench. Open: hold_mv is met only
       on rails set by bench sources, and the stability bench gives no figure
       at slow_cold.
   * - 2
     - typical, a strike 3 ns after the bypass opens: the rails need tens of
       ns to settle and the column is blind in every idle cycle near an
       access.
     - blocks strike_missed, function
     - A settle pulse inside each sensor brings its rail to the hold point
       when the bypass opens, and ARM is already high.
     - strike cases after the bypass opens and the pattern bench with idle
       gaps. Open: those strike cases are not built, and the pattern bench,
       idle gaps included, sets 15 flags at sf_cold (none at the other four
       corners).
   * - 3
     - 300 fC on a node storing 0: the ground sensor sees only the 1 to 3 fC
       of the flip, not Q.
     - blocks strike_missed
     - The sensor is budgeted against the smallest rail charge of any
       flipping strike.
     - strike bench prints the rail charge of each flip. Open: two flips
       are missed at fs_hot, and ten at slow_cold find the flag still set
       from the previous strike.
   * - 4
     - every corner, a strike just above the critical charge: 40 fF of rail
       capacitance cannot hold, because the storage nodes alone add 30 fF.
     - blocks strike_missed, strike_flag_delay
     - Rail capacitance at most 70 fF, rail-charge threshold at most half the
       smallest flip charge, flag delay budget 2.5 ns.
     - strike bench at five corners, on the schematic. Open, as in 3.
   * - 5
     - fast_hot, 200 samples: the trip point is the small difference of two
       mismatched currents, and a ratio of total trip current to leakage
       would pass a sensor that is stuck tripped.
     - blocks trip_margin, or hides false flags
     - The figure is the injected current at trip over the column leakage,
       and a tripped sensor reads 0.
     - trip bench, 200 samples at fast_hot. Open: 94 of the 200 samples
       trip at rest.
   * - 6
     - FLAG[3] arrives in the cycle of an ECLR for column 9: with clear over
       set, ERR[3] is lost and CLR[3] erases the latch.
     - blocks function, logic bench
     - ERR <= (ERR & ~ECLR) | new, and CLR only after ERR has captured the
       flag.
     - logic bench, ECLR before, in and after a new flag in two columns.
       Passes.
   * - 7
     - a strike 3 ns before an access edge: ARM fell and the bypass closed
       before the latch was set.
     - blocks strike_missed
     - BYP comes from the registered CE at the sampling edge, ARM stays high
       through accesses, a half-size dummy cancels the switch kick, and flag
       latches keep their state through power-down.
     - strikes 6 to 0 ns before an access edge. Open: not built.
   * - 8
     - power-down with the reference clamped: a start-up branch that stays on
       draws 5 to 10 uA, or a weak one takes 275 ns.
     - blocks power_down or reference_startup
     - PDREF holds the start-up off, the start-up kicks the core loop, and
       the bias nets hang on buffered branches outside the loop.
     - startup bench at five corners, met (198 ns at slow_cold). Power bench
       in power-down: open, no figure yet.
   * - 9
     - a 300 fC strike leaves the rail far past its hold point for tens of
       ns, so a second strike of the other polarity is missed.
     - blocks strike_missed
     - Clamps on the no-trip side, and a set-dominant flag latch gated by
       ARM.
     - paired strikes and a strike at CLR. Open: not built.
   * - 10
     - typical, power-down with CLK running: 22 clocked registers draw tens
       of uA, and kit flip-flops in the sequencer push active power past the
       limit.
     - blocks power_down, power_active
     - CLK enters through CLK OR PD, hand-written low-energy input
       registers, gated flag capture, and a power bench that runs the
       synthesised sequencer as kit cells.
     - power bench at typical. Open: no figure yet, and the kit-cell
       sequencer alone drew 156 uW.
   * - 11
     - CI: a whole-column mismatch bench takes over 1,200 CPU-minutes.
     - fails the CI time limit
     - Every bench has a CPU budget. mc is a two-cell slice with four
       accesses, snm and trip are DC.
     - Partly met: every whole-macro deck finishes within its CI limit (idle
       68, pattern 41 to 56, wake 16 to 19 CPU minutes with the machine
       loaded as in CI). CI's wall time is in the README, above the 30
       minute aim.
   * - 12
     - slow_cold read: one replica cell fires SAE late and misses the 2.5 ns
       stretch goal.
     - degrades the stretch row
     - Four replica cells.
     - access bench at slow_cold, met (1.69 ns).

2 Second reading of the plan
============================

Six more cases were found by reading the plan and the specification. Each was
checked against the design as built. The table below gives each case, the
resolution and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Case
     - Resolution
     - Covered by, status
   * - 1
     - The gated capture clock stops with synchroniser stages still at 1, so
       a later strike in the column is lost or an old one comes back.
     - Fixed. The capture clock runs until every flag, synchroniser stage
       and clear sequence is back at 0, and ERR is on the free clock.
     - logic bench, two strikes in one column with ECLR between them.
   * - 2
     - A strike just before an access edge is bypassed before its sensor has
       tripped, because the bypass closes about 0.3 ns after the edge.
     - Still open. The access timing is not changed in this cut.
     - strike bench case before an access edge; signoff/pending.
   * - 3
     - A rail that stops 30 mV from its hold point is worth more charge than
       the flip that must be caught.
     - Held. The settle error is budgeted as charge.
     - strike bench, strikes after the bypass opens.
   * - 4
     - Flag latches power up in either state and RSTN does not clear them,
       so the first wake reports upsets that did not happen.
     - Fixed. RSTN holds every CLR high and ARM low.
     - logic bench reset case with every flag high; pattern bench wake.
   * - 5
     - One ECLR erases a flag that arrived after the user read ERR.
     - Fixed. ECLR is a 16-bit port and each bit clears its own ERR bit.
     - logic bench, ECLR cases in two columns.
   * - 6
     - No bench checks that the real sequencer closes the bypass before the
       wordline rises.
     - Still open. Only the power bench runs the synthesised sequencer, at
       typical.
     - signoff/pending.
