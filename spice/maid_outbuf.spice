* ============================================================================
* maid_outbuf.spice  self-biased tank-to-CMOS output stage
* ============================================================================

.subckt maid_outbuf tp tn out byp_p byp_n vdd vss vdd_l vss_l

* ----------------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------------
* The gates take their DC level from the tail bias, so both halves sit at the
* amplifier's own balance point.
XCp   gate_p    tp                  sky130_fd_pr__cap_mim_m3_1  w=5    l=5                                              $ 50 fF, passes 0.7 of the swing, tank sees 15 fF
XCn   gate_n    tn                  sky130_fd_pr__cap_mim_m3_1  w=5    l=5                                              $ as XCp
XRp   gate_p    tail_bias vss       sky130_fd_pr__res_high_po   w=0.35 l=50                                             $ 47 kohm, far above the 1.3 kohm of XCp at 2.4 GHz
XRn   gate_n    tail_bias vss       sky130_fd_pr__res_high_po   w=0.35 l=50                                             $ as XRp

* ----------------------------------------------------------------------------
* Complementary differential pair
* ----------------------------------------------------------------------------
* Low-threshold devices, because standard n and p devices stacked on their
* tails need more than the 1.62 V supply at ss_cold.
XMna  bias      gate_p    common_n vss sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ sets the gain at 2.6 GHz, ss_cold, over the drawn wiring
XMnb  amp_out   gate_n    common_n vss sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ as XMna
XMpa  bias      gate_p    common_p vdd sky130_fd_pr__pfet_01v8_lvt w=12   l=0.35 ad=3.48  as=3.48  pd=24.58 ps=24.58 $ balances XMna near mid-supply, minimum length
XMpb  amp_out   gate_n    common_p vdd sky130_fd_pr__pfet_01v8_lvt w=12   l=0.35 ad=3.48  as=3.48  pd=24.58 ps=24.58 $ as XMpa

* Tails
XMnt  common_n  tail_bias vss      vss sky130_fd_pr__nfet_01v8_lvt w=12   l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58 $ twice the pair, so little headroom is lost
XMpt  common_p  tail_bias vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=36   l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ three times the pair: the p tail sets the current at ss_cold
XRt   bias      tail_bias vss          sky130_fd_pr__res_high_po   w=0.35 l=10                                             $ 10 kohm, keeps the carrier off the tails

* ----------------------------------------------------------------------------
* Inner rails
* ----------------------------------------------------------------------------
* At 1.98 V every rail-to-rail node overshoots the rail that holds it by the
* gate-drain feed-through of the edge on its input, up to 75 mV on out at
* ff_cold, and a node held at a rail with ripple on it passes that rail, so
* a device between such a node and the other rail would see more than
* 1.98 V. The inverters below therefore run between inner rails, vdd_l and
* vss_l, held inside the supply by the drop of their own mean current in
* XRrp and XRrn, 100 to 125 mV a side locked at 4.8 GHz at tt, ff_cold and
* ff_hot with the drawn blocks extracted. The divider, the injection buffer's
* enable gates, the control-line buffers and the bank's divider feeds share
* them. Below about 1.7 V the limit has margin to spare and the drop would
* cost the output stage and the divider their margin at 1.62 V, so there
* the rail selector (spice/maid_railsel.spice) turns XMbp and XMbn on and
* shorts the resistors.
XRrp  vdd       vdd_l     vss       sky130_fd_pr__res_high_po   w=11   l=5                                              $ about 150 ohm at ff_cold
XRrn  vss_l     vss       vss       sky130_fd_pr__res_high_po   w=11   l=5                                              $ as XRrp
XCrp  vss       vdd_l     vss  vss  sky130_fd_pr__nfet_01v8     w=120  l=2    nf=12 ad=17.4 as=17.4 pd=144 ps=144       $ 2 pF of gate, keeps the edges' ripple near 20 mV
XCrn  vdd       vss_l     vdd  vdd  sky130_fd_pr__pfet_01v8     w=120  l=2    nf=12 ad=17.4 as=17.4 pd=144 ps=144       $ as XCrp
XMbn  vss_l     byp_n     vss  vss  sky130_fd_pr__nfet_01v8     w=30   l=0.15 nf=6  ad=4.5  as=4.5  pd=30   ps=30         $ a tenth of XRrn at ss_cold
XMbp  vdd_l     byp_p     vdd  vdd  sky130_fd_pr__pfet_01v8     w=60   l=0.15 nf=12 ad=9    as=9    pd=60   ps=60         $ as XMbn

