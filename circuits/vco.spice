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
* Reference divider
* ------------------------------------------------------------------------------

* vref = vdd/2; only the ratio matters, so both halves are one type. About
* 15 uA, so that vref settles within 5 ns of en.
Xrtop       vdd       vref      vss       sky130_fd_pr__res_xhigh_po_0p35 l=9
Xrbot       vref      div_en    vss       sky130_fd_pr__res_xhigh_po_0p35 l=9
Xdiv_en     div_en    en        vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* filters the divider's noise above about 50 MHz
Xcref       vref      vss       sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ------------------------------------------------------------------------------
* Floor current
* ------------------------------------------------------------------------------
* The amplifier forces vref onto rfloor, so the floor is vdd/2 over a resistor
* and carries no threshold. rfloor and rtune are plain poly, whose coefficient
* of +0.9e-3/K lowers the current by 14 % from -40 to 125 C and so offsets the
* ring running faster hot at a fixed current.

* amplifier pair and load, L = 1 um for offset and flicker
Xfa         fd        fy        ftail     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfb         pf        vref      ftail     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfla        fd        fd        vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
Xflb        pf        fd        vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail of about 10 uA, so pf slews to its level within a few ns of en
Xrftail     ftail     ftail_en  vss       sky130_fd_pr__res_xhigh_po_0p35 l=6
Xftail_en   ftail_en  en        vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* LVT so that pf stays clear of the pair at 1.71 V; both copies match it
Xfdrive     fy        pf        vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=20    l=1    nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
Xrfloor     fy        floor_en  sky130_fd_pr__res_generic_po w=0.5 l=366
* wide, so its 100 ohm and its drift are lost in rfloor
Xfloor_en   floor_en  en        vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.15 nf=2 ad=1.45 as=2.9 pd=11.58 ps=23.16
* Miller capacitor, splits the poles at pf and fy
Xcfloor     pf        fy        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* floor copy into the ring bias
Xfcopy      nbias     pf        vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=20    l=1    nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
* Both ends of the Miller capacitor park at vdd while en is low, so it hardly
* needs recharging and the floor settles within about 10 ns of en.
Xpf_off     pf        en        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xfy_off     fy        en        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Voltage to current
* ------------------------------------------------------------------------------
* A second amplifier forces vctrl onto rtune, so the tuning current is vctrl
* over a resistor and the threshold drops out. vctrl spans vdd/4 to 3vdd/4,
* more than either pair can follow at 1.71 V, so an NMOS and a PMOS pair share
* the load: the NMOS pair works above about 0.7 V, the PMOS pair below 0.9 V.
* Resistor tails let each pair fade out at its own end of the window.

* NMOS pair and its PMOS load. The 10k degeneration lowers the gain so that
* 20 uA tails slew fast without the crossover passing the mirror poles.
Xvn1        gv        vctrl     vns1      vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvn2        vnd       vx        vns2      vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrvn1       vns1      vntail    vss       sky130_fd_pr__res_high_po_0p35 l=10
Xrvn2       vns2      vntail    vss       sky130_fd_pr__res_high_po_0p35 l=10
Xvnl1       gv        vnd       vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvnl2       vnd       vnd       vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrntail     vntail    ntail_en  vss       sky130_fd_pr__res_xhigh_po_0p35 l=3
Xntail_en   ntail_en  en        vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS pair, its currents folded into the same load
Xvp1        vpa       vctrl     vps1      vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
Xvp2        vpb       vx        vps2      vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrvp1       vptail    vps1      vss       sky130_fd_pr__res_high_po_0p35 l=10
Xrvp2       vptail    vps2      vss       sky130_fd_pr__res_high_po_0p35 l=10
Xrptail     ptail_en  vptail    vss       sky130_fd_pr__res_xhigh_po_0p35 l=3
Xptail_en   ptail_en  en_b      vdd       vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvpa        vpa       vpa       vss       vss  sky130_fd_pr__nfet_01v8      w=2     l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvpa_fold   vnd       vpa       vss       vss  sky130_fd_pr__nfet_01v8      w=2     l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvpb        vpb       vpb       vss       vss  sky130_fd_pr__nfet_01v8      w=2     l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvpb_fold   gv        vpb       vss       vss  sky130_fd_pr__nfet_01v8      w=2     l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
* drive and tuning resistor; 0.43 V across the drive at the top of the window
Xvdrive     vx        gv        vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=20    l=1    nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
Xrtune      vx        tune_en   sky130_fd_pr__res_generic_po w=0.5 l=510
Xtune_en    tune_en   en        vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.15 nf=2 ad=1.45 as=2.9 pd=11.58 ps=23.16
Xctune      gv        vx        sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* tuning copy into the ring bias
Xvcopy      nbias     gv        vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=20    l=1    nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
* Parked at vdd like the floor. vx then falls through rtune, which takes up to
* about 70 ns at the slow corner and 125 C; the BIAS state allows 1 us.
Xgv_off     gv        en        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xvx_off     vx        en        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Bias mirrors
* ------------------------------------------------------------------------------

* Both diodes have the length of the starving devices they drive. With 0.5 um
* diodes the mirror ratio rose with temperature, and the ring ran 25 % faster
* at 125 C than at -40 C on the same current; matched, 12 %.
Xndiode     nbias     nbias     vss       vss  sky130_fd_pr__nfet_01v8      w=3     l=0.3  ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnbias_off  nbias     en_b      vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpmirror    pbias     nbias     vss       vss  sky130_fd_pr__nfet_01v8      w=3     l=0.3  ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpdiode     pbias     pbias     vdd       vdd  sky130_fd_pr__pfet_01v8      w=6     l=0.3  ad=1.74 as=1.74 pd=12.58 ps=12.58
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
cw_vref         vref         vss 2f
cw_div_en       div_en       vss 0.5f
cw_fd           fd           vss 1f
cw_fy           fy           vss 3f
cw_ftail        ftail        vss 1f
cw_ftail_en     ftail_en     vss 0.5f
cw_pf           pf           vss 3f
cw_ntail_en     ntail_en     vss 0.5f
cw_floor_en     floor_en     vss 1f
cw_tune_en      tune_en      vss 1f
cw_ptail_en     ptail_en     vss 0.5f
cw_vptail       vptail       vss 1f
cw_vntail       vntail       vss 1f
cw_vns1         vns1         vss 0.5f
cw_vns2         vns2         vss 0.5f
cw_vps1         vps1         vss 0.5f
cw_vps2         vps2         vss 0.5f
cw_vnd          vnd          vss 1f
cw_vpa          vpa          vss 1f
cw_vpb          vpb          vss 1f
cw_gv           gv           vss 3f
cw_vx           vx           vss 3f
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
