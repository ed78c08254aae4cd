* ------------------------------------------------------------------------------
* lpf.spice : third-order passive loop filter with preset
* ------------------------------------------------------------------------------

.subckt lpf cpout vctrl preset psel1 psel0 vlo vmid vhi vss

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
* Preset decode
* ------------------------------------------------------------------------------
* The block has no vdd pin. The decode runs from the preset line itself, so
* every select is low while preset is low and swings to vdd while it is high.
* preset_b and the PMOS switch gates run from vhi, which keeps those switches
* off for cpout up to vhi plus a threshold.
Xpb_p     preset_b  preset    vhi    vhi    sky130_fd_pr__pfet_01v8     w=0.84    l=0.15    ad=0.244   as=0.244   pd=2.26    ps=2.26   $ vhi rail
Xpb_n     preset_b  preset    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42    l=0.15    ad=0.122   as=0.122   pd=1.42    ps=1.42

Xn0_p     psel0_b   psel0     preset preset sky130_fd_pr__pfet_01v8     w=0.84    l=0.15    ad=0.244   as=0.244   pd=2.26    ps=2.26   $ preset rail
Xn0_n     psel0_b   psel0     vss    vss    sky130_fd_pr__nfet_01v8     w=0.42    l=0.15    ad=0.122   as=0.122   pd=1.42    ps=1.42
Xn1_p     psel1_b   psel1     preset preset sky130_fd_pr__pfet_01v8     w=0.84    l=0.15    ad=0.244   as=0.244   pd=2.26    ps=2.26   $ preset rail
Xn1_n     psel1_b   psel1     vss    vss    sky130_fd_pr__nfet_01v8     w=0.42    l=0.15    ad=0.122   as=0.122   pd=1.42    ps=1.42

* psel 01
Xlo_p1    lo_1      preset_b  preset preset sky130_fd_pr__pfet_01v8     w=1.26    l=0.15    ad=0.365   as=0.365   pd=3.1     ps=3.1   $ series stack, static load only
Xlo_p2    lo_2      psel1     lo_1   preset sky130_fd_pr__pfet_01v8     w=1.26    l=0.15    ad=0.365   as=0.365   pd=3.1     ps=3.1
Xlo_p3    sel_lo    psel0_b   lo_2   preset sky130_fd_pr__pfet_01v8     w=1.26    l=0.15    ad=0.365   as=0.365   pd=3.1     ps=3.1
Xlo_n1    sel_lo    preset_b  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42    l=0.15    ad=0.122   as=0.122   pd=1.42    ps=1.42
Xlo_n2    sel_lo    psel1     vss    vss    sky130_fd_pr__nfet_01v8     w=0.42    l=0.15    ad=0.122   as=0.122   pd=1.42    ps=1.42
Xlo_n3    sel_lo    psel0_b   vss    vss    sky130_fd_pr__nfet_01v8     w=0.42    l=0.15    ad=0.122   as=0.122   pd=1.42    ps=1.42

* psel 10
Xhi_p1    hi_1      preset_b  preset preset sky130_fd_pr__pfet_01v8     w=1.26    l=0.15    ad=0.365   as=0.365   pd=3.1     ps=3.1
Xhi_p2    hi_2      psel0     hi_1   preset sky130_fd_pr__pfet_01v8     w=1.26    l=0.15    ad=0.365   as=0.365   pd=3.1     ps=3.1
Xhi_p3    sel_hi    psel1_b   hi_2   preset sky130_fd_pr__pfet_01v8     w=1.26    l=0.15    ad=0.365   as=0.365   pd=3.1     ps=3.1
Xhi_n1    sel_hi    preset_b  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42    l=0.15    ad=0.122   as=0.122   pd=1.42    ps=1.42
Xhi_n2    sel_hi    psel0     vss    vss    sky130_fd_pr__nfet_01v8     w=0.42    l=0.15    ad=0.122   as=0.122   pd=1.42    ps=1.42
Xhi_n3    sel_hi    psel1_b   vss    vss    sky130_fd_pr__nfet_01v8     w=0.42    l=0.15    ad=0.122   as=0.122   pd=1.42    ps=1.42

* psel 00 and 11
Xmd_p1    md_1      preset_b  preset preset sky130_fd_pr__pfet_01v8     w=1.26    l=0.15    ad=0.365   as=0.365   pd=3.1     ps=3.1
Xmd_p2    md_2      sel_lo    md_1   preset sky130_fd_pr__pfet_01v8     w=1.26    l=0.15    ad=0.365   as=0.365   pd=3.1     ps=3.1
Xmd_p3    sel_mid   sel_hi    md_2   preset sky130_fd_pr__pfet_01v8     w=1.26    l=0.15    ad=0.365   as=0.365   pd=3.1     ps=3.1
Xmd_n1    sel_mid   preset_b  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42    l=0.15    ad=0.122   as=0.122   pd=1.42    ps=1.42
Xmd_n2    sel_mid   sel_lo    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42    l=0.15    ad=0.122   as=0.122   pd=1.42    ps=1.42
Xmd_n3    sel_mid   sel_hi    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42    l=0.15    ad=0.122   as=0.122   pd=1.42    ps=1.42

