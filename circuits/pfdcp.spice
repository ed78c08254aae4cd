* ------------------------------------------------------------------------------
* pfdcp.spice : precharged glitch-free detector and charge pump
* ------------------------------------------------------------------------------
* Detector after M. Esmaeilzadeh, "Time-Mode Circuit Techniques for
* High-Performance Readout Interfaces", chapter 4, sections 4.3.2 and 4.3.3.
* Device names MP1..MP10 and MN1..MN16 follow that description. Two changes:
* the reset stacks are fired by the delayed result signals (x1bd, x2bd), which
* gives the matched both-on time, and the foot and the precharge gating use the
* result signals instead of the inputs, so that a reset is never held off while
* an input is low (a lagging edge later than half a period).

.subckt pfdcp ref fb trim3 trim2 trim1 trim0 icp2 icp1 icp0 cal pump_en iref
+ cpout early vdd vss

* ------------------------------------------------------------------------------
* First stage, upward
* ------------------------------------------------------------------------------
XMP1a  pa    x1b     vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ held off during reset, 2 um to re-arm A fast
XMP1b  pa    x2bd    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMP1   a     ref     pa    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMN1   a     x1bd    ra1   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ three-high stack, 2 um for a fast reset
XMN2   ra1   x2bd    ra2   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMN3   ra2   x1b     vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ foot ends the reset once x1 is set
XMP2   x1    a       vdd   vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
XMN4   x1    ref     ea1   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ evaluate stack, Lmin for dead zone
XMN5   ea1   a       vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* First stage, downward
* ------------------------------------------------------------------------------
XMP3a  pb    x2b     vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ mirror of the upward side
XMP3b  pb    x1bd    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMP3   b     fb      pb    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMN6   b     x2bd    rb1   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMN7   rb1   x1bd    rb2   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMN8   rb2   x2b     vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMP4   x2    b       vdd   vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
XMN9   x2    fb      eb1   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMN10  eb1   b       vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Keepers and result inverters
* ------------------------------------------------------------------------------
XMP5   k1    x2b     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ weak, the evaluate stack must win
XMP6   x1    x1b     k1    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMP7   k2    x1b     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMP8   x2    x2b     k2    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42

XIx1p  x1b   x1      vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XIx1n  x1b   x1      vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XIx2p  x2b   x2      vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XIx2n  x2b   x2      vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Reset delay, sets the both-on time
* ------------------------------------------------------------------------------
* Only the rising edge of x1bd and x2bd is slow. Their fall is forced by x1
* and x2 directly, so the reset releases one gate after the results are set
* and the blind zone stays near the both-on time plus the re-arm of A and B.
* The gate load on d1 and d2 is switched in only with cal, to stretch the
* both-on time to about 2 ns.
XIcalp cal_b cal     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XIcaln cal_b cal     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

XMD1p  d1    x1b     vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMD1n  d1    x1b     dm1   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMD1f  dm1   cal_b   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ normal both-on time
XMD1s  dm1   vdd     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=6.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ cal both-on time, long L
XMD1c  cc1   d1      cc1   vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ gate load, switched in by cal
XMD1k  cc1   cal     vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMD1bp x1bd  d1      vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMD1bn x1bd  d1      vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMD1r  x1bd  x1      vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ ends the reset as soon as x1 is set

XMD2p  d2    x2b     vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMD2n  d2    x2b     dm2   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMD2f  dm2   cal_b   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMD2s  dm2   vdd     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=6.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMD2c  cc2   d2      cc2   vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMD2k  cc2   cal     vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMD2bp x2bd  d2      vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMD2bn x2bd  d2      vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMD2r  x2bd  x2      vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Second stage, stacked inverters and glitch guards
* ------------------------------------------------------------------------------
XMP9   x3    x1      vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ single PMOS, fast rise
XMN11  x3    x1      s3    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMN12  s3    x1      vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMN15  x3    x2bd    g3    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ pulls UP low as the reset fires
XMN15r g3    x1bd    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

