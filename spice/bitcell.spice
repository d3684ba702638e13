* ==============================================================
* bitcell.spice   6T storage cell, read-current sized
* ==============================================================

.subckt bitcell WL BL BLB VDDA VSS
* access: long channel sets the read current near 20 uA at tt, which
* keeps the bias energy and the pass-device drop inside their budgets
xna1 BL  WL Q   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna2 BLB WL QB  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down: twice the access width keeps the read disturb small
xnd1 Q   QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd2 QB  Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pull-up: weak, so the access device wins a write at fs_cold
xpu1 Q   QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu2 QB  Q  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bitcell
