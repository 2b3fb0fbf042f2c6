* ============================================================================
* lockrange_body.spice  free-running code 8, then locked either side
* ============================================================================
* The including deck sets span (0 runs one locked run at the centre). The
* locked waveforms go to lock_lo, lock_hi or lock_mid, and the
* input frequencies are printed for the post script. Figures pass between
* runs as control variables, because each run's vectors leave with its plot.
.include spice/maid_coil.spice
.include spice/maid.spice
.include benches/common/harness.spice
.include benches/common/code_static.spice

.param inj_on     = 0
.param div_on     = 0
.param noise_from = 1
.param kick       = 100u

vpar_span par_span 0 {span}

.control
set num_threads=1
option klu

* free-running from the kick, injection gated off
* The kick's start settles by 18 ns, so 30 periods from there end before 34 ns.
save tp tn par_span
tran 2p 34n 0 5p
let tank = v(tp) - v(tn)
meas tran free_a when tank=0 td=18n rise=1
meas tran free_b when tank=0 td=18n rise=31
let f_free = 30 / (free_b - free_a)
let span_now = v(par_span)[0]
let f_free_ghz = f_free / 1e9
echo "f_free_ghz = $&f_free_ghz"
set f_free_text = "$&f_free"
set span_text = "$&span_now"

* locked runs, either side, or one at the centre when span is 0
* Each starts from the injection at t_inj and stops at 40 ns, the stop time
* that the post script checks.
* reset drops the solver option, so each run sets KLU again.

* lo side
if $span_text > 0
  let fin_lo = 2 * $f_free_text * (1 - $span_text)
  set fin_text = "$&fin_lo"
  alterparam fin = $fin_text
  alterparam inj_on = 1
  reset
  option klu
  save out tp tn
  tran 2p 40n 0 6p
  echo "fin_lo = $fin_text"
  wrdata lock_lo v(out)
  destroy all
end

* hi side
if $span_text > 0
  let fin_hi = 2 * $f_free_text * (1 + $span_text)
  set fin_text = "$&fin_hi"
  alterparam fin = $fin_text
  alterparam inj_on = 1
  reset
  option klu
  save out tp tn
  tran 2p 40n 0 6p
  echo "fin_hi = $fin_text"
  wrdata lock_hi v(out)
  destroy all
end

* mid side
if $span_text = 0
  let fin_mid = 2 * $f_free_text * (1)
  set fin_text = "$&fin_mid"
  alterparam fin = $fin_text
  alterparam inj_on = 1
  reset
  option klu
  save out tp tn
  tran 2p 40n 0 6p
  echo "fin_mid = $fin_text"
  wrdata lock_mid v(out)
  destroy all
end
.endc
