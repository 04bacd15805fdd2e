# ----------------------------------------------------------------------------
# post_cts.tcl  SDC reload and timing repair after the clock tree
# ----------------------------------------------------------------------------

set ::clock_tree_built 1
read_sdc $::env(SAR_SDC_FILE)

# read_sdc sets the port loads again, which the placement parasitics must
# follow before the repair sees them.
estimate_parasitics -placement
repair_timing_helper

set_placement_padding -global \
    -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
    -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
