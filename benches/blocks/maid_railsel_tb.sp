maid_railsel_tb: rising and falling thresholds of the rail selector

* ============================================================================
* maid_railsel_tb.sp  supply thresholds of the latched rail selector
* ============================================================================
* The latch is held open (en_i low), as it is when calibration starts. Each
* threshold is the supply at which the comparator's output crosses half the
* supply, swept at DC with byp_n held by a source in the state that the
* sweep starts from: high (rails shorted) for the rising threshold, low
* (rails engaged) for the falling one. ngspice's DC sweep in the
* compatibility mode that the benches run in does not follow a latching
* circuit from point to point, so the state is held rather than swept
* through.

Vsup   vsup  0     {vdd}
Ebyp   byp_n 0     vsup 0 1
Xsup   0 0 0 byp_p byp_n vsup 0 vdd_l vss_l               maid_railsel
Xout   vsup vsup out byp_p byp_n vsup 0 vdd_l vss_l   maid_outbuf

.control
set num_threads=1
dc vsup 1.5 2.1 0.001
meas dc rise_v when v(xsup.cmp)=v(vsup)/2 rise=1
alter ebyp gain=0
dc vsup 1.5 2.1 0.001
meas dc fall_v when v(xsup.cmp)=v(vsup)/2 rise=1
.endc

.end
