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

# Runs one deck in batch in the current folder and returns the CPU minutes that it took.
# Any error line of the log fails the bench through the caller's own fail.
proc run_deck {deck log} {
    set folder [pwd]
    set command "TIMEFORMAT='cpu_seconds %3U %3S'; time ngspice -b $deck -o $log >/dev/null"
    if {[catch {exec bash -c $command 2>@1} timing]} {
        fail "ngspice failed: $timing (see $folder/$log)"
    }
    if {![regexp {cpu_seconds ([0-9.]+) ([0-9.]+)} $timing -> user system]} {
        fail "no CPU time in '$timing'"
    }
    if {![file exists $log]} {
        fail "ngspice left no log in $folder"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach pattern {{(?i)^error} {(?i)timestep too small} {(?i)singular matrix} {(?i)no such vector} {(?i)aborted}} {
        if {[regexp -line $pattern $text line]} {
            fail "ngspice reported '$line' (see $folder/$log)"
        }
    }
    return [expr {($user + $system) / 60.0}]
}
