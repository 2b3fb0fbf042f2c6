# =============================================================================
# lef.tcl  LEF abstract of a drawn cell, written by Magic
# =============================================================================
# Run by make lef as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl
# with MAID_GDS the cell's GDS, MAID_CELL its name and MAID_LEF the file to
# write. Labels drawn with the pin purpose become pins, labels that only
# name inner nets stay out, and everything else is hidden under
# obstructions, so the abstract gives an integrator the outline, the pins
# and the blocked metal.

gds read $env(MAID_GDS)
load $env(MAID_CELL)
select top cell
lef write $env(MAID_LEF) -hide
quit -noprompt
