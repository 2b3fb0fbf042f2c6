# =============================================================================
# devices.tcl  draw each distinct device of maid_core once, with the kit's own
# device procedures (sky130A.tcl through magic::gencell_makecell)
# =============================================================================
# Run by layout/maid_core.py as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/devices.tcl
# with MAID_DEVICES naming a list file of lines "name procedure key value ...",
# and MAID_OUT the folder that gets one GDS per device, named after it.

set list [open $env(MAID_DEVICES)]
set lines [split [read $list] "\n"]
close $list
foreach line $lines {
    if {[llength $line] < 2} { continue }
    set name [lindex $line 0]
    set proc [lindex $line 1]
    set cell [magic::gencell_makecell sky130::$proc {*}[lrange $line 2 end]]
    load $cell
    cellname rename $cell $name
    gds write $env(MAID_OUT)/$name.gds
    puts "drew $name"
}
quit -noprompt
