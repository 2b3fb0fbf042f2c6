* ============================================================================
* maid_lc.spice  cross-coupled LC core with dual injection
* ============================================================================
* The tank nodes sit at vdd through the coil's centre tap. The mixer's
* drain and source are AC-coupled to the tank and biased at vms, the source
* of an lvt replica whose gate is at vmb, 0.8 vdd from a divider. The
* mixer's gate is also held at vmb, so its DC gate-source voltage equals
* the replica's and tracks the lvt threshold over process and temperature.
* vmb sits below vdd so that the gate, swinging vinj on top, stays within
* 1.98 V of the body at ff_cold.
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
XMp    tp   tn   cs   vss  sky130_fd_pr__nfet_01v8 w=560 l=0.15 nf=112 ad=84 as=84 pd=560 ps=560  $ 5 um fingers, loop gain 1.57 at code 15 and ss_hot
XMn    tn   tp   cs   vss  sky130_fd_pr__nfet_01v8 w=560 l=0.15 nf=112 ad=84 as=84 pd=560 ps=560  $ matches XMp

* ----------------------------------------------------------------------------
* Tail bias
* ----------------------------------------------------------------------------
* Two 100 uA copies of iref are turned round by a PMOS mirror. One feeds a
* unit of the degenerated tail, the other a finger of the injection tail.
* Each reference has its own slice of the enable switch.
XMcopy pg   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ reference unit, 100 uA
XMpd   pg   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=200 l=2 nf=8 ad=30 as=30 pd=200 ps=200  $ low overdrive keeps XMcopy out of triode at ss_cold
XMpm   nb   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=200 l=2 nf=8 ad=30 as=30 pd=200 ps=200  $ matches XMpd
XMpi   ni   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=200 l=2 nf=8 ad=30 as=30 pd=200 ps=200  $ matches XMpd

XMnb   nb   nb   nbs  vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ degenerated tail unit
XRnb   nbs  nbw  vss  sky130_fd_pr__res_high_po w=2.85 l=6  $ unit degeneration
XMenr  nbw  vdd  vss  vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.9 as=0.9 pd=6 ps=6  $ XMen slice for 100 uA
XCnb   nb   vss  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF, holds nb against feedthrough from cs

XMni   ni   ni   niw  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ injection tail finger
XMeni  niw  vdd  vss  vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.9 as=0.9 pd=6 ps=6  $ XMen slice for 100 uA
XCni   ni   vss  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF, holds ni against kickback through XRtg

* ----------------------------------------------------------------------------
* Degenerated tail, 12 units
* ----------------------------------------------------------------------------
* The unit's source resistor (about 830 ohm, gm R near 0.35) keeps this
* half of the tail close to a current source. It takes no injection.
XT01   cs   nb   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT02   cs   nb   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT03   cs   nb   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT04   cs   nb   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT05   cs   nb   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT06   cs   nb   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT07   cs   nb   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT08   cs   nb   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT09   cs   nb   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT10   cs   nb   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT11   cs   nb   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit
XT12   cs   nb   ts   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ tail unit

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

* ----------------------------------------------------------------------------
* Injection tail, 18 fingers
* ----------------------------------------------------------------------------
* Short fingers carry 1.8 mA on about 55 fF of gate, where degenerated
* units would put about 0.3 pF on iinj. The length is 0.25 um rather than
* the minimum because at 0.15 um the drain conductance is 33 %/V, and cs
* sits up to 0.5 V above the replica's drain. Under injection the fingers
* run above their nominal share. The tail is 3.0 mA nominal (12 degenerated
* units and 18 fingers): start-up at code 15 and ss_hot needs a loop gain
* of 1.5 with the coil at Q 7.5, and the mean locked current stays below
* 3.3 mA.
XI01   cs   tg   tsw  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ injection finger
XI02   cs   tg   tsw  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ injection finger
XI03   cs   tg   tsw  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ injection finger
XI04   cs   tg   tsw  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ injection finger
XI05   cs   tg   tsw  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ injection finger
XI06   cs   tg   tsw  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ injection finger
XI07   cs   tg   tsw  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ injection finger
XI08   cs   tg   tsw  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ injection finger
XI09   cs   tg   tsw  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ injection finger
XI10   cs   tg   tsw  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ injection finger
XI11   cs   tg   tsw  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ injection finger
XI12   cs   tg   tsw  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ injection finger
XI13   cs   tg   tsw  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ injection finger
XI14   cs   tg   tsw  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ injection finger
XI15   cs   tg   tsw  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ injection finger
XI16   cs   tg   tsw  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ injection finger
XI17   cs   tg   tsw  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ injection finger
XI18   cs   tg   tsw  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ injection finger

* Enable switch
XMen   tsw  en   vss  vss  sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=10 ad=28.8 as=28.8 pd=192 ps=192  $ 6 um for each 100 uA, about 15 mV drop at ss_hot

* Injection gate bias and current injection
XRtg   ni   tg   vss  sky130_fd_pr__res_high_po w=0.35 l=10  $ 10 kohm, isolates ni from iinj
XCtg   iinj tg   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF, about 18 times the injection gate

* ----------------------------------------------------------------------------
* Mixing device
* ----------------------------------------------------------------------------
* The coupling capacitors are 2 pF so that their reactance stays well below
* the mixer's on resistance. The pumped mixer then loads the tank as loss
* rather than capacitance; at 1 pF it pulled the locked centre down and
* cost the upper lock edge on the extracted core.
XCmp   tp   md   sky130_fd_pr__cap_mim_m3_1 w=31.7 l=31.7  $ 2 pF, lets md sit at vms
XCmn   tn   ms   sky130_fd_pr__cap_mim_m3_1 w=31.7 l=31.7  $ 2 pF, lets ms sit at vms
XMx1   md   mg   ms   vss  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 30 um total, lock range against tank loading
XMx2   md   mg   ms   vss  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 30 um total, lock range against tank loading
XMx3   md   mg   ms   vss  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 30 um total, lock range against tank loading
XMx4   md   mg   ms   vss  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 30 um total, lock range against tank loading
XMx5   md   mg   ms   vss  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 30 um total, lock range against tank loading
XMx6   md   mg   ms   vss  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 30 um total, lock range against tank loading
XRmd   md   vms  vss  sky130_fd_pr__res_high_po w=0.35 l=22  $ 20 kohm, under 1 % of tank loss
XRms   ms   vms  vss  sky130_fd_pr__res_high_po w=0.35 l=22  $ 20 kohm, under 1 % of tank loss

* Gate bias and voltage injection
XRmg   vmb  mg   vss  sky130_fd_pr__res_high_po w=0.35 l=22  $ 20 kohm, far above the gate reactance
XCmg   vinj mg   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF, about nine times the mixer gate

* ----------------------------------------------------------------------------
* Mixer bias replica
* ----------------------------------------------------------------------------
XMrep  vdd  vmb  vms  vss  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one mixer finger
XMsink vms  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ about 12 uA, replica near threshold
XCvms  vms  vss  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF, quiet mixer source level

XRmt   vdd  vmb  vss  sky130_fd_pr__res_high_po w=0.35 l=23.5  $ 20 kohm, top of the 0.8 vdd divider
XRmb   vmb  vss  vss  sky130_fd_pr__res_high_po w=0.35 l=98.5  $ 80 kohm, 18 uA through the divider
XCvmb  vmb  vss  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF, quiet mixer gate level

.ends maid_lc
