# Elvos combiner on the stock ORFS flow

export DESIGN_NAME = elvos_combiner
export DESIGN_NICKNAME = elvos_combiner
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ELVOS_ROOT)/rtl/elvos_combiner.sv
export SDC_FILE = $(ELVOS_ROOT)/flow/elvos_combiner.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 390625

# floorplan: an 80 um core, the least that takes the grid's TopMetal stripes
export DIE_AREA = 0 0 115 115
export CORE_AREA = 17.5 17.5 97.5 97.5
export PLACE_DENSITY = 0.5

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing after the tree from a fresh read of the SDC, because its port
# delays follow the registers' mean clock arrival, which only the tree fixes.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ELVOS_ROOT)/flow/post_cts.tcl
export ELVOS_SDC = $(SDC_FILE)

# Decap cells are left out of the fill, as the platform's filler list has them
# beside cells that detailed routing then has to avoid.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export MAX_REPAIR_ANTENNAS_ITER_DRT = 5
