current_design lesvia_testctl

# tester cycle
# No clock exists, so a virtual clock bounds the pin-to-switch paths. The 10 ns cycle is that of a
# 100 MHz production tester. Its drivers and the pads take 4 ns ahead of the decoder, and the pads
# and the switch gates take 4 ns after it, which leaves the decoder 2 ns at the slow corner.
create_clock -name tester -period 10

set_input_delay -clock tester -max 4 [all_inputs]
set_input_delay -clock tester -min 1 [all_inputs]
set_output_delay -clock tester -max 4 [all_outputs]
set_output_delay -clock tester -min 0 [all_outputs]

# drive and load
# The gates of the input shorts (two w=8 l=0.5 devices on short and on short_b) are about 70 fF,
# and 100 fF on every output covers them with their wiring.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.1 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
