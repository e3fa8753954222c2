export DESIGN_NAME = stage_sequencer
export DESIGN_NICKNAME = stage_sequencer
export PLATFORM = sky130hd

SEQUENCER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(SEQUENCER_FLOW)/../rtl/stage_sequencer.sv
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# SLOW AND FAST CORNERS
# Both bracket the stage's supply of 1.71 to 1.89 V and its -40 to 105 C.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core is sized for the power grid's met4 and met5 pitch of 27 um, not for the cells.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

export OR_SEED = 1
