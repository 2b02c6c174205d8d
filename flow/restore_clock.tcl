# ===========================================================================
# restore_clock.tcl  Constraints read again after global routing
# ===========================================================================

read_sdc $::env(DAYSPIKE_SDC)
set_propagated_clock [all_clocks]
