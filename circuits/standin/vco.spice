* ------------------------------------------------------------------------------
* vco.spice : behavioural VCO stand-in for loop runs
* ------------------------------------------------------------------------------
* Not part of the IP. It is fitted to one band of the vco bench at one corner
* (the defaults are band 2 at tt_27C_1v80, with the input capacitance of vctrl).
* The phase node integrates frequency in cycles (1 V per cycle). The output edge
* is held near the edge parameter at every frequency.

.subckt vco_standin vctrl out vdd vss fc=760e6 kvco=268e6 vc=0.9 cin=19f edge=50p

* ------------------------------------------------------------------------------
* Frequency and phase
* ------------------------------------------------------------------------------

* The integrator is held at zero during the operating point, since a current
* into a bare capacitor has no DC solution.
bfreq      freq      vss   v = max(fc + kvco * (v(vctrl, vss) - vc), 1e6)
rfreq      freq      vss   1e9
bphase     vss       phase i = time > 0 ? 1e-12 * v(freq, vss) : 0
cphase     phase     vss   1p
rphase     phase     vss   1e15

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

* tanh gain chosen so the 10 to 90 % edge takes about edge seconds
bout       out       vss   v = v(vdd, vss) / 2 * (1 + tanh(2.2 / (6.2832 * v(freq, vss) * edge) * sin(6.2832 * v(phase, vss))))

* ------------------------------------------------------------------------------
* Input load
* ------------------------------------------------------------------------------

cin        vctrl     vss   {cin}

.ends vco_standin
