* ============================================================================
* harness_quad.spice  whole-circuit testbench around maid_quad
* ============================================================================
* Parameters as harness.spice, and for each tank a differential
* current kick (kick_i at t_kick_i, kick_q at t_kick_q, kick_width flat). Start-up noise,
* where a run wants it, is written into the deck as one seeded source a
* tank (noise_i, noise_q) scaled by vnoise_sd.

.param fin      = 4.8e9
.param vamp     = 0.3
.param vcm      = 0.9
.param t_en     = 0.5n
.param t_inj    = 2n
.param div_on   = 0
.param div_parks = 0
.param t_div    = 1
.param inj_on   = 1
.param kick_i   = 0
.param kick_q   = 0
.param t_kick_i = 0.5n
.param t_kick_q = 0.5n
.param kick_width = 80p

* ----------------------------------------------------------------------------
* Device and supplies
* ----------------------------------------------------------------------------
xdut    inp inn iref en b0 b1 b2 b3 inj_en div_en out_i out_q div16 tp_i tn_i tp_q tn_q vdd_ip 0 maid_quad
vdd     vdd    0    {vdd}
vdd_ip  vdd_ip 0    {vdd}
iref    vdd_ip iref 100u

.include drive.spice

* out_i and out_q self-bias to mid-supply at the operating point, with the
* divider on out_i; 1 Tohm from every node to ground (rshunt), as in
* benches/common/harness.spice, keeps the operating point from ngspice's
* transient fallback.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------
xload_i    out_i 0 0 vdd vdd out_ib sky130_fd_sc_hd__inv_4
xload_q    out_q 0 0 vdd vdd out_qb sky130_fd_sc_hd__inv_4
cload_i    out_i 0 10f
cload_q    out_q 0 10f
cload_div  div16 0 1.79f

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
vnoise_sd  noise_sd 0 dc 0
inoise_ac  tp_i tn_i dc 0 ac 1
ikick_i    tp_i tn_i pulse(0 {kick_i} {t_kick_i} 10p 10p {kick_width})
ikick_q    tp_q tn_q pulse(0 {kick_q} {t_kick_q} 10p 10p {kick_width})
