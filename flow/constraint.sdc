current_design wake_seq

# CLOCK
# ck is clk behind phase_gen's clock gate: 10 MS/s
set clk_period 100
create_clock -name ck -period $clk_period [get_ports ck]
# setup: the clk pin's period jitter; hold: both ends see the same ck edge, so only the tree's own spread
set_clock_uncertainty -setup 0.1 [get_clocks ck]
set_clock_uncertainty -hold 0.02 [get_clocks ck]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# drivers and loads are phase_gen's hand-placed cells: ck from an inv_1, pd_n from a nor2_1, each output
# into two or three gate inputs (up to 15 fF) and 20 um of wire
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports ck]
set_driving_cell -lib_cell sg13g2_nor2_1 -pin Y [get_ports pd_n]
set_load 0.02 [all_outputs]
# the non-overlap latch takes aw and run at the falling edge of clk, half a period after the rising edge
# that launched them
set_output_delay -max [expr {$clk_period / 2}] -clock ck [all_outputs]
set_output_delay -min 0 -clock ck [all_outputs]

# POWER-DOWN
# pd_n resets every register at once; its release needs no timing: only the synchroniser's first register
# takes a 1 at release, and every other register's D is 0 then
set_input_delay 0 -clock ck [get_ports pd_n]
set_false_path -from [get_ports pd_n]