XMP10  x4    x2      vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XMN13  x4    x2      s4    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMN14  s4    x2      vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMN16  x4    x1bd    g4    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMN16r g4    x2bd    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
* Both sides use transmission gates and the same two inverters, so the UP and
* DN switches see the same edges and their switching charge cancels.
XIubp  up_b  x3      vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XIubn  up_b  x3      vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XIupp  up    up_b    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XIupn  up    up_b    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XIdbp  dn_b  x4      vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XIdbn  dn_b  x4      vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XIdnp  dn    dn_b    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XIdnn  dn    dn_b    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Arbiter flag early
* ------------------------------------------------------------------------------
* A mutual-exclusion pair on x1b and x2b decides which result fell first, and
* an SR latch keeps that decision until the next comparison.
XMXa1  o1    x1b     vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMXa2  o1    o2      vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMXa3  o1    x1b     mx1   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMXa4  mx1   o2      vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMXb1  o2    x2b     vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMXb2  o2    o1      vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMXb3  o2    x2b     mx2   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMXb4  mx2   o1      vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

XMLa1  q     o1      vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMLa2  q     qb      vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMLa3  q     o1      ml1   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMLa4  ml1   qb      vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMLb1  qb    o2      vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMLb2  qb    q       vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMLb3  qb    o2      ml2   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMLb4  ml2   q       vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

XIerp  early qb      vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XIern  early qb      vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* Pump current select
* ------------------------------------------------------------------------------
XIenp  en_b  pump_en vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XIenn  en_b  pump_en vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

XNs1a  e1_b  pump_en vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XNs1b  e1_b  icp0    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XNs1c  e1_b  pump_en ns1   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XNs1d  ns1   icp0    vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XIe1p  e1    e1_b    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XIe1n  e1    e1_b    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

XNs2a  e2_b  pump_en vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XNs2b  e2_b  icp1    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XNs2c  e2_b  pump_en ns2   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XNs2d  ns2   icp1    vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XIe2p  e2    e2_b    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XIe2n  e2    e2_b    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

XNs3a  e3_b  pump_en vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XNs3b  e3_b  icp2    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XNs3c  e3_b  pump_en ns3   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XNs3d  ns3   icp2    vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XIe3p  e3    e3_b    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XIe3n  e3    e3_b    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* The mirror gates are switched, not the drains, so the selection costs no
* headroom at cpout.
XGp0   gm0   pump_en iref  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XGo0   gm0   en_b    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XGp1   gm1   e1      iref  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XGo1   gm1   e1_b    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XGp2   gm2   e2      iref  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XGo2   gm2   e2_b    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XGp3   gm3   e3      iref  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XGo3   gm3   e3_b    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Current reference
* ------------------------------------------------------------------------------
* Every mirror device is a self-cascode pair on one gate: a long bottom device
* and a wide top device with L=0.5. The pairs need no cascode bias, so the
* pump cannot be left unbiased after pump_en, and the bottom devices of the
* reference and the outputs see the same small Vds.
XMref  sr    iref    vss   vss  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 10 uA unit, L=2 for matching
XMrefc iref  iref    sr    vss  sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ top of the pair, W/L four times
XMm0   sm0   gm0     vss   vss  sky130_fd_pr__nfet_01v8     w=4.56  l=2    ad=1.3224 as=1.3224 pd=9.7   ps=9.7   $ 2.8 steps, always on
XMm0c  pm    gm0     sm0   vss  sky130_fd_pr__nfet_01v8     w=4.56  l=0.5  ad=1.3224 as=1.3224 pd=9.7   ps=9.7
XMm1   sm1   gm1     vss   vss  sky130_fd_pr__nfet_01v8     w=1.63  l=2    ad=0.4727 as=0.4727 pd=3.84  ps=3.84  $ one step of 4.08 uA
XMm1c  pm    gm1     sm1   vss  sky130_fd_pr__nfet_01v8     w=1.63  l=0.5  ad=0.4727 as=0.4727 pd=3.84  ps=3.84
XMm2   sm2   gm2     vss   vss  sky130_fd_pr__nfet_01v8     w=3.26  l=2    ad=0.9454 as=0.9454 pd=7.1   ps=7.1   $ icp1, two steps
XMm2c  pm    gm2     sm2   vss  sky130_fd_pr__nfet_01v8     w=3.26  l=0.5  ad=0.9454 as=0.9454 pd=7.1   ps=7.1
XMm3   sm3   gm3     vss   vss  sky130_fd_pr__nfet_01v8     w=6.52  l=2    ad=1.8908 as=1.8908 pd=13.62 ps=13.62 $ icp2, four steps
XMm3c  pm    gm3     sm3   vss  sky130_fd_pr__nfet_01v8     w=6.52  l=0.5  ad=1.8908 as=1.8908 pd=13.62 ps=13.62
XMpm   spm   pm      vdd   vdd  sky130_fd_pr__pfet_01v8     w=20   l=2    ad=5.8   as=5.8   pd=40.58 ps=40.58 $ 40 trim units of 0.5 um
XMpmc  pm    pm      spm   vdd  sky130_fd_pr__pfet_01v8     w=20   l=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58
XMpoff pm    pump_en vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ parks the UP mirror when off

