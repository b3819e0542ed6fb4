======================
sram16x16 design notes
======================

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
so every whole-macro deck sets KLU. The named node is only the first one in
the matrix (2.7).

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
The macro flattens to 19,657 equations around 5,256 PSP devices, each with
three internal nodes, and nearly all of the run is device evaluation. A cycle
with the clock running and no access takes about 50 time points, because every
clock edge is followed by about 1 ns of 20 to 40 ps steps while the clock
buffer, the 22 input registers and the timing block switch, and an access
cycle takes 60 to 80 (typical, counted over the first 290 ns of the pattern
deck). The decks that judge levels and counts (pattern, wake, idle) therefore
set reltol 1e-3 in their own text, and the benches that measure analog
figures keep 1e-4. At typical, the first 250 ns of the pattern deck gave the
same ERR levels at both settings in 280 CPU seconds against 652 (Review of the
first cut, finding R1).

With eight whole-macro runs sharing the machine, each device evaluation is
slower than alone: the wake deck at typical took 17 CPU minutes against 9.5
alone, and the pattern deck at typical over 50 against 28.7. The CI limits of
the whole-macro benches are set from these loaded runs. The sensor pair and
flag latch are 2,240 of the 5,256 devices, so the sensor redesign that sheds
half of them is the remaining lever.

2.5 Supply ramp at reltol 1e-3
------------------------------
At slow_cold the pattern and wake decks stopped with "timestep too small" at
about 1 ns, during the 2 ns supply ramp. The step had grown to 345 ps while
every node followed the ramp, and the next step crossed the threshold region,
where all devices turn on at once. The ramp now carries a breakpoint every
100 ps, which bounds the step there, and the same 3 ns cut of the slow_cold
deck went through in 129 points.

2.6 Preamble cut too short
--------------------------
A preamble cut by two cycles put the first accesses at cycles 17 and 18, and
neither took effect: the wake deck read back all ones at slow_cold and all
zeros at fs_hot at cycle 19, from a word written at cycle 18. The count had
left out that CLK OR PD holds the sequencer's clock still while PD is high.
CLK reaches the sequencer from cycle 4, the reset synchroniser releases after
cycle 5 and the wake count starts at cycle 7, so READY rises at cycle 18 and
the first access is admitted at cycle 19. The preamble keeps its four spare
cycles.

2.7 Kit-cell sequencer runs stopped on NaN
------------------------------------------
At reltol 1e-3 the power deck stopped with "timestep too small" at the
internal node of the clock-entry OR gate. That node is only the first in the
matrix, and ngspice names the first node that fails its test: with the gate or
the sequencer moved to the top of the netlist, the named node moved with it
after the same 2,718 iterations. With ngdebug set, every node of the failing
iterate is NaN. The OSDI devices read their voltages from the last iterate, so
each retry at a shorter step is NaN again, down to 1.25e-21 s.

The NaN came where many registers switched together on a slow edge. The Yosys
netlist drove 96 clock pins from the capture clock gate, with 2.2 ns edges
against 0.15 ns on CLKI, and 131 reset pins from one flip-flop of the reset
synchroniser (0.63 pF against its 0.3 pF Liberty limit). With a 20 ns supply
ramp the run stopped at 106.7 ns, while the capture clock rose through
mid-rail. Nets over the Liberty's fanout limit of 8 now get a balanced tree of
kit buffers, clock nets with the root and tree buffers of the flow, and the
same run goes through. A 2 ns ramp still stopped at 1.02 ns with the trees,
because the 124 kit registers all resolve as the supply crosses the
threshold, so the power deck ramps over 20 ns, which ends before RSTN rises.

Run outside CI at typical, the deck then took 25 CPU minutes for 2,849 time
points and printed 315.2 uW active and 11.65 uA in power-down. Device
evaluation was 91% of the time, and the kit-cell sequencer holds 5,138 of the
9,878 transistors. The power-down current is over its 1 uA limit, and its
source has not been traced yet.

2.8 Pattern deck stopped at slow_cold after the sensor rebuild
--------------------------------------------------------------
In the clean-clone CI run on the rebuilt sensors the pattern deck at
slow_cold stopped at 747 ns with "timestep too small" (step 1.25e-21 s) at
the internal node of the clock-entry OR gate (a kit sg13g2_or2_2), the node
where the power deck also stopped at reltol 1e-3. A rerun of that deck with
every node saved from 738 ns showed nothing unusual at the gate. The stop
falls in a read, 1.7 ns after the clock edge, while all 16 sense amplifiers
regenerate and WLEN falls. The last accepted step took the amplifier nodes
from 0.98 V to 0.24 V in 76 ps, and every retry of the next step failed
down to 1e-21 s. At reltol 1e-3 the step control lets the regeneration pass
in one or two steps, the Newton solve after it diverges, and it does not
recover. The named node is only the first node that fails the convergence
test, and the OR gate's node stands early in the matrix.

The same deck with a breakpoint every 10 ps from 746.0 to 748.5 ns ran
through at slow_cold with errors 0 and false flags 0, and a rerun without
KLU was far too slow to judge. make_decks.py therefore gives every
whole-macro deck an unconnected PWL source with a breakpoint every 20 ps
from 0.5 to 2.5 ns after each read edge. With it the pattern deck ran
through at slow_cold (35 minutes) and typical (32 minutes) with errors 0 and
false flags 0 (signoff sim at commit "Solver grid over each read").
reltol stays at 1e-3, so the cost is about 2,400 extra time points a
pattern run. The power deck's stops with the kit-cell sequencer fall at
clock edges and in the supply ramp, and the grid does not cover them.

2.9 Strike bench step
---------------------
The strike bench must step at most 10 ps over the 5 ns after every strike.
ngspice keeps one maximum step for a whole transient, and a PWL breakpoint
every 10 ps costs about four time points each, because the step after a
breakpoint is cut to a tenth of the gap. On the 13 strikes of one grid mode
at typical, breakpoints over the 5 ns windows took 173 CPU seconds for 34,070
points, and a 10 ps maximum step over the whole run 222 s for 49,003 points.

The bench instead switches on two 1 pF capacitors, driven in quadrature by a
sine, over each window. Their truncation error bounds the step there, while
the rest of the run steps up to 1 ns. At 12 GHz the same 13 strikes took 69 s
with a longest window step of 8.6 ps, and at 16 GHz 6.5 ps. The deck runs the
clamp at 13 GHz and prints the longest step of every window beside its case.
These figures come from ngspice runs of the previous strike deck's first mode
with its control block changed, outside CI.

The deck of the typical run in 4.20 was run once more outside CI with the
clamp at 26 GHz, which halved the longest window step from 8.37 to 4.21 ps.
Every one of the 184 verdicts (156 strikes and 28 release-only runs) stayed
the same, missed stayed 9, and no flagged delay moved by more than 0.093 ns
(open_10 at 300 fC, 2.154 against 2.062 ns, which is also the worst flagged
flip). The run took 23.3 CPU minutes against 13.0.

The cases run as 28 short transients in one control block. Each run opens the
bypass at 10 ns with ARM, lands its cases and ends at a PD entry, so that each
carries one of the 28 PD cases. The four grid runs take one mode each. The
other runs hold the timing cases, with all cells storing 0 or 1 in turn, at
the grid's smallest flipping charge of each polarity (near-critical) and at
300 fC. The case list is given below.

.. list-table::
   :header-rows: 1

   * - Case
     - Strike
     - Charges
     - Strikes
   * - grid
     - 25 ns after the bypass opens, then every 60 ns
     - 1 to 300 fC, each node, each stored value
     - 52
   * - open
     - 0.5, 1, 2, 3, 5 and 10 ns after the bypass reopens after an access
     - near-critical and 300 fC, each polarity
     - 24
   * - edge
     - 6 to 0 ns before an access edge, in 1 ns steps
     - as open
     - 28
   * - pd
     - 6 to 0 ns before PD entry, in 1 ns steps
     - as open
     - 28
   * - paired
     - 300 fC, then the other polarity 20, 40, 60 and 100 ns later
     - 10 fC, or the near-critical charge where that is larger
     - 16
   * - clear
     - on the CLR edge that clears a near-critical strike of the other
       polarity
     - as open
     - 8
   * - release only
     - none; the bypass opens at 10 ns, and closes and reopens twice more in
       the grid runs
     - none
     - 28 runs

