current_design weatherband_logic

set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports CLK]

# CLKC_A is CLK inverted and gated by the trial window, forwarded to the comparator, so it
# carries this clock and no output delay
create_generated_clock -name clkc -source [get_ports CLK] -combinational -invert [get_ports CLKC_A]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# bit 9's switch pair has 25 um of gate, its copy in INN's array the same, PD about as much
set_load 0.05 [get_ports {PD_A B9_A STEP_A}]
set_load 0.025 [get_ports {RST_A ARM_A CLKC_A B8_A B7_A B6_A B5_A B4_A B3_A B2_A B1_A B0_A}]
set_load 0.01 [get_ports {CODE[*] VALID}]

# COMP comes from the comparator's output latch, which changes only when a decision is made
# after CLKC rises. It is sampled on the next rising edge of CLK, 12.5 ns after CLKC rose, and
# 10 ns of that are the comparator's (it decides in 7.7 ns at ss_cold).
set_input_delay -clock clkc -max 10.0 [get_ports COMP]
set_input_delay -clock clkc -min 0.0 [get_ports COMP]

# EDGE1 and EDGE2 are asynchronous and enter two-stage synchronisers. 5 ns keeps an edge that
# arrives before ARM falls within the frame that judges it.
set_input_delay -clock clk 0.0 [get_ports {EDGE1 EDGE2}]
set_max_delay -ignore_clock_latency 5.0 -from [get_ports {EDGE1 EDGE2}]
set_false_path -hold -from [get_ports {EDGE1 EDGE2}]

# PD and RST_N are asynchronous. They set and clear registers directly, PDA and VALID follow PD at
# once and their release is synchronised, so one cycle bounds them and hold does not apply.
set_input_delay -clock clk 0.0 [get_ports {PD RST_N}]
set_max_delay -ignore_clock_latency $clk_period -from [get_ports {PD RST_N}]
set_false_path -hold -from [get_ports {PD RST_N}]

# the analog blocks act half a cycle after the edge that changes an analog pin (CLKC rises 12.5 ns
# after a trial bit is set, ARM 12.5 ns after RST falls), so every analog pin must settle within
# 3 ns of either clock edge, leaving the DAC and the reset switches 9.5 ns
set analog_outputs [get_ports {PD_A RST_A ARM_A STEP_A B9_A B8_A B7_A B6_A B5_A B4_A B3_A B2_A B1_A B0_A}]
set_output_delay -clock clk -max 9.5 $analog_outputs
set_output_delay -clock clk -clock_fall -max 9.5 -add_delay $analog_outputs
set_output_delay -clock clk -min 0.0 -add_delay $analog_outputs
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $analog_outputs

# CODE and VALID change once a frame and are read outside on the same clock
set_output_delay -clock clk -max 5.0 [get_ports {CODE[*] VALID}]
set_output_delay -clock clk -min 0.0 [get_ports {CODE[*] VALID}]
