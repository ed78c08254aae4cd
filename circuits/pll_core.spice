* ------------------------------------------------------------------------------
* pll_core.spice : valley-tick top level, analog blocks connected
* ------------------------------------------------------------------------------

.subckt pll_core ref_in clk_out div_out p4 p3 p2 p1 p0
+ band3 band2 band1 band0 trim3 trim2 trim1 trim0 icp2 icp1 icp0 cal pump_en
+ preset psel1 psel0 en early vdd vss

* ------------------------------------------------------------------------------
* Reference and bias
* ------------------------------------------------------------------------------
xrefbuf  ref_in ref vdd vss  refbuf
xbias    en iref vlo vmid vhi vdd vss  bias

* ------------------------------------------------------------------------------
* Detector, pump and filter
* ------------------------------------------------------------------------------
xpfdcp   ref div_out trim3 trim2 trim1 trim0 icp2 icp1 icp0 cal pump_en iref
+        cpout early vdd vss  pfdcp
xlpf     cpout vctrl preset psel1 psel0 vlo vmid vhi vss  lpf

* ------------------------------------------------------------------------------
* Oscillator, feedback divider and output
* ------------------------------------------------------------------------------
xvco     vctrl vlo band3 band2 band1 band0 en vco_out vdd vss  vco
xdivider vco_out p4 p3 p2 p1 p0 div_out vdd vss  divider
xoutbuf  vco_out clk_out vdd vss  outbuf

.ends pll_core
