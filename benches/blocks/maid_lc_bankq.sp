maid_lc_bankq: capacitance step and switch Q of each bank unit

* ============================================================================
* maid_lc_bankq.sp  bank alone, differential admittance per bit
* ============================================================================

.param code = 0

* ----------------------------------------------------------------------------
* Supplies and bits
* ----------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vdig   vdig   0  {vdd}
Vd0    d0     0  {vdd*(code%2)}
Vd1    d1     0  {vdd*(floor(code/2)%2)}
Vd2    d2     0  {vdd*(floor(code/4)%2)}
Vd3    d3     0  {vdd*(floor(code/8)%2)}
Xbuf0  d0  0 0 vdig vdig b0  sky130_fd_sc_hd__buf_2
Xbuf1  d1  0 0 vdig vdig b1  sky130_fd_sc_hd__buf_2
Xbuf2  d2  0 0 vdig vdig b2  sky130_fd_sc_hd__buf_2
Xbuf3  d3  0 0 vdig vdig b3  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Bank with the tank nodes held at vdd
* ----------------------------------------------------------------------------
Xbank  tp tn b0 b1 b2 b3 vdd vdd 0  maid_bank
Rtp    tp     vdd  1g
Rtn    tn     vdd  1g
Iac    tn     tp   dc 0 ac 1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Steps
* ----------------------------------------------------------------------------
* The MIM model is lossless, so the real part of Y(w) - Y(0) for a single
* bit of weight w is that unit's switch loss less its small off-state loss. The step Q is read
* at 2.4 GHz and is a slight overestimate of the unit's on Q.
alterparam code = 0
reset
ac lin 1 2.4g 2.4g
let y0 = 1/(v(tp)-v(tn))
let y0_re = real(y0)
let y0_im = imag(y0)
set y0_re = $&y0_re
set y0_im = $&y0_im
let c0_ff = imag(y0)/(2*pi*2.4g)*1e15
echo "c_diff_ff_c0 = $&c0_ff"
destroy all

foreach weight 1 2 4 8
  alterparam code = $weight
  reset
  ac lin 1 2.4g 2.4g
  let y = 1/(v(tp)-v(tn))
  let dre = real(y) - $y0_re
  let dim = imag(y) - $y0_im
  let step_ff = dim/(2*pi*2.4g)*1e15
  let step_q = dim/dre
  let q = dim/(dre + $y0_re*$weight/15)
  echo "step_ff_w$weight = $&step_ff"
  echo "step_q_w$weight = $&step_q"
  echo "switch_q_w$weight = $&q"
  destroy all
end

alterparam code = 15
reset
ac lin 1 2.4g 2.4g
let y15 = 1/(v(tp)-v(tn))
let c15_ff = imag(y15)/(2*pi*2.4g)*1e15
echo "c_diff_ff_c15 = $&c15_ff"
.endc

.end
