#!/usr/bin/env tclsh

source [file join [file dirname [info script]] command_bench.tcl]

# SETTINGS
set root [pwd]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set folder [need SIGNOFF_DIR]
set vdd_corner [need SIGNOFF_VDD]
set temp_corner [need SIGNOFF_TEMP]
set linearity_points {}
source [file join $root benches front_end_deck.tcl]
set code 16

# Each run holds two periods of the IF offset after the settling, so that one record gives
# the CI reading, the same reading one period later, and one over both periods. The fit needs
# whole periods of the offset, so the record grows by a whole period, not by half. The run at
# fs/64 holds four of its periods, read over two as CI would at that offset, and over three.
set periods 2
set ci_clocks $read_clocks
set windows [list ci $read_settle $ci_clocks \
    moved [expr {$read_settle + $ci_clocks}] $ci_clocks \
    doubled $read_settle [expr {2 * $ci_clocks}]]

# Q's input resistor 0.1% longer in resistance: each unit's body and head come to the
# length l + 0.247 um + 0.958 um of the kit's model at typical.
set rin_scale 0.001
set rin_units_length 23
set rin_length [expr {$rin_units_length + $rin_scale * ($rin_units_length + 0.247 + 0.958)}]
set lo_delay 10e-12
set expected_gain_pct [expr {-100 * $rin_scale}]
set expected_phase_deg [expr {360.0 * $lo_hz * $lo_delay}]

# CHECKS
# Each check is a deck copy and its offset division; the known answers are read against the
# check named base.
proc write_check {name division} {
    global folder code read_clocks ci_clocks periods offset_division offset_hz read_hz clock_hz lo_hz
    set offset_division $division
    set offset_hz [expr {$clock_hz / $division}]
    set read_hz [expr {$lo_hz + $offset_hz}]
    set read_clocks [expr {$periods * $ci_clocks}]
    set check [file join $folder $name]
    file mkdir $check
    set deck [file join $check front_end.sp]
    front_end_deck $deck $code
    set read_clocks $ci_clocks
    return $deck
}

