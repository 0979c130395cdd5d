#!/usr/bin/env tclsh

source [file join [file dirname [info script]] command_bench.tcl]

# Runs one tool in the bench's folder with its output in a log, under a time limit.
proc run_tool {log seconds args} {
    if {[catch {exec timeout $seconds {*}$args >$log 2>@1} message]} {
        fail "[lindex $args 0] failed: $message (see [file join [pwd] $log])"
    }
}

proc read_log {log} {
    if {![file exists $log]} {
        fail "no log $log in [pwd]"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

# Every line of a log must match one of the patterns, and each named figure must appear
# exactly once.
proc figures {log patterns names} {
    set text [read_log $log]
    foreach line [split [string trimright $text \n] \n] {
        set known 0
        foreach pattern [concat $patterns [lmap name $names {string cat "^$name = \[0-9\]+\$"}]] {
            if {[regexp $pattern $line]} {
                set known 1
                break
            }
        }
        if {!$known} {
            fail "unexpected line '$line' in [file join [pwd] $log]"
        }
    }
    set values {}
    foreach name $names {
        set found [regexp -all -line -inline "^$name = (\[0-9\]+)\$" $text]
        if {[llength $found] != 2} {
            fail "'$name = N' is missing from [file join [pwd] $log]"
        }
        lappend values [lindex $found 1]
    }
    return $values
}

# SETTINGS
set root [file normalize [pwd]]
set folder [need SIGNOFF_DIR]
set clocks [expr {16 * 300}]
set model [file join $root build model dawif_run]

foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
if {![file executable $model]} {
    fail "$model is missing; run make model first"
}

cd $folder

# BITSTREAMS
# A -6 dBFS tone at 10.7 MHz from the real-number model at its nominal parameters.
file delete -force bits.txt
run_tool model.log 300 $model +params=[file join $root model nominal.params] +clocks=$clocks \
    +tone_hz=10.7e6 +level_dbfs=-6 +bits=[file join $folder bits.txt]
if {![file exists bits.txt] || [file size bits.txt] == 0} {
    fail "the model wrote no bitstream (see [file join $folder model.log])"
}
set lines [llength [split [string trimright [read_log bits.txt] \n] \n]]
if {$lines != $clocks} {
    fail "the model wrote $lines lines of bits for $clocks clocks (see [file join $folder bits.txt])"
}

# SELF-CHECKING BENCH
set rtl [file join $root rtl dawif_decimator.sv]
run_tool decimator_build.log 120 iverilog -g2012 -o decimator.vvp -s decimator_tb \
    [file join $root tb decimator_tb.sv] $rtl
figures decimator_build.log {} {}
run_tool decimator.log 300 vvp -n decimator.vvp +bits=[file join $folder bits.txt]
lassign [figures decimator.log {{^failure: } {^[0-9]+ more failures not listed$}} \
    {failures compared_words}] failures words

# RESET TEST
run_tool reset_build.log 120 iverilog -g2012 -o reset.vvp -s reset_tb \
    [file join $root tb reset_tb.sv] $rtl
figures reset_build.log {} {}
run_tool reset.log 120 vvp -n reset.vvp
lassign [figures reset.log {{^unknown output: }} {reset_unknowns}] unknowns

puts "failures = $failures"
puts "compared_words = $words"
puts "reset_unknowns = $unknowns"
