#!/usr/bin/env tclsh

source [file join [file dirname [info script]] command_bench.tcl]

# One figure of a measurement module, printed as "name = number".
proc measured {module arguments name} {
    if {[catch {exec python3 -m $module {*}$arguments 2>@1} output]} {
        fail "$module [lindex $arguments 0] failed: $output"
    }
    if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
        fail "$module [lindex $arguments 0] printed no $name: $output"
    }
    return $value
}

# The model bench's parameter procedures in a child interpreter, whose globals (period,
# settle, netlist) stay apart from this script's.
proc parameter_interp {netlist folder} {
    global root header vdd temp linearity_points argv0
    file mkdir $folder
    set child [interp create]
    $child eval [list set argv0 $argv0]
    foreach {name value} [list root $root header $header netlist $netlist folder $folder \
            vdd_corner $vdd temp_corner $temp linearity_points $linearity_points] {
        $child eval [list set $name $value]
    }
    $child eval [list source [file join $root benches command_bench.tcl]]
    $child eval [list source [file join $root benches model_parameters.tcl]]
    return $child
}

# A copy of the cells' netlist with the lengths of Q's input resistor devices, eight a side
# from the ladder to the switch node, times scale.
proc scaled_netlist {source target scale} {
    set handle [open $source]
    set text [read $handle]
    close $handle
    set net {(?:q[pn]_r\d|q[pn]_l4|sq[pn])}
    set lines {}
    set count 0
    foreach line [split $text "\n"] {
        if {[regexp "^(X\\S+ $net $net vss sky130_fd_pr__res_high_po_1p41) l=(\[0-9.\]+)\\s*\$" $line -> head length]} {
            set line "$head l=[format %.6f [expr {$length * $scale}]]"
            incr count
        }
        lappend lines $line
    }
    if {$count != 16} {
        fail "$source holds $count devices of Q's input resistor where 16 were expected"
    }
    set handle [open $target w]
    puts -nonewline $handle [join $lines "\n"]
    close $handle
}

# The code search of the model bench on a netlist, and its signed static I/Q mismatch at a code.
proc search_mismatch {netlist folder code} {
    global root cpu
    set child [parameter_interp $netlist $folder]
    $child eval [list front_end_search_deck [file join $folder front_end_search.sp]]
    interp delete $child
    cd $folder
    set cpu [expr {$cpu + [run_deck front_end_search.sp front_end_search.log]}]
    cd $root
    return [measured measure.image [list mismatch [file join $folder front_end_search.log] --code $code] mismatch_pct]
}

# The model bench's blocks and front end at a held code; returns the parameter file.
proc model_at_code {netlist folder code} {
    global cpu front_end
    set child [parameter_interp $netlist $folder]
    $child eval {model_blocks}
    set params [$child eval [list model_front_end $code]]
    set cpu [expr {$cpu + [$child eval {set parameter_cpu}]}]
    set figures [$child eval {set parameter_figures}]
    interp delete $child
    foreach name {gain_pct phase_deg static_pct} {
        if {![regexp -line "^$name = (\\S+)\$" $figures -> value]} {
            fail "the front end at code $code printed no $name: $figures"
        }
        set front_end($code,$name) $value
    }
    return $params
}

# One run of the pair model with Q's LO late, into a bitstream file.
proc model_run {params code name tone_hz} {
    global model model_clocks model_settle lo_error_deg folder
    set bits [file join $folder model_${code}_$name.bits]
    if {[catch {exec $model +params=$params +trim=$code +clocks=$model_clocks +settle=$model_settle \
            +bits=$bits +tone_hz=$tone_hz +level_dbfs=-6 +lo_error_deg=$lo_error_deg 2>@1} output]} {
        fail "model run $name at code $code failed: $output"
    }
    return $bits
}

# The pair bench's deck with the trim code held, Q's LO sources late and the given netlist.
proc write_deck {deck netlist code tone_hz} {
    global root header settle clocks period first_edge lead edge flat half lo_delay amplitude
    set stop [expr {$first_edge + ($settle + $clocks + 0.5) * $period}]
    set trim ""
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        if {($code >> $bit) & 1} {
            append trim "vtrim$bit trim$bit 0 pwl(0 0 10n 0 210n {vdd})\n"
        } else {
            append trim "vtrim$bit trim$bit 0 0\n"
        }
    }
    set handle [open $deck w]
    puts $handle "DAWIF pair at code $code, Q's LO late by [format %.2f [expr {$lo_delay * 1e12}]] ps, $settle + $clocks clocks of a -6 dBFS tone at $tone_hz Hz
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
* lo1 and lo3 drive Q's switches, and both start late by the imposed LO error.
vclk clk_source 0 pulse(0 {vdd} [expr {$first_edge - $lead}] $edge $edge $flat $period)
rclk clk_source clk 50
vlo1 lo1_source 0 pulse(0 {vdd} [expr {$first_edge - $lead + $lo_delay}] $edge $edge $flat [expr {2 * $period}])
rlo1 lo1_source lo1 50
vlo2 lo2_source 0 pulse(0 {vdd} [expr {$first_edge + $half - $lead}] $edge $edge $flat [expr {2 * $period}])
rlo2 lo2_source lo2 50
vlo3 lo3_source 0 pulse(0 {vdd} [expr {$first_edge + $period - $lead + $lo_delay}] $edge $edge $flat [expr {2 * $period}])
rlo3 lo3_source lo3 50
vlo4 lo4_source 0 pulse(0 {vdd} [expr {$first_edge + 3 * $half - $lead}] $edge $edge $flat [expr {2 * $period}])
rlo4 lo4_source lo4 50

