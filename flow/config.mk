# window_counter on sky130hd (OpenROAD-flow-scripts); run by flow/run.py
export DESIGN_NAME = window_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/window_counter.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow: ss, 1.60 V, 100 C; fast: ff, 1.95 V, -40 C (the channel: 1.62 to 1.98 V, 0 to 70 C)
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
