# cabin-upset-sram

sram16x16 is a 16-word by 16-bit single-port SRAM hard macro on IHP SG13G2
(sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C, 100 MHz). Every column holds
its sixteen 6T cells on a pair of virtual rails, and a built-in current sensor
sits in each rail. A particle strike that flips a holding cell draws a pulse of
charge from one of the rails, the sensor in that rail trips, and the column's
flag latch is set without a read. The sequencer carries the flag into a sticky
ERR bit. A bypass ties both rails to the supplies during accesses and in
power-down, and no strike is watched while it is closed.

## 1 Block diagram

```
            CLK  PD          A[3:0] D[15:0] CEN WEN         ECLR[15:0] RSTN
             |    |               |                              |
          CLK OR PD ----------> 22 input registers          +-----------+
             |    |               |                         | sequencer |--> READY, ERR[15:0]
             |    |         timing: replica bitline,        |  (RTL)    |
             |    +-------> hold pulse, bypass request, --->+-----------+
             |              PD delay (PDL)     BYPS, ARM, CLR |  ^ FLAG   | PDREF
             |              row decoder, 16 wordlines         v  |        v
   +------------------------------------------------------+   reference
   | column x16:  VDD --[bics_vdd]-- VDDV   HOLD, BYP     |  (beta multiplier,
   |              16 x 6T cells, precharge, write driver, |   VBN, VBP to 32
   |              StrongARM sense amplifier --> Q          |   sensors)
   |              VSS --[bics_vss]-- VSSV                  |
   |              SETN, SETP --> flag latch --> FLAG       |
   +------------------------------------------------------+
```

The blocks are hand-written SPICE subcircuits in spice/, one a file. ECLR is a
16-bit port, and each bit clears only its own ERR bit. The sequencer is
SystemVerilog in rtl/. It runs in ngspice through d_cosim in the
whole-macro benches, and as synthesised kit cells in the power bench.

Each access is bracketed by two lines from the timing block. HOLD rises from
the registered CE and opens a switch between each sensor's follower and its
mirror gate, so a detection under way at the access edge finishes on the gate
where the strike left it. BYP closes the bypass 0.2 to 0.4 ns later and
before the wordline, which waits for it. HOLD falls at the falling clock edge,
and the bypass stays closed until the sequencer's own bypass output falls at
the next rising edge, so back-to-back accesses keep it closed. At PD entry the
same pulse is made from PD, and the sequencer sees PD only after the PD delay
(5 to 8 ns), so ARM and PDREF follow the hold. Each column also closes its own
bypass for about 3 ns when its FLAG rises, which brings back a rail that a
large strike has pumped past its supply.

## 2 Results

