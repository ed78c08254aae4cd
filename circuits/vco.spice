* ------------------------------------------------------------------------------
* vco.spice : three-stage starved ring with sixteen bands
* ------------------------------------------------------------------------------
* Band code 0 is the fastest band, and vctrl raises the frequency.

.subckt vco vctrl vlo band3 band2 band1 band0 en out vdd vss

* ------------------------------------------------------------------------------
* Control decode
* ------------------------------------------------------------------------------

* en is buffered, so the block's many enable gates never load the logic's output
Xen_p         en_b          en            vdd           vdd           sky130_fd_pr__pfet_01v8        w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xen_n         en_b          en            vss           vss           sky130_fd_pr__nfet_01v8        w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xen_pi        en_i          en_b          vdd           vdd           sky130_fd_pr__pfet_01v8        w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xen_ni        en_i          en_b          vss           vss           sky130_fd_pr__nfet_01v8        w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* decode gates minimum, the code is static
Xor_p3        nor_mid       band3         vdd           vdd           sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xor_p2        band_nor      band2         nor_mid       vdd           sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xor_n3        band_nor      band3         vss           vss           sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xor_n2        band_nor      band2         vss           vss           sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xor_pout      therm1        band_nor      vdd           vdd           sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xor_nout      therm1        band_nor      vss           vss           sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xand_p3       band_nand     band3         vdd           vdd           sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xand_p2       band_nand     band2         vdd           vdd           sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xand_n3       band_nand     band3         nand_mid      vss           sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xand_n2       nand_mid      band2         vss           vss           sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xand_pout     therm3        band_nand     vdd           vdd           sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xand_nout     therm3        band_nand     vss           vss           sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Fixed reference
* ------------------------------------------------------------------------------

* vlo is forced onto a resistor, so the fixed current is vdd/4 over R and
* carries no threshold. The mix of poly types lowers it by about 10 % from
* -40 to 125 C against the ring running faster hot.
* about 4 uA, no bias device to start
Xfix_rtail    vdd           fix_tail      vss           sky130_fd_pr__res_xhigh_po_0p35 l=20
* short and wide, for headroom over vlo at ss, 1.71 V and -40 C; bulk at vdd as in the tuning pair
Xfix_aref     fix_load      vlo           fix_tail      vdd           sky130_fd_pr__pfet_01v8        w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* matched to Xfix_aref
Xfix_ain      fix_amp       fix_top       fix_tail      vdd           sky130_fd_pr__pfet_01v8        w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* long for offset
Xfix_aload    fix_load      fix_load      vss           vss           sky130_fd_pr__nfet_01v8        w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfix_aout     fix_amp       fix_load      vss           vss           sky130_fd_pr__nfet_01v8        w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dominant pole of the loop
Xfix_cvo      fix_amp       vss           sky130_fd_pr__cap_mim_m3_1     w=10 l=10
* second stage, both amplifier drains sit at one NMOS Vgs
Xfix_vinv     fix_gate      fix_amp       vss           vss           sky130_fd_pr__nfet_01v8        w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xfix_vdiode   fix_gate      fix_gate      vdd           vdd           sky130_fd_pr__pfet_01v8        w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8.5 uA into the resistor at tt
Xfix_vpass    fix_top       fix_gate      vdd           vdd           sky130_fd_pr__pfet_01v8        w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* high_po and generic_po in series set the temperature coefficient
Xfix_rvh      fix_top       fix_mid       vss           sky130_fd_pr__res_high_po_0p35 l=35
Xfix_rvg      fix_mid       vss           sky130_fd_pr__res_generic_po   w=0.5 l=170
* four copies, 34 uA at tt
Xfix_copy0    nfix_raw      fix_gate      vdd           vdd           sky130_fd_pr__pfet_01v8        w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfix_copy1    nfix_raw      fix_gate      vdd           vdd           sky130_fd_pr__pfet_01v8        w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfix_copy2    nfix_raw      fix_gate      vdd           vdd           sky130_fd_pr__pfet_01v8        w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfix_copy3    nfix_raw      fix_gate      vdd           vdd           sky130_fd_pr__pfet_01v8        w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Fixed bias, filter and bypass
* ------------------------------------------------------------------------------

