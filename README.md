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

At the pins, PD, the wake edge and READY follow three rules. The clock enters
through CLK OR PD (sg13g2_or2_2, ahead of the clock buffer), so PD may rise
and fall only while CLK is high: a PD rise while CLK is low is an extra rising
edge at every input register, the timing block and the sequencer, and a PD
rise just after CLK falls is a runt pulse. The wake edge is the first rising
CLK edge after PD falls. CE is gated by READY, latched through the high clock
phase, so an access presented before READY rises is ignored, a write included.

## 2 Results

Every figure below is from the schematic with estimated wire loads, because
the macro does not run on the drawn column yet. The figures come from the
clean-clone run of `.ci/run` at commit "Design notes 5.1: the column as a
tile, drawn and not merged, with the runs that held it back; pending rows"
(section 5), except where a row says otherwise. Rows still open stand in
signoff/pending with their reason.

| Row | Limit | typical | slow_cold | fast_hot | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|---|
| function_typical, function (errors) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| pattern_false_flags | 0 | 0 | 0 | 0 | 0 | 0 | met |
| strike_missed | 0 | 25 | 19 | 43 | 21 | 37 | open, attempt 3 |
| strike_flag_delay (ns) | at most 5 | 25 | 25 | 25 | 25 | 25 | open, attempt 3 |
| worst flagged flip (ns), `signoff sim` | | 3.69 | 4.83 | 1.78 | 2.43 | 4.89 | |
| strike_stuck_flags (project) | 0 | 0 | 0 | 0 | 9 | 0 | open, attempt 2 |
| strike_bias_missed (project) | 0 | 4 | 11 | 1 | 3 | 8 | open, attempt 1 |
| powerup_flags (project, 2 ns, 20 ns, 1 us) | 0 | 0 | 0 | | | | met |
| read_access (ns), read in a burst | at most 4 | 1.05 | 1.72 | 0.76 | 1.34 | 1.34 | met |
| read_access_slow (ns, stretch) | at most 2.5 | | 1.72 | | | | met |
| sensor_stability (deg) | at least 45 | 85.6 | 81.5 | 87.9 | 83.8 | 86.6 | met |
| sensor_hold_drop (mV, project) | 80 to 150 | 102.3 to 115.1 | 90.7 to 91.2 | 112.6 to 148.4 | 89.1 to 90.2 | 114.3 to 148.8 | met |
| wake_time (ns) | at most 200 | 131.3 | 132.0 | 130.9 | 131.6 | 131.6 | met |
| wake_false_flags | 0 | 0 | 0 | 0 | 0 | 0 | met |
| idle_false_flags | 0 | | | 0 | | | met |
| reference_startup (ns) | at most 200 | 149.7 | 198.0 | 63.6 | 176.2 | 115.0 | met |
| trip_margin (%) | at least 10, 200 samples | | | 0 (23 of 180 under 10, 20 without a figure) | | | open |
| read_snm, hold_snm (mV, mean - 3 sigma) | at least 60 | | | 136.9, 278.4 (125 C) | | | met, hold on a stand-in |
| mc_failures | 0 | | 0 | 0 | | | met |
| power_active (uW), `signoff sim` | at most 400 | 306.0, earlier netlist, before the hold and the PD delay | | | | | open |
| power_down (uA), `signoff sim` | at most 1 | 1.063, earlier netlist, before the hold and the PD delay | | | | | open |
| model_agreement | 15% | | | | | | not built |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | | | met |
| flow_route, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0, +0.075, +0.060 | | | | | met |

The worst flagged flips are from `signoff sim`, strike, at "Fallback: the
access bypass stays closed to the next edge", whose strike figures the CI run
repeated. The read access is measured inside a burst; a first access that
waits for the bypass took 1.29 ns at typical before the fallback (design
notes 4.27). The power figures come from one `signoff sim` run of the power
deck on a quiet machine, at "Design note 2.10: no variance claimed for the
loaded CPU times", before the hold and the PD delay, because in CI the deck
stops at its 15 minute limit.

The strike bench runs the case list of the plan's section 7 with every strike
source shown to deliver its charge. The charge grid on a settled column, the
cases before an access edge and before PD, the pairs, the clear cases and
part of the grid struck with a bias-dependent source (design notes 4.32)
print one line a class in `make strike`. Of the 145 misses over the five
corners, 134 are ground-side flips. A ground-side flip is lost in the tens
of nanoseconds in which the ground rail settles after the bypass opens or
after a column's own bypass pulse (design notes 4.30 and 4.31), and at
slow_cold, as at fs_hot, one on a long-settled column can also flag later
than 5 ns. Opening the bypass at the falling edge of each access cycle took
typical to no miss, but it set false flags in the pattern at typical and the
cold corners, so it was set aside (design notes 4.31).

The CPU time of each bench at one corner is given below, on one thread with
other runs sharing the machine, so the figures carry the load of the day. The
pattern figures are from the runs of design note 2.11 (read clamp at 10 GHz),
wake and power from design note 2.10 (clamp at 16 GHz), the strike figures from
the runs of design note 4.32 (with the bias-dependent class), mc from design
note 2.11, and the power-up figures are wall times of the runs named above.

| Bench | Corner | CPU (min) |
|---|---|---|
| pattern | typical | 23.0 (wall, seven runs sharing the machine) |
| pattern | typical, slow_cold, fast_hot, clamp at 16 GHz | 22.4, 23.9, 19.2 |
| wake | typical, slow_cold | 6.1, 7.4 |
| idle | fast_hot | 28 (previous) |
| power | typical | 14.8 |
| strike | typical, slow_cold | 19.4, 21.9 |
| powerup | typical, one run a ramp (2 ns, 20 ns, 1 us) | 2.3, 2.3, 3.7 |
| mc | each sample | 0.06 to 0.07 |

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

A whole `.ci/run` on a clean clone at commit "Design notes 5.1: the column as
a tile, drawn and not merged, with the runs that held it back; pending rows"
(HOME empty, CI set, ../shared beside it) ended with exit 0 after 3,806 s
(63.4 minutes), over the 60 minute ceiling (signoff/pending, ci-wall-time).
The column configuration ended SIGNOFF OPEN: DRC passed, and LVS, PEX and its
strike row are open and listed, because the drawn column predates this stage.
The macro configuration ended SIGNOFF OPEN: its spec check took 3,791 s, 19
of 27 items passed, every failing item is on the pending list, and both
planted faults were caught.

## 6 Drawn column

The drawing described here predates the hold switches, the column bypass
drive and the flag-latch clear of this stage, and it does not tile. A tile
4.625 um wide was drawn and passed DRC and LVS with its neighbours, but it is
not merged: its device sizes set false flags in the pattern at slow_cold, and
its extraction missed most grid flips (design notes 5.1).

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