Every figure below is from the schematic with estimated wire loads, because
the macro does not run on the drawn column yet. All come from the clean-clone
run of `.ci/run` in section 5 (`signoff run`, at commit "make core only
draws the column"), except the power figures, which come
from the earlier clean-clone run at commit "Design note on the power deck"
with the first-cut sensors and a 40 minute limit. Rows still open stand in
signoff/pending with their reason.

| Row | Limit | typical | slow_cold | fast_hot | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|---|
| function_typical (errors) | 0 | 0 | | | | | met |
| function (errors) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| pattern_false_flags | 0 | 0 | 0 | 0 | 0 | 0 | met |
| wake_time (ns) | at most 200 | 131.2 | 132.0 | 130.9 | 131.5 | 131.6 | met |
| wake_false_flags | 0 | 0 | 0 | 0 | 0 | 0 | met |
| idle_false_flags | 0 | | | 0 | | | met |
| read_access (ns) | at most 4 | 1.03 | 1.69 | 0.75 | 1.32 | 1.31 | met |
| read_access_slow (ns, stretch) | at most 2.5 | | 1.69 | | | | met |
| reference_startup (ns) | at most 200 | 149.7 | 198.0 | 63.6 | 176.2 | 115.0 | met |
| sensor_stability (deg) | at least 45 | 85.9 | 84.2 | 88.5 | 83.5 | 87.6 | met |
| strike_missed | 0 | 9 | 16 | 9 | 13 | 13 | open |
| strike_flag_delay (ns) | at most 5 | 25 | 25 | 25 | 25 | 25 | open |
| trip_margin (%) | at least 10, 200 samples | | | 0 (29 of 200 under 10) | | | open |
| read_snm (mV, mean - 3 sigma) | at least 60 | | | 136.9 (125 C) | | | met |
| hold_snm (mV, mean - 3 sigma) | at least 60 | | | 278.4 (125 C) | | | met on a stand-in |
| mc_failures (200 samples, -40 and 125 C) | 0 | | 0 | 0 | | | met |
| power_active (uW) | at most 400 | 315.2 (first-cut sensors, 40 minute limit) | | | | | open |
| power_down (uA) | at most 1 | 11.65 (first-cut sensors, 40 minute limit) | | | | | open |
| model_agreement | 15% | | | | | | not built |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | | | met |
| flow_route, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0, +0.075, +0.060 | | | | | met |

The strike bench lands the charge grid on a settled column and the timing
cases of the plan (after the bypass reopens, before an access edge and before
power-down, paired strikes, a strike at CLR, release-only spans). The charge
grid missed no flip at any corner, and no release-only span set a flag. The
misses are strikes at an access edge or at power-down entry, a 300 fC
ground-side strike soon after the bypass reopens that follows a supply-side
300 fC strike, and second strikes of a pair that land before the first clear.
A missed flip enters the delay row as 25 ns. The worst flagged flips took
2.15, 3.25, 2.57, 3.84 and 3.85 ns at typical, slow_cold, fast_hot, sf_cold and
fs_hot. The trip figure is the worst of 200 fast_hot samples, and 22 samples
read 0 because the supply-side sensor trips at rest. The flow figures are the
slow corner's setup slack and the fast corner's hold slack, with a 5% derate,
from `make flow-figures`.

The CPU time of each bench at one corner is given below, on one thread, with
up to nine simulations sharing the machine's eight cores, as in CI.

| Bench | Corner | CPU (min) |
|---|---|---|
| idle | fast_hot | 28 |
| pattern | typical, slow_cold, fast_hot, sf_cold, fs_hot | 32.7, 35.9, 31.2, 34.3, 32.4 |
| wake | typical, slow_cold, fast_hot, sf_cold, fs_hot | 12.9, 14.6, 13.1, 14.1, 14.0 |
| power | typical | over its 15 minute limit |
| strike | typical, slow_cold, fast_hot, sf_cold, fs_hot | 13.2, 13.2, 12.7, 13.7, 13.6 |
| stability | each corner | 0.2 |

These are the wall times of one-thread runs in that CI run. The signoff run
dispatches the pattern, strike and wake decks before the idle deck, so the
idle deck starts about 28 minutes into the run.

## 3 Set-up

The project needs the machine's EDA tools (ngspice 45, Icarus Verilog, Yosys,
OpenROAD with the stock flow in FLOW_HOME), the IHP SG13G2 kit in PDK_ROOT, and
`signoff`, the sign-off command installed on the machine. Only a last line of
SIGNOFF PASS from `signoff run` is a sign-off; SIGNOFF OPEN means that every
failing item is on the pending list (signoff/pending).

Two commands on a fresh machine:

```
make strike     # the strike bench at the typical corner (CORNER= to choose)
make test       # CI's command: build from source, unit tests, signoff run
```

`make pattern`, `make wake` and `make mc` run those benches at one corner.
`make core` draws the column into build/gds. `make rails` extracts it and
prints the wiring capacitance of the two virtual rails (section 6), and it
fails until the column's netlist matches the layout (signoff/pending).
`make model` fails until the model is built.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | block subcircuits, the column and the macro top |
| rtl/ | sequencer, its testbenches and make rules |
| benches/ | ngspice decks; whole-macro decks come from make_decks.py |
| flow/ | synthesis and OpenROAD flow scripts for the sequencer |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | design review table and design notes |
| tests/ | unit tests of the project's own measurement scripts |

## 5 Last run