* RC filters below 50 kHz take the reference's noise off the ring. A self-timed
* precharge and then a bypass bring the filtered nodes near their final
* values after en; the vco bench prints the current's error after en.
* 1:8 to the fixed starving NMOS, one length
Xfix_nd       nfix_raw      nfix_raw      vss           vss           sky130_fd_pr__nfet_01v8        w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 200 kOhm, with about 34 pF a 23 kHz corner
Xfix_rfn      nfix_raw      nfix          vss           sky130_fd_pr__res_xhigh_po_0p35 l=27
* bypass, wide enough to settle nfix at ss; its half-size dummy takes the charge at release
Xfix_byn      nfix_raw      bypass        nfix          vss           sky130_fd_pr__nfet_01v8        w=24 l=0.15 nf=3 ad=6.96 as=6.96 pd=49.7 ps=49.7
Xfix_dyn      nfix          bypass_b      nfix          vss           sky130_fd_pr__nfet_01v8        w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
* about 34 pF in inversion, so the ring's rectified coupling moves nfix slowly; L 4 keeps the channel fast
Xfix_cfn      vss           nfix          vss           vss           sky130_fd_pr__nfet_01v8        w=1000 l=4 nf=125 ad=290 as=290 pd=2.07e+03 ps=2.07e+03
* its drain current is the settled fixed current that benches read
Xfix_sense    pfix_raw      nfix          vss           vss           sky130_fd_pr__nfet_01v8        w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1:8 to the fixed starving PMOS
Xfix_pd       pfix_raw      pfix_raw      vdd           vdd           sky130_fd_pr__pfet_01v8        w=6 l=0.3 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
Xfix_rfp      pfix_raw      pfix          vss           sky130_fd_pr__res_xhigh_po_0p35 l=27
* NMOS, pfix sits near 0.45 V
Xfix_byp      pfix_raw      bypass        pfix          vss           sky130_fd_pr__nfet_01v8        w=24 l=0.15 nf=3 ad=6.96 as=6.96 pd=49.7 ps=49.7
Xfix_dyp      pfix          bypass_b      pfix          vss           sky130_fd_pr__nfet_01v8        w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
* about 34 pF to vdd
Xfix_cfp      vdd           pfix          vdd           vdd           sky130_fd_pr__pfet_01v8        w=1000 l=4 nf=125 ad=290 as=290 pd=2.07e+03 ps=2.07e+03

* ------------------------------------------------------------------------------
* Precharge
* ------------------------------------------------------------------------------

* precharge scales both fixed diodes by eight, so the 34 pF capacitors charge in about 100 ns
Xfix_bsw      fix_boost     precharge_b   vdd           vdd           sky130_fd_pr__pfet_01v8        w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* about 290 uA from a resistor, since copies on fix_gate made the reference loop ring
Xfix_bres     fix_boost     nfix_raw      vss           sky130_fd_pr__res_high_po_0p35 l=3.5
* seven diode units switched in at the source
Xfix_bnd      nfix_raw      nfix_raw      fix_nboost    vss           sky130_fd_pr__nfet_01v8        w=21 l=0.3 nf=3 ad=6.09 as=6.09 pd=43.7 ps=43.7
Xfix_bnsw     fix_nboost    precharge     vss           vss           sky130_fd_pr__nfet_01v8        w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xfix_bpres    pfix_raw      fix_pboost_sw vss           sky130_fd_pr__res_high_po_0p35 l=2.3
Xfix_bssw     fix_pboost_sw precharge     vss           vss           sky130_fd_pr__nfet_01v8        w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xfix_bpd      pfix_raw      pfix_raw      fix_pboost    vdd           sky130_fd_pr__pfet_01v8        w=42 l=0.3 nf=6 ad=12.2 as=12.2 pd=87.5 ps=87.5
Xfix_bpsw     fix_pboost    precharge_b   vdd           vdd           sky130_fd_pr__pfet_01v8        w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2

* ------------------------------------------------------------------------------
* Timers
* ------------------------------------------------------------------------------

