# SAR trim logic on the stock flow
export DESIGN_NAME = sar_trim
export DESIGN_NICKNAME = sar_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RUMTRIM_ROOT)/rtl/sar_trim.sv
export SDC_FILE = $(RUMTRIM_ROOT)/flow/sar_trim.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export USE_FILL = 1
export HOLD_SLACK_MARGIN = 0.1
export CTS_CLUSTER_SIZE = 8
