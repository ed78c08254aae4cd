* ------------------------------------------------------------------------------
* pfdcp.spice : precharged glitch-free detector and charge pump
* ------------------------------------------------------------------------------
* Detector after M. Esmaeilzadeh, "Time-Mode Circuit Techniques for
* High-Performance Readout Interfaces", chapter 4, sections 4.3.2 and 4.3.3.
* Device names follow that description where a device has a counterpart.
* Two changes: one symmetric C-element (rst) resets both first stages, so a
* side's reset starts when both results are set and ends only when both are
* cleared, and the re-arm loop holds no delay. The both-on time is made after
* the loop, by cells that delay only the falling edges of UP and DN.

.subckt pfdcp ref fb trim3 trim2 trim1 trim0 icp2 icp1 icp0 cal pump_en iref
+ cpout early vdd vss

* ------------------------------------------------------------------------------
* First stage, upward
* ------------------------------------------------------------------------------
XMP1a  pa    rst     vdd   vdd  sky130_fd_pr__pfet_01v8     w=8     l=0.15 nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74 $ precharge waits for the reset to end, loop device
XMP1   a     ref     pa    vdd  sky130_fd_pr__pfet_01v8     w=8     l=0.15 nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74 $ loop device, re-arms A fast
XMN1   a     rst     vss   vss  sky130_fd_pr__nfet_01v8     w=8     l=0.15 nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74 $ loop device, holds A low for the whole reset
XMP2   x1    a       vdd   vdd  sky130_fd_pr__pfet_01v8     w=8     l=0.15 nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74 $ loop device, clears x1
XMN4   x1    ref     ea1   vss  sky130_fd_pr__nfet_01v8     w=8     l=0.15 nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74 $ evaluate stack, Lmin for dead zone
XMN5   ea1   a       vss   vss  sky130_fd_pr__nfet_01v8     w=8     l=0.15 nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74
XMP5   x1    x1b     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ weak keeper, the evaluate stack must win

* ------------------------------------------------------------------------------
* First stage, downward
* ------------------------------------------------------------------------------
XMP3a  pb    rst     vdd   vdd  sky130_fd_pr__pfet_01v8     w=8     l=0.15 nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74 $ mirror of the upward side
XMP3   b     fb      pb    vdd  sky130_fd_pr__pfet_01v8     w=8     l=0.15 nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74
XMN6   b     rst     vss   vss  sky130_fd_pr__nfet_01v8     w=8     l=0.15 nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74
XMP4   x2    b       vdd   vdd  sky130_fd_pr__pfet_01v8     w=8     l=0.15 nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74
XMN9   x2    fb      eb1   vss  sky130_fd_pr__nfet_01v8     w=8     l=0.15 nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74
XMN10  eb1   b       vss   vss  sky130_fd_pr__nfet_01v8     w=8     l=0.15 nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74
XMP7   x2    x2b     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Reset C-element
* ------------------------------------------------------------------------------
* rst rises when x1 and x2 are both low and falls only when both are high
* again. The stacks are doubled with the input order swapped, so the reset
* takes the same time whichever input closes.
XMC1   rp1   x1      vdd   vdd  sky130_fd_pr__pfet_01v8     w=6     l=0.15 nf=3  ad=1.16   as=1.16   pd=9.16   ps=9.16  $ loop device, fires the reset
XMC2   rst   x2      rp1   vdd  sky130_fd_pr__pfet_01v8     w=6     l=0.15 nf=3  ad=1.16   as=1.16   pd=9.16   ps=9.16
XMC3   rp2   x2      vdd   vdd  sky130_fd_pr__pfet_01v8     w=6     l=0.15 nf=3  ad=1.16   as=1.16   pd=9.16   ps=9.16
XMC4   rst   x1      rp2   vdd  sky130_fd_pr__pfet_01v8     w=6     l=0.15 nf=3  ad=1.16   as=1.16   pd=9.16   ps=9.16
XMC5   rst   x1      rn1   vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15 nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16  $ loop device, ends the reset
XMC6   rn1   x2      vss   vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15 nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16
XMC7   rst   x2      rn2   vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15 nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16
XMC8   rn2   x1      vss   vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15 nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16
XMCkp  rstb  rst     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26  $ keeper inverter, minimum
XMCkn  rstb  rst     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ minimum
XMCfp  rst   rstb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ weak feedback, the stacks must win
XMCfn  rst   rstb    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Result inverters
* ------------------------------------------------------------------------------
XIx1p  x1b   x1      vdd   vdd  sky130_fd_pr__pfet_01v8     w=8     l=0.15 nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74 $ wide, so x1b reaches its rail inside the closing pulse and stays sharp under about 40 fF of wire
XIx1n  x1b   x1      vss   vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15 nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16
XIx2p  x2b   x2      vdd   vdd  sky130_fd_pr__pfet_01v8     w=8     l=0.15 nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74
XIx2n  x2b   x2      vss   vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15 nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16

