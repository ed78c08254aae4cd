* ------------------------------------------------------------------------------
* lpf.spice : third-order passive loop filter with preset
* ------------------------------------------------------------------------------

.subckt lpf cpout vctrl preset vmid vss

* ------------------------------------------------------------------------------
* Ripple capacitor C1
* ------------------------------------------------------------------------------
Xc1      cpout vss  sky130_fd_pr__cap_mim_m3_1  w=23.09 l=23.09   $ 1.08 pF, wire and switches add the rest

* ------------------------------------------------------------------------------
* Zero: R2 in series with C2
* ------------------------------------------------------------------------------
Xr2      cpout zero vss  sky130_fd_pr__res_high_po_0p35  l=19.03   $ 19.9 kOhm, 995 Ohm/um plus 964 Ohm of heads

Xc2_0    zero vss   sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13   $ 1.6 pF unit
Xc2_1    zero vss   sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13   $ 1.6 pF unit
Xc2_2    zero vss   sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13   $ 1.6 pF unit
Xc2_3    zero vss   sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13   $ 1.6 pF unit
Xc2_4    zero vss   sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13   $ 1.6 pF unit
Xc2_5    zero vss   sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13   $ 1.6 pF unit
Xc2_6    zero vss   sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13   $ 1.6 pF unit
Xc2_7    zero vss   sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13   $ 1.6 pF unit
Xc2_8    zero vss   sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13   $ 1.6 pF unit
Xc2_9    zero vss   sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13   $ 1.6 pF unit
Xc2_10   zero vss   sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13   $ 1.6 pF unit
Xc2_11   zero vss   sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13   $ 1.6 pF unit
Xc2_12   zero vss   sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13   $ 1.6 pF unit
Xc2_13   zero vss   sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13   $ 1.6 pF unit
Xc2_14   zero vss   sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13   $ 1.6 pF unit
Xc2_15   zero vss   sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13   $ 1.6 pF unit

* ------------------------------------------------------------------------------
* Third pole: R3 and C3
* ------------------------------------------------------------------------------
Xr3      cpout vctrl vss  sky130_fd_pr__res_high_po_0p35  l=47.78   $ 48.5 kOhm, same poly and width as R2

* Assumes 0.05 pF of VCO input and 10 fF of wire on vctrl. Resize C3 when the
* VCO input is known, so that the node totals 0.44 pF.
Xc3      vctrl vss  sky130_fd_pr__cap_mim_m3_1  w=13.60 l=13.60   $ 0.37 pF

* ------------------------------------------------------------------------------
* Preset switches
* ------------------------------------------------------------------------------
* The zero node is switched as well as cpout, so C2 charges without R2 in
* series. R2 C2 alone is 0.5 us and would take the preset past 2 us.
Xsw_out  cpout preset vmid vss  sky130_fd_pr__nfet_01v8_lvt  w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ LVT and wide, vmid 0.85 V leaves little overdrive
Xsw_zero zero  preset vmid vss  sky130_fd_pr__nfet_01v8_lvt  w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ as Xsw_out

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_cpout  cpout  vss  10f
cw_vctrl  vctrl  vss  10f
cw_zero   zero   vss  2f
cw_preset preset vss  8f
cw_vmid   vmid   vss  5f

.ends lpf
