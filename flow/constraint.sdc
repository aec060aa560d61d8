# rumba_seq timing constraints

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate of 5%, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# CLK and PD come through kit buffers, VDDD_OK from the detector's output stage, which is no
# stronger than a buffer, and each output drives one level-shifter input.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {CLK PD VDDD_OK}]
set_load 0.01 [get_ports {EN PRE READY}]

# PD and VDDD_OK
# Both are asynchronous. Either resets every flop and closes the clock gate, and a release is
# harmless at any clock phase because every flop but the first synchroniser stage holds D at its
# reset value until EN rises. We therefore bound their delay to the reset pins and the gate at a
# tenth of the period instead of timing them against CLK, and drop their hold and removal checks.
# Without the input delay the clock gate's GATE pin is left unconstrained.
set_input_delay 0.0 -clock clk [get_ports {PD VDDD_OK}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {PD VDDD_OK}]
set_false_path -hold -from [get_ports {PD VDDD_OK}]

# Outputs
# The level shifters and the analog blocks act on EN, PRE and READY without a clock, so each must
# settle within 10 ns of the clock edge.
set_output_delay -max [expr {$clk_period - 10.0}] -clock clk [get_ports {EN PRE READY}]
set_output_delay -min 0.0 -clock clk [get_ports {EN PRE READY}]
