* ==============================================================
* seq_drive.spice   Co-simulated sequencer with kit output drivers
* ==============================================================

.subckt seq_drive CLK RST_N MODE1 MODE0 WAIT2 WAIT1 WAIT0
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ CL WE DIN SEN SLEEP EXP BUSY VDRV VSS

* --------------------------------------------------------------
* Input bridges
* --------------------------------------------------------------

ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(MODE1 VSS) %vd(MODE0 VSS)
+ %vd(WAIT2 VSS) %vd(WAIT1 VSS) %vd(WAIT0 VSS)]
+ [clk_d rst_n_d mode1_d mode0_d wait2_d wait1_d wait0_d] seq_adc

* One threshold, because a level between in_low and in_high reaches Icarus
* as X and 0 to X to 1 counts as two rising edges. XSPICE bridges default
* to 1 ns of delay, so every delay is set here.
.model seq_adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

* --------------------------------------------------------------
* Sequencer and host program
* --------------------------------------------------------------

* Vectors are listed most significant bit first
acosim [clk_d rst_n_d mode1_d mode0_d wait2_d wait1_d wait0_d]
+ [wl15_d wl14_d wl13_d wl12_d wl11_d wl10_d wl9_d wl8_d
+ wl7_d wl6_d wl5_d wl4_d wl3_d wl2_d wl1_d wl0_d
+ cl_d we_d din_d sen_d sleep_d busy_d exp_d] seq_cosim

.model seq_cosim d_cosim simulation="ivlng" delay=1p
+ sim_args=["$ROOT/build/cosim/cosim_top.vvp"]

* --------------------------------------------------------------
* Output bridges
* --------------------------------------------------------------

* The bridges swing 0 to 1.8 V at every corner. The first kit buffer
* restores the VDRV level where it is 1.62 or 1.98 V.
aout [wl0_d wl1_d wl2_d wl3_d wl4_d wl5_d wl6_d wl7_d
+ wl8_d wl9_d wl10_d wl11_d wl12_d wl13_d wl14_d wl15_d
+ cl_d we_d din_d sen_d sleep_d]
+ [%vd(wl0_a VSS) %vd(wl1_a VSS) %vd(wl2_a VSS) %vd(wl3_a VSS)
+ %vd(wl4_a VSS) %vd(wl5_a VSS) %vd(wl6_a VSS) %vd(wl7_a VSS)
+ %vd(wl8_a VSS) %vd(wl9_a VSS) %vd(wl10_a VSS) %vd(wl11_a VSS)
+ %vd(wl12_a VSS) %vd(wl13_a VSS) %vd(wl14_a VSS) %vd(wl15_a VSS)
+ %vd(cl_a VSS) %vd(we_a VSS) %vd(din_a VSS) %vd(sen_a VSS)
+ %vd(sleep_a VSS)] seq_dac

aprobe [exp_d busy_d] [%vd(EXP VSS) %vd(BUSY VSS)] seq_dac

.model seq_dac dac_bridge out_low=0 out_high=1.8 out_undef=0.9
+ t_rise=50p t_fall=50p

* --------------------------------------------------------------
* Drivers
* --------------------------------------------------------------

