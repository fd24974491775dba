current_design seq

create_clock -name CLK -period 1.25 [get_ports CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [delete_from_list [all_inputs] [get_ports CLK]]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The testbench changes every input on the falling edge at the CLK pin, half a tick before the
# capture edge, so inputs count from that edge and not from the tree. The 0.1 ns covers the
# testbench bridge's 50 ps edge ahead of the kit buffers that drive the pins.
set_input_delay -clock CLK -clock_fall -max 0.1 $inputs
set_input_delay -clock CLK -clock_fall -min 0.0 $inputs

# The outputs feed only the analog blocks inside the macro, which see the phases against one
# another, so they count from the registers' mean clock arrival. Each must settle before the next
# rising edge there: a whole tick for a phase flop, and half a tick for the stretched SAE, which
# must fall before t1 of the next access.
source /opt/signoff/sdc.tcl
set registers [at_mean_arrival CLK]
set_output_delay {*}$registers -max 0.0 [all_outputs]
set_output_delay {*}$registers -min 0.0 [all_outputs]
