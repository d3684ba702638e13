* ==============================================================
* output_latch.spice   Static DOUT latch on the true rail
* ==============================================================

.subckt output_latch OUT OUTB SEN DOUT VDD VSS

* holding inverters
* The PMOS are the only pull-up of the side that a write releases, so
* they set how fast DB rises on a write of 0; L = 0.5 keeps their sleep
* leakage at a few pA.
xh1p DB D  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
xh1n DB D  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xh2p D  DB VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
xh2n D  DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* write stacks, enabled by SEN
* OUT high with SEN writes 1 (DB low); OUTB high with SEN writes 0.
xw1a DB OUT  W1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xw1b W1 SEN  VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xw0a D  OUTB W0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xw0b W0 SEN  VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DOUT driver
xdp  DOUT DB VDD VDD sky130_fd_pr__pfet_01v8 w=3   l=0.5  ad=0.87  as=0.87  pd=6.58 ps=6.58
xdn  DOUT DB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends output_latch
