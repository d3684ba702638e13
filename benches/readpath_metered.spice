* ==============================================================
* readpath_metered.spice   Top with a 0 V meter in each block's supply
* ==============================================================
* Typed out by scripts/metered_top.py from spice/readpath.spice;
* edit those, not this file.

.subckt readpath_metered WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ CL WE DIN SEN SLEEP DOUT VDDA VDD VSS VSSA

* array on its own ground, so the array's current can be told apart
xcol  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+     BL BLB VDDA_COL VSSA column

xsel  BL BLB RBL RBLB CL WE WBL WBLB SLEEP VB VDDA_SEL VSS column_select
xbias CL SLEEP VB VDDA_BIAS VSS bias
xclmp BL BLB RBL RBLB CL WE SLEEP VB VDDA_CLMP VSS clamp
xwd   DIN WE WBL WBLB VDD_WD VSS write_driver
xcv   RBL RBLB DL DLB CL SLEEP VB VDD_CV VSS conveyor
xlat  DL DLB SEN OUT OUTB VVDD_LAT VDD_LAT VSS current_latch
xhdr  SLEEP VVDD VDD_HDR VSS header
xout  OUT OUTB SEN DOUT VDD_OUT VSS output_latch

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

* supply meters
vmcol_vdda   VDDA  VDDA_COL   0
vmsel_vdda   VDDA  VDDA_SEL   0
vmbias_vdda  VDDA  VDDA_BIAS  0
vmclmp_vdda  VDDA  VDDA_CLMP  0
vmwd_vdd     VDD   VDD_WD     0
vmcv_vdd     VDD   VDD_CV     0
vmlat_vdd    VDD   VDD_LAT    0
vmlat_vvdd   VVDD  VVDD_LAT   0
vmhdr_vdd    VDD   VDD_HDR    0
vmout_vdd    VDD   VDD_OUT    0
.ends readpath_metered
