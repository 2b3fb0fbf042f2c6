* ============================================================================
* maid_qcore.spice  quadrature core, LC core, bank and coupling
* ============================================================================
* Two of these form maid_quad's parallel quadrature oscillator. Each tank
* carries a coupling pair whose gates (cp, cn) take the other core's tank,
* core I in phase and core Q in anti-phase. With Y the net admittance of a
* tank, gc the coupling transconductance and phi its phase, Y vI = -gc vQ
* and Y vQ = gc vI, so Y = +/- j gc exp(j phi). The sequence with vQ
* lagging vI sits at 2C dw = gc cos(phi), above resonance, and needs
* Gm = G + gc sin(phi) from the pair; the other sits below resonance and
* needs G - gc sin(phi). A lag (phi < 0) therefore favours the upper
* sequence. The bare pair lags by 8 degrees small-signal (tt), too little:
* started in the lower sequence the cores stayed there with up to 250 ohm
* of gate resistance and turned within 25 ns at 400 ohm (tt, code 8, on the
* schematic, 150 um pair). XRgp and XRgn, 600 ohm into the gates, lag the
* coupling by 72 degrees small-signal (tt, 2.5 GHz).
*
* The coupling pair has a tail of its own, 1.0 mA (m = 0.33 of the pair's
* 3.0 mA), because the core's tail has no loop gain to spare at code 15 and
* ss_hot. Injection that starts at a poor input phase leaves the two tanks'
* amplitudes apart, and the phase off, for tens of ns. More coupling
* current evens them faster: 60 ns after
* injection at ff_cold the phase was off by 4.0, 3.4 and 2.9 degrees at
* m = 0.15, 0.27 and 0.35 (on the schematic). The core's bias diode takes
* 100 uA on iref, and irefo returns a copy of it for the other core.

.include maid_lc.spice
.include maid_bank.spice

.subckt maid_qcore tp tn cp cn vinj iinj iref irefo vbn en b0 b1 b2 b3 vdd vdd_l vss
xlc    tp tn vinj iinj iref vbn en vdd vss  maid_lc
xbank  tp tn b0 b1 b2 b3 vdd vdd_l vss      maid_bank

* ----------------------------------------------------------------------------
* Fixed tank capacitance
* ----------------------------------------------------------------------------
* Smaller than maid_core's 11.8 um side, because the coupling pair adds
* gate and drain to each node and the upper sequence lifts the frequency by
* less.
* The side splits the margins of code 0 at ss_hot and code 15 at ff_cold.
XCfixp tp   tn   sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6  $ half of the fixed capacitance, trimmed for the coupling's load
XCfixn tn   tp   sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6  $ matches XCfixp

* ----------------------------------------------------------------------------
* Coupling pair
* ----------------------------------------------------------------------------
XRgp   cp   gp   vss  sky130_fd_pr__res_high_po w=5.73 l=9.3  $ 600 ohm, lags the coupling, wide for the gate's charging current
XRgn   cn   gn   vss  sky130_fd_pr__res_high_po w=5.73 l=9.3  $ matches XRgp
XMcp   tp   gp   qs   vss  sky130_fd_pr__nfet_01v8 w=190 l=0.15 nf=38 ad=28.5 as=28.5 pd=190 ps=190  $ the pair's current density, 5 um fingers
XMcn   tn   gn   qs   vss  sky130_fd_pr__nfet_01v8 w=190 l=0.15 nf=38 ad=28.5 as=28.5 pd=190 ps=190  $ matches XMcp

* ----------------------------------------------------------------------------
* Coupling tail
* ----------------------------------------------------------------------------
XRqb   vbn  qb   vss  sky130_fd_pr__res_high_po w=0.35 l=10  $ 10 kohm, keeps the tail's kickback off vbn
XCqb   qb   vss  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF, holds qb
XMqt   qs   qb   qw   vss  sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=10 ad=3.625 as=3.625 pd=30.8 ps=30.8  $ ten 100 uA units of XMref
XMqe   qw   en   vss  vss  sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=5 ad=9 as=9 pd=60 ps=60  $ 6 um for each 100 uA, as the core's enable

* ----------------------------------------------------------------------------
* Reference copy for the other core
* ----------------------------------------------------------------------------
XMro   rp    vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 100 uA copy of XMref
XMrd   rp    rp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=200 l=2 nf=8 ad=30 as=30 pd=200 ps=200  $ as the core's XMpd, low overdrive at ss_cold
XMrm   irefo rp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=200 l=2 nf=8 ad=30 as=30 pd=200 ps=200  $ matches XMrd
.ends maid_qcore
