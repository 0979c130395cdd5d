#!/usr/bin/env tclsh

source [file join [file dirname [info script]] command_bench.tcl]

# SETTINGS
set root [pwd]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set folder [need SIGNOFF_DIR]
set vdd [need SIGNOFF_VDD]
set settle [setting NETWORK_DYNAMIC_SETTLE 8 integer]
set clocks 64
set reltol [setting NETWORK_DYNAMIC_RELTOL 1e-6]
set parallel 4

# CODES
set codes {12 13 14 15 16 17 18 19 20}
if {[info exists env(NETWORK_DYNAMIC_CODES)] && $env(NETWORK_DYNAMIC_CODES) ne ""} {
    set codes [string map {, " "} $env(NETWORK_DYNAMIC_CODES)]
    if {$codes eq "all"} {
        set codes {}
        for {set code 0} {$code < 32} {incr code} {
            lappend codes $code
        }
    }
}
foreach code $codes {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        fail "NETWORK_DYNAMIC_CODES holds '$code', not a code from 0 to 31"
    }
}
if {[lsearch -exact $codes 16] < 0} {
    fail "the codes $codes leave out code 16, against which every code is read"
}

# TIMES
# Every source time is a whole multiple of 2^-44 s, as in the pair bench, so that the LO
# breakpoints that ngspice computes from the period are exact.
set period [on_grid [expr {1.0 / 21.07e6}]]
set lo_period [expr {2 * $period}]
set lo_hz [expr {1.0 / $lo_period}]
set tone_hz [expr {$lo_hz + 1.0 / (64 * $period)}]
set edge [on_grid 100e-12]
set quarter [expr {$period / 2.0}]
set flat [expr {$quarter - $edge}]
set first_edge $edge
set start [expr {$settle * $period}]
set stop [expr {$start + $clocks * $period}]

# The output grid of 2048 points a clock divides the record exactly. The longest time step
# is given apart, because ngspice would otherwise take the grid's step for it.
set grid_step [expr {$period / 2048}]
set longest_step [expr {$period / 512}]

# DECK
# Resolution runs of codes 16 and 17 at typical, on a 23 ps grid with 93 ps steps: the phase
# and gain change from 16 to 17, the phase of Q/I at 16, and the CPU minutes of a code.
#   reltol 1e-4                            -0.0061 deg  -0.119%  -89.976 deg  0.75
#   reltol 1e-5                            -0.0104 deg  -0.110%  -90.001 deg  0.8
#   reltol 1e-5, record one clock later    -0.0112 deg  -0.110%  -90.001 deg
#   reltol 1e-6                            -0.0095 deg  -0.106%  -89.998 deg  1.05
#   reltol 1e-6, record one clock later    -0.0095 deg  -0.106%  -89.998 deg
#   reltol 1e-6, 12 ps grid, 46 ps steps   -0.0102 deg  -0.105%  -90.003 deg  1.6
# At reltol 1e-5 a 46 ps grid with 46 ps steps read -90.108 degrees at 16, so the grid is
# kept four times finer than the steps. The grid's records agree with ngspice's own time
# points integrated directly within 0.004 degree at 16 and 0.0005 degree in the change.
proc write_deck {path code} {
    global header netlist vdd tone_hz first_edge quarter edge flat lo_period reltol grid_step longest_step stop
    set lines [list "DAWIF input network with the LO running, trim code $code" \
        ".include $header" ".include $netlist" "" \
        "* SUPPLY" "vsupply vdd 0 $vdd" "" \
        "* IF DRIVE" \
        "vinp inp_source 0 sin(0.6 0.1 $tone_hz 0 0 0)" "rinp inp_source inp 100" \
        "vinn inn_source 0 sin(0.6 -0.1 $tone_hz 0 0 0)" "rinn inn_source inn 100" "" \
        "* LO PHASES"]
    set delay [expr {$first_edge - $edge / 2.0}]
    foreach gate {gq1 gi2 gq3 gi4} {
        lappend lines "v$gate ${gate}_source 0 pulse(0 $vdd $delay $edge $edge $flat $lo_period)" \
            "r$gate ${gate}_source $gate 50"
        set delay [expr {$delay + $quarter}]
    }
    lappend lines "" "* TRIM CODE"
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
        lappend lines "vtrim$bit trim${bit}_source 0 $level" "rtrim$bit trim${bit}_source trim$bit 50"
    }
    lappend lines "" "* VIRTUAL GROUNDS AND DAC PORTS"
    foreach port {vgip vgin vgqp vgqn} {
        lappend lines "$port $port 0 0.6"
    }
    foreach port {daip dain daqp daqn} {
        lappend lines "v$port $port 0 0.6"
    }
    lappend lines "" \
        "xnet inp inn vgip vgin vgqp vgqn gi2 gi4 gq1 gq3 daip dain daqp daqn trim0 trim1 trim2 trim3 trim4 vdd 0 network" \
        "" ".options method=gear reltol=$reltol" "" \
        ".control" "set num_threads=1" "save i(vgip) i(vgin) i(vgqp) i(vgqn)" \
        "tran $grid_step $stop 0 $longest_step" "linearize" \
        "let i_path = i(vgip) - i(vgin)" "let q_path = i(vgqp) - i(vgqn)" \
        "set wr_singlescale" "set wr_vecnames" "wrdata currents.wr i_path q_path" \
        ".endc" ".end"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# RUNS
# One ngspice a code, at most four at a time.
set start_time [clock milliseconds]
set cpu 0.0
set waiting $codes
set running {}
while {[llength $waiting] || [llength $running]} {
    while {[llength $waiting] && [llength $running] < $parallel} {
        set waiting [lassign $waiting code]
        set run [file join $folder code_$code]
        file mkdir $run
        write_deck [file join $run run.sp] $code
        cd $run
        lappend running [start_deck run.sp run.log]
        cd $root
    }
    set running [lassign $running oldest]
    set cpu [expr {$cpu + [finish_deck $oldest]}]
}
set wall [expr {([clock milliseconds] - $start_time) / 60000.0}]

# MEASURE
set records {}
foreach code $codes {
    lappend records $code=[file join $folder code_$code currents.wr]
}
if {[catch {exec python3 -m measure.network_dynamic --clock-period $period --start $start \
        --clocks $clocks {*}$records 2>@1} figures]} {
    fail "measurement failed: $figures"
}
puts $figures
puts "cpu_minutes = [format %.2f $cpu]"
puts "wall_minutes = [format %.2f $wall]"
