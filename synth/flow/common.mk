# Flow settings shared by the logic blocks

export PLATFORM = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang

# Kit Liberty at both corners
# The flow repairs at every corner listed, so slow and fast are both given. The kit's
# own Liberty is used in place of the platform's older copies, as in the Icarus and
# SPICE views.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Tracks on the cell grid
export MAKE_TRACKS = synth/flow/make_tracks.tcl
export FASTROUTE_TCL = synth/flow/fastroute.tcl

# Clock tree within the kit's fanout of 8
# The argument list replaces the flow's own to leave out dummy loads, whose open
# outputs the SPICE view of the netlist cannot carry.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -dont_use_dummy_load

# Repair with margin
# Hold is repaired 0.1 ns past zero because the flow's last slack can differ from a
# separate timing run by a few tens of picoseconds.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Filler without decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
