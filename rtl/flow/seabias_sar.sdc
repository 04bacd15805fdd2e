# ----------------------------------------------------------------------------
# seabias_sar.sdc  constraints of the SAR logic
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set period 1000.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# the post-CTS step and the timing bench set the flag
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

# CMP comes from the comparator's minimum-size output inverter
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n pd icalen}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports cmp]

# DAC code buffers, the comparator's strobe and power-down gates and ICAL's
# switch, or off the IP
set_load 0.010 [get_ports {code[*] half strobe cmp_pd ical_on}]
set_load 0.020 [get_ports {done sat}]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------

# CMP is sampled two cycles after STROBE and the outputs hold a static code
# for the analog blocks, so half a period is left on each side of the logic.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max [expr {0.5 * $period}] [get_ports cmp]
set_input_delay  {*}$outside -min 0.0                    [get_ports cmp]
set_output_delay {*}$outside -max [expr {0.5 * $period}] [get_ports {code[*] half strobe done sat cmp_pd ical_on}]
set_output_delay {*}$outside -min 0.0                    [get_ports {code[*] half strobe done sat cmp_pd ical_on}]

# ICALEN passes through one gate to ICAL_ON, whose half period it shares, so
# it is given a quarter period.
set_input_delay  {*}$outside -max [expr {0.25 * $period}] [get_ports icalen]
set_input_delay  {*}$outside -min 0.0                     [get_ports icalen]

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------

# RST_N and PD set and clear registers without CLK, and the two-flop stages
# behind them absorb their release. Their paths keep a bound of 20 ns so that
# PD clears STROBE well inside a cycle, and removal is not checked because
# neither edge is timed against CLK. The zero input delay only ties the ports
# to CLK for check_setup, and the bound replaces its check.
set_input_delay 0.0 -clock clk [get_ports {rst_n pd}]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports {rst_n pd}]
set_false_path -hold -from [get_ports {rst_n pd}]
