* ============================================================================
* maid_bank.spice  4-bit binary MIM tuning bank
* ============================================================================
* A set bit closes its switch and pulls both switch nodes to vss. A clear
* bit opens the switch and lets a res_high_po divider lift both nodes near
* 1.0 V, so the junctions stay reverse-biased, the switch stays off under
* the tank swing and no gate to drain difference reaches 1.98 V at ff_cold.
* The divider draws current only while its bit is clear. Its feed XMp takes
* the inner rail vdd_l of the output stage: with the bit set, the feed's
* drain rests at ground with the tank's ripple on it, and a feed on vdd would
* see more than 1.98 V from drain to source at the fast corners.
*
* The MIM capacitors and switches scale by 1, 2, 4 and 8, and the MIM side is
* the LSB side times the square root of the weight, except that bits 0, 1
* and 2 are 14, 8 and 3 % larger in area. On the extracted core the small
* bits lose more of their step to the fixed wiring at their switch nodes,
* and at binary sizes the steps from code 3 to 4 and 7 to 8 were twice
* their neighbours'. The on Q of each unit is
* at least 48 at tt and 28 at ss_hot, both at 2.4 GHz.

.subckt maid_bank tp tn b0 b1 b2 b3 vdd vdd_l vss

* ----------------------------------------------------------------------------
* Bit 0, weight 1
* ----------------------------------------------------------------------------
XC0p   tp   a0   sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62  $ 1 x LSB step at tt
XC0n   tn   c0   sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62  $ matches XC0p
XM0s   a0   b0   c0   vss  sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=4 ad=9.6 as=9.6 pd=64 ps=64  $ scaled with XC0p, on Q above 28 at ss_hot
XM0a   a0   b0   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DC pull-down only
XM0c   c0   b0   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DC pull-down only
XM0p   h0   b0   vdd_l vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ feeds both divider legs from vdd_l, 17 uA
XR0ua  h0   a0   vss  sky130_fd_pr__res_high_po w=0.35 l=75  $ upper leg, 1.0 V at 1.8 V
XR0uc  h0   c0   vss  sky130_fd_pr__res_high_po w=0.35 l=75  $ upper leg, 1.0 V at 1.8 V
XR0da  a0   vss  vss  sky130_fd_pr__res_high_po w=0.35 l=108  $ lower leg, about 100 kohm
XR0dc  c0   vss  vss  sky130_fd_pr__res_high_po w=0.35 l=108  $ lower leg, about 100 kohm

* ----------------------------------------------------------------------------
* Bit 1, weight 2
* ----------------------------------------------------------------------------
XC1p   tp   a1   sky130_fd_pr__cap_mim_m3_1 w=13.28 l=13.28  $ 2 x LSB step at tt
XC1n   tn   c1   sky130_fd_pr__cap_mim_m3_1 w=13.28 l=13.28  $ matches XC1p
XM1s   a1   b1   c1   vss  sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=8 ad=18 as=18 pd=120 ps=120  $ scaled with XC1p, on Q above 28 at ss_hot
XM1a   a1   b1   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DC pull-down only
XM1c   c1   b1   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DC pull-down only
XM1p   h1   b1   vdd_l vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ feeds both divider legs from vdd_l, 17 uA
XR1ua  h1   a1   vss  sky130_fd_pr__res_high_po w=0.35 l=75  $ upper leg, 1.0 V at 1.8 V
XR1uc  h1   c1   vss  sky130_fd_pr__res_high_po w=0.35 l=75  $ upper leg, 1.0 V at 1.8 V
XR1da  a1   vss  vss  sky130_fd_pr__res_high_po w=0.35 l=108  $ lower leg, about 100 kohm
XR1dc  c1   vss  vss  sky130_fd_pr__res_high_po w=0.35 l=108  $ lower leg, about 100 kohm

* ----------------------------------------------------------------------------
* Bit 2, weight 4
* ----------------------------------------------------------------------------
XC2p   tp   a2   sky130_fd_pr__cap_mim_m3_1 w=18.34 l=18.34  $ 4 x LSB step at tt
XC2n   tn   c2   sky130_fd_pr__cap_mim_m3_1 w=18.34 l=18.34  $ matches XC2p
XM2s   a2   b2   c2   vss  sky130_fd_pr__nfet_01v8 w=232 l=0.15 nf=16 ad=34.8 as=34.8 pd=232 ps=232  $ scaled with XC2p, on Q above 28 at ss_hot
XM2a   a2   b2   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DC pull-down only
XM2c   c2   b2   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DC pull-down only
XM2p   h2   b2   vdd_l vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ feeds both divider legs from vdd_l, 17 uA
XR2ua  h2   a2   vss  sky130_fd_pr__res_high_po w=0.35 l=75  $ upper leg, 1.0 V at 1.8 V
XR2uc  h2   c2   vss  sky130_fd_pr__res_high_po w=0.35 l=75  $ upper leg, 1.0 V at 1.8 V
XR2da  a2   vss  vss  sky130_fd_pr__res_high_po w=0.35 l=108  $ lower leg, about 100 kohm
XR2dc  c2   vss  vss  sky130_fd_pr__res_high_po w=0.35 l=108  $ lower leg, about 100 kohm

* ----------------------------------------------------------------------------
* Bit 3, weight 8
* ----------------------------------------------------------------------------
XC3p   tp   a3   sky130_fd_pr__cap_mim_m3_1 w=25.51 l=25.51  $ 8 x LSB step at tt
XC3n   tn   c3   sky130_fd_pr__cap_mim_m3_1 w=25.51 l=25.51  $ matches XC3p
XM3s   a3   b3   c3   vss  sky130_fd_pr__nfet_01v8 w=448 l=0.15 nf=32 ad=67.2 as=67.2 pd=448 ps=448  $ 8 x 56 um, on Q above 28 at ss_hot
XM3a   a3   b3   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DC pull-down only
XM3c   c3   b3   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DC pull-down only
XM3p   h3   b3   vdd_l vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ feeds both divider legs from vdd_l, 17 uA
XR3ua  h3   a3   vss  sky130_fd_pr__res_high_po w=0.35 l=75  $ upper leg, 1.0 V at 1.8 V
XR3uc  h3   c3   vss  sky130_fd_pr__res_high_po w=0.35 l=75  $ upper leg, 1.0 V at 1.8 V
XR3da  a3   vss  vss  sky130_fd_pr__res_high_po w=0.35 l=108  $ lower leg, about 100 kohm
XR3dc  c3   vss  vss  sky130_fd_pr__res_high_po w=0.35 l=108  $ lower leg, about 100 kohm

.ends maid_bank
