export DESIGN_NAME = citra_seq
export DESIGN_NICKNAME = citra_seq
export PLATFORM = sky130hd

SEQFLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SEQFLOW_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
# SYNTHESIS selects the RTL's kit-cell branch (or2b on the synchroniser's clock, dlclkp gate).
export VERILOG_FILES = $(SEQFLOW_DIR)/../rtl/citra_seq.sv
export VERILOG_DEFINES = -D SYNTHESIS
export SDC_FILE = $(SEQFLOW_DIR)/citra_seq.sdc

# CORNERS
# Without CORNERS the stock flow repairs the typical Liberty only.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQFLOW_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQFLOW_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# FLOORPLAN
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.5
