maid_tspc16_tb: division ratio at 3 GHz, parked current and terminal stress

* ============================================================================
* maid_tspc16_tb.sp  divide-by-16 ratio, parked current and stress
* ============================================================================
* f_code0 and f_code15 are the tank's free-running frequencies at codes 0
* and 15 at the corner, given by the configuration's corners.

.param fclk  = 3g
.csparam f_code0  = {f_code0}
.csparam f_code15 = {f_code15}
.param tpark = {120/fclk + 5n}
.param edge  = 30p

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The block's ground returns through its own 0 V source so that every
* terminal of the block is a named node for the stress figures.
Vdiv   vdiv   0  {vdd}
Vsd    vsd    0  0
Vdrv   vdrv   0  {vdd}

* ----------------------------------------------------------------------------
* Clock and enable
* ----------------------------------------------------------------------------
* The clock reaches the divider through copies of the output stage's last
* inverter and its output branch with that branch's load, whose output is
* the IP's out and the divider's clk, so clk has the edges and the
* overshoot that the divider sees in the IP. A kit inverter drives the
* last inverter's copy through a copy of XCb, and a copy of XRb from its
* output biases its input at its own threshold, as in the IP, so its duty
* is the IP's. In the IP the copies and the divider share the output
* stage's inner rails; here they run on vdrv and vdiv at the full supply,
* which is harsher for the stress figures.
Vck    cksrc  0  pulse(0 {vdd} 0 {edge} {edge} {0.5/fclk - edge} {1/fclk})
Xckd   cksrc 0 0 vdrv vdrv ckdrv  sky130_fd_sc_hd__inv_2
XCb    ckin   ckdrv  sky130_fd_pr__cap_mim_m3_1  w=4    l=4       $ as maid_outbuf XCb, 32 fF
XRb    ckin   ckpre  0     sky130_fd_pr__res_high_po   w=0.35 l=9  $ as maid_outbuf XRb, 8.5 kohm
XMn3   ckpre  ckin   0     0     sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 nf=2 ad=0.435 as=0.87  pd=3.58  ps=7.16  $ as maid_outbuf XMn3
XMp3   ckpre  ckin   vdrv  vdrv  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 nf=2 ad=0.87  as=1.74  pd=6.58  ps=13.16 $ as maid_outbuf XMp3
XMno   clk    ckpre  0     0     sky130_fd_pr__nfet_01v8 w=4.8  l=0.15 nf=4 ad=0.928 as=0.928 pd=7.95  ps=7.95  $ as maid_outbuf XMno
XMpo   clk    ckpre  vdrv  vdrv  sky130_fd_pr__pfet_01v8 w=9.6  l=0.15 nf=4 ad=1.856 as=1.856 pd=14.35 ps=14.35 $ as maid_outbuf XMpo
Xnext  clk 0 0 vdrv vdrv next  sky130_fd_sc_hd__inv_4
Cnext  next   0  10f
Ven    ensrc  0  pwl(0 {vdd} {tpark} {vdd} {tpark + 100p} 0)
Xend   ensrc 0 0 vdrv vdrv div_en  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Device under test and the counter flop it clocks
* ----------------------------------------------------------------------------
Cout   clk    0  15f  $ out's pin load and its wire, as in maid
Cwclk  clk    0  5f   $ out's wire to the divider, as in maid
Xdut   clk div_en div16 vdiv vsd  maid_tspc16
Cwdiv  div16  0  5f
Xflop  div16 qb vdrv 0 0 vdrv vdrv q  sky130_fd_sc_hd__dfrtp_1
Xfinv  q 0 0 vdrv vdrv qb  sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* Cases: clock frequency, suffix
set freqs = ( 3e9   1e9   "$&f_code0" "$&f_code15" )
set tags  = ( f3000 f1000 code0       code15       )

