# OpenROAD flow settings for the recovery logic on ihp-sg13g2

export DESIGN_NAME = demod_logic
export DESIGN_NICKNAME = demod_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_ROOT)/rtl/demod_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_ROOT)/flow/demod_logic.sdc
# The flow reads the period for ABC from the SDC only when it is written as a number.
export ABC_CLOCK_PERIOD_IN_PS = 227300

# both corners repaired, and timed from the same routed database
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The platform's power ring needs a core of 100 um or more, placed 20 um inside the die,
# so the die is far larger than the few cells need.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.30

# The cells' fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export OR_SEED = 1
