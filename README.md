# episense_readpath

episense_readpath is the current-mode read path of one SRAM column on SKY130
(sky130A, transistor level). It reads a column of sixteen 6T cells through a
cross-coupled PMOS current conveyor into a current-controlled latch, so the
SEN-to-DOUT delay depends on the cell current rather than on the bit-line
swing. The sense core runs on a virtual rail behind a plain-Vt header, and a
static output latch on the true rail keeps DOUT through sleep. A synthesisable
SystemVerilog sequencer on a 400 MHz clock runs the column.

```
 WL[15:0]                          CL, SLEEP               SEN                 SEN
    |                                  |                    |                   |
    v                                  v                    v                   v
+--------+ BL   +---------------+ RBL  +----------+ DL   +---------------+ OUT  +--------------+
| column |----->| column_select |----->| conveyor |----->| current_latch |----->| output_latch |--> DOUT
| 16 x   |<---->| loads, replica| RBLB | P1 P2    | DLB  | mirror copies | OUTB | on VDD       |
| bitcell| BLB  | pass devices  |----->| N1 N2    |----->| latch on VVDD |----->|              |
+--------+      +---------------+  VB  +----------+      +---------------+      +--------------+
                      ^    |---------------^                     ^ VVDD
                      | WBL, WBLB                           +--------+
               +--------------+                             | header |<-- SLEEP
  DIN, WE ---->| write_driver |                             +--------+
               +--------------+
```

## Results

Every figure below comes from the final run: `.ci/run` on a clean clone
with an empty HOME on 2026-12-25 (commit 4fed8d3), which ran `signoff run
signoff/readpath.toml` and `signoff run signoff/core.toml` and took
706 s on 8 cores. The read path's rows simulate the drawn core
(conveyor, current latch, header and output latch) from its extracted
layout, capacitance only, and the column, column select, bias, clamp and
write driver from their schematics with junction areas and estimated
wire loads. The table gives the worst corner of each row. The last line
of each run is `SIGNOFF OPEN`, so the IP is not signed off: every row
that fails is listed in `signoff/pending` with its reason. Every row at
every corner, with its margin, is in `doc/results.rst`, and
`doc/datasheet.rst` is the datasheet. A later clean-clone run of
`.ci/run` on commit da16ed3, after changes to measurement code, tests
and docs only, took 723 s and gave every figure of both configurations
unchanged.

| row | limit | result | worst corner | source | status |
|---|---|---|---|---|---|
| write and read back 32 words (function, function_typical) | 32 reads | 32 | all five | extracted core | met |
| SEN to DOUT, read of 0 against 10 uA, the mean + 6 sigma that the offset rows allow (delay) | 1.5 ns | 1.089 ns | ss_cold | extracted core | met |
| SLEEP falling to valid DOUT, smallest passing wait (wake) | 10 ns | 5.70 ns, wait 0 | ss_cold | extracted core | met |
| BL to BLB while sensing (bitline_difference) | 50 mV | 101 mV | ff_hot | extracted core | open |
| read-path current in sleep (sleep_current) | 50 nA | 4.7 nA, 2.7 nA of it from VDDA | ff_hot | extracted core | met |
| energy a read at 100 MHz, input pins counted (energy) | 2.0 pJ | 2.93 pJ | tt | extracted core | open |
| model against transistors, SEN to DOUT (model_agreement) | 15% | 1.9% | ff_hot | model against the extracted core | met |
| offset mean, the current injected on BL alone, with no word selected, at which the read flips, 30 samples (offset_mean, project, judged at tt) | within 1 uA | -0.41 uA | tt | extracted core | met |
| offset sigma of the same current, 30 samples (offset_sigma, project, judged at tt, printed at every corner) | 1.5 uA | 1.16 uA at tt, 1.07 to 1.26 uA at the others | fs_cold | extracted core | met |
| sense margin, from the offset sigma of the same current (goal) | 1.0 | 2.36 | sigma at fs_cold | extracted core | met |
| load over cell current (load_to_cell, project) | 1.2 to 1.5 | 1.20 to 1.37 | sf_cold | extracted core | met |
| VVDD to 95% after SLEEP falls (vvdd_rise, project) | 2 ns | 1.27 ns | ss_cold | extracted core | met |
| VB 2.5 ns after waking (replica_start, project) | 4 mV | 13.9 mV | sf_cold | extracted core | open |
| VB over the first read after waking (bias_settled_at_wake, project) | 4 mV | 31.0 mV | ss_cold | extracted core | open |
| conveyor devices' margin to saturation (p1, p2, n1_saturation, project) | above 0 | 141 mV at least | ff_hot | extracted core | met |
| conveyor input resistance at the read point and at balance (project) | above 0 | 1783 ohm at least | sf_cold | extracted core | met |
| input resistance times cell current (rin_cell_drop, project) | 35 mV | 97 mV | ff_hot | extracted core | open |
| delay change with twice the bit-line capacitance (stretch) | 15% | 3.1% | ss_cold | extracted core | met |
| SEN to DOUT within 1.0 ns (stretch) | 1.0 ns | 1.089 ns | ss_cold | extracted core | missed, gates nothing |
| sequencer bench, failures (logic_bench) | 0 | 0 | one run | model and RTL in Icarus | met |
| sequencer outputs unknown after reset (logic_reset) | 0 | 0 | one run | RTL in Icarus | met |
| sequencer setup slack, slow and fast corners, 5% derate (logic_setup) | 0 ns | 0.052 ns | slow (ss, -40 C, 1.60 V) | routed sequencer | met |
| sequencer hold slack, same run (logic_hold) | 0 ns | 0.117 ns | fast | routed sequencer | met |
| sequencer routing and antenna violations, same run (logic_routed) | 0 | 0 | | routed sequencer | met |
| core cells: DRC (KLayout and Magic), LVS, extraction | clean | clean | four cells | layout | met |
| core latch resolving a weak read against 10 uA, SEN to OUT (latch_resolve, project) | 0.75 ns | 0.624 ns | ss_cold | extracted cell | met |
| core latch node to DOUT (latch_to_dout, project) | 0.35 ns | 0.320 ns | ss_cold | extracted cells | met |
| core width | 40 um | 26.5 um | | layout | met |
| core area (goal of the plan) | 1,500 um2 | 2,089 um2 | | layout | open |
| planted faults: header at a fifth, DOUT holding PMOS at minimum length, mirror copies at half width, wait counter one short, latch finger left off | caught | 5 of 5 | | | met |

