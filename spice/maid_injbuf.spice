* ============================================================================
* maid_injbuf.spice  CML injection buffer with steered tail
* ============================================================================

.subckt maid_injbuf inp inn vinj iinj vbn inj_en vdd vss vdd_l vss_l

* ----------------------------------------------------------------------------
* Gate bias
* ----------------------------------------------------------------------------
* 16 uA chain, vbias near 0.78 vdd and vbiasd 0.08 vdd above it. vbias is
* set high because the tail mirror loses current below 0.5 V at ss_hot.
XRBT   vdd    vbiasd vss sky130_fd_pr__res_high_po w=0.35 l=16
XRBM   vbiasd vbias  vss sky130_fd_pr__res_high_po w=0.35 l=8
XRBB   vbias  vss    vss sky130_fd_pr__res_high_po w=0.35 l=90

* 0.8 pF and 0.2 pF hold the taps against kickback from the pair sources
XCBIAS vbias  vss    sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCBD   vbiasd vss    sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ----------------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------------
* 1 pF against about 50 fF of gate keeps 95% of the swing
XCINP  inp    gp     sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCINN  inn    gn     sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* 20 kohm with 1 pF puts the high-pass corner near 8 MHz
XRGP   vbias  gp     vss sky130_fd_pr__res_high_po w=0.35 l=20
XRGN   vbias  gn     vss sky130_fd_pr__res_high_po w=0.35 l=20

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* The swing at 5 GHz is set by node capacitance, so a larger resistor buys
* little and costs headroom at 1.62 V. Both outputs get about 600 ohm,
* because the injection tail gate loads iinj about as lightly as the mixer
* gate loads vinj, and equal poles keep the two phases 180 degrees apart.
XRLV   vdd    vinj   vss sky130_fd_pr__res_high_po w=1.5 l=1.7
XRLI   vdd    iinj   vss sky130_fd_pr__res_high_po w=1.5 l=1.7

* ----------------------------------------------------------------------------
* Injection pair
* ----------------------------------------------------------------------------
* lvt at minimum length switches most of the tail from 300 mV differential
* with the least capacitance. Two 19 um fingers on a shared drain.
XM1    iinj   gp     sm   vss sky130_fd_pr__nfet_01v8_lvt w=38 l=0.15 ad=5.51 as=11.02 pd=38.58 ps=77.16
XM2    vinj   gn     sm   vss sky130_fd_pr__nfet_01v8_lvt w=38 l=0.15 ad=5.51 as=11.02 pd=38.58 ps=77.16

* Each output carries a source-drain-shorted device on the opposite gate.
* At 0.35 of the pair's width its overlaps cancel most of the pair's
* gate-drain coupling, which otherwise sets the gated-off feedthrough near
* -25 dB. A full-width device cancels more but costs 10% of the swing.
XMN1   iinj   gn     iinj vss sky130_fd_pr__nfet_01v8_lvt w=13.3 l=0.15 ad=1.929 as=1.929 pd=14.3 ps=14.3
XMN2   vinj   gp     vinj vss sky130_fd_pr__nfet_01v8_lvt w=13.3 l=0.15 ad=1.929 as=1.929 pd=14.3 ps=14.3

* ----------------------------------------------------------------------------
* Dummy pair
* ----------------------------------------------------------------------------
* Narrower than the pair to spare output capacitance. vbiasd lifts its
* gates so that sd sits near where sm does under signal, which keeps the
* tail current, and with it the output DC level, the same in both states.
XM3    iinj   vbiasd sd   vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=4.35 pd=15.58 ps=30.58
XM4    vinj   vbiasd sd   vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=4.35 pd=15.58 ps=30.58

* ----------------------------------------------------------------------------
* Tail steering
* ----------------------------------------------------------------------------
* wide, because the tail mirror has no headroom to spare (about 50 mV drop)
XMSON  sm     gon    tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=5.8 as=11.6 pd=41 ps=80.58
XMSOFF sd     goff   tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=5.8 as=11.6 pd=41 ps=80.58

* Each switch gate rises fast through a 4 um pfet and falls slowly through
* a minimum nfet, so both switches overlap at either edge. A gap with both
* off starves the tail and lifts the outputs by up to 0.6 V for a few
* hundred picoseconds. Overlap is harmless because both pairs put half the
* tail on each load. The enable gates run on the output stage's inner rails
* (vdd_l, vss_l): the switch gates rest at a rail with the tail's ripple on
* them, and enb's edge overshoots its rail, both by less than the inner
* rails' drop.
XMGOP  goff   inj_en vdd_l  vdd_l sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMGON  goff   inj_en vss_l  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGNP  gon    enb    vdd_l  vdd_l sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMGNN  gon    enb    vss_l  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enb only drives the small gates above, with a strong fall for a quick gon
XMENP  enb    inj_en vdd_l  vdd_l sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMENN  enb    inj_en vss_l  vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Tail mirror
* ----------------------------------------------------------------------------
* 21 units of the reference device at 100 uA each, 2.1 mA. With the core's
* tail at 3.2 mA nominal, 2.0 mA lost the lock range at code 8 on its high
* side with slow devices at 125 C, 1.62 V and low passives; the core now
* runs 3.0 mA, and 2.1 mA keeps the ratio of injection to tail current.
XMT1   tail   vbn    vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMT2   tail   vbn    vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMT3   tail   vbn    vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMT4   tail   vbn    vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMT5   tail   vbn    vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMT6   tail   vbn    vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMT7   tail   vbn    vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMT8   tail   vbn    vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMT9   tail   vbn    vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMT10  tail   vbn    vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMT11  tail   vbn    vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMT12  tail   vbn    vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMT13  tail   vbn    vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMT14  tail   vbn    vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMT15  tail   vbn    vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMT16  tail   vbn    vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMT17  tail   vbn    vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMT18  tail   vbn    vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMT19  tail   vbn    vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMT20  tail   vbn    vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMT21  tail   vbn    vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends maid_injbuf
