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
the column is not drawn yet. Most come from two sets of `signoff sim` runs,
one bench at a time, made on 2026-12-23. The access, reference, mc and snm
figures come from runs at commit "Freeze sensors and benches". The pattern,
wake, idle, strike and stability figures come from runs of the present decks
on the same circuits, and the clean-clone run of section 5 printed the same
values. CI repeats every one of them in `signoff run`, and rows still open
stand in signoff/pending with their reason.

| Row | Limit | typical | slow_cold | fast_hot | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|---|
| function_typical (errors) | 0 | 0 | | | | | met |
| function (errors) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| pattern_false_flags | 0 | 0 | 0 | 0 | 15 | 0 | open |
| wake_time (ns) | at most 200 | 131.3 | 132.1 | 130.9 | 131.6 | 131.6 | met |
| wake_false_flags | 0 | 0 | 0 | 0 | 0 | 0 | met |
| idle_false_flags | 0 | | | 0 | | | met |
| read_access (ns) | at most 4 | 1.03 | 1.69 | 0.75 | 1.32 | 1.31 | met |
| read_access_slow (ns, stretch) | at most 2.5 | | 1.69 | | | | met |
| reference_startup (ns) | at most 200 | 149.7 | 198.0 | 63.6 | 176.2 | 115.0 | met |
| sensor_stability (deg) | at least 45 | 85.4 | 83.7 | 91.1 | 83.9 | 89.4 | met |
| strike_missed | 0 | 0 | 10 | 0 | 0 | 2 | open |
| strike_flag_delay (ns) | at most 5 | 2.05 | 25 | 1.66 | 2.74 | 6.69 | open |
| trip_margin (%) | at least 10, 200 samples | | | 0 on 79 of 165 samples, 35 void | | | open |
| read_snm (mV, mean - 3 sigma) | at least 60 | | 174.0 (125 C) | 136.9 (125 C) | | | met |
| hold_snm (mV, mean - 3 sigma) | at least 60 | | 302.4 (125 C) | 278.4 (125 C) | | | met on a stand-in |
| mc_failures (200 samples, -40 and 125 C) | 0 | | 0 | 0 | | | met |
| power_active (uW) | at most 400 | 315.2 (40 minute limit) | | | | | open |
| power_down (uA) | at most 1 | 11.65 (40 minute limit) | | | | | open |
| model_agreement | 15% | | | | | | not built |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | | | met |
| flow_route, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0, +0.075, +0.060 | | | | | met |

The trip and power figures come from the clean-clone run of `.ci/run` at
commit "Design note on the power deck" (section 5). That run gave the power
deck 40 minutes, and it needed about 30 at the end of the run. Its CI limit
is now its 15 minute budget, so the power rows give no figure in CI, and the
power-down current is over its limit anyway.

At slow_cold the strike figure of 25 ns is the value given to a flip that
finds its flag still set from the previous strike, and the worst flip that
was flagged took 4.05 ns. The strike bench printed a critical charge of
10 fC at typical, slow_cold and sf_cold, 15 fC at fast_hot and 5 fC at
fs_hot, and a minimum flagged charge of 3 fC at typical. The flow figures are
the slow corner's setup slack and the fast corner's hold slack, with a 5%
derate, from `make flow-figures`.

The CPU time of each bench at one corner is given below, on one thread, with
up to nine simulations sharing the machine's eight cores, as in CI. The
whole-macro decks ran about 1.8 times slower this way than in the runs of the
Review of the first cut (finding R1), which had less beside them: 9.5 CPU
minutes for the wake deck at typical and 28.7 for the pattern deck.

| Bench | Corner | CPU (min) |
|---|---|---|
| idle | fast_hot | 68.0 |
| pattern | typical, slow_cold, fast_hot, sf_cold, fs_hot | 53.3, 56.2, 40.9, 47.1, 40.5 |
| wake | typical, slow_cold, fast_hot, sf_cold, fs_hot | 16.9, 19.1, 16.6, 17.9, 16.2 |
| power | typical | about 32, mostly alone |
| strike | typical to fs_hot | 8.0 to 9.9 |
| stability | each corner | 0.2 |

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
`make core` and `make model` fail until the column is drawn and the model is
built.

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

A whole `.ci/run` on a clean clone at commit "Design note on the power deck"
ended SIGNOFF OPEN, with function_typical met and every failing row on the
pending list. Its `make test` took 7,057 s. The power deck was dispatched last
and ran for about 30 minutes alone at the end, so its CI limit is now its
15 minute budget, which takes about 17 minutes off that time. The whole-macro
decks are memory-bound and take about 490 of CI's 750 CPU minutes, so CI
needs about 100 minutes on eight cores, over the 60 minute ceiling, until the
sensor pair and flag latch shed half their devices.
