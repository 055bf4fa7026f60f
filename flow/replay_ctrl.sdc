# replay_ctrl constraints

source /opt/signoff/sdc.tcl
# The flow sources this file inside a procedure, so the macro figures are read at global level.
uplevel #0 [list source $::env(CONTROLLER_FLOW_DIR)/macro_pins.tcl]

set clk_period 5.0

# Macro figures for this session. A session that sets macro_corner (ss or ff) takes that corner's
# figures. The flow's repair loads both Liberty corners and leaves it unset, so each delay then takes
# the worse of the two.
proc macro_figure {name side} {
    upvar #0 macro_pins macro_pins
    if {[info exists ::macro_corner]} {
        return $macro_pins($::macro_corner,$name)
    }
    return [tcl::mathfunc::$side $macro_pins(ss,$name) $macro_pins(ff,$name)]
}

# the OR gate that drives macro_clk, found behind any port buffer
proc clock_switch_pin {} {
    set gates {}
    foreach cell [get_fanin -to [get_ports macro_clk] -flat -only_cells] {
        if {[string match sg13g2_or2_* [get_property $cell ref_name]]} { lappend gates $cell }
    }
    if {[llength $gates] != 1} {
        error "expected one OR gate ahead of macro_clk, found [llength $gates]"
    }
    return [get_pins -of_objects [lindex $gates 0] -filter "direction == output"]
}

# the gate's clock input and its divider input, told apart by the register behind the latter
proc clock_switch_inputs {output} {
    set clock_pin {}
    set enable_pin {}
    foreach pin [get_pins -of_objects [get_cells -of_objects $output] -filter "direction == input"] {
        set registers 0
        foreach cell [get_fanin -to $pin -flat -only_cells] {
            if {[string match sg13g2_df* [get_property $cell ref_name]]} { incr registers }
        }
        if {$registers} { lappend enable_pin $pin } else { lappend clock_pin $pin }
    }
    if {[llength $clock_pin] != 1 || [llength $enable_pin] != 1} {
        error "the clock switch's inputs are not one clock and one register output"
    }
    return [list $clock_pin $enable_pin]
}

# clocks
create_clock -name clk -period $clk_period [get_ports clk]

# The switch output is its own -combinational clock and the master of the forwarded one, so the
# divider register behind the gate's other input takes no part in the clock's latency.
create_generated_clock -name macro_clk_switch -source [get_ports clk] -combinational [clock_switch_pin]
create_generated_clock -name macro_clk -source [clock_switch_pin] -master_clock macro_clk_switch \
    -combinational [get_ports macro_clk]

# The divider register may change only while clk holds the switch output high: after clk rises at
# the gate and before it falls. These data checks time that, one on each edge of the same cycle,
# with 0.1 ns to spare for the gate's input slopes. The multicycle settings move the checks from
# OpenSTA's default zero-cycle pairing to those two edges.
lassign [clock_switch_inputs [clock_switch_pin]] switch_clock_pin switch_enable_pin
set_data_check -rise_from $switch_clock_pin -to $switch_enable_pin -hold 0.1
set_data_check -fall_from $switch_clock_pin -to $switch_enable_pin -setup 0.1
set_multicycle_path -setup 1 -through $switch_enable_pin
set_multicycle_path -hold -1 -through $switch_enable_pin

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set core_inputs [get_ports {read_valid read_address* write_valid write_address* write_data* power_down_request rst_n}]
set core_outputs [get_ports {ready read_data* read_data_valid power_down replays*}]
set macro_outputs [get_ports {macro_raddr* macro_ren macro_waddr* macro_wen macro_wdata* macro_pd}]
set macro_inputs [get_ports {macro_rdata* macro_err}]

set_driving_cell -lib_cell sg13g2_buf_4 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 $core_inputs
set_driving_cell -lib_cell sg13g2_buf_4 $macro_inputs
set_load 0.010 $core_outputs
set_load 0.010 $macro_outputs
set_load [expr {[macro_figure clk_pin_ff max] / 1000.0}] [get_ports macro_clk]

# core side
# We give the core 40% of the period on either side (2.0 ns) against the mean arrival of clk at
# the registers, and no hold margin beyond the edge itself.
set core_clock [at_mean_arrival clk]
set_input_delay {*}$core_clock -max [expr {0.4 * $clk_period}] $core_inputs
set_input_delay {*}$core_clock -min 0.0 $core_inputs
set_output_delay {*}$core_clock -max [expr {0.4 * $clk_period}] $core_outputs
set_output_delay {*}$core_clock -min 0.0 $core_outputs

# macro side
# The pins are registered at macro_clk rising, so the outputs need the macro's setup before and its
# hold after that edge at the macro_clk port. RDATA and ERR leave the macro after macro_clk falls.
set_output_delay -clock macro_clk -max [macro_figure setup_ns max] $macro_outputs
set_output_delay -clock macro_clk -min [expr {-[macro_figure hold_ns max]}] $macro_outputs
set_input_delay -clock macro_clk -clock_fall -max [macro_figure rdata_max_ns max] [get_ports macro_rdata*]
set_input_delay -clock macro_clk -clock_fall -min [macro_figure rdata_min_ns min] [get_ports macro_rdata*]
set_input_delay -clock macro_clk -clock_fall -max [macro_figure err_max_ns max] [get_ports macro_err]
set_input_delay -clock macro_clk -clock_fall -min [macro_figure err_min_ns min] [get_ports macro_err]
