# ----------------------------------------------------------------------------
# padding.tcl  placement padding of the tie cells
# ----------------------------------------------------------------------------

# conb_1 beside some cells breaks npc.2, so the tie cells keep one free site
# on each side. The flow's steps run as separate sessions, and the padding is
# set at the start of each step that legalises.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
