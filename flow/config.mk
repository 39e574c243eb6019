export PLATFORM = sky130hd

# logic top and its sources
LOGIC_TOP = column_logic
SOURCES_adc_ctrl = adc_ctrl.sv
SOURCES_column_logic = column_logic.sv trim_chain.sv adc_ctrl.sv

LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = $(LOGIC_TOP)
export DESIGN_NICKNAME = logic
export VERILOG_FILES = $(addprefix $(LOGIC_ROOT)/rtl/,$(SOURCES_$(LOGIC_TOP)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_ROOT)/flow/constraint.sdc

# the flow unsets SDC_FILE after synthesis, and the hooks source the SDC again
export LOGIC_SDC = $(SDC_FILE)

# the paths have hundreds of ns to spare
export ABC_AREA = 1

# the kit's views that bound the supply (1.71 V to 1.89 V) and -20 C to 85 C
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

export HOLD_SLACK_MARGIN = 0.1

# timing is repaired after the tree in the hook, with the SDC read again for propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_ROOT)/flow/post_cts.tcl

# conb_1 beside some cells breaks npc.2, so every legalisation pads it
export PRE_DETAIL_PLACE_TCL = $(LOGIC_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(LOGIC_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(LOGIC_ROOT)/flow/padding.tcl
export PRE_DETAIL_ROUTE_TCL = $(LOGIC_ROOT)/flow/padding.tcl
