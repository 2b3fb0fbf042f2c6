maid start-up at one code, injection off, from en
* ============================================================================
* startup.sp  oscillator start-up and free-running frequency
* ============================================================================
.include spice/maid_coil.spice
.include spice/maid.spice
.include benches/common/harness.spice
.include benches/common/code_static.spice

.param t_en   = 5n
.param inj_on = 0
.param div_on = 1

.control
set num_threads=1

* start-up noise sized from the tank's input-referred noise
noise v(tp,tn) inoise_ac lin 1 2.4e9 2.4e9
let noise_density = inoise_spectrum
let noise_sd = noise_density / sqrt(2 * 39.97e-12)
echo "noise_density = $&noise_density"
alter vnoise_sd dc = $&noise_sd

save tp tn en div16
tran 2p 70n 0 4p
wrdata startup.txt v(tp)-v(tn) v(en) v(div16)
.endc
.end