* about 0.3 uA into 0.13 pF, ends the precharge near 0.27 us at tt
Xfix_tfeed    fix_timer     fix_gate      vdd           vdd           sky130_fd_pr__pfet_01v8        w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfix_treset   fix_timer     en_b          vss           vss           sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfix_tcap     fix_timer     vss           sky130_fd_pr__cap_mim_m3_1     w=8 l=8
* precharge = en and not timer 1
Xfix_qp1      precharge     fix_timer     fix_pnor      vdd           sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xfix_qp2      fix_pnor      en_b          vdd           vdd           sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xfix_qn1      precharge     fix_timer     vss           vss           sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfix_qn2      precharge     en_b          vss           vss           sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfix_qbp      precharge_b   precharge     vdd           vdd           sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xfix_qbn      precharge_b   precharge     vss           vss           sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* timer 2 starts when the precharge ends, so the bypass settles nfix for as long again
Xfix_t2feed   fix_timer2    fix_gate      vdd           vdd           sky130_fd_pr__pfet_01v8        w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfix_t2reset  fix_timer2    precharge     vss           vss           sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfix_t2cap    fix_timer2    vss           sky130_fd_pr__cap_mim_m3_1     w=9 l=9
* bypass = en and not timer 2
Xfix_tp1      bypass        fix_timer2    fix_nor       vdd           sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xfix_tp2      fix_nor       en_b          vdd           vdd           sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xfix_tn1      bypass        fix_timer2    vss           vss           sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfix_tn2      bypass        en_b          vss           vss           sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfix_tbp      bypass_b      bypass        vdd           vdd           sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xfix_tbn      bypass_b      bypass        vss           vss           sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Power-down of the fixed bias
* ------------------------------------------------------------------------------

Xfix_pvoff    fix_gate      en_i          vdd           vdd           sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xfix_vooff    fix_amp       en_b          vss           vss           sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfix_nroff    nfix_raw      en_b          vss           vss           sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfix_noff     nfix          en_b          vss           vss           sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfix_proff    pfix_raw      en_i          vdd           vdd           sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xfix_poff     pfix          en_i          vdd           vdd           sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Tuning amplifier
* ------------------------------------------------------------------------------

* The amplifier forces vctrl onto tune_top. vctrl spans vdd/4 to 3 vdd/4, more
* than either pair follows at 1.71 V, so an NMOS and a PMOS pair share the load.
* NMOS pair carries the top of the window
Xtune_n1      tune_nload    vctrl         tune_ntail    vss           sky130_fd_pr__nfet_01v8        w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtune_n2      tune_nfold    tune_top      tune_ntail    vss           sky130_fd_pr__nfet_01v8        w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* resistor tails need no headroom, so both pairs overlap at ss, 1.71 V and -40 C
Xtune_rnt     tune_ntail    tune_ntail_en vss           sky130_fd_pr__res_xhigh_po_0p35 l=8
Xtune_nten    tune_ntail_en en_i          vss           vss           sky130_fd_pr__nfet_01v8        w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS pair at minimum length carries the bottom; its bulk at vdd, since a bulk on the tail let the operating point settle at nodes far outside the rails
Xtune_p1      tune_pload    vctrl         tune_ptail    vdd           sky130_fd_pr__pfet_01v8        w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtune_p2      tune_pfold    tune_top      tune_ptail    vdd           sky130_fd_pr__pfet_01v8        w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtune_rpt     tune_ptail_en tune_ptail    vss           sky130_fd_pr__res_xhigh_po_0p35 l=4
Xtune_pten    tune_ptail_en en_b          vdd           vdd           sky130_fd_pr__pfet_01v8        w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* short diodes hold the NMOS pair's drains near 0.85 V
Xtune_da      tune_nload    tune_nload    vdd           vdd           sky130_fd_pr__pfet_01v8        w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtune_dam     tune_pfold    tune_nload    vdd           vdd           sky130_fd_pr__pfet_01v8        w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtune_ea      tune_pload    tune_pload    vss           vss           sky130_fd_pr__nfet_01v8        w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtune_eam     tune_nfold    tune_pload    vss           vss           sky130_fd_pr__nfet_01v8        w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtune_sa      tune_pfold    tune_pfold    vss           vss           sky130_fd_pr__nfet_01v8        w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtune_sam     tune_gate     tune_pfold    vss           vss           sky130_fd_pr__nfet_01v8        w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtune_sb      tune_nfold    tune_nfold    vdd           vdd           sky130_fd_pr__pfet_01v8        w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtune_sbm     tune_gate     tune_nfold    vdd           vdd           sky130_fd_pr__pfet_01v8        w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Tuning drive and resistors
* ------------------------------------------------------------------------------

