* ==============================================================
* write_driver.spice   Pulls one write line low
* ==============================================================

.subckt write_driver DIN WE WBL WBLB VDD VSS

* data inverter
xip  DINB DIN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin  DINB DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DIN low pulls WBL, DIN high pulls WBLB
* Two off devices in series leave both lines floating while WE is low.
xa1  WBL  WE   NA  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2  NA   DINB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1  WBLB WE   NB  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2  NB   DIN  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends write_driver
