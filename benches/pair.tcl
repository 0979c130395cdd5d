#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "pair: $message"
    exit 1
}

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set; run the bench from signoff"
    }
    return $::env($name)
}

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

# SETTINGS
set root [pwd]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set folder [need SIGNOFF_DIR]
set vdd [need SIGNOFF_VDD]

set clock_hz 21.07e6
set tone_hz 10.7e6
set lo_hz [expr {$clock_hz / 2.0}]
set period [expr {1.0 / $clock_hz}]
set settle 64
set clocks 384
set level_dbfs -6.0
set full_scale_vpp 1.0
set first_edge 0.4e-6
set stop [expr {$first_edge + ($settle + $clocks + 0.5) * $period}]
set amplitude [expr {0.25 * $full_scale_vpp * pow(10.0, $level_dbfs / 20.0)}]
set half [expr {$period / 2.0}]
set flat [expr {$half - 100e-12}]

# DECK
set deck [file join $folder pair.sp]
set handle [open $deck w]
puts $handle "DAWIF pair, supply ramp then $settle + $clocks clocks of a $level_dbfs dBFS tone
.include $header
.include $netlist
.include $root/spice/integrator.spice
.include $root/spice/path.spice
.include $root/spice/dawif.spice
[kit_cell sky130_fd_sc_hd__dfxtp_1]

* SUPPLIES AND REFERENCES
vvdd vdd_source 0 pwl(0 0 10n 0 210n {vdd})
rvdd vdd_source vdd 1
vrefp vrefp_source 0 pwl(0 0 10n 0 210n 1.0)
rrefp vrefp_source vrefp 20
vrefn vrefn_source 0 pwl(0 0 10n 0 210n 0.2)
rrefn vrefn_source vrefn 20

* IF DRIVE
vinp inp_source 0 sin(0.6 $amplitude $tone_hz 0 0 0)
rinp inp_source inp 100
vinn inn_source 0 sin(0.6 $amplitude $tone_hz 0 0 180)
rinn inn_source inn 100

* CLOCK AND LO PHASES
vclk clk_source 0 pulse(0 {vdd} [expr {$first_edge - 50e-12}] 100p 100p $flat $period)
rclk clk_source clk 50
vlo1 lo1_source 0 pulse(0 {vdd} [expr {$first_edge - 50e-12}] 100p 100p $flat [expr {2 * $period}])
rlo1 lo1_source lo1 50
vlo2 lo2_source 0 pulse(0 {vdd} [expr {$first_edge + $half - 50e-12}] 100p 100p $flat [expr {2 * $period}])
rlo2 lo2_source lo2 50
vlo3 lo3_source 0 pulse(0 {vdd} [expr {$first_edge + $period - 50e-12}] 100p 100p $flat [expr {2 * $period}])
rlo3 lo3_source lo3 50
vlo4 lo4_source 0 pulse(0 {vdd} [expr {$first_edge + 3 * $half - 50e-12}] 100p 100p $flat [expr {2 * $period}])
rlo4 lo4_source lo4 50

* TRIM CODE 16
vtrim4 trim4 0 pwl(0 0 10n 0 210n {vdd})
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* PAIR AND DECIMATOR INPUTS
xdut vdd 0 inp inn lo1 lo2 lo3 lo4 clk vrefp vrefn trim0 trim1 trim2 trim3 trim4 outi outq dawif
xloadi clk outi 0 0 vdd vdd qi sky130_fd_sc_hd__dfxtp_1
xloadq clk outq 0 0 vdd vdd qq sky130_fd_sc_hd__dfxtp_1

.save v(outi) v(outq) v(vdd) i(vvdd)
.save v(xdut.xpathi.v1p) v(xdut.xpathi.v1n) v(xdut.xpathi.v2p) v(xdut.xpathi.v2n)
.save v(xdut.xpathq.v1p) v(xdut.xpathq.v1n) v(xdut.xpathq.v2p) v(xdut.xpathq.v2n)
.tran 0.2n $stop 0 1n uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata pair.wr v(outi) v(outq) v(vdd) i(vvdd)
wrdata internal.wr v(xdut.xpathi.v1p) v(xdut.xpathi.v1n) v(xdut.xpathi.v2p) v(xdut.xpathi.v2n) v(xdut.xpathq.v1p) v(xdut.xpathq.v1n) v(xdut.xpathq.v2p) v(xdut.xpathq.v2n)
.endc
.end"
close $handle

# RUN
cd $folder
set start [clock milliseconds]
if {[catch {exec bash -c {TIMEFORMAT='cpu_seconds %3U %3S'; time ngspice -b pair.sp -o pair.log >/dev/null} 2>@1} timing]} {
    fail "ngspice failed: $timing (see $folder/pair.log)"
}
set wall [expr {([clock milliseconds] - $start) / 60000.0}]
if {![regexp {cpu_seconds ([0-9.]+) ([0-9.]+)} $timing -> user system]} {
    fail "no CPU time in '$timing'"
}
set handle [open pair.log]
set log [read $handle]
close $handle
foreach pattern {{(?i)^error} {(?i)timestep too small} {(?i)singular matrix} {(?i)no such vector}} {
    if {[regexp -line $pattern $log line]} {
        fail "ngspice reported '$line' (see $folder/pair.log)"
    }
}
if {![file exists pair.wr]} {
    fail "ngspice wrote no waveform (see $folder/pair.log)"
}

# MEASURE
cd $root
set expected [expr {pow(10.0, $level_dbfs / 20.0)}]
if {[catch {exec python3 -m measure.pair [file join $folder pair.wr] --clock-period $period \
        --first-edge $first_edge --settle $settle --clocks $clocks \
        --tone [expr {$tone_hz - $lo_hz}] --expected $expected 2>@1} figures]} {
    fail "measurement failed: $figures"
}
puts $figures
puts "cpu_minutes = [format %.2f [expr {($user + $system) / 60.0}]]"
puts "wall_minutes = [format %.2f $wall]"