* ------------------------------------------------------------------------------
* Falling-edge delay, sets the both-on time
* ------------------------------------------------------------------------------
* dl1 and dl2 fall at once when a result is set and rise through a starved
* pull-up when it clears, so only the end of UP and DN is delayed. Every node
* from x1 to dl1 must reach its rail within the short pulse of the closing
* side, because the slow rise turns any shortfall into an earlier end for that
* side. With cal high the normal pull-up is off and the long device alone
* gives about 2 ns. While pump_en is low the fast pull-down is cut and dl1 and
* dl2 are held high, so UP and DN stay parked on the dummy node and the switch
* nodes share no charge with cpout.
XMD1n  dl1   x1b     dz1   vss  sky130_fd_pr__nfet_01v8     w=8     l=0.15 nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74 $ fast start of UP
XMD1p  dl1   x1b     ds1   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD1f  ds1   cal     vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58  $ normal both-on time
XMD1s  ds1   vss     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ cal both-on time, long L
XMD1c  vss   dl1     vss   vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58  $ small gate load, so the closing side still empties dl1 in time
XMD1e  dz1   pump_en vss   vss  sky130_fd_pr__nfet_01v8     w=16    l=0.15 nf=8  ad=2.32   as=2.9    pd=18.32  ps=22.9 $ twice the pull-down, so the start of UP stays fast
XMD1o  dl1   pump_en vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ minimum, holds dl1 high while the pump is off

XMD2n  dl2   x2b     dz2   vss  sky130_fd_pr__nfet_01v8     w=8     l=0.15 nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74 $ mirror of the upward cell
XMD2p  dl2   x2b     ds2   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD2f  ds2   cal     vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD2s  ds2   vss     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMD2c  vss   dl2     vss   vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMD2e  dz2   pump_en vss   vss  sky130_fd_pr__nfet_01v8     w=16    l=0.15 nf=8  ad=2.32   as=2.9    pd=18.32  ps=22.9 $ twice the pull-down, so the start of DN stays fast
XMD2o  dl2   pump_en vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ minimum, holds dl2 high while the pump is off

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
* up goes through an always-on pass gate and one inverter, up_b through two
* inverters, so the two edges cross together. With one edge ahead, the switch
* charge left cpout in a different share at the start and at the end of a
* pulse, and UP and DN added theirs up instead of cancelling.
XIupp  up    upg     vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58  $ drives the 2 um switch gates
XIupn  up    upg     vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPupp  upg   vss     dl1   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58  $ always on, matches one inverter delay
XPupn  upg   vdd     dl1   vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
XIu1p  u1    dl1     vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58  $ half size, matches the pass gate path
XIu1n  u1    dl1     vss   vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
XIubp  up_b  u1      vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XIubn  up_b  u1      vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

XIdnp  dn    dng     vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58  $ mirror of the UP drivers
XIdnn  dn    dng     vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPdnp  dng   vss     dl2   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPdnn  dng   vdd     dl2   vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
XId1p  d1    dl2     vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XId1n  d1    dl2     vss   vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
XIdbp  dn_b  d1      vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XIdbn  dn_b  d1      vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Arbiter flag early
* ------------------------------------------------------------------------------
* The arbiter compares x1b and x2b, which start UP and DN, so TRIM balances
* the pump's own pulses. Each request rises with its result and falls about
* half a ns after the reset has cleared it, so the pair below has the whole
* reset and that hold to decide in. The request cells load x1b and x2b alike
* whatever the decision.
XRa1n  rd1   x1b     vss   vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58  $ request up at once
XRa1p  rd1   x1b     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ long L, holds the request after the reset
XRb1n  req1  rd1     vss   vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58  $ half the PMOS, so req1 falls as fast as it rises
XRb1p  req1  rd1     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58  $ drives the pair and a set stack
XRa2n  rd2   x2b     vss   vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58  $ mirror of the ref side
XRa2p  rd2   x2b     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XRb2n  req2  rd2     vss   vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XRb2p  req2  rd2     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* A mutual-exclusion pair decides which request came first, and a filter
* passes a grant only once the pair has resolved. A grant sets the flag latch
* only while the other request is still up, so the loser's grant, which
* follows when the winner's request falls, cannot undo the decision.
XMXa1  o1    req1    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58  $ wide against its wires, so unequal wires bias the decision little
XMXa2  o1    o2      vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMXa3  o1    req1    mx1   vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMXa4  mx1   o2      vss   vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMXb1  o2    req2    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMXb2  o2    o1      vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMXb3  o2    req2    mx2   vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMXb4  mx2   o1      vss   vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

