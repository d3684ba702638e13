* ==============================================================
* bias.spice   Replica bias VB with its wake boost
* ==============================================================

.subckt bias CL SLEEP VB VDDA VSS

* sleep inverter on VDDA
xslp  SLEEPB SLEEP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsln  SLEEPB SLEEP VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ==============================================================
* Level reference
* ==============================================================

* cascode bias G for the replica cell
* A quarter load unit into an undegenerated diode stack. Y lies about
* 250 mV under the bit-line level of a read at ss_cold and no longer
* sets the clamp. At 1.62 V, G sits within 20 mV of VDDA. XRY has its
* well on VDDA as P1 has, or the replica's drain would sit below the
* bit lines and the ratio would fall to 1.16 at ff_hot.
xrs   G    VB   VDDA VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xrg   G    G    Y    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58
xry   YD   YD   Y    VDDA sky130_fd_pr__pfet_01v8_lvt w=16   l=0.35 ad=4.64   as=4.64   pd=32.58 ps=32.58
xrn   YD   YD   YF   VSS  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.35 ad=2.9    as=2.9    pd=20.58 ps=20.58
xrf   YF   SLEEPB VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ==============================================================
* Replica cell and VB
* ==============================================================

* replica cell at half the cell current
* Two access devices of the cell's own size in series. Eight in series
* gave an eighth of the current, but their 19.2 um channel took about
* 20 ns to settle its charge on waking. The gates stay on VDDA, because
* gating them with SLEEPB pumped channel charge into the stack on
* waking. XSV cuts the branch in sleep.
xsv   SV     SLEEP  VDDA VDDA sky130_fd_pr__pfet_01v8     w=4     l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xss   S      S      SV   VDDA sky130_fd_pr__pfet_01v8_lvt w=8     l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
xsc   S      G      X    VSS  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58
xa1   X      VDDA   A1   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=2.4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xa2   A1     VDDA   RQ   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=2.4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xap   RQ     VDDA   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* sensed current into an NMOS mirror
* The sense pair stays at L = 2 um: at L = 1 um the copy's drain, which
* sits at M and not at S, raised the load ratio to 1.54 at ff_hot. The
* mirror units are small so that M follows within the first cycle.
xsm   M      S      SV   VDDA sky130_fd_pr__pfet_01v8_lvt w=1.78  l=2    ad=0.5162 as=0.5162 pd=4.14  ps=4.14
xmd   M      M      VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmc1  VB     M      VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmc2  VB     M      VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmc3  VB     M      VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmc4  VB     M      VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58

* VB diode, one load unit
* The PMOS below it holds its drain near the loads' drain voltage at
* 1.62 V, where the loads sit 0.5 V under VDDA and would otherwise give
* 8% less than the diode; it is also the diode's switch in sleep.
xrd1  VD     VB     VDDA VDDA sky130_fd_pr__pfet_01v8     w=4     l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xrd2  VB     SLEEP  VD   VDDA sky130_fd_pr__pfet_01v8     w=2     l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58

* S and VB to VSS in sleep
xsl   S      SLEEP  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xvbo  VB     SLEEP  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* ==============================================================
* Wake boost
* ==============================================================

