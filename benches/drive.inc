* ==============================================================
* drive.inc   Supplies, clock, sequencer and input pins of a bench
* ==============================================================

.include $ROOT/benches/seq_drive.spice

* supplies; the drivers have their own
vdd  vdd  0 {vdd}
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}
vss  vss  0 0
vssa vssa 0 0

* 400 MHz clock and reset
vclk clks 0 pulse(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)
rclk clks clk 100
vrst rsts 0 pwl(0 0 4n 0 4.05n {vdd})
rrst rsts rst_n 100

xseq clk rst_n mode1 mode0 wait2 wait1 wait0
+ wl0_drv wl1_drv wl2_drv wl3_drv wl4_drv wl5_drv wl6_drv wl7_drv
+ wl8_drv wl9_drv wl10_drv wl11_drv wl12_drv wl13_drv wl14_drv wl15_drv
+ cl_drv we_drv din_drv sen_drv sleep_drv exp busy vdrv vss seq_drive

* 0 V sense sources, driver to pin, so a bench can count the charge
* that the drivers deliver into the IP's own inputs
vpin_wl0   wl0_drv   wl0   0
vpin_wl1   wl1_drv   wl1   0
vpin_wl2   wl2_drv   wl2   0
vpin_wl3   wl3_drv   wl3   0
vpin_wl4   wl4_drv   wl4   0
vpin_wl5   wl5_drv   wl5   0
vpin_wl6   wl6_drv   wl6   0
vpin_wl7   wl7_drv   wl7   0
vpin_wl8   wl8_drv   wl8   0
vpin_wl9   wl9_drv   wl9   0
vpin_wl10  wl10_drv  wl10  0
vpin_wl11  wl11_drv  wl11  0
vpin_wl12  wl12_drv  wl12  0
vpin_wl13  wl13_drv  wl13  0
vpin_wl14  wl14_drv  wl14  0
vpin_wl15  wl15_drv  wl15  0
vpin_cl    cl_drv    cl    0
vpin_we    we_drv    we    0
vpin_din   din_drv   din   0
vpin_sen   sen_drv   sen   0
vpin_sleep sleep_drv sleep 0
