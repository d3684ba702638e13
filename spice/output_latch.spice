* ==============================================================
* output_latch.spice   Static DOUT latch on the true rail
* ==============================================================

.subckt output_latch OUT OUTB SEN DOUT VDD VSS

* local inverters of SEN, OUT and OUTB
xsp  SENB SEN  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.25  ad=0.29  as=0.29  pd=2.58 ps=2.58
xsn  SENB SEN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xop  OUTN OUT  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.25  ad=0.29  as=0.29  pd=2.58 ps=2.58
xon  OUTN OUT  VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xobp OBN  OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.25  ad=0.29  as=0.29  pd=2.58 ps=2.58
xobn OBN  OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* holding inverters
xh1p DB D  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1n DB D  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2p D  DB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2n D  DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* write stacks, enabled by SEN
* Each write drives both sides, so neither edge waits for a keeper. OUT
* high writes 1 (DB low, D high); OUTB high writes 0 (D low, DB high).
* The pull-up stacks sit behind a SENB device at L = 0.25, so in sleep
* each is two off devices.
xw1a DB OUT  W1  VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xw1b W1 SEN  VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xw0a D  OUTB W0  VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xw0b W0 SEN  VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu1a D  OUTN U1  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu1b U1 SENB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25  ad=1.74 as=1.74 pd=12.58 ps=12.58
xu0a DB OBN  U0  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu0b U0 SENB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25  ad=1.74 as=1.74 pd=12.58 ps=12.58

* DOUT driver, behind a small inverter on D
* A driver on DB itself saw the sharp edge of the write stacks and kicked
* DOUT 0.23 V past the rail through its gate-drain capacitance, so its
* gate edge is slowed by a small inverter. Most of DOUT's load is the
* driver's own drains, so a 4 um PMOS is faster than a 6 um one. With
* the inverter's PMOS at 1.2 um DOUT passes a rail by 0.13 V in a read at
* ss_cold, and by 0.14 V at 1.4 um.
xbp  DX   D  VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbn  DX   D  VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdp  DOUT DX VDD VDD sky130_fd_pr__pfet_01v8 w=4   l=0.25 ad=1.16  as=1.16  pd=8.58 ps=8.58
xdn  DOUT DX VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends output_latch
