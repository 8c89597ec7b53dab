# mode_control on sky130hd, for the stock ORFS flow (flow/run_flow.sh)

export DESIGN_NAME = mode_control
export DESIGN_NICKNAME = mode_control
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/mode_control.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
# The filter runs from 1.62 V to 1.98 V and -40 C to 85 C. At 1.6 V the cold ss view is the slower one
# (dfrtp_1 clock to Q 0.59 ns against 0.57 ns at 100 C), and no ff view goes above 1.95 V.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# About a dozen flops fit many times over. The die still spans two met4 and met5 stripes of the
# platform grid (27 um pitch), so every row gets its straps.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.40
export PLACE_DENSITY = 0.35

# per-corner slack for flow/flow_report.py
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
