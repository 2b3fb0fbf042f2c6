* ============================================================================
* maid_injbuf.spice  CML injection buffer with steered tail
* ============================================================================

.subckt maid_injbuf inp inn vinj iinj vbn inj_en vdd vss vdd_l vss_l

* ----------------------------------------------------------------------------
* Gate bias
* ----------------------------------------------------------------------------
* 16 uA chain, vbias near 0.79 vdd. vbias is set high because the tail
* mirror loses current below 0.5 V at ss_hot.
XRBT   vdd    vbias  vss sky130_fd_pr__res_high_po w=0.35 l=24
XRBB   vbias  vss    vss sky130_fd_pr__res_high_po w=0.35 l=90

* 0.8 pF holds the tap against kickback from the pair sources
XCBIAS vbias  vss    sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ----------------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------------
* 1 pF against about 50 fF of gate keeps 95% of the swing. The bottom plate
* sits on the input, whose 50 ohm source drives its substrate capacitance,
* so that only the top plate loads the gate.
XCINP  gp     inp    sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCINN  gn     inn    sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* 20 kohm with 1 pF puts the high-pass corner near 8 MHz
XRGP   vbias  gp     vss sky130_fd_pr__res_high_po w=0.35 l=20
XRGN   vbias  gn     vss sky130_fd_pr__res_high_po w=0.35 l=20

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* The swing at 5 GHz is set by node capacitance, so a larger resistor buys
* little and costs headroom at 1.62 V. About 540 ohm keeps the pair out of
* triode at the trough of its swing with slow devices at 125 C, where 630
* ohm lost 2% of the drive. Both outputs get the same load, because the
* injection tail gate loads iinj about as lightly as the mixer gate loads
* vinj, and equal poles keep the two phases 180 degrees apart.
XRLV   vdd    vinj   vss sky130_fd_pr__res_high_po w=1.5 l=1.3
XRLI   vdd    iinj   vss sky130_fd_pr__res_high_po w=1.5 l=1.3

* ----------------------------------------------------------------------------
* Injection pair
* ----------------------------------------------------------------------------
* lvt at minimum length switches most of the tail from 300 mV differential
* with the least capacitance. Four 8 um fingers, two drains shared. The
* drive peaks near 32 um with slow devices at 125 C: a wider pair loads
* the outputs more, a narrower one loses transconductance and tail headroom.
XM1    iinj   gp     sm   vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=4.64 as=9.28 pd=33.16 ps=66.32
XM2    vinj   gn     sm   vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=4.64 as=9.28 pd=33.16 ps=66.32

* Each output carries a source-drain-shorted device on the opposite gate.
* At 0.35 of the pair's width its overlaps cancel most of the pair's
* gate-drain coupling, which otherwise sets the gated-off feedthrough near
* -25 dB. A full-width device cancels more but costs 10% of the swing.
* Four 2.8 um fingers: every strip is the output's, so fine fingers leave
* the fewest end strips on it.
XMN1   iinj   gn     iinj vss sky130_fd_pr__nfet_01v8_lvt w=11.2 l=0.15 ad=2.03 as=2.03 pd=15.45 ps=15.45
XMN2   vinj   gp     vinj vss sky130_fd_pr__nfet_01v8_lvt w=11.2 l=0.15 ad=2.03 as=2.03 pd=15.45 ps=15.45

* ----------------------------------------------------------------------------
* Dummy pair
* ----------------------------------------------------------------------------
* The gates follow goff. Gated off, they sit at the rail and the pair
* carries the tail. Injecting, they sit at ground: a dummy held at a bias
* sat in triode with its source floating at the outputs, and loaded them by
* about 13 fF each with slow devices at 125 C. At a quarter of the pair's
* width its source sits where sm does under signal, which keeps the tail
* current, and with it the output DC level, the same in both states. Two
* fingers on a shared drain.
XM3    iinj   goff   sd   vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=1.0875 as=2.175 pd=8.08 ps=16.16
XM4    vinj   goff   sd   vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=1.0875 as=2.175 pd=8.08 ps=16.16

* ----------------------------------------------------------------------------
* Tail steering
* ----------------------------------------------------------------------------
* wide, because the tail mirror is in triode with slow devices at 125 C
* and every millivolt of drop costs tail current
XMSON  sm     gon    tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMSOFF sd     goff   tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=11.6 as=14.5 pd=82.32 ps=102.9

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
