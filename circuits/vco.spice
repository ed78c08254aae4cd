* ------------------------------------------------------------------------------
* vco.spice : three-stage starved ring with sixteen bands
* ------------------------------------------------------------------------------
* Band code 0 is the fastest band. Every code step lowers the frequency by about
* 7 %, and vctrl raises it.

.subckt vco vctrl band3 band2 band1 band0 en out vdd vss

* ------------------------------------------------------------------------------
* Control decode
* ------------------------------------------------------------------------------

* enable inverter, minimum size as the code is static
Xen_p       en_b      en        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xen_n       en_b      en        vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* therm1 = band3 or band2
Xor_p3      nor_mid   band3     vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xor_p2      band_nor  band2     nor_mid   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xor_n3      band_nor  band3     vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xor_n2      band_nor  band2     vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xor_pout    therm1    band_nor  vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xor_nout    therm1    band_nor  vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* therm3 = band3 and band2
Xand_p3     band_nand band3     vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xand_p2     band_nand band2     vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xand_n3     band_nand band3     nand_mid  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xand_n2     nand_mid  band2     vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xand_pout   therm3    band_nand vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xand_nout   therm3    band_nand vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Voltage to current
* ------------------------------------------------------------------------------

* The floor resistor carries about 30 uA, all of the reference current at
* vctrl = 0.40 V and two thirds of it at vdd - 0.40 V. The ring never stops,
* and each band spans 30 to 35 % at typical.
* LVT, long for low gate leakage and flicker
Xv2i        pref      vctrl     degen     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
* degeneration, sets the tuning slope
Xrdegen     degen     degen_en  vss       sky130_fd_pr__res_xhigh_po_0p35 l=4.48
* enable switches, small drop at 40 uA
Xdegen_en   degen_en  en        vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* floor current, sets the band centre
Xrfloor     pref      floor_en  vss       sky130_fd_pr__res_xhigh_po_0p35 l=2.76
Xfloor_en   floor_en  en        vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror devices, L = 0.5 um for matching
Xpref       pref      pref      vdd       vdd  sky130_fd_pr__pfet_01v8      w=10    l=0.5  ad=2.9 as=2.9 pd=20.6 ps=20.6
* parks the mirror while en is low
Xpref_off   pref      en        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Bias mirrors
* ------------------------------------------------------------------------------

Xnmirror    nbias     pref      vdd       vdd  sky130_fd_pr__pfet_01v8      w=10    l=0.5  ad=2.9 as=2.9 pd=20.6 ps=20.6
Xndiode     nbias     nbias     vss       vss  sky130_fd_pr__nfet_01v8      w=5     l=0.5  ad=1.45 as=1.45 pd=10.6 ps=10.6
Xnbias_off  nbias     en_b      vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpmirror    pbias     nbias     vss       vss  sky130_fd_pr__nfet_01v8      w=5     l=0.5  ad=1.45 as=1.45 pd=10.6 ps=10.6
Xpdiode     pbias     pbias     vdd       vdd  sky130_fd_pr__pfet_01v8      w=10    l=0.5  ad=2.9 as=2.9 pd=20.6 ps=20.6
Xpbias_off  pbias     en        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------

* starving pair, 2x Lmin for flicker
Xpstarve1   psource1  pbias     vdd       vdd  sky130_fd_pr__pfet_01v8      w=36    l=0.3  nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7
Xnstarve1   nsource1  nbias     vss       vss  sky130_fd_pr__nfet_01v8      w=18    l=0.3  nf=4 ad=2.61 as=3.92 pd=19.2 ps=28.7
* inverter, Lmin for speed, P twice N
Xpswitch1   ring1     ring3     psource1  vdd  sky130_fd_pr__pfet_01v8      w=9     l=0.15 nf=2 ad=1.3 as=2.61 pd=9.58 ps=19.2
Xnswitch1   ring1     ring3     nsource1  vss  sky130_fd_pr__nfet_01v8      w=4.5   l=0.15 nf=2 ad=0.652 as=1.3 pd=5.08 ps=10.2

* fixed MIM, raises the MIM share of the node so band ratios move less over corners
Xcfixed1    ring1     vss       sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

