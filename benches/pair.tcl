#!/usr/bin/env tclsh

source [file join [file dirname [info script]] command_bench.tcl]

# SETTINGS
set root [pwd]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set folder [need SIGNOFF_DIR]
set vdd [need SIGNOFF_VDD]
set temp [need SIGNOFF_TEMP]
set model [file join $root build model dawif_run]
if {![file exists $model]} {
    fail "$model is missing; run make model first"
}

set settle [setting PAIR_SETTLE 64 integer]
set clocks [setting PAIR_CLOCKS 384 integer]
set level_dbfs [setting PAIR_LEVEL_DBFS -6.0]
set overload_dbfs [setting PAIR_OVERLOAD_DBFS ""]
set overload_clocks [setting PAIR_OVERLOAD_CLOCKS 384 integer]
if {$overload_dbfs eq ""} {
    set overload_clocks 0
}

# Every source time is a whole multiple of 2^-44 s (57 fs), so the pulse breakpoints that
# ngspice computes from the period are exact. With unrounded times an LO breakpoint lands
# about 1e-21 s from the current time after some 3600 clocks, and the run stops with
# "timestep too small".
set clock_hz 21.07e6
set tone_hz 10.7e6
set period [on_grid [expr {1.0 / $clock_hz}]]
set lo_hz [expr {0.5 / $period}]
set edge [on_grid 100e-12]
set half [expr {$period / 2.0}]
set flat [expr {$half - $edge}]
set lead [expr {$edge / 2.0}]
set first_edge [on_grid 0.4e-6]
set step_time [expr {$first_edge + $overload_clocks * $period}]
set stop [expr {$first_edge + ($overload_clocks + $settle + $clocks + 0.5) * $period}]
set full_scale_vpp 1.0
set amplitude [expr {0.25 * $full_scale_vpp * pow(10.0, $level_dbfs / 20.0)}]

# IF TONE
# An overload run starts at the overload level and steps down to the measured level at the
# tone's first zero crossing after the clock edge. A second sin source removes the difference
# from then on. It starts at zero phase, because ngspice holds a delayed sin source at its
# starting phase until the delay has passed.
set tone_p "vinp inp_source 0 sin(0.6 $amplitude $tone_hz 0 0 0)"
set tone_n "vinn inn_source 0 sin(0.6 $amplitude $tone_hz 0 0 180)"
if {$overload_dbfs ne ""} {
    set high [expr {0.25 * $full_scale_vpp * pow(10.0, $overload_dbfs / 20.0)}]
    set crossing [expr {int(ceil(2.0 * $tone_hz * $step_time))}]
    set extra [expr {($high - $amplitude) * ($crossing % 2 ? -1.0 : 1.0)}]
    set crossing_time [expr {$crossing / (2.0 * $tone_hz)}]
    set tone_p "vinp inp_extra 0 sin(0.6 $high $tone_hz 0 0 0)
vinp_step inp_extra inp_source sin(0 $extra $tone_hz $crossing_time 0 0)"
    set tone_n "vinn inn_extra 0 sin(0.6 $high $tone_hz 0 0 180)
vinn_step inn_extra inn_source sin(0 [expr {-$extra}] $tone_hz $crossing_time 0 0)"
}

# DECK
set deck [file join $folder pair.sp]
set handle [open $deck w]
set title "DAWIF pair, supply ramp then $settle + $clocks clocks of a $level_dbfs dBFS tone"
if {$overload_dbfs ne ""} {
    set title "DAWIF pair, supply ramp, $overload_clocks clocks at $overload_dbfs dBFS, then $settle + $clocks clocks at $level_dbfs dBFS"
}
puts $handle "$title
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
$tone_p
rinp inp_source inp 100
$tone_n
rinn inn_source inn 100

