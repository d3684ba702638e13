# episense_readpath

episense_readpath is the current-mode read path of one SRAM column on SKY130
(sky130A, transistor level). It reads a column of sixteen 6T cells through a
cross-coupled PMOS current conveyor into a current-controlled latch, so the
SEN-to-DOUT delay depends on the cell current rather than on the bit-line
swing. The sense core runs on a virtual rail behind a plain-Vt header, and a
static output latch on the true rail keeps DOUT through sleep. A synthesisable
SystemVerilog sequencer on a 400 MHz clock runs the column.

```
                 VDDA                      VDD          VDD
                  |                         |            |
   WL[15:0] --> column ---BL/BLB---> column_select      header --VVDD--+
  (16 x bitcell)   ^        (loads, replica,  |           ^            |
                   |         pass devices)    | RBL/RBLB  SLEEP        |
   DIN, WE --> write_driver --WBL/WBLB--+     v                        v
                                      conveyor --DL/DLB--> current_latch
                                      (P1/P2, N1/N2,         (mirror copies,
                                       preset)                separation, latch)
                                                                 | OUT/OUTB
   sequencer (rtl/sequencer.sv) --> WL, CL, WE, DIN, SEN, SLEEP   v
                                                            output_latch --> DOUT
```

## Results

Every figure below is from the transistor schematics with junction areas
and estimated wire loads, simulated by `signoff run signoff/readpath.toml`
on 2026-12-25 (run RESULTS_RUN). No layout is drawn yet, so no figure is
from an extracted netlist. The table gives the worst corner of each row.

RESULTS_TABLE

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
