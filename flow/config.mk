# lakra_ctrl through the kit's stock OpenROAD flow (sky130hd), from flow/run.sh
export DESIGN_NAME = lakra_ctrl
export PLATFORM    = sky130hd
export VERILOG_FILES = $(LAKRA_ROOT)/rtl/lakra_ctrl.sv
export SDC_FILE      = $(LAKRA_ROOT)/flow/lakra_ctrl.sdc
# a small controller: about 100 cells
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
# slow and fast corners, both repaired by the flow (the timing script judges them)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SYNTH_ARGS = -noabc
export OR_SEED = 1
