current_design gamlock_logic

# CLOCKS
# clk_logic is the reference halved. div64 is the oscillator over 64, fastest
# at the top of the highest band (6.9 GHz) during the band search.
set clk_period 10.0
create_clock -name clk_logic -period $clk_period [get_ports clk_logic]
create_clock -name div64 -period 9.2 [get_ports div64]
set_clock_uncertainty 0.1 [all_clocks]

# div64 only drives the Gray counter, which clk_logic samples through two
# flip-flops.
set_clock_groups -asynchronous -group clk_logic -group div64

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REGISTER PORT
# The bus is timed by clk_logic at the chip's pins, with 30% of the period
# outside the logic on each side.
set io_delay [expr {0.3 * $clk_period}]
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay $io_delay -clock clk_logic $register_inputs
set_output_delay $io_delay -clock clk_logic [get_ports {reg_rdata[*]}]

# ANALOG CONTROLS
# Band, trim and enables go to the kit buffers in front of the analog blocks,
# which take them as static levels or sample them a cycle later.
set controls [get_ports {band[*] icp_trim[*] pump_en pfd_rst preset vco_en tail_bypass div_release lock cal_fail}]
set_output_delay 0 -clock clk_logic $controls

# rst_n is asynchronous and released through the reset synchroniser.
set_false_path -from [get_ports rst_n]

# LOADS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.010 [all_outputs]
