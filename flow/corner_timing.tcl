# SETTINGS
# Each becomes a variable named without its FLOW_ prefix (FLOW_RC_RULES is rc_rules).
foreach name {FLOW_ODB FLOW_LIBERTY FLOW_SDC FLOW_RC_RULES FLOW_SPEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    set [string tolower [string range $name 5 end]] $::env($name)
}

# DESIGN AND CORNER
read_liberty $liberty
read_db $odb
read_sdc $sdc
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rc_rules
write_spef $spef
read_spef $spef

# SLACK
# An unconstrained design reads as an infinite slack, which must not pass as met.
foreach {figure flag} {setup_slack_ns -max hold_slack_ns -min} {
    set slack [sta::worst_slack $flag]
    if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $slack] || abs($slack) > 1e6} {
        error "no constrained path for $figure (worst slack $slack)"
    }
    puts [format "%s = %.4f" $figure $slack]
}