* carries (vctrl - vlo)/R plus the standing current
Xtune_drv     tune_top      tune_gate     vdd           vdd           sky130_fd_pr__pfet_01v8        w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
* R2's type, so the tuning gain follows the pump current
Xtune_r       tune_top      vss           vss           sky130_fd_pr__res_high_po_0p35 l=27
* standing current, vctrl/R, at least 15 % of full scale at vdd/4
Xtune_rs      tune_top      vss           vss           sky130_fd_pr__res_high_po_0p35 l=25
* feeds vlo/R into tune_top from the replica
Xtune_sub     tune_top      replica_gate  vdd           vdd           sky130_fd_pr__pfet_01v8        w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
* dominant pole, sized against the peaking at ff
Xtune_cc      tune_gate     vdd           sky130_fd_pr__cap_mim_m3_1     w=12 l=12
Xtune_gvoff   tune_gate     en_i          vdd           vdd           sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* vlo replica
* ------------------------------------------------------------------------------

* replica forces vlo onto a copy of the resistor, so vlo sees one gate
Xtune_c1      replica_load  replica_top   replica_tail  vdd           sky130_fd_pr__pfet_01v8        w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtune_c2      replica_gate  vlo           replica_tail  vdd           sky130_fd_pr__pfet_01v8        w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bulk at vdd, since a floating tail forward-biases c2's drain while parked
Xtune_ct      replica_tail  pfix          replica_en    vdd           sky130_fd_pr__pfet_01v8        w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtune_cten    replica_en    en_b          vdd           vdd           sky130_fd_pr__pfet_01v8        w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtune_cd      replica_load  replica_load  replica_foot  vss           sky130_fd_pr__nfet_01v8        w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtune_cm      replica_gate  replica_load  replica_foot  vss           sky130_fd_pr__nfet_01v8        w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* opens the load while en is low
Xtune_csw     replica_foot  en_i          vss           vss           sky130_fd_pr__nfet_01v8        w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtune_ldrv    replica_top   replica_gate  vdd           vdd           sky130_fd_pr__pfet_01v8        w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
Xtune_rl      replica_top   vss           vss           sky130_fd_pr__res_high_po_0p35 l=27
Xtune_cl      replica_gate  vdd           sky130_fd_pr__cap_mim_m3_1     w=10 l=10
Xtune_gloff   replica_gate  en_i          vdd           vdd           sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Tuning bias
* ------------------------------------------------------------------------------

* Mirror and starving devices share one length, 0.3 um.
* copy of the drive into the ntune diode
Xtune_cp      ntune         tune_gate     vdd           vdd           sky130_fd_pr__pfet_01v8        w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
* 1:4 to the tuning starving NMOS, which sets the ntune pole
Xtune_nd      ntune         ntune         vss           vss           sky130_fd_pr__nfet_01v8        w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xtune_nc      ptune         ntune         vss           vss           sky130_fd_pr__nfet_01v8        w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1:4 to the tuning starving PMOS
Xtune_pd      ptune         ptune         vdd           vdd           sky130_fd_pr__pfet_01v8        w=6 l=0.3 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
Xtune_noff    ntune         en_b          vss           vss           sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtune_poff    ptune         en_i          vdd           vdd           sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------