CLR follows each strike as the sequencer drives it for a flag due 2.5 ns after
the strike. The capture clock starts two edges after the free-running detect
first sees FLAG, and FLAG then passes two more stages, so CLR rises at the
fifth edge from the first one after the flag, 42.5 to 52.5 ns after the
strike, and stays high for one cycle. An Icarus run of the sequencer gave a
flag at 212 ns and CLR from 255 to 265 ns. The previous bench cleared 25 ns
after each strike.

2.10 Run time of the sign-off benches
-------------------------------------
A profile of the pattern deck at typical showed that 14,634 of its 23,363
accepted time points fell inside the breakpoint grid of 2.8, 443 points in
each 2 ns read window. Each breakpoint resets the integration order and cuts
the next step to a tenth of the gap, so every 20 ps cost about four points. A
read cycle took 517 points against 82 for a write and 97 for an idle cycle,
and the first 2.5 ns, with the supply ramp, took only 121.

The grid is replaced by the step clamp of the strike bench (2.9), two 1 pF
capacitors driven in quadrature at 16 GHz and switched on from 0.5 to 2.5 ns
after each read edge. At reltol 1e-3 it holds the step there under 16 ps, and
the decks print the longest step inside their windows. A clamp window is only
placed over reads the macro carries out. READY stays low while PD is high and
for at least 12 edges after PD falls, so 13 of the wake deck's 17 read
requests can never fire the sense amplifiers and get no window.

The mc bench now runs at reltol 1e-3. Over 12 samples at each of slow_cold
and fast_hot, at -40 and 125 C, both settings found no failure, and the
printed split moved by 4.9 mV rms and by at most 10.2 mV, against a spread
of 30.6 mV over mismatch (correlation 0.988). The 50 ps maximum step is
kept, because a 0.5 ns maximum step on top scattered the split by up to
13 mV.

The runs below were made with ngspice on the decks written by `signoff sim`,
one thread each, with rusage added, while 3 to 12 simulations shared the
machine's eight cores. CPU times depend on that load, so the
iteration counts are the better guide.

.. list-table::
   :header-rows: 1

   * - Deck
     - Corner
     - Time points
     - Iterations
     - CPU (s)
     - Figures
   * - pattern, grid
     - typical
     - 24,746
     - 79,843
     - 1,736
     - errors 0, false flags 0
   * - pattern, clamp
     - typical
     - 15,326
     - 58,016
     - 1,344
     - errors 0, false flags 0, longest step 15.7 ps
   * - pattern, grid
     - slow_cold
     - 25,052
     - 88,029
     - 1,909
     - errors 0, false flags 0
   * - pattern, clamp
     - slow_cold
     - 15,567
     - 63,122
     - 1,435
     - errors 0, false flags 0, longest step 15.7 ps
   * - wake, grid
     - typical
     - 11,115
     - 31,720
     - 716
     - wake 131.230 ns, false flags 0
   * - wake, clamp
     - typical
     - 4,231
     - 17,092
     - 363
     - wake 131.235 ns, false flags 0, longest step 15.6 ps
   * - wake, grid
     - slow_cold
     - 11,098
     - 33,776
     - 768
     - wake 131.952 ns, false flags 0
   * - wake, clamp
     - slow_cold
     - 4,283
     - 18,439
     - 442
     - wake 131.957 ns, false flags 0, longest step 15.7 ps
   * - pattern, clamp
     - fast_hot
     - 15,298
     - 55,678
     - 1,151
     - errors 0, false flags 0, longest step 15.7 ps
   * - power, clamp
     - typical
     - 4,744
     - 18,013
     - 886
     - 306.0 uW active, 1.063 uA in power-down, longest step 15.6 ps
   * - mc, reltol 1e-4
     - slow_cold, -40 C, one sample
     - 1,761
     - 5,695
     - 7.3
     - failures 0, split 343.3 mV
   * - mc, reltol 1e-3
     - slow_cold, -40 C, one sample
     - 1,027
     - 3,072
     - 4.5
     - failures 0, split 344.7 mV

The power deck carries the clamp over its three reads. It was not run with the
grid on the present sensors, so its run stands alone, and its power-down
figure is still over the specification's limit. The 48 mc samples at reltol
1e-3 averaged 4.3 s each, and a `signoff sim` of the committed mc bench at
the same samples printed the same failures and splits.

2.11 Run time, second pass
--------------------------
The clean-clone run at "Pending: PEX of the drawn column, which predates the
HOLD port" took 3,959 s in its spec check against 60 minutes for all of CI.
The wall times of its runs, taken from their log files, add up to about
30,600 s on eight cores: pattern 9,940, strike 6,758, mc 5,305, wake 2,706,
idle 2,248, powerup 1,152, power 900 (its time-out), trip 702 and snm 496.
The check is bound by the sum, not by its longest run.

A profile of the first 300 ns of the pattern deck at typical (rusage, one
thread) spent 260 of 283 s in the device load, at 4.4 Newton iterations a
time point, so the cost follows the number of time points. Three changes cut
them:

.. list-table::
   :header-rows: 1

   * - Change
     - Run
     - Before
     - After
   * - read clamp 16 to 10 GHz (longest step 15.6 to 25.0 ps)
     - pattern, typical, time points
     - 14,236
     - 12,355
   * - mc maximum step 0.5 ns, apart from its 50 ps print step
     - mc, six samples, CPU
     - 5.0 to 5.8 s
     - 3.7 to 4.4 s
   * - no whole kit-cell library in the [spice] include
     - mc, one sample, set-up CPU
     - 1.34 s
     - 1.16 s

The clamp at 10 GHz kept errors 0 and false flags 0 in the pattern deck at
typical and slow_cold (`signoff sim`, pattern, on a working copy of
"README: where the read access figures come from" with only the clamp
changed). In mc, both maximum steps read the split
within 6 mV rms of a 10 ps reference over six samples, at most 12 mV off with
50 ps and 9 mV with 0.5 ns, and every sample kept its verdict.

Two more were tried and set aside. Trapezoidal integration in the function
decks cut the time points of the same 300 ns by 21% and the iterations by
17%, but the pattern deck at fs_hot stopped at 2.29 ns in the supply ramp
(timestep too small at the clock gate), on a working copy that also carried
the redrawn column's device sizes. A node tolerance of 10 uV in place
of 1 uV saved 2% of the iterations.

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
point. Two capacitors from the local BYP node step the rail and the gate
toward hold as the bypass opens. The first cut added a scaled copy of the
input stage, switched on by a pulse, a hold detector and a tripped sensor.
That settle logic was removed when the sensors were rebuilt (4.11), because it
kept the ground-side copy on for tens of ns at slow_cold, hid most of the
rail current from the mirror and had a half-tripped DC solution. The rail now
settles through the follower loop from the step alone, and a ground-side strike
of 300 fC landed 20 ns after the bypass opened is still missed at fs_hot
(strike bench, commit "Sensor pair and flag latch rebuilt").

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
The loop-gain bench found no operating point at slow_cold, because the first
cut's settle logic (SETN to BOOST to the boost copy) had a half-tripped DC
solution, and at fast_hot the bench measured that other loop (64 degrees). A
bench source then pinned the decision node at its hold level. The rebuilt
sensors (4.11) have no settle logic, so the pin is gone and the operating
point is found at every corner. The phase margin is 82.6 to 88.5 degrees at
the five corners, with SETN and SETP released at the operating point
(`signoff sim`, stability, each corner, on the rebuilt sensors).

