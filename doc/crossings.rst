=====================
sram16x16 crossings
=====================

1 Conditions
============

The sign-off corners slow_cold and fast_hot pair slow process with low
supply and cold, and fast process with high supply and heat. The shortest
bench of each block was also run once, outside CI, at the crossings that the
specification's ranges allow. The passives crossings run at the supply and
temperature of the transistor corner that they oppose.

The six crossings are listed in the table below.

======================  =======  ======  ===========  =====================
Crossing                Process  Supply  Temperature  Resistors, capacitors
======================  =======  ======  ===========  =====================
slow_cold_1v32          ss       1.32 V  -40 C        wcs
slow_hot_1v08           ss       1.08 V  125 C        wcs
fast_hot_1v08           ff       1.08 V  125 C        bcs
fast_cold_1v32          ff       1.32 V  -40 C        bcs
fast_rc_worst           ff       1.32 V  125 C        wcs
slow_rc_best            ss       1.08 V  -40 C        bcs
======================  =======  ======  ===========  =====================

The HBT models follow the resistors and capacitors, although the macro has
no HBT.

2 Runs
======

Every run used `signoff sim` on the schematic netlists of commit "Sensor hold
drop row and a planted bleed-length fault", one ngspice thread a run. The
first four crossings are the slow_cold and fast_hot corners with the supply
or the temperature changed by `--at`. The passives crossings are two extra
corners in a scratch configuration that includes the project's, held in a
copy of the project outside the repository and not committed.

The benches and their figures are given in the table below.

=========  ====================================  =====================
Bench      Block                                 Figures
=========  ====================================  =====================
access     read path, timing, column             read_ns
stability  both sensors at hold                  phase_margin_deg,
                                                 hold_drop_mv
startup    reference into its bias load          settle_ns
trip       column with sensors and reference     margin_pct
snm        bit cell                              read_mv, hold_mv
mc         two cells with the full periphery     failures
=========  ====================================  =====================

The trip, snm and mc benches ran at nominal (`--samples 0`), without
mismatch. Their rows in the specification are taken over 200 samples (trip
margin and mc failures on every sample, the SNM as mean minus 3 sigma), so a
nominal figure that meets the limit shows only that the circuit works at the
crossing. The strike bench and the whole-macro benches were not run.

3 Results
=========

The figures at each crossing are given in the table below, against the
specification's limits. The stability bench prints the hold drop of both
rails, given as the lower and the higher of the two.

===================  =======  ======  ======  ======  ======  ======  =========
Figure               Limit    slow    slow    fast    fast    fast    slow
                              cold    hot     hot     cold    rc      rc
                              1.32 V  1.08 V  1.08 V  1.32 V  worst   best
===================  =======  ======  ======  ======  ======  ======  =========
read_ns              max 4    1.305   2.186   1.387   0.909   1.011   2.202
phase_margin_deg     min 45   84.9    86.2    87.7    85.3    87.7    79.8
hold_drop_mv, low    min 80   91.9    126.3   109.7   82.6    108.9   91.7
hold_drop_mv, high   max 150  94.1    147.7   145.3   92.6    143.4   94.2
settle_ns            max 200  203.2   183.4   107.7   177.1   134.7   156.1
margin_pct, nominal  min 10   57,400  19,875  188.5   0       70.8    1,821,300
read_mv, nominal     min 60   288.1   213.8   176.2   251.0   188.7   247.5
hold_mv, nominal     min 60   458.8   325.8   300.8   427.1   376.9   343.5
failures, nominal    max 0    0       0       0       0       0       0
===================  =======  ======  ======  ======  ======  ======  =========

Every figure meets its limit except two. The reference start-up takes
203.2 ns at slow_cold_1v32, and the trip margin is 0 at fast_cold_1v32. The
read access also meets the 2.5 ns stretch row at every crossing. The mc
bench's worst bitline split was 365.5 to 477.0 mV.

4 Failures
==========

4.1 Supply-side sensor tripped at rest
--------------------------------------
At fast_cold_1v32 the supply-side sensor is tripped with no injected
current. The trip bench read SETN at 0.023 V at zero injection, with 0.27 nA
of column leakage, and so printed a margin of 0. The ground-side sensor's
margin there was 84,161%. The stability bench found the same state at its
operating point (SETN 0.022 V, VDDV 1.227 V), while both of its rows were
met. Probed in a copy of that deck, node X sat at 0.563 V against 0.334 V at
typical, with the four copies and the sink both carrying 2.17 uA. In the
macro such a sensor would set its column's flag with no strike, but no
whole-macro bench was run at this crossing. The cause is not traced yet.

4.2 Reference start-up at slow process, high supply and cold
------------------------------------------------------------
At slow_cold_1v32 the pMOS bias unit came within 5% of its final current
203.2 ns after PDREF fell, against the specification's 200 ns. The nMOS unit
took 107.0 ns. After a supply ramp both units settled within 134.7 ns.
