# Timing constraints of orvote_tmr4: one clock, inputs and outputs at a fifth of the period.
current_design orvote_tmr4

set clk_period 5.0
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]

set non_clock_inputs [all_inputs -no_clocks]
set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock clk $non_clock_inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]

# rst_n may be released at any time: the synchroniser of two or_dfftgr_x1 takes it, so the
# recovery check from this port to their RN holds only for a release in step with clk. err's
# own reset is released from the second synchroniser flop and is timed from there.
