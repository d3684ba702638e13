* ==============================================================
* clamp.spice   Bit-line clamp while awake and CL low
* ==============================================================

.subckt clamp BL BLB RBL RBLB CL WE SLEEP VB VDDA VSS

* clamp enable: awake, CL low and WE low
xen1  EN1    SLEEP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen2  EN2    CL    EN1  VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen3  EN     WE    EN2  VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen4  EN     SLEEP VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen5  EN     CL    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen6  EN     WE    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp  ENB    EN    VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn  ENB    EN    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clamp node: one load unit into a copy of one read side
* The copy repeats a pass device, P2, N2 and their resistors at 0.59
* times their width and 1.69 times their resistance. A third of the load
* current then gives 0.56 of the conveyor's current density, near the
* mean of the two sides in a read, and puts CP within 16 mV of the mean
* of BL and BLB at the read point at every corner. The unit pulls the
* lines up after a write, and the copy pulls them down on waking.
xcs   CS   VB   VDDA VDDA sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xcsw  CP   ENB  CS   VDDA sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xcpa  CP   VSS  CPA  VDDA sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32   as=2.32   pd=16.58 ps=16.58
xcrp  CPA  CSP  VSS  sky130_fd_pr__res_high_po_2p85 l=25.5
xcp   CD   CD   CSP  CSP  sky130_fd_pr__pfet_01v8_lvt w=19   l=0.35 ad=5.51   as=5.51   pd=39.58 ps=39.58
xcn   CD   CD   CSN  VSS  sky130_fd_pr__nfet_01v8_lvt w=23.5 l=0.35 ad=6.815  as=6.815  pd=47.58 ps=47.58
xcrn  CSN  CN   VSS  sky130_fd_pr__res_high_po_2p85 l=25.5
xcnf  CN   EN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58

* clamp switches, both lines to CP, and the equaliser
* Low-Vt PMOS, as at the read pass devices. With the lines near 1.1 V at
* ss_cold, plain PMOS switches let the lines recover from a read at about
* 1 uA and left 40 mV between them at the next CL edge.
xtan  BL  EN  CP  VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap  BL  ENB CP  VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtbn  BLB EN  CP  VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbp  BLB ENB CP  VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xteq  BL  ENB BLB VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* read lines equalised while the clamp is on
* They are not tied to CP, because at that level P1 and P2 would conduct
* into the conveyor's preset. Without the short, a read of the opposite
* value left 60 mV between RBL and RBLB at the next CL edge.
xrqn  RBL EN  RBLB VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrqp  RBL ENB RBLB VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends clamp
