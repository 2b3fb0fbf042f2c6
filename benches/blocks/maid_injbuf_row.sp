maid_injbuf row: feedthrough to vinj with injection gated off

* ============================================================================
* maid_injbuf_row.sp  injection buffer into the LC core, buffer from signoff
* ============================================================================
* The measurement of benches/blocks/maid_injbuf_tb.sp. signoff supplies
* maid_injbuf (schematic or extraction); the LC core comes from its
* schematic here, since signoff/maid_injbuf.toml lists maid_injbuf alone.

.include spice/maid_core.spice
.include spice/maid_coil.spice

.param fin = 5.0e9

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The core and the enable buffer have their own sources, so Vdd carries the
* injection buffer alone.
Vdd    vdd   0 {vdd}
Vcore  vcore 0 {vdd}
Vdig   vdig  0 {vdd}
Iref   vcore iref 100u

* ----------------------------------------------------------------------------
* VCO, 300 mV peak differential EMF, 50 ohm each side
* ----------------------------------------------------------------------------
Vsp    sp    0 sin(0.9 0.15 {fin} 0 0 0)
Vsn    sn    0 sin(0.9 0.15 {fin} 0 0 180)
Rsp    sp    inp 50
Rsn    sn    inn 50

* ----------------------------------------------------------------------------
* Injection enable
* ----------------------------------------------------------------------------
* low to 10 ns, high to 22 ns, low again
Vinj   enin  0 pulse(0 {vdd} 10n 100p 100p 12n 100n)
XBEN   enin  0 0 vdig vdig inj_en sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
* The buffer's enable gates take the bench's supply and ground in place of
* the output stage's inner rails, and the core's bank feeds the supply:
* this bench judges drive and gating, not terminal stress, and the inner
* rails sit within 80 mV of those levels.
XDUT   inp inn vinj iinj vbn inj_en vdd 0 vdd 0 maid_injbuf

* ----------------------------------------------------------------------------
* Load, the biased LC core
* ----------------------------------------------------------------------------
* The tank is held still by 0.1 ohm across it, so the mixer and tail gates
* load the buffer in their running bias state without an oscillation on top.
* The figures probe the LC core's own gate nets, mg and tg, at bank code 0.
Xcoil  tp tn vcore 0 maid_coil
XCORE  tp tn vinj iinj iref vbn vcore 0 0 0 0 vcore vcore 0 maid_core
Rstill tp    tn    0.1

* wire estimates of the top level
cwv    vinj  0     10f
cwi    iinj  0     10f
cwb    vbn   0     5f

.control
set num_threads=1
save v(vinj) v(iinj) v(xcore.xlc.mg) v(xcore.xlc.tg) v(vdd) i(Vdd)

* ----------------------------------------------------------------------------
* 4.6 GHz
* ----------------------------------------------------------------------------
* Fundamentals come from a 5 ns window, 23 periods at 4.6 GHz and 25 at 5.0.
alterparam fin = 4.6e9
reset
tran 1p 22n
linearize v(xcore.xlc.mg) v(xcore.xlc.tg)
let t  = time[17000,21999]
let w  = 2*pi*4.6e9
let s  = v(xcore.xlc.mg)[17000,21999]
let zm = 2*mean(s*cos(w*t)) + j(2*mean(s*sin(w*t)))
let s  = v(xcore.xlc.tg)[17000,21999]
let zt = 2*mean(s*cos(w*t)) + j(2*mean(s*sin(w*t)))
let mix_pk  = mag(zm)
let tail_pk = mag(zt)
let lag     = 180/pi*(ph(zt) - ph(zm))
let phase   = lag - 360*floor(lag/360)
echo "mix_peak_4g6 = $&mix_pk"
echo "tail_peak_4g6 = $&tail_pk"
echo "phase_4g6_deg = $&phase"

* ----------------------------------------------------------------------------
* 5.0 GHz
* ----------------------------------------------------------------------------
alterparam fin = 5.0e9
reset
tran 1p 30n
wrdata injbuf_5g0.txt v(vinj) v(iinj) v(xcore.xlc.mg) v(xcore.xlc.tg)

