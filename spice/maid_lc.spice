* ============================================================================
* maid_lc.spice  cross-coupled LC core with dual injection
* ============================================================================
* The tank nodes sit at vdd through the coil's centre tap. The mixer's
* drain and source are AC-coupled to the tank and biased at vms, the source
* of a diode-connected lvt replica whose gate is at vdd. The mixer's gate is
* also held at vdd, so its DC gate-source voltage equals the replica's and
* tracks the lvt threshold over process and temperature.
*
* The enable switch sits in the tail's source rather than on the tail gate.
* The tail gate then stays biased while en is low, so the oscillator starts
* without waiting for the tail gate's RC, and en never disturbs vbn.

.subckt maid_lc tp tn vinj iinj iref vbn en vdd vss

* ----------------------------------------------------------------------------
* Bias reference
* ----------------------------------------------------------------------------
XMref  iref vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 100 uA mirror unit for every block
XRlink iref vbn  vss  sky130_fd_pr__res_high_po w=1.41 l=1  $ diode link, carries no DC current
XCvbn  vbn  vss  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF, quiet bias for other blocks

* ----------------------------------------------------------------------------
* Cross-coupled pair
* ----------------------------------------------------------------------------
XMp    tp   tn   cs   vss  sky130_fd_pr__nfet_01v8 w=400 l=0.15 ad=60 as=60 pd=400 ps=400  $ gm/Id near 14, loop gain 1.4 at ss_hot
XMn    tn   tp   cs   vss  sky130_fd_pr__nfet_01v8 w=400 l=0.15 ad=60 as=60 pd=400 ps=400  $ matches XMp

* ----------------------------------------------------------------------------
* Degenerated tail bias
* ----------------------------------------------------------------------------
* A 100 uA copy of iref is turned round by a PMOS mirror into one tail
* unit with its own source resistor and a slice of the enable switch. The
* tail is 30 such units, so the ratio to iref stays 1:30. The unit's source
* resistor (about 830 ohm, gm R near 0.35) halves the rise in mean tail
* current that the injection swing causes through the square law.
XMcopy pg   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ reference unit, 100 uA
XMpd   pg   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=30 as=30 pd=200 ps=200  $ low overdrive keeps XMcopy out of triode at ss_cold
XMpm   nb   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=30 as=30 pd=200 ps=200  $ matches XMpd
XMnb   nb   nb   nbs  vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XRnb   nbs  nbw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XMenr  nbw  vdd  vss  vss  sky130_fd_pr__nfet_01v8 w=26.7 l=0.15 ad=4 as=4 pd=26.7 ps=26.7  $ enable switch over 30
XCnb   nb   vss  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF, holds nb against tail gate feedthrough

* ----------------------------------------------------------------------------
* Tail, 30 units
* ----------------------------------------------------------------------------
XT01   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT02   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT03   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT04   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT05   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT06   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT07   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT08   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT09   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT10   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT11   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT12   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT13   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT14   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT15   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT16   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT17   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT18   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT19   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT20   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT21   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT22   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT23   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT24   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT25   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT26   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT27   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT28   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT29   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT30   cs   tg   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit

XRs01  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs02  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs03  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs04  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs05  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs06  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs07  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs08  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs09  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs10  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs11  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs12  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs13  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs14  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs15  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs16  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs17  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs18  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs19  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs20  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs21  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs22  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs23  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs24  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs25  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs26  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs27  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs28  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs29  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XRs30  ts   tsw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration

* Enable switch
XMen   tsw  en   vss  vss  sky130_fd_pr__nfet_01v8 w=800 l=0.15 ad=120 as=120 pd=800 ps=800  $ 3 mV drop, matched by XMenr

* Tail gate bias and current injection
XRtg   nb   tg   vss  sky130_fd_pr__res_high_po w=0.35 l=10  $ 10 kohm, isolates nb from iinj
XCtg   iinj tg   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6  $ 2 pF, six times the tail gate

* ----------------------------------------------------------------------------
* Mixing device
* ----------------------------------------------------------------------------
XCmp   tp   md   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF, lets md sit at vms
XCmn   tn   ms   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF, lets ms sit at vms
XMx1   md   mg   ms   vss  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 20 um total, lock range against tank loading
XMx2   md   mg   ms   vss  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 20 um total, lock range against tank loading
XMx3   md   mg   ms   vss  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 20 um total, lock range against tank loading
XMx4   md   mg   ms   vss  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 20 um total, lock range against tank loading
XRmd   md   vms  vss  sky130_fd_pr__res_high_po w=0.35 l=22  $ 20 kohm, under 1 % of tank loss
XRms   ms   vms  vss  sky130_fd_pr__res_high_po w=0.35 l=22  $ 20 kohm, under 1 % of tank loss

* Gate bias and voltage injection
XRmg   vdd  mg   vss  sky130_fd_pr__res_high_po w=0.35 l=22  $ 20 kohm, far above the gate reactance
XCmg   vinj mg   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF, ten times the mixer gate

* ----------------------------------------------------------------------------
* Mixer bias replica
* ----------------------------------------------------------------------------
XMrep  vdd  vdd  vms  vss  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one mixer finger
XMsink vms  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ about 12 uA, replica near threshold
XCvms  vms  vss  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF, quiet mixer source level

.ends maid_lc
