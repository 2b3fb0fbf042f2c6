* ============================================================================
* maid_ctlbuf.spice  buffers for the core's enable and bank code lines
* ============================================================================
* The core's control gates face the tank: the bank switches' gates sit over
* channels that carry the tank current, and the enable device over the
* tail. Driven straight from the pins, those gates put the tank's ripple on
* the lines, and a line held at vdd with ripple on it passes vdd. Each line
* therefore meets one small inverter, whose output never moves while the
* code holds, so nothing couples back onto the pin, and a second inverter
* on the inner rails of the output stage drives the core. Wherever the
* rails are engaged, the core's gates then rest inside the supply by the
* rails' drop, which exceeds the ripple. The code only changes between
* calibration steps, so speed costs nothing here.

.subckt maid_ctlbuf en b0 b1 b2 b3 en_i b0_i b1_i b2_i b3_i vdd_l vss_l vss

* ----------------------------------------------------------------------------
* Receivers
* ----------------------------------------------------------------------------
* Minimum devices: each pin sees a gate of about 2 fF.
XMr0n  b0_n  b0   vss_l vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on the pin
XMr0p  b0_n  b0   vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width, threshold near mid-rail
XMr1n  b1_n  b1   vss_l vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMr0n
XMr1p  b1_n  b1   vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XMr0p
XMr2n  b2_n  b2   vss_l vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMr0n
XMr2p  b2_n  b2   vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XMr0p
XMr3n  b3_n  b3   vss_l vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMr0n
XMr3p  b3_n  b3   vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XMr0p
XMren  en_n  en   vss_l vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMr0n
XMrep  en_n  en   vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XMr0p

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------
* The drivers of bits 2 and 3 and of en grow with the gates they charge
* (232 um and 448 um of bank switch, 192 um of enable device). At 2 um they
* took 30 ns to lift bit 3's switch at ss_cold, on the inner rails, and
* the tuning sweep's 11 ns steps read code 8 as code 1.
XMd0n  b0_i  b0_n vss_l vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ holds an open switch's gate low
XMd0p  b0_i  b0_n vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ holds a closed switch's gate high
XMd1n  b1_i  b1_n vss_l vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as XMd0n
XMd1p  b1_i  b1_n vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as XMd0p
XMd2n  b2_i  b2_n vss_l vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ holds an open switch's gate low
XMd2p  b2_i  b2_n vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ charges 232 um of switch gate
XMd3n  b3_i  b3_n vss_l vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ holds an open switch's gate low
XMd3p  b3_i  b3_n vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.6 ps=16.6 $ charges 448 um of switch gate
XMden  en_i  en_n vss_l vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ holds the enable device's gate low
XMdep  en_i  en_n vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.6 ps=16.6 $ charges 192 um of enable gate

.ends maid_ctlbuf
