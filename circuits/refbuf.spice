* ------------------------------------------------------------------------------
* refbuf.spice : two-stage reference squarer
* ------------------------------------------------------------------------------

.subckt refbuf ref_in ref vdd vss

* ------------------------------------------------------------------------------
* Balanced input stage
* ------------------------------------------------------------------------------
Xi1_p    mid ref_in vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1   $ threshold near vdd/2
Xi1_n    mid ref_in vss vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ threshold near vdd/2

* ------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------
Xi2_p    ref mid vdd vdd  sky130_fd_pr__pfet_01v8  w=3.78 l=0.15 nf=1 ad=1.096 as=1.096 pd=8.14 ps=8.14   $ 3x stage one, 40 fF load
Xi2_n    ref mid vss vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 3x stage one, 40 fF load

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_ref_in ref_in vss  10f
cw_mid    mid    vss  1f
cw_ref    ref    vss  10f

.ends refbuf
