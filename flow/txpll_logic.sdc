current_design txpll_logic

# CLOCKS
# clk_count follows the free-running tank during band search, up to 71.2 MHz at code 0 at fast.
create_clock -name clk_logic -period 8.0 [get_ports clk_logic]
create_clock -name clk_count -period 13.333 [get_ports clk_count]
create_clock -name pclk -period 10.0 [get_ports pclk]
set_clock_uncertainty 0.1 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# Every crossing between these passes two flip-flops or a toggle handshake.
set_clock_groups -asynchronous -group clk_logic -group clk_count -group pclk

# BUS
set_input_delay 3.0 -clock pclk [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set_output_delay 3.0 -clock pclk [get_ports {prdata[*] pready pslverr}]

# CONTROLS AND STATUS
set_output_delay 1.6 -clock clk_logic [get_ports {bias_en vtune_hold fll_en ss_en band[*] trim[*] lock fail state[*]}]
set_output_delay 2.6 -clock clk_count [get_ports ref_lost]

# The power-on reset asserts asynchronously and is released through two flip-flops in each domain,
# and peakdet's comparator is synchronised on clk_logic.
set_false_path -from [get_ports {rst_n amp_high}]

# LOADS
set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
