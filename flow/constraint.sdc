# mitvga_ctrl timing: SPI mode 0 from a microcontroller
current_design mitvga_ctrl

# 20 MHz sclk
# Common microcontrollers drive SPI at a few MHz up to about 20 MHz, so we
# close the block at 20 MHz to cover a fast master with margin to spare.
set period 50.0
create_clock -name sclk -period $period [get_ports sclk]
set_clock_uncertainty -setup 0.5 [get_clocks sclk]
set_clock_uncertainty -hold 0.05 [get_clocks sclk]
set_clock_transition 1.0 [get_clocks sclk]

# master outputs
# sdi changes within 10 ns after a falling edge of sclk, board included.
# cs_n and rst_n move only while sclk is idle low, never sooner than 10 ns
# after a falling edge, which keeps the falling-edge flops' removal check
# (reset by cs_n) from being timed against an edge that is not there.
set_input_delay -clock sclk -clock_fall -max 10.0 [get_ports {sdi cs_n rst_n}]
set_input_delay -clock sclk -clock_fall -min 0.0 [get_ports sdi]
set_input_delay -clock sclk -clock_fall -min 10.0 [get_ports {cs_n rst_n}]
set_input_transition 1.0 [get_ports {sdi cs_n rst_n sclk}]

# master input
# The master samples sdo on the next rising edge and needs it 10 ns early.
set_output_delay -clock sclk -max 10.0 [get_ports sdo]
set_output_delay -clock sclk -min -2.0 [get_ports sdo]

# DAC code and test mode
# These are static levels to the DAC, timed to the next rising edge only so
# that every path has a bound.
set_output_delay -clock sclk -max 0.0 [get_ports {code[*] test_en}]
set_output_delay -clock sclk -min 0.0 [get_ports {code[*] test_en}]
set_load 0.02 [all_outputs]

# 5 % on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
