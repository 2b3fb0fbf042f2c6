* ============================================================================
* maid.spice  maid analog top level, blocks, coil and wire loads
* ============================================================================
* The calibration logic is synthesised, so its outputs (code, inj_en,
* div_en) and its input (div16) are pins here. The tank nodes tp and tn are
* brought out as test points for the testbench's noise source and probes.
* The coil model comes from spice/maid_coil.spice, included by the deck.
* vdd_l and vss_l are the inner rails that the output stage makes inside
* the supply for every block with rail-to-rail nodes (spice/maid_outbuf.spice).
* xsup shorts them to the supply below about 1.76 V, a decision that it takes while
* the IP is idle and holds through calibration and lock
* (spice/maid_railsel.spice).

.subckt maid inp inn iref en b0 b1 b2 b3 inj_en div_en out div16 tp tn vdd vss

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xcoil  tp tn ct vss                         maid_coil
xctl   en b0 b1 b2 b3 en_i b0_i b1_i b2_i b3_i vdd_l vss_l vss  maid_ctlbuf
xcore  tp tn vinj iinj iref vbn en_i b0_i b1_i b2_i b3_i vdd vdd_l vss  maid_core
xinj   inp inn vinj iinj vbn inj_en vdd vss vdd_l vss_l  maid_injbuf
xsup   en_i div_en inj_en byp_p byp_n vdd vss vdd_l vss_l  maid_railsel
xout   tp tn out byp_p byp_n vdd vss vdd_l vss_l  maid_outbuf
xdiv   out div_en div16 vdd_l vss_l         maid_tspc16

* Centre-tap lead. Every other connection to the tank is AC-coupled, so
* this 0 V source carries the pair's drain current, which the benches read
* as the tail current without probing inside the drawn core.
vtap   vdd ct 0

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* The tank wiring lies inside the drawn core, so its load comes from the
* core's extraction. The nets below run outside the core; cw_clk is the
* wire from out to the divider's clock gate.
cw_vinj  vinj  vss  10f
cw_iinj  iinj  vss  10f
cw_vbn   vbn   vss  5f
cw_clk   out   vss  5f
cw_out   out   vss  5f
cw_div16 div16 vss  5f
.ends maid
