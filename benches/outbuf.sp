outbuf: self-bias start-up and loop gain of maid_outbuf

* ============================================================================
* outbuf.sp  output stage self-bias settling and phase margin
* ============================================================================

* Self-biased, out sits mid-supply at the operating point, and so does the
* counting divider's clock; with the divider drawn and extracted, Newton's
* gmin and source stepping then failed at ff_cold and ngspice fell back to
* its transient solution. 1 Tohm from every node to ground (rshunt), far
* below any current of interest, lets the operating point converge.
.option rshunt=1e12

.param fin    = 2.4g
.param apk    = 0.15
.param vstart = {vdd}
.param iinj_b = 0
.param iinj_g = 0

* ----------------------------------------------------------------------------
* Supply and tank drive
* ----------------------------------------------------------------------------
* vstart holds the supply at vdd for the AC operating point and is then
* dropped to zero for the ramp.
Vdd    vdd   0    pwl(0 {vstart} 1u {vdd})
Vsp    sp    vdd  sin(0 {apk/2} {fin} 0 0 0)
Vsn    sn    vdd  sin(0 {apk/2} {fin} 0 0 180)
Rsp    sp    tp   50
Rsn    sn    tn   50

* ----------------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------------
* The divider counts (div_en high). The rail selector's latch is held open
* (en_i low), so the inner rails take the comparator's decision at this
* supply, the one that the IP latches when calibration starts.
Xdut   tp tn out byp_p byp_n vdd 0 vdd_l vss_l  maid_outbuf
Cout   out   0    10f
Xnext  out 0 0 vdd vdd next  sky130_fd_sc_hd__inv_4
Cnext  next  0    10f
Xdiv   out vdd div16 vdd_l vss_l  maid_tspc16
Xsup   0 vdd 0 byp_p byp_n vdd 0 vdd_l vss_l  maid_railsel
Xflop  div16 vdd vdd 0 0 vdd vdd q  sky130_fd_sc_hd__dfrtp_1

* ----------------------------------------------------------------------------
* Loop probes
* ----------------------------------------------------------------------------
* The loop is opened at the bias filter resistor, between the drains (bias)
* and the tail gates (tail_bias), from two current injections that leave
* every DC level where the closed loop puts it. The two-port reduction takes
* the resistor as the only path from bias to tail_bias and keeps the tail
* gates' loading on it.
Iprb   0     xdut.bias       dc 0 ac {iinj_b}
Iprg   0     xdut.tail_bias  dc 0 ac {iinj_g}

.control
set num_threads=1
option noinit

* ----------------------------------------------------------------------------
* Loop gain, no input signal
* ----------------------------------------------------------------------------
alterparam apk = 0
alterparam iinj_b = 1
reset
save v(xdut.bias) v(xdut.tail_bias)
ac dec 20 1meg 100g
let z11 = v(xdut.bias)
let z21 = v(xdut.tail_bias)
set plot_b = $curplot

alterparam iinj_b = 0
alterparam iinj_g = 1
reset
save v(xdut.bias) v(xdut.tail_bias)
ac dec 20 1meg 100g
let z12 = v(xdut.bias)
let z22 = v(xdut.tail_bias)
let z11 = {$plot_b}.z11
let z21 = {$plot_b}.z21
let freq = real(frequency)

* Return ratio across the resistor from the impedance matrix
let loop = z21*(z21 - z12)/(z11*z22 - z21*z21)
let gain = mag(loop)
let phase = 180*cph(loop)/pi

* Unity crossing, interpolated in log frequency
let npts = length(gain)
let cross = -1
let k = 1
while k lt npts
  if cross lt 0
    if gain[k-1] ge 1
      if gain[k] lt 1
        let cross = k
      end
    end
  end
  let k = k + 1
end
if cross lt 0
  let g0 = gain[0]
  echo "loop gain never reaches unity, lowest frequency gain $&g0"
  let pm = 180
else
  let x = (log(gain[cross-1]))/(log(gain[cross-1]) - log(gain[cross]))
  let ph = phase[cross-1] + x*(phase[cross] - phase[cross-1])
  let fu = freq[cross-1]*exp(x*log(freq[cross]/freq[cross-1]))
  let pm = 180 + ph
  let g0 = gain[0]
  echo "loop gain $&g0 at 1 MHz, unity at $&fu Hz"
end
set pm = "$&pm"

* ----------------------------------------------------------------------------
* Supply ramp, 0.15 V peak differential at 2.4 GHz
* ----------------------------------------------------------------------------
* 40 ps is ten steps a period of the drive. Against 20 ps it moves the
* settled tail bias by at most 0.014 % (tt, ss_cold) in 41 % fewer steps.
alterparam apk = 0.15
alterparam iinj_g = 0
alterparam vstart = 0
reset
save v(xdut.tail_bias)
tran 5p 1.2u 0 40p
linearize v(xdut.tail_bias)
let period = 1/2.4g
let ramp_end = 1u
let vb = v(xdut.tail_bias)
let times = time
let dt = times[1] - times[0]
let nper = floor(period/dt + 0.5)
let npts = length(vb)

* Period averages from the end of the ramp
let istart = floor(ramp_end/dt + 0.5)
let nwin = floor((npts - istart)/nper)
let last = istart + nwin*nper - 1
let vfinal = mean(vb[last - 20*nper + 1, last])
let settle = 0
let w = 0
while w lt nwin
  let a = istart + w*nper
  let avg = mean(vb[a, a + nper - 1])
  if abs(avg - vfinal) gt 0.02*abs(vfinal)
    let settle = (w + 1)*nper*dt
  end
  let w = w + 1
end
let settle_ns = settle*1e9
let first = mean(vb[istart, istart + nper - 1]) - vfinal
echo "tail_bias final $&vfinal V, first period after the ramp off by $&first V"

echo "settle_ns = $&settle_ns"
echo "pm_deg = $pm"
.endc

.end
