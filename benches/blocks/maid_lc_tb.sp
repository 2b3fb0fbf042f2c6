maid_lc_tb: tuning, start-up and injection locking of the LC core

* ============================================================================
* maid_lc_tb.sp  LC core and bank with coil and output stage
* ============================================================================

.include spice/maid_coil.spice

.param code  = 0
.param en0   = 1
.param ten   = 5n
.param nsig  = 0
.param kick  = 0
.param ainj  = 0
.param finj  = 4.8g
.param tinj  = 10n

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The coil centre tap and the output stage have sources of their own, so
* the centre tap current is the tail current and vdd feeds the core alone.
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
Vden   den    0  pwl(0 {vdd*en0} {ten} {vdd*en0} {ten+100p} {vdd})
Xbuf0  d0  0 0 vdig vdig b0  sky130_fd_sc_hd__buf_2
Xbuf1  d1  0 0 vdig vdig b1  sky130_fd_sc_hd__buf_2
Xbuf2  d2  0 0 vdig vdig b2  sky130_fd_sc_hd__buf_2
Xbuf3  d3  0 0 vdig vdig b3  sky130_fd_sc_hd__buf_2
Xbufe  den 0 0 vdig vdig en  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Injection drive, 200 ohm a side
* ----------------------------------------------------------------------------
* Both drives sit at the buffer's output level. With ainj = 1 they carry
* 0.35 V and 0.25 V peak at finj, 180 degrees apart, from tinj.
Vvs    vs     0  sin({vdd-0.4} {0.35*ainj} {finj} {tinj} 0 0)
Vis    is     0  sin({vdd-0.4} {0.25*ainj} {finj} {tinj} 0 180)
Rvs    vs     vinj  200
Ris    is     iinj  200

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

* Start-up noise and kick
* The trrandom source stands in for the circuit's own noise, which ngspice
* does not produce in a transient. Its sigma is set from a .noise run.
Inse   tp     tn  dc 0 ac 1 trrandom(2 10p 0 {nsig} 0)
Ikick  tp     tn  pulse(0 {kick} 0.2n 50p 50p 0.3n 1)

.control
set num_threads=1
set rndseed=11
option noinit
let tstep = 10p

* ----------------------------------------------------------------------------
* Tank noise and small-signal loop gain
* ----------------------------------------------------------------------------
* The noise referred to Inse is the whole circuit's noise current across
* the tank, pair included, so sigma = sqrt(S / (2 tstep)) for a held
* sequence of step tstep.
alterparam code = 15
alterparam en0 = 1
reset
op
let gm_pair = @m.xlc.xmp.msky130_fd_pr__nfet_01v8[gm]
set gm_pair = $&gm_pair
ac lin 281 1.8g 3.2g
let ydiff = 1/(v(tn)-v(tp))
let yim = imag(ydiff)
let yre = real(ydiff)
meas ac f_ac when yim=0
meas ac g_net find yre at=f_ac
let g_tank = g_net + $gm_pair/2
let loop_gain = $gm_pair/2/g_tank
let rp_ohm = 1/g_tank
echo "loop_gain_c15 = $&loop_gain"
echo "rp_ohm_c15 = $&rp_ohm"
let index = floor((f_ac-1.8g)/5meg+0.5)
set index = $&index
noise v(tp,tn) Inse lin 281 1.8g 3.2g
setplot noise1
let ipeak = inoise_spectrum[$index]
let sigma = ipeak/sqrt(2*tstep)
echo "noise_a_rthz = $&ipeak"
let sigma_ua = sigma*1e6
echo "noise_sigma_ua = $&sigma_ua"
alterparam nsig = $&sigma
destroy all

* ----------------------------------------------------------------------------
* Start-up and free-running frequency at codes 0 and 15
* ----------------------------------------------------------------------------
foreach c 0 15
  alterparam code = $c
  alterparam en0 = 0
  alterparam ten = 5n
  reset
  tran 10p 70n 0 10p
  let vd = v(tp)-v(tn)
  meas tran vmax max vd from=55n to=70n
  meas tran vmin min vd from=55n to=70n
  let amp = (vmax-vmin)/2
  let thr = 0.9*amp
  meas tran t90 when vd=$&thr rise=1
  meas tran tc1 when vd=0 rise=1 td=50n
  meas tran tc2 when vd=0 rise=31 td=50n
  meas tran itail avg i(vct) from=55n to=70n
  meas tran icore avg i(vdd) from=55n to=70n
  let f_ghz = 30/(tc2-tc1)/1e9
  let startup_ns = (t90-5n)*1e9
  let itail_ma = -itail*1e3
  let vsup = mean(v(vdd))
  let core_mw = -(itail+icore)*vsup*1e3
  echo "f_free_ghz_c$c = $&f_ghz"
  echo "amp_diff_v_c$c = $&amp"
  echo "startup_ns_c$c = $&startup_ns"
  echo "itail_ma_c$c = $&itail_ma"
  echo "core_mw_c$c = $&core_mw"
  destroy all