4.6 Strike order in the bench
-----------------------------
A near-critical strike that flips nothing leaves the sensor tripped for tens
of ns, so a bench that landed the smallest charges first left flags high for
the next strike. The bench lands the charges largest first, one cell a strike,
and a flip that finds its flag already high counts as missed.

4.7 Trip bench without a DC solution
------------------------------------
A plain DC sweep did not converge with the bistable cells and the reference,
so the first trip bench ramped the injected current in a transient. It read
a sensor that never tripped as the ramp's end, lost runs at the ramp's abrupt
end and took the leakage from copy cells with other mismatch draws. The
bench now starts each sensor's DC sweep from a hold state pinned by bench
conductances, releases the pins in half-decade steps before any injection,
and reads SETN and SETP apart. The leakage is the sum of the source currents
of the column's own pull-ups and pull-downs at zero injection. On the first
cut the DC trip points agreed with slow ramps within 0.4 to 1.5% (fast_hot,
one sample).

4.8 Flag still set when the next strike lands
---------------------------------------------
The strike bench took a flag that was already high as set by the strike and
then found no edge, so the slow_cold and fast_hot runs were void. A strike now
counts as flagged only if the flag is low at the strike and rises within
5 ns, and a flip that finds the flag high counts as missed. The bench shows
the circuit fault behind it. At slow_cold SETP releases 26.5 to 29.8 ns after
each ground-side strike, past the clear edge 25 ns after it, so the
set-dominant latch keeps the flag and ten flips of 20 to 200 fC are missed.
At fast_hot non-flipping strikes of 10 and 20 fC hold a sensor tripped for
about 31 to 33 ns. The release after a large strike is open (`signoff sim`,
strike, each corner).

4.9 False flags in the pattern at sf_cold
-----------------------------------------
At sf_cold (slow nMOS, fast pMOS, 1.08 V, -40 C) the pattern deck read every
word back correctly and reported the strike in column 3, but seven other
columns had set ERR by the end of the pattern, and column 3 set it again after
its clear. The other four corners set no flag. The release of the bypass after
each access is the likely cause, because the settle circuit leaves the rails
away from their hold point for tens of ns at the cold corners (4.2). The
sensor redesign with a common-mode trip reference addresses it, and the case
stays open (`signoff sim`, pattern, sf_cold). On the rebuilt sensors with a whole
bias unit of load on SETN and SETP the pattern at sf_cold set no flag (the
clean-clone CI run at "Pending list for the rebuilt sensors"). With half a
unit it still set 15, so the slow release of 4.16 is the likely cause.

4.10 Flags left set after a slow power-up
-----------------------------------------
In the power deck, with its 20 ns supply ramp, all 16 flag latches come up set
while ARM is low. CLR is held high by the reset from the start of the ramp, so
it has no rising edge once the supply is up, and the latch clears only on that
edge (4.1). After the reset releases, the sequencer captures the 16 flags and
sets every ERR bit at about 105 ns. With the 2 ns ramp of the other decks the
latches come up clear. The clear at reset must not depend on the ramp, so
this is a design fault, and it is still open.

4.11 Sensor pair and flag latch rebuilt with fewer devices
----------------------------------------------------------
The sensor pair and the flag latch took 140 devices a column, 2,240 of the
5,256 devices in every whole-macro deck. They now take 49. The settle logic
went (4.2), the four mirror copies are one four-finger device, the bleed is
one long device, the rppd source resistors went (they dropped about 7 mV at
the hold current, so they barely degenerated the mirror), and the flag latch
makes its clear pulse with one slow inverter and drives FLAG from its second
node. The stability bench gives 82.6 to 88.5 degrees, and the strike bench
misses no flip at typical and fast_hot, with the worst flag delay 1.47 and
1.25 ns (`signoff sim`, strike and stability, each corner, on the commit
"Sensor pair and flag latch rebuilt").

4.12 Ground-side copies starved by their cascode
-------------------------------------------------
With its gate on VDD the first cut's cascode held the copies' drain near
0.78 V while MN1's drain sat at 0.11 V, so the mirror ratio was 6.6 to 7, not
4, and the sensor tripped at rest. A cascode gated by VBN then starved the
copies, because VBN is only 0.42 V at typical and 0.45 V at slow_cold. A
minimum cascode passed too little current for X to fall at typical. A wide
one worked at typical, but at slow_cold it left the copies 34 mV above VSS at
hold and 6 mV during a strike, and no large ground-side strike was flagged.
The cascode is now gated by the mirror gate itself. At a long channel
(l = 0.5 um, like the replica) it holds the copies about 30 mV below the rail
(0.061 V against 0.091 V at slow_cold) and follows the rail up during a
strike. A short-channel cascode on the same gate left them at 13 mV.

4.13 Supply-side copies in triode behind a gate-driven cascode
---------------------------------------------------------------
The same mirror-gate cascode on the supply side held the copies only 28 mV
below VDD at slow_cold, because the short pMOS cascode has the higher
threshold. X then stalled at 0.38 V and supply-side strikes after the first
were missed at slow_cold and fs_hot. The supply side keeps a small cascode
gated by VBP, which has 0.6 to 0.7 V of headroom at every corner.

4.14 Ground-side gate did not follow the rail
---------------------------------------------
The nMOS replica's gate sees the substrate rather than the rail, so a 0.28 V
rise of VSSV moved GF by only 0.06 V and no ground-side strike tripped the
sensor at typical. A 5 x 5 um MIM capacitor from VSSV to GF now couples the
rise, and GF follows about 60% of it. The supply-side replica sits in its own
well on VDDV and needs no such capacitor.

4.15 Mirror gate held across the bypass close, set aside
--------------------------------------------------------
Cutting the replica's source and the bleed while the bypass is closed keeps
GF at its hold value, so a detection under way at an access edge could finish.
GF then floats whenever the bypass stays closed for long (power-up, wake,
power-down). From the operating point it sat at 1.187 V against 0.79 V at
hold, the rail took over 50 ns to settle after the first opening, and a
300 fC flip 20 ns after the opening was missed at typical. Holding the gate
needs a hold signal that is active only for an access, or a defined start,
so the hold is not built yet and strikes just before an access edge stay open.

4.16 Slow release after a large strike at the cold corners
----------------------------------------------------------
With half a bias unit of load on SETN and SETP, a sensor tripped by a strike
of 15 to 200 fC stayed tripped for 24 to 35 ns at slow_cold and sf_cold, past
the clear 25 ns later, so the set-dominant latch kept the flag and the next
flip found it high (six misses at each of the two corners). A whole unit of
load brings slow_cold to no miss and sf_cold to four, with the worst flag
delay 2.33 ns at slow_cold (`signoff sim`, strike). The rest at sf_cold is
still open. A large strike on a node storing 0 also pumps VDDV 0.3 to 0.4 V
above VDD, where the threshold clamp leaves it for tens of ns, and the extra
cell current holds the ground-side sensor tripped.

4.17 Spread of the supply-side trip point
-----------------------------------------
The supply-side sensor trips when the four copies of MP1 carry more than MN3.
At hold MP1 carries the bleed and the column leakage, 0.76 uA at fast_hot, of
which 40 nA is leakage. Without mismatch the trip point was 55 nA over the
leakage, only 7% of the hold current, so a few percent of current mismatch
moved it to zero. The trip shift for a gate offset on each device was taken
from the trip bench's DC sweep at fast_hot without mismatch. Multiplied by
the kit's threshold sigma for each device's area, it gives the spread below.

.. list-table::
   :header-rows: 1

   * - Device
     - Shift (nA/mV)
     - Vt sigma (mV)
     - Trip sigma (nA)
   * - MP1, w 1 l 0.5
     - 10.2
     - 3.1
     - 32
   * - MP2, w 4 l 0.5
     - 11.3
     - 1.6
     - 18
   * - MN3, w 0.75 l 2
     - 5.4
     - 3.2
     - 17
   * - MBL, w 0.5 l 8
     - 4.3
     - 2.0
     - 8