* Every MOS of the block: name, polarity (n 1, p -1), drain, gate, source,
* body
set mos  = ( xmen xpen xmg1 xmg2 xpg1 xpg2 xmb1 xpb1 xmb2 xpb2 xm11 xm12 xm13 xm14 xm15 xm16 xm17 xm18 xm19 xm1p xp1p xm21 xm22 xm23 xm24 xm25 xm26 xm27 xm28 xm29 xm2p xp2p xm31 xm32 xm33 xm34 xm35 xm36 xm37 xm38 xm39 xm3p xp3p xm41 xm42 xm43 xm44 xm45 xm46 xm47 xm48 xm49 xm4p xp4p xmo xpo )
set pol  = ( 1 -1 1 1 -1 -1 1 -1 1 -1 -1 -1 1 -1 1 1 -1 1 1 1 -1 -1 -1 1 -1 1 1 -1 1 1 1 -1 -1 -1 1 -1 1 1 -1 1 1 1 -1 -1 -1 1 -1 1 1 -1 1 1 1 -1 1 -1 )
set dn   = ( xdut.park xdut.park xdut.clock_nand xdut.gate_stack xdut.clock_nand xdut.clock_nand xdut.clock_buf xdut.clock_buf xdut.clock_gated xdut.clock_gated xdut.x1 xdut.a1 xdut.a1 xdut.b1 xdut.b1 xdut.y1 xdut.q1 xdut.q1 xdut.z1 xdut.b1 xdut.x1 xdut.x2 xdut.a2 xdut.a2 xdut.b2 xdut.b2 xdut.y2 xdut.q2 xdut.q2 xdut.z2 xdut.b2 xdut.x2 xdut.x3 xdut.a3 xdut.a3 xdut.b3 xdut.b3 xdut.y3 xdut.q3 xdut.q3 xdut.z3 xdut.b3 xdut.x3 xdut.x4 xdut.a4 xdut.a4 xdut.b4 xdut.b4 xdut.y4 xdut.q4 xdut.q4 xdut.z4 xdut.b4 xdut.x4 div16 div16 )
set gn   = ( div_en div_en clk div_en clk div_en xdut.clock_nand xdut.clock_nand xdut.clock_buf xdut.clock_buf xdut.q1 xdut.clock_gated xdut.q1 xdut.clock_gated xdut.a1 xdut.clock_gated xdut.b1 xdut.clock_gated xdut.b1 xdut.park div_en xdut.q2 xdut.q1 xdut.q2 xdut.q1 xdut.a2 xdut.q1 xdut.b2 xdut.q1 xdut.b2 xdut.park div_en xdut.q3 xdut.q2 xdut.q3 xdut.q2 xdut.a3 xdut.q2 xdut.b3 xdut.q2 xdut.b3 xdut.park div_en xdut.q4 xdut.q3 xdut.q4 xdut.q3 xdut.a4 xdut.q3 xdut.b4 xdut.q3 xdut.b4 xdut.park div_en xdut.q4 xdut.q4 )
set sn   = ( vsd vdiv xdut.gate_stack vsd vdiv vdiv vsd vdiv vsd vdiv vdiv xdut.x1 vsd vdiv xdut.y1 vsd vdiv xdut.z1 vsd vsd vdiv vdiv xdut.x2 vsd vdiv xdut.y2 vsd vdiv xdut.z2 vsd vsd vdiv vdiv xdut.x3 vsd vdiv xdut.y3 vsd vdiv xdut.z3 vsd vsd vdiv vdiv xdut.x4 vsd vdiv xdut.y4 vsd vdiv xdut.z4 vsd vsd vdiv vsd vdiv )
set bn   = ( vsd vdiv vsd vsd vdiv vdiv vsd vdiv vsd vdiv vdiv vdiv vsd vdiv vsd vsd vdiv vsd vsd vsd vdiv vdiv vdiv vsd vdiv vsd vsd vdiv vsd vsd vsd vdiv vdiv vdiv vsd vdiv vsd vsd vdiv vsd vsd vsd vdiv vdiv vdiv vsd vdiv vsd vsd vdiv vsd vsd vsd vdiv vsd vdiv )