A whole `.ci/run` on a clean clone at commit "make core only draws the
column" (HOME empty, CI set) ended SIGNOFF OPEN for both configurations,
exit 0. The commits after it change only text: the README, the review
tables, design note title lines and the reason of one project row of
signoff/pending. Its `make test` took 4,400 s (73 minutes) of wall
time, over the 60 minute ceiling (signoff/pending, ci-wall-time). The column
configuration passed DRC and PEX, with its LVS and strike row open. For the
macro 17 of 23 specification items passed, and every failing item is on the
pending list.

## 6 Drawn column

The column is drawn by layout/column.py from the kit's PCells. Its 16 bit
cells form an array by abutment, with every other row mirrored, so the bit
lines, the virtual rails and VDD run as straight lines along it. The sense
amplifier, write driver and precharge sit below the array, and the two
sensors and the flag latch above it, so the rails leave the array only at its
top, towards the sensors that watch them. Each of these blocks is a row of
nMOS and a row of pMOS devices, in which every diffusion column and gate
leaves its row on a Metal2 stub and lands on a Metal3 track of its net. The
nets that run between blocks are vertical Metal4 lines on the left of the
column, and each reaches the array on one short Metal3 strap at its end. Each
sensor's mirror input stands between the two halves of its copies, with a
dummy at either end. The MIM capacitors are drawn over the sensors.

![Drawn column](doc/figures/column.png)

### 6.1 Bit cell

The bit cell is a thin 6T cell, 4.65 um wide and 1.08 um tall (5.02 um2),
point-symmetric about its centre. On each side the access device and the
pull-down share one diffusion strip and its Q contact, and the pull-up stands
in the n-well in the middle. The inverters cross-couple through their gate
poly, which ends in a contact beside the opposite pull-up. The bit line, rail
and tap contacts on the top and bottom edges are shared with the mirrored
neighbour, so a pair of rows holds one substrate tap and two well taps.

The nets of the cell run on the layers given below.

| Net | Layer | Direction |
|---|---|---|
| BL, BLB | Metal2 | along the column |
| VDDV, VSSV | Metal2, two lines each, joined by a Metal3 bar on one edge | along the column |
| VDD | Metal2, from the well taps | along the column |
| VSS | Metal4, from the substrate tap | along the column |
| WL | Metal3, from a poly contact at each end | across the cell |

signoff reports the cell's area as its bounding box, 9.29 um2, which also
holds the well and the edge contacts that the cell shares with its
neighbours.

![Drawn bit cell](doc/figures/bitcell.png)

### 6.2 Figures

Both pictures are written by layout/column_png.py from the layout at commit
"Redraw the bit cell as a compact thin 6T cell and build the array by
abutment". The figures below come from `signoff run signoff/column.toml
--only drc,lvs,pex`, from the same run on a trial copy of the netlist and
from layout/rail_cap.py, all at that commit. The rail figures count wiring
only, and the budget of 70 fF includes the devices on the rail.

| Figure | Value |
|---|---|
| Column area | 6,721 um2 |
| Bit cell pitch | 4.65 um by 1.08 um, 5.02 um2 |
| DRC, bit cell and column | no violation |
| LVS, bit cell | match, 6 devices and 7 ports |
| LVS, column on the trial netlist | match, 173 devices and 30 ports |
| Column wiring | 479.3 fF |
| VDDV wiring | 28.9 fF |
| VSSV wiring | 38.8 fF |

The bit cell on its own carries 1.38 fF of VDDV wiring and 1.87 fF of VSSV
wiring, so the array accounts for about 22 fF and 30 fF of the rail figures,
and the straps and sensors for the rest. The array is 17.3 um of the
column's 142 um height, and the sensors set its 47 um width.

The column matches its schematic only after two changes to the netlist,
which were made on a trial copy outside the repository and are not yet in
the macro (signoff/pending, column:lvs). The estimated wire loads of spice/column.spice must leave the
drawn column, because LVS refuses ideal elements. The two 0.8 um
capacitors XCSG of the sensors must grow to 1.15 um, because the kit's MIM
has a minimum area of 1.30 um2 and its PCell draws nothing under 1.14 um.
Grown to 1.15 um in the schematic, they cost ground-side flips at slow_cold
and fs_hot (design notes 4.21), so the schematic keeps 0.8 um until the
opening step is set again for the extracted rails.

