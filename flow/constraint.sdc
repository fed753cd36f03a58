# ------------------------------------------------------------------------------
# constraint.sdc    clock, tester ports and derates of the sequencer
# ------------------------------------------------------------------------------
current_design sequencer

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set port_delay 100
set inputs     [get_ports {rst_n start}]
set outputs    [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 $outputs

set_input_delay  $port_delay -clock clk $inputs
set_output_delay $port_delay -clock clk $outputs

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
