maid quadrature cores started in the wrong sequence, free-running at code 8
* ============================================================================
* qcore_sequence.sp  coupled cores turning to the right sequence
* ============================================================================
* signoff supplies maid_qcore (extracted). The top level and the undrawn
* blocks come from their schematics here, and the input is held at its
* common mode. Injection stays off, and the two
* tanks are started by differential current kicks, core Q's a quarter
* period ahead of core I's, so out_q leads at first. The coupling must turn
* the pair round to out_q lagging. The tank waveforms go to tank_i and
* tank_q for the post script.
.include spice/maid_coil.spice
.include spice/maid_ctlbuf.spice
.include spice/maid_injbuf.spice
.include spice/maid_outbuf.spice
.include spice/maid_railsel.spice
.include spice/maid_tspc16.spice
.include spice/maid_quad.spice

.include benches/common/harness_quad.spice
.include benches/common/code_static.spice

* Kicks of 40 ps, so that a quarter period apart they stay distinct
.param vamp       = 0
.param inj_on     = 0
.param div_on     = 0
.param code       = 8
.param f_free     = 2.4e9
.param kick_i     = 50m
.param kick_q     = 50m
.param kick_width = 20p
.param t_kick_i   = 1.5n
.param t_kick_q   = {t_kick_i - 0.25 / f_free}

.control
set num_threads=1
option klu
save tp_i tn_i tp_q tn_q
tran 2p 60n 0 6p
wrdata tank_i v(tp_i) - v(tn_i)
wrdata tank_q v(tp_q) - v(tn_q)
.endc
.end
