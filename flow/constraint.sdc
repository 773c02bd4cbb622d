# ==========================================================================
# constraint.sdc    ondac_seq clock and pins at 32 MHz
# ==========================================================================
current_design ondac_seq

set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]

# Pin drive and load
# A code bit drives about 3 fF of select inverter in the tree. Every output
# is given 10 fF, which covers that and the wire.
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# Asynchronous inputs
set_input_delay 0 -clock clk [get_ports {d[*] pd}]
# d is asynchronous and the code loads only after d has held for a whole period, so one period bounds it and no hold check applies
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {d[*]}]
set_false_path -hold -from [get_ports {d[*]}]
# pd is asynchronous and its release can only lower the clock gate's input, so one period bounds it and no hold check applies
set_max_delay $clk_period -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# Outputs to the pin and the analog core
set_output_delay 0 -clock clk [all_outputs]
