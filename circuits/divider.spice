* ------------------------------------------------------------------------------
* divider.spice : extended-range divider, moduli 5 to 20
* ------------------------------------------------------------------------------
* p4..p0 is sampled on the rising edge of the load clock, a buffered copy of the
* first cell's modout, which rises half a clk period before div_out rises. The
* sample sets the cell inputs for the cycle after next, so a p word issued after
* div_out edge k sets the length of the cycle from edge k+2 to edge k+3. p must
* be stable from the previous div_out edge until the load clock.
*
* A cell switched in is released from reset at the load clock in the state an
* active cell has there. Cell 3 is held with no swallow pending, which is right
* because p3 is low at every modulus from 16 to 20.
*
* div_out rises on the clk fall after the load clock and falls when the count
* left in the cells equals p/2, half a clk period later for even p, so its high
* time is half the cycle at every modulus.

* ------------------------------------------------------------------------------
* Gates and flip-flops
* ------------------------------------------------------------------------------
.subckt divider_flop d clk q vdd vss
xp1  x    d    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, once a cycle
xp2  a    clk  x    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
xn1  a    d    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
xp3  b    clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ precharge, min
xn2  b    a    y    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x min, stack of two
xn3  y    clk  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as n2
xp4  qb   b    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
xn4  qb   clk  z    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x min, stack of two
xn5  z    b    vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as n4
xp5  q    qb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x min, fans out to gates
xn6  q    qb   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
cw_x   x   vss  0.5f
cw_a   a   vss  0.5f
cw_b   b   vss  0.5f
cw_y   y   vss  0.5f
cw_z   z   vss  0.5f
cw_qb  qb  vss  0.5f
.ends divider_flop

.subckt divider_inv a y vdd vss
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x min, balanced edges
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
.ends divider_inv

.subckt divider_nor2 a b y vdd vss
xpa  x  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16  $ 3x min, stack of two
xpb  y  b  x    vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16  $ as pa
xna  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
xnb  y  b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
cw_x  x  vss  0.5f
.ends divider_nor2

.subckt divider_nand2 a b y vdd vss
xpa  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x min
xpb  y  b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x min
xna  y  a  x    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x min, stack of two
xnb  x  b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as na
cw_x  x  vss  0.5f
.ends divider_nand2

* y = not (a1 and a2 or b)
.subckt divider_aoi21 a1 a2 b y vdd vss
xpa1  x  a1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16  $ 3x min, stack of two
xpa2  x  a2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16  $ as pa1
xpb   y  b   x    vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16  $ as pa1
xna1  y  a1  w    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x min, stack of two
xna2  w  a2  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as na1
xnb   y  b   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
cw_x  x  vss  0.5f
cw_w  w  vss  0.5f
.ends divider_aoi21

.subckt divider_delay a y vdd vss length=0.5
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l={length} ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ long channel, delay
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel, delay
.ends divider_delay

.subckt divider_xor2 a b y vdd vss
xnor   a  b  either  vdd vss  divider_nor2
xaoi   a  b  either  y  vdd vss  divider_aoi21
cw_either  either  vss  0.5f
.ends divider_xor2

.subckt divider clk p4 p3 p2 p1 p0 div_out vdd vss

* ------------------------------------------------------------------------------
* Load clock
* ------------------------------------------------------------------------------
xload1  mod0        load_clkb  vdd vss  divider_inv
xload2  load_clkb   load_clk   vdd vss  divider_inv

* ------------------------------------------------------------------------------
* p registers
* ------------------------------------------------------------------------------
xnext0  p0  load_clk  p_next0  vdd vss  divider_flop
xnext1  p1  load_clk  p_next1  vdd vss  divider_flop
xnext2  p2  load_clk  p_next2  vdd vss  divider_flop
xnext3  p3  load_clk  p_next3  vdd vss  divider_flop
xnext4  p4  load_clk  p_next4  vdd vss  divider_flop

xnow0   p_next0  load_clk  p_now0  vdd vss  divider_flop
xnow1   p_next1  load_clk  p_now1  vdd vss  divider_flop
xnow2   p_next2  load_clk  p_now2  vdd vss  divider_flop
xnow3   p_next3  load_clk  p_now3  vdd vss  divider_flop
xnow4   p_next4  load_clk  p_now4  vdd vss  divider_flop

* ------------------------------------------------------------------------------
* Range extension
* ------------------------------------------------------------------------------
xrst2     p_now3  p_now4   rst2     vdd vss  divider_nor2
xrst3     p_now4  rst3              vdd vss  divider_inv
xmodin1n  mod2    rst2     modin1b  vdd vss  divider_nor2
xmodin1   modin1b modin1            vdd vss  divider_inv
xmodin2n  mod3    rst3     modin2b  vdd vss  divider_nor2
xmodin2   modin2b modin2            vdd vss  divider_inv