* fixed part, 2:1 to the tuning part; drains inside for less charge on psource
Xstarve_pf1   psource1      pfix          vdd           vdd           sky130_fd_pr__pfet_01v8        w=48 l=0.3 nf=6 ad=6.96 as=9.28 pd=49.7 ps=66.3
Xstarve_pt1   psource1      ptune         vdd           vdd           sky130_fd_pr__pfet_01v8        w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7
* one length with the diodes
Xstarve_nf1   nsource1      nfix          vss           vss           sky130_fd_pr__nfet_01v8        w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7
Xstarve_nt1   nsource1      ntune         vss           vss           sky130_fd_pr__nfet_01v8        w=12 l=0.3 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
* twice the first ring, for twice its current
Xpswitch1     ring1         ring3         psource1      vdd           sky130_fd_pr__pfet_01v8        w=18 l=0.15 nf=3 ad=5.22 as=5.22 pd=37.7 ps=37.7
Xnswitch1     ring1         ring3         nsource1      vss           sky130_fd_pr__nfet_01v8        w=9 l=0.15 nf=2 ad=2.61 as=2.61 pd=19.2 ps=19.2
* fixed MIM, holds band 0 below the speed where the ring loses swing
Xcfixed1      ring1         vss           sky130_fd_pr__cap_mim_m3_1     w=3.4 l=3.4
Xcmsb1_1      ring1         msb1_1        sky130_fd_pr__cap_mim_m3_1     w=3.73 l=3.73
* LVT switches sized for RC < 20 ps
Xsmsb1_1      msb1_1        therm1        vss           vss           sky130_fd_pr__nfet_01v8_lvt    w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
Xcmsb2_1      ring1         msb2_1        sky130_fd_pr__cap_mim_m3_1     w=3.51 l=3.51
Xsmsb2_1      msb2_1        band3         vss           vss           sky130_fd_pr__nfet_01v8_lvt    w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
Xcmsb3_1      ring1         msb3_1        sky130_fd_pr__cap_mim_m3_1     w=4.94 l=4.94
Xsmsb3_1      msb3_1        therm3        vss           vss           sky130_fd_pr__nfet_01v8_lvt    w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
* lower bits grow by a second part while band3 is set
Xclsb0_1      ring1         lsb0_1        sky130_fd_pr__cap_mim_m3_1     w=1.73 l=1.73
Xslsb0_1      lsb0_1        band0         vss           vss           sky130_fd_pr__nfet_01v8_lvt    w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclsb1_1      ring1         lsb1_1        sky130_fd_pr__cap_mim_m3_1     w=2.53 l=2.53
Xslsb1_1      lsb1_1        band1         vss           vss           sky130_fd_pr__nfet_01v8_lvt    w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcext0_1      ring1         ext0_1        sky130_fd_pr__cap_mim_m3_1     w=1.78 l=1.78
Xsext0_1      ext0_1        band3         extmid0_1     vss           sky130_fd_pr__nfet_01v8_lvt    w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsbit0_1      extmid0_1     band0         vss           vss           sky130_fd_pr__nfet_01v8_lvt    w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcext1_1      ring1         ext1_1        sky130_fd_pr__cap_mim_m3_1     w=2.49 l=2.49
Xsext1_1      ext1_1        band3         extmid1_1     vss           sky130_fd_pr__nfet_01v8_lvt    w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsbit1_1      extmid1_1     band1         vss           vss           sky130_fd_pr__nfet_01v8_lvt    w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same tap on every stage so the ring loads match; P/N of 1.5 centres clk_out near 50 % at ss
Xtap_p1       tap1          ring1         vdd           vdd           sky130_fd_pr__pfet_01v8        w=2.25 l=0.15 nf=1 ad=0.652 as=0.652 pd=5.08 ps=5.08
Xtap_n1       tap1          ring1         vss           vss           sky130_fd_pr__nfet_01v8        w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------

