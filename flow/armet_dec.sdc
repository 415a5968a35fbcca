# armet_dec at 20 MS/s
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# stage words
# S1, S3 and the flash decide as CLK falls and S2, S4 as it rises; each word settles within 5 ns of
# its edge and then holds for a whole period.
set early_words [get_ports {t1[*] t3[*] t5[*]}]
set late_words [get_ports {t2[*] t4[*]}]
set_input_delay -clock clk -clock_fall -max 5 $early_words
set_input_delay -clock clk -clock_fall -min 0 $early_words
set_input_delay -clock clk -max 5 $late_words
set_input_delay -clock clk -min 0 $late_words

# outputs
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# PD and rst_n are asynchronous. Their release reaches the flags only through the two-flop
# synchroniser, and the data registers they release are not read until VALID rises
# WAKE_CYCLES + 6 edges later.
set_input_delay -clock clk 0 [get_ports {pd rst_n}]
set_false_path -from [get_ports {pd rst_n}]
