# ===========================================================================
# tie_padding.tcl  One site of padding on each side of tie cells
# ===========================================================================

set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
