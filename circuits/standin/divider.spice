* ------------------------------------------------------------------------------
* divider.spice : behavioural stand-in for the divider
* ------------------------------------------------------------------------------
* Not part of the IP. It keeps the latency of the transistor divider: p is
* sampled half a clk period before div_out rises, and the word issued after
* div_out edge k sets the cycle from edge k+2 to edge k+3. div_out is high for
* half the cycle, odd moduli ending on a falling clk edge.
*
* tout is the delay from the clk rising edge that starts a cycle to div_out.
* The transistor divider rises about 0.56 ns after a clk fall at tt_27C_1v80.
* A fixed difference from that only moves the static phase of the loop. Keep
* tout below one clk period.

.subckt divider_standin clk p4 p3 p2 p1 p0 div_out vdd vss tout=0.6n tgate=1p edge=50p

* ------------------------------------------------------------------------------
* Inputs to logic
* ------------------------------------------------------------------------------
Ain     [clk p4 p3 p2 p1 p0] [clk_d word4 word3 word2 word1 word0] threshold
Aclkb   clk_d clkb_d inverter

* ------------------------------------------------------------------------------
* Word registers
* ------------------------------------------------------------------------------
* The load clock rises on the clk fall of the last count, like the load clock
* of the transistor divider.
Aload   [clkb_d last] load_clk and
Anext4  word4  load_clk NULL NULL next4 NULL flop
Anext3  word3  load_clk NULL NULL next3 NULL flop
Anext2  word2  load_clk NULL NULL next2 NULL flop
Anext1  word1  load_clk NULL NULL next1 NULL flop
Anext0  word0  load_clk NULL NULL next0 NULL flop
Anow4   next4  load_clk NULL NULL now4  NULL flop
Anow3   next3  load_clk NULL NULL now3  NULL flop
Anow2   next2  load_clk NULL NULL now2  NULL flop
Anow1   next1  load_clk NULL NULL now1  NULL flop
Anow0   next0  load_clk NULL NULL now0  NULL flop

* ------------------------------------------------------------------------------
* Down counter
* ------------------------------------------------------------------------------
* count 0 is taken as a last count too, so the stand-in starts within three
* clk periods
Alast   [~count4 ~count3 ~count2 ~count1] last and

Aborrow1  [~count0 ~count1]  borrow1 and
Aborrow2  [borrow1 ~count2]  borrow2 and
Aborrow3  [borrow2 ~count3]  borrow3 and
Aless0    count0  less0 inverter
Aless1    [count1 ~count0]   less1 xor
Aless2    [count2 borrow1]   less2 xor
Aless3    [count3 borrow2]   less3 xor
Aless4    [count4 borrow3]   less4 xor

Aload4a   [last now4]        load4 and
Aload3a   [last now3]        load3 and
Aload2a   [last now2]        load2 and
Aload1a   [last now1]        load1 and
Aload0a   [last now0]        load0 and
Akeep4    [~last less4]      keep4 and
Akeep3    [~last less3]      keep3 and
Akeep2    [~last less2]      keep2 and
Akeep1    [~last less1]      keep1 and
Akeep0    [~last less0]      keep0 and
Anew4     [load4 keep4]      new4 or
Anew3     [load3 keep3]      new3 or
Anew2     [load2 keep2]      new2 or
Anew1     [load1 keep1]      new1 or
Anew0     [load0 keep0]      new0 or

Acount4   new4  clk_d NULL NULL count4 NULL flop
Acount3   new3  clk_d NULL NULL count3 NULL flop
Acount2   new2  clk_d NULL NULL count2 NULL flop
Acount1   new1  clk_d NULL NULL count1 NULL flop
Acount0   new0  clk_d NULL NULL count0 NULL flop

* ------------------------------------------------------------------------------
* Duty
* ------------------------------------------------------------------------------
* half marks the clk edge that takes the count to the modulus over two
Ahalf4    less4              half4 inverter
Ahalf3    [less3 now4]       half3 xnor
Ahalf2    [less2 now3]       half2 xnor
Ahalf1    [less1 now2]       half1 xnor
Ahalf0    [less0 now1]       half0 xnor
Ahalf     [half4 half3 half2 half1 half0] half and

Ahold     [~half high]       hold and
Aset      [last hold]        high_next or
Ahigh     high_next clk_d NULL NULL high NULL output_flop

* odd moduli end half a clk period earlier, on the falling edge
Aodd      [half now0]        odd_end and
Aearly    odd_end clkb_d NULL NULL early NULL output_flop
Aout      [high ~early]      out_d and

* ------------------------------------------------------------------------------
* Logic to analog
* ------------------------------------------------------------------------------
Adac    [out_d] [div_out] level

* ------------------------------------------------------------------------------
* Models
* ------------------------------------------------------------------------------
.model threshold    adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={tgate} fall_delay={tgate})
.model level        dac_bridge(out_low=0 out_high={vdd} t_rise={edge} t_fall={edge})
.model inverter     d_inverter(rise_delay={tgate} fall_delay={tgate})
.model and          d_and(rise_delay={tgate} fall_delay={tgate})
.model or           d_or(rise_delay={tgate} fall_delay={tgate})
.model xor          d_xor(rise_delay={tgate} fall_delay={tgate})
.model xnor         d_xnor(rise_delay={tgate} fall_delay={tgate})
.model flop         d_dff(clk_delay={tgate} rise_delay={tgate} fall_delay={tgate} ic=0)
.model output_flop  d_dff(clk_delay={tout - edge / 2} rise_delay={tgate} fall_delay={tgate} ic=0)

.ends divider_standin
