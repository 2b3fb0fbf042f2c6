* ============================================================================
* maid_quad.spice  quadrature top level, two coupled cores
* ============================================================================
* Core Q's injection buffer takes inp and inn swapped, so its injection is
* 180 degrees from core I's at 2f and it locks 90 degrees from core I at f.
* The coupling pairs set the sign, out_q lagging out_i (spice/maid_qcore.spice).
* One set of control-line buffers drives both banks with one code, and the
* divide-by-16 counts core I. The two output stages share the inner rails
* and the rail selector.

.subckt maid_quad inp inn iref en b0 b1 b2 b3 inj_en div_en out_i out_q div16 tp_i tn_i tp_q tn_q vdd vss

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xcoil_i tp_i tn_i ct_i vss                    maid_coil
xcoil_q tp_q tn_q ct_q vss                    maid_coil
xctl    en b0 b1 b2 b3 en_i b0_i b1_i b2_i b3_i vdd_l vss_l vss  maid_ctlbuf
xcore_i tp_i tn_i tp_q tn_q vinj_i iinj_i iref iref_q vbn_i en_i b0_i b1_i b2_i b3_i vdd vdd_l vss  maid_qcore
xcore_q tp_q tn_q tn_i tp_i vinj_q iinj_q iref_q vdd vbn_q en_i b0_i b1_i b2_i b3_i vdd vdd_l vss  maid_qcore
xinj_i  inp inn vinj_i iinj_i vbn_i inj_en vdd vss vdd_l vss_l  maid_injbuf
xinj_q  inn inp vinj_q iinj_q vbn_q inj_en vdd vss vdd_l vss_l  maid_injbuf
xsup    en_i div_en inj_en byp_p byp_n vdd vss vdd_l vss_l       maid_railsel
xout_i  tp_i tn_i out_i byp_p byp_n vdd vss vdd_l vss_l         maid_outbuf
xout_q  tp_q tn_q out_q byp_p byp_n vdd vss vdd_l vss_l         maid_outbuf
xdiv    out_i div_en div16 vdd_l vss_l          maid_tspc16

* Centre-tap leads, which the benches read as each core's tail current
vtap_i  vdd ct_i 0
vtap_q  vdd ct_q 0

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* The cores sit side by side, and each tank net runs about 150 um on met4
* to the other core's coupling gates, near 0.13 fF/um. The four are equal so
* that neither core nor either side is detuned against the other. out_i
* runs to the divider's clock gate (2.54 um of gate, 2.4 fF parked, from
* the divider's netlist at tt and ss_hot) on a 5 fF wire, and out_q carries
* a dummy as large as both, so the two output stages see the same load.
* Core Q's reference copy is unused, with its drain on vdd.
cw_tp_i  tp_i  vss  20f
cw_tn_i  tn_i  vss  20f
cw_tp_q  tp_q  vss  20f
cw_tn_q  tn_q  vss  20f
cw_vinj_i vinj_i vss 10f
cw_vinj_q vinj_q vss 10f
cw_iinj_i iinj_i vss 10f
cw_iinj_q iinj_q vss 10f
cw_vbn_i vbn_i vss  5f
cw_vbn_q vbn_q vss  5f
cw_iref_q iref_q vss 5f
cw_clk_i out_i vss  5f
cw_clk_q out_q vss  7.4f
cw_out_i out_i vss  5f
cw_out_q out_q vss  5f
cw_div16 div16 vss  5f
.ends maid_quad
