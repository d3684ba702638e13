* ==============================================================
* readpath.spice   Column read path, top level with wire loads
* ==============================================================

.subckt readpath WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ CL WE DIN SEN SLEEP DOUT VDDA VDD VSS VSSA

* array on its own ground, so the array's current can be told apart
xcol  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+     BL BLB VDDA VSSA column

xsel  BL BLB RBL RBLB CL WE WBL WBLB SLEEP VB VDDA VSS column_select
xbias CL SLEEP VB VDDA VSS bias
xclmp BL BLB RBL RBLB CL WE SLEEP VB VDDA VSS clamp
xwd   DIN WE WBL WBLB VDD VSS write_driver
xcv   RBL RBLB DL DLB CL SLEEP VB VDD VSS conveyor
xlat  DL DLB SEN OUT OUTB VVDD VDD VSS current_latch
xhdr  SLEEP VVDD VDD VSS header
xout  OUT OUTB SEN DOUT VDD VSS output_latch

* estimated wire loads, kit MIM capacitors at about 2 fF/um2
* bit lines: 16 cells at 3 um pitch plus the run to the select
xwbl   BL   VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwblb  BLB  VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwrl   RBL  VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwrlb  RBLB VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwdl   DL   VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwdlb  DLB  VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwout  OUT  VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xwoutb OUTB VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xwvb   VB   VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwwbl  WBL  VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwwblb WBLB VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends readpath