The sum in quadrature is 41 nA, against 38 nA over the 200 samples of the
clean-clone run. The bleed is near a third of a bias unit rather than a
quarter, because the l = 8 um device has a lower threshold than the unit.
The copies sat 310 mV below VDD at fast_hot against MP1's 152 mV, for a ratio
of 4.25. At slow_cold the minimum cascode left them 61 mV below VDD, in
triode, for a ratio of 3.6 at hold. Without mismatch the trip point was 26 nA
over a 0.52 uA hold current at typical and 6 nA at sf_cold, so those corners
have less margin against mismatch than fast_hot (trip bench DC sweep at each
corner, run folder helperT_scratch).

4.18 Larger mirror and sink, set aside
--------------------------------------
The mirror and the sink were enlarged so that the spread falls and the trip
point sits about 20% over the hold current at every corner. The cascode was
widened so that the copies stay in saturation at slow_cold.

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Tried
   * - MP1
     - w 1 l 0.5
     - w 1.8 l 1
   * - MP2
     - w 4 l 0.5, 4 fingers
     - w 7.2 l 1, 4 fingers
   * - MPK
     - w 0.5 l 0.13
     - w 2 l 0.5
   * - MN3
     - w 0.75 l 2
     - w 1.5 l 4

Without mismatch the copy ratio was 4.18 to 4.24 at the five corners, with
the copies 130 to 310 mV below VDD, and the trip point was 114 nA over the
leakage at fast_hot and 127 to 149 nA at the other corners. The hold drop was
82 to 148 mV and the phase margin 84.0 to 86.3 degrees (stability, five
corners). Over 40 samples at fast_hot trip_margin was 106.6 to 375.8%, with the
supply-side trip point at 105 nA mean and 22 nA sigma (run folder
helperT_trip_v3_40). Over 200 samples the supply-side trip point was 50 to
178 nA over the leakage, 112 nA mean and 25 nA sigma, and its margin at least
106.6%. The row printed no figure, because in sample 128 the ground-side
sweep stopped with the cell data lost before the trip, a sensor this change
did not touch (run folder helperT_trip_v3_200). The 32 sensors draw 87.0 uW at typical.

The strike bench then failed. At typical two flips were missed and the
supply-side flags rose 3.2 to 3.9 ns after the strike, against 0.8 to 1.2 ns
before, and SETN released 22 to 31 ns after each strike, past the clear. At
slow_cold ten flips were missed. At fast_hot the supply-side flags rose 2.3 to
3.0 ns after the strike, against 0.66 to 0.88 ns before, and the 300 fC flips
set the flag after 5.09 ns, so two were missed (strike, run folders
helperT_strike_v3_typical, helperT_strike_v3_slow_cold and
helperT_strike_v3_fast_hot). Two causes add up. The mirror gates put
3.6 times the gate area on GF, so GF followed 29% of the rail dip instead of
51%, and X took about 2 ns to reach the trip inverter's threshold instead of
0.5 ns. The higher trip point also
needs more copy current before X rises. The change is not in the macro.

4.19 Strike delay against trip margin
-------------------------------------
Single changes were run on the strike bench at typical with mode 0 strikes
only (supply-side flips of a node storing 1), to split the delay between the
causes of 4.18 (run folder helperT_scratch).

.. list-table::
   :header-rows: 1

   * - Change from the sensor in the macro
     - Flag delay (ns)
     - SETN release (ns)
     - Missed
   * - none
     - 0.84 to 1.17
     - 19.6 to 21.8
     - 0
   * - cascode w 2 l 0.5 only
     - 0.96 to 1.26
     - 24.8 to 27.2
     - 3
   * - sink w 1.5 l 4 only
     - 1.14 to 1.76
     - 14.8 to 17.0
     - 0
   * - mirror of 4.18 only
     - 1.55
     - 29.0 to 34.0
     - 6
   * - all of 4.18, 5 x 5 um cap from VDDV to GF
     - 2.15 to 2.96
     - 21.3 to 27.1
     - 1
   * - all of 4.18, 12 x 12 um cap from VDDV to GF
     - 1.70 to 2.41
     - 20.1 to 24.6
     - 0
   * - two copies, bleed 1.5 times, sink w 1.1 l 4
     - 2.07 to 3.28
     - 18.7 to 23.4
     - 0

A higher trip point speeds the release and slows the flag, and the mirror
area slows both. A coupling capacitor from VDDV to GF recovers part of the
delay, but it also loads the rail, so the gain stops near 12 x 12 um. With a
copy ratio of 4 the margin over 200 samples needs the trip point about 20%
over the hold current at every corner and at least four times the first
mirror area, and no change above keeps the typical supply-side flag within
the 1.53 ns worst delay of the macro's strike run. This is still open.

4.20 Strike cases around accesses, PD entry and clears
------------------------------------------------------
The case list of 2.9 ran at the five corners on the commit "Strike bench:
leave the stiff-rail copies out of the timing runs" (`signoff sim`, strike,
each corner, one thread). The charge grid missed no flip at any corner, no
release-only run set a flag, and no window stepped over 8.6 ps. The results
are given below, each entry as missed over flipping strikes of its kind.

.. list-table::
   :header-rows: 1

   * - Corner
     - Grid
     - Open
     - Edge
     - PD
     - Paired
     - Clear
     - Missed
     - Worst flagged (ns)
     - CPU (min)
   * - typical
     - 0/22
     - 2/15
     - 2/20
     - 5/20
     - 0/9
     - 0/6
     - 9
     - 2.15
     - 13.0
   * - slow_cold
     - 0/20
     - 3/18
     - 4/20
     - 7/20
     - 2/10
     - 0/6
     - 16
     - 3.25
     - 13.4
   * - fast_hot
     - 0/19
     - 2/18
     - 3/21
     - 2/20
     - 2/12
     - 0/6
     - 9
     - 2.57
     - 12.9
   * - sf_cold
     - 0/20
     - 5/18
     - 2/20
     - 4/20
     - 1/10
     - 1/6
     - 13
     - 3.84
     - 13.3
   * - fs_hot
     - 0/27
     - 3/9
     - 3/20
     - 5/19
     - 2/11
     - 0/6
     - 13
     - 3.85
     - 14.2

Four patterns account for the misses, and all of them are still open:

- A strike landed on an access edge or on PD entry trips neither sensor at
  any corner, because the bypass closes within a few hundred picoseconds, and
  at slow_cold and fs_hot a flip 2 or 3 ns before the edge is missed too. At
  PD entry ARM falls with BYP, so flips up to 3 ns before PD are lost where
  the set comes after the fall.
- A 300 fC strike on a node storing 0, landed in the slot after a 300 fC
  strike on a node storing 1 (about 70 ns later, with an access between),
  trips neither sensor at any corner 1 and 3 ns after the bypass reopens. It
  is also missed 10 ns after the reopening at slow_cold, sf_cold and fs_hot,
  and 5 ns before an access edge at slow_cold and sf_cold. The same strike on
  a settled column in the grid is flagged.
- A second flip 20 or 40 ns after a 300 fC strike lands before the clear of
  the first, so it finds the flag set and counts as missed. A few later
  cases (PD entry at typical, a clear case at sf_cold) found the flag set
  again after its clear by a sensor still tripped from the slot before.
- At sf_cold, 20 fC flips 0.5 and 2 ns after the bypass reopens are flagged
  after 7.2 and 5.1 ns.

4.21 Gate step capacitor under the MIM minimum
----------------------------------------------
XCSG, the 0.8 x 0.8 um MIM from the bypass control to GF in both sensors,
cannot be drawn, because the kit's MIM has a minimum area of 1.30 um2 and its
PCell draws nothing under 1.14 um. Both grown to 1.15 x 1.15 um, the strike
bench of the time (charge grid on a settled column) missed 0, 4, 0, 4 and 6
flips at typical, slow_cold, fast_hot, sf_cold and fs_hot, against 0, 0, 0,
4 and 2 before. The slow_cold and fs_hot misses are ground-side flips
that found the flag still set or came late. With only the supply side grown,
slow_cold still missed 2 (ground-side 30 fC flips with the flag set from the
strike before) and fs_hot and sf_cold kept their 2 and 4 (`signoff sim`,
strike, one corner a run, with only XCSG changed in a working copy: both
sides on commit "Solver grid over each read", the supply side alone on
commit "README and pictures of the compact bit cell"). Both capacitors stay at 0.8 um in the schematic, so the drawn column
matches it only with the larger size. The step is to be set again for the
extracted rails, which carry more capacitance than the estimates.

