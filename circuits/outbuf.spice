* ------------------------------------------------------------------------------
* outbuf.spice : balanced inverter chain into the clock-tree root
* ------------------------------------------------------------------------------
* Each inverter is sized P/N = 2.3 (2.4 at the driver), which puts its switching point near vdd/2 at
* typical, so the chain adds little duty-cycle error. Three stages with a fan-out
* of about three drive the clkbuf_16 input and 150 fF of route.

.subckt outbuf in clk_out vdd vss

* ------------------------------------------------------------------------------
* Inverter chain
* ------------------------------------------------------------------------------

* first stage, small to keep the load on the ring output low
Xfirst_p    mid1      in        vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.6   l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xfirst_n    mid1      in        vss       vss  sky130_fd_pr__nfet_01v8      w=0.7   l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* fan-out of three
Xsecond_p   mid2      mid1      vdd       vdd  sky130_fd_pr__pfet_01v8      w=4.6   l=0.15 nf=2 ad=0.667 as=1.33 pd=5.18 ps=10.4
Xsecond_n   mid2      mid1      vss       vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* driver for about 165 fF, edges near 50 ps
Xdrive_p    clk_out   mid2      vdd       vdd  sky130_fd_pr__pfet_01v8      w=12    l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
Xdrive_n    clk_out   mid2      vss       vss  sky130_fd_pr__nfet_01v8      w=5     l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.2

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw_in        in           vss 10f
cw_mid1      mid1         vss 1f
cw_mid2      mid2         vss 1.5f
cw_clk_out   clk_out      vss 5f

.ends outbuf
