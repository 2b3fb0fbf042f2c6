* ============================================================================
* maid_railsel.spice  latched supply comparator for the inner rails
* ============================================================================
* Above its threshold the comparator engages the output stage's inner rails
* (byp_p high, byp_n low), below it they are shorted. The decision is taken
* while the IP is idle (en_i low, or div_en and inj_en both low) and held
* from the start of calibration to the next idle state, so the rails never
* move while the divider counts or the output is locked.

.subckt maid_railsel en_i div_en inj_en byp_p byp_n vdd vss vdd_l vss_l

* ----------------------------------------------------------------------------
* Supply sense
* ----------------------------------------------------------------------------
* The threshold is a bandgap sum scaled by resistor ratios,
*   vdd_th = (1 + Ra/Rb) Veb1 + ((1 + Ra/Rb) R2/R1 + 2 Ra/R1) Vt ln 24,
* so it follows neither the resistor corner nor the process to first order.
* R2 sets the zero temperature coefficient and Rb the level. XMh shorts XRh
* while the rails are shorted, which lowers v and puts the rising threshold
* 15 mV above the falling one.
XRa   vdd    v      vss    sky130_fd_pr__res_high_po w=1    l=61.7                                                                  $ 20 kohm, about 30 uA at the threshold
XRb   v      h      vss    sky130_fd_pr__res_high_po w=1    l=128.2                                                                 $ 41.5 kohm, 1.77 V rising threshold at tt
XRh   h      vss    vss    sky130_fd_pr__res_high_po w=1    l=3.4                                                                   $ 1.1 kohm, 15 mV of hysteresis
XMh   h      byp_n  vss    vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58                           $ far below XRh when on
XR2a  v      n1     vss    sky130_fd_pr__res_high_po w=1    l=199.7                                                                 $ 64.7 kohm, flat from -40 to 125 C
XR2b  v      n2     vss    sky130_fd_pr__res_high_po w=1    l=199.7                                                                 $ as XR2a
XR1   n2     e2     vss    sky130_fd_pr__res_high_po w=1    l=61.7                                                                  $ 20 kohm, 4 uA a branch at the threshold
XQ1   vss    vss    n1     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one unit, centre of the 5 by 5 array
XQ2a  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1
XQ2b  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1
XQ2c  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1
XQ2d  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1
XQ2e  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1
XQ2f  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1
XQ2g  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1
XQ2h  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1
XQ2i  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1
XQ2j  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1
XQ2k  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1
XQ2l  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1
XQ2m  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1
XQ2n  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1
XQ2o  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1
XQ2p  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1
XQ2q  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1
XQ2r  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1
XQ2s  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1
XQ2t  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1
XQ2u  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1
XQ2v  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1
XQ2w  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1
XQ2x  vss    vss    e2     sky130_fd_pr__pnp_05v5_W0p68L0p68                                                                                    $ one of 24 units round XQ1

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
* n2 rises past n1 at the threshold. Its offset reaches the threshold about
* ten times larger, so the pair and its load are 400 um2 each, for 6.5 mV
* one sigma of threshold at tt with the units' mismatch. Standard-threshold
* devices match better than low-threshold ones, and the pair still leaves
* its tail 0.20 V at ss_cold, where Veb is 0.9 V, and 0.11 V at 125 C.
XRbi  vdd    nb     vss    sky130_fd_pr__res_high_po w=0.35 l=162                                                                   $ 150 kohm, about 6 uA at tt
XMb   nb     nb     vss    vss sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58                           $ long, so the mirror holds at low headroom
XMt   tail   nb     vss    vss sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58                           $ as XMb
XM1   o1     n2     tail   vss sky130_fd_pr__nfet_01v8 w=40   l=10   ad=11.6  as=11.6  pd=80.6  ps=80.6                           $ matched pair
XM2   o2     n1     tail   vss sky130_fd_pr__nfet_01v8 w=40   l=10   ad=11.6  as=11.6  pd=80.6  ps=80.6                           $ as XM1
XM3   o2     o2     vdd    vdd sky130_fd_pr__pfet_01v8 w=40   l=10   ad=11.6  as=11.6  pd=80.6  ps=80.6                           $ matched load
XM4   o1     o2     vdd    vdd sky130_fd_pr__pfet_01v8 w=40   l=10   ad=11.6  as=11.6  pd=80.6  ps=80.6                           $ as XM3
XM5   cmp    o1     vdd    vdd sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58                           $ W/L of XM3, small so o1 moves within 1 us
XM6   cmp    nb     vss    vss sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58  ps=1.58                           $ half of XMt, trips with the first stage balanced

* ----------------------------------------------------------------------------
* Sample while idle
* ----------------------------------------------------------------------------
* idle falls at once when en_i and either enable are high, and rises slowly
* through XRu into XCi, so the few picoseconds between div_en falling and
* inj_en rising at the end of calibration never open the latch. Long
* pull-ups in place of XRu coupled en_i's edge into idle and lifted it
* 0.12 V above the supply.
XA1n  idle   en_i   am     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42                           $ minimum, static
XA2n  am     div_en vss_l  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42                           $ as XA1n
XA3n  am     inj_en vss_l  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42                           $ as XA1n
XA1p  up     en_i   vdd_l  vdd_l sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                          $ as XA1n
XA2p  up     div_en ap     vdd_l sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                          $ as XA1n
XA3p  ap     inj_en vdd_l  vdd_l sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                          $ as XA1n
XRu   up     idle   vss    sky130_fd_pr__res_high_po w=0.35 l=216                                                                   $ 200 kohm, 8 ns with XCi
XCi   vss    idle   vss    vss sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58                           $ about 35 fF of gate
XIhn  hold   idle   vss_l  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42                           $ minimum, static
XIhp  hold   idle   vdd_l  vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26                          $ twice the n width
XIsn  sample hold   vss_l  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42                           $ as XIhn
XIsp  sample hold   vdd_l  vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26                          $ as XIhp

* ----------------------------------------------------------------------------
* Latch and drivers
* ----------------------------------------------------------------------------
* s is high while the rails are shorted. The drivers sit on the inner rails
* as the output stage's inverters do, so byp_p and byp_n rest inside the
* supply when the rails are engaged.
XIdn  below  cmp    vss_l  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42                           $ minimum, static
XIdp  below  cmp    vdd_l  vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26                          $ twice the n width
XT1n  below  sample s      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42                           $ input gate, open while idle
XT1p  below  hold   s      vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26                          $ as XT1n
XL1n  sb     s      vss_l  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42                           $ as XIdn
XL1p  sb     s      vdd_l  vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26                          $ as XIdp
XL2n  sf     sb     vss_l  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42                           $ as XIdn
XL2p  sf     sb     vdd_l  vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26                          $ as XIdp
XT2n  sf     hold   s      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42                           $ feedback gate, closed while held
XT2p  sf     sample s      vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26                          $ as XT2n
XO1n  byp_n  sb     vss_l  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42                           $ static drive of XMbn and XMh
XO1p  byp_n  sb     vdd_l  vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26                          $ twice the n width
XO2n  byp_p  byp_n  vss_l  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42                           $ static drive of XMbp
XO2p  byp_p  byp_n  vdd_l  vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26                          $ twice the n width

.ends maid_railsel
