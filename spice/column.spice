* ==============================================================
* column.spice   Sixteen-cell column, cells repeated
* ==============================================================
* Typed out by scripts/column.py; edit the script, not this file.

.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLB VDDA VSS
xc0  WL0  BL BLB VDDA VSS bitcell
xc1  WL1  BL BLB VDDA VSS bitcell
xc2  WL2  BL BLB VDDA VSS bitcell
xc3  WL3  BL BLB VDDA VSS bitcell
xc4  WL4  BL BLB VDDA VSS bitcell
xc5  WL5  BL BLB VDDA VSS bitcell
xc6  WL6  BL BLB VDDA VSS bitcell
xc7  WL7  BL BLB VDDA VSS bitcell
xc8  WL8  BL BLB VDDA VSS bitcell
xc9  WL9  BL BLB VDDA VSS bitcell
xc10 WL10 BL BLB VDDA VSS bitcell
xc11 WL11 BL BLB VDDA VSS bitcell
xc12 WL12 BL BLB VDDA VSS bitcell
xc13 WL13 BL BLB VDDA VSS bitcell
xc14 WL14 BL BLB VDDA VSS bitcell
xc15 WL15 BL BLB VDDA VSS bitcell
.ends column
