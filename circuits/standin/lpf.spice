* ------------------------------------------------------------------------------
* lpf.spice : ideal loop filter stand-in, not part of the IP
* ------------------------------------------------------------------------------

* Defaults are the drawn network at the typical corner. Pass the values that
* benches/blocks.py prints at a corner to follow that corner.
.subckt lpf cpout vctrl preset psel1 psel0 vlo vmid vhi vss
+ c1=1.1p r2=19.9k c2=25.6p r3=48.5k c3=0.39p ron=1k

* ------------------------------------------------------------------------------
* Network
* ------------------------------------------------------------------------------
c1       cpout vss    {c1}
r2       cpout zero   {r2}
c2       zero  vss    {c2}
r3       cpout vctrl  {r3}
c3       vctrl vss    {c3}

* ------------------------------------------------------------------------------
* Preset decode
* ------------------------------------------------------------------------------
* The block has no vdd pin, so the logic threshold is taken as 2/3 of vhi.
bsel_lo  sel_lo  vss  v = u(v(preset,vss) - 0.667*v(vhi,vss)) * u(v(psel0,vss) - 0.667*v(vhi,vss))
+                        * u(0.667*v(vhi,vss) - v(psel1,vss))
bsel_hi  sel_hi  vss  v = u(v(preset,vss) - 0.667*v(vhi,vss)) * u(v(psel1,vss) - 0.667*v(vhi,vss))
+                        * u(0.667*v(vhi,vss) - v(psel0,vss))
bsel_mid sel_mid vss  v = u(v(preset,vss) - 0.667*v(vhi,vss)) * (1 - v(sel_lo,vss) - v(sel_hi,vss))

* ------------------------------------------------------------------------------
* Preset switches
* ------------------------------------------------------------------------------
s_lo_out   cpout vlo  sel_lo  vss  preset_switch
s_lo_zero  zero  vlo  sel_lo  vss  preset_switch
s_md_out   cpout vmid sel_mid vss  preset_switch
s_md_zero  zero  vmid sel_mid vss  preset_switch
s_hi_out   cpout vhi  sel_hi  vss  preset_switch
s_hi_zero  zero  vhi  sel_hi  vss  preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron={ron} roff=1e12

.ends lpf