xpre_wl0   wl0_a   VSS VSS VDRV VDRV wl0_b   sky130_fd_sc_hd__buf_1
xdrv_wl0   wl0_b   VSS VSS VDRV VDRV WL0     sky130_fd_sc_hd__buf_4
xpre_wl1   wl1_a   VSS VSS VDRV VDRV wl1_b   sky130_fd_sc_hd__buf_1
xdrv_wl1   wl1_b   VSS VSS VDRV VDRV WL1     sky130_fd_sc_hd__buf_4
xpre_wl2   wl2_a   VSS VSS VDRV VDRV wl2_b   sky130_fd_sc_hd__buf_1
xdrv_wl2   wl2_b   VSS VSS VDRV VDRV WL2     sky130_fd_sc_hd__buf_4
xpre_wl3   wl3_a   VSS VSS VDRV VDRV wl3_b   sky130_fd_sc_hd__buf_1
xdrv_wl3   wl3_b   VSS VSS VDRV VDRV WL3     sky130_fd_sc_hd__buf_4
xpre_wl4   wl4_a   VSS VSS VDRV VDRV wl4_b   sky130_fd_sc_hd__buf_1
xdrv_wl4   wl4_b   VSS VSS VDRV VDRV WL4     sky130_fd_sc_hd__buf_4
xpre_wl5   wl5_a   VSS VSS VDRV VDRV wl5_b   sky130_fd_sc_hd__buf_1
xdrv_wl5   wl5_b   VSS VSS VDRV VDRV WL5     sky130_fd_sc_hd__buf_4
xpre_wl6   wl6_a   VSS VSS VDRV VDRV wl6_b   sky130_fd_sc_hd__buf_1
xdrv_wl6   wl6_b   VSS VSS VDRV VDRV WL6     sky130_fd_sc_hd__buf_4
xpre_wl7   wl7_a   VSS VSS VDRV VDRV wl7_b   sky130_fd_sc_hd__buf_1
xdrv_wl7   wl7_b   VSS VSS VDRV VDRV WL7     sky130_fd_sc_hd__buf_4
xpre_wl8   wl8_a   VSS VSS VDRV VDRV wl8_b   sky130_fd_sc_hd__buf_1
xdrv_wl8   wl8_b   VSS VSS VDRV VDRV WL8     sky130_fd_sc_hd__buf_4
xpre_wl9   wl9_a   VSS VSS VDRV VDRV wl9_b   sky130_fd_sc_hd__buf_1
xdrv_wl9   wl9_b   VSS VSS VDRV VDRV WL9     sky130_fd_sc_hd__buf_4
xpre_wl10  wl10_a  VSS VSS VDRV VDRV wl10_b  sky130_fd_sc_hd__buf_1
xdrv_wl10  wl10_b  VSS VSS VDRV VDRV WL10    sky130_fd_sc_hd__buf_4
xpre_wl11  wl11_a  VSS VSS VDRV VDRV wl11_b  sky130_fd_sc_hd__buf_1
xdrv_wl11  wl11_b  VSS VSS VDRV VDRV WL11    sky130_fd_sc_hd__buf_4
xpre_wl12  wl12_a  VSS VSS VDRV VDRV wl12_b  sky130_fd_sc_hd__buf_1
xdrv_wl12  wl12_b  VSS VSS VDRV VDRV WL12    sky130_fd_sc_hd__buf_4
xpre_wl13  wl13_a  VSS VSS VDRV VDRV wl13_b  sky130_fd_sc_hd__buf_1
xdrv_wl13  wl13_b  VSS VSS VDRV VDRV WL13    sky130_fd_sc_hd__buf_4
xpre_wl14  wl14_a  VSS VSS VDRV VDRV wl14_b  sky130_fd_sc_hd__buf_1
xdrv_wl14  wl14_b  VSS VSS VDRV VDRV WL14    sky130_fd_sc_hd__buf_4
xpre_wl15  wl15_a  VSS VSS VDRV VDRV wl15_b  sky130_fd_sc_hd__buf_1
xdrv_wl15  wl15_b  VSS VSS VDRV VDRV WL15    sky130_fd_sc_hd__buf_4
xpre_cl    cl_a    VSS VSS VDRV VDRV cl_b    sky130_fd_sc_hd__buf_1
xdrv_cl    cl_b    VSS VSS VDRV VDRV CL      sky130_fd_sc_hd__buf_4
xpre_we    we_a    VSS VSS VDRV VDRV we_b    sky130_fd_sc_hd__buf_1
xdrv_we    we_b    VSS VSS VDRV VDRV WE      sky130_fd_sc_hd__buf_4
xpre_din   din_a   VSS VSS VDRV VDRV din_b   sky130_fd_sc_hd__buf_1
xdrv_din   din_b   VSS VSS VDRV VDRV DIN     sky130_fd_sc_hd__buf_4
xpre_sen   sen_a   VSS VSS VDRV VDRV sen_b   sky130_fd_sc_hd__buf_1
xdrv_sen   sen_b   VSS VSS VDRV VDRV SEN     sky130_fd_sc_hd__buf_4
xpre_sleep sleep_a VSS VSS VDRV VDRV sleep_b sky130_fd_sc_hd__buf_1
xdrv_sleep sleep_b VSS VSS VDRV VDRV SLEEP   sky130_fd_sc_hd__buf_4

.ends seq_drive
