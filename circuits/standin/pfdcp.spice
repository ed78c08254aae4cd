* ------------------------------------------------------------------------------
* pfdcp.spice : behavioural stand-in for the detector and pump
* ------------------------------------------------------------------------------
* Not part of the IP. XSPICE gates carry explicit delays, since their default
* of 1 ns would set the both-on time on its own.

.subckt pfdcp ref fb trim3 trim2 trim1 trim0 icp2 icp1 icp0 cal pump_en iref
+ cpout early vdd vss
+ params: ibase=11.4u istep=4.08u tboth=0.35n tcal=2n tgate=5p

* ------------------------------------------------------------------------------
* Inputs to logic
* ------------------------------------------------------------------------------
Aref   [ref fb cal] [ref_d fb_d cal_d] threshold
Ahigh  one pullup

* ------------------------------------------------------------------------------
* Three-state detector
* ------------------------------------------------------------------------------
* The reset is the AND of UP and DN delayed by the both-on time, less the gate
* delays that follow it.
Aup    one ref_d NULL reset up_d up_n flop
Adn    one fb_d  NULL reset dn_d dn_n flop
Aboth  [up_d dn_d] both_n andnormal
Abothc [up_d dn_d] both_c andcal
Anorm  [both_n ~cal_d] reset_n and
Acal   [both_c cal_d] reset_c and
Areset [reset_n reset_c] reset or

* ------------------------------------------------------------------------------
* Arbiter flag
* ------------------------------------------------------------------------------
Aearly dn_n up_d NULL NULL early_d early_n flop

* ------------------------------------------------------------------------------
* Logic to analog
* ------------------------------------------------------------------------------
Aout   [up_d dn_d early_d] [up_a dn_a early_a] level

* ------------------------------------------------------------------------------
* Pump
* ------------------------------------------------------------------------------
* The UP current follows the trim code (code 8 nominal, 2.5 % a step) and both
* currents follow icp (ibase plus istep a code). The two ramps model the loss
* of compliance at the rails.
Bpump  vss cpout I = u(v(pump_en,vss) - 0.5*v(vdd,vss))
+   * (ibase + istep * (u(v(icp0,vss) - 0.5*v(vdd,vss)) + 2*u(v(icp1,vss) - 0.5*v(vdd,vss))
+                       + 4*u(v(icp2,vss) - 0.5*v(vdd,vss))))
+   * ( v(up_a) * (0.8 + 0.2*u(v(trim3,vss) - 0.5*v(vdd,vss)) + 0.1*u(v(trim2,vss) - 0.5*v(vdd,vss))
+                    + 0.05*u(v(trim1,vss) - 0.5*v(vdd,vss)) + 0.025*u(v(trim0,vss) - 0.5*v(vdd,vss)))
+       * min(1, max(0, v(vdd,cpout)/0.25))
+     - v(dn_a) * min(1, max(0, v(cpout,vss)/0.25)) )

Bearly early vss V = v(early_a) * v(vdd,vss)
Riref  iref  vss 70k

* ------------------------------------------------------------------------------
* Models
* ------------------------------------------------------------------------------
.model threshold  adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model pullup     d_pullup(load=0)
.model flop       d_dff(clk_delay={tgate} set_delay={tgate} reset_delay={tgate}
+                       ic=0 rise_delay=1p fall_delay=1p)
.model andnormal  d_and(rise_delay={tboth-3*tgate} fall_delay={tgate})
.model andcal     d_and(rise_delay={tcal-3*tgate} fall_delay={tgate})
.model and        d_and(rise_delay={tgate} fall_delay={tgate})
.model or         d_or(rise_delay={tgate} fall_delay={tgate})
.model level      dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

.ends pfdcp
