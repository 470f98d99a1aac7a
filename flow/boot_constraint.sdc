# tolfuse power-up reader constraints

set period 100.0

# The macro-facing ports get 20 % of the period, as the sequencer's, for the macro's
# 20 ns of setup. The chip-facing ports get 30 % for the trim logic's own skew.
set macro_share 0.20
set chip_share 0.30

create_clock -name clk -period $period [get_ports clk]

# Minimum delays are 0, so hold is checked against a port that changes right at
# the clock edge.

# constrain the macro-facing ports
# READY clears the synchroniser at once, so it is timed as an ordinary input and gets
# recovery and removal checks there.
set macro_inputs [get_ports {dout[*] ready}]
set macro_outputs [get_ports {a[*] din pgm rd vfy msel[*]}]
set_input_delay -max [expr {$macro_share * $period}] -clock clk $macro_inputs
set_input_delay -min 0 -clock clk $macro_inputs
set_output_delay -max [expr {$macro_share * $period}] -clock clk $macro_outputs
set_output_delay -min 0 -clock clk $macro_outputs

# constrain the chip-facing ports
# rst_n is timed as an ordinary input, so that its release gets recovery and
# removal checks at every flop that it clears.
set chip_inputs [get_ports {rst_n}]
set chip_outputs [get_ports {valid trim_word[*] margin_mask[*] blank}]
set_input_delay -max [expr {$chip_share * $period}] -clock clk $chip_inputs
set_input_delay -min 0 -clock clk $chip_inputs
set_output_delay -max [expr {$chip_share * $period}] -clock clk $chip_outputs
set_output_delay -min 0 -clock clk $chip_outputs