* TRIM CODE $code
$trim
* PAIR AND DECIMATOR INPUTS
xdut vdd 0 inp inn lo1 lo2 lo3 lo4 clk vrefp vrefn trim0 trim1 trim2 trim3 trim4 outi outq dawif
xloadi clk outi 0 0 vdd vdd qi sky130_fd_sc_hd__dfxtp_1
xloadq clk outq 0 0 vdd vdd qq sky130_fd_sc_hd__dfxtp_1

.save v(outi) v(outq) v(vdd) i(vvdd)
.tran 0.2n $stop 0 1n uic

.control
set num_threads=1
option chgtol=1e-13
run
set wr_singlescale
set wr_vecnames
* wrdata prints 11 digits by default, which gave two time points 1e-15 s apart the same time
* in a 2048-clock record, and the waveform reader refuses a time that does not increase.
set numdgt=15
wrdata pair.wr v(outi) v(outq) v(vdd) i(vvdd)
.endc
.end"
    close $handle
}

# SETTINGS
set root [pwd]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set folder [need SIGNOFF_DIR]
set vdd [need SIGNOFF_VDD]
set temp [need SIGNOFF_TEMP]
set seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : ""}]
if {$seed ne "" && $seed != 0} {
    fail "the image run compares a die without mismatch, and seed $seed was given"
}
set model [file join $root build model dawif_run]
if {![file exists $model]} {
    fail "$model is missing; run make model first"
}

set codes {16 20}
set settle [setting IMAGE_SETTLE 128 integer]
set clocks [setting IMAGE_CLOCKS 2048 integer]
set lo_error_nominal [setting IMAGE_LO_ERROR_DEG 0.3]
set model_clocks [expr {1 << 17}]
set model_settle 1024
set if_hz 165e3
set linearity_points {-0.15 -0.1 -0.05 0.05 0.1 0.15}

# The pair bench's source times, each a whole multiple of 2^-44 s. The LO delay is on the
# same grid, and the model takes the delay's exact value in degrees.
set clock_hz 21.07e6
set period [on_grid [expr {1.0 / $clock_hz}]]
set edge [on_grid 100e-12]
set half [expr {$period / 2.0}]
set flat [expr {$half - $edge}]
set lead [expr {$edge / 2.0}]
set first_edge [on_grid 0.4e-6]
set lo_delay [on_grid [expr {$lo_error_nominal / 360.0 * 2.0 * $period}]]
set lo_error_deg [format %.6f [expr {$lo_delay / (2.0 * $period) * 360.0}]]
set amplitude [expr {0.25 * pow(10.0, -6.0 / 20.0)}]
puts "lo_error_deg = $lo_error_deg"
puts "lo_delay_ps = [format %.4f [expr {$lo_delay * 1e12}]]"
puts "settle_clocks = $settle"
puts "transistor_clocks = $clocks"
puts "model_clocks = $model_clocks"

set start [clock milliseconds]
set cpu 0.0

# MODEL PARAMETERS AT CODE 16
set params(16) [model_at_code $netlist [file join $folder model_16] 16]
set search_16 [file join $folder model_16 front_end_search.log]
set reference [measured measure.image [list mismatch $search_16 --code 16] mismatch_pct]
set unscaled_20 [measured measure.image [list mismatch $search_16 --code 20] mismatch_pct]
set scale(16) 1.0
set netlists(16) $netlist
puts "static_mismatch_16_pct = $reference"
puts "static_unscaled_20_pct = $unscaled_20"

# Q'S INPUT RESISTOR FOR CODE 20
# The lengths of Q's Rin devices are scaled until the code search reads at code 20 what it
# read at code 16 on the drawn netlist, by secant steps from the drawn length and 0.5% less.
set netlists(20) [file join $folder cells_code20.spice]
set tolerance 0.002
set previous_scale 1.0
set previous $unscaled_20
set trial_scale 0.995
for {set trial 1} {$trial <= 6} {incr trial} {
    scaled_netlist $netlist $netlists(20) $trial_scale
    set reading [search_mismatch $netlists(20) [file join $folder rin_search_$trial] 20]
    puts "rin_trial_${trial}_scale = $trial_scale"
    puts "rin_trial_${trial}_pct = $reading"
    if {abs($reading - $reference) <= $tolerance} {
        break
    }
    if {$reading == $previous} {
        fail "the code search reads $reading % at code 20 whatever Q's Rin, so the scaled devices are not Q's"
    }
    set next [expr {$trial_scale + ($reference - $reading) * ($trial_scale - $previous_scale) / ($reading - $previous)}]
    set previous_scale $trial_scale
    set previous $reading
    set trial_scale $next
}
if {abs($reading - $reference) > $tolerance} {
    fail "Q's Rin scaled by $trial_scale reads $reading % at code 20 against $reference % at code 16 after six trials"
}
set scale(20) $trial_scale

