export DESIGN_NAME = selpa_dig
export DESIGN_NICKNAME = selpa_dig
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SELPA_ROOT)/rtl/selpa_dig.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SELPA_ROOT)/flow/selpa_dig.sdc

# CORNERS
# The flow repairs at both library corners at once.
export CORNERS = slow fast
# The hold margin is small because every delay cell adds about 14 nA of leakage at ff_hot,
# against a logic budget of 1 uA in power-down. The SDC's uncertainty counts on top.
export HOLD_SLACK_MARGIN = 0.02
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
# Ports are not buffered, to save leakage. The comparator latches sit beside the macro, and the
# registers drive the 20 fF output loads themselves.
export DONT_BUFFER_PORTS = 1
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock nets as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The smallest buffer drives clusters of 8 at 20 MHz and leaks half as much as sg13g2_buf_2.
export CTS_BUF_LIST = sg13g2_buf_1

# ROUTING
# The platform's tracks miss the cell grid (sites of 0.48 by 3.78 um).
export MAKE_TRACKS = $(SELPA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SELPA_ROOT)/flow/fastroute.tcl

# Fill after routing takes no decap cells, which are clean on this kit only when placed
# before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
