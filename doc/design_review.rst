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

3 Review of the first cut
=========================

The first cut was simulated by a reviewer who had no part in it, on clones
of the project, and twelve findings came back with the runs that showed them.
The table below gives each finding, the fix, the case that covers it and
whether that case passes. Status refers to the runs named in the README. R8,
the sequencer's power, belongs to the next stage of the work.

.. list-table::
   :header-rows: 1
   :widths: 4 28 30 38

   * - #
     - Failing case
     - Fix
     - Covered by, status
   * - R1
     - Whole-macro decks give no figure in CI.
     - Function decks set reltol 1e-3 in their own text. The sensor pair and
       flag latch shed devices from 140 to 49 a column (design notes 4.11).
     - CI wall time in the README. Function rows now have figures at every
       corner. Open: 73 minutes, over the 60 minute ceiling, and the power
       deck with the kit-cell sequencer needs more than its budget.
   * - R2
     - Strike runs void at slow_cold and fast_hot, and a flag still set
       from the previous strike.
     - Bench counts a flag high before a strike as a miss and prints the
       SETN and SETP release. Circuit: settle logic removed, whole-unit
       loads on SETN and SETP.
     - strike bench, which prints the SETN and SETP release after every
       strike. Bench part passes. Open: with the whole case list some flips
       still find the flag set by the strike before (design notes 4.20).
   * - R3
     - 7 fC flips flagged after 6.7 ns at fs_hot.
     - Short wide inverter input devices, so X need not swing far.
     - strike bench at fs_hot. Passes for the charge grid on a settled
       column (worst 4.29 ns on the rebuilt sensors).
   * - R4
     - Ground-side sensor trips at rest at fast_hot.
     - Copies held at the input's drain voltage by a cascode on the mirror
       gate (design notes 4.12). Mirror area unchanged.
     - trip bench, fast_hot. Open: 29 of 200 samples read under 10%, 22
       of them 0 because the supply-side sensor trips at rest (supply-side
       sigma 38 nA). A four times larger supply mirror met the margin but
       slowed the supply-side flags threefold, so it was set aside (design
       notes 4.17 to 4.19).
   * - R5
     - Trip bench reads a dead sensor as a pass.
     - DC sweep per sensor from a pinned hold, SETN and SETP apart, failing
       figure when a sensor never trips, leakage from the column's own cells
       (design notes 4.7).
     - trip bench. The bench passes its own checks on 200 samples (no void
       run).
   * - R6
     - Stability bench without an operating point at slow_cold.
     - Settle logic removed, so the operating point is found unpinned.
     - stability bench, 82.6 to 88.5 degrees at the five corners. Open: the
       run at the corner's largest column leakage. With 16 real cells as
       the load the AC operating point lands with every cell at mid-rail.
   * - R7
     - 300 fC missed 20 ns after the bypass opens at slow_cold, with a
       bias-dependent strike source.
     - Boost logic removed.
     - strike bench with the whole case list at every corner, and its bias
       class with the bias-dependent strike source (design notes 4.32).
       Open: 2 to 5 flips a corner are missed in the 10 ns after the bypass
       reopens, and the bias class misses 4 flips at typical and 11 at
       slow_cold.
   * - R8
     - Sequencer power at typical.
     - Next stage (gated clock for ERR and idle registers).
     - power bench. Open.
   * - R9
     - mc slice uses kit gates for the wordline driver.
     - The slice uses two of the decoder's own wordline drivers and both
       sensors with their bypass switches closed.
     - mc bench at slow_cold and fast_hot, 200 samples each.
   * - R10
     - hold SNM on rails set by bench sources.
     - A column with its sensors was tried outside the project. The
       butterfly's forcing current reached the shared rails and the figure
       came out above half the rail span.
     - Open (signoff/pending, hold-snm-sensors).
   * - R11
     - 100 ps step turns verdicts near the trip point.
     - Strike bench step of at most 10 ps after each strike.
     - strike bench. Every 5 ns window stepped at most 8.6 ps at the five
       corners, and with the step halved at typical all 184 verdicts held and
       no delay moved more than 0.093 ns (design notes 2.9). Passes.
   * - R12
     - Strikes in the first 10 ns after the bypass opens are flagged late or
       not at all.
     - Step capacitors kept, settle logic removed. The common-mode reference
       of the plan is not built yet.
     - strike cases 0.5 to 10 ns after the bypass reopens, every corner.
       Open: a 300 fC ground-side strike 1 to 3 ns after reopening that
       follows a supply-side 300 fC strike is missed at every corner.