* DC levels, before, during and after enable
meas tran v_off1 avg v(vinj)   from=5n  to=10n > /dev/null
meas tran v_on   avg v(vinj)   from=17n to=22n > /dev/null
meas tran v_off2 avg v(vinj)   from=25n to=30n > /dev/null
meas tran i_off1 avg v(iinj)   from=5n  to=10n > /dev/null
meas tran i_on   avg v(iinj)   from=17n to=22n > /dev/null
meas tran i_off2 avg v(iinj)   from=25n to=30n > /dev/null
meas tran t_off1 avg v(xcore.xlc.tg) from=5n  to=10n > /dev/null
meas tran t_on   avg v(xcore.xlc.tg) from=17n to=22n > /dev/null
meas tran t_off2 avg v(xcore.xlc.tg) from=25n to=30n > /dev/null
let vinj_rise = 1000*(v_on - v_off1)
let vinj_fall = 1000*(v_off2 - v_on)
let iinj_rise = 1000*(i_on - i_off1)
let iinj_fall = 1000*(i_off2 - i_on)
let tail_rise = 1000*(t_on - t_off1)
let tail_fall = 1000*(t_off2 - t_on)

* supply
meas tran idd_on  avg i(Vdd) from=17n to=22n > /dev/null
meas tran idd_off avg i(Vdd) from=5n  to=10n > /dev/null
meas tran vsup    avg v(vdd) from=17n to=22n > /dev/null
let idd_on_ma  = -1000*idd_on
let idd_off_ma = -1000*idd_off
let power_mw   = idd_on_ma*vsup

echo "vinj_dc_on = $&v_on"
echo "vinj_dc_off = $&v_off1"
echo "iinj_dc_on = $&i_on"
echo "iinj_dc_off = $&i_off1"
echo "vinj_step_rise_mv = $&vinj_rise"
echo "vinj_step_fall_mv = $&vinj_fall"
echo "iinj_step_rise_mv = $&iinj_rise"
echo "iinj_step_fall_mv = $&iinj_fall"
echo "tailg_step_rise_mv = $&tail_rise"
echo "tailg_step_fall_mv = $&tail_fall"
echo "idd_on_ma = $&idd_on_ma"
echo "idd_off_ma = $&idd_off_ma"
echo "power_mw = $&power_mw"

* fundamentals, enabled and gated off
linearize v(vinj) v(iinj) v(xcore.xlc.mg) v(xcore.xlc.tg)
let w   = 2*pi*5.0e9
let t   = time[17000,21999]
let s   = v(xcore.xlc.mg)[17000,21999]
let zm  = 2*mean(s*cos(w*t)) + j(2*mean(s*sin(w*t)))
let s   = v(xcore.xlc.tg)[17000,21999]
let zt  = 2*mean(s*cos(w*t)) + j(2*mean(s*sin(w*t)))
let s   = v(vinj)[17000,21999]
let zv  = 2*mean(s*cos(w*t)) + j(2*mean(s*sin(w*t)))
let s   = v(iinj)[17000,21999]
let zi  = 2*mean(s*cos(w*t)) + j(2*mean(s*sin(w*t)))
let t   = time[5000,9999]
let s   = v(vinj)[5000,9999]
let zvo = 2*mean(s*cos(w*t)) + j(2*mean(s*sin(w*t)))
let s   = v(iinj)[5000,9999]
let zio = 2*mean(s*cos(w*t)) + j(2*mean(s*sin(w*t)))
let mix_pk    = mag(zm)
let tail_pk   = mag(zt)
let vinj_pk   = mag(zv)
let iinj_pk   = mag(zi)
let feed_vinj = 20*log10(mag(zvo)/mag(zv))
let feed_iinj = 20*log10(mag(zio)/mag(zi))
let lag       = 180/pi*(ph(zt) - ph(zm))
let phase     = lag - 360*floor(lag/360)
echo "mix_peak_5g0 = $&mix_pk"
echo "tail_peak_5g0 = $&tail_pk"
echo "vinj_peak_5g0 = $&vinj_pk"
echo "iinj_peak_5g0 = $&iinj_pk"
echo "phase_5g0_deg = $&phase"
echo "feed_vinj_db = $&feed_vinj"
echo "feed_iinj_db = $&feed_iinj"
.endc
.end