Xhb_p     sel_hi_b  sel_hi    vhi    vhi    sky130_fd_pr__pfet_01v8     w=0.84    l=0.15    ad=0.244   as=0.244   pd=2.26    ps=2.26   $ vhi rail
Xhb_n     sel_hi_b  sel_hi    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42    l=0.15    ad=0.122   as=0.122   pd=1.42    ps=1.42
Xmb_p     sel_mid_b sel_mid   vhi    vhi    sky130_fd_pr__pfet_01v8     w=0.84    l=0.15    ad=0.244   as=0.244   pd=2.26    ps=2.26   $ vhi rail
Xmb_n     sel_mid_b sel_mid   vss    vss    sky130_fd_pr__nfet_01v8     w=0.42    l=0.15    ad=0.122   as=0.122   pd=1.42    ps=1.42

* ------------------------------------------------------------------------------
* Preset switches
* ------------------------------------------------------------------------------
* The zero node is switched as well as cpout, so C2 charges without R2 in
* series. R2 C2 alone is 0.5 us and would take the preset past 2 us. vmid and
* vhi pass transmission gates, because at ss, 1.71 V and -40 C a lone NMOS or
* PMOS there stretched the preset to 1.7 us. The PMOS wells sit at vhi, so
* cpout at vdd forward-biases them by vdd/4. The PMOS have L above minimum to
* keep their leakage at 0 V gate drive low at ff and 125 C.
Xlo_out   cpout     sel_lo    vlo    vss    sky130_fd_pr__nfet_01v8_lvt w=4       l=0.15    ad=1.16    as=1.16    pd=8.58    ps=8.58   $ vlo 0.43 V leaves 1.2 V of drive
Xlo_zero  zero      sel_lo    vlo    vss    sky130_fd_pr__nfet_01v8_lvt w=4       l=0.15    ad=1.16    as=1.16    pd=8.58    ps=8.58   $ as Xlo_out

Xmd_out   cpout     sel_mid   vmid   vss    sky130_fd_pr__nfet_01v8_lvt w=20      l=0.15    ad=5.8     as=5.8     pd=40.58   ps=40.58   $ LVT and wide, vmid 0.85 V leaves little overdrive
Xmd_zero  zero      sel_mid   vmid   vss    sky130_fd_pr__nfet_01v8_lvt w=20      l=0.15    ad=5.8     as=5.8     pd=40.58   ps=40.58   $ as Xmd_out
Xmdp_out  cpout     sel_mid_b vmid   vhi    sky130_fd_pr__pfet_01v8     w=20      l=0.25    ad=5.8     as=5.8     pd=40.58   ps=40.58   $ carries a preset from above vmid
Xmdp_zero zero      sel_mid_b vmid   vhi    sky130_fd_pr__pfet_01v8     w=20      l=0.25    ad=5.8     as=5.8     pd=40.58   ps=40.58   $ as Xmdp_out

Xhi_out   cpout     sel_hi_b  vhi    vhi    sky130_fd_pr__pfet_01v8     w=30      l=0.25    ad=8.7     as=8.7     pd=60.58   ps=60.58   $ 1.28 V of gate drive at 1.71 V
Xhi_zero  zero      sel_hi_b  vhi    vhi    sky130_fd_pr__pfet_01v8     w=30      l=0.25    ad=8.7     as=8.7     pd=60.58   ps=60.58   $ as Xhi_out
Xhin_out  cpout     sel_hi    vhi    vss    sky130_fd_pr__nfet_01v8_lvt w=10      l=0.15    ad=2.9     as=2.9     pd=20.58   ps=20.58   $ carries a preset from below vhi
Xhin_zero zero      sel_hi    vhi    vss    sky130_fd_pr__nfet_01v8_lvt w=10      l=0.15    ad=2.9     as=2.9     pd=20.58   ps=20.58   $ as Xhin_out

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_cpout      cpout     vss  10f
cw_vctrl      vctrl     vss  10f
cw_zero       zero      vss  2f
cw_preset     preset    vss  8f
cw_psel1      psel1     vss  6f
cw_psel0      psel0     vss  6f
cw_vlo        vlo       vss  5f
cw_vmid       vmid      vss  5f
cw_vhi        vhi       vss  5f
cw_preset_b   preset_b  vss  1f
cw_psel0_b    psel0_b   vss  0.5f
cw_psel1_b    psel1_b   vss  0.5f
cw_sel_lo     sel_lo    vss  1f
cw_sel_hi     sel_hi    vss  1f
cw_sel_mid    sel_mid   vss  1f
cw_sel_hi_b   sel_hi_b  vss  1f
cw_sel_mid_b  sel_mid_b vss  1f
cw_lo_1       lo_1      vss  0.5f
cw_lo_2       lo_2      vss  0.5f
cw_hi_1       hi_1      vss  0.5f
cw_hi_2       hi_2      vss  0.5f
cw_md_1       md_1      vss  0.5f
cw_md_2       md_2      vss  0.5f

.ends lpf
