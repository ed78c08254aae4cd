* ------------------------------------------------------------------------------
* divider_input.spice : the divider level's input stage, as a load on the ring
* ------------------------------------------------------------------------------
* Every device of circuits/divider.spice whose gate is on clk, with the stage
* that each drives and the wire loads of those nodes, as that file connects
* them: the first 2/3 cell, the duty stage's set gate, the first clk delay,
* and clk's own wire. The cells behind them switch at a fraction of the ring's
* rate and put no load on clk. Benches that characterise the ring load it with
* this stage and outbuf into the clock-tree root: a whole divider made a band
* run of the vco bench about twice as slow in ngspice at tt and moved the ring
* by under 0.01 %, and the vco bench checks this stage against the whole
* divider at every corner.
*
* Needs circuits/div23.spice and circuits/divider.spice. The first cell
* divides by 2 (p low); in the loop it swallows a cycle now and then, which
* does not change what clk sees.

.subckt divider_input clk vdd vss
xcell0   clk      vss     vdd  mod0  q0  vss  vdd vss  div23
xcell1   q0       vss     vdd  mod1  q1  vss  vdd vss  div23
xmod0b   mod0     mod0b        vdd vss  divider_inv
xload1   mod0     load_clkb    vdd vss  divider_inv
xsetr    mod0b    clk  set_early  vdd vss  divider_nor2
xsetd1   set_early  set_d1       vdd vss  divider_delay
xclkd1   clk      clk_d1       vdd vss  divider_delay
xclkd2   clk_d1   clk_g        vdd vss  divider_delay
cw_clk        clk        vss  10f
cw_mod0       mod0       vss  2f
cw_q0         q0         vss  2f
cw_load_clkb  load_clkb  vss  1f
cw_q1         q1         vss  2f
cw_mod1       mod1       vss  1f
.ends divider_input
