#!/usr/bin/env tclsh

source [file join [file dirname [info script]] command_bench.tcl]

# One run of the pair model on a stimulus, into a bitstream file; returns the file's path.
proc model_run {name clocks arguments} {
    global model params code folder
    set bits [file join $folder $name.bits]
    if {[catch {exec $model +params=$params +trim=$code +clocks=$clocks +settle=$::model_settle \
            +bits=$bits {*}$arguments 2>@1} output]} {
        fail "model run $name failed: $output"
    }
    return $bits
}

# A figure of measure.spectrum on bitstream files.
proc spectrum {figure files arguments} {
    if {[catch {exec python3 -m measure.spectrum $figure {*}$files {*}$arguments 2>@1} output]} {
        fail "measurement $figure failed: $output"
    }
    if {![regexp -line {^\w+ = (\S+)$} $output -> value]} {
        fail "measurement $figure printed no figure: $output"
    }
    return $value
}

# SETTINGS
set root [pwd]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set folder [need SIGNOFF_DIR]
set vdd_corner [need SIGNOFF_VDD]
set temp_corner [need SIGNOFF_TEMP]
set seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : ""}]
set nominal [expr {$seed eq "" || $seed == 0}]

set model [file join $root build model dawif_run]
set trim_build [file join $root build model trim]
foreach built [list $model $trim_build] {
    if {![file exists $built]} {
        fail "$built is missing; run make model first"
    }
}

set model_settle 1024
set image_clocks [expr {1 << 17}]
set record_clocks [expr {1 << 15}]
set if_hz 165e3
set lo_error_deg 0.1

# The two-tone test is a stretch row, read without mismatch, so only that run sweeps the
# input for the network's cubic term.
set linearity_points {}
if {$nominal} {
    set linearity_points {-0.15 -0.1 -0.05 0.05 0.1 0.15}
}

# CODE SEARCH AND BLOCKS
set start [clock milliseconds]
source [file join $root benches model_parameters.tcl]
set trim_params [model_blocks]

# PRODUCTION TRIM
# The tester reads the model with the LO static, on the static table that the same die's
# search read at 27 C and 1.8 V, and the loop filter's figures. The code is then held: the
# front end is read at it, and the corner's runs use it.
if {[catch {exec python3 -m trim.run --build $trim_build --params $trim_params \
        --folder [file join $folder trim] 2>@1} trim]} {
    fail "production trim failed: $trim"
}
if {![regexp -line {^code = (\d+)$} $trim -> code]} {
    fail "the production trim printed no code: $trim"
}
foreach {name label} {code trim_code trim_mismatch_pct trim_mismatch_pct
        untrimmed_mismatch_pct trim_untrimmed_pct trim_seconds trim_seconds} {
    if {![regexp -line "^$name = (\\S+)\$" $trim -> value]} {
        fail "the production trim printed no $name: $trim"
    }
    puts "$label = $value"
}

# Picked and best codes in the search's static table
if {[catch {exec python3 -m trim.static $trim_params $code 2>@1} static]} {
    fail "static mismatch of the trim code failed: $static"
}
foreach name {trim_static_pct search_best_code search_best_static_pct} {
    if {![regexp -line "^$name = (\\S+)\$" $static -> value]} {
        fail "the static table printed no $name: $static"
    }
    puts "$name = $value"
}

# FRONT END AT THE TRIMMED CODE
set params [model_front_end $code]
puts $parameter_figures

# IMAGE REJECTION
# Q's LO moved by 0.1 degree each way; the worse direction is kept.
set worst ""
foreach direction {1 -1} label {late early} {
    set shift [expr {$direction * $lo_error_deg}]
    set wanted [model_run wanted_$label $image_clocks [list +tone_hz=10.7e6 +level_dbfs=-6 +lo_error_deg=$shift]]
    set image [model_run image_$label $image_clocks [list +tone_hz=10.37e6 +level_dbfs=-6 +lo_error_deg=$shift]]
    set rejection [spectrum image [list $wanted $image] [list --tone $if_hz --clocks $image_clocks]]
    puts "image_rejection_${label}_db = $rejection"
    if {$worst eq "" || $rejection < $worst} {
        set worst $rejection
    }
}
puts "image_rejection_db = $worst"

# SNDR
set record [model_run sndr $record_clocks [list +tone_hz=10.7e6 +level_dbfs=-6]]
puts "sndr_db = [spectrum sndr [list $record] [list --tone $if_hz --clocks $record_clocks]]"

# TWO TONES
if {$nominal} {
    set record [model_run two_tone [expr {2 * $record_clocks}] [list +tone_hz=10.71e6 +tone2_hz=10.715e6 +level_dbfs=-12]]
    puts "im3_dbc = [spectrum im3 [list $record] [list --tone 175e3 --second 180e3 --clocks [expr {2 * $record_clocks}]]]"
}

puts "cpu_minutes = [format %.2f $parameter_cpu]"
puts "wall_minutes = [format %.2f [expr {([clock milliseconds] - $start) / 60000.0}]]"
