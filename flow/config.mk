COUNTER_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
SKY130_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rdc_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(COUNTER_DIR)../rtl/rdc_counter.sv)
export SDC_FILE = $(COUNTER_DIR)rdc_counter.sdc
export SYNTH_HDL_FRONTEND = slang

# the flow would read the SDC's period (ns) as picoseconds for ABC and map for
# an unreachable 31 ps, so the period is given here in ps
export ABC_CLOCK_PERIOD_IN_PS = 31250

# repair at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# effort by count
export DETAILED_ROUTE_END_ITERATION = 64
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5
export OR_SEED = 1
