* ============================================================================
* maid_coil.spice  lumped centre-tapped 2 nH tank coil
* ============================================================================
* Off-core coil, drawn outside the LC core and modelled lumped. The halves
* are 1/(1+k) nH with coupling k, so the differential inductance is 2 nH.
* Each half carries 1.508 ohm, so Q is 10 at 2.4 GHz and 27 C. The series
* resistance follows the top metal's temperature coefficients (the kit's
* met5 figures, tc1 3.5e-3 and tc2 -7.5e-7), so Q falls near 7.5 at 125 C
* and rises near 13 at -40 C. 40 fF per end stands for the coil's own
* capacitance to substrate. The dots
* of both halves face the same way round the turn, so differential current
* adds the mutual term.

.param coil_k     = 0.6
.param coil_half  = {1n/(1+coil_k)}
.param coil_rhalf = 1.508

* Tank trunk inside the drawn core, coil pin to the pair, on met5 and met4.
* A capacitance-only extraction cannot see it, so it is lumped here at its
* budget of 0.05 ohm a side at 125 C, with the top metal's coefficients.
.param trunk_r    = 0.037

.subckt maid_coil tp tn ct vss
Rtp   tp  lp  {trunk_r} tc1=3.5e-3 tc2=-7.5e-7
Lp    lp  mp  {coil_half}
Rp    mp  ct  {coil_rhalf} tc1=3.5e-3 tc2=-7.5e-7
Ln    mn  ln  {coil_half}
Rtn   ln  tn  {trunk_r} tc1=3.5e-3 tc2=-7.5e-7
Rn    mn  ct  {coil_rhalf} tc1=3.5e-3 tc2=-7.5e-7
Kpn   Lp  Ln  {coil_k}
Cp    tp  vss 40f
Cn    tn  vss 40f
.ends maid_coil
