# ---------------------------------------------------------------------------
# post_cts.tcl    timing repair with the clock tree propagated
# ---------------------------------------------------------------------------

# The flow has unset SDC_FILE by now, so the constraints come in by a name
# of their own.
set ::clock_tree_built 1
read_sdc $::env(ALCHRON_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
