maid_railsel_ripple_tb: inner rails under supply ripple, idle and held

* ============================================================================
* maid_railsel_ripple_tb.sp  rail state under ripple across both thresholds
* ============================================================================
* The supply sits between the two thresholds with 40 mV of 250 kHz ripple,
* so it crosses both. While idle the rails follow it. From 8 us inj_en is
* high, as in lock, and the latch must hold them. The state is read as
* byp_n over the supply, near 1 with the rails shorted and near 0 with them
* engaged.

.param vmid = 1.755
Vsup   vsup   0    sin({vmid} 40m 250k)
Ven    en_i   0    {vdd}
Vdiv   div_en 0    0
Vinj   inj_en 0    pwl(0 0 8u 0 8.0001u {vdd})
Xsup   en_i div_en inj_en byp_p byp_n vsup 0 vdd_l vss_l   maid_railsel
Xout   vsup vsup out byp_p byp_n vsup 0 vdd_l vss_l    maid_outbuf

.control
set num_threads=1
tran 5n 16u 0 20n
let state = v(byp_n)/v(vsup)
meas tran idle_high max state from=0.5u to=8u
meas tran idle_low  min state from=0.5u to=8u
meas tran held_high max state from=8.2u to=16u
meas tran held_low  min state from=8.2u to=16u
let idle_swing = idle_high - idle_low
let held_swing = held_high - held_low
echo "idle_swing = $&idle_swing"
echo "held_swing = $&held_swing"
.endc

.end
