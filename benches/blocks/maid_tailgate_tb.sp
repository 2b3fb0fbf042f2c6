maid_tailgate_tb: tail-gate DC level across both inj_en edges

* ============================================================================
* maid_tailgate_tb.sp  tail-gate level across the inj_en edges
* ============================================================================

.include spice/maid_coil.spice

.param fin    = 4.8e9
.param t_rise = 20n
.param t_fall = 60n
.param t_stop = 80n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd    vdd   0 {vdd}
Vdig   vdig  0 {vdd}
Iref   vdd   iref 100u

* ----------------------------------------------------------------------------
* VCO, 300 mV peak differential EMF, 50 ohm each side
* ----------------------------------------------------------------------------
Vsp    sp    0 sin(0.9 0.15 {fin} 0 0 0)
Vsn    sn    0 sin(0.9 0.15 {fin} 0 0 180)
Rsp    sp    inp 50
Rsn    sn    inn 50

* ----------------------------------------------------------------------------
* Control lines
* ----------------------------------------------------------------------------
* en and code 8 are held by sources behind the harness's buf_8 resistances.
* inj_en comes from a kit buffer, so its edge is the one the core sees.
Ven    s_en  0 pwl(0 0 0.5n 0 0.6n {vdd})
Ren    s_en  en 522
Rb0    b0    0  176
Rb1    b1    0  176
Rb2    b2    0  176
Vb3    s_b3  0 {vdd}
Rb3    s_b3  b3 522
Vinj   enin  0 pwl(0 0 {t_rise} 0 {t_rise + 100p} {vdd} {t_fall} {vdd} {t_fall + 100p} 0)
XBEN   enin  0 0 vdig vdig inj_en sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xcoil  tp tn ct 0 maid_coil
Vtap   vdd ct 0
Xcore  tp tn vinj iinj iref vbn en b0 b1 b2 b3 vdd vdd 0 maid_core
* The buffer's enable gates take the bench's supply and ground in place of
* the output stage's inner rails, and the core's bank feeds the supply:
* this bench judges drive and gating, not terminal stress, and the inner
* rails sit within 80 mV of those levels.
Xinj   inp inn vinj iinj vbn inj_en vdd 0 vdd 0 maid_injbuf

* wire estimates of the top level
cwtp   tp    0 30f
cwtn   tn    0 30f
cwv    vinj  0 10f
cwi    iinj  0 10f
cwb    vbn   0 5f

* start-up kick, 100 ps differential at the enable edge
Ikick  tp tn pulse(0 100u 0.5n 20p 20p 100p)

.control
set num_threads=1
save v(xcore.xlc.tg) v(inj_en) v(tp) v(tn)
tran 2p 80n 0 4p
linearize v(xcore.xlc.tg) v(tp) v(tn)
let tank = v(tp) - v(tn)

* ----------------------------------------------------------------------------
* Level over one input period at each point
* ----------------------------------------------------------------------------
* Each window is one input period. "just after" starts 100 ps past the
* source edge, which covers the kit buffer's delay.
let period = 1/4.8e9
let t_rise = 20n
let t_fall = 60n
set names  = ( before_rise after_rise rise_10ns before_fall after_fall fall_10ns )
let starts = vector(6)
let starts[0] = t_rise - period
let starts[1] = t_rise + 100p
let starts[2] = t_rise + 10n
let starts[3] = t_fall - period
let starts[4] = t_fall + 100p
let starts[5] = t_fall + 10n

let levels = vector(6)
let k = 0
while k lt 6
  let from = starts[k]
  let to   = from + period
  let level = -1
  meas tran level avg v(xcore.xlc.tg) from=$&from to=$&to
  if level lt 0
    echo "error: no tail-gate level at window $&k"
  end
  let levels[k] = level
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Largest excursion from the level before the rise
* ----------------------------------------------------------------------------
* Period averages are stepped one period at a time from the rise to the
* stop, so the carrier does not count as an excursion.
let reference = levels[0]
let worst = 0
let worst_at = 0
let from = t_rise
while from + period le 80n
  let to = from + period
  let window = -1
  meas tran window avg v(xcore.xlc.tg) from=$&from to=$&to
  if window lt 0
    echo "error: no tail-gate level at $&from"
  end
  let excursion = window - reference
  if abs(excursion) gt abs(worst)
    let worst = excursion
    let worst_at = from
  end
  let from = to
end

* ----------------------------------------------------------------------------
* Tank swing, so the record shows a running core
* ----------------------------------------------------------------------------
meas tran swing_early pp tank from=19n to=20n
meas tran swing_late  pp tank from=79n to=80n

let k = 0
while k lt 6
  let level = levels[k]
  let slot = k + 1
  echo "tg_$names[$&slot]_v = $&level"
  let k = k + 1
end
let worst_at_ns = worst_at*1e9
echo "tg_excursion_v = $&worst"
echo "tg_excursion_at_ns = $&worst_at_ns"
echo "tank_pp_19ns_v = $&swing_early"
echo "tank_pp_79ns_v = $&swing_late"
.endc

.end
