current_design sh_ctrl

# clock
# closed at 20 ns against the channel's 25 ns, which keeps 25 % of the period in reserve
set clk_period 20.0
create_clock -name CLK -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
set_input_transition 0.20 [get_ports CLK]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set data_inputs [get_ports {RST_N TEST_EN TEST_SIDE K[*]}]
set phase_outputs [get_ports {TRACK SEL[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.010 $phase_outputs
set_load 0.020 [get_ports STROBE]

# inputs
# launched on the rising edge, so the falling-edge registers see half a period.
# TEST_EN, TEST_SIDE and RST_N are asynchronous and pass synchronisers, and K is
# read only on entry to a test sequence, so for them this bounds the wiring only.
set_input_delay -max [expr {0.2 * $clk_period}] -clock CLK $data_inputs
set_input_delay -min 0.0 -clock CLK $data_inputs

# outputs
# the phase generator gates CLK with TRACK, so TRACK and SEL launched on the
# falling edge must settle before the next rising edge. an output delay of 0
# against that edge leaves half a period. it counts from the edge at the CLK
# port, not from the mean arrival at the registers, because the nand2 gates the
# clock as it enters the channel. STROBE gets the same budget.
set_output_delay -max 0.0 -clock CLK [get_ports {TRACK STROBE SEL[*]}]
set_output_delay -min 0.0 -clock CLK [get_ports {TRACK STROBE SEL[*]}]
