#!/usr/bin/env tclsh

source [file join [file dirname [info script]] sweep_common.tcl]

# SETTINGS
set corners {typical slow slow_cold fast}
set factors {0.73 0.85 1.0 1.15 1.32}
set level -6
set folder [file join $root build sweeps k2]
set table [file join $folder k2_sweep.csv]
set ratio_table [file join $folder loop_ratio.csv]
set design_ratios {}
for {set step 8} {$step <= 24} {incr step} {
    lappend design_ratios [expr {$step / 10.0}]
}
set start [clock milliseconds]
file mkdir $folder [file join $root doc results]

# PARAMETER FILES
set files {}
set pairs {}
foreach corner $corners {
    set file [file join [params_folder] $corner.params]
    if {![file isfile $file]} {
        fail "no $file; run make sweep-level first or set MODEL_PARAMS to a folder of CORNER.params files"
    }
    lappend files $file
    lappend pairs $corner=$file
}
set source "parameters from [params_folder]"
plots [list loop-ratio --typical [lindex $files 0] --output $ratio_table --run "$source on [revision]" {*}$pairs]
set chosen [plots [list slowest {*}$files]]
if {![regexp -line {^slowest = (.+)$} $chosen -> slowest] || ![regexp -line {^loop_delay_ns = (\S+)$} $chosen -> delay]} {
    fail "doc/plots.py named no slowest parameter file: $chosen"
}
set base [read_params $slowest]
set typical [read_params [lindex $files 0]]
puts "loop delays of [file tail $slowest], $delay ns"

# SWEEP
# Rdac C1 scales the first integrator's step from typical as 1/factor. The swept k2 holds
# I2/Gm at k2 times typical's step, as matched devices would, so the loop's own ratio is
# k2 times the factor.
set rows {}
foreach factor $factors {
    foreach ratio $design_ratios {
        set params $base
        foreach path {i q} {
            set step [param $typical step_v_$path]
            dict set params step_v_$path [expr {$step / $factor}]
            dict set params i2_c2_$path [expr {$ratio * [param $base gm_c2_$path] * $step}]
        }
        set name [format "rc%.2f_k%.2f" $factor $ratio]
        write_params [file join $folder $name.params] $params
        lassign [sndr_run [file join $folder $name.params] [file join $folder $name.bits] $level] sndr peak
        set loop [expr {$ratio * $factor}]
        lappend rows [list $factor $ratio [format %.4f $loop] $sndr $peak]
        puts [format "Rdac C1 x %.2f  k2 %.2f (loop %.3f)  SNDR %6.2f dB  v2 %.3f V" $factor $ratio $loop $sndr $peak]
        file delete [file join $folder $name.bits]
    }
}

# TABLE
set handle [open $table w]
puts $handle "# benches/sweep_k2.tcl on [revision], $source, loop delays of [file rootname [file tail $slowest]],\
    10.7 MHz tone at $level dBFS, 2^15 clocks after $settle_clocks, code $trim_code"
puts $handle "rc_factor,k2_typical,k2,sndr_db,v2_peak_v"
foreach row $rows {
    puts $handle [join $row ,]
}
close $handle
puts [plots [list k2-summary $table $ratio_table]]
file copy -force $table $ratio_table [file join $root doc results]

puts "wall_minutes = [format %.2f [expr {([clock milliseconds] - $start) / 60000.0}]]"
