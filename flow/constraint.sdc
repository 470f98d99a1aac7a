# tolfuse sequencer constraints

set period 100.0

# A and DIN must stand 20 ns before the macro captures them, so the macro-facing
# ports (DOUT too) get 20 % of the period. The tester-facing ports get 30 % for the tester's
# own clock skew and board delay.
set macro_share 0.20
set tester_share 0.30

create_clock -name clk -period $period [get_ports clk]

# Minimum delays are 0, so hold is checked against a port that changes right at
# the clock edge.

# constrain the macro-facing ports
set macro_inputs [get_ports {dout[*]}]
set macro_outputs [get_ports {a[*] din pgm rd vfy}]
set_input_delay -max [expr {$macro_share * $period}] -clock clk $macro_inputs
set_input_delay -min 0 -clock clk $macro_inputs
set_output_delay -max [expr {$macro_share * $period}] -clock clk $macro_outputs
set_output_delay -min 0 -clock clk $macro_outputs

# constrain the tester-facing ports
# rst_n is timed as an ordinary input, so that its release gets recovery and
# removal checks at every flop that it clears.
set tester_inputs [get_ports {rst_n start address[*] data pulse_cycles[*]}]
set tester_outputs [get_ports {busy done flag pulses[*]}]
set_input_delay -max [expr {$tester_share * $period}] -clock clk $tester_inputs
set_input_delay -min 0 -clock clk $tester_inputs
set_output_delay -max [expr {$tester_share * $period}] -clock clk $tester_outputs
set_output_delay -min 0 -clock clk $tester_outputs
