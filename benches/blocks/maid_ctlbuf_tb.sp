maid_ctlbuf_tb: settling of the enable and bit 3 lines into the core's gates

* ============================================================================
* maid_ctlbuf_tb.sp  enable and bit 3 line settling
* ============================================================================

.param t0    = 1n
.param rise  = 1
.param r_up   = 522
.param r_down = 176

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The inner rails of the output stage are held by ideal sources 70 mV inside
* the supply, about the drop of the engaged rails, so the drivers see the
* headroom that they have in the IP.
Vdl    vdd_l  0  {vdd - 0.07}
Vsl    vss_l  0  0.07
Vss    vss    0  0

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* en and b3 switch together behind the buf_8's output resistance for the level
* they switch to (benches/common/drive.spice). The other code bits hold low.
Vin    src    0  pwl(0 {vdd * (1 - rise)} {t0} {vdd * (1 - rise)} {t0 + 100p} {vdd * rise})
Rb3    src    b3  {r_down + (r_up - r_down) * rise}
Ren    src    en  {r_down + (r_up - r_down) * rise}
Vb0    b0     0  0
Vb1    b1     0  0
Vb2    b2     0  0

* ----------------------------------------------------------------------------
* Device under test and the core's gates
* ----------------------------------------------------------------------------
* Bit 3's switches of one bank (XM3s of maid_bank) and the core's enable
* device (XMen of maid_lc), each with drain and source at vss.
Xdut   en b0 b1 b2 b3 en_i b0_i b1_i b2_i b3_i vdd_l vss_l vss  maid_ctlbuf
XMsw3  vss  b3_i  vss  vss  sky130_fd_pr__nfet_01v8 w=448 l=0.15 nf=32 ad=67.2 as=67.2 pd=448 ps=448
XMen   vss  en_i  vss  vss  sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=10 ad=28.8 as=28.8 pd=192 ps=192

.control
set num_threads=1

* Cases: rising and falling input edge
let settle = 0
let k = 1
while k le 2
  let up = 2 - k
  alterparam rise = $&up
  reset
  save v(b3_i) v(en_i) v(vdd_l) v(vss_l)
  tran 2p 16n

  * 10 and 90 % of the inner swing
  meas tran hi avg v(vdd_l) from=0 to=1n
  meas tran lo avg v(vss_l) from=0 to=1n
  let v10 = lo + 0.1*(hi - lo)
  let v90 = lo + 0.9*(hi - lo)
  if up eq 1
    meas tran t10 when v(b3_i)=$&v10 rise=1
    meas tran t90 when v(b3_i)=$&v90 rise=1
    meas tran e90 when v(en_i)=$&v90 rise=1
    let b3_done = t90
    let b3_edge = t90 - t10
    let en_done = e90
  else
    meas tran t90 when v(b3_i)=$&v90 fall=1
    meas tran t10 when v(b3_i)=$&v10 fall=1
    meas tran e10 when v(en_i)=$&v10 fall=1
    let b3_done = t10
    let b3_edge = t10 - t90
    let en_done = e10
  end
  let b3_ns = (b3_done - 1n)*1e9
  let en_ns = (en_done - 1n)*1e9
  let b3_edge_ns = b3_edge*1e9
  if up eq 1
    echo "b3_rise_ns = $&b3_ns"
    echo "b3_rise_10_90_ns = $&b3_edge_ns"
    echo "en_rise_ns = $&en_ns"
  else
    echo "b3_fall_ns = $&b3_ns"
    echo "b3_fall_90_10_ns = $&b3_edge_ns"
    echo "en_fall_ns = $&en_ns"
  end
  if b3_ns gt settle
    let settle = b3_ns
  end
  destroy all
  let k = k + 1
end
echo "b3_settle_ns = $&settle"
.endc

.end
