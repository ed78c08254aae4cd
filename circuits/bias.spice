* ------------------------------------------------------------------------------
* bias.spice : V/R current reference and window voltages
* ------------------------------------------------------------------------------

.subckt bias en iref vlo vmid vhi vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
Xen_p    en_b en vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum, static
Xen_n    en_b en vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, static

* ------------------------------------------------------------------------------
* Divider for the window voltages and the reference tap
* ------------------------------------------------------------------------------
* Four equal 10 kOhm units give vhi = 3 vdd/4, vmid = vdd/2 and vlo = vdd/4.
* vlo is also the amplifier's reference tap. The taps have 7.5 to 10 kOhm of
* source impedance, so a filter preset drags them, and iref through vlo, until
* C2 has charged (about 1 us). The pump is off while the filter is preset, which
* makes that harmless. Every tap is pulled to vss while en = 0.
Xhead    top en_b vdd vdd  sky130_fd_pr__pfet_01v8  w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ Ron near 100 Ohm, 0.5 % of the string
Xrd_0    top   vhi   vss  sky130_fd_pr__res_high_po_0p35  l=9.08   $ 10 kOhm unit
Xrd_1    vhi   vmid  vss  sky130_fd_pr__res_high_po_0p35  l=9.08   $ 10 kOhm unit
Xrd_2    vmid  vlo   vss  sky130_fd_pr__res_high_po_0p35  l=9.08   $ 10 kOhm unit
Xrd_3    vlo   vss   vss  sky130_fd_pr__res_high_po_0p35  l=9.08   $ 10 kOhm unit

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
Xtail    tail   pbias vdd  vdd   sky130_fd_pr__pfet_01v8  w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ half the reference current
Xin_a    amp_a  vlo   tail tail  sky130_fd_pr__pfet_01v8  w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ body at source for input range near vdd/4
Xin_b    gate   vres  tail tail  sky130_fd_pr__pfet_01v8  w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matched to Xin_a
Xload_a  amp_a  amp_a vss  vss   sky130_fd_pr__nfet_01v8  w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ long for matching
Xload_b  gate   amp_a vss  vss   sky130_fd_pr__nfet_01v8  w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matched to Xload_a
Xcomp    gate   vss   sky130_fd_pr__cap_mim_m3_1  w=22.2 l=22.2   $ 1 pF, dominant pole

* ------------------------------------------------------------------------------
* Reference leg and output mirror
* ------------------------------------------------------------------------------
* R has the type and width of the filter's R2, so iref times R2 follows vdd/4.
Xpass    pbias  gate  vres vss   sky130_fd_pr__nfet_01v8_lvt  w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ LVT for headroom under the PMOS diode
Xref     vres   vss   vss  sky130_fd_pr__res_high_po_0p35  l=43.76   $ 44.5 kOhm, 10 uA at vdd/4 less offsets
Xdiode   pbias  pbias vdd  vdd   sky130_fd_pr__pfet_01v8  w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ wide for headroom, 1 um for matching
Xout     iref   pbias vdd  vdd   sky130_fd_pr__pfet_01v8  w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 1:1 with Xdiode

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* While gate is low the weak inverter raises kick, and Xkick pulls pbias down
* until the amplifier has tail current.
Xk_en    kick_s en_b vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ switch only
Xk_p     kick   gate kick_s vdd sky130_fd_pr__pfet_01v8  w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak, low threshold
Xk_n     kick   gate vss   vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ strong, low threshold
Xk_off   kick   en_b vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, static
Xkick    pbias  kick vss   vss  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long to limit the kick

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
Xoff_p   pbias  en   vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ static
Xoff_n   gate   en_b vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ static

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_en     en     vss  5f
cw_iref   iref   vss  10f
cw_vlo    vlo    vss  10f
cw_vmid   vmid   vss  10f
cw_vhi    vhi    vss  10f
cw_en_b   en_b   vss  1f
cw_top    top    vss  1f
cw_tail   tail   vss  1f
cw_amp_a  amp_a  vss  1f
cw_gate   gate   vss  1f
cw_pbias  pbias  vss  2f
cw_vres   vres   vss  1f
cw_kick_s kick_s vss  0.5f
cw_kick   kick   vss  0.5f

.ends bias