Xstarve_pf2   psource2      pfix          vdd           vdd           sky130_fd_pr__pfet_01v8        w=48 l=0.3 nf=6 ad=6.96 as=9.28 pd=49.7 ps=66.3
Xstarve_pt2   psource2      ptune         vdd           vdd           sky130_fd_pr__pfet_01v8        w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7
Xstarve_nf2   nsource2      nfix          vss           vss           sky130_fd_pr__nfet_01v8        w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7
Xstarve_nt2   nsource2      ntune         vss           vss           sky130_fd_pr__nfet_01v8        w=12 l=0.3 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
Xpswitch2     ring2         ring1         psource2      vdd           sky130_fd_pr__pfet_01v8        w=18 l=0.15 nf=3 ad=5.22 as=5.22 pd=37.7 ps=37.7
Xnswitch2     ring2         ring1         nsource2      vss           sky130_fd_pr__nfet_01v8        w=9 l=0.15 nf=2 ad=2.61 as=2.61 pd=19.2 ps=19.2
Xcfixed2      ring2         vss           sky130_fd_pr__cap_mim_m3_1     w=3.4 l=3.4
Xcmsb1_2      ring2         msb1_2        sky130_fd_pr__cap_mim_m3_1     w=3.73 l=3.73
Xsmsb1_2      msb1_2        therm1        vss           vss           sky130_fd_pr__nfet_01v8_lvt    w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
Xcmsb2_2      ring2         msb2_2        sky130_fd_pr__cap_mim_m3_1     w=3.51 l=3.51
Xsmsb2_2      msb2_2        band3         vss           vss           sky130_fd_pr__nfet_01v8_lvt    w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
Xcmsb3_2      ring2         msb3_2        sky130_fd_pr__cap_mim_m3_1     w=4.94 l=4.94
Xsmsb3_2      msb3_2        therm3        vss           vss           sky130_fd_pr__nfet_01v8_lvt    w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
Xclsb0_2      ring2         lsb0_2        sky130_fd_pr__cap_mim_m3_1     w=1.73 l=1.73
Xslsb0_2      lsb0_2        band0         vss           vss           sky130_fd_pr__nfet_01v8_lvt    w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclsb1_2      ring2         lsb1_2        sky130_fd_pr__cap_mim_m3_1     w=2.53 l=2.53
Xslsb1_2      lsb1_2        band1         vss           vss           sky130_fd_pr__nfet_01v8_lvt    w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcext0_2      ring2         ext0_2        sky130_fd_pr__cap_mim_m3_1     w=1.78 l=1.78
Xsext0_2      ext0_2        band3         extmid0_2     vss           sky130_fd_pr__nfet_01v8_lvt    w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsbit0_2      extmid0_2     band0         vss           vss           sky130_fd_pr__nfet_01v8_lvt    w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcext1_2      ring2         ext1_2        sky130_fd_pr__cap_mim_m3_1     w=2.49 l=2.49
Xsext1_2      ext1_2        band3         extmid1_2     vss           sky130_fd_pr__nfet_01v8_lvt    w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsbit1_2      extmid1_2     band1         vss           vss           sky130_fd_pr__nfet_01v8_lvt    w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtap_p2       tap2          ring2         vdd           vdd           sky130_fd_pr__pfet_01v8        w=2.25 l=0.15 nf=1 ad=0.652 as=0.652 pd=5.08 ps=5.08
Xtap_n2       tap2          ring2         vss           vss           sky130_fd_pr__nfet_01v8        w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ------------------------------------------------------------------------------
* Stage 3
* ------------------------------------------------------------------------------

