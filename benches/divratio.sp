maid divide-by-16 ratio at one code, injection off, from en
* ============================================================================
* divratio.sp  the divider's ratio in the whole circuit, from start-up
* ============================================================================
* The start-up deck's circuit and stimulus, stopped at 40 ns: en rises at
* 5 ns, the tank grows from its thermal noise and the output stage clocks
* the divider, and benches/divratio_post.py counts tank periods in each
* div16 period after 18 ns.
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
alter vnoise_sd dc = $&noise_sd

save tp tn div16
tran 2p 40n 0 4p
wrdata divratio.txt v(tp)-v(tn) v(div16)
.endc
.end
