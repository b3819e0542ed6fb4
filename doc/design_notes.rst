=====================
sram16x16 design notes
=====================

Each design failure met while the macro was built is recorded here with its
cause and its fix. Figures name the bench and corner that showed them.

1 Access path
=============

1.1 SNM search caught the curve tails
-------------------------------------
A largest-square search over the whole butterfly found the clamped tails of
the two curves crossing again and reported 492.79 mV at three corners. Each
lobe is now searched on its own side of the rotated axis.

1.2 Delay chain lost the predecoder
-----------------------------------
A long-channel delay chain tracked the predecoder poorly, and at slow_cold the
delayed clock rose before the predecoded address had settled. The chain is now
eight minimum-length inverters with gate loads.

1.3 Slow wordline enable
------------------------
A weak NAND3 into a two-stack NOR took 0.4 ns to drive the WLEN load at
slow_cold. It was replaced by a NAND2 of the replica wordline and the sense
enable into a 3 um inverter.

1.4 Slow output latch
---------------------
A NAND latch and an inverter after the sense amplifier cost 0.54 ns at
slow_cold. Q is now driven from the latch nodes through one inverter on the
low side, with a weak keeper.

1.5 Runt wordline in an idle cycle
----------------------------------
In an idle cycle after an access, CE falling raced the delayed clock rising,
with 82 ps of margin at fast_hot. The longer delay chain of 1.2 raised the
margin to 135 ps.

1.6 Register state at the operating point
-----------------------------------------
An .ic on the master nodes of the input registers fought the input buffer at
the operating point and left CEN at 0.92 V. Only the slave nodes are set now.

1.7 mc bitline too light
------------------------
The mc slice first loaded its bitline with two cells only, which gave a
690 mV split against about 460 mV in the full column. The junction and
leakage load of the other fourteen cells was added to the slice.

1.8 Measure threshold from the wrong node
-----------------------------------------
Taking the 50% level from the peak of SAE would have let a write check pass
when SAE never fired. The threshold now comes from the supply.

2 Simulation
============

2.1 Sparse solver stalls on the kit cells
-----------------------------------------
The whole macro stopped with "timestep too small" at the internal node of the
kit OR gate at the clock entry, within the first 3 ns, with the sparse solver
at reltol 1e-4 and with KLU at reltol 1e-3. KLU at reltol 1e-4 runs through,
so every whole-macro deck sets KLU.

2.2 XSPICE forces small time steps
----------------------------------
With d_cosim in the deck, ngspice cuts trtol to 1, which made the pattern run
about 1.6 times slower than needed. The decks set xtrtol back to 7.

2.3 Mid-rail start of the co-simulated sequencer
------------------------------------------------
With the supplies on from time zero, the operating point saw the sequencer
outputs at their unknown level, mid-rail, and the run stopped with "timestep
too small" near 1.1 ns while the reference and latches resolved. The
whole-macro decks now ramp both supplies from zero in 2 ns with RSTN low, as
at power-up, and the runs went through.

2.4 Whole-macro decks too slow for CI
-------------------------------------
Each time step of the whole macro costs about 0.2 s, because every one of
about 5,000 PSP devices is evaluated. Steps are few in quiet stretches (the
decks allow 1 ns), but the pattern deck at typical used over 56 CPU minutes
without finishing, the wake deck over 18 and the idle and power decks over 15.
The decks keep their sequences for now and stand in the pending list with CI
limits of 25 and 10 minutes. The fix is a shorter sequence, or a split of the
pattern into runs of one phase each.

3 Sequencer
===========

3.1 Clock tree took the clock gate for a macro
----------------------------------------------
The tree builder balanced every free-running register against the subtree
behind the capture clock gate, which gave 0.9 ns of latency and a BYP arrival
0.53 ns late. The tree is now built with no insertion delay and no buffer
derate, from a buf_16 root through buf_8 buffers.

3.2 Setup repair removed the hold buffers
-----------------------------------------
Setup repair after global routing removed the buffers on the ECLR paths and
left hold at -0.06 ns. Buffer removal is now skipped.

3.3 Hold repair blocked by its setup guard
------------------------------------------
The stock hold repair added nothing, because its setup guard refused paths
that had 0.6 ns of setup slack. A post-route script repairs hold with setup
violations allowed, and the slow delay cells (dlygate4sd2, dlygate4sd3) are
kept out, because one of them cost CEN 0.43 ns of setup.

3.4 Hold margin over the buffer limit
-------------------------------------
A hold margin of 0.15 ns stopped the flow at its maximum buffer count
(RSZ-0060). The margin is 0.05 ns.

3.5 d_cosim vector order
------------------------
d_cosim packs each vector with its left index first, so the wrapper module
declares its vectors [0:15].

3.6 Icarus limits in the testbench
----------------------------------
Icarus loses the arguments of fork/join_none threads started in automatic
tasks, so every column has its own strike process. $isunknown on a variable
bit-select gave false results, so explicit !== tests are used. A reset driven
from a variable initialiser makes no edge at time 0, so the bench drives RSTN
from x to 0.

3.7 Sequencer power on kit cells
--------------------------------
The synthesised sequencer has 124 flip-flops. A kit flip-flop costs about
32 fJ a clock, so the 28 free-running ones (16 of them ERR) draw about 90 uW
before the clock buffers, and the whole sequencer drew 156 uW at typical in a
short kit-cell run, against a budget of 40 uW. This is still open.

4 Sensors and reference
=======================

4.1 Flag latch lost a set inside CLR
------------------------------------
A set-dominant latch with a level clear loses a set pulse that starts and ends
while CLR is still high, because the clear wins once the set has gone. CLR
now acts only on its rising edge.

4.2 Rails far from hold after the bypass opens
----------------------------------------------
The bleed alone needed tens of ns to bring a rail from the supply to its hold
point. Two capacitors from the local BYP node now step the rail and gate
toward hold, and a scaled copy of the input stage (same current densities)
speeds the loop without moving the hold point. A short pulse from the BYPB
edge, a hold detector that sees the rail far above hold, and a tripped SETN or
SETP turn the copy on. The rail was within 10 to 20 mV of hold 3 ns after the
bypass opened in a development bench; this was not rerun on the final
netlists.

4.3 Ground-side trip point too close to hold
--------------------------------------------
At fast_hot the ground-side sensor trips at rest on a share of the mismatch
samples, so trip_margin reads 0 there. The rest level at the trip inverter
leaves too little margin against mismatch. This is still open.

4.4 Slow supply-side response near the critical charge
------------------------------------------------------
At fs_hot two 7 fC flips, just above the critical charge, set their flag after
more than 5 ns. This is still open.

4.5 Stability bench without an operating point at slow_cold
-----------------------------------------------------------
The loop-gain bench finds no operating point at slow_cold, so that corner
gives no phase margin. This is still open.

4.6 Strike order in the bench
-----------------------------
A near-critical strike that flips nothing leaves the sensor tripped for tens
of ns, so a bench that landed the smallest charges first left flags high for
the next strike. The bench lands the charges largest first, one cell a strike,
and a flip that finds its flag already high counts as missed.

4.7 Trip bench without a DC solution
------------------------------------
A DC sweep does not converge with the bistable cells and the reference, so the
trip bench ramps the injected current slowly in a transient, which reads about
10% high. A 5 ns time step made the rail overshoot when the bypass opened and
gave a false trip; the step is now 1 ns.
