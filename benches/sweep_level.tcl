#!/usr/bin/env tclsh

source [file join [file dirname [info script]] sweep_common.tcl]

# SETTINGS
set corners [setting SWEEP_CORNERS {typical slow slow_cold fast}]
set signoff [setting SIGNOFF signoff]
set folder [file join $root build sweeps]
set table [file join $folder sndr_level.csv]
set levels {-20}
for {set level -60} {$level < -12} {incr level 3} {
    lappend levels $level
}
for {set level -12} {$level <= 0} {incr level} {
    lappend levels $level
}
set levels [lsort -integer -unique $levels]
set start [clock milliseconds]
file mkdir [file join $folder params] [file join $root doc results]

# PARAMETER FILES
# MODEL_PARAMS names a folder of CORNER.params files to reuse. Otherwise the model bench
# makes each corner's nominal file, about 6 CPU minutes a corner.
set reused [expr {[setting MODEL_PARAMS ""] ne ""}]
set bench_runs {}
foreach corner $corners {
    set target [file join $folder params $corner.params]
    if {$reused} {
        set made [file join [params_folder] $corner.params]
    } else {
        set out [file join $folder signoff $corner]
        set log [file join $folder signoff $corner.log]
        file mkdir [file dirname $log]
        puts "model bench at $corner"
        if {[catch {exec $signoff sim signoff/dawif.toml model --corner $corner --samples 0 -j 1 \
                --out $out >& $log}]} {
            fail "the model bench failed at $corner (see $log)"
        }
        set made [file join $out spec model $corner model.params]
        dict set bench_runs $corner [file join $out spec model $corner]
    }
    read_params $made
    file copy -force $made $target
}
set source [expr {$reused ? "parameters from [params_folder]" : "parameters from the model bench's nominal runs"}]

# SWEEP
set rows {}
foreach corner $corners {
    set params [file join $folder params $corner.params]
    set bits [file join $folder level $corner]
    file mkdir $bits
    foreach level $levels {
        lassign [sndr_run $params [file join $bits $level.bits] $level] sndr peak
        lappend rows [list $corner $level $sndr $peak]
        puts [format "%-10s %4d dBFS  SNDR %6.2f dB  v2 %.3f V" $corner $level $sndr $peak]
    }
}

# TABLE
set handle [open $table w]
puts $handle "# benches/sweep_level.tcl on [revision], $source, 10.7 MHz tone, 2^15 clocks after $settle_clocks, code $trim_code"
puts $handle "corner,level_dbfs,sndr_db,v2_peak_v"
foreach row $rows {
    puts $handle [join $row ,]
}
close $handle
puts [plots [list level-summary $table]]
file copy -force $table [file join $root doc results sndr_level.csv]

# TRIM TABLE
# The static table comes from the code search of the model bench, so it is recorded only
# when this sweep ran that bench at typical.
if {[dict exists $bench_runs typical]} {
    set run [dict get $bench_runs typical]
    plots [list record-trim [file join $run front_end_search.log] --output [file join $root doc results trim_codes.csv] \
        --run "model bench nominal run at typical on [revision]"]
    puts "trim table recorded from $run"
}

puts "wall_minutes = [format %.2f [expr {([clock milliseconds] - $start) / 60000.0}]]"