* ------------------------------------------------------------------------------
* UP trim select
* ------------------------------------------------------------------------------
XIt3p  t3_b  trim3   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XIt3n  t3_b  trim3   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XIt2p  t2_b  trim2   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XIt2n  t2_b  trim2   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XIt1p  t1_b  trim1   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XIt1n  t1_b  trim1   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XIt0p  t0_b  trim0   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XIt0n  t0_b  trim0   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

XTp3   gt3   t3_b    pm    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XTo3   gt3   trim3   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XTp2   gt2   t2_b    pm    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XTo2   gt2   trim2   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XTp1   gt1   t1_b    pm    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XTo1   gt1   trim1   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XTp0   gt0   t0_b    pm    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XTo0   gt0   trim0   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* UP pump, steered
* ------------------------------------------------------------------------------
* The sources stay on and the switches steer their current between cpout and a
* dummy load. Switching the sources themselves left a tail of charge from their
* large source nodes that depended on the pulse width.
XUb    su0   pm      vdd   vdd  sky130_fd_pr__pfet_01v8     w=16   l=2    ad=4.64  as=4.64  pd=32.58 ps=32.58 $ 32 units, 0.8 of DN
XUbc   du    pm      su0   vdd  sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58 ps=32.58
XU3    su3   gt3     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 8 units, 20 %
XU3c   du    gt3     su3   vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XU2    su2   gt2     vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
XU2c   du    gt2     su2   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XU1    su1   gt1     vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XU1c   du    gt1     su1   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XU0    sux   gt0     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=2    ad=0.145 as=0.145 pd=1.58  ps=1.58  $ 2.5 % step
XU0c   du    gt0     sux   vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
XSup   cpout up_b    du    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ small, for low injection
XSun   cpout up      du    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XSudp  dumu  up      du    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XSudn  dumu  up_b    du    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XLu    dumu  dumu    vss   vss  sky130_fd_pr__nfet_01v8     w=3    l=2    ad=0.87  as=0.87  pd=6.58  ps=6.58  $ sits near vmid at 20 uA

