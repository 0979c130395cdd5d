#!/usr/bin/env tclsh

source [file join [file dirname [info script]] command_bench.tcl]

# Returns the value of the one line "name = value" in text, which must be a number.
proc read_figure {text name {pattern {-?[0-9]+(\.[0-9]+)?}}} {
    set lines [regexp -all -inline -line "^$name = (\\S*)\\s*$" $text]
    if {[llength $lines] != 2} {
        fail "expected one line '$name = ...', found [expr {[llength $lines] / 2}]"
    }
    set value [lindex $lines 1]
    if {![regexp "^$pattern\$" $value]} {
        fail "$name is '$value', not a number"
    }
    return $value
}

# Counts the violations in a detailed-route DRC report, which is empty for a clean layout.
# Each violation is three lines: its type, its sources and its box.
proc drc_count {path} {
    if {![file exists $path]} {
        fail "no DRC report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        return 0
    }
    set lines [split [string trimright $text] "\n"]
    set number {-?[0-9.]+}
    set box "^\\s*bbox = \\($number, $number\\) - \\($number, $number\\) on Layer \\S+\\s*\$"
    set count 0
    foreach {type sources place} $lines {
        if {![regexp {^\s*violation type: \S} $type] || ![regexp {^\s*srcs:} $sources]
                || ![regexp $box $place]} {
            fail "unparsed violation in $path: '$type' '$sources' '$place'"
        }
        incr count
    }
    return $count
}

# Runs one OpenROAD script with the given environment and returns what it printed.
proc openroad_run {script log settings} {
    foreach {name value} $settings {
        set ::env($name) $value
    }
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script >& $log} message]} {
        fail "openroad failed on [file tail $script]: $message (see $log)"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

# SETTINGS
set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file normalize [need SIGNOFF_DIR]]
set flow_home [need FLOW_HOME]
set pdk_root [need PDK_ROOT]

set config [file join $root flow config.mk]
set sdc [file join $root flow constraint.sdc]
set liberty_dir [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib]
set rules_dir [file join $pdk_root sky130A libs.tech openlane]

# The slow corner is timed with the maximum RC rules and the fast corner with the minimum.
set corners {
    slow sky130_fd_sc_hd__ss_100C_1v60.lib rules.openrcx.sky130A.max.calibre
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre
}

foreach path [list [file join $flow_home Makefile] $config $sdc] {
    if {![file exists $path]} {
        fail "missing $path"
    }
}
foreach {corner liberty rules} $corners {
    foreach path [list [file join $liberty_dir $liberty] [file join $rules_dir $rules]] {
        if {![file exists $path]} {
            fail "missing $path"
        }
    }
}

# FLOW
# Yosys's abc hangs where TMPDIR is long, so the flow gets /tmp.
set work [file join $folder orfs]
file delete -force $work
file mkdir $work
cd $work
set env(TMPDIR) /tmp
if {![info exists env(NUM_CORES)]} {
    set env(NUM_CORES) 2
}

set make_log [file join $work make.log]
if {[catch {exec make -f [file join $flow_home Makefile] DESIGN_CONFIG=$config WORK_HOME=$work >& $make_log}]} {
    fail "the flow stopped (see $make_log)"
}

set results [file join $work results sky130hd dawif_decimator base]
set reports [file join $work reports sky130hd dawif_decimator base]
set logs [file join $work logs sky130hd dawif_decimator base]
set odb [file join $results 6_final.odb]
if {![file exists $odb]} {
    fail "the flow left no $odb"
}
foreach log [glob -nocomplain -directory $logs *.log] {
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^\[ERROR [^\]]*\].*$} $text line]} {
        fail "the flow reported '$line' (see $log)"
    }
}

# VIOLATIONS
set drc [drc_count [file join $reports 5_route_drc.rpt]]

set text [openroad_run [file join $root flow routing_checks.tcl] [file join $work routing_checks.log] [list \
    FLOW_ODB $odb FLOW_ANTENNA_REPORT [file join $work antennas.rpt]]]
set antennas [read_figure $text antenna_nets {[0-9]+}]
set unrouted [read_figure $text unrouted_nets {[0-9]+}]

set figures [list violations [expr {$drc + $antennas + $unrouted}]]

# SLACK AT EACH CORNER
foreach {corner liberty rules} $corners {
    set text [openroad_run [file join $root flow corner_timing.tcl] [file join $work timing_$corner.log] [list \
        FLOW_ODB $odb \
        FLOW_LIBERTY [file join $liberty_dir $liberty] \
        FLOW_SDC $sdc \
        FLOW_RC_RULES [file join $rules_dir $rules] \
        FLOW_SPEF [file join $work 6_final_$corner.spef]]]
    lappend figures setup_slack_${corner}_ns [read_figure $text setup_slack_ns]
    lappend figures hold_slack_${corner}_ns [read_figure $text hold_slack_ns]
}

foreach {name value} $figures {
    puts "$name = $value"
}
