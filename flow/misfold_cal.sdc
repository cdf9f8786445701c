# misfold_cal timing constraints

current_design misfold_cal

# 10 MHz calibration clock
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_transition 1.0 [get_ports clk]

# The comparator decides while CLK is low and CMP settles within 2.5 ns of the fall, so the
# latest arrival is set 10 ns after the fall. CMP also drops soon after a rising edge, when
# CMPEN falls and clears the comparator's latch, so the earliest arrival is 1 ns.
set_input_delay -clock clk -max 60.0 [get_ports cmp]
set_input_delay -clock clk -min 1.0 [get_ports cmp]

# en and rst_n come from the chip's sequencer on the same clock
set_input_delay -clock clk -max 20.0 [get_ports {en rst_n}]
set_input_delay -clock clk -min 1.0 [get_ports {en rst_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp en rst_n}]

# The trim code and CMPEN must be at the switch drivers 5 ns after the rising edge, well
# ahead of the next evaluation at the falling edge.
set_output_delay -clock clk -max 95.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]
