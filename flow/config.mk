export DESIGN_NAME = macula_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(MACULA_ROOT)/rtl/macula_cal.sv
export SDC_FILE      = $(MACULA_ROOT)/flow/macula_cal.sdc

export CORNERS = slow fast

# the power ring needs a core of 100 um or more, 20 um inside the die
export CORE_UTILIZATION = 40
export CORE_MARGIN = 20

# sg13g2 liberty limits every fanout to 8, the clock tree's too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 20

export HOLD_SLACK_MARGIN = 0.1

# fill cells only, because decap cells are known to break Metal1 rule M1.b in the kit's DRC deck
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
