* ==============================================================
* current_latch.spice   Current-controlled latch on the virtual rail
* ==============================================================

.subckt current_latch DL DLB SEN OUT OUTB VVDD VDD VSS

* SEN buffer on VDD
* Plain PMOS at L = 0.15 leak about 48 nA/um at ff_hot and 1.3 pA/um at
* L = 0.25, so every PMOS that can be off in sleep is drawn at L = 0.25.
* The separation devices' share of the offset falls with the SENI edge
* rate, hence the wide PMOS of the last stage. At 10 um and a 3 um first
* stage SENI rises about 30 ps sooner than at 7 um and 2 um.
xs1p SENB SEN  VDD VDD sky130_fd_pr__pfet_01v8 w=3  l=0.25 ad=0.87 as=0.87 pd=6.58  ps=6.58
xs1n SENB SEN  VSS VSS sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xs2p SENI SENB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9  as=2.9  pd=20.58 ps=20.58
xs2n SENI SENB VSS VSS sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58

* mirror copies of N1 and N2
* Twice the sinks: the latch sees twice the input current, which halves
* its own pair's share of the offset and its discharge time. The latch
* current never passes the conveyor.
xma  XA DL  SMA VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmb  XB DLB SMB VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6

* degeneration of the copies
* Half the resistance of N1's at twice its current, so gm R and the
* mirror ratio match those of the sinks.
xrma SMA VSS VSS sky130_fd_pr__res_high_po_2p85 l=6.65
xrmb SMB VSS VSS sky130_fd_pr__res_high_po_2p85 l=6.65

* separation
xsa  YA SENI XA VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsb  YB SENI XB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* copy drains held equal until SENB falls
* After a wake the data lines are still settling when SEN rises, and the
* growing DL-DLB difference pulls charge through the copies' channels,
* which leaves XA and XB apart against the read. The separation devices
* turn that into a wrong start of the latch.
xeqx XA SENB XB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pair
* The NMOS gates are half the charge of A and AB, which the copies
* discharge at only twice the sink current. At 1.4 um2 the offset sigma
* at ss_cold was 4.3 uA; 2.8 um2 reads 25 ps faster than 3.5 um2 for a
* share that grows by about a tenth by area. The wide PMOS
* regenerate sooner once the common mode has fallen.
* Wells of every PMOS tie to VDD, never to VVDD.
xna  A  AB YA VSS  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb  AB A  YB VSS  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpa  A  AB VVDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpb  AB A  VVDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* precharge and equalisation while SEN is low
* Minimum width, because their gates load SENI and their channel charge
* kicks A and AB up as SENI rises: at 1 um the delay at ss_cold was
* 0.13 ns longer. They still restore A and AB within the cycle.
xra  A  SENI VVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb  AB SENI VVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeq  A  SENI AB   VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs rest at VSS; only the falling side drives its output up
* The narrow NMOS raises the trip point, so OUT follows the falling node
* sooner; it must stay below the common dip of A and AB in a read right
* after a wake (0.89 V at ss_cold), or the losing output rises too. The
* higher trip point lets the outputs' own mismatch into the offset. With
* 1 um precharge devices, 2 um here gave a sigma at tt of 1.13 uA
* against 1.33 uA, and 50 ps more delay at ss_cold. The losing output
* peaks at 0.14 V in the latch bench at ss_cold.
xoap OUT  A  VVDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58
xoan OUT  A  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xobp OUTB AB VVDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58
xobn OUTB AB VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends current_latch
