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
.ends maid_core
