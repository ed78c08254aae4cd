* ------------------------------------------------------------------------------
* outbuf.spice : inverter chain into the clock-tree root
* ------------------------------------------------------------------------------

.subckt outbuf in clk_out vdd vss

* ------------------------------------------------------------------------------
* Inverter chain
* ------------------------------------------------------------------------------

* First stage, 2.3 um of gate on the ring output as before. P/N is 1.9 so its
* threshold sits within about 20 mV of vdd/2 at ss and 125 C, where the slow
* ring edges turn a threshold offset into duty error.
Xfirst_p    mid1      in        vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xfirst_n    mid1      in        vss       vss  sky130_fd_pr__nfet_01v8      w=0.8   l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* The middle stage is kept small on purpose, a fan-out of about 11 into the
* driver. Its slow edges skew with corner against the ring output and the
* first stage, so clk_out stays near 50 % from ss and 125 C to ff and -40 C.
* Narrower devices centre the corners better but spread more under mismatch.
Xsecond_p   mid2      mid1      vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.6   l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xsecond_n   mid2      mid1      vss       vss  sky130_fd_pr__nfet_01v8      w=0.7   l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* Driver for the clkbuf_16 input and 150 fF of route, P/N 2.25. Its PMOS stays
* in two fingers, because four stalled ngspice's transient operating point in
* the duty bench at ff (design failure 53).
Xdrive_p    clk_out   mid2      vdd       vdd  sky130_fd_pr__pfet_01v8      w=18    l=0.15 nf=2 ad=2.61 as=5.22 pd=19.2 ps=38.4
Xdrive_n    clk_out   mid2      vss       vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw_in        in           vss 10f
cw_mid1      mid1         vss 1f
cw_mid2      mid2         vss 1.5f
cw_clk_out   clk_out      vss 5f

.ends outbuf
