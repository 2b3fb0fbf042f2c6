maid_tspc16_tb: division ratio at 3 GHz and parked current

* ============================================================================
* maid_tspc16_tb.sp  divide-by-16 ratio and parked supply current
* ============================================================================

.param fclk  = 3g
.param tpark = {120/fclk + 5n}
.param edge  = 30p

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdiv   vdiv   0  {vdd}
Vdrv   vdrv   0  {vdd}

* ----------------------------------------------------------------------------
* Clock and enable through kit cells
* ----------------------------------------------------------------------------
Vck    cksrc  0  pulse(0 {vdd} 0 {edge} {edge} {0.5/fclk - edge} {1/fclk})
Xckd   cksrc 0 0 vdrv vdrv clk  sky130_fd_sc_hd__inv_4
Ven    ensrc  0  pwl(0 {vdd} {tpark} {vdd} {tpark + 100p} 0)
Xend   ensrc 0 0 vdrv vdrv div_en  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Device under test and the counter flop it clocks
* ----------------------------------------------------------------------------
Xdut   clk div_en div16 vdiv 0  maid_tspc16
Xflop  div16 qb vdrv 0 0 vdrv vdrv q  sky130_fd_sc_hd__dfrtp_1
Xfinv  q 0 0 vdrv vdrv qb  sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* Cases: clock frequency, suffix (MHz)
set freqs = ( 3e9   1e9   )
set tags  = ( f3000 f1000 )

let k = 1
while k le 2
  set f   = $freqs[$&k]
  set tag = $tags[$&k]
  alterparam fclk = $f
  reset
  save v(clk) v(div16) v(div_en) i(vdiv)
  let tpark = 120/$f + 5n
  let tend  = tpark + 40n
  tran 2p $&tend 0 10p

  * Ratio over four div16 periods, then the swing left after parking
  let tclk   = 1/$f
  let tquiet = tpark + 5n
  let tstop  = tquiet + floor(30n/tclk)*tclk
  meas tran tfirst when v(div16)=0.9 rise=2
  meas tran tlast  when v(div16)=0.9 rise=6
  let ratio = (tlast - tfirst)/(4*16*tclk)*16
  meas tran vhigh max v(div16) from=$&tquiet to=$&tstop
  meas tran vlow  min v(div16) from=$&tquiet to=$&tstop
  let swing_parked = vhigh - vlow

  * Parked supply current over an integer number of clock cycles
  meas tran ipark avg i(vdiv) from=$&tquiet to=$&tstop
  let ipark_na = -1e9*ipark
  echo "ratio_$tag = $&ratio"
  echo "parked_swing_v_$tag = $&swing_parked"
  echo "parked_na_$tag = $&ipark_na"
  destroy all
  let k = k + 1
end
.endc

.end
