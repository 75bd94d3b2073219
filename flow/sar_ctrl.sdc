# CLOCK
# 2.6 MHz from the hub, through adc_top's clkbuf_2
create_clock -name clk -period 384.615 [get_ports clk]
# The hub's jitter takes setup margin; hold sees the same edge, so only the tree's spread counts.
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Inputs come from kit cells; outputs drive a kit buffer and about 150 um of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.025 [all_outputs]

# ENABLE AND RAIL GOOD
# Asynchronous: they assert reset at once, and the two-flop synchroniser takes the release.
set_false_path -from [get_ports {en rgood}]

# COMPARATOR
# The strobe rises on clk's fall; the SR latch gives the decision within 40 ns at ss_cold and
# holds it until the next strobe, and sar_ctrl reads it on the next rise. 60 ns covers the
# decision, the strobe gate and the wiring.
set_input_delay -clock clk -clock_fall -max 60 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# CONTROLS AND DATA
# Every output settles within 12 ns of the clock edge that moves it: the plate drivers then
# keep their 180 ns to settle before the strobe half a cycle later.
set_output_delay -clock clk -max 180 [all_outputs]
set_output_delay -clock clk -clock_fall -max 180 -add_delay [all_outputs]
set_output_delay -clock clk -min 0 -add_delay [all_outputs]
set_output_delay -clock clk -clock_fall -min 0 -add_delay [all_outputs]

# STROBE
# cclk is the comparator's clock, den & ~clk; nothing samples it with clk, so it has no hold check.
set_false_path -hold -to [get_ports cclk]
