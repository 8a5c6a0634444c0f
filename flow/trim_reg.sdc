# Trim register timing constraints

current_design trim_reg

# The tester runs sck at 10 MHz, as in herlume/serial.py. The register is
# loaded once per trim, so a faster port would gain nothing.
set period 100.0

# serial clock
create_clock -name sck -period $period [get_ports sck]

# The update strobe opens the code latches, so it is a clock of its own. The
# tester pulses it in a fifth period without an sck pulse, three quarters of
# a period from the nearest rising edge. Here it repeats in every period a
# quarter period clear of the rising edges, which is tighter.
create_clock -name upd -period $period \
  -waveform [list [expr {$period / 4}] [expr {3 * $period / 4}]] [get_ports upd]

# The specification's 5% derate covers on-chip variation on every delay.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The tester's edges take 1 ns.
set_input_transition 1.0 [all_inputs]

# The tester changes sdi with the falling edge of sck. In a daisy chain the
# register before launches sdi from its own falling edge, with its clock up
# to 1 ns early or late, and 5 ns covers both.
set_input_delay -clock sck -clock_fall -max 5.0 [get_ports sdi]
set_input_delay -clock sck -clock_fall -min -1.0 [get_ports sdi]

# The tester moves rst_n only while sck is idle. It is timed as if it moved
# a quarter period after a rising edge, give or take 5 ns, so its recovery
# and removal checks keep about a quarter period from every sck edge.
set_input_delay -clock sck -max [expr {$period / 4 + 5.0}] [get_ports rst_n]
set_input_delay -clock sck -min [expr {$period / 4 - 5.0}] [get_ports rst_n]

# The code lines drive the feedback array's inverters and wiring, and sdo
# drives the next register's pin.
set_load 0.02 [all_outputs]

# sdo must reach the next register within the 5 ns after the falling edge
# that its sdi is given above, and that register's clock can be 1 ns late.
set_output_delay -clock sck -max [expr {$period / 2 - 5.0}] [get_ports sdo]
set_output_delay -clock sck -min -1.0 [get_ports sdo]

# The code only sets analog switches and has no capture clock. It must settle
# within a quarter period of the edge that moves it, long before a charge is
# fired, and it has no hold requirement, which the zero minimum states.
set_max_delay [expr {$period / 4}] -to [get_ports {code[*]}]
set_min_delay 0.0 -to [get_ports {code[*]}]

# Asserting rst_n sets every output through the clear arcs, which the flow
# times (flow/timing.tcl). Its paths to the code start at its input delay and
# get a quarter period after that. A reset clears every register of a daisy
# chain and the code latches at once, so nothing samples sdo, or the cleared
# shift register at the latches' data, while rst_n is low, and those paths
# are false. The release of rst_n keeps its recovery and removal checks.
set_max_delay [expr {$period / 2 + 5.0}] -from [get_ports rst_n] -to [get_ports {code[*]}]
set_false_path -from [get_ports rst_n] -to [get_ports sdo]
set_false_path -from [get_ports rst_n] -through [all_registers -edge_triggered -output_pins] \
  -to [all_registers -level_sensitive -data_pins]
