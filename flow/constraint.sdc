# =============================================================================
# constraint.sdc  clocks, ports and crossings of maid_cal
# =============================================================================

current_design maid_cal

set ref_period   20.0
set div_period   5.3
set port_share   0.2
set min_share    0.05
set output_load  0.02

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------

# div16 is the tank divided by 16, so 5.3 ns covers a 2.9 GHz tank.
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div16   -period $div_period [get_ports div16]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set sync_inputs [get_ports {start target[*]}]
set outputs     [get_ports {code[*] inj_en div_en done out_of_range}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load $output_load $outputs

set_input_delay  -clock ref_clk -max [expr {$ref_period * $port_share}] $sync_inputs
set_input_delay  -clock ref_clk -min [expr {$ref_period * $min_share}] $sync_inputs
set_output_delay -clock ref_clk -max [expr {$ref_period * $port_share}] $outputs
set_output_delay -clock ref_clk -min 0.0 $outputs

# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

# rst_n and en are asynchronous and end on two-flop synchronisers. Each path
# is held to 2 ns, short against the div16 period, and has no hold check. The
# zero input delay only gives the timer a start point, and the bound replaces
# the clock relationship.
set async_inputs [get_ports {rst_n en}]
set async_ends   [get_pins {ref_rst_meta*/RESET_B ref_rst_n*/RESET_B
                            div_rst_meta*/RESET_B div_rst_n*/RESET_B en_meta*/D}]
set_input_delay -clock ref_clk 0.0 $async_inputs
set_max_delay 2.0 -from $async_inputs -to $async_ends
set_false_path -hold -from $async_inputs -to $async_ends

# window enters the div16 domain through window_meta and window_sync. The
# crossing is held to one div16 period with the tree latency left out, and
# has no hold check.
set window_start [get_pins {window$*/CLK}]
set window_end   [get_pins {window_meta*/D}]
set_max_delay $div_period -ignore_clock_latency -from $window_start -to $window_end
set_false_path -hold -from $window_start -to $window_end

# count is read in READ, 60 ns after window falls. It stops within three div16
# cycles, under 30 ns for a tank above 1.7 GHz, so the bus has been still for
# 30 ns when it is read. The crossing is held to one ref_clk period with the
# tree latency left out, and has no hold check.
set count_start [get_pins {count[*]*/CLK}]
set_max_delay $ref_period -ignore_clock_latency -from $count_start -to [get_clocks ref_clk]
set_false_path -hold -from $count_start -to [get_clocks ref_clk]

# An empty pin list would widen an exception to every path, so the synthesised
# names are checked here.
foreach {pins size} [list $async_ends 5 $window_start 1 $window_end 1 $count_start 8] {
    if {[llength $pins] != $size} {
        error "crossing pins do not match the netlist: [llength $pins] of $size"
    }
}
