* ==============================================================
* column_select.spice   Bit-line loads, replica bias, clamp, pass devices
* ==============================================================

.subckt column_select BL BLB RBL RBLB CL WE WBL WBLB SLEEP VB VDDA VSS

* local control on VDDA
xclp  CLB    CL    VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcln  CLB    CL    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xslp  SLEEPB SLEEP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsln  SLEEPB SLEEP VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clamp enable: awake, CL low and WE low
xen1  EN1    SLEEP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen2  EN2    CL    EN1  VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen3  EN     WE    EN2  VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen4  EN     SLEEP VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen5  EN     CL    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen6  EN     WE    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp  ENB    EN    VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn  ENB    EN    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ==============================================================
* Level reference
* ==============================================================

* conveyor stack replica
* P and N at a twelfth of P2 and N2, fed by a quarter load unit that
* carries a twelfth of the load current, so Y sits at the bit-line level
* of a read. G is one lvt NMOS gate voltage above Y for the followers.
xrs   G    VB   VDDA VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xrg   G    G    Y    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58
xry   YD   YD   Y    Y    sky130_fd_pr__pfet_01v8_lvt w=16   l=0.35 ad=4.64   as=4.64   pd=32.58 ps=32.58
xrn   YD   YD   YF   VSS  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.35 ad=2.9    as=2.9    pd=20.58 ps=20.58
xrf   YF   SLEEPB VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ==============================================================
* Replica cell and VB
* ==============================================================

* replica cell at an eighth of the cell current
* Eight access devices of the cell's own size in series, held by the
* cascode at the bit-line level where the headroom allows; at 1.62 V the
* cascode runs in triode and the drain sits one lvt diode below VDDA,
* where the cell current no longer depends on its drain.
xsv   SV   SLEEP VDDA VDDA sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xss   S    S    SV   VDDA sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
xsc   S    G    X    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58
xa1   X    SLEEPB A1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2   A1   SLEEPB A2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3   A2   SLEEPB A3  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4   A3   SLEEPB A4  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa5   A4   SLEEPB A5  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa6   A5   SLEEPB A6  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa7   A6   SLEEPB A7  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa8   A7   SLEEPB RQ  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp   RQ   VDDA   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sensed current into an NMOS mirror
xsm   M    S     SV   VDDA sky130_fd_pr__pfet_01v8_lvt w=6.6 l=2 ad=1.914 as=1.914 pd=13.78 ps=13.78
xmd   M    M     VSS  VSS  sky130_fd_pr__nfet_01v8     w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc1  VB   M     VSS  VSS  sky130_fd_pr__nfet_01v8     w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2  VB   M     VSS  VSS  sky130_fd_pr__nfet_01v8     w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc3  VB   M     VSS  VSS  sky130_fd_pr__nfet_01v8     w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc4  VB   M     VSS  VSS  sky130_fd_pr__nfet_01v8     w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VB diode, one load unit
* The PMOS below it holds its drain near the loads' drain voltage at
* 1.62 V, where the loads sit 0.5 V under VDDA and would otherwise give
* 8% less than the diode; it is also the diode's switch in sleep.
xrd1  VD   VB     VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd2  VB   SLEEP  VD   VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* S and VB to VSS in sleep
* The diodes then charge them from below on waking, with their full VSG,
* where the replica current alone would take tens of nanoseconds.
xsl   S  SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xvbo  VB SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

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

* read pass devices
* Low-Vt PMOS: the bit lines sit near 1.1 V, so a plain PMOS with its
* gate at VSS is barely on at ss_cold and an NMOS does not conduct.
xpa   RBL  CLB BL  VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpb   RBLB CLB BLB VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ==============================================================
* Bit-line clamp
* ==============================================================

* clamp node: a follower from G over a copy of the Y stack
* Pulls up hard after a write and down hard on waking, and rests at Y.
xcf   CF   G    CP   VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58
xcfs  CF   ENB  VDDA VDDA sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xcy   CD   CD   CP   CP   sky130_fd_pr__pfet_01v8_lvt w=16   l=0.35 ad=4.64   as=4.64   pd=32.58 ps=32.58
xcn   CD   CD   CN   VSS  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.35 ad=2.9    as=2.9    pd=20.58 ps=20.58
xcnf  CN   EN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58

* clamp switches, both lines to CP
xtan  BL  EN  CP VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap  BL  ENB CP VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbn  BLB EN  CP VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbp  BLB ENB CP VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
