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

Every figure below is from the transistor schematics with junction areas
and estimated wire loads, simulated by `signoff run signoff/readpath.toml`
on 2026-12-25, the reference run. No layout is drawn yet, so no figure is
from an extracted netlist. The table gives the worst corner of each row,
and the last line of the run is `SIGNOFF OPEN`.

| row | limit | result | worst corner | status |
|---|---|---|---|---|
| whole-circuit read of a pattern and its inverse at tt (function_typical) | 32 reads | 32 | tt | met |
| the same at every corner (function) | 32 reads | 32 | all five | met |
| SEN to DOUT, weak read with 10 uA applied against it (delay) | 1.5 ns | 1.371 ns | ss_cold | met at the applied offset; measured 6 sigma is 15 to 20 uA |
| SLEEP falling to valid DOUT, smallest passing wait (wake) | 10 ns | 6.06 ns, wait 0 | ss_cold | met |
| BL to BLB while sensing (bitline_difference) | 50 mV | 62.1 mV | sf_cold | not met (38 to 62 mV) |
| read-path current in sleep, array excluded (sleep_current) | 50 nA | 0.76 nA | ff_hot | met |
| energy a read at 100 MHz (energy) | 2.0 pJ | 2.42 pJ | tt | not met |
| sense margin (goal sense_margin) | 1.0 | 0.88 | ff_hot sigma | not met |
| offset sigma, 30 samples (offset_sigma_*) | none | 2.49 to 3.35 uA | ff_hot | printed |
| cell read current (cell_read_current) | none | 17.65 uA | ss_cold | printed |
| leakage of 15 cells (cell_leakage) | none | 0.049 nA | ff_hot | printed |
| conveyor input resistance (conveyor_stability) | above 0 | 1615 ohm | ff_hot | met |
| delay change with twice the bit-line capacitance (delay_bitline_cap) | 15% | 0.47% | ss_cold | met (stretch) |
| SEN to DOUT at 1.0 ns (delay_stretch) | 1.0 ns | 1.371 ns | ss_cold | not met (stretch) |
| load over cell current, project row (load_to_cell) | 1.2 | 1.37 | sf_cold | met |
| conveyor margins to saturation, project rows | 0 mV | 45 mV (P1) | ff_hot | met |
| VVDD at the SLEEP edge, project row (rail_collapsed_at_wake) | 100 mV | 0.07 mV | fs_cold | met |
| offset sigma against the applied 10 uA, project row (offset_within_applied) | 1.667 uA | 3.12 uA | tt | not met |
| offset sigma at ff_hot, project row (offset_budget_ff_hot) | 2.5 uA | 3.35 uA | ff_hot | not met |
| real-number model against transistors (model_agreement) | 15% | not built | | pending |
| sequencer bench, reset test, flow (logic_*) | | not built | | pending |

Rows that are not met stand in `signoff/pending` with their measured
values, together with every part not built yet (the real-number model, the
sequencer's own benches and flow, the drawn core and the planted faults).

## Tools and use

The project needs `signoff`, the machine's tested sign-off command, together
with ngspice 45 (with d_cosim and Icarus's ivlng), Icarus Verilog 13 and the
SKY130 PDK under `$PDK_ROOT`. Only `SIGNOFF PASS`, the last line of
`signoff run`, is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list.

| command | what it does |
|---|---|
| `make read` | builds the sequencer's co-simulation and runs the whole-circuit read at tt, printing its figures |
| `make test` | runs pytest, then `signoff run` on each configuration in `signoff/` |
| `.ci/run` | installs the Python packages into `build/venv`, runs `make test`, and prints `signoff/pending` and its run time |

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `column.spice` is typed out by `scripts/column.py` |
| `rtl/` | the sequencer |
| `benches/` | ngspice benches, the co-simulation wrapper and drivers, the wake bench's runner |
| `readpath/` | waveform measurements used by the benches |
| `scripts/` | gm/ID tables, column netlist and datasheet plots |
| `signoff/` | configuration, locked limits copy and the pending list |
| `doc/` | datasheet, budgets, review table, design notes, gm/ID tables and plots |
| `tests/` | pytest cases and the wrapper's Icarus check |
