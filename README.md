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

The figures below come from `signoff sim` runs of one bench at a time, made on
2026-12-23 at commit "Freeze sensors and benches", on the schematic with
estimated wire loads (the column is not drawn yet). CI repeats them in
`signoff run`. Rows still open stand in signoff/pending with their reason.

| Row | Limit | typical | slow_cold | fast_hot | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|---|
| read_access (ns) | at most 4 | 1.03 | 1.69 | 0.75 | 1.32 | 1.31 | met |
| read_access_slow (ns, stretch) | at most 2.5 | | 1.69 | | | | met |
| reference_startup (ns) | at most 200 | 149.7 | 198.0 | 63.6 | 176.2 | 115.0 | met |
| sensor_stability (deg) | at least 45 | 85 | no figure | 64.0 | 83.9 | 87.3 | open |
| strike_missed | 0 | 0 | void run | 0 | 0 | 2 | open |
| strike_flag_delay (ns) | at most 5 | 2.05 | void run | 1.66 | 2.74 | 4.37 | open |
| trip_margin (%) | at least 10, 200 samples | | | 0 on 2 of 8 samples | | | open |
| read_snm (mV, mean - 3 sigma) | at least 60 | | 174.0 (125 C) | 136.9 (125 C) | | | met |
| hold_snm (mV, mean - 3 sigma) | at least 60 | | 302.4 (125 C) | 278.4 (125 C) | | | met on a stand-in |
| mc_failures (200 samples, -40 and 125 C) | 0 | | 0 | 0 | | | met |
| function_typical, function, pattern_false_flags | 0 | not finished | not finished | not finished | not finished | not finished | open |
| wake_time, wake_false_flags | 200 ns, 0 | not finished | not finished | not finished | not finished | not finished | open |
| idle_false_flags | 0 | | | not finished | | | open |
| power_active, power_down | 400 uW, 1 uA | not finished | | | | | open |
| model_agreement | 15% | | | | | | not built |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | | | met |
| flow_route, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0, +0.075, +0.060 | | | | | met |

The strike bench printed a critical charge of 10 fC at typical, slow_cold and
sf_cold, 15 fC at fast_hot and 5 fC at fs_hot, and a minimum flagged charge of
3 fC at typical. The flow figures are the slow corner's setup slack and the
fast corner's hold slack, with a 5% derate, from `make flow-figures`.
"Not finished" means that the deck ran past its CI limit. A pattern run at
typical outside CI used over 56 CPU minutes without finishing, so the
whole-macro decks must be shortened before they can be judged.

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

A whole `.ci/run` on a clean clone was started at commit "Add rail sensors,
flag latch, reference and strike bench" and stopped part-way, after the
pattern decks had run for over 50 minutes, because the whole-macro decks had
no CI limits yet. CI's wall time is therefore not recorded yet. With the
limits now in the configuration, the longest deck stops after 25 minutes.
