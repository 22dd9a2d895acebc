FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KAURI_HOME := $(abspath $(FLOW_DIR)/..)
PDK_ROOT ?= /opt/pdk
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = kauri_ctrl
export DESIGN_NICKNAME = kauri_ctrl
export PLATFORM = sky130hd

# The co-simulation wrapper is for ngspice only.
export VERILOG_FILES = $(filter-out %/kauri_cosim.sv,$(addprefix $(KAURI_HOME)/,$(filter %.sv %.v,$(shell cat $(KAURI_HOME)/rtl/files.f))))
export VERILOG_INCLUDE_DIRS = $(KAURI_HOME)/rtl
export SDC_FILE = $(FLOW_DIR)/kauri_ctrl.sdc
export KAURI_SDC = $(SDC_FILE)

# SYNTHESIS
# Without -noabc, Yosys's own ABC pass leaves the adders on sky130hd as slow ripple chains.
# Resource sharing merges operators of exclusive branches behind multiplexers that the branch
# conditions select. With it, the gear's worst path ran from its stage comparisons into the mean,
# about 6 ns longer at the slow corner than without it, so it is turned off.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc -noshare

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
# At 40 % the global route filled met1 and met2 to about 65 %, and the detailed router still
# held over 6,000 violations after four iterations.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45
# Left to itself, buffer_ports puts a delay cell (clkdlybuf4s15_1) on every port.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# TIMING REPAIR
# The port budgets of the SDC count from the built tree, so the repair after the tree runs in
# post_cts.tcl once the SDC has been read again.
export TNS_END_PERCENT = 100
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ROUTING
export OR_SEED = 1
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