4.22 Hold SNM with the cell on its sensors, not landed
------------------------------------------------------
A hold SNM bench with the measured cell in a column on bics_vdd and
bics_vss was tried outside the project, with the trip bench's pinned release
to find the hold point. The hold point came out as expected (fast_hot,
1.08 V, -40 C: VDDV 0.994 V, VSSV 0.084 V, SETN high, SETP low). The
butterfly's forcing current then flowed into the shared rails, which lifted
VSSV to 0.32 V and sagged VDDV to 0.72 V during the sweep and gave about
430 mV at 125 C, more than half the rail span. At -40 C sweep points that
restarted from a fresh operating point found the other 15 cells with their
data lost. Returning the forcing current to the rails diverged. The bench
needs a forcing that stays off the shared rails, so hold_snm is still taken
on the 150 mV stand-in (signoff/pending, hold-snm-sensors).

4.23 Stability bench with real cells as the rail load, not landed
-----------------------------------------------------------------
The stability bench's resistor loads were replaced by 16 bit cells on each
rail, outside the project. At typical the AC operating point put every cell
at mid-rail, drawing 1.8 uA on each rail with both sensors tripped, and
neither nodesets nor noopiter moved it. An AC analysis takes no pinned
release, so the leakage for the largest-leakage case must come from a
separate DC solution of a holding column (signoff/pending,
stability-max-leakage).

4.24 Void supply-side strikes on QB, and the capture rule
---------------------------------------------------------
Every p-diffusion strike on QB (mode 3) of the strike bench injected no charge
at any corner, because the mode test ``ms==3`` in its B-source evaluates to 0
for 3, 6 and 7 in ngspice 45 (Review of the rebuilt sensors and the drawn
column, finding T1). The charge grid covered three of its four modes, and the
timing cases from p-diffusion on QB struck nothing. Every mode test is now
written as ``abs(ms-k) < 0.5``. Each strike source is integrated over its 5 ns
window in every run. A source that delivers other than its charge within 1%,
or an idle source that delivers anything, is named in the log, and missed,
flag_delay_ns and stuck_flags are then not printed. With one source scaled to
half its charge in a working copy, the deck named it (149.95 of 300 fC) and
printed none of the three. In the runs below, mode 3 flips from 30 fC up at
typical.

A flip now counts as flagged when FLAG is high 5 ns after the strike and at
the capture that reports it (sram16x16 architecture, section 7). This replaces
the rule of 4.8, which counted every flip that found its flag high as missed.
The capture follows the sequencer, with clock edges every 10 ns and a flag due
2.5 ns after its strike, as given below.

.. list-table::
   :header-rows: 1

   * - Strike lands
     - Capture
     - CLR rises
   * - on an idle sequencer
     - two edges after the first edge after the flag
     - two edges after the capture
   * - while the capture clock still runs, up to the fourth edge after a CLR
       rise
     - the first edge after the flag
     - two edges after the capture
   * - before the capture of a flag already set
     - that capture
     - with that flag
   * - between a capture and the fall of its CLR
     - the recheck, one edge after CLR falls
     - two edges after the recheck
   * - before PD rises
     - the end of the run, for the capture after wake
     - none

The delay figure is the worst first rise of FLAG over flagged flips that found
FLAG low, and a missed flip enters it as 25 ns. A clear that comes at least
40 ns after the last strike before it, with no strike inside the pulse, must
leave FLAG low 10 ns after CLR falls and at the next clear (stuck_flags). Both
samples move to just before the next strike if it comes earlier. The schedule
is fixed before each transient, so a set that survives a clear with no strike
inside it gets no second clear, and its flag stays high until the next
scheduled one.

The timing cases are now taken from the clock edges: 0 to 5 ns into the idle
cycle after an access, 6 to 0.1 ns before the next access edge and before PD,
pairs 2, 5, 15 and 40 ns after the clear of a 300 fC strike beside the pairs
20 and 40 ns after it, and the CLR-start case, for 172 strikes in 32 runs.
HOLD is driven through a kit buffer with the access and PD timing of sections
4.1 and 4.2 of the plan, set as parameters of the deck.

The deck ran on the commit "Strike bench: pairs and clear cases start on an
idle sequencer; stuck-flag row" (`signoff sim`, strike, one thread a corner,
with other runs sharing the machine), with a working copy of the column that
carries HOLD on its .subckt line, unconnected. Each class entry is missed over
flipping strikes of that class. The slow_cold run took 16.3 minutes of wall
time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Grid
     - Idle
     - Edge
     - PD
     - Paired
     - Clear
     - missed
     - stuck_flags
     - Worst flagged (ns)
     - CPU (min)
   * - typical
     - 0/26
     - 6/24
     - 1/32
     - 1/32
     - 4/22
     - 0/8
     - 12
     - 4
     - 2.40
     - 15.5
   * - slow_cold
     - 0/24
     - 6/24
     - 11/32
     - 4/32
     - 4/19
     - 1/8
     - 26
     - 0
     - 3.26
     - not timed
   * - fast_hot
     - 0/24
     - 4/24
     - 2/32
     - 2/32
     - 0/24
     - 0/8
     - 8
     - 0
     - 2.87
     - 15.6

Both timed runs are over the bench's budget of 15 CPU minutes. No source
failed its charge check, no release-only span set a flag, and no window
stepped over 8.4 ps. The misses fall into these patterns:

- A 300 fC p-diffusion strike on a node storing 0, in the slot after a 300 fC
  n-diffusion strike, trips neither sensor. This accounts for the idle misses
  at every corner, for eight edge misses and one PD miss at slow_cold and
  for one edge miss at fast_hot, as in 4.20.
- Flips 0.1 ns before an access edge or PD are missed at typical and
  fast_hot, and up to 0.5 ns before them at slow_cold, with HOLD
  unconnected.
- A 30 fC flip 2, 5 or 15 ns after the clear of a 300 fC strike trips neither
  sensor at typical (finding T2). At slow_cold, 15 fC flips 2 and 5 ns after
  the clear set FLAG after 9.1 and 5.7 ns, and the flip 40 ns after it is
  missed.
- The second flip of the pair 40 ns after its first lands between the
  capture and the clear and trips neither sensor at typical and slow_cold.
- At slow_cold, the flag of a 15 fC flip at the start of CLR was low 5 ns
  after the strike and high again at the recheck.
- At typical, after 300 fC n-diffusion strikes 2 to 0.1 ns before an access
  edge, FLAG was high again 10 ns after the clear, which makes the four stuck
  flags.

4.25 Crossings: sensor tripped at rest and slow reference start-up
------------------------------------------------------------------
The short benches were run at the crossings of process, supply, temperature
and passives (sram16x16 crossings, section 3). Two blocks broke there. At
ff, 1.32 V and -40 C the supply-side sensor is tripped with no injected
current (SETN 0.023 V, trip margin 0), while its phase margin and hold drop
are met. At ss, 1.32 V and -40 C the reference's pMOS bias unit settles
203.2 ns after PDREF falls, against the specification's 200 ns. Neither is
mended yet.

