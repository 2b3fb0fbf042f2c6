maid_outbuf swing: output swing of the drawn output stage at the tank's frequencies

* ============================================================================
* maid_outbuf_swing.sp  swing at out from a tank-level sine
* ============================================================================
* signoff supplies maid_outbuf (extracted), and the divider and rail
* selector come from their schematics here, since signoff/maid_outbuf.toml
* lists maid_outbuf alone.
.include spice/maid_tspc16.spice
.include spice/maid_railsel.spice

* The output stage self-biases out to mid-supply at the operating point,
* and the divider clocked from out sits there too, so Newton's gmin and
* source stepping failed on the output stage's own deck at ff_cold and
* ngspice fell back to its transient solution. 1 Tohm from every node to
* ground (rshunt), far below any current of interest, lets the operating
* point converge.
.option rshunt=1e12

.param fin = 2.3g
.param apk = 0.35

* ----------------------------------------------------------------------------
* Supply and tank drive
* ----------------------------------------------------------------------------
* The tank's common mode is the supply (centre tap), and apk is the peak
* differential swing.
Vdd    vdd   0    {vdd}
Vsp    sp    vdd  sin(0 {apk/2} {fin} 0 0 0)
Vsn    sn    vdd  sin(0 {apk/2} {fin} 0 0 180)
Rsp    sp    tp   50
Rsn    sn    tn   50

* ----------------------------------------------------------------------------
* Device under test and its loads, as in maid
* ----------------------------------------------------------------------------
* out drives an inv_4, 10 fF and the divider's clock, which counts (div_en
* high), and carries the top level's two 5 fF wire estimates, to the pin
* and to the divider. The
* rail selector's latch is held open (en_i low), so the inner rails take
* the comparator's decision at this supply.
Xdut   tp tn out byp_p byp_n vdd 0 vdd_l vss_l  maid_outbuf
Cout   out   0    10f
Cwout  out   0    5f
Xnext  out 0 0 vdd vdd next  sky130_fd_sc_hd__inv_4
Cnext  next  0    10f
Cwclk  out   0    5f
Xdiv   out vdd div16 vdd_l vss_l  maid_tspc16
Cwdiv  div16 0    5f
Xsup   0 vdd 0 byp_p byp_n vdd 0 vdd_l vss_l  maid_railsel
Xflop  div16 vdd vdd 0 0 vdd vdd q  sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1

* Cases: tank frequency (Hz), peak differential swing (V)
set freqs = ( 2.0e9 2.3e9 2.3e9 2.6e9 2.6e9 )
set amps  = ( 0.2   0.35  0.6   0.35  0.6   )

* Each case runs 16 ns, which leaves the AC-coupled gates about seven of
* their 2.4 ns time constants to settle, and judges the last 16 periods.
* The figure is the smallest peak-to-trough swing of any one period of
* out, as a fraction of the supply.
let worst = 10
let k = 1
while k le $#freqs
  set f = $freqs[$&k]
  set a = $amps[$&k]
  alterparam fin = $f
  alterparam apk = $a
  reset
  save v(out) v(vdd)
  let tper = 1/$f
  let tend = 16n
  let tmax = tper/40
  tran $&tmax $&tend 0 $&tmax
  let vsup  = v(vdd)[0]
  let least = 10
  let p = 1
  while p le 16
    let t0 = tend - (17 - p)*tper
    let t1 = t0 + tper
    let top    = vecmax(v(out)*(time ge t0)*(time lt t1) - 10*((time lt t0) + (time ge t1)))
    let bottom = vecmin(v(out)*(time ge t0)*(time lt t1) + 10*((time lt t0) + (time ge t1)))
    let swing  = (top - bottom)/vsup
    if swing lt least
      let least = swing
    end
    let p = p + 1
  end
  echo "swing_case$&k = $&least"
  set least = "$&least"
  destroy all
  if $least lt worst
    let worst = $least
  end
  let k = k + 1
end

echo "swing_frac = $&worst"
.endc

.end
