# Routed sequencer timing at one corner

# Check the settings
foreach name {FLECAL_ODB FLECAL_LIB FLECAL_SDC FLECAL_RULES FLECAL_RC FLECAL_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "timing: $name is not set"
    }
}
set out $::env(FLECAL_OUT)
file mkdir $out

# Load the routed design with one corner's cells
read_db $::env(FLECAL_ODB)
read_liberty $::env(FLECAL_LIB)

# Extract the parasitics and scale them to the corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLECAL_RULES)
adjust_rc -res_factor $::env(FLECAL_RC) -cc_factor $::env(FLECAL_RC) -gndc_factor $::env(FLECAL_RC)
set spef [file join $out routed.spef]
write_spef $spef
read_spef $spef

# Constrain as built, then annotate again, because a load set after the SPEF is timed wrongly
set ::clock_tree_built 1
read_sdc $::env(FLECAL_SDC)
read_spef $spef

# Write the worst paths
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > [file join $out setup.rpt]
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > [file join $out hold.rpt]
report_check_types -max_slew -max_capacitance -max_fanout -violators > [file join $out electrical.rpt]
check_setup -verbose > [file join $out check_setup.rpt]

# Print the worst slacks
foreach {figure side} {setup_slack_ns max hold_slack_ns min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {abs($slack) > 1e6} {
        error "timing: no constrained path for $figure"
    }
    puts [format "%s = %.4f" $figure $slack]
}