* ------------------------------------------------------------------------------
* DN pump, steered
* ------------------------------------------------------------------------------
XD0    sd0   gm0     vss   vss  sky130_fd_pr__nfet_01v8     w=4.56  l=2    ad=1.3224 as=1.3224 pd=9.7   ps=9.7   $ 2.8 steps, always on
XD0c   dd    gm0     sd0   vss  sky130_fd_pr__nfet_01v8     w=4.56  l=0.5  ad=1.3224 as=1.3224 pd=9.7   ps=9.7
XD1    sd1   gm1     vss   vss  sky130_fd_pr__nfet_01v8     w=1.63  l=2    ad=0.4727 as=0.4727 pd=3.84  ps=3.84  $ one step of 4.08 uA
XD1c   dd    gm1     sd1   vss  sky130_fd_pr__nfet_01v8     w=1.63  l=0.5  ad=0.4727 as=0.4727 pd=3.84  ps=3.84
XD2    sd2   gm2     vss   vss  sky130_fd_pr__nfet_01v8     w=3.26  l=2    ad=0.9454 as=0.9454 pd=7.1   ps=7.1   $ icp1, two steps
XD2c   dd    gm2     sd2   vss  sky130_fd_pr__nfet_01v8     w=3.26  l=0.5  ad=0.9454 as=0.9454 pd=7.1   ps=7.1
XD3    sd3   gm3     vss   vss  sky130_fd_pr__nfet_01v8     w=6.52  l=2    ad=1.8908 as=1.8908 pd=13.62 ps=13.62 $ icp2, four steps
XD3c   dd    gm3     sd3   vss  sky130_fd_pr__nfet_01v8     w=6.52  l=0.5  ad=1.8908 as=1.8908 pd=13.62 ps=13.62
XSdp   cpout dn_b    dd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XSdn   cpout dn      dd    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XSddp  dumd  dn      dd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XSddn  dumd  dn_b    dd    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XLd    dumd  dumd    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=3    l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ sits near vmid at 20 uA

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_ref     ref     vss 8f
cw_fb      fb      vss 8f
cw_cpout   cpout   vss 10f
cw_early   early   vss 8f
cw_iref    iref    vss 8f
cw_cal     cal     vss 6f
cw_pump_en pump_en vss 6f
cw_icp2    icp2    vss 6f
cw_icp1    icp1    vss 6f
cw_icp0    icp0    vss 6f
cw_trim3   trim3   vss 6f
cw_trim2   trim2   vss 6f
cw_trim1   trim1   vss 6f
cw_trim0   trim0   vss 6f
cw_a       a       vss 1f
cw_b       b       vss 1f
cw_pa      pa      vss 0.5f
cw_pb      pb      vss 0.5f
cw_ra1     ra1     vss 0.5f
cw_ra2     ra2     vss 0.5f
cw_rb1     rb1     vss 0.5f
cw_rb2     rb2     vss 0.5f
cw_ea1     ea1     vss 0.5f
cw_eb1     eb1     vss 0.5f
cw_x1      x1      vss 1.5f
cw_x2      x2      vss 1.5f
cw_x1b     x1b     vss 2f
cw_x2b     x2b     vss 2f
cw_k1      k1      vss 0.5f
cw_k2      k2      vss 0.5f
cw_cal_b   cal_b   vss 1.5f
cw_d1      d1      vss 1f
cw_d2      d2      vss 1f
cw_cc1     cc1     vss 0.5f
cw_cc2     cc2     vss 0.5f
cw_dm1     dm1     vss 0.5f
cw_dm2     dm2     vss 0.5f
cw_x1bd    x1bd    vss 2f
cw_x2bd    x2bd    vss 2f
cw_x3      x3      vss 1f
cw_x4      x4      vss 1f
cw_s3      s3      vss 0.5f
cw_s4      s4      vss 0.5f
cw_g3      g3      vss 0.5f
cw_g4      g4      vss 0.5f
cw_up_b    up_b    vss 2f
cw_dn_b    dn_b    vss 2f
cw_dn      dn      vss 2f
cw_o1      o1      vss 1f
cw_o2      o2      vss 1f
cw_mx1     mx1     vss 0.5f
cw_mx2     mx2     vss 0.5f
cw_q       q       vss 1f
cw_qb      qb      vss 1f
cw_ml1     ml1     vss 0.5f
cw_ml2     ml2     vss 0.5f
cw_en_b    en_b    vss 1f
cw_e1_b    e1_b    vss 1f
cw_e2_b    e2_b    vss 1f
cw_e3_b    e3_b    vss 1f
cw_e1      e1      vss 1f
cw_e2      e2      vss 1f
cw_e3      e3      vss 1f
cw_ns1     ns1     vss 0.5f
cw_ns2     ns2     vss 0.5f
cw_ns3     ns3     vss 0.5f
cw_gm0     gm0     vss 1f
cw_gm1     gm1     vss 1f
cw_gm2     gm2     vss 1f
cw_gm3     gm3     vss 1f
cw_pm      pm      vss 2f
cw_t3_b    t3_b    vss 0.5f
cw_t2_b    t2_b    vss 0.5f
cw_t1_b    t1_b    vss 0.5f
cw_t0_b    t0_b    vss 0.5f
cw_gt3     gt3     vss 1f
cw_gt2     gt2     vss 1f
cw_gt1     gt1     vss 1f
cw_gt0     gt0     vss 1f
cw_up      up      vss 2f
cw_du      du      vss 2f
cw_dd      dd      vss 2f
cw_dumu    dumu    vss 1f
cw_dumd    dumd    vss 1f
cw_sr      sr      vss 0.5f
cw_sm0     sm0     vss 0.5f
cw_sm1     sm1     vss 0.5f
cw_sm2     sm2     vss 0.5f
cw_sm3     sm3     vss 0.5f
cw_spm     spm     vss 0.5f
cw_su0     su0     vss 0.5f
cw_su1     su1     vss 0.5f
cw_su2     su2     vss 0.5f
cw_su3     su3     vss 0.5f
cw_sux     sux     vss 0.5f
cw_sd0     sd0     vss 0.5f
cw_sd1     sd1     vss 0.5f
cw_sd2     sd2     vss 0.5f
cw_sd3     sd3     vss 0.5f

.ends pfdcp
