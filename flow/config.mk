# msb_rotator on sky130hd, through the stock OpenROAD flow (flow/run.sh sets FLOW_SOURCE)
export DESIGN_NAME = msb_rotator
export DESIGN_NICKNAME = msb_rotator
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SOURCE)/rtl/msb_rotator.sv
export SDC_FILE = $(FLOW_SOURCE)/flow/constraint.sdc

# Left to itself, buffer_ports picks a delay cell for the inputs.
export BUFFER_PORTS_ARGS = -inputs -outputs -buffer_cell sky130_fd_sc_hd__buf_2

# repair at both corners
# Hold is judged at ff_n40C_1v95, the fastest cells of the kit at the top of the supply
# range (cold is faster than hot at 1.95 V), and setup at ss_n40C_1v60.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# a block of about 60 cells
export DIE_AREA = 0 0 45 45
export CORE_AREA = 5.52 5.44 39.56 39.44
export PLACE_DENSITY = 0.5

export TNS_END_PERCENT = 100