4.26 Mirror gate held across the bypass close
---------------------------------------------
A flip in the last nanoseconds of an idle cycle was lost because the bypass
closed a few hundred picoseconds after the access edge, and the closing edge
reached the mirror gate before the sensor had tripped (4.20). The first try
at a hold cut the replica's source and the bleed, so GF floated over long
closures (4.15). Each sensor now has a transmission gate between the
follower output (GR) and the mirror gate (GM), opened by HOLD. The ground
side's coupling capacitor and both step capacitors stay on the follower side,
so a bypass edge never reaches a held gate. The gate is n and p of equal
width (1 um on the supply side, 2 um on the ground side with the cascode's
gate on GM), so that the charge kicks of its halves oppose, and its
on-resistance is about 2 kOhm at slow_cold by hand estimate, against 20 to
50 fF of mirror gate. The stability bench opens the loop behind the switch
and gives 81.5 to 87.9 degrees at the five corners (`signoff sim`, stability, each corner, on commit "Sensor hold
drop row and a planted bleed-length fault").

HOLD is one line from the timing block to the 16 columns, each of which makes
its own HOLDB. It rises from the registered CE at an access edge and falls at
the falling clock edge, and at PD entry it rises from PD and lasts for the
power-down delay (4.28). It is never high over a long closure, because the
sequencer's own bypass in reset, power-down and wake comes with HOLD low, and
the gate rejoins the follower about 5 ns before an access's bypass opens.

4.27 Bypass closed after the hold and before the wordline
---------------------------------------------------------
The sequencer's registered BYP closed the bypass at the access edge, and
nothing ordered it against the hold or the wordline. The timing block now
makes the bypass request, BYPR = HOLDI + PDL + BYPS, six gate delays behind
HOLDI against two for HOLD, so the bypass closes after the hold is raised.
BYPS, the sequencer's own output, is high from each access edge to the next
edge and while the macro is not ready, so the bypass stays closed across
back-to-back accesses and opens after the next edge, as before. The wordline
window takes BYP back from the line as a fourth input, so no wordline rises
before the bypass is closed. The edges after the clock, from the access bench
on the commit "Fallback: the access bypass stays closed to the next edge", are
given below (the bypass opens after the next edge, outside this bench's
window).

.. list-table::
   :header-rows: 1

   * - Corner
     - HOLD rises (ns)
     - BYP closes (ns)
     - Wordline (ns)
     - HOLD falls (ns)
     - Read access (ns)
   * - typical
     - 0.38
     - 0.66
     - 0.97
     - 5.40
     - 1.29
   * - slow_cold
     - 0.60
     - 0.96
     - 1.45
     - 5.62
     - 2.00
   * - fast_hot
     - 0.28
     - 0.54
     - 0.77
     - 5.29
     - 1.00

The bypass closes 0.54 ns after the edge at fast_hot, so a strike that starts
at the edge has delivered most of its charge through the sensor by then. Read
access grows from 0.75, 1.03 and 1.69 ns to 1.00, 1.29 and 2.00 ns, because
the wordline waits for the bypass. A first version with the bypass inverters
on a shared BYPB line and no slow pair closed at 0.456 ns at fast_hot and
read in 2.20 ns at slow_cold. Each column now makes its own BYPB (4.30), so
the line is gone.

4.28 ARM and PDREF after the hold at PD entry
---------------------------------------------
The sequencer dropped ARM and raised PDREF as soon as PD rose, so a flip up to
3 ns before PD lost its set (4.20). The sequencer now sees PDL, a copy of PD
delayed by two long-channel stages, one limited by an nMOS and one by a pMOS,
each loading a 2.8 um MIM. The delay from PD's rise is 5.0, 5.3, 7.3, 5.3 and
8.1 ns at ff 1.32 V 125 C, tt, ss 1.08 V -40 C, sf and fs (block deck of the
delay alone, outside the project), and PDL follows PD's fall within 0.7 ns.
The bypass closes on PD 0.3 ns after HOLD through BYPR, and PDL keeps it
closed until the sequencer's own BYP takes over.

4.29 Flag latches cleared at reset whatever the ramp
----------------------------------------------------
The flag latch cleared only on a CLR edge, so with a 20 ns supply ramp every
latch came up set and stayed set (4.10). While ARM is low no set can reach
the latch, so the clear now acts on CLR's level when ARM is low and only on
its first few hundred picoseconds when ARM is high. Reset holds ARM low and
CLR high, which clears every latch however slowly the supply comes up. The
power-up bench (the sequencer, the reference and 16 sensor pairs with their
flag latches on estimated rail loads) reads no FLAG or ERR bit high after the
wake count for ramps of 2 ns, 20 ns and 1 us at typical and slow_cold
(`signoff sim`, powerup, on the commit "Fallback: the access bypass stays
closed to the next edge"). The co-simulated sequencer does not survive a
reset between transients, so the bench runs one ramp a run. Its first version with 55 nA of rail leakage tripped
every sensor after READY, which was the load, not the latch.

4.30 Column bypass after a flag
-------------------------------
A 300 fC strike drives its node past the rail and pumps the other virtual
rail beyond its supply (VDDV reached 1.72 V at slow_cold, review finding T2),
where the clamps leave it for tens of ns and it absorbs the next flip in the
column. Each column now makes its own bypass drive, BYPC = BYP + FLAG.FDB,
where FDB is FLAG inverted and delayed by a long nMOS into a 3 x 3 um MIM.
When FLAG rises, the column's bypass closes for 2.8 to 4.3 ns (ff 1.32 V
125 C to fs 1.08 V 125 C, block deck outside the project), which puts both
rails back on their supplies within a nanosecond, and the usual opening step
follows. A flip inside that window finds the flag already set, which reports
it. In a probe of the strike bench at typical (300 fC on a node storing 1,
then 300 fC on a node storing 0 70 ns later), VSSV went from -0.53 V back to
0 V 2 ns after FLAG rose. The ground side's follower node, pulled to -0.33 V
through the coupling capacitor, recovered only to -0.08 V, and the ground
rail then took about 55 ns to return to its hold point, so a ground-side
flip in that time can still be missed.

4.31 Bypass opened at the falling clock edge, set aside
-------------------------------------------------------
The plan opens the bypass at the falling edge of every access cycle, so that
the rails settle for half a cycle before the next idle cycle. It was built
(the sequencer lost CEN and drove BYP only while not ready, and the timing
block opened the bypass after HOLDI fell) and run in three variants of the
hold's end, all on the strike bench with the edges of the access bench, and
on the pattern bench (`signoff sim`, one thread a run, working copies of the
branch that carried it).

.. list-table::
   :header-rows: 1

   * - Hold ends
     - Strike missed (typ / slow_cold / fast_hot / sf_cold / fs_hot)
     - Stuck flags (typ)
     - Pattern false flags (typ / slow_cold / sf_cold)
   * - 0.3 ns before the opening
     - 22 / not run / 34 / not run / 42
     - 0
     - 31 / 32 / 32
   * - 0.35 ns after it
     - 0 / not run / 20 / not run / 50
     - 36
     - 32 / 32 / not run
   * - 1.6 ns after it
     - 0 / 7 / 19 / 4 / 50
     - 36
     - 32 / 32 / not run

Every variant set all 16 flags in the pattern at typical and the cold
corners, and none at fast_hot or fs_hot. In back-to-back accesses the bypass
then opened for about 4 ns between two closes. The opening step left the
supply side's mirror gate about 11 mV below its hold value at typical, and
SETN sagged to 0.62 to 0.72 V before the next close (access bench with a
settled start and a clear, typical). This is finding 14 of the plan's second
review: a step that does not scale with the hold drop overshoots at the cold
corners. Released after the opening, the hold also kept a gate that a strike
just before the edge had disturbed, and the flag came back after the clear
(the stuck flags). Until the step lands near the hold point at every corner
(the common-mode reference of the plan, or a step that scales with the hold
drop), the bypass stays closed to the next edge.

4.32 Bias-dependent strike source
---------------------------------
The specification's strike is an ideal current source, which keeps driving
its node after the cell has flipped (a 300 fC strike took Q to 2.1 V in
Review of the first cut, finding R7). The strike bench now also strikes with
a source whose collected current falls as the struck junction leaves reverse
bias, after Kauppila and others, "A bias-dependent single-event compact model
implemented into BSIM4 and a 90 nm CMOS process design kit" (IEEE Trans.
Nucl. Sci., 2009). The ideal double exponential is scaled by the junction
voltage ::

    I(t) = I_ideal(t) * (1 - exp(-max(Vj, 0) / V0)),    V0 = 0.2 V

