export LESVIA_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LESVIA_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lesvia_testctl
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(LESVIA_FLOW)/../rtl/lesvia_testctl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LESVIA_FLOW)/lesvia_testctl.sdc

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LESVIA_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LESVIA_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The core is kept wider than the 27 um pitch of the met4 and met5 straps, or the grid misses it.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.3

# pins on the top edge only, where the channel's digital wires run above the leaves
export PLACE_PINS_ARGS = -exclude left:* -exclude right:* -exclude bottom:*

# port buffers
# buffer_ports picks the delay cell clkdlybuf4s15_1 when left to itself, which spends most of the
# tester's budget at the pins, so a plain buffer is named.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# endpoint report for run_flow.py
export POST_FINAL_REPORT_TCL = $(LESVIA_FLOW)/endpoint_slack.tcl
