* ==============================================================
* clamp.spice   Bit-line clamp while awake and CL low
* ==============================================================

.subckt clamp BL BLB RBL RBLB CL WE SLEEP VB VDDA VSS

* clamp enable: awake, CL low and WE low
* XEN1 is the only off device between VDDA and VSS in sleep, so it is
* long: at L = 0.15 um it leaked about 36 nA at ff_hot.
xen1  EN1    SLEEP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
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

* ==============================================================
* Recovery after a write
* ==============================================================

* armed by WE or in sleep, cleared by the next CL edge
xra1  RA1    CL     VDDA   VDDA sky130_fd_pr__pfet_01v8     w=1     l=0.25  ad=0.29   as=0.29   pd=2.58   ps=2.58
xra2  ARM    ARMB   RA1    VDDA sky130_fd_pr__pfet_01v8     w=1     l=0.25  ad=0.29   as=0.29   pd=2.58   ps=2.58
xra3  ARM    CL     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xra4  ARM    ARMB   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xrb1  RB1    WE     VDDA   VDDA sky130_fd_pr__pfet_01v8     w=1     l=0.25  ad=0.29   as=0.29   pd=2.58   ps=2.58
xrb2  RB2    SLEEP  RB1    VDDA sky130_fd_pr__pfet_01v8     w=1     l=0.25  ad=0.29   as=0.29   pd=2.58   ps=2.58
xrb3  ARMB   ARM    RB2    VDDA sky130_fd_pr__pfet_01v8     w=1     l=0.25  ad=0.29   as=0.29   pd=2.58   ps=2.58
xrb4  ARMB   WE     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xrb5  ARMB   SLEEP  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xrb6  ARMB   ARM    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* recovery enable: armed and the clamp on
xrc1  RECB   ARM    VDDA   VDDA sky130_fd_pr__pfet_01v8     w=1     l=0.25  ad=0.29   as=0.29   pd=2.58   ps=2.58
xrc2  RECB   EN     VDDA   VDDA sky130_fd_pr__pfet_01v8     w=1     l=0.25  ad=0.29   as=0.29   pd=2.58   ps=2.58
xrc3  RECB   ARM    RC1    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xrc4  RC1    EN     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xrc5  REC    RECB   VDDA   VDDA sky130_fd_pr__pfet_01v8     w=2     l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
xrc6  REC    RECB   VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* one recovery stack a line
* One short unit at six times a load unit's W/L into a copy of the
* clamp's read side at six times its width and a sixth of its
* resistance holds RAS and RBS near the clamp level with six times the
* clamp's pull-up. Six separate load units tripled the gate load of VB,
* which then missed its settling row on waking by 22 to 25 mV; the copy
* sets the level, so the unit's own accuracy matters little. The stacks
* draw current only in the cycle after a write or on waking, and reach
* their lines through transmission gates: an off low-Vt PMOS would leak
* into the line at ff_hot, and a plain one alone is weak near 1.2 V at
* ss_cold.
xua   RAS    VB     VDDA   VDDA sky130_fd_pr__pfet_01v8     w=12    l=0.25  ad=3.48   as=3.48   pd=24.58  ps=24.58
xwa   BL     RECB   RAS    VDDA sky130_fd_pr__pfet_01v8     w=8     l=0.25  ad=2.32   as=2.32   pd=16.58  ps=16.58
xva   BL     REC    RAS    VSS  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
xrpa  RAS    RAP   VSS  sky130_fd_pr__res_high_po_2p85 l=4.25
xya   RAD    RAD    RAP    RAP  sky130_fd_pr__pfet_01v8_lvt w=114   l=0.35  ad=33.06  as=33.06  pd=228.58 ps=228.58
xza   RAD    RAD    RAN    VSS  sky130_fd_pr__nfet_01v8_lvt w=141   l=0.35  ad=40.89  as=40.89  pd=282.58 ps=282.58
xrna  RAN    RAF   VSS  sky130_fd_pr__res_high_po_2p85 l=4.25
xfa   RAF    REC    VSS    VSS  sky130_fd_pr__nfet_01v8     w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58

xub   RBS    VB     VDDA   VDDA sky130_fd_pr__pfet_01v8     w=12    l=0.25  ad=3.48   as=3.48   pd=24.58  ps=24.58
xwb   BLB    RECB   RBS    VDDA sky130_fd_pr__pfet_01v8     w=8     l=0.25  ad=2.32   as=2.32   pd=16.58  ps=16.58
xvb   BLB    REC    RBS    VSS  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
xrpb  RBS    RBP   VSS  sky130_fd_pr__res_high_po_2p85 l=4.25
xyb   RBD    RBD    RBP    RBP  sky130_fd_pr__pfet_01v8_lvt w=114   l=0.35  ad=33.06  as=33.06  pd=228.58 ps=228.58
xzb   RBD    RBD    RBN    VSS  sky130_fd_pr__nfet_01v8_lvt w=141   l=0.35  ad=40.89  as=40.89  pd=282.58 ps=282.58
xrnb  RBN    RBF   VSS  sky130_fd_pr__res_high_po_2p85 l=4.25
xfb   RBF    REC    VSS    VSS  sky130_fd_pr__nfet_01v8     w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58
.ends clamp