where Vj is V(node) for an n-diffusion strike (substrate at 0) and
VDD - V(node) for a p-diffusion strike (n-well at VDD). The exponential is a
smooth stand-in chosen for the bench, not the paper's equation. With V0 at
0.2 V the factor is within 1% of one above 0.92 V of reverse bias and falls
to one half at 0.14 V.

The bias class lands 300, 100, 30, 20 and 10 fC in each of the four modes on
a settled column, after the two accesses that begin the grid runs. It adds
two runs, one with modes 0 and 3 on cells storing 1 and one with modes 1 and
2 on cells storing 0, each ending at a PD entry without a strike. Only these
runs build the bias-dependent sources, so the netlists of the other 32 runs
are unchanged. The bias cases print their own figures, bias_missed and
bias_flag_delay_ns, with the conventions of missed and flag_delay_ns, and
they enter neither those figures nor the charge, strikes and clear lines.
Their windows are counted in the steps line. The project row
strike_bias_missed holds bias_missed to 0.

Because this source delivers less than its charge by design, the 1% check
applies to the ideal sources only. In the bias runs every ideal source must
deliver nothing, and the struck bias-dependent source between 1 fC and its
charge, or bias_missed and bias_flag_delay_ns are not printed. Each bias case
line gives the charge delivered (delivered_fc).

The results are given below (`signoff sim`, strike, typical and slow_cold,
one thread each, on the commit "Strike bench: bias-dependent strike source
and the bias class, with its own missed and delay figures"). The delivered
charge ranges over all 20 strikes of the class.

.. list-table::
   :header-rows: 1

   * - Corner
     - Flips
     - Flagged
     - Missed
     - Worst flagged (ns)
     - Delivered (fC)
     - Delivered share of charge
   * - typical
     - 16
     - 12
     - 4
     - 2.86
     - 6.7 to 19.1
     - 0.027 to 0.99
   * - slow_cold
     - 14
     - 3
     - 11
     - 4.88
     - 5.3 to 18.0
     - 0.019 to 0.97

A flip delivers only 5.3 to 10.6 fC whatever its charge, because the struck
node crosses to the far rail and its junction loses its reverse bias. The
strikes that flip nothing delivered 79 to 99% of their charge. The misses
fall into two patterns:

- The 300 and 100 fC p-diffusion flips of a node storing 0 trip neither
  sensor at either corner (four misses at each). These strikes delivered
  6.7 to 8.9 fC each. The 30 fC flips of the same kind delivered 9.1 to
  10.6 fC, tripped the ground side and were flagged after 2.86 ns at typical
  and 4.24 to 4.28 ns at slow_cold.
- At slow_cold the n-diffusion flips trip the supply side, but FLAG rises
  5.00 to 5.26 ns after the strike in seven of the eight, past the
  specification's 5 ns. At typical these flags rise after 1.27 to 1.57 ns.

The ideal-source cases are untouched. Every class, case and clear line of
the ideal cases, and the figures missed, flag_delay_ns, stuck_flags and
release_flags, matched a run of the unchanged bench line for line at both
corners (missed 25 at typical and 19 at slow_cold). The CPU time of both
benches is given below, one thread each, with other runs sharing the
machine. The bias class added 2.0 CPU minutes at typical and 1.5 at
slow_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Unchanged bench (CPU min)
     - With the bias class (CPU min)
   * - typical
     - 17.4
     - 19.4
   * - slow_cold
     - 20.4
     - 21.9

4.33 Flags set again after a clear at sf_cold, not mended
---------------------------------------------------------
At sf_cold the supply-side sensor rests within a few nanoamperes of its trip
point. The trip bench's DC sweep without mismatch trips it 6 nA over the
column leakage at sf_cold, against 26, 89, 56 and 73 nA at typical,
slow_cold, fast_hot and fs_hot, as in 4.17. In a probe of the column at hold
the four copies and MN3 both carry 1.69 uA, 3.96 times the bleed's 0.426 uA,
although MN3 is 6 bleeds wide. MN3 is at l = 2 um and the bleed at l = 8 um,
so their current ratio falls short of their width ratio and moves with the
corner. Node X rests at 0.50 V, where SETN begins to fall, against 0.33 V at
typical.

Every bypass opening then sets the flag at sf_cold. The opening step puts
VDDV 36 mV under its hold point (0.954 V against 0.990 V), and MP1 carries
about 40 nA over its hold current while it recharges the rail, so X reaches
0.62 V and SETN falls 8 to 9 ns after the opening. At typical the step lands
21 mV under the hold point and X peaks at 0.20 to 0.33 V (release deck of
the strike bench's netlist with no strike, outside the project). In the
strike bench every one of the 32 runs at sf_cold set the flag before its
first strike (release_flags), and none at the other corners. The nine runs
with a stuck clear were probed alone. In seven of them (runs 7, 13, 15 and
28 to 31) an access follows the clear, and SETN falls 5.7 to 8.5 ns after
its bypass opening. In run 7, for example, the last strike before the clear
came at 280 ns, CLR rose at 330 ns and the access at 340 ns, the bypass
opened at 351 ns, SETN fell at 359.6 ns and FLAG rose at 360.6 ns, before
the next strike at 361.9 ns. In runs 9 and 19 no access opened the bypass
after 111 ns, and SETN fell 51 and 24 ns after the last strike, while the
sensor settled back towards its rest at the trip point (the slow tails of
review finding T3). Run 19's SETN was still low at the clear, so the set-
dominant latch set the flag again as the clear's short pulse ended. Each
flag seen after a clear is therefore a new set by a sensor without margin,
not a sensor still tripped from its strike.

Two changes were run, each on its own in a working copy of the commit
"README: where the read access figures come from". The first widened MN3
from 0.75 to 0.85 um (1.7 units). Its trip points without mismatch are given
below (trip bench DC sweep, outside the project).

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip at 1.5 units (nA)
     - Trip at 1.7 units (nA)
   * - typical
     - 26.1
     - 108.2
   * - slow_cold
     - 89.0
     - 246.7
   * - fast_hot
     - 55.6
     - 164.5
   * - sf_cold
     - 6.1
     - 88.5
   * - fs_hot
     - 72.6
     - 164.0

With the wider MN3, X peaks at 0.32 V after an opening at sf_cold. Of the
trip bench's mismatch samples 1 to 40 at sf_cold (`signoff sim`, trip, and
the same samples rerun with the wider MN3), 15 of the 35 judged samples were
tripped at hold at 1.5 units and none at 1.7 units (4.5 to 177.7 nA, mean
91.3 nA). At ff, 1.32 V and -40 C with typical passives (the crossing of
4.25) the sensor trips 37.6 nA over the leakage instead of resting tripped.
Over the 200 samples of the trip_margin row at fast_hot the supply-side
margin was at least 109.0%, against 29 samples under 10% in the clean-clone
run named in signoff/pending, but the row printed no figure, because the ground-side sweep lost the
cell data in 18 samples (`signoff sim`, trip, fast_hot). The second change
reduced the supply side's step capacitor XCSV from 2 x 2 um to 1.6 x 1.6 um,
so that the step lands 4 mV over the hold point at sf_cold.

The strike bench results are given below, each class as flips, flagged and
missed (`signoff sim`, strike, one thread a run). The typical figures at the
commit itself are those of the README's run, whose circuits are the same.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Corner
     - stuck_flags
     - missed
     - Worst flagged (ns)
     - Grid
     - Idle
     - Edge
     - PD
     - Paired
     - Clear
   * - as committed
     - sf_cold
     - 9
     - 21
     - 2.43
     - 28/28/0
     - 15/7/8
     - 27/20/7
     - 26/24/2
     - 24/20/4
     - 8/8/0
   * - as committed
     - typical
     - 0
     - 25
     - 3.69
     - 28/26/2
     - 12/5/7
     - 22/14/8
     - 24/17/7
     - 23/22/1
     - 8/8/0
   * - MN3 1.7 units
     - sf_cold
     - 0
     - 49
     - 2.98
     - 28/26/2
     - 15/4/11
     - 28/12/16
     - 30/14/16
     - 24/20/4
     - 8/8/0
   * - MN3 1.7 units
     - typical
     - 0
     - 27
     - 2.87
     - 28/26/2
     - 12/4/8
     - 22/14/8
     - 24/16/8
     - 23/22/1
     - 8/8/0
   * - XCSV 1.6 um
     - sf_cold
     - 1
     - 46
     - 2.96
     - 28/26/2
     - 14/4/10
     - 24/8/16
     - 27/13/14
     - 23/19/4
     - 8/8/0
   * - XCSV 1.6 um
     - typical
     - 0
     - 26
     - 2.76
     - 28/26/2
     - 12/4/8
     - 18/10/8
     - 21/13/8
     - 22/22/0
     - 8/8/0

Neither change is in the macro, because both lose flips that the circuit as
committed reports. At sf_cold the wider MN3 lost 24 flagged flips. Thirteen
of them found FLAG already set (75 strikes found it set as committed, 8 with
the wider MN3), and two of those (300 fC p-diffusion strikes in the charge
grid) tripped neither sensor in either circuit. The other eleven were
flagged 0.28 to 0.83 ns after strikes that land 4 to 9 ns after an opening,
while the opening's recharge was carrying the supply-side sensor to its
trip. All eleven are p-diffusion strikes on a node storing 0, which the
ground-side sensor misses while its rail settles (4.30 and 4.31). The
smaller step lost the same eleven and 11 that found FLAG set, and its one
stuck clear is that of run 9, which no opening causes. At typical both
changes lose the 300 fC n-diffusion flip 0.25 ns before an opening. It was
flagged 3.69 ns after the strike as committed, 5.89 ns after it with the
wider MN3, and tripped neither sensor with the smaller step.

So at sf_cold the stuck flags and a share of the flagged flips have one
cause, the trip set by each opening. Removing it leaves those flips to the
ground-side sensor, which needs the common-mode reference of the plan or a
step that scales with the hold drop (signoff/pending, common-mode-reference).
The pattern bench and the strike bench at slow_cold, fast_hot and fs_hot
were not run on either change.

5 Drawn column
==============

5.1 Column as a tile, not landed
--------------------------------
The column was redrawn as a tile 4.625 um wide and 246.95 um tall, with its
neighbour mirrored so that both share the wordline contact at the seam. The
column, a pair and a cell of three columns were DRC clean and LVS matched
in the column's configuration at commit "Pending: the column strike row held
on the schematic while the reference has no layout; README names the
sign-off run", which is not merged. Drawing it at this pitch needed these
schematic sizes:

.. list-table::
   :header-rows: 1

   * - Device
     - Schematic
     - Drawn
   * - MP1, MN1
     - w 1 um, one finger
     - w 1 um, two fingers
   * - MP2, MN2
     - w 4 um, four fingers
     - w 4 um, eight fingers
   * - MPR, MNR (replicas)
     - w 16 um, four fingers
     - w 16 um, eight fingers of 2 um
   * - MNK
     - w 8 um, two fingers
     - w 8 um, four fingers
   * - XCSG, both sensors
     - 0.8 x 0.8 um
     - 1.15 x 1.15 um (the MIM minimum)
   * - XCC
     - 5 x 5 um
     - 3.16 x 7.91 um

With these sizes in the schematic and the estimated loads unchanged, the
pattern deck set 32 false flags at slow_cold (every ERR bit by the check
after the pattern) and stopped at 458 ns at sf_cold (timestep too small),
while typical stayed clean (`signoff sim`, pattern, on a working copy of
"Run time: mc maximum step apart from its print step, read clamp at 10 GHz"
with the tile merged). The same deck on that commit alone was clean at all
five corners. At slow_cold, cancelling the larger XCSG step with a second
1.15 um MIM from the opposite bypass line (XCSG grown to 1.4 um) still gave
31 false flags, so the gate step is not the cause alone.
Three more slow_cold runs of the same deck, each with one part of the
drawn sizes taken back, split the cause. With the mirrors at their old
fingers the deck still set 31 false flags. With the replicas at their old
fingers it stopped at 284 ns (timestep too small). With the drawn sizes and
the supply-side sink at 1.7 units (0.85 um, the first change of 4.33) it
set none, so the drawn sizes move the supply-side sensor onto its trip at
rest, as at sf_cold in 4.33, and that sink lost flips there.

On the extraction, the column's own strike bench (the charge grid on a
settled column) missed 24, 26, 22, 26 and 32 flips at typical, slow_cold,
fast_hot, sf_cold and fs_hot. The ground-side sensor never tripped within
5 ns, and the supply side only for strikes of 100 fC and more, after 3.2 to
4.7 ns. The drawn wiring on SETN and SETP is 52.5 and 36.0 fF against the
2 fF estimated, and on VDDV and VSSV 46.2 and 52.8 fF against 8 fF each, so
the rails alone take most of their 70 fF budget before the devices and
storage nodes are counted. The sensors must be set again for the drawn
loads and sizes before the tile can replace the present drawing, and the
estimated loads of the schematic raised to what was drawn. The present
drawing stays, with its LVS and PEX rows open.