XMGa1  g1    o1      o2    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58  $ off while o1 and o2 sit together
XMGa2  g1    o1      vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ minimum, only holds g1 low between grants
XMGb1  g2    o2      o1    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMGb2  g2    o2      vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

XMSa1  qb    g1      ms1   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58  $ ref first, while fb's request is up
XMSa2  ms1   req2    vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSb1  q     g2      ms2   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58  $ fb first, while ref's request is up
XMSb2  ms2   req1    vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

XMLp1  q     qb      vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ latch, weak against a set stack
XMLn1  q     qb      vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMLp2  qb    q       vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMLn2  qb    q       vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

XIerp  early qb      vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58  $ drives the synchroniser input
XIern  early qb      vss   vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58

* ------------------------------------------------------------------------------
* Pump current select
* ------------------------------------------------------------------------------
XIenp  en_b  pump_en vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26  $ minimum, static
XIenn  en_b  pump_en vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

XNs1a  e1_b  pump_en vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26  $ minimum, static
XNs1b  e1_b  icp0    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XNs1c  e1_b  pump_en ns1   vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XNs1d  ns1   icp0    vss   vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XIe1p  e1    e1_b    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XIe1n  e1    e1_b    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

XNs2a  e2_b  pump_en vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XNs2b  e2_b  icp1    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XNs2c  e2_b  pump_en ns2   vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XNs2d  ns2   icp1    vss   vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XIe2p  e2    e2_b    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XIe2n  e2    e2_b    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

XNs3a  e3_b  pump_en vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XNs3b  e3_b  icp2    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XNs3c  e3_b  pump_en ns3   vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XNs3d  ns3   icp2    vss   vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XIe3p  e3    e3_b    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XIe3n  e3    e3_b    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* The mirror gates are switched, not the drains, so the selection costs no
* headroom at cpout.
XGp0   gm0   pump_en iref  vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ minimum, static gate switch
XGo0   gm0   en_b    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGp1   gm1   e1      iref  vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGo1   gm1   e1_b    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGp2   gm2   e2      iref  vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGo2   gm2   e2_b    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGp3   gm3   e3      iref  vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGo3   gm3   e3_b    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Current reference
* ------------------------------------------------------------------------------
* Every mirror device is a self-cascode pair on one gate: a long bottom device
* and a wide top device with L=0.5. The pairs need no cascode bias, so the
* pump cannot be left unbiased after pump_en, and the bottom devices of the
* reference and the outputs see the same small Vds.
XMref  sr    iref    vss   vss  sky130_fd_pr__nfet_01v8     w=4     l=2    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58  $ 10 uA unit, L=2 for matching
XMrefc iref  iref    sr    vss  sky130_fd_pr__nfet_01v8     w=4     l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58  $ top of the pair, W/L four times
XMm0   sm0   gm0     vss   vss  sky130_fd_pr__nfet_01v8     w=4.56  l=2    nf=1  ad=1.322  as=1.322  pd=9.7    ps=9.7   $ 2.8 steps, always on
XMm0c  pm    gm0     sm0   vss  sky130_fd_pr__nfet_01v8     w=4.56  l=0.5  nf=1  ad=1.322  as=1.322  pd=9.7    ps=9.7
XMm1   sm1   gm1     vss   vss  sky130_fd_pr__nfet_01v8     w=1.63  l=2    nf=1  ad=0.4727 as=0.4727 pd=3.84   ps=3.84  $ one step of 4.08 uA
XMm1c  pm    gm1     sm1   vss  sky130_fd_pr__nfet_01v8     w=1.63  l=0.5  nf=1  ad=0.4727 as=0.4727 pd=3.84   ps=3.84
XMm2   sm2   gm2     vss   vss  sky130_fd_pr__nfet_01v8     w=3.26  l=2    nf=1  ad=0.9454 as=0.9454 pd=7.1    ps=7.1   $ icp1, two steps
XMm2c  pm    gm2     sm2   vss  sky130_fd_pr__nfet_01v8     w=3.26  l=0.5  nf=1  ad=0.9454 as=0.9454 pd=7.1    ps=7.1
XMm3   sm3   gm3     vss   vss  sky130_fd_pr__nfet_01v8     w=6.52  l=2    nf=2  ad=0.9454 as=1.891  pd=7.1    ps=14.2  $ icp2, four steps, two fingers of the icp1 size
XMm3c  pm    gm3     sm3   vss  sky130_fd_pr__nfet_01v8     w=6.52  l=0.5  nf=2  ad=0.9454 as=1.891  pd=7.1    ps=14.2
XMpm   spm   pm      vdd   vdd  sky130_fd_pr__pfet_01v8     w=20    l=2    nf=5  ad=3.48   as=3.48   pd=25.74  ps=25.74 $ 40 trim units of 0.5 um, 4 um fingers
XMpmc  pm    pm      spm   vdd  sky130_fd_pr__pfet_01v8     w=20    l=0.5  nf=5  ad=3.48   as=3.48   pd=25.74  ps=25.74
XMpoff pm    pump_en vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ parks the UP mirror when off

