# ----------------------------------------------------------------------
# config.mk   OpenROAD flow settings of the controller
# ----------------------------------------------------------------------
# dacite/flow.py copies this file into the work folder and sets
# DACITE_ROOT (the project) and DACITE_WORK (the work folder).

export DESIGN_NAME     = dacite_ctrl
export DESIGN_NICKNAME = dacite_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(DACITE_ROOT)/rtl/dacite_ctrl.sv
export SDC_FILE           = $(DACITE_WORK)/dacite_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow would take the SDC's period, in ns, as picoseconds for ABC
export ABC_CLOCK_PERIOD_IN_PS = 125000

# ----------------------------------------------------------------------
# Liberty corners
# ----------------------------------------------------------------------
# At 1.60 V the cold slow library is the slower one and at 1.95 V the hot
# fast library the faster one, the nearest to ss_cold and ff_hot.

LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Hold is repaired 0.1 ns past zero to cover the difference between the
# flow's two-corner session and the single-corner timing that follows it.
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60
