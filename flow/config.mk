ALGTICK_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = clk_ready
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ALGTICK_ROOT)/rtl/clk_ready.sv
export VERILOG_TOP_PARAMS = COUNT 8192
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ALGTICK_ROOT)/flow/constraint.sdc

# repair both corners, not the typical one alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# a narrower core leaves no room for the stock grid's TopMetal1 straps (PDN-0185)
export DIE_AREA = 0 0 105 105
export CORE_AREA = 17.5 17.5 87.5 87.5
export PLACE_DENSITY = 0.5

# the kit's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
