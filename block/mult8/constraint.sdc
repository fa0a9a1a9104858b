# mult8 timing constraints for the flow and for sign-off STA. Every value here is
# one of block/mult8/spec.tcl (clock 15.0 ns, I/O delays 20% of it, 10 fF loads,
# limits); tests/1-central/86_block_spec.tcl checks what STA applied against it.
# Derates and corners are applied at sign-off from the spec (scripts/block_sta.tcl).
current_design mult8
create_clock -name clk -period 15.000 [get_ports clk]
set_input_delay 3.000 -clock clk [all_inputs -no_clocks]
set_output_delay 3.000 -clock clk [all_outputs]
set_load 0.010 [all_outputs]
set_max_transition 1.500 [current_design]
set_max_fanout 10 [current_design]