* CLOCK AND LO PHASES
vclk clk_source 0 pulse(0 {vdd} [expr {$first_edge - $lead}] $edge $edge $flat $period)
rclk clk_source clk 50
vlo1 lo1_source 0 pulse(0 {vdd} [expr {$first_edge - $lead}] $edge $edge $flat [expr {2 * $period}])
rlo1 lo1_source lo1 50
vlo2 lo2_source 0 pulse(0 {vdd} [expr {$first_edge + $half - $lead}] $edge $edge $flat [expr {2 * $period}])
rlo2 lo2_source lo2 50
vlo3 lo3_source 0 pulse(0 {vdd} [expr {$first_edge + $period - $lead}] $edge $edge $flat [expr {2 * $period}])
rlo3 lo3_source lo3 50
vlo4 lo4_source 0 pulse(0 {vdd} [expr {$first_edge + 3 * $half - $lead}] $edge $edge $flat [expr {2 * $period}])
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
* A charge tolerance of 0.1 fC (default 0.01 fC) took 36820 time points for the typical
* record where the default took 45004, and read the amplitudes within 0.005 dB and the
* quadrature error within 0.011 degree of it.
option chgtol=1e-13
run
set wr_singlescale
set wr_vecnames
wrdata pair.wr v(outi) v(outq) v(vdd) i(vvdd)
wrdata internal.wr v(xdut.xpathi.v1p) v(xdut.xpathi.v1n) v(xdut.xpathi.v2p) v(xdut.xpathi.v2n) v(xdut.xpathq.v1p) v(xdut.xpathq.v1n) v(xdut.xpathq.v2p) v(xdut.xpathq.v2n)
.endc
.end"
close $handle

# RUN
# The pair runs while this script simulates the model's blocks beside it.
cd $folder
set start [clock milliseconds]
set pair_run [start_deck pair.sp pair.log]

# PAIR MODEL ON THE SAME STIMULUS
# The model's parameters come from this corner's own block runs, in a child interpreter
# whose variables stay apart from this script's. The model's time starts at the first
# clock edge, where the IF tone sin(2 pi f t) has moved on by 2 pi f times that edge's time.
# An overload run is not compared, because the model runs at one level.
cd $root
set cpu 0.0
set model_option {}
if {$overload_dbfs eq ""} {
    set model_folder [file join $folder model]
    file mkdir $model_folder
    set child [interp create]
    $child eval [list set argv0 $argv0]
    foreach {name value} [list root $root header $header netlist $netlist folder $model_folder \
            vdd_corner $vdd temp_corner $temp linearity_points {}] {
        $child eval [list set $name $value]
    }
    $child eval [list source [file join $root benches command_bench.tcl]]
    $child eval [list source [file join $root benches model_parameters.tcl]]
    $child eval {model_blocks}
    set model_params [$child eval {model_front_end 16}]
    set cpu [expr {$cpu + [$child eval {set parameter_cpu}]}]
    interp delete $child

    set tone_phase [expr {fmod(360.0 * $tone_hz * $first_edge - 90.0, 360.0)}]
    set model_bits [file join $model_folder pair.bits]
    if {[catch {exec $model +params=$model_params +trim=16 +settle=[expr {$overload_clocks + $settle}] \
            +clocks=$clocks +tone_hz=$tone_hz +level_dbfs=$level_dbfs +tone_phase_deg=$tone_phase \
            +bits=$model_bits 2>@1} output]} {
        fail "the pair model failed: $output"
    }
    set model_option [list --model $model_bits]
}

# PAIR RESULTS
set cpu [expr {$cpu + [finish_deck $pair_run]}]
set wall [expr {([clock milliseconds] - $start) / 60000.0}]
foreach name {pair.wr internal.wr} {
    if {![file exists [file join $folder $name]]} {
        fail "ngspice wrote no $name (see $folder/pair.log)"
    }
}

# MEASURE
set expected [expr {pow(10.0, $level_dbfs / 20.0)}]
if {[catch {exec python3 -m measure.pair [file join $folder pair.wr] --clock-period $period \
        --first-edge $first_edge --settle [expr {$overload_clocks + $settle}] --clocks $clocks \
        --tone [expr {$tone_hz - $lo_hz}] --expected $expected \
        --internal [file join $folder internal.wr] {*}$model_option 2>@1} figures]} {
    fail "measurement failed: $figures"
}
puts $figures

# OVERLOAD SEGMENT
# The same figures over the overload tone, from 64 clocks after the first edge to the step.
if {$overload_dbfs ne ""} {
    if {[catch {exec python3 -m measure.pair [file join $folder pair.wr] --clock-period $period \
            --first-edge $first_edge --settle 64 --clocks [expr {$overload_clocks - 64}] \
            --tone [expr {$tone_hz - $lo_hz}] --expected [expr {pow(10.0, $overload_dbfs / 20.0)}] \
            --internal [file join $folder internal.wr] 2>@1} overload]} {
        fail "measurement of the overload segment failed: $overload"
    }
    foreach line [split $overload "\n"] {
        puts "overload_$line"
    }
}
puts "cpu_minutes = [format %.2f $cpu]"
puts "wall_minutes = [format %.2f $wall]"
