# ---- fratail_seq: timing constraints (REFCLK 32 MHz; PD asynchronous) ----
current_design fratail_seq

# REFCLK at 32 MHz. Uncertainty: 0.2 ns for setup (REFCLK's jitter and the margin the sign-off
# asks of blocks), 0.05 ns for hold.
create_clock -name refclk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks refclk]
set_clock_uncertainty -hold 0.05 [get_clocks refclk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5 % derates, early and late, on cells and nets (the sign-off's rule for an SDC).
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# Inputs: the plan's pin drive, 100 ps edges through 1 kohm (the resistance is the tables' unit).
set_input_transition 0.1 [all_inputs]
set_drive 1 [all_inputs]

# PD is asynchronous to REFCLK: it sets or clears every flop, closes the clock gate and drives EN
# and ENB with no clock. Its release needs no recovery check against REFCLK: the first gated edge
# after PD falls loads every flop with its own sleep value but the synchroniser's first stage
# (doc/sequencer.md). So its paths keep a bound of 5 ns (set at once, as the plan asks, against
# the analog blocks' nanoseconds) in place of a cycle, and no hold or removal check.
set_input_delay 0 -clock refclk [get_ports pd]
set_max_delay 5 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# Outputs drive the analog blocks' switch gates (loads from their schematics: FCB five lvt
# PMOS, 48 um^2 of gate; ENB and EN thick-oxide switches; FC a 2.6 um MIM and a resistor) and
# READY the bench's 10 fF. Flop to pin within one REFCLK period.
set_load 0.05 [get_ports en]
set_load 0.08 [get_ports enb]
set_load 0.03 [get_ports fc]
set_load 0.5  [get_ports fcb]
set_load 0.01 [get_ports ready]
set_output_delay 0 -clock refclk [all_outputs]
