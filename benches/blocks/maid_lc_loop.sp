maid_lc_loop: small-signal loop gain of the LC core at one code

* ============================================================================
* maid_lc_loop.sp  loop gain gm Rp/2 of the core
* ============================================================================

.include spice/maid_coil.spice

.param code = 15

* ----------------------------------------------------------------------------
* Supplies, bias and bank code
* ----------------------------------------------------------------------------
* The coil's centre tap has its own 0 V lead, so its current is the tail
* current. The injection inputs sit at the buffer's output level through its
* load resistance.
Vdd    vdd   0   {vdd}
Vct    vdd   ct  0
Iref   vdd   iref 100u
Vb0    b0    0   {vdd*(code%2)}
Vb1    b1    0   {vdd*(floor(code/2)%2)}
Vb2    b2    0   {vdd*(floor(code/4)%2)}
Vb3    b3    0   {vdd*(floor(code/8)%2)}
Ven    en    0   {vdd}
Vvs    vs    0   {vdd-0.4}
Vis    is    0   {vdd-0.4}
Rvs    vs    vinj 600
Ris    is    iinj 600

* ----------------------------------------------------------------------------
* Core, coil, and output stage with its load and supply monitor (divider
* parked, as in the locked state)
* ----------------------------------------------------------------------------
Xctl   en b0 b1 b2 b3 en_i b0_i b1_i b2_i b3_i vdd_l vss_l 0  maid_ctlbuf
Xcore  tp tn vinj iinj iref vbn en_i b0_i b1_i b2_i b3_i vdd vdd_l 0  maid_core
Xcoil  tp tn ct 0                                   maid_coil
Xout   tp tn out byp_p byp_n vdd 0 vdd_l vss_l  maid_outbuf
Xsup   0 0 0 byp_p byp_n vdd 0 vdd_l vss_l            maid_railsel
Xnext  out 0 0 vdd vdd next                         sky130_fd_sc_hd__inv_4
Cnext  next  0   10f
Iprobe tp    tn  dc 0 ac 1

.control
set num_threads=1

* Pair transconductance at the balanced operating point. The probe names
* the schematic's pair device, so the deck runs only from
* benches/blocks/blocks_schematic.toml, which gives maid_core no layout; an
* extracted core is flat and renumbered and has no such device.
op
let itail_ma = -1e3*i(vct)
echo "tail_ma = $&itail_ma"
let gm_pair = @m.xcore.xlc.xmp.msky130_fd_pr__nfet_01v8[gm]
set gm_pair = $&gm_pair

* Differential admittance across the tank; its real part at resonance is the
* tank's loss less the pair's negative conductance gm/2
ac lin 401 1.6g 3.2g
let ydiff = 1/(v(tn)-v(tp))
let yim = imag(ydiff)
let yre = real(ydiff)
meas ac f_res when yim=0
meas ac g_net find yre at=f_res
let g_tank = g_net + $gm_pair/2
let loop_gain = $gm_pair/2/g_tank
let rp_ohm = 1/g_tank
let f_res_ghz = f_res/1e9
echo "loop_gain = $&loop_gain"
echo "rp_ohm = $&rp_ohm"
echo "f_res_ghz = $&f_res_ghz"
.endc

.end
