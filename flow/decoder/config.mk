export DESIGN_NAME = tubsteer_decoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(DECODER_ROOT)/rtl/tubsteer_decoder.sv
export SDC_FILE = $(DECODER_ROOT)/flow/decoder/constraint.sdc
export PDN_TCL = $(DECODER_ROOT)/flow/decoder/pdn.tcl

# The slow corner is ss at -40 C and 1.60 V, which times 0.35 ns slower than ss at 100 C
# (temperature inversion); the fast one is ff at 100 C and 1.95 V, whose hold slack is
# 14 ps below that of ff at -40 C. Both lie nearest the analog corners ss and ff.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# the outputs come straight from their flip-flops, so the ports get no buffers
export DONT_BUFFER_PORTS = 1

export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 44.88
export PLACE_DENSITY = 0.5

# the fill cells of the platform are empty in the kit's netlist; no decap cells are placed
export FILL_CELLS = sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8

# one thread, so that the detailed router repeats its result
export NUM_CORES = 1

# supply names of the flow's drop analysis
export PWR_NETS_VOLTAGES = dvdd 1.8
export GND_NETS_VOLTAGES = vss 0.0
