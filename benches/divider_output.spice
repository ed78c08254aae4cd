* ------------------------------------------------------------------------------
* divider_output.spice : the divider's output stage, driving fb
* ------------------------------------------------------------------------------
* The set-reset latch and output inverter of circuits/divider.spice, with the
* same devices and div_out wire, so a bench drives the detector's fb as the
* divider does. Needs circuits/divider.spice for the gates.

.subckt divider_output set reset div_out vdd vss
xlatch1  reset  stateb  state   vdd vss  divider_nor2
xlatch2  set    state   stateb  vdd vss  divider_nor2
xout_p   div_out  stateb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xout_n   div_out  stateb  vss  vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16
cw_div_out  div_out  vss  12f
.ends divider_output
