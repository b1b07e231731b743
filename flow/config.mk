# motbiq decoder in the stock flow

export DESIGN_NAME = motbiq_ctrl
export DESIGN_NICKNAME = motbiq_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(MOTBIQ_ROOT)/rtl/motbiq_ctrl.sv
export SDC_FILE = $(MOTBIQ_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair against both logic corners, as the sign-off timing judges them
export CORNERS = slow fast

# About twenty cells in a core wide enough for the stock TopMetal1 straps, with
# 20 um around it for the power rings
export DIE_AREA = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.5

# No clock tree in a decoder without registers
export SKIP_CTS_REPAIR_TIMING = 1
