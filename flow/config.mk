# ilmcap sequencer on sky130hd

ILMCAP_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(ILMCAP_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(ILMCAP_ROOT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Time and repair at both ends of the 1.5 V domain
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBRARY)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(KIT_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v65.lib
export HOLD_SLACK_MARGIN = 0.1

# Map to the slow view
# The platform sets its typical view after this file is read, so the setting must override it.
override export LIB_FILES = $(SLOW_LIB_FILES)

# Floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5