Xstarve_pf3   psource3      pfix          vdd           vdd           sky130_fd_pr__pfet_01v8        w=48 l=0.3 nf=6 ad=6.96 as=9.28 pd=49.7 ps=66.3
Xstarve_pt3   psource3      ptune         vdd           vdd           sky130_fd_pr__pfet_01v8        w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7
Xstarve_nf3   nsource3      nfix          vss           vss           sky130_fd_pr__nfet_01v8        w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7
Xstarve_nt3   nsource3      ntune         vss           vss           sky130_fd_pr__nfet_01v8        w=12 l=0.3 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
Xpswitch3     ring3         ring2         psource3      vdd           sky130_fd_pr__pfet_01v8        w=18 l=0.15 nf=3 ad=5.22 as=5.22 pd=37.7 ps=37.7
Xnswitch3     ring3         ring2         nsource3      vss           sky130_fd_pr__nfet_01v8        w=9 l=0.15 nf=2 ad=2.61 as=2.61 pd=19.2 ps=19.2
Xcfixed3      ring3         vss           sky130_fd_pr__cap_mim_m3_1     w=3.4 l=3.4
Xcmsb1_3      ring3         msb1_3        sky130_fd_pr__cap_mim_m3_1     w=3.73 l=3.73
Xsmsb1_3      msb1_3        therm1        vss           vss           sky130_fd_pr__nfet_01v8_lvt    w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
Xcmsb2_3      ring3         msb2_3        sky130_fd_pr__cap_mim_m3_1     w=3.51 l=3.51
Xsmsb2_3      msb2_3        band3         vss           vss           sky130_fd_pr__nfet_01v8_lvt    w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
Xcmsb3_3      ring3         msb3_3        sky130_fd_pr__cap_mim_m3_1     w=4.94 l=4.94
Xsmsb3_3      msb3_3        therm3        vss           vss           sky130_fd_pr__nfet_01v8_lvt    w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
Xclsb0_3      ring3         lsb0_3        sky130_fd_pr__cap_mim_m3_1     w=1.73 l=1.73
Xslsb0_3      lsb0_3        band0         vss           vss           sky130_fd_pr__nfet_01v8_lvt    w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclsb1_3      ring3         lsb1_3        sky130_fd_pr__cap_mim_m3_1     w=2.53 l=2.53
Xslsb1_3      lsb1_3        band1         vss           vss           sky130_fd_pr__nfet_01v8_lvt    w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcext0_3      ring3         ext0_3        sky130_fd_pr__cap_mim_m3_1     w=1.78 l=1.78
Xsext0_3      ext0_3        band3         extmid0_3     vss           sky130_fd_pr__nfet_01v8_lvt    w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsbit0_3      extmid0_3     band0         vss           vss           sky130_fd_pr__nfet_01v8_lvt    w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcext1_3      ring3         ext1_3        sky130_fd_pr__cap_mim_m3_1     w=2.49 l=2.49
Xsext1_3      ext1_3        band3         extmid1_3     vss           sky130_fd_pr__nfet_01v8_lvt    w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsbit1_3      extmid1_3     band1         vss           vss           sky130_fd_pr__nfet_01v8_lvt    w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtap_p3       tap3          ring3         vdd           vdd           sky130_fd_pr__pfet_01v8        w=2.25 l=0.15 nf=1 ad=0.652 as=0.652 pd=5.08 ps=5.08
Xtap_n3       tap3          ring3         vss           vss           sky130_fd_pr__nfet_01v8        w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

* holds the ring, so out rests low while en is low
Xhold         ring3         en_b          vss           vss           sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* restores full swing into the divider and outbuf
Xout_p        out           tap3          vdd           vdd           sky130_fd_pr__pfet_01v8        w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xout_n        out           tap3          vss           vss           sky130_fd_pr__nfet_01v8        w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds the enables still against the ring's coupling
Xen_cb        en_b          vss           sky130_fd_pr__cap_mim_m3_1     w=4 l=4
Xen_ci        en_i          vss           sky130_fd_pr__cap_mim_m3_1     w=4 l=4

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw_vctrl          vctrl          vss 10f
cw_vlo            vlo            vss 10f
cw_band3          band3          vss 10f
cw_band2          band2          vss 10f
cw_band1          band1          vss 10f
cw_band0          band0          vss 10f
cw_en             en             vss 10f
cw_out            out            vss 10f
cw_en_b           en_b           vss 2f
cw_en_i           en_i           vss 3f
cw_nfix           nfix           vss 5f
cw_pfix           pfix           vss 5f
cw_ntune          ntune          vss 5f
cw_ptune          ptune          vss 5f
cw_nfix_raw       nfix_raw       vss 2f
cw_pfix_raw       pfix_raw       vss 2f
cw_bypass         bypass         vss 2f
cw_bypass_b       bypass_b       vss 1f
cw_precharge      precharge      vss 2f
cw_precharge_b    precharge_b    vss 2f
cw_fix_timer2     fix_timer2     vss 1f
cw_tune_top       tune_top       vss 2f
cw_tune_gate      tune_gate      vss 2f
cw_replica_gate   replica_gate   vss 1f
cw_replica_top    replica_top    vss 1f
cw_fix_top        fix_top        vss 1f
cw_fix_gate       fix_gate       vss 1f
cw_fix_amp        fix_amp        vss 1f
cw_fix_timer      fix_timer      vss 1f
cw_ring1          ring1          vss 3f
cw_psource1       psource1       vss 2f
cw_nsource1       nsource1       vss 2f
cw_tap1           tap1           vss 0.5f
cw_ring2          ring2          vss 3f
cw_psource2       psource2       vss 2f
cw_nsource2       nsource2       vss 2f
cw_tap2           tap2           vss 0.5f
cw_ring3          ring3          vss 3f
cw_psource3       psource3       vss 2f
cw_nsource3       nsource3       vss 2f
cw_tap3           tap3           vss 0.5f

.ends vco
