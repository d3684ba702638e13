* ==============================================================
* column_select.spice   Bit-line loads, replica bias, pass devices
* ==============================================================

.subckt column_select BL BLB RBL RBLB CL WE WBL WBLB SLEEP VB VDDA VSS

* local control inverters on VDDA
xclp  CLB    CL    VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcln  CLB    CL    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xslp  SLEEPB SLEEP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsln  SLEEPB SLEEP VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* replica of the read stack, on whenever awake
* One diode unit against three load units. The replica's access device
* is 1.7 times the cell's length and sits at VB, below the bit line, so
* it draws about 0.6 of the cell current; the loads then give 1.4 to 2.7
* times the cell over the corners (least at sf_cold, where the slow PMOS
* diode pulls VB lowest).
xbh   VBS SLEEP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd1  VB VB VBS VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xra   VB   SLEEPB RQ  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.0  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp   RQ   VDDA   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* VB to VSS in sleep
* The diode then charges VB from below on waking, with its full VSG,
* and settle it in about one cycle; from VDDA the replica current alone
* would take three. The loads stay off behind their switches.
xvbo  VB SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit-line loads: separate units so that each draws its own mismatch
* L = 0.5 and 4 um keep the diode's VSG near 1.05 V at 12 uA; the plain
* PMOS threshold is close to 1 V.
xla1  LA  VB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xla2  LA  VB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xla3  LA  VB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb1  LB  VB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb2  LB  VB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb3  LB  VB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load switches: wide, so the loads keep their drain voltage
xsa   BL  CLB LA  VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsb   BLB CLB LB  VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* read pass devices
* Low-Vt PMOS: the bit lines sit near 1.1 V, so a plain PMOS with its
* gate at VSS is barely on at ss_cold and an NMOS does not conduct.
xpa   RBL  CLB BL  VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpb   RBLB CLB BLB VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* precharge: on only with CL and WE both low, so a write is not fought
xqa1  QA  CL VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqa2  BL  WE QA   VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb1  QB  CL VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb2  BLB WE QB   VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* write pass devices
xwa   BL  WE WBL  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwb   BLB WE WBLB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends column_select