* ------------------------------------------------------------------------------
* 2/3 cells
* ------------------------------------------------------------------------------
xcell0  clk  p_next0  mod1    mod0  q0  vss   vdd vss  div23
xcell1  q0   p_next1  modin1  mod1  q1  vss   vdd vss  div23
xcell2  q1   p_next2  modin2  mod2  q2  rst2  vdd vss  div23
xcell3  q2   p_next3  vdd     mod3  q3  rst3  vdd vss  div23

* ------------------------------------------------------------------------------
* Duty stage
* ------------------------------------------------------------------------------
* set after the clk fall of the load cycle, delayed to centre the high time
xmod0b  mod0   mod0b                 vdd vss  divider_inv
xsetr   mod0b  clk   set_early       vdd vss  divider_nor2
xsetd1  set_early  set_d1            vdd vss  divider_delay
xsetd2  set_d1     set               vdd vss  divider_delay

* count left in the cells against p/2
xdiff0  q0  p_now1  diff0   vdd vss  divider_xor2
xdiff1  q1  p_now2  diff1   vdd vss  divider_xor2
xdiff2  q2  p_now3  diff2   vdd vss  divider_xor2
xdiff3  q3  p_now4  diff3   vdd vss  divider_xor2
xlow    diff0  diff1  match_low   vdd vss  divider_nor2
xhigh   diff2  diff3  match_high  vdd vss  divider_nor2
xmatch  match_low  match_high  matchb  vdd vss  divider_nand2

* Reset on a match, and for even p not before the fall of a delayed clk. The
* delay must stay below the fastest compare, or a match is taken half a clk
* period early.
xclkd1  clk     clk_d1  vdd vss  divider_delay
xclkd2  clk_d1  clk_g   vdd vss  divider_delay
xp0b    p_now0  p_now0b              vdd vss  divider_inv
xreset  p_now0b clk_g  matchb  reset vdd vss  divider_aoi21

* set-reset latch and output
xlatch1  reset  stateb  state   vdd vss  divider_nor2
xlatch2  set    state   stateb  vdd vss  divider_nor2
xout_p   div_out  stateb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ 6x min, drives detector and logic
xout_n   div_out  stateb  vss  vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16  $ half of pull-up

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_clk         clk         vss  10f
cw_p4          p4          vss  8f
cw_p3          p3          vss  8f
cw_p2          p2          vss  8f
cw_p1          p1          vss  8f
cw_p0          p0          vss  8f
cw_div_out     div_out     vss  12f
cw_load_clkb   load_clkb   vss  1f
cw_load_clk    load_clk    vss  4f
cw_p_next0     p_next0     vss  2f
cw_p_next1     p_next1     vss  2f
cw_p_next2     p_next2     vss  2f
cw_p_next3     p_next3     vss  2f
cw_p_next4     p_next4     vss  2f
cw_p_now0      p_now0      vss  1f
cw_p_now1      p_now1      vss  1f
cw_p_now2      p_now2      vss  1f
cw_p_now3      p_now3      vss  2f
cw_p_now4      p_now4      vss  2f
cw_rst2        rst2        vss  2f
cw_rst3        rst3        vss  2f
cw_modin1b     modin1b     vss  0.5f
cw_modin1      modin1      vss  1f
cw_modin2b     modin2b     vss  0.5f
cw_modin2      modin2      vss  1f
cw_mod0        mod0        vss  2f
cw_mod1        mod1        vss  1f
cw_mod2        mod2        vss  1f
cw_mod3        mod3        vss  1f
cw_q0          q0          vss  2f
cw_q1          q1          vss  2f
cw_q2          q2          vss  2f
cw_q3          q3          vss  1f
cw_diff0       diff0       vss  0.5f
cw_diff1       diff1       vss  0.5f
cw_diff2       diff2       vss  0.5f
cw_diff3       diff3       vss  0.5f
cw_match_low   match_low   vss  0.5f
cw_match_high  match_high  vss  0.5f
cw_matchb      matchb      vss  1f
cw_mod0b       mod0b       vss  0.5f
cw_set_early   set_early   vss  0.5f
cw_set_d1      set_d1      vss  0.5f
cw_set         set         vss  1f
cw_clk_d1      clk_d1      vss  0.5f
cw_clk_g       clk_g       vss  1f
cw_p_now0b     p_now0b     vss  0.5f
cw_reset       reset       vss  1f
cw_state       state       vss  1f
cw_stateb      stateb      vss  1f

.ends divider
