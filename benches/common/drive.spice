* ============================================================================
* drive.spice  control lines and VCO source of the testbenches
* ============================================================================
* Included by harness.spice and harness_quad.spice. phase_in is the input's
* phase in degrees at 2f.

.param phase_in = 0

* ----------------------------------------------------------------------------
* Control lines
* ----------------------------------------------------------------------------
* Each line is a source behind the output resistance of the kit cell that
* drives it on chip (buf_8 for en and the code lines, buf_2 for inj_en and
* div_en), in place of the cell itself. The resistances are small-signal
* values measured in ngspice at tt with the output at either rail, and every
* corner uses them. A line that switches keeps its source's edge and takes
* the resistance of the level it switches to.
*
* div_en starts low and rises in the first 100 ps when div_on is 1, so the
* operating point is taken with the divider parked, as the IP starts: with
* div_en high there, the divider's clock gate and stages sat at the
* self-biased out's mid-supply level, and the operating point failed gmin
* and source stepping and fell back to ngspice's transient solution (10
* CPU-minutes and more a run). t_div must be later than 100 ps.
.param r_buf8_up   = 522
.param r_buf8_down = 176
.param r_buf2_up   = 2110
.param r_buf2_down = 708

vs_en     s_en   0       pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
vs_inj    s_inj  0       pwl(0 0 {t_inj} 0 {t_inj + 100p} {vdd * inj_on})
vs_div    s_div  0       pwl(0 0 100p {vdd * div_on} {t_div} {vdd * div_on} {t_div + 100p} {vdd * div_on * (1 - div_parks)})
rdrv_en   s_en   en      {r_buf8_up}
rdrv_inj  s_inj  inj_en  {r_buf2_down + (r_buf2_up - r_buf2_down) * inj_on}
rdrv_div  s_div  div_en  {r_buf2_down + (r_buf2_up - r_buf2_down) * div_on * (1 - div_parks)}

* ----------------------------------------------------------------------------
* VCO through 100 ohm differential
* ----------------------------------------------------------------------------
vvco_p  vco_p  0 sin({vcm} {vamp/2} {fin} 0 0 {phase_in})
vvco_n  vco_n  0 sin({vcm} {vamp/2} {fin} 0 0 {phase_in + 180})
rvco_p  vco_p  inp 50
rvco_n  vco_n  inn 50