proc edit_file {path pattern replacement count} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found [regsub -all -line $pattern $text $replacement text]
    if {$found != $count} {
        fail "$path: $found lines match '$pattern', not $count"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc copy_netlist {name} {
    global netlist folder
    set copy [file join $folder $name netlist.spice]
    file copy -force $netlist $copy
    edit_file [file join $folder $name front_end.sp] "^\\.include [string map {. \\.} $netlist]\$" \
        ".include $copy" 1
    return $copy
}

write_check base 128
write_check fs64 64

write_check rin 128
set copy [copy_netlist rin]
edit_file $copy {^(X\S+ (?:q[pn]_r\d \S+|\S+ q[pn]_r\d) vss sky130_fd_pr__res_high_po_1p41) l=23(\s*;.*)?$} \
    "\\1 l=$rin_length\\2" 16

# Q's LO sources, lo1 and lo3, start later by the delay, and in the check loall all four do,
# which must read no change.
set lo_starts [list vlo1 [expr {$first_edge - 50e-12}] vlo2 [expr {$first_edge + $half - 50e-12}] \
    vlo3 [expr {$first_edge + $period - 50e-12}] vlo4 [expr {$first_edge + 3 * $half - 50e-12}]]
# The check loimage delays Q's LO by the 0.3 degree of make image, for its comparison.
set image_delay [expr {0.3 / 360.0 / $lo_hz}]
foreach {name sources delay} [list lo10 {vlo1 vlo3} $lo_delay loall {vlo1 vlo2 vlo3 vlo4} $lo_delay \
        loimage {vlo1 vlo3} $image_delay] {
    set deck [write_check $name 128]
    foreach source $sources {
        set start [dict get $lo_starts $source]
        edit_file $deck "^($source \\S+ 0 dc 0 pulse\\(0 \\{vdd\\}) $start " "\\1 [expr {$start + $delay}] " 1
    }
}

# The checks fb2 and fb8 hold the integrators with feedback gains of 2 and 8 in place of 4,
# the first with its pole at 2 MHz for the same phase margin.
foreach {name gain pole} {fb2 2 2e6 fb8 8 5e6} {
    set saved [list $feedback_gain $feedback_pole_hz]
    set feedback_gain $gain
    set feedback_pole_hz $pole
    write_check $name 128
    lassign $saved feedback_gain feedback_pole_hz
}

# RUNS
# One thread each, all eight at once.
set started {}
foreach name {base fs64 rin lo10 loall loimage fb2 fb8} {
    cd [file join $folder $name]
    lappend started [start_deck front_end.sp front_end.log]
    cd $root
}
set cpu 0.0
foreach run $started {
    set cpu [expr {$cpu + [finish_deck $run]}]
}

# READINGS
proc reading {name division settle clocks} {
    global folder period first_edge window test_v
    set check [file join $folder $name]
    if {[catch {exec python3 -m measure.front_end --log [file join $check front_end.log] --folder $check \
            --period $period --first-edge $first_edge --settle $::settle --window $window \
            --offset-division $division --read-settle $settle --read-clocks $clocks --test-v $test_v 2>@1} output]} {
        fail "reading of $name failed: $output"
    }
    foreach figure {gain_error_pct phase_error_deg} {
        if {![regexp -line "^$figure = (\\S+)\$" $output -> value]} {
            fail "the reading of $name printed no $figure: $output"
        }
        dict set result $figure $value
    }
    return $result
}

set csv [open [file join $folder front_end_check.csv] w]
puts $csv "check,window,offset_division,gain_error_pct,phase_error_deg,gain_change_pct,phase_change_deg"
set failures 0
foreach {label first count} $windows {
    set base [reading base 128 $first $count]
    foreach name {base rin lo10 loall loimage fb2 fb8} {
        set figures [expr {$name eq "base" ? $base : [reading $name 128 $first $count]}]
        set gain [dict get $figures gain_error_pct]
        set phase [dict get $figures phase_error_deg]
        set gain_change [expr {$gain - [dict get $base gain_error_pct]}]
        set phase_change [expr {$phase - [dict get $base phase_error_deg]}]
        puts "${name}_${label}_gain_error_pct = $gain"
        puts "${name}_${label}_phase_error_deg = $phase"
        puts $csv [format "%s,%s,128,%.5f,%.5f,%.5f,%.5f" $name $label $gain $phase $gain_change $phase_change]
        if {$name eq "rin"} {
            puts "rin_${label}_gain_change_pct = [format %.5f $gain_change]"
            if {abs($gain_change - $expected_gain_pct) > 0.02} {
                puts "MISS: Q's input resistor read [format %.4f $gain_change]% of gain, not $expected_gain_pct +- 0.02"
                incr failures
            }
        }
        if {$name eq "lo10"} {
            puts "lo10_${label}_phase_change_deg = [format %.5f $phase_change]"
            if {abs($phase_change - $expected_phase_deg) > 0.005} {
                puts "MISS: Q's LO delay read [format %.5f $phase_change] degree, not [format %.4f $expected_phase_deg] +- 0.005"
                incr failures
            }
        }
        if {$name eq "loimage"} {
            puts "loimage_${label}_phase_change_deg = [format %.5f $phase_change]"
        }
        if {$name eq "loall"} {
            puts "loall_${label}_phase_change_deg = [format %.5f $phase_change]"
            if {abs($phase_change) > 0.005 || abs($gain_change) > 0.02} {
                puts "MISS: a delay of every LO phase read [format %.5f $phase_change] degree and [format %.4f $gain_change]%, not 0 +- 0.005 and 0.02"
                incr failures
            }
        }
    }
}

# The same die at twice the offset, over two and over three of its periods.
set base [reading base 128 $read_settle $ci_clocks]
foreach {label count} {ci 128 longer 192} {
    set fs64 [reading fs64 64 $read_settle $count]
    set gain [dict get $fs64 gain_error_pct]
    set phase [dict get $fs64 phase_error_deg]
    puts "fs64_${label}_gain_error_pct = $gain"
    puts "fs64_${label}_phase_error_deg = $phase"
    puts $csv [format "%s,%s,64,%.5f,%.5f,%.5f,%.5f" fs64 $label $gain $phase \
        [expr {$gain - [dict get $base gain_error_pct]}] [expr {$phase - [dict get $base phase_error_deg]}]]
}
close $csv

puts "cpu_minutes = [format %.2f $cpu]"
puts "known_answer_misses = $failures"
exit [expr {$failures > 0}]
