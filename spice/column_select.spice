* ==============================================================
* column_select.spice   Bit-line loads, pass devices, write pass devices
* ==============================================================

.subckt column_select BL BLB RBL RBLB CL WE WBL WBLB SLEEP VB VDDA VSS

* local control on VDDA
xclp  CLB    CL    VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcln  CLB    CL    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xslp  SLEEPB SLEEP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsln  SLEEPB SLEEP VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ==============================================================
* Loads and pass devices
* ==============================================================

* bit-line loads: separate units so that each draws its own mismatch
xla1  LA  VB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xla2  LA  VB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xla3  LA  VB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb1  LB  VB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb2  LB  VB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb3  LB  VB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load switches: wide, so the loads keep their drain voltage
xsa   BL  CLB LA  VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsb   BLB CLB LB  VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* read pass devices, low-Vt transmission gates
* The bit lines sit near 1.24 V at ss_cold, where only the PMOS
* conducts, and near 0.82 V at ff_hot, where the NMOS takes over. At 24 um the
* PMOS alone injected enough channel charge at the CL edge to set most
* of the offset: 8 um took sigma at ss_cold from 2.0 to 1.3 uA and the
* delay row from 1.92 to 1.65 ns (extracted core).
xpa   RBL  CLB BL  VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb   RBLB CLB BLB VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xna   RBL  CL  BL  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb   RBLB CL  BLB VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ==============================================================
* Sleep state
* ==============================================================

* bit lines and read lines at VDDA in sleep
* RBL and RBLB then fall through P1 and P2 to their level between reads
* on waking, where from VSS they would still be charging at the first read.
xqa1  QA  SLEEPB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqa2  BL  WE     QA   VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb1  QB  SLEEPB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb2  BLB WE     QB   VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xra   RBL  SLEEPB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrb   RBLB SLEEPB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58

* write pass devices
xwa   BL  WE WBL  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwb   BLB WE WBLB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends column_select