4 Second review of the sensor plan
==================================

The revised plan for the settle window and the access edge was read by one
more reviewer. The table below gives each finding and its state in the
rebuilt sensors.

.. list-table::
   :header-rows: 1
   :widths: 4 28 30 38

   * - #
     - Failing case
     - Fix
     - Covered by, status
   * - 13
     - A flip just before an access edge is lost when the bypass closes.
     - Mirror gate held across the close by a switch between follower and
       mirror gate, for an access's high clock phase or the PD delay only
       (design notes 4.26).
     - strikes 6 to 0.1 ns before an access edge and before PD, every corner.
       See T9 of section 5.
   * - 14
     - A capacitive step alone cannot land the rail at hold at every corner.
     - Step for gain, common-mode reference for accuracy.
     - release-only runs set no flag at any corner. Open: the common-mode
       reference is not built.
   * - 15
     - The common-mode reference alone is too slow at slow_cold.
     - Step and reference together.
     - Open, as 14.
   * - 16
     - The rail-charge threshold is too high at fast_hot with a 250 nA trip.
     - Trip point near twice the leakage. The supply side trips 92 to 174 nA
       over hold at fast_hot (eight samples).
     - Open: the threshold sum is not printed yet.
   * - 17
     - Sub-critical strikes in three neighbours lift the common-mode mean.
     - Clamped share of the common-mode line.
     - Open, with the common-mode reference.

5 Review of the rebuilt sensors and the drawn column
====================================================

The rebuilt sensors and the drawn column were simulated by a reviewer who had
no part in them, on clones of the project, with cases that the benches had
not been tuned on. The table below gives each finding, the fix, the case that
covers it and whether that case passes. Status refers to the runs named in
the README.