* boost latch: armed in sleep, cleared by the first CL edge
xar1  AR1    CL     VDDA VDDA sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xar2  ARM    ARMB   AR1  VDDA sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xar3  ARM    CL     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xar4  ARM    ARMB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xab1  AB1    SLEEP  VDDA VDDA sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xab2  ARMB   ARM    AB1  VDDA sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xab3  ARMB   SLEEP  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xab4  ARMB   ARM    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* boost enable: awake and armed
* XBE1 is long because at L = 0.15 um it leaked 95 nA at ff_hot in sleep.
xbe1  BE1    SLEEP  VDDA VDDA sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58 ps=12.58
xbe2  BOOST  ARMB   BE1  VDDA sky130_fd_pr__pfet_01v8     w=6     l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
xbe3  BOOST  SLEEP  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xbe4  BOOST  ARMB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xbe5  BOOSTB BOOST  VDDA VDDA sky130_fd_pr__pfet_01v8     w=4     l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xbe6  BOOSTB BOOST  VSS  VSS  sky130_fd_pr__nfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* four replica units in parallel with the main one
* Every device repeats its main counterpart, because the kit's models are
* binned by width and a wider device would not carry the same density.
* The units run at the main current density, so turning them off at the
* first CL edge moves none of the shared nodes.
xbv1  SV2    BOOSTB VDDA VDDA sky130_fd_pr__pfet_01v8     w=4     l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xbs1  S2     S2     SV2  VDDA sky130_fd_pr__pfet_01v8_lvt w=8     l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
xbc1  S2     G      X2   VSS  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58
xb11  X2     VDDA   B11  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=2.4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb12  B11    VDDA   R1   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=2.4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb1p  R1     BOOST  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xbm1  M2     S2     SV2  VDDA sky130_fd_pr__pfet_01v8_lvt w=1.78  l=2    ad=0.5162 as=0.5162 pd=4.14  ps=4.14
xbv2  SV2    BOOSTB VDDA VDDA sky130_fd_pr__pfet_01v8     w=4     l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xbs2  S2     S2     SV2  VDDA sky130_fd_pr__pfet_01v8_lvt w=8     l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
xbc2  S2     G      X3   VSS  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58
xb21  X3     VDDA   B21  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=2.4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb22  B21    VDDA   R2   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=2.4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb2p  R2     BOOST  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xbm2  M2     S2     SV2  VDDA sky130_fd_pr__pfet_01v8_lvt w=1.78  l=2    ad=0.5162 as=0.5162 pd=4.14  ps=4.14
xbv3  SV2    BOOSTB VDDA VDDA sky130_fd_pr__pfet_01v8     w=4     l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xbs3  S2     S2     SV2  VDDA sky130_fd_pr__pfet_01v8_lvt w=8     l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
xbc3  S2     G      X4   VSS  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58
xb31  X4     VDDA   B31  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=2.4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb32  B31    VDDA   R3   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=2.4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb3p  R3     BOOST  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xbm3  M2     S2     SV2  VDDA sky130_fd_pr__pfet_01v8_lvt w=1.78  l=2    ad=0.5162 as=0.5162 pd=4.14  ps=4.14
xbv4  SV2    BOOSTB VDDA VDDA sky130_fd_pr__pfet_01v8     w=4     l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xbs4  S2     S2     SV2  VDDA sky130_fd_pr__pfet_01v8_lvt w=8     l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
xbc4  S2     G      X5   VSS  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58
xb41  X5     VDDA   B41  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=2.4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb42  B41    VDDA   R4   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=2.4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb4p  R4     BOOST  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xbm4  M2     S2     SV2  VDDA sky130_fd_pr__pfet_01v8_lvt w=1.78  l=2    ad=0.5162 as=0.5162 pd=4.14  ps=4.14

* boost mirror into VB, cut at once at the handover
xbd1  M2     M2     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xbd2  M2     M2     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xbd3  M2     M2     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xbd4  M2     M2     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xbo1  VO     M2     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xbo2  VO     M2     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xbo3  VO     M2     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xbo4  VO     M2     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xbo5  VO     M2     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xbo6  VO     M2     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xbo7  VO     M2     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xbo8  VO     M2     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xbo9  VO     M2     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xbo10 VO     M2     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xbo11 VO     M2     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xbo12 VO     M2     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xbo13 VO     M2     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xbo14 VO     M2     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xbo15 VO     M2     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xbo16 VO     M2     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xbos  VB     BOOST  VO   VSS  sky130_fd_pr__nfet_01v8     w=4     l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58

* boost VB diodes, four load units
xbl1  VD2    VB     VDDA VDDA sky130_fd_pr__pfet_01v8     w=4     l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xbw1  VB     BOOSTB VD2  VDDA sky130_fd_pr__pfet_01v8     w=2     l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
xbl2  VD3    VB     VDDA VDDA sky130_fd_pr__pfet_01v8     w=4     l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xbw2  VB     BOOSTB VD3  VDDA sky130_fd_pr__pfet_01v8     w=2     l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
xbl3  VD4    VB     VDDA VDDA sky130_fd_pr__pfet_01v8     w=4     l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xbw3  VB     BOOSTB VD4  VDDA sky130_fd_pr__pfet_01v8     w=2     l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
xbl4  VD5    VB     VDDA VDDA sky130_fd_pr__pfet_01v8     w=4     l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xbw4  VB     BOOSTB VD5  VDDA sky130_fd_pr__pfet_01v8     w=2     l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58

* boost nodes at rest
* S2 is pulled down only in sleep. Pulling it down at the handover
* dragged G 0.3 V low through the boost cascodes.
xsl2  S2     SLEEP  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xml2  M2     BOOSTB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
.ends bias
