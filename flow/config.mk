export DESIGN_NAME = sar_ctrl
export PLATFORM    = sky130hd

here := $(dir $(abspath $(DESIGN_CONFIG)))
export VERILOG_FILES = $(here)../rtl/sar_ctrl.sv
export SDC_FILE      = $(here)sar_ctrl.sdc

export CORE_UTILIZATION = 40

# the flow repairs each corner it is given; ff at -40 C is the kit's fastest library, ss at -40 C its slowest at 1.6 V
cell_lib = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(cell_lib)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(cell_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