.. list-table::
   :header-rows: 1
   :widths: 4 28 30 38

   * - #
     - Failing case
     - Fix
     - Covered by, status
   * - T1
     - Every p-diffusion strike on QB injected nothing, because an equality
       test in a B-source reads 0 for 3, 6 and 7 in ngspice 45.
     - Mode tests written as abs(ms-k) < 0.5. The strike bench integrates
       every source over its window and withholds its figures when one
       delivers other than its charge within 1% (design notes 4.24).
     - strike bench, every run. Passes: no source was named in any run.
   * - T2
     - A flip 2 to 15 ns after the clear that follows a 300 fC strike is
       missed, because the strike pumps the other rail past its supply.
     - The column closes its own bypass for about 3 ns when its FLAG rises
       (design notes 4.30).
     - strike bench, paired cases 2, 5, 15 and 40 ns after the clear, every
       corner. Open: the paired cases miss 1, 4, 0, 4 and 3 flips at typical,
       slow_cold, fast_hot, sf_cold and fs_hot (`signoff sim`, strike,
       five corners, at "Fallback: the access bypass stays closed to the
       next edge"), ground-side flips while the ground rail settles after
       the column's own bypass pulse.
   * - T3
     - Late sets after non-flipping strikes survive a clear.
     - Project row strike_stuck_flags.
     - strike bench, every corner. Open: 9 stuck flags at sf_cold, none at
       the other corners, in the same runs. Most are new sets by the bypass
       opening after the clear, since the supply-side sensor rests 6 nA from
       its trip there; the two changes tried lost flips (design notes 4.33).
   * - T4
     - The drawn column does not tile.
     - Column at the bit cell's pitch (plan section 8).
     - Open. A tile 4.625 um wide passed DRC and LVS with a pair and three
       columns, but its sizes set false flags at slow_cold and its
       extraction missed most grid flips, so it is not merged (design notes
       5.1, signoff/pending, column-layout).
   * - T5
     - Strike and access rows run on estimated wire loads.
     - The macro on the extracted column.
     - Open, as T4.
   * - T6
     - The layout script is a generic placer.
     - A placement script with fixed coordinates.
     - Open, as T4.
   * - T7
     - Sensor matching in the layout.
     - Interdigitated mirrors, unit bleed and sink, guard rings.
     - Open, as T4.
   * - T8
     - make rails prints 0 fF on an RC extraction.
     - A measurement that finds no rail capacitor fails.
     - layout/rail_cap.py sums the sub-nodes of a split net and exits with an
       error when a rail has no capacitor (tests/test_rail_cap.py). The
       figures against 70 fF wait for the tile of T4.
   * - T9
     - Strikes just before an access edge or PD are missed.
     - HOLD opens a switch between each sensor's follower and its mirror gate
       before the bypass moves, the bypass closes 0.54 ns or more after the
       edge and before the wordline, and ARM and PDREF follow a 5 to 8 ns PD
       delay (design notes 4.26 to 4.28).
     - strike bench, 6 to 0.1 ns before an access edge and before PD, every
       corner. Open: flips before an access edge are missed 8, 3, 16, 7 and 8
       times and before PD 7, 1, 16, 2 and 8 times at the five corners in
       the same runs. Of the 145 misses of all classes, 134 are ground-side
       flips (README section 2 says where they fall).
   * - T10
     - Second flips before the first clear count as missed.
     - The flagged rule of the plan's section 7 (design notes 4.24).
     - strike bench, pairs 20 and 40 ns after a 300 fC strike. Passes at fast_hot. The pair 40 ns after its first lands between
       capture and clear and is missed once at typical, sf_cold and
       fs_hot in the same runs.
   * - T11
     - With a 20 ns supply ramp every flag latch comes up set.
     - The latch clears on CLR's level while ARM is low (design notes 4.29).
     - powerup bench, ramps of 2 ns, 20 ns and 1 us, typical and slow_cold.
       Passes: no FLAG or ERR bit high at any ramp at typical and
       slow_cold (`signoff sim`, powerup, on the same commit).
   * - T12
     - CI took 73 minutes.
     - Step clamp over reads, mc at reltol 1e-3 (design notes 2.10).
     - CI wall time in the README. See the README for the wall time of the last clean-clone run.

6 Third review of the plan
==========================

The revised hold, the rules for watched strikes and the floorplan were read
by one more reviewer before they were built. The table below gives each
finding and its state.

.. list-table::
   :header-rows: 1
   :widths: 4 28 30 38

   * - #
     - Failing case
     - Fix
     - Covered by, status
   * - 18
     - A hold made from the bypass edge opens after the bypass has emptied
       the rail and kicked the gate.
     - HOLD rises from the registered CE and the bypass request follows it
       by four gate delays (0.26 to 0.36 ns, design notes 4.27).
     - strike bench, 6 to 0.1 ns before an access edge and before PD.
       Open, as T9. The hold closes the window in which the close used to
       kill a detection, but ground-side flips before the edge still miss
       while the ground rail settles.
   * - 19
     - A series hold switch adds a pole near the loop's crossover at
       slow_cold.
     - Transmission gate of about 2 kOhm against 20 to 50 fF of mirror gate,
       inside the loop that the stability bench opens.
     - stability bench, five corners: 81.5 to 87.9 degrees. Passes.
   * - 20
     - Guard zones at the bypass edges drop 1 ns of every idle cycle.
     - No guard zones. Every strike in an idle cycle or before PD is watched.
       The bypass closes 0.54 ns or more after the edge. It opens after the
       next edge, not at the falling edge, which set false flags at typical
       and the cold corners (design notes 4.31).
     - strike bench, 0 to 5 ns into the idle cycle and 6 to 0.1 ns before
       an access edge and PD. Open: the idle cases miss 7, 9, 11, 8 and 9 flips at the five
       corners in the runs of T2, because the bypass opens after the edge
       that starts the idle cycle.
   * - 21
     - ECLR after a rewrite erases a later flip.
     - The host clears ERR[i] before it scrubs column i.
     - Open: the datasheet and the logic bench case come with the next stage
       of the work.
   * - 22
     - The column at the bit cell's pitch does not fit the sensors.
     - Reshaped MIM and replica.
     - Open, as T4.

7 Reading of the documents against the circuit
===============================================

.. list-table::
   :header-rows: 1
   :widths: 4 28 30 38

   * - #
     - Failing case
     - Fix
     - Covered by, status
   * - D1
     - README lacked PD, wake and READY rules, showed an earlier netlist's
       power cells, and put slow_cold strike misses only after openings.
     - Rules stated, cells marked, strike text narrowed (design notes 6.1
       to 6.3).
     - Documents only; no bench run.
