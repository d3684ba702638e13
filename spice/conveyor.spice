* ==============================================================
* conveyor.spice   Cross-coupled PMOS current conveyor
* ==============================================================

.subckt conveyor RBL RBLB DL DLB CL SLEEP VB VDD VSS

* cross-coupled pair, wells on VDD
* gm of P1 kept below gm of N1, so the input resistance stays positive.
* The wells sit on VDD, not on the sources: the body effect adds about
* 0.1 V of V_SG, which keeps P1 in saturation at ff_hot (+141 mV, it was
* -45 mV with the wells on the sources) and takes the wells' capacitance
* off the read lines. It costs about 60 mV of load headroom at sf_cold.
xp1  DL  DLB SP1  VDD  sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xp2  DLB DL  SP2  VDD  sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* source degeneration of P1 and P2
* Equal to that of N1 and N2: the input resistance is about
* 1/gm_p + R - 1/gm_n - R, and N1's resistor alone would make the
* conveyor latch at balance.
xrp1 RBL  SP1 VSS sky130_fd_pr__res_high_po_2p85 l=14.5
xrp2 RBLB SP2 VSS sky130_fd_pr__res_high_po_2p85 l=14.5

* diode sinks
* 14 um2 each for 2.4 mV of mismatch, near weak inversion for headroom;
* doubling them adds gate charge that the data lines cannot settle
* between CL and SEN
xn1  DL  DL  SN1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn2  DLB DLB SN2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* source degeneration of N1 and N2
* 1.8 kohm nominal and 2.0 kohm at ss_cold, gm R about 1.4. The 2.85 um
* width keeps the contact heads' mismatch small against the pair's own.
xrn1 SN1 FA VSS sky130_fd_pr__res_high_po_2p85 l=14.5
xrn2 SN2 FB VSS sky130_fd_pr__res_high_po_2p85 l=14.5

* foot switches on CL
xfa  FA  CL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfb  FB  CL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* data-line preset
* While awake and CL is low, DL and DLB sit at the diode voltage of the
* mean read current: the sinks' gate charge cannot be built from VSS
* within one cycle. An eighth of N1 at about a twelfth of the load
* current puts the preset near the data lines' level during a read.
xnrp NR   CL    VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr2 PE   SLEEP NR  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrn PE   CL    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnr3 PE   SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xps  VPS  SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre VPRE VB    VPS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd  VPRE VPRE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xea  DL  PE VPRE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeb  DLB PE VPRE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* data lines to VDD in sleep
* The low-Vt PMOS leak about 1 uA/um at ff_hot even with VSG = 0, so the
* sleep path from the bit lines must end in the plain-Vt feet. High data
* lines turn P1 and P2 off and are discharged quickly by the preset diode
* on waking, where charging them from VSS would take several cycles.
xsip SLB  SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsin SLB  SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xua  DL  SLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xub  DLB SLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends conveyor
