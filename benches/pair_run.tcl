#!/usr/bin/env tclsh
# Usage: tclsh benches/pair_run.tcl CORNER FOLDER ?CONFIG BENCH?

# The pair's own figures decide the exit status. signoff's status also counts the
# model_agreement row, which stays unmeasured until the model is built.

proc fail {message} {
    puts stderr "pair_run: $message"
    exit 1
}

if {[llength $argv] != 2 && [llength $argv] != 4} {
    fail "usage: tclsh benches/pair_run.tcl CORNER FOLDER ?CONFIG BENCH?"
}
lassign $argv corner folder config bench
if {$config eq ""} {
    set config signoff/dawif.toml
    set bench pair
}
set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
set needed {quadrature_error_deg amplitude_error_db power_mw}

# RUN
set log [file join $folder spec $bench $corner command.log]
file delete -force $log
if {[catch {open |[list $signoff sim $config $bench --corner $corner --out $folder 2>@1] r} pipe]} {
    fail "cannot start $signoff: $pipe"
}
while {[gets $pipe line] >= 0} {
    puts $line
}
catch {close $pipe}

# FIGURES
if {![file exists $log]} {
    fail "the pair left no $log"
}
set handle [open $log]
set text [read $handle]
close $handle
foreach name $needed {
    if {![regexp -line "^$name = (.*)\$" $text -> value]} {
        fail "the pair printed no $name (see $log)"
    }
    set value [string trim $value]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        fail "$name is '$value', not a number (see $log)"
    }
}
puts "pair_run: the pair ran at $corner and its figures were measured"
