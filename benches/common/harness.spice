* ============================================================================
* harness.spice  whole-circuit testbench around maid
* ============================================================================
* The bank code lines s_b0 to s_b3 come from code_static.spice or from the
* deck. Parameters set by the including deck (defaults below):
*   fin         VCO frequency (Hz), vamp its peak differential EMF (V)
*   t_en        oscillator enable edge, t_inj injection enable edge (s)
*   div_on      1 keeps the divide-by-16 running, 0 parks it
*   div_parks   1 parks a running divide-by-16 at t_div (s)
*   inj_on      1 enables injection at t_inj, 0 keeps it gated off
*   t_noise     step of the start-up noise (s)
*   noise_from  start of the start-up noise (s), past the stop to leave it out
*   kick        peak of a 100 ps differential current kick at t_en (A)

.param fin        = 4.8e9
.param vamp       = 0.3
.param vcm        = 0.9
.param t_en       = 0.5n
.param t_inj      = 2n
.param div_on     = 0
.param div_parks  = 0
.param t_div      = 1
.param inj_on     = 1
.param t_noise    = 39.97p
.param noise_from = 0
.param kick       = 0

* ----------------------------------------------------------------------------
* Device and supplies
* ----------------------------------------------------------------------------
* The IP has a supply of its own (vdd_ip), so its power excludes the bench's
* loads. iref is drawn from it because the IP's budget counts it.
xdut    inp inn iref en b0 b1 b2 b3 inj_en div_en out div16 tp tn vdd_ip 0 maid
vdd     vdd    0    {vdd}
vdd_ip  vdd_ip 0    {vdd}
iref    vdd_ip iref 100u

.include drive.spice

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* Newton may take up to 1000 iterations a step (itl1, 100 by default). At
* ff_cold the operating point failed gmin and source stepping with 100 and
* fell back to ngspice's transient solution, 168 CPU-seconds of a start-up
* run at code 0; with 1000 true gmin stepping converges in 4.5 s. The
* tolerances are unchanged, and no row's worst figure moved
* (CI run at commit af545e2).
.option itl1=1000
* The output stage self-biases out to mid-supply at the operating point, and
* the divider clocked from out sits there too; on the output stage's own
* decks that made gmin and source stepping fail at ff_cold. 1 Tohm from
* every node to ground (rshunt), far below any current of interest, keeps
* the operating point from that fallback here too.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------
* div16 sees the CLK pin capacitance of a dfrtp_1 (kit Liberty, tt) rather
* than the flop, because the flop's state is never read.
xload_out  out   0 0 vdd vdd out_b  sky130_fd_sc_hd__inv_4
cload_out  out   0 10f
cload_div  div16 0 1.79f

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* A seeded Gaussian current with a flat density up to 1/(2 t_noise). The
* control block sets its size from the tank's input-referred .noise, so
* i_sd = i_n / sqrt(2 t_noise), through vnoise_sd. The step is 39.97 ps, not
* 40 ps, because noise breakpoints that land on the sources' own breakpoints
* stop the transient with 'timestep too small'. Its band of 12.5 GHz is
* over four times the tank's frequency. Every noise step is a breakpoint
* that cuts the time step, so runs that need no noise start it after their
* stop (noise_from) and start from the kick or the injection.
vnoise     noise_u  0 dc 0 trrandom(2 {t_noise} {noise_from} 1 0)
vnoise_sd  noise_sd 0 dc 0
bnoise     tp tn i = v(noise_u) * v(noise_sd)
inoise_ac  tp tn dc 0 ac 1
ikick      tp tn pulse(0 {kick} {t_en} 20p 20p 100p)