* ------------------------------------------------------------------------------
* UP trim select
* ------------------------------------------------------------------------------
XIt3p  t3_b  trim3   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26  $ minimum, static
XIt3n  t3_b  trim3   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XIt2p  t2_b  trim2   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XIt2n  t2_b  trim2   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XIt1p  t1_b  trim1   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XIt1n  t1_b  trim1   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XIt0p  t0_b  trim0   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XIt0n  t0_b  trim0   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

XTp3   gt3   t3_b    pm    vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ minimum, static gate switch
XTo3   gt3   trim3   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTp2   gt2   t2_b    pm    vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTo2   gt2   trim2   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTp1   gt1   t1_b    pm    vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTo1   gt1   trim1   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTp0   gt0   t0_b    pm    vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTo0   gt0   trim0   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* UP pump, steered
* ------------------------------------------------------------------------------
* The sources stay on and the switches steer their current between cpout and
* the shared dummy node, which the buffer holds at cpout, so du never jumps.
XUb    su0   pm      vdd   vdd  sky130_fd_pr__pfet_01v8     w=16    l=2    nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74 $ 32 units, 0.8 of DN, 4 um fingers
XUbc   du    pm      su0   vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.5  nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74
XU3    su3   gt3     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58  $ 8 units, 20 %
XU3c   du    gt3     su3   vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XU2    su2   gt2     vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=2    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XU2c   du    gt2     su2   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.5  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XU1    su1   gt1     vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=2    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XU1c   du    gt1     su1   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XU0    sux   gt0     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58  $ 2.5 % step
XU0c   du    gt0     sux   vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=0.5  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
XSup   cpout up_b    du    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58  $ small, for low injection
XSun   cpout up      du    vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58  $ equal to the PMOS, so the switch charge stays small over the window
XSudp  vdum  up      du    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XSudn  vdum  up_b    du    vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58  $ 1.5 um balances the zero-phase charge across the window
* ------------------------------------------------------------------------------
* DN pump, steered
* ------------------------------------------------------------------------------
XD0    sd0   gm0     vss   vss  sky130_fd_pr__nfet_01v8     w=4.56  l=2    nf=1  ad=1.322  as=1.322  pd=9.7    ps=9.7   $ 2.8 steps, always on
XD0c   dd    gm0     sd0   vss  sky130_fd_pr__nfet_01v8     w=4.56  l=0.5  nf=1  ad=1.322  as=1.322  pd=9.7    ps=9.7
XD1    sd1   gm1     vss   vss  sky130_fd_pr__nfet_01v8     w=1.63  l=2    nf=1  ad=0.4727 as=0.4727 pd=3.84   ps=3.84  $ one step of 4.08 uA
XD1c   dd    gm1     sd1   vss  sky130_fd_pr__nfet_01v8     w=1.63  l=0.5  nf=1  ad=0.4727 as=0.4727 pd=3.84   ps=3.84
XD2    sd2   gm2     vss   vss  sky130_fd_pr__nfet_01v8     w=3.26  l=2    nf=1  ad=0.9454 as=0.9454 pd=7.1    ps=7.1   $ icp1, two steps
XD2c   dd    gm2     sd2   vss  sky130_fd_pr__nfet_01v8     w=3.26  l=0.5  nf=1  ad=0.9454 as=0.9454 pd=7.1    ps=7.1
XD3    sd3   gm3     vss   vss  sky130_fd_pr__nfet_01v8     w=6.52  l=2    nf=2  ad=0.9454 as=1.891  pd=7.1    ps=14.2  $ icp2, four steps
XD3c   dd    gm3     sd3   vss  sky130_fd_pr__nfet_01v8     w=6.52  l=0.5  nf=2  ad=0.9454 as=1.891  pd=7.1    ps=14.2
XSdp   cpout dn_b    dd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XSdn   cpout dn      dd    vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XSddp  vdum  dn      dd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XSddn  vdum  dn_b    dd    vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58

