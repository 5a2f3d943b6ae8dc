# ---------------------------------------------------------------------------
# report.tcl    slack, antennas and power of the routed logic
# ---------------------------------------------------------------------------

# One corner a session, as sign-off loads them
read_db      $::env(ALCHRON_ODB)
read_liberty $::env(ALCHRON_LIB)

set ::clock_tree_built 1
read_sdc  $::env(ALCHRON_SDC)
read_spef $::env(ALCHRON_SPEF)

# ---------------------------------------------------------------------------
# Slack with a 5 % derate
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay max -slack_max 0.0 -group_path_count 100
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -slack_max 0.0 -group_path_count 100
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"

# ---------------------------------------------------------------------------
# Antennas and power
# ---------------------------------------------------------------------------

if { $::env(ALCHRON_REPORT) == "antenna" } {
    check_antennas -verbose
}

# Calibration: the reference runs through the line, so tail follows it, and
# trig and the user codes stand still.
if { $::env(ALCHRON_REPORT) == "power" } {
    delete_clock [get_clocks trig]
    create_clock -name tail -period 3.2 [get_ports tail]
    set_power_activity -input -activity 0.0
    set_power_activity -input_ports [get_ports pd_fast] -activity 0.1
    report_power
}
