* ==============================================================
* preset_cells.inc   Column data preset, odd words hold 1
* ==============================================================

.ic v(xdut.xcol.xc0.q)=0 v(xdut.xcol.xc0.qb)={vdd}
.ic v(xdut.xcol.xc1.q)={vdd} v(xdut.xcol.xc1.qb)=0
.ic v(xdut.xcol.xc2.q)=0 v(xdut.xcol.xc2.qb)={vdd}
.ic v(xdut.xcol.xc3.q)={vdd} v(xdut.xcol.xc3.qb)=0
.ic v(xdut.xcol.xc4.q)=0 v(xdut.xcol.xc4.qb)={vdd}
.ic v(xdut.xcol.xc5.q)={vdd} v(xdut.xcol.xc5.qb)=0
.ic v(xdut.xcol.xc6.q)=0 v(xdut.xcol.xc6.qb)={vdd}
.ic v(xdut.xcol.xc7.q)={vdd} v(xdut.xcol.xc7.qb)=0
.ic v(xdut.xcol.xc8.q)=0 v(xdut.xcol.xc8.qb)={vdd}
.ic v(xdut.xcol.xc9.q)={vdd} v(xdut.xcol.xc9.qb)=0
.ic v(xdut.xcol.xc10.q)=0 v(xdut.xcol.xc10.qb)={vdd}
.ic v(xdut.xcol.xc11.q)={vdd} v(xdut.xcol.xc11.qb)=0
.ic v(xdut.xcol.xc12.q)=0 v(xdut.xcol.xc12.qb)={vdd}
.ic v(xdut.xcol.xc13.q)={vdd} v(xdut.xcol.xc13.qb)=0
.ic v(xdut.xcol.xc14.q)=0 v(xdut.xcol.xc14.qb)={vdd}
.ic v(xdut.xcol.xc15.q)={vdd} v(xdut.xcol.xc15.qb)=0