let k = 1
while k le $#freqs
  set f   = $freqs[$&k]
  set tag = $tags[$&k]
  alterparam fclk = $f
  reset
  save all
  let tpark = 120/$f + 5n
  let tend  = tpark + 40n
  tran 2p $&tend 0 10p

  * Ratio over four div16 periods, then the swing left after parking
  let tclk   = 1/$f
  let tquiet = tpark + 5n
  let tstop  = tquiet + floor(30n/tclk)*tclk
  * A divider that stops or slips gives fewer than six rising edges, and
  * its ratio is printed as 0 rather than from a stale measure.
  let tfirst = -1
  let tlast  = -1
  meas tran tfirst when v(div16)=0.9 rise=2
  meas tran tlast  when v(div16)=0.9 rise=6
  let found = (tfirst gt 0)*(tlast gt 0)
  let ratio = found*abs(tlast - tfirst)/(4*16*tclk)*16
  meas tran vhigh max v(div16) from=$&tquiet to=$&tstop
  meas tran vlow  min v(div16) from=$&tquiet to=$&tstop
  let swing_parked = vhigh - vlow

  * Parked supply current over an integer number of clock cycles
  meas tran ipark avg i(vdiv) from=$&tquiet to=$&tstop
  let ipark_na = -1e9*ipark
  echo "ratio_$tag = $&ratio"
  echo "parked_swing_v_$tag = $&swing_parked"
  echo "parked_na_$tag = $&ipark_na"

  * Windows: running from 2 ns to the park edge, parked from 1 ns after it
  let running = (time ge 2n)*(time lt tpark)
  let parked  = (time ge tpark + 1n)
  let run_worst  = 0
  let park_worst = 0
  let junc_worst = 0
  set run_at  = none
  set park_at = none
  set junc_at = none

  * Worst of gate-source, gate-drain and drain-source, and junctions
  let m = 1
  while m le $#mos
    let vd = v($dn[$&m])
    let vg = v($gn[$&m])
    let vs = v($sn[$&m])
    let vb = v($bn[$&m])
    let oxide = abs(vg - vs)
    let gd = abs(vg - vd)
    let ds = abs(vd - vs)
    let oxide = oxide + (gd - oxide)*(gd gt oxide)
    let oxide = oxide + (ds - oxide)*(ds gt oxide)
    let on_run  = vecmax(oxide*running)
    let on_park = vecmax(oxide*parked)
    let reverse = $pol[$&m]*(vd - vb)
    let source_side = $pol[$&m]*(vs - vb)
    let reverse = reverse + (source_side - reverse)*(source_side gt reverse)
    let junction = vecmax(reverse*(time ge 2n))
    if k eq 1
      echo "stress_run_v_$mos[$&m] = $&on_run"
      echo "stress_park_v_$mos[$&m] = $&on_park"
    end
    if on_run gt run_worst
      let run_worst = on_run
      set run_at = $mos[$&m]
    end
    if on_park gt park_worst
      let park_worst = on_park
      set park_at = $mos[$&m]
    end
    if junction gt junc_worst
      let junc_worst = junction
      set junc_at = $mos[$&m]
    end
    let m = m + 1
  end

  * The n-well under every pfet sits at vdd against the substrate.
  let well = vecmax(v(vdiv))
  if well gt junc_worst
    let junc_worst = well
    set junc_at = nwell
  end
  let clk_high = vecmax(v(clk)*parked)
  let clk_low  = vecmin(v(clk)*parked + 5*(1 - parked))
  echo "clk_max_v_$tag = $&clk_high"
  echo "clk_min_v_$tag = $&clk_low"
  echo "stress_run_v_$tag = $&run_worst"
  echo "stress_run_at_$tag: $run_at"
  echo "stress_park_v_$tag = $&park_worst"
  echo "stress_park_at_$tag: $park_at"
  echo "junction_v_$tag = $&junc_worst"
  echo "junction_at_$tag: $junc_at"
  destroy all
  let k = k + 1
end

* The kit states no maximum junction or drain voltage for its 1.8 V
* devices in libs.ref or libs.tech. Its BSIM4 cards give only the junction
* breakdown bvs (sky130_fd_pr__nfet_01v8__tt.pm3.spice under
* libs.ref/sky130_fd_pr/spice, 11.7 V, and 12.69 V for the pfet), so that
* is printed as the nearest figure the kit states.
echo "junction_breakdown_n_v = 11.7"
echo "junction_breakdown_p_v = 12.69"
.endc

.end