* ----------------------------------------------------------------------------
* Inverters
* ----------------------------------------------------------------------------
* The amplifier's output is AC-coupled into inverters held at their own
* threshold, because its balance point and the inverters' thresholds drift
* apart across corners and would skew the duty cycle. The three inverters
* have low thresholds, for their gain at ss_cold over the drawn wiring, and
* inv3 swings the standard threshold branches over most of the rails. Every
* inverter runs on the inner rails: inv1 on the supply overshot vdd and put
* 1.994 V across XMn1 (ff, high passives, -40 C).
XCa   inv1_in   amp_out             sky130_fd_pr__cap_mim_m3_1  w=5    l=5                                              $ 50 fF, over twice the inverter's gate
XRa   inv1_in   inv1_out  vss       sky130_fd_pr__res_high_po   w=0.35 l=9                                              $ 8.5 kohm, so the bias cannot follow a pulled tank's beat (47 kohm lost edges at ss_cold)
XMn1  inv1_out  inv1_in   vss_l    vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 nf=3 ad=0.487 as=0.487 pd=4.52  ps=4.52  $ low threshold for gain at ss_cold
XMp1  inv1_out  inv1_in   vdd_l    vdd_l sky130_fd_pr__pfet_01v8_lvt w=5.04 l=0.35 nf=3 ad=0.974 as=0.974 pd=7.88  ps=7.88  $ threshold near mid-supply
XMn2  inv2_out  inv1_out  vss_l      vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 nf=3 ad=0.487 as=0.487 pd=4.52  ps=4.52  $ same as XMn1, so the thresholds match
XMp2  inv2_out  inv1_out  vdd_l      vdd_l sky130_fd_pr__pfet_01v8_lvt w=5.04 l=0.35 nf=3 ad=0.974 as=0.974 pd=7.88  ps=7.88  $ same as XMp1

XCb   inv3_in   inv2_out            sky130_fd_pr__cap_mim_m3_1  w=4    l=4                                              $ 32 fF, keeps inv3_in inside its rails while its bias settles (1.99 V across XMp3 at 50 fF, ff_cold)
XRb   inv3_in   inv3_out  vss       sky130_fd_pr__res_high_po   w=0.35 l=9                                              $ as XRa
XMn3  inv3_out  inv3_in   vss_l      vss sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 nf=2 ad=0.435 as=0.87  pd=3.58  ps=7.16  $ low threshold for gain at ss_cold, fan-out near 1.2 onto the output branch
XMp3  inv3_out  inv3_in   vdd_l      vdd_l sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 nf=2 ad=0.87  as=1.74  pd=6.58  ps=13.16 $ threshold near mid-supply, as XMp1

* Output branch. out also clocks the divider, whose clock gate is the one
* load inside the IP; inv3 keeps the output branch alone on its output,
* because at ss_cold it dropped edges of a beating tank with a second
* branch on it.
XMno  out       inv3_out  vss_l      vss sky130_fd_pr__nfet_01v8     w=4.8  l=0.15 nf=4 ad=0.928 as=0.928 pd=7.95  ps=7.95  $ inv_4, 10 fF, the divider's clock gate and both wires, full swing from a beating tank at 2.7 GHz, ss_cold
XMpo  out       inv3_out  vdd_l      vdd_l sky130_fd_pr__pfet_01v8     w=9.6  l=0.15 nf=4 ad=1.856 as=1.856 pd=14.35 ps=14.35 $ twice the n width for equal edges

.ends maid_outbuf
