* ============================================================================
* maid_supmon.spice  supply monitor that engages the inner rails
* ============================================================================
* The output stage's inner rails (spice/maid_outbuf.spice) keep every MOS
* within 1.98 V at the top of the supply range, but their drop of 60 to
* 80 mV a side costs the output stage its margin at 1.62 V and -40 C: with
* them, the model bench's far-detuned runs lost output edges there. This
* monitor compares half the supply with the drop of one 100 uA unit of the
* reference mirror across a res_high_po resistor, and shorts the rails'
* resistors (byp_p low, byp_n high) while the supply is below that knee.
* The knee is 1.58 V at tt. It follows the resistor's corner, which the
* sign-off corners pair with the process: 1.74 to 1.88 V with slow devices
* and high passives, where the rails stay shorted at 1.62 V, and 1.33 to
* 1.44 V with fast devices and low passives, where they engage at 1.98 V
* (make knee, which also covers the crossings).

.subckt maid_supmon vbn div_en byp_p byp_n vdd vss vdd_l vss_l

* ----------------------------------------------------------------------------
* Half the supply and the reference drop
* ----------------------------------------------------------------------------
XRd1  vdd    vhalf  vss sky130_fd_pr__res_high_po w=0.35 l=108                 $ 100 kohm, 9 uA at 1.8 V
XRd2  vhalf  vss    vss sky130_fd_pr__res_high_po w=0.35 l=108                 $ as XRd1, vhalf is half the supply
XRr   vdd    vref   vss sky130_fd_pr__res_high_po w=1    l=23.4                $ 7.9 kohm: 0.79 V at 100 uA, knee 1.58 V at tt
XMs   vref   vbn    vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ one unit of the reference mirror, as the buffer's tail units, so the current holds 100 uA at every corner

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
* vref above vhalf means a supply above the knee. The pair sits near half
* the supply, where low-threshold devices leave their resistor tail its
* headroom at 1.62 V.
XRt   tail   vss    vss sky130_fd_pr__res_high_po w=0.35 l=40                  $ 37 kohm tail, about 10 uA
XM1   m1     vref   tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long enough to match XM2
XM2   cmp    vhalf  tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XM1
XM3   m1     m1     vdd  vdd sky130_fd_pr__pfet_01v8     w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror load
XM4   cmp    m1     vdd  vdd sky130_fd_pr__pfet_01v8     w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XM3; cmp is high above the knee

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------
* The rails are shorted below the knee and also while div_en is high, so
* that the divider counts with the whole supply wherever the knee falls
* (it falls below 1.62 V with slow devices and low passives). The limit
* binds the locked state, with the divider parked. The gates sit on the
* inner rails: the last two drive the shorting devices' gates, which take
* the rails' ripple, so above the knee and with div_en low byp_p rests at
* vdd_l and byp_n at vss_l, both inside the supply. On the supply, the
* first inverter's output took that ripple through the next gate and
* passed ground by 0.8 mV at ff_cold.
XI1n  cmp_n  cmp    vss_l vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, static
XI1p  cmp_n  cmp    vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ twice the n width
XN1n  byp_p  cmp_n  vss_l vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ NOR of the low supply and div_en
XN2n  byp_p  div_en vss_l vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as XN1n
XN1p  nor_m  cmp_n  vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ twice XI1p, two in series
XN2p  byp_p  div_en nor_m vdd_l sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ as XN1p
XI3n  byp_n  byp_p  vss_l vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as XI1n
XI3p  byp_n  byp_p  vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as XI1p

.ends maid_supmon
