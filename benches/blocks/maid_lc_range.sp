maid_lc_range: locking range of the LC core at code 8, bisected

* ============================================================================
* maid_lc_range.sp  lock range edges at code 8
* ============================================================================

.include spice/maid_coil.spice

.param code  = 8
.param en0   = 1
.param ten   = 5n
.param kick  = 1m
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

* Start-up kick
Ikick  tp     tn  pulse(0 {kick} 0.2n 50p 50p 0.3n 1)

.control
set num_threads=1
option noinit

* ----------------------------------------------------------------------------
* Free-running frequency
* ----------------------------------------------------------------------------
tran 10p 40n 0 10p
let vd = v(tp)-v(tn)
meas tran tc1 when vd=0 rise=1 td=20n
meas tran tc2 when vd=0 rise=41 td=20n
let f8 = 40/(tc2-tc1)
let f8_ghz = f8/1e9
echo "f_free_ghz_c8 = $&f8_ghz"
set f8 = $&f8
destroy all

* ----------------------------------------------------------------------------
* Bisection of each edge
* ----------------------------------------------------------------------------
* Detuning is counted from twice the free-running frequency. Four halvings
* of 0 to 8 % leave each edge known to 0.5 %. A run is locked when both
* halves of its last 50 periods hold twice the injection period within
* 0.1 %. A failed measure leaves lock_err at 100, so it reads unlocked.
alterparam ainj = 1
foreach side -1 1
  set inner = 0
  set outer = 8
  foreach pass 1 2 3 4
    let trial = ($inner+$outer)/2
    let fi = 2*$f8*(1+$side*trial/100)
    set trial = $&trial
    alterparam finj = $&fi
    reset
    tran 10p 80n 0 10p
    let lock_err = 100
    let vd = v(tp)-v(tn)
    meas tran ta when vd=0 rise=1 td=54n
    meas tran tb when vd=0 rise=26 td=54n
    meas tran tc when vd=0 rise=51 td=54n
    let pin2 = 2/fi
    let e1 = 100*abs((tb-ta)/25/pin2-1)
    let e2 = 100*abs((tc-tb)/25/pin2-1)
    let lock_err = (e1 gt e2)*e1 + (e1 le e2)*e2
    echo "trial $side $trial lock_err $&lock_err"
    if lock_err < 0.1
      set inner = $trial
    else
      set outer = $trial
    end
    destroy all
  end
  if $side < 0
    set edge_lo = $inner
  else
    set edge_hi = $inner
  end
end

let lock_lo = -$edge_lo
let lock_hi = $edge_hi
let centre = (lock_hi+lock_lo)/2
let half_width = (lock_hi-lock_lo)/2
echo "lock_lo_pct = $&lock_lo"
echo "lock_hi_pct = $&lock_hi"
echo "lock_centre_pct = $&centre"
echo "lock_half_width_pct = $&half_width"
.endc

.end
