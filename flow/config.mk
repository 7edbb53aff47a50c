CAL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = cuadamp_cal
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(CAL_FLOW_DIR)/../rtl/cuadamp_cal.sv)
export SDC_FILE = $(CAL_FLOW_DIR)/constraint.sdc

# The flow unsets SDC_FILE before the CTS hook runs, so the hook reads
# the constraints under a name of its own.
export CAL_SDC = $(CAL_FLOW_DIR)/constraint.sdc

# CORNERS
# Liberty just beyond the specification's ss_cold (-40 C, 1.71 V) and
# ff_hot (85 C, 1.89 V) corners.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# SYNTHESIS
# ABC reads the period in ps and the SDC gives it in ns.
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 100000

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# TIMING REPAIR
# Hold is repaired to 0.2 ns, which covers the step from the flow's
# estimated parasitics to the extracted ones that are timed at the end.
# The port budgets follow the clock tree, so the CTS stage skips its own
# repair and the hook repairs after reading the SDC again.
export HOLD_SLACK_MARGIN = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CAL_FLOW_DIR)/post_cts.tcl

# conb_1 beside some cells breaks npc.2, so it is padded before every
# legalisation. The CTS hook legalises in the session that PRE_CTS_TCL padded.
export PRE_DETAIL_PLACE_TCL = $(CAL_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(CAL_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CAL_FLOW_DIR)/padding.tcl

# ROUTING
export OR_SEED = 1
