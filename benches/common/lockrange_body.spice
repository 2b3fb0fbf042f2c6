* ============================================================================
* lockrange_body.spice  free-running code 8, then locked either side
* ============================================================================
* The including deck sets span (0 runs one locked run at the centre). The
* locked waveforms go to lock_lo.txt, lock_hi.txt or lock_mid.txt, and the
* input frequencies are printed for the post script. Figures pass between
* runs as control variables, because each run's vectors leave with its plot.
.include spice/maid_coil.spice
.include spice/maid.spice
.include benches/common/harness.spice
.include benches/common/code_static.spice

.param inj_on = 0
.param div_on = 0

vpar_span par_span 0 {span}

.control
set num_threads=1

* free-running from noise, injection gated off
noise v(tp,tn) inoise_ac lin 1 2.4e9 2.4e9
let noise_sd = inoise_spectrum / sqrt(2 * 9.97e-12)
set noise_text = "$&noise_sd"
alter vnoise_sd dc = $noise_text
save tp tn par_span
tran 2p 50n 0 4p
let tank = v(tp) - v(tn)
meas tran free_a when tank=0 td=30n rise=1
meas tran free_b when tank=0 td=30n rise=31
let f_free = 30 / (free_b - free_a)
let span_now = v(par_span)[0]
let f_free_ghz = f_free / 1e9
echo "f_free_ghz = $&f_free_ghz"
set f_free_text = "$&f_free"
set span_text = "$&span_now"

* locked runs
if $span_text > 0
  set sides = ( lo hi )
else
  set sides = ( mid )
end
foreach side $sides
  if $side eq lo
    let fin_now = 2 * $f_free_text * (1 - $span_text)
  end
  if $side eq hi
    let fin_now = 2 * $f_free_text * (1 + $span_text)
  end
  if $side eq mid
    let fin_now = 2 * $f_free_text
  end
  set fin_text = "$&fin_now"
  alterparam fin = $fin_text
  alterparam inj_on = 1
  reset
  alter vnoise_sd dc = $noise_text
  save out tp tn
  tran 2p 80n 0 4p
  echo "fin_$side = $fin_text"
  wrdata lock_$side.txt v(out)
  destroy all
end
.endc