* thermometer capacitors on band3 and band2, LVT switches sized for RC < 20 ps
Xcmsb1_1    ring1     msb1_1    sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
Xsmsb1_1    msb1_1    therm1    vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcmsb2_1    ring1     msb2_1    sky130_fd_pr__cap_mim_m3_1 w=2.48 l=2.48
Xsmsb2_1    msb2_1    band3     vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcmsb3_1    ring1     msb3_1    sky130_fd_pr__cap_mim_m3_1 w=3.49 l=3.49
Xsmsb3_1    msb3_1    therm3    vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* The band0 and band1 capacitors grow by a second part while band3 is set.
* A fixed lower bit would be too large a step in the fast bands and too small
* in the slow ones, since the node capacitance more than doubles over the code.
Xclsb0_1    ring1     lsb0_1    sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
Xslsb0_1    lsb0_1    band0     vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcext0_1    ring1     ext0_1    sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
Xsext0_1    ext0_1    band3     extmid0_1 vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsbit0_1    extmid0_1 band0     vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclsb1_1    ring1     lsb1_1    sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.79
Xslsb1_1    lsb1_1    band1     vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcext1_1    ring1     ext1_1    sky130_fd_pr__cap_mim_m3_1 w=1.76 l=1.76
Xsext1_1    ext1_1    band3     extmid1_1 vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsbit1_1    extmid1_1 band1     vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Every stage has the same tap inverter so the ring loads match. Its P/N of 3
* centres the duty cycle at clk_out between the corners.
Xtap_p1     tap1      ring1     vdd       vdd  sky130_fd_pr__pfet_01v8      w=2.25  l=0.15 ad=0.652 as=0.652 pd=5.08 ps=5.08
Xtap_n1     tap1      ring1     vss       vss  sky130_fd_pr__nfet_01v8      w=0.75  l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------

* starving pair, 2x Lmin for flicker
Xpstarve2   psource2  pbias     vdd       vdd  sky130_fd_pr__pfet_01v8      w=36    l=0.3  nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7
Xnstarve2   nsource2  nbias     vss       vss  sky130_fd_pr__nfet_01v8      w=18    l=0.3  nf=4 ad=2.61 as=3.92 pd=19.2 ps=28.7
* inverter, Lmin for speed, P twice N
Xpswitch2   ring2     ring1     psource2  vdd  sky130_fd_pr__pfet_01v8      w=9     l=0.15 nf=2 ad=1.3 as=2.61 pd=9.58 ps=19.2
Xnswitch2   ring2     ring1     nsource2  vss  sky130_fd_pr__nfet_01v8      w=4.5   l=0.15 nf=2 ad=0.652 as=1.3 pd=5.08 ps=10.2

* fixed MIM, raises the MIM share of the node so band ratios move less over corners
Xcfixed2    ring2     vss       sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

* thermometer capacitors on band3 and band2, LVT switches sized for RC < 20 ps
Xcmsb1_2    ring2     msb1_2    sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
Xsmsb1_2    msb1_2    therm1    vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcmsb2_2    ring2     msb2_2    sky130_fd_pr__cap_mim_m3_1 w=2.48 l=2.48
Xsmsb2_2    msb2_2    band3     vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcmsb3_2    ring2     msb3_2    sky130_fd_pr__cap_mim_m3_1 w=3.49 l=3.49
Xsmsb3_2    msb3_2    therm3    vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* band0 and band1 capacitors, extended while band3 is set
Xclsb0_2    ring2     lsb0_2    sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
Xslsb0_2    lsb0_2    band0     vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcext0_2    ring2     ext0_2    sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
Xsext0_2    ext0_2    band3     extmid0_2 vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsbit0_2    extmid0_2 band0     vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclsb1_2    ring2     lsb1_2    sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.79
Xslsb1_2    lsb1_2    band1     vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcext1_2    ring2     ext1_2    sky130_fd_pr__cap_mim_m3_1 w=1.76 l=1.76
Xsext1_2    ext1_2    band3     extmid1_2 vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsbit1_2    extmid1_2 band1     vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap inverter
Xtap_p2     tap2      ring2     vdd       vdd  sky130_fd_pr__pfet_01v8      w=2.25  l=0.15 ad=0.652 as=0.652 pd=5.08 ps=5.08
Xtap_n2     tap2      ring2     vss       vss  sky130_fd_pr__nfet_01v8      w=0.75  l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08

* ------------------------------------------------------------------------------
* Stage 3
* ------------------------------------------------------------------------------

* starving pair, 2x Lmin for flicker
Xpstarve3   psource3  pbias     vdd       vdd  sky130_fd_pr__pfet_01v8      w=36    l=0.3  nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7
Xnstarve3   nsource3  nbias     vss       vss  sky130_fd_pr__nfet_01v8      w=18    l=0.3  nf=4 ad=2.61 as=3.92 pd=19.2 ps=28.7
* inverter, Lmin for speed, P twice N
Xpswitch3   ring3     ring2     psource3  vdd  sky130_fd_pr__pfet_01v8      w=9     l=0.15 nf=2 ad=1.3 as=2.61 pd=9.58 ps=19.2
Xnswitch3   ring3     ring2     nsource3  vss  sky130_fd_pr__nfet_01v8      w=4.5   l=0.15 nf=2 ad=0.652 as=1.3 pd=5.08 ps=10.2

* fixed MIM, raises the MIM share of the node so band ratios move less over corners
Xcfixed3    ring3     vss       sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

