# cabin-upset-sram

sram16x16 is a 16-word by 16-bit single-port SRAM hard macro on IHP SG13G2
(sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C, 100 MHz). Every column holds
its sixteen 6T cells on a pair of virtual rails, and a built-in current sensor
sits in each rail. A particle strike that flips a holding cell draws a pulse of
charge from one of the rails, the sensor in that rail trips, and the column's
flag latch is set without a read. The sequencer carries the flag into a sticky
ERR bit. During accesses and in power-down a bypass ties both rails to the
supplies and no strike is watched.

## 1 Block diagram

```
            CLK  PD          A[3:0] D[15:0] CEN WEN         ECLR[15:0] RSTN
             |    |               |                              |
          CLK OR PD ----------> 22 input registers          +-----------+
             |                    |                         | sequencer |--> READY, ERR[15:0]
             |              timing (replica bitline)        |  (RTL)    |
             |              row decoder, 16 wordlines       +-----------+
             |                    |                   BYP ARM |  ^ FLAG   | PDREF
             v                    v                           v  |        v
   +------------------------------------------------------+   reference
   | column x16:  VDD --[bics_vdd]-- VDDV                  |  (beta multiplier,
   |              16 x 6T cells, precharge, write driver,  |   VBN, VBP to 32
   |              StrongARM sense amplifier --> Q          |   sensors)
   |              VSS --[bics_vss]-- VSSV                  |
   |              SETN, SETP --> flag latch --> FLAG       |
   +------------------------------------------------------+
```

The blocks are hand-written SPICE subcircuits in spice/, one a file. ECLR is a
16-bit port, and each bit clears only its own ERR bit. The sequencer is
SystemVerilog in rtl/. It runs in ngspice through d_cosim in the
whole-macro benches, and as synthesised kit cells in the power bench.

## 2 Results

Every figure below is from the schematic with estimated wire loads, because
the column is not drawn yet. All come from the clean-clone run of `.ci/run`
in section 5 (`signoff run`, at commit "Pending list for the rebuilt
sensors"), except the power figures, which come from the earlier clean-clone
run at commit "Design note on the power deck" with the first-cut sensors and
a 40 minute limit. Rows still open stand in signoff/pending with their reason.

| Row | Limit | typical | slow_cold | fast_hot | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|---|
| function_typical (errors) | 0 | 0 | | | | | met |
| function (errors) | 0 | 0 | no value | 0 | 0 | 0 | open |
| pattern_false_flags | 0 | 0 | no value | 0 | 0 | 0 | open |
| wake_time (ns) | at most 200 | 131.3 | 132.1 | 130.9 | 131.6 | 131.6 | met |
| wake_false_flags | 0 | 0 | 0 | 0 | 0 | 0 | met |
| idle_false_flags | 0 | | | 0 | | | met |
| read_access (ns) | at most 4 | 1.03 | 1.69 | 0.75 | 1.32 | 1.31 | met |
| read_access_slow (ns, stretch) | at most 2.5 | | 1.69 | | | | met |
| reference_startup (ns) | at most 200 | 149.7 | 198.0 | 63.6 | 176.2 | 115.0 | met |
| sensor_stability (deg) | at least 45 | 85.9 | 84.2 | 88.5 | 83.5 | 87.6 | met |
| strike_missed | 0 | 0 | 0 | 0 | 4 | 2 | open |
| strike_flag_delay (ns) | at most 5 | 1.53 | 2.33 | 1.30 | 25 | 25 | open |
| trip_margin (%) | at least 10, 200 samples | | | 0 (29 of 200 under 10) | | | open |
| read_snm (mV, mean - 3 sigma) | at least 60 | | | 136.9 (125 C) | | | met |
| hold_snm (mV, mean - 3 sigma) | at least 60 | | | 278.4 (125 C) | | | met on a stand-in |
| mc_failures (200 samples, -40 and 125 C) | 0 | | 0 | 0 | | | met |
| power_active (uW) | at most 400 | 315.2 (first-cut sensors, 40 minute limit) | | | | | open |
| power_down (uA) | at most 1 | 11.65 (first-cut sensors, 40 minute limit) | | | | | open |
| model_agreement | 15% | | | | | | not built |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | | | met |
| flow_route, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0, +0.075, +0.060 | | | | | met |

At fs_hot and sf_cold the strike figure of 25 ns is the value given to a
missed flip. The worst flagged flips took 4.72 ns at fs_hot and 1.55 ns at
sf_cold. The fs_hot misses are 300 fC ground-side strikes landed 20 ns after
the bypass opens, and the sf_cold misses are flips that find the flag still
set from the previous strike. The trip figure is the worst of 200 fast_hot
samples. 22 samples read 0 because the supply-side sensor trips at rest. The
flow figures are the slow corner's setup slack and the fast corner's hold
slack, with a 5% derate, from `make flow-figures`.

The CPU time of each bench at one corner is given below, on one thread, with
up to nine simulations sharing the machine's eight cores, as in CI.

| Bench | Corner | CPU (min) |
|---|---|---|
| idle | fast_hot | 46 |
| pattern | typical, slow_cold, fast_hot, sf_cold, fs_hot | 34.3, 25.9 (stopped at 747 ns), 32.7, 36.6, 31.9 |
| wake | typical, slow_cold, fast_hot, sf_cold, fs_hot | 11.7, 12.0, 11.2, 12.2, 11.0 |
| power | typical | over its 15 minute limit |
| strike | typical to fs_hot | 5.3 to 5.9 |
| stability | each corner | 0.2 |

These are the wall times of one-thread runs in that CI run. Before the sensor
rebuild the same decks took 53.3 to 40.5 minutes (pattern), 16.2 to 19.1
(wake), 68 (idle) and 8 to 10 (strike).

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

A whole `.ci/run` on a clean clone at commit "Pending list for the rebuilt
sensors" (HOME empty, CI set) ended SIGNOFF FAIL, exit 2. Its `make test`
took 73 minutes of wall time, over the 60 minute ceiling. 15 of 23
specification items passed. The pattern deck at slow_cold stopped at 747 ns
with "timestep too small" at the clock-entry OR gate, so function and
pattern_false_flags have no value there. Those two rows were then added to
the pending list with that reason, and CI was not run again after that
change. Every other failing row was already on the pending list.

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

