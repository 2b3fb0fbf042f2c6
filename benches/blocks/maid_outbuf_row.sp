maid_outbuf row: self-bias loop of the drawn output stage

* ============================================================================
* maid_outbuf_row.sp  self-bias loop of the drawn output stage
* ============================================================================
* The measurement of benches/outbuf.sp. signoff supplies maid_outbuf
* (extracted), and the divider and rail selector come from their schematics
* here, since signoff/maid_outbuf.toml lists maid_outbuf alone. The row
* takes the phase margin alone, so the supply ramp is left out.
.include spice/maid_tspc16.spice
.include spice/maid_railsel.spice

* The output stage self-biases out to mid-supply at the operating point,
* and the divider clocked from out sits there too, so Newton's gmin and
* source stepping failed on the output stage's own deck at ff_cold and
* ngspice fell back to its transient solution. 1 Tohm from every node to
* ground (rshunt), far below any current of interest, lets the operating
* point converge.
.option rshunt=1e12

.param fin    = 2.4g
.param apk    = 0.15
.param iinj_b = 0
.param iinj_g = 0

* ----------------------------------------------------------------------------
* Supply and tank drive
* ----------------------------------------------------------------------------
Vdd    vdd   0    {vdd}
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

echo "pm_deg = $pm"
.endc

.end
