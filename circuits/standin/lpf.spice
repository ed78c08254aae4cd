* ------------------------------------------------------------------------------
* lpf.spice : ideal loop filter stand-in, not part of the IP
* ------------------------------------------------------------------------------

* Defaults are the drawn network at the typical corner. Pass the values that
* benches/blocks.py prints at a corner to follow that corner.
.subckt lpf cpout vctrl preset vmid vss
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
* Preset switches
* ------------------------------------------------------------------------------
s_out    cpout vmid preset vss  preset_switch
s_zero   zero  vmid preset vss  preset_switch
.model preset_switch sw vt=0.6 vh=0.1 ron={ron} roff=1e12

.ends lpf
