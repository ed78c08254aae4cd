* ------------------------------------------------------------------------------
* div23.spice : TSPC 2/3 cell of the extended-range divider
* ------------------------------------------------------------------------------
* The rst port is an addition to the planned list. While rst is high the cell
* holds out and modout low with a swallow of p pending, the state an active cell
* has at the end of a divider cycle, so it can be switched in there without a
* miscount. The third TSPC stage is dynamic while clk is low, so the cell must be
* clocked at 50 MHz or more.

.subckt div23 clk p modin modout out rst vdd vss

* ------------------------------------------------------------------------------
* Reset inverter
* ------------------------------------------------------------------------------
xrst_p   rstb  rst  vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, static
xrst_n   rstb  rst  vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, static

* ------------------------------------------------------------------------------
* Count flip-flop
* ------------------------------------------------------------------------------
* stage 1, NAND3 of outb swallowb rstb, transparent while clk is low
xcnt_p1  count_x   outb      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x min, toggle loop
xcnt_p2  count_x   swallowb  vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as count_p1
xcnt_p3  count_x   rstb      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as count_p1
xcnt_p4  count_a   clk       count_x   vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16  $ 3x min, series clock
xcnt_n1  count_a   outb      count_y1  vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16  $ 3x min, stack of three
xcnt_n2  count_y1  swallowb  count_y2  vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16  $ as count_n1
xcnt_n3  count_y2  rstb      vss       vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16  $ as count_n1
* stage 2, precharged while clk is low
xcnt_p5  count_b   clk       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ precharge, half cycle
xcnt_n4  count_b   count_a   count_y3  vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16  $ 3x min, evaluate speed
xcnt_n5  count_y3  clk       vss       vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16  $ as count_n4
* stage 3
xcnt_p6  outb      count_b   vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16  $ 3x min, rise of outb
xcnt_n6  outb      clk       count_y4  vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16  $ 3x min, stack of two
xcnt_n7  count_y4  count_b   vss       vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16  $ as count_n6
* output, clocks the next cell
xout_p   out       outb      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 4x min, drives next cell clock
xout_n   out       outb      vss       vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ half of pull-up, mobility

* ------------------------------------------------------------------------------
* Mod flip-flop
* ------------------------------------------------------------------------------
* stage 1, NAND3 of out modin rstb
xmod_p1  mod_x     out       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, one edge a cycle
xmod_p2  mod_x     modin     vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as mod_p1
xmod_p3  mod_x     rstb      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as mod_p1
xmod_p4  mod_a     clk       mod_x     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x min, series clock
xmod_n1  mod_a     out       mod_y1    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x min, stack of three
xmod_n2  mod_y1    modin     mod_y2    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as mod_n1
xmod_n3  mod_y2    rstb      vss       vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as mod_n1
* stage 2
xmod_p5  mod_b     clk       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ precharge, min
xmod_n4  mod_b     mod_a     mod_y3    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x min, evaluate
xmod_n5  mod_y3    clk       vss       vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as mod_n4
* stage 3
xmod_p6  modoutb   mod_b     vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x min
xmod_n6  modoutb   clk       mod_y4    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x min, stack of two
xmod_n7  mod_y4    mod_b     vss       vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as mod_n6
* output
xmo_p    modout    modoutb   vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16  $ 3x min, drives lower cell and gates
xmo_n    modout    modoutb   vss       vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ half of pull-up

* ------------------------------------------------------------------------------
* Swallow flip-flop
* ------------------------------------------------------------------------------
* stage 1, complement of p and ((out and modin) or rst)
xsw_p1   swallow_x  p        vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x min, parallel branch
xsw_p2   swallow_w  out      vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x min, two in series
xsw_p3   swallow_w  modin    vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as swallow_p2
xsw_p4   swallow_x  rst      swallow_w  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as swallow_p2
xsw_p5   swallow_a  clk      swallow_x  vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16  $ 3x min, series clock
xsw_n1   swallow_a  p        swallow_y1 vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x min, stack of three
xsw_n2   swallow_y1 out      swallow_y2 vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as swallow_n1
xsw_n3   swallow_y2 modin    vss        vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as swallow_n1
xsw_n4   swallow_y1 rst      vss        vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, reset path is slow
* stage 2
xsw_p6   swallow_b  clk        vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ precharge, half cycle
xsw_n5   swallow_b  swallow_a  swallow_y3 vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16  $ 3x min, evaluate speed
xsw_n6   swallow_y3 clk        vss        vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16  $ as swallow_n5
* stage 3, swallowb feeds the count flip-flop
xsw_p7   swallowb   swallow_b  vdd        vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16  $ 3x min, rise of swallowb
xsw_n7   swallowb   clk        swallow_y4 vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16  $ 3x min, stack of two
xsw_n8   swallow_y4 swallow_b  vss        vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16  $ as swallow_n7

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_clk        clk        vss  3f
cw_p          p          vss  2f
cw_modin      modin      vss  2f
cw_modout     modout     vss  2f
cw_out        out        vss  3f
cw_rst        rst        vss  1f
cw_rstb       rstb       vss  1f
cw_outb       outb       vss  1f
cw_count_a    count_a    vss  0.5f
cw_count_b    count_b    vss  0.5f
cw_count_x    count_x    vss  0.5f
cw_count_y1   count_y1   vss  0.5f
cw_count_y2   count_y2   vss  0.5f
cw_count_y3   count_y3   vss  0.5f
cw_count_y4   count_y4   vss  0.5f
cw_mod_a      mod_a      vss  0.5f
cw_mod_b      mod_b      vss  0.5f
cw_mod_x      mod_x      vss  0.5f
cw_mod_y1     mod_y1     vss  0.5f
cw_mod_y2     mod_y2     vss  0.5f
cw_mod_y3     mod_y3     vss  0.5f
cw_mod_y4     mod_y4     vss  0.5f
cw_modoutb    modoutb    vss  1f
cw_swallow_a  swallow_a  vss  0.5f
cw_swallow_b  swallow_b  vss  0.5f
cw_swallow_w  swallow_w  vss  0.5f
cw_swallow_x  swallow_x  vss  0.5f
cw_swallow_y1 swallow_y1 vss  0.5f
cw_swallow_y2 swallow_y2 vss  0.5f
cw_swallow_y3 swallow_y3 vss  0.5f
cw_swallow_y4 swallow_y4 vss  0.5f
cw_swallowb   swallowb   vss  1f

.ends div23
