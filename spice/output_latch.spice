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
xobn OBN  OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* holding inverters, and the inverter that holds DOUT
xh1p DB   D  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1n DB   D  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2p D    DB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2n D    DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh3p DOUT DB VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.25 ad=0.29   as=0.29   pd=2.58 ps=2.58
xh3n DOUT DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58

* write stacks, enabled by SEN
* Each write drives both sides, so neither edge waits for a keeper. OUT
* high writes 1 (DB low, D and DOUT high); OUTB high writes 0 (D and DOUT
* low, DB high). DOUT has stacks of its own beside those of D, so it is
* written as fast as D and no driver stage follows the latch. D only has
* to turn the holding inverters over, so its stacks are narrow, which
* keeps gate off OUTB and SENB. The pull-up stacks sit behind a SENB
* device at L = 0.25, so in sleep each is two off devices.
xw1a DB   OUT  W1  VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xw1b W1   SEN  VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xw0a D    OUTB W0  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xw0b W0   SEN  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xw2a DOUT OUTB W2  VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xw2b W2   SEN  VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xu1a D    OUTN U1  VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xu1b U1   SENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xu2a DOUT OUTN U2  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu2b U2   SENB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu0a DB   OBN  U0  VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xu0b U0   SENB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58  ps=6.58
.ends output_latch
