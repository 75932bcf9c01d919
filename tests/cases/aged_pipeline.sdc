create_clock -name clk -period 4 [get_ports clk]
# propagated, so that the report prints the slew at every CLK pin. With an ideal clock the
# checks take the clock transition, which the report does not print there.
set_propagated_clock [get_clocks clk]
set_input_transition 0.35 [get_ports clk]
set_input_transition 0.2 [get_ports {rst_n a b c d sel}]
set_input_delay 0.5 -clock clk [get_ports {a b c d sel}]
set_input_delay 1.0 -clock clk [get_ports rst_n]
set_output_delay 0.5 -clock clk [get_ports q]
set_load 0.005 [get_ports q]