6 Documents
===========

6.1 Pin rules of PD, the wake edge and READY not stated
-------------------------------------------------------
The README described PD entry but gave a user no rule for PD at the pins.
The clock enters through CLK OR PD (sg13g2_or2_2 ahead of the clock
buffer), and the rule that PD changes only while CLK is high stood only in a
comment of the macro netlist. A PD rise while CLK is low is an extra rising
edge at every input register, the timing block and the sequencer, and a PD
rise just after CLK falls is a runt pulse. Read again in the netlists: PDL
follows PD's fall at once (timing block), so the wake edge is the first
rising CLK edge after PD falls, as in the plan's section 5 and the wake
bench; CE is the registered CEN gated by READY through a latch held over the
high clock phase, so an access before READY, a write included, is ignored.
Cause: the rules stood in the plan and in comments, not in the user's
description. Fix: the README's description of operation (section 1) states
the three rules.

6.2 Power figures of an earlier netlist shown as current
--------------------------------------------------------
The results table, whose heading takes every figure from the clean-clone
run unless a row says otherwise, gave power_active 306.0 uW and power_down
1.063 uA at typical. Both come from the power deck at "Design note 2.10: no
variance claimed for the loaded CPU times", before the hold switches and the
PD delay were added; only the paragraph under the table said so. The present
netlist has not been run to the end of the power deck in the project (in CI
the deck stops at its 15 minute limit), so the project has no power figure
for it. Fix: both cells are marked as the earlier netlist's, and the rows
stay open (signoff/pending, power_active and power_down).

6.3 Strike misses at slow_cold placed only after openings
---------------------------------------------------------
The pending reason of strike_missed and the README's results placed the
ground-side misses in the first nanoseconds after the bypass opens or after
a column's own bypass pulse, and on a settled column only at fs_hot. Probes
at slow_cold on the schematic column, made outside the project's benches,
showed a ground-side flip of a few tens of fC flagging later than 5 ns on a
column whose bypass had long been open, and strikes tens of nanoseconds
after an access's bypass pulse flagging late or not at all. Cause: the text
was written from the runs of 4.30 and 4.31, which looked at the time after
an opening, not at a long-settled column at slow_cold. Fix: both texts now
say tens of nanoseconds, and that at slow_cold, as at fs_hot, a ground-side
flip on a long-settled column can also flag later than 5 ns; the review
table's T9 points to the README instead of repeating the cause. The probes'
figures are not quoted, since no bench of the project made them. The
circuit is unchanged and the strike rows stay at attempt 3.
