# fusret_ctrl constraints

# Clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# Drivers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Inputs from the system
set system_inputs [get_ports {rst_n ce we ret addr[*] din[*]}]
set_input_delay -clock clk -max 4.0 $system_inputs
set_input_delay -clock clk -min 1.0 $system_inputs

# Sense latch outputs
# q settles within the read access limit of 5 ns after the edge and passes
# through the dout gates to the system in the same cycle.
set_input_delay -clock clk -max 5.0 [get_ports {q[*]}]
set_input_delay -clock clk -min 1.0 [get_ports {q[*]}]

# Outputs to the system
set system_outputs [get_ports {ready dout[*]}]
set_output_delay -clock clk -max 4.0 $system_outputs
set_output_delay -clock clk -min 0.0 $system_outputs
set_load 0.010 $system_outputs

# Outputs to the periphery
# The access runs self-timed from the edge, so the address, data, write
# select, iso and clk_acc must reach the decoder, the write drivers and the
# timing block within 2 ns of it, leaving 3 ns of the read access limit to
# the array.
set periphery [get_ports {a[*] d[*] wr clk_acc iso}]
set_output_delay -clock clk -max [expr {$clk_period - 2.0}] $periphery
set_output_delay -clock clk -min 0.0 $periphery
set_load 0.010 [get_ports {a[*] d[*] wr clk_acc}]
set_load 0.050 [get_ports iso]

# clk_acc carries the gated clock itself and is timed as data from its
# rising edge. Its falling edge follows the clock's low phase, which the
# access does not use, so it is left out.
set_false_path -fall_to [get_ports clk_acc]

# Header gates
# The loads are the gate capacitances of the thick-oxide headers in
# spice/power_switch.sp at tt, rounded up for the wires (hp2_n drives the
# 1400 um periphery header). The periphery must be up by the next edge after
# a wake, so the slowest delay chain is timed to that edge with 4 ns left for
# the rail to settle.
set headers [get_ports {ha_n hr_n hp_n hp2_n}]
set_output_delay -clock clk -max 4.0 $headers
set_output_delay -clock clk -min 0.0 $headers
set_load 0.080 [get_ports ha_n]
set_load 0.040 [get_ports {hr_n hp_n}]
set_load 2.000 [get_ports hp2_n]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