* thermometer capacitors on band3 and band2, LVT switches sized for RC < 20 ps
Xcmsb1_3    ring3     msb1_3    sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
Xsmsb1_3    msb1_3    therm1    vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcmsb2_3    ring3     msb2_3    sky130_fd_pr__cap_mim_m3_1 w=2.48 l=2.48
Xsmsb2_3    msb2_3    band3     vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcmsb3_3    ring3     msb3_3    sky130_fd_pr__cap_mim_m3_1 w=3.49 l=3.49
Xsmsb3_3    msb3_3    therm3    vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* band0 and band1 capacitors, extended while band3 is set
Xclsb0_3    ring3     lsb0_3    sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
Xslsb0_3    lsb0_3    band0     vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcext0_3    ring3     ext0_3    sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
Xsext0_3    ext0_3    band3     extmid0_3 vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsbit0_3    extmid0_3 band0     vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclsb1_3    ring3     lsb1_3    sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.79
Xslsb1_3    lsb1_3    band1     vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcext1_3    ring3     ext1_3    sky130_fd_pr__cap_mim_m3_1 w=1.76 l=1.76
Xsext1_3    ext1_3    band3     extmid1_3 vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsbit1_3    extmid1_3 band1     vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap inverter
Xtap_p3     tap3      ring3     vdd       vdd  sky130_fd_pr__pfet_01v8      w=2.25  l=0.15 ad=0.652 as=0.652 pd=5.08 ps=5.08
Xtap_n3     tap3      ring3     vss       vss  sky130_fd_pr__nfet_01v8      w=0.75  l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

* holds the ring, so out rests low while en is low
Xhold       ring3     en_b      vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* restores full swing into the divider and outbuf
Xout_p      out       tap3      vdd       vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xout_n      out       tap3      vss       vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw_vctrl        vctrl        vss 10f
cw_band3        band3        vss 10f
cw_band2        band2        vss 10f
cw_band1        band1        vss 10f
cw_band0        band0        vss 10f
cw_en           en           vss 10f
cw_out          out          vss 10f
cw_en_b         en_b         vss 1f
cw_nor_mid      nor_mid      vss 1f
cw_band_nor     band_nor     vss 1f
cw_therm1       therm1       vss 1f
cw_band_nand    band_nand    vss 1f
cw_nand_mid     nand_mid     vss 1f
cw_therm3       therm3       vss 1f
cw_pref         pref         vss 1f
cw_degen        degen        vss 1f
cw_degen_en     degen_en     vss 1f
cw_floor_en     floor_en     vss 1f
cw_nbias        nbias        vss 2f
cw_pbias        pbias        vss 2f
cw_msb1_1       msb1_1       vss 0.5f
cw_msb2_1       msb2_1       vss 0.5f
cw_msb3_1       msb3_1       vss 0.5f
cw_lsb0_1       lsb0_1       vss 0.5f
cw_ext0_1       ext0_1       vss 0.5f
cw_extmid0_1    extmid0_1    vss 0.5f
cw_lsb1_1       lsb1_1       vss 0.5f
cw_ext1_1       ext1_1       vss 0.5f
cw_extmid1_1    extmid1_1    vss 0.5f
cw_ring1        ring1        vss 2f
cw_psource1     psource1     vss 1f
cw_nsource1     nsource1     vss 1f
cw_tap1         tap1         vss 0.5f
cw_msb1_2       msb1_2       vss 0.5f
cw_msb2_2       msb2_2       vss 0.5f
cw_msb3_2       msb3_2       vss 0.5f
cw_lsb0_2       lsb0_2       vss 0.5f
cw_ext0_2       ext0_2       vss 0.5f
cw_extmid0_2    extmid0_2    vss 0.5f
cw_lsb1_2       lsb1_2       vss 0.5f
cw_ext1_2       ext1_2       vss 0.5f
cw_extmid1_2    extmid1_2    vss 0.5f
cw_ring2        ring2        vss 2f
cw_psource2     psource2     vss 1f
cw_nsource2     nsource2     vss 1f
cw_tap2         tap2         vss 0.5f
cw_msb1_3       msb1_3       vss 0.5f
cw_msb2_3       msb2_3       vss 0.5f
cw_msb3_3       msb3_3       vss 0.5f
cw_lsb0_3       lsb0_3       vss 0.5f
cw_ext0_3       ext0_3       vss 0.5f
cw_extmid0_3    extmid0_3    vss 0.5f
cw_lsb1_3       lsb1_3       vss 0.5f
cw_ext1_3       ext1_3       vss 0.5f
cw_extmid1_3    extmid1_3    vss 0.5f
cw_ring3        ring3        vss 2f
cw_psource3     psource3     vss 1f
cw_nsource3     nsource3     vss 1f
cw_tap3         tap3         vss 0.5f

.ends vco
