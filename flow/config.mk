# PATHS
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_DIR)/../rtl/wake_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/wake_seq.sdc

# CORNERS: VCCD 1.71-1.89 V, -40 to 85 C; repaired at the kit's 1.60 V hot and 1.95 V cold
# views (seq_sta.tcl times both temperatures of each)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CELLS: the kit's GDS of these two delay buffers breaks licon.8a in Magic's full deck
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s18_1

# FLOORPLAN: a few flops; room for one met4 and one met5 stripe of the stock grid
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.35

# RUN-TIME DRC DECK: the stock one on a single thread
export KLAYOUT_DRC_FILE = $(DRC_DECK)
