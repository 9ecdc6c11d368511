export DESIGN_NAME = felspar_sinc3
export DESIGN_NICKNAME = felspar_sinc3
export PLATFORM = sky130hd

export VERILOG_FILES = $(FELSPAR_ROOT)/rtl/felspar_sinc3.sv
export SDC_FILE = $(FELSPAR_ROOT)/flow/felspar_sinc3.sdc

# repair at both corners
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5
export TNS_END_PERCENT = 100