# MODEL PARAMETERS AT CODE 20, SCALED NETLIST
set params(20) [model_at_code $netlists(20) [file join $folder model_20] 20]
set static_20 [measured measure.image [list mismatch [file join $folder model_20 front_end_search.log] --code 20] mismatch_pct]
puts "static_mismatch_20_pct = $static_20"
if {abs($static_20 - $reference) > $tolerance} {
    fail "the scaled netlist's own search reads $static_20 % at code 20 against $reference % at code 16"
}

# MODEL RUNS
foreach code $codes {
    set wanted [model_run $params($code) $code wanted 10.7e6]
    set image [model_run $params($code) $code image 10.37e6]
    set model_image($code) [measured measure.spectrum [list image $wanted $image --tone $if_hz --clocks $model_clocks] image_rejection_db]
    set model_quadrature($code) [measured measure.image [list quadrature $wanted --clock-period [expr {1.0 / $clock_hz}] \
            --tone $if_hz --clocks $model_clocks] quadrature_deg]
    puts "model_image_${code}_db = $model_image($code)"
    puts "model_quadrature_${code}_deg = $model_quadrature($code)"
}

# TRANSISTOR RUNS
# The four records run at once, one ngspice each.
set transistor_start [clock milliseconds]
set runs {}
foreach code $codes {
    foreach {kind tone_hz} {wanted 10.7e6 image 10.37e6} {
        set run_folder [file join $folder transistor_${code}_$kind]
        file mkdir $run_folder
        write_deck [file join $run_folder pair.sp] $netlists($code) $code $tone_hz
        cd $run_folder
        lappend runs $code $kind [start_deck pair.sp pair.log]
        cd $root
    }
}
foreach code $codes {
    set transistor_cpu($code) 0.0
}
foreach {code kind run} $runs {
    set minutes [finish_deck $run]
    set transistor_cpu($code) [expr {$transistor_cpu($code) + $minutes}]
    set cpu [expr {$cpu + $minutes}]
    puts "transistor_${code}_${kind}_cpu_minutes = [format %.2f $minutes]"
}
puts "transistor_wall_minutes = [format %.2f [expr {([clock milliseconds] - $transistor_start) / 60000.0}]]"

# TRANSISTOR FIGURES
foreach code $codes {
    foreach kind {wanted image} {
        set run_folder [file join $folder transistor_${code}_$kind]
        set bits($kind) [file join $run_folder pair.bits]
        measured measure.image [list bits [file join $run_folder pair.wr] --clock-period $period \
                --first-edge $first_edge --settle $settle --clocks $clocks --output $bits($kind)] ones_density_i
    }
    set transistor_image($code) [measured measure.spectrum [list image $bits(wanted) $bits(image) --tone $if_hz \
            --clocks $clocks] image_rejection_db]
    set transistor_quadrature($code) [measured measure.image [list quadrature $bits(wanted) --clock-period $period \
            --tone $if_hz --clocks $clocks] quadrature_deg]

    # Q's LO late reads a negative quadrature error. The model's error must read the same
    # sign as the deck's delay, or the two runs compare opposite errors.
    if {$transistor_quadrature($code) * $model_quadrature($code) <= 0} {
        fail "at code $code the transistors read $transistor_quadrature($code) degree of quadrature error and the model $model_quadrature($code), so the model's LO error runs against the deck's delay"
    }
}

# RESULTS
foreach code $codes {
    puts "rin_scale_$code = [format %.6f $scale($code)]"
    puts "front_end_gain_${code}_pct = $front_end($code,gain_pct)"
    puts "front_end_phase_${code}_deg = $front_end($code,phase_deg)"
    puts "front_end_static_${code}_pct = $front_end($code,static_pct)"
    puts "transistor_image_${code}_db = $transistor_image($code)"
    puts "transistor_quadrature_${code}_deg = $transistor_quadrature($code)"
    puts "transistor_cpu_${code}_minutes = [format %.2f $transistor_cpu($code)]"
    puts "image_difference_${code}_db = [format %.4f [expr {$model_image($code) - $transistor_image($code)}]]"
}
puts "cpu_minutes = [format %.2f $cpu]"
puts "wall_minutes = [format %.2f [expr {([clock milliseconds] - $start) / 60000.0}]]"
