* ============================================================================
* harness.spice  whole-circuit testbench around maid
* ============================================================================
* The bank code lines s_b0 to s_b3 come from code_static.spice or from the
* deck. Parameters set by the including deck (defaults below):
*   fin      VCO frequency (Hz), vamp its peak differential EMF (V)
*   t_en     oscillator enable edge, t_inj injection enable edge (s)
*   div_on   1 keeps the divide-by-16 running, 0 parks it
*   inj_on   1 enables injection at t_inj, 0 keeps it gated off
*   t_noise  step of the start-up noise (s)

.param fin     = 4.8e9
.param vamp    = 0.3
.param vcm     = 0.9
.param t_en    = 0.5n
.param t_inj   = 10n
.param div_on  = 0
.param inj_on  = 1
.param t_noise = 9.97p

* ----------------------------------------------------------------------------
* Device and supplies
* ----------------------------------------------------------------------------
* The IP has a supply of its own (vdd_ip), so its power excludes the bench's
* buffers and loads. iref is drawn from it because the IP's budget counts it.
xdut    inp inn iref en b0 b1 b2 b3 inj_en div_en out div16 tp tn vdd_ip 0 maid
vdd     vdd    0    {vdd}
vdd_ip  vdd_ip 0    {vdd}
iref    vdd_ip iref 100u

* ----------------------------------------------------------------------------
* Control lines through kit buffers
* ----------------------------------------------------------------------------
* The enable switch and the bank's largest switch present up to 1 pF, so en
* and the code lines come through buf_8 cells. With buf_2 the bank's MSB
* took several nanoseconds to switch at ss_cold.
vs_en   s_en   0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
vs_inj  s_inj  0 pwl(0 0 {t_inj} 0 {t_inj + 100p} {vdd * inj_on})
vs_div  s_div  0 {vdd * div_on}
xbuf_en   s_en   0 0 vdd vdd en      sky130_fd_sc_hd__buf_8
xbuf_inj  s_inj  0 0 vdd vdd inj_en  sky130_fd_sc_hd__buf_2
xbuf_div  s_div  0 0 vdd vdd div_en  sky130_fd_sc_hd__buf_2
xbuf_b0   s_b0   0 0 vdd vdd b0      sky130_fd_sc_hd__buf_8
xbuf_b1   s_b1   0 0 vdd vdd b1      sky130_fd_sc_hd__buf_8
xbuf_b2   s_b2   0 0 vdd vdd b2      sky130_fd_sc_hd__buf_8
xbuf_b3   s_b3   0 0 vdd vdd b3      sky130_fd_sc_hd__buf_8

* ----------------------------------------------------------------------------
* VCO through 100 ohm differential
* ----------------------------------------------------------------------------
vvco_p  vco_p  0 sin({vcm} {vamp/2} {fin} 0 0 0)
vvco_n  vco_n  0 sin({vcm} {vamp/2} {fin} 0 0 180)
rvco_p  vco_p  inp 50
rvco_n  vco_n  inn 50

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------
xload_out  out   0 0 vdd vdd out_b  sky130_fd_sc_hd__inv_4
cload_out  out   0 10f
xload_div  div16 0 vdd 0 0 vdd vdd q_div sky130_fd_sc_hd__dfrtp_1

* ----------------------------------------------------------------------------
* Start-up noise across the tank
* ----------------------------------------------------------------------------
* A seeded Gaussian current with a flat density up to 1/(2 t_noise). The
* control block sets its size from the tank's input-referred .noise, so
* i_sd = i_n / sqrt(2 t_noise), through vnoise_sd. The step is 9.97 ps, not
* 10 ps, because noise breakpoints that land on the sources' own breakpoints
* stop the transient with 'timestep too small'.
vnoise     noise_u  0 dc 0 trrandom(2 {t_noise} 0 1 0)
vnoise_sd  noise_sd 0 dc 0
bnoise     tp tn i = v(noise_u) * v(noise_sd)
inoise_ac  tp tn dc 0 ac 1
