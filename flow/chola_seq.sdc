# chola_seq: the test-mode sequencer's constraints (ns, pF: the sky130_fd_sc_hd units).
# The chip's clock CLK is 1 kHz. TEST, PD and RST_N come from outside the chip and SEL drives the test mux's
# gates; their budgets are a fifth of the period, counted from the clock tree's mean arrival at the registers
# once the tree is built (/opt/signoff/sdc.tcl; ideal before it).

source /opt/signoff/sdc.tcl

set period 1000000.0 ;# 1 kHz
create_clock -name CLK -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5% derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

set inputs [get_ports {rst_n test pd}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n test pd}]
set_load 0.02 [get_ports sel] ;# the test mux's inv_1 (about 2 fF) and the wire across the chip to it

set outside [at_mean_arrival CLK]
set_input_delay  {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay  {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] [get_ports sel]
set_output_delay {*}$outside -min 0.0 [get_ports sel]