* ------------------------------------------------------------------------------
* Dummy node buffer
* ------------------------------------------------------------------------------
* Two-stage amplifier in unity gain. The first stage is a rail-to-rail folded
* cascode with complementary input pairs, whose self-cascode pairs take the
* input currents into their middle nodes, so it needs no cascode bias. The
* PMOS output stage gives the gain that holds the offset over the window,
* sources any current and sinks up to 120 uA, above the largest UP current.
XBn    sbn   iref    vss   vss  sky130_fd_pr__nfet_01v8     w=4     l=2    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58  $ 10 uA into the PMOS bias diode
XBnc   vbp   iref    sbn   vss  sky130_fd_pr__nfet_01v8     w=4     l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58  $ top of the pair
XBp    sbp   vbp     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58  $ PMOS bias diode, unit of the buffer sources
XBpc   vbp   vbp     sbp   vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

XAn1   fp1   vdum    tn    vss  sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16 $ NMOS pair, upper half of the window
XAn2   fp2   cpout   tn    vss  sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16 $ matched to XAn1
XTn    stn   iref    vss   vss  sky130_fd_pr__nfet_01v8     w=8     l=2    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16 $ 20 uA tail
XTnc   tn    iref    stn   vss  sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
XAp1   fn1   vdum    tp    tp   sky130_fd_pr__pfet_01v8     w=16    l=0.5  nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74 $ PMOS pair, lower half, body at source for range
XAp2   fn2   cpout   tp    tp   sky130_fd_pr__pfet_01v8     w=16    l=0.5  nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74 $ matched to XAp1
XTp    stp   vbp     vdd   vdd  sky130_fd_pr__pfet_01v8     w=8     l=2    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16 $ 20 uA tail
XTpc   tp    vbp     stp   vdd  sky130_fd_pr__pfet_01v8     w=8     l=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16

XSp1   fp1   vbp     vdd   vdd  sky130_fd_pr__pfet_01v8     w=12    l=2    nf=3  ad=2.32   as=2.32   pd=17.16  ps=17.16 $ 30 uA, above the full NMOS tail
XSp1c  ol    vbp     fp1   vdd  sky130_fd_pr__pfet_01v8     w=12    l=0.5  nf=3  ad=2.32   as=2.32   pd=17.16  ps=17.16
XSp2   fp2   vbp     vdd   vdd  sky130_fd_pr__pfet_01v8     w=12    l=2    nf=3  ad=2.32   as=2.32   pd=17.16  ps=17.16
XSp2c  bo    vbp     fp2   vdd  sky130_fd_pr__pfet_01v8     w=12    l=0.5  nf=3  ad=2.32   as=2.32   pd=17.16  ps=17.16
XSn1   fn1   ol      vss   vss  sky130_fd_pr__nfet_01v8     w=8     l=2    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16 $ first stage mirror
XSn1c  ol    ol      fn1   vss  sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
XSn2   fn2   ol      vss   vss  sky130_fd_pr__nfet_01v8     w=8     l=2    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
XSn2c  bo    ol      fn2   vss  sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16

XOp    vdum  bo      vdd   vdd  sky130_fd_pr__pfet_01v8     w=24    l=0.3  nf=6  ad=3.48   as=4.64   pd=25.74  ps=34.32 $ output stage, gm for the second pole under 1 pF
XOn    son   iref    vss   vss  sky130_fd_pr__nfet_01v8     w=48    l=2    nf=12 ad=6.96   as=8.12   pd=51.48  ps=60.06 $ 120 uA sink
XOnc   vdum  iref    son   vss  sky130_fd_pr__nfet_01v8     w=48    l=0.5  nf=12 ad=6.96   as=8.12   pd=51.48  ps=60.06
XCc    bo    vdum    sky130_fd_pr__cap_mim_m3_1  w=20 l=20 $ Miller capacitor, about 0.8 pF
XCdum  vdum  vss     sky130_fd_pr__cap_mim_m3_1  w=24 l=24 $ 1.15 pF, at least 1 pF at low cap

.ends pfdcp
