# ------------------------------------------------------------------------------
#  constraint.sdc   burst_ctrl timing at 10 MHz
# ------------------------------------------------------------------------------

current_design burst_ctrl

set period    100.0
set clock_pin clk

# Clock
create_clock -name clk -period $period [get_ports $clock_pin]
set_clock_uncertainty 0.1 [get_clocks clk]

# Forwarded clocks
# An output in the clock network (the gated pump clock) leaves as a
# generated clock of its own. Timed as data against an output delay, its
# falling edge would set the worst setup slack of the block.
set data_outputs {}
foreach port [all_outputs] {
    if {[sta::is_clock [sta::find_pin [get_full_name $port]]]} {
        create_generated_clock -name [get_full_name $port] -source [get_ports $clock_pin] -divide_by 1 $port
    } else {
        lappend data_outputs $port
    }
}

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Ports
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.02 [all_outputs]

# Port budgets
# below is latched by the comparator on the strobe and read on the next edge,
# so it may arrive up to half a period late. Counting from the mean register
# clock keeps the same budget once the tree has its latency.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {$period / 2}] $data_inputs
set_input_delay  {*}$outside -min 0.0                  $data_inputs
set_output_delay {*}$outside -max 10.0                 $data_outputs
set_output_delay {*}$outside -min 0.0                  $data_outputs
