export DESIGN_NAME = nt_trimchain
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(NATIS_ROOT)/rtl/nt_trimreg.sv $(NATIS_ROOT)/rtl/nt_trimchain.sv
export SDC_FILE = $(NATIS_ROOT)/flow/nt_trimchain.sdc

# FLOORPLAN
# The core is sized by the platform's power grid, which needs 54 um of core width for its
# TopMetal2 straps. The four channels fill 44 % of it after CTS and route clean, so the die is
# not grown.
export DIE_AREA = 0 0 120 120
export CORE_AREA = 17.5 17.5 102.5 102.5
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(NATIS_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(NATIS_ROOT)/flow/fastroute.tcl

# TIMING CORNERS
# The stock flow repairs only the corner it is given, so both Liberty corners are named.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Plain fill only, without the platform's decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(NATIS_ROOT)/flow/corner_slack.tcl
