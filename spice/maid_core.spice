* ============================================================================
* maid_core.spice  drawn core, LC core and tuning bank
* ============================================================================
* The cell that is drawn and extracted as one, so that the metal joining
* the LC core to its bank is checked and extracted with them. The coil
* stays off the core and lands on tp, tn and its centre tap at vdd.

.include maid_lc.spice
.include maid_bank.spice

.subckt maid_core tp tn vinj iinj iref vbn en b0 b1 b2 b3 vdd vdd_l vss
xlc    tp tn vinj iinj iref vbn en vdd vss  maid_lc
xbank  tp tn b0 b1 b2 b3 vdd vdd_l vss      maid_bank

* Fixed tank capacitance, split in two with opposite plates so that the
* bottom plate's capacitance to the substrate loads tp and tn alike
XCfixp tp   tn   sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8  $ half of the fixed capacitance, code 0 near 2.67 GHz on the extracted core
XCfixn tn   tp   sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8  $ matches XCfixp
.ends maid_core
