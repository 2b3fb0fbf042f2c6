maid_lc_sweep: free-running frequency of the LC core at all 16 codes

* ============================================================================
* maid_lc_sweep.sp  tuning curve and steps of core and bank
* ============================================================================

.include spice/maid_coil.spice

.param code = 0

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vct    ct     0  {vdd}
Vdig   vdig   0  {vdd}
Vbuf   vbuf   0  {vdd}
Iref   vdd    iref  100u

* ----------------------------------------------------------------------------
* Bank bits and enable through kit buffers
* ----------------------------------------------------------------------------
Vd0    d0     0  pwl(0 {vdd*(code%2)} 1 {vdd*(code%2)})
Vd1    d1     0  pwl(0 {vdd*(floor(code/2)%2)} 1 {vdd*(floor(code/2)%2)})
Vd2    d2     0  pwl(0 {vdd*(floor(code/4)%2)} 1 {vdd*(floor(code/4)%2)})
Vd3    d3     0  pwl(0 {vdd*(floor(code/8)%2)} 1 {vdd*(floor(code/8)%2)})
Xbuf0  d0   0 0 vdig vdig b0  sky130_fd_sc_hd__buf_2
Xbuf1  d1   0 0 vdig vdig b1  sky130_fd_sc_hd__buf_2
Xbuf2  d2   0 0 vdig vdig b2  sky130_fd_sc_hd__buf_2
Xbuf3  d3   0 0 vdig vdig b3  sky130_fd_sc_hd__buf_2
Xbufe  vdig 0 0 vdig vdig en  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Injection inputs at their DC level through 200 ohm
* ----------------------------------------------------------------------------
Vinj   vs     0  {vdd-0.4}
Rvs    vs     vinj  200
Ris    vs     iinj  200

* ----------------------------------------------------------------------------
* Core, bank, coil and loads
* ----------------------------------------------------------------------------
Xlc    tp tn vinj iinj iref vbn en vdd 0  maid_lc
Xbank  tp tn b0 b1 b2 b3 vdd vdd 0        maid_bank
Xcoil  tp tn ct 0                         maid_coil
Xout   tp tn out clk 0 vbuf vbuf 0 vdd_l vss_l maid_outbuf
Xnext  out 0 0 vdig vdig next             sky130_fd_sc_hd__inv_4
Cnext  next   0  10f
Cclk   clk    0  5f
Cwp    tp     0  30f
Cwn    tn     0  30f

* Kick near full amplitude
Ikick  tp     tn  pulse(0 2m 0.2n 50p 50p 0.3n 1)

.control
set num_threads=1
option noinit

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
* Each run is 25 ns. The frequency comes from 20 rising crossings after
* 12 ns, and the step is the drop from the code below, in percent.
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
  tran 10p 25n 0 10p
  let vd = v(tp)-v(tn)
  meas tran tc1 when vd=0 rise=1 td=12n
  meas tran tc2 when vd=0 rise=21 td=12n
  let f_ghz = 20/(tc2-tc1)/1e9
  echo "f_ghz_c$c = $&f_ghz"
  set f_now = $&f_ghz
  destroy all
  if $c > 0
    let step = 100*($f_last/$f_now - 1)
    echo "step_pct_c$c = $&step"
  end
  set f_last = $f_now
end
.endc

.end