end

* ----------------------------------------------------------------------------
* Injection locking at code 8
* ----------------------------------------------------------------------------
* A short kick starts the tank, injection follows at tinj, and the last 50
* periods are split in two halves. Both halves must hold the period at twice
* the injection period within 0.1 %. The stress figure is the largest
* gate-source, gate-drain or drain-source difference seen by the pair, the
* tail, the mixer and an open bank switch.
alterparam code = 8
alterparam en0 = 1
alterparam nsig = 0
alterparam kick = 1m
alterparam ainj = 0
reset
tran 10p 40n 0 10p
let vd = v(tp)-v(tn)
meas tran tc1 when vd=0 rise=1 td=20n
meas tran tc2 when vd=0 rise=41 td=20n
let f8 = 40/(tc2-tc1)
let f8_ghz = f8/1e9
echo "f_free_ghz_c8 = $&f8_ghz"
set f8 = $&f8
destroy all

alterparam ainj = 1
foreach detune -2.5 2.5
  let fi = 2*$f8*(1+$detune/100)
  alterparam finj = $&fi
  reset
  tran 10p 80n 0 10p
  let vd = v(tp)-v(tn)
  meas tran ta when vd=0 rise=1 td=54n
  meas tran tb when vd=0 rise=26 td=54n
  meas tran tc when vd=0 rise=51 td=54n
  meas tran itail avg i(vct) from=40n to=80n
  meas tran vmax max vd from=60n to=80n
  meas tran vmin min vd from=60n to=80n
  meas tran tgmax max v(xlc.tg) from=60n to=80n
  meas tran tgmin min v(xlc.tg) from=60n to=80n
  meas tran mgmax max v(xlc.mg) from=60n to=80n
  meas tran mgmin min v(xlc.mg) from=60n to=80n
  let stress = vecmax(abs(v(tp)-v(xlc.cs)))
  let next = vecmax(abs(v(tn)-v(xlc.cs)))
  let stress = (stress gt next)*stress + (stress le next)*next
  let next = vecmax(abs(v(tn)-v(tp)))
  let stress = (stress gt next)*stress + (stress le next)*next
  let next = vecmax(abs(v(xlc.cs)-v(xlc.tg)))
  let stress = (stress gt next)*stress + (stress le next)*next
  let next = vecmax(abs(v(xlc.mg)-v(xlc.ms)))
  let stress = (stress gt next)*stress + (stress le next)*next
  let next = vecmax(abs(v(xlc.mg)-v(xlc.md)))
  let stress = (stress gt next)*stress + (stress le next)*next
  let next = vecmax(abs(v(xlc.md)-v(xlc.ms)))
  let stress = (stress gt next)*stress + (stress le next)*next
  let next = vecmax(abs(v(xbank.a0)-v(b0)))
  let stress = (stress gt next)*stress + (stress le next)*next
  let next = vecmax(abs(v(xbank.a0)-v(xbank.c0)))
  let stress = (stress gt next)*stress + (stress le next)*next
  let pin2 = 2/fi
  let e1 = 100*abs((tb-ta)/25/pin2-1)
  let e2 = 100*abs((tc-tb)/25/pin2-1)
  let lock_err = (e1 gt e2)*e1 + (e1 le e2)*e2
  let itail_ma = -itail*1e3
  let amp = (vmax-vmin)/2
  let tg_pk = (tgmax-tgmin)/2
  let mg_pk = (mgmax-mgmin)/2
  set tag = "c8_hi"
  if $detune < 0
    set tag = "c8_lo"
  end
  echo "lock_err_pct_$tag = $&lock_err"
  echo "itail_inj_ma_$tag = $&itail_ma"
  echo "amp_diff_v_$tag = $&amp"
  echo "tail_gate_pk_v_$tag = $&tg_pk"
  echo "mixer_gate_pk_v_$tag = $&mg_pk"
  echo "stress_v_$tag = $&stress"
  destroy all
end

.endc

.end
