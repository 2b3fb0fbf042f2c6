maid_quad phase under mismatch, code 8 locked at twice its own frequency
* ============================================================================
* quad_matching.sp  quadrature phase at code 8 under mismatch
* ============================================================================
.include spice/maid_coil.spice
.include spice/maid_quad.spice
.include benches/common/harness_quad.spice
.include benches/common/code_static.spice

.param inj_on = 0
.param div_on = 0
.param kick_i = 100u

.control
set num_threads=1
option klu

* free-running from tank I's kick, injection gated off
save tp_i tn_i
tran 2p 34n 0 5p
let tank = v(tp_i) - v(tn_i)
meas tran free_a when tank=0 td=18n rise=1
meas tran free_b when tank=0 td=18n rise=31
let f_free = 30 / (free_b - free_a)
let f_free_ghz = f_free / 1e9
echo "f_free_ghz = $&f_free_ghz"
set f_free_text = "$&f_free"
destroy all

* locked at twice the free-running frequency, from the injection at t_inj
let fin_mid = 2 * $f_free_text
set fin_text = "$&fin_mid"
alterparam fin = $fin_text
alterparam inj_on = 1
reset
option klu
save out_i out_q
tran 2p 40n 0 6p
echo "fin_mid = $fin_text"
wrdata lock_i v(out_i)
wrdata lock_q v(out_q)
.endc
.end
