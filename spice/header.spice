* ==============================================================
* header.spice   Sleep header and virtual rail
* ==============================================================

.subckt header SLEEP VVDD VDD VSS

* gate buffer on VDD
xb1p SB   SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n SB   SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2p GATE SB    VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n GATE SB    VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* header
* L = 0.5 keeps the off current at ff_hot inside its 20 nA share.
xh   VVDD GATE VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* MOS decoupling on VVDD
xdc  VSS VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends header
