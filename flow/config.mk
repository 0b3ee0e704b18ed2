FLOW_SOURCES := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_SOURCES)/../rtl/cal_sar.sv)
export SDC_FILE = $(FLOW_SOURCES)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The digital supply runs from 1.62 to 1.98 V over -40 to 85 C. The kit's
# nearest files are ss at 1.60 V, just below the range, and ff at 1.95 V, the
# highest it has. At 1.60 V sky130 shows temperature inversion, and ss at -40 C
# is the slower on the flop and clock buffer arcs, so it is the slow corner.
# ff at -40 C has the quickest clock to output, and the hold margin covers the
# 30 mV by which 1.95 V falls short of 1.98 V. run.sh times the 100 C files too.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# The resizer's own pick for port buffers is clkdlybuf4s15_1, a delay cell that
# Magic flags for licon.8a, so the ports get plain buffers.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export OR_SEED = 42
