# Constraints of the calibration controller (rtl/stiloop_cal.sv) for the stock ORFS flow and for
# the sign-off timing of flow/sta.tcl. One clock: the modulator's 256 kHz sample clock.
current_design stiloop_cal

# T_s = 1 / 256 kHz = 3.906 us (architecture, section 2)
set clk_period 3906.0
create_clock -name clk -period $clk_period [get_ports clk]
# jitter of the sample clock for setup; a hold check compares one edge with itself
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
# on-chip drivers, within the Liberty tables' 2.5 ns
set_input_transition 1.0 [all_inputs]

# bs comes from the comparator's SR latch, which changes after phic rises at the start of the
# non-overlap gap after clk rises (not after the gap): 15-100 ns gap over corners plus 10 ns
# decision, so 200 ns bounds its latest change with margin. Its earliest change, measured in CI's
# step waves of the whole circuit (extracted INT1; design review N5): 9.5 ns after the clock
# edge at ff_1p32V_m40C, 12.3 ns at tt_1p20V_27C, 17.0 ns at ss_1p08V_85C; the minimum input
# delay is the earliest of them less 8 ns of margin (clock-tree skew to the controller,
# mismatch, the other corners): 1.5 ns. rst_n (the chip's power-on reset) and everything else
# outside are held to the same window.
set_input_delay -clock clk -max 200.0 [all_inputs -no_clocks]
set_input_delay -clock clk -min 1.5 [all_inputs -no_clocks]

# trim, ready, emit_en and mod_rst drive static switch gates and the modulator's reset, which
# must settle within the first half cycle (phi1, clk high)
set_output_delay -clock clk -max [expr {$clk_period / 2.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]

# 5% on-chip variation on every cell and wire delay, in the flow's repair and at sign-off
set_timing_derate -early 0.95
set_timing_derate -late 1.05
