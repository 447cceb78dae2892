# tulsyn control logic constraints

current_design tulsyn_ctrl

set period 40.0
set io_delay [expr {0.2 * $period}]

# Clocks
create_clock -name ref_clk -period $period [get_ports ref_clk]
create_clock -name div_out -period $period [get_ports div_out]

# The only path between the clocks is the Gray count into its first synchroniser stage.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks div_out]

# Register interface and macro controls
set_input_delay $io_delay -clock ref_clk [get_ports {reg_addr* reg_wdata* reg_write}]
set_output_delay $io_delay -clock ref_clk [get_ports {reg_rdata* en test_en band* lock}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# Reset is asserted asynchronously and released through a synchroniser in each domain.
set_false_path -from [get_ports rst_n]

# Derate both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
