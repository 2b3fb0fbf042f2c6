maid_supmon_tb: knee of the supply monitor

* ============================================================================
* maid_supmon_tb.sp  supply at which the monitor engages the inner rails
* ============================================================================
* The supply is swept at DC with the oscillator off and the divider parked.
* The monitor takes its reference from the core's vbn, fed by the iref pin,
* and its drivers from the output stage's inner rails, as in the IP. The
* knee is the supply at which the comparator's output crosses 0.9 V; the
* rails' shorting devices switch within a few millivolts of it. Only the
* core's reference matters here, so its injection inputs sit at the supply.

.include spice/maid_coil.spice

Vsup   vsup  0     {vdd}
Iref   vsup  iref  100u
Xcoil  tp tn vsup 0                                            maid_coil
Xcore  tp tn vsup vsup iref vbn 0 0 0 0 0 vsup vdd_l 0         maid_core
Xsup   vbn 0 byp_p byp_n vsup 0 vdd_l vss_l                    maid_supmon
Xout   tp tn out clk byp_p byp_n vsup 0 vdd_l vss_l            maid_outbuf

.control
set num_threads=1
dc vsup 1.2 2.2 0.002
meas dc knee_v when v(xsup.cmp)=0.9 cross=1
echo "knee_v = $&knee_v"
.endc

.end
