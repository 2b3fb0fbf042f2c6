maid_outbuf_tb: duty cycle and supply current of the output stage

* ============================================================================
* maid_outbuf_tb.sp  duty cycle and current, real loads
* ============================================================================

.param fin  = 2.4g
.param apk  = 0.15

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vbuf   vbuf   0  {vdd}
Vload  vload  0  {vdd}

* ----------------------------------------------------------------------------
* Tank drive, 50 ohm a side
* ----------------------------------------------------------------------------
Vsp    sp     vdd  sin(0 {apk/2} {fin} 0 0 0) ac 1
Vsn    sn     vdd  sin(0 {apk/2} {fin} 0 0 180)
Rsp    sp     tp   50
Rsn    sn     tn   50

* ----------------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------------
Xdut   tp tn out clk 0 vbuf vbuf 0 vdd_l vss_l  maid_outbuf
Cout   out    0  10f
Xnext  out 0 0 vload vload next  sky130_fd_sc_hd__inv_4
Cnext  next   0  10f
Xdiv   clk vload div16 vdd_l vss_l  maid_tspc16
Xflop  div16 vload vload 0 0 vload vload q  sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
option noinit

* Input capacitance of one side at 2.4 GHz, tn held by its source
alterparam apk = 0
reset
save v(tp) v(sp)
ac lin 1 2.4g 2.4g
let admittance = (v(sp) - v(tp))/(50*v(tp))
let cin_ff = 1e15*imag(admittance)/(2*pi*2.4g)
let rin_kohm = 1e-3/real(admittance)
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"
destroy all

* Cases: frequency, peak differential drive, suffix (MHz, mV)
set freqs = ( 2.14e9 2.14e9 2.67e9 2.67e9 )
set amps  = ( 0.15   1.0    0.15   1.0    )
set tags  = ( f2140_a150 f2140_a1000 f2670_a150 f2670_a1000 )

let k = 1
while k le 4
  set f   = $freqs[$&k]
  set a   = $amps[$&k]
  set tag = $tags[$&k]
  alterparam fin = $f
  alterparam apk = $a
  reset

  let period = 1/$f
  let tstart = 10n
  let tstop  = tstart + 40*period
  tran 1p $&tstop $&tstart

  let vmid     = mean(v(vdd))/2
  set vmid     = "$&vmid"

  linearize v(out) v(clk) i(vbuf) i(vload)
  let duty_out = 100*mean(v(out) gt $vmid)
  let duty_clk = 100*mean(v(clk) gt $vmid)
  let ibuf_ma  = -1000*mean(i(vbuf))
  let iload_ma = -1000*mean(i(vload))
  echo "duty_out_pct_$tag = $&duty_out"
  echo "duty_clk_pct_$tag = $&duty_clk"
  echo "outbuf_ma_$tag = $&ibuf_ma"
  echo "load_ma_$tag = $&iload_ma"
  destroy all
  let k = k + 1
end
.endc

.end