The delay bench prints its stage times and the energy bench each block's
share; both stand against the plan's budgets in `doc/budgets.rst`
(sections 6 and 7).

The crossings outside the five corners are schematic runs of `make
crossings`, recorded with their misses in `doc/crossings.rst`.

## Tools and use

The project needs `signoff`, the machine's tested sign-off command. Only
`SIGNOFF PASS`, the last line of `signoff run`, is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.
It also needs ngspice 45 (with d_cosim and Icarus's ivlng), Icarus
Verilog 13, the SKY130 PDK under `$PDK_ROOT`, and for the sequencer's
flow the OpenROAD flow scripts under `$FLOW_HOME` with Yosys (read_slang
built in), OpenROAD and KLayout on the path. `make` installs what is
missing and the Python packages into `build/venv` (`scripts/setup.sh`).

| command | what it does |
|---|---|
| `make read` | sets up, builds, runs the whole-circuit read at tt on the extracted core, prints its figures, leaves the waveforms in `build/read/read_tt.png` and ends with a line giving the correct reads and each open row with its pending reason; it fails only on a wrong read, a missing tool or a miss that is not pending |
| `make test` | sets up, builds, runs pytest, then `signoff run` on each configuration in `signoff/` |
| `.ci/run` | the same set-up, `make build` and `make test`, then prints `signoff/pending` and its run time |
| `make flow` | takes the sequencer through the kit's stock OpenROAD flow into `build/flow/` and prints its slacks and violations (about 2 minutes on 2 threads) |
| `make model-plot` | runs the model bench at ss_cold and tt and a latch sweep, and writes `doc/plots/model_delay.png` and its CSV (outside CI, about 10 minutes) |
| `make crossings` | runs the shortest benches at the corner crossings and writes `doc/crossings.rst` (outside CI, about 16 minutes on 8 cores) |
| `make sensitivity`, `make noise` | offset share of each matched pair, and the noise estimate, recorded in `doc/budgets.rst` |
| `make layout`, `make png` | draws the core into `build/gds/`, and its picture `doc/plots/core.png` |

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `column.spice` is typed out by `scripts/column.py` |
| `rtl/` | the sequencer |
| `model/` | the real-number model of the read path |
| `flow/` | the sequencer's flow script, its settings and constraints, and the reader of its figures |
| `layout/` | `core.py`, the gdstk script that draws the core |
| `benches/` | ngspice benches, the co-simulation wrapper and drivers, the command benches (wake, model, logic and reset) and their SystemVerilog testbenches |
| `readpath/` | waveform measurements, the model's fit and the command benches' deck helpers |
| `scripts/` | gm/ID tables, column netlist, crossings, offset shares, noise, results tables and plots |
| `signoff/` | the read path's and the core's configurations, locked limits copy and the pending list |
| `doc/` | datasheet, budgets, review table, design notes, gm/ID tables and plots |
| `tests/` | pytest cases, the wrapper's Icarus check and the planted faults' patches |
