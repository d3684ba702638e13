* ==============================================================
* preset_cells_cbl.inc   Preset of the delay_cbl bench's second column
* ==============================================================

.ic v(xcbl.xcol.xc0.q)=0 v(xcbl.xcol.xc0.qb)={vdd}
.ic v(xcbl.xcol.xc1.q)={vdd} v(xcbl.xcol.xc1.qb)=0
.ic v(xcbl.xcol.xc2.q)=0 v(xcbl.xcol.xc2.qb)={vdd}
.ic v(xcbl.xcol.xc3.q)={vdd} v(xcbl.xcol.xc3.qb)=0
.ic v(xcbl.xcol.xc4.q)=0 v(xcbl.xcol.xc4.qb)={vdd}
.ic v(xcbl.xcol.xc5.q)={vdd} v(xcbl.xcol.xc5.qb)=0
.ic v(xcbl.xcol.xc6.q)=0 v(xcbl.xcol.xc6.qb)={vdd}
.ic v(xcbl.xcol.xc7.q)={vdd} v(xcbl.xcol.xc7.qb)=0
.ic v(xcbl.xcol.xc8.q)=0 v(xcbl.xcol.xc8.qb)={vdd}
.ic v(xcbl.xcol.xc9.q)={vdd} v(xcbl.xcol.xc9.qb)=0
.ic v(xcbl.xcol.xc10.q)=0 v(xcbl.xcol.xc10.qb)={vdd}
.ic v(xcbl.xcol.xc11.q)={vdd} v(xcbl.xcol.xc11.qb)=0
.ic v(xcbl.xcol.xc12.q)=0 v(xcbl.xcol.xc12.qb)={vdd}
.ic v(xcbl.xcol.xc13.q)={vdd} v(xcbl.xcol.xc13.qb)=0
.ic v(xcbl.xcol.xc14.q)=0 v(xcbl.xcol.xc14.qb)={vdd}
.ic v(xcbl.xcol.xc15.q)={vdd} v(xcbl.xcol.xc15.qb)=0
