export DESIGN_NAME     = wien_cal
export DESIGN_NICKNAME = wien_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(WIEN_ROOT)/rtl/wien_cal.sv
export SDC_FILE           = $(WIEN_ROOT)/flow/wien_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# area script: the 100 ns clock leaves over 90 ns of slack, and routing time follows cells
export ABC_AREA = 1

# slow and fast Liberty corners, both repaired by the flow
export CORNERS = slow fast

# a small block: about 1400 cells
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100
export HOLD_SLACK_MARGIN = 0.05

# the clock tree: Liberty's fanout limit of 8 binds it on this kit. Buffers at least every
# 40 um keep the reference tree's root (about 95 sinks, a 16-leaf H-tree) within it too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40
