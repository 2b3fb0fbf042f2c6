maid quadrature cores started in the wrong sequence, free-running at code 8
* ============================================================================
* qcore_sequence.sp  coupled cores turning to the right sequence
* ============================================================================
* signoff supplies maid_qcore (extracted). The top level and the undrawn
* blocks come from their schematics here. Injection stays off, and the two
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

.param vcm      = 0.9
.param t_en     = 0.5n
.param inj_on   = 0
.param div_on   = 0
.param code     = 8
.param f_free   = 2.4e9
.param kick     = 50m
.param t_kick_i = 1.5n
.param t_kick_q = {t_kick_i - 0.25 / f_free}

* ----------------------------------------------------------------------------
* Device and supplies
* ----------------------------------------------------------------------------
xdut    inp inn iref en b0 b1 b2 b3 inj_en div_en out_i out_q div16 tp_i tn_i tp_q tn_q vdd_ip 0 maid_quad
vdd     vdd    0    {vdd}
vdd_ip  vdd_ip 0    {vdd}
iref    vdd_ip iref 100u

* ----------------------------------------------------------------------------
* Control lines and input
* ----------------------------------------------------------------------------
* Sources behind the output resistance of the kit buffers that drive them
* (benches/common/harness.spice). The input is held at its common mode,
* because injection is gated off.
.param r_buf8_up   = 522
.param r_buf8_down = 176
.param r_buf2_up   = 2110
.param r_buf2_down = 708

vs_en     s_en   0       pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
vs_inj    s_inj  0       {vdd * inj_on}
vs_div    s_div  0       {vdd * div_on}
rdrv_en   s_en   en      {r_buf8_up}
rdrv_inj  s_inj  inj_en  {r_buf2_down + (r_buf2_up - r_buf2_down) * inj_on}
rdrv_div  s_div  div_en  {r_buf2_down + (r_buf2_up - r_buf2_down) * div_on}
vin_p     inp    0       {vcm}
vin_n     inn    0       {vcm}
.include benches/common/code_static.spice

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------
xload_i    out_i 0 0 vdd vdd out_ib sky130_fd_sc_hd__inv_4
xload_q    out_q 0 0 vdd vdd out_qb sky130_fd_sc_hd__inv_4
cload_i    out_i 0 10f
cload_q    out_q 0 10f
cload_div  div16 0 1.79f

* ----------------------------------------------------------------------------
* Start-up kicks
* ----------------------------------------------------------------------------
ikick_i   tp_i tn_i pulse(0 {kick} {t_kick_i} 10p 10p 20p)
ikick_q   tp_q tn_q pulse(0 {kick} {t_kick_q} 10p 10p 20p)

.control
set num_threads=1
option klu
save tp_i tn_i tp_q tn_q
tran 2p 60n 0 6p
wrdata tank_i v(tp_i) - v(tn_i)
wrdata tank_q v(tp_q) - v(tn_q)
.endc
.end
