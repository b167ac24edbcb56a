current_design tubsteer_decoder

set period 10.0
create_clock -name clk -period $period [get_ports clk]

# the host's flip-flop changes d about 1 ns after its rising edge
set inputs [get_ports {d[*] rst_n}]
set_input_delay -clock clk -max 1.5 $inputs
set_input_delay -clock clk -min 0.5 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# The core's master latches take t and b at the falling edge of clk, so the outputs are
# timed against that edge and must be stable 1 ns ahead of it; they hold 0.2 ns after it.
set outputs [get_ports {t[*] b[*]}]
set_output_delay -clock clk -clock_fall -max 1.0 $outputs
set_output_delay -clock clk -clock_fall -min -0.2 $outputs
set_load 0.05 $outputs

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
