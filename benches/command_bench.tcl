# PROCEDURES SHARED BY THE COMMAND BENCHES
# A bench's messages carry its script's name.
proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set; run the bench from signoff"
    }
    return $::env($name)
}

# A number from the environment, or the default when it is unset or empty.
proc setting {name default {kind double}} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        return $default
    }
    set value $::env($name)
    if {![string is $kind -strict $value]} {
        fail "environment variable $name is '$value', not a number of kind $kind"
    }
    return $value
}

# A source time on the 2^-44 s grid, on which the breakpoints that ngspice computes from a
# pulse's period land exactly, so that none stops a run with "timestep too small".
proc on_grid {time} {
    set grid [expr {pow(2.0, -44)}]
    return [expr {round($time / $grid) * $grid}]
}

# Starts one deck in batch in the current folder and returns the channel that finish_deck reads.
proc start_deck {deck log} {
    set command "TIMEFORMAT='cpu_seconds %3U %3S'; time ngspice -b $deck -o $log >/dev/null"
    return [list [open "|bash -c [list $command] 2>@1" r] [pwd] $log]
}

# Waits for a started deck and returns the CPU minutes that it took. Any error line of the
# log fails the bench through the caller's own fail.
proc finish_deck {run} {
    lassign $run channel folder log
    set timing [read $channel]
    if {[catch {close $channel} message]} {
        fail "ngspice failed: $timing $message (see $folder/$log)"
    }
    if {![regexp {cpu_seconds ([0-9.]+) ([0-9.]+)} $timing -> user system]} {
        fail "no CPU time in '$timing'"
    }
    set path [file join $folder $log]
    if {![file exists $path]} {
        fail "ngspice left no log in $folder"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach pattern {{(?i)^error} {(?i)timestep too small} {(?i)singular matrix} {(?i)no such vector} {(?i)aborted}} {
        if {[regexp -line $pattern $text line]} {
            fail "ngspice reported '$line' (see $path)"
        }
    }
    return [expr {($user + $system) / 60.0}]
}

proc run_deck {deck log} {
    return [finish_deck [start_deck $deck $log]]
}

# A standard cell of the kit, as the kit's own netlist holds it.
proc kit_cell {name} {
    set path [file join [need PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set first [string first "\n.subckt $name " $text]
    set last [string first "\n.ends" $text $first]
    if {$first < 0 || $last < 0} {
        fail "kit cell $name not found in $path"
    }
    return [string range $text [expr {$first + 1}] [expr {$last + 5}]]
}
