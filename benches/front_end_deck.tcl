# One DAC input pair driven with a repeating bit pattern. Bit k holds from the DAC edge
# after clock edge k, and the pattern repeats every $length clocks.
proc dac_pulse {ones start length} {
    global period delay vdd_corner
    set high [expr {$ones * $period - 100e-12}]
    set first [expr {$::first_edge + $start * $period + $delay - 50e-12}]
    return [list $first $high [expr {$length * $period}]]
}

set clock_hz 21.07e6
set period [expr {1.0 / $clock_hz}]
set half [expr {$period / 2.0}]
set flat [expr {$half - 100e-12}]
set lo_hz [expr {$clock_hz / 2.0}]
set first_edge 2e-9

# REST RUNS
# The DAC's rests are read over 8 clocks after 4 of settling, with the integrators open.
set settle 4
set window 8
set stop [expr {$first_edge + ($settle + $window + 1.25) * $period}]
set vid 0.1

# A 1 ns step limit read the same figures as 200 ps within 0.003% of gain and 0.001 degree
# (typical, no mismatch) in 60% of the time. The rests run at the default tolerances with a
# looser charge tolerance and truncation-error factor, which saved a fifth of their time
# against a reltol of 1e-4 and moved the coupling by 12% and the offset by 10% (typical, no
# mismatch), both small terms of the pair model.
set max_step 1e-9
set rest_options "reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-13 trtol=14"

# The DAC follows the comparator, which decides 0.45 to 0.63 ns after the rising clock edge.
set delay 0.5e-9

# LO-RUNNING READING
# The IF tone sits above the LO by fs/128, the near-zero IF itself, and each path's v1 tone is
# fitted over a whole period of it. A linear feedback from v1 to the DAC resistors, in place of
# the comparator and the DAC switches, holds the integrators in their linear range. Its pole
# keeps the LO ripple on v1 out of the DAC resistors. A second run drives the same offset
# tone into the DAC resistors alone, and the ratio of a path's two v1 tones is its gain in
# DAC units, free of C1, the OTA and the feedback. The schematic network, which is I/Q
# symmetric, reads 0.0001% and 0.0001 degree this way once settled. At fs/64 the drawn network reads about
# 0.04% more gain, because the feedback resistor arrays couple I to Q in proportion to the
# frequency, so the reading stays at the IF.
# The tone run's mixing needs a tighter truncation error than the default trtol of 7, at which
# Q's LO 10 ps late read 0.0459 degree on the extracted network against 0.0380 at reltol 1e-5
# and 0.0379 for the pure delay (typical, no mismatch). At trtol 3 it reads 0.0386 degree,
# and five seeded dice lie within 0.002% and 0.0018 degree of 1e-5, for about a fifth more
# time in that run. The schematic network, whose switch nodes carry no wiring capacitance,
# still reads 0.0452 degree against 0.0384 (doc/failures.md, Front-end bench). The test run,
# which drives the DAC resistors at the IF, keeps the default. After 16 clocks of settling
# the schematic network reads 0.0024% and 0.0017 degree more than a period later, a share of
# the resolution that keeps the CI run within its time; 24 clocks cost each die about 5 s more.
# The 1 ns step limit matters: 2 ns read 0.004% more gain and 4 ns 0.03% more (typical, no
# mismatch).
set offset_division [setting FRONT_END_DIVISION 128 integer]
set read_settle 16
set read_clocks [setting FRONT_END_READ_CLOCKS 128 integer]
set read_hz [expr {$lo_hz + $clock_hz / $offset_division}]
set offset_hz [expr {$clock_hz / $offset_division}]
set tone_v 0.05
set test_v 0.16
set feedback_gain 4
set feedback_pole_hz 5e6
set read_options "reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14"
set tone_trtol 3
set test_trtol 7

# RUNS
# Each rest is a DAC pattern (ones, first clock of the ones, length in clocks) and a step of
# the hold current in eighths of the DAC current, with the IF at 0.6 V. The two steps of
# opposite sign convert the ramps to current, and the rests 1010 and 0101 give the DAC's
# coupling and inter-symbol interference.
set runs {
    rest1100 {2 0 4} 1
    rest0011 {2 2 4} -1
    rest1010 {1 0 2} 0
    rest0101 {1 1 2} 0
}

set transients ""
foreach {name pattern step} $runs {
    lassign [dac_pulse {*}$pattern] first high length
    append transients "
* RUN $name
alter @vouti\[pulse\] = \[ 0 $vdd_corner $first 100p 100p $high $length \]
alter @voutbi\[pulse\] = \[ $vdd_corner 0 $first 100p 100p $high $length \]
alter @voutq\[pulse\] = \[ 0 $vdd_corner $first 100p 100p $high $length \]
alter @voutbq\[pulse\] = \[ $vdd_corner 0 $first 100p 100p $high $length \]
let run_hold_i = hold_i*(1 + $step/8)
let run_hold_q = hold_q*(1 + $step/8)
alter gholdi gain = \$&run_hold_i
alter gholdq gain = \$&run_hold_q
tran 10p $stop 0 $max_step
wrdata $name.wr v(v1ip) v(v1in) v(v1qp) v(v1qn)
destroy all
"
}

# READINGS
# The DAC switches rest with both references at the common mode, so that the feedback sources
# alone set the DAC resistors' ends. Each run goes a clock past its reading.
proc reading_runs {} {
    global read_options tone_trtol test_trtol tone_v test_v first_edge read_settle read_clocks period max_step
    set runs "
* READING STATE
alter gservoi gain = 0
alter gservoq gain = 0
alter gholdi gain = 0
alter gholdq gain = 0
alter vrefp dc = 0.6
alter vrefn dc = 0.6
"
    foreach source {vouti voutbi voutq voutbq} {
        append runs "alter $source dc = 0
alter @$source\[pulse\] = \[ 0 0 1 100p 100p 1 2 \]
"
    }
    foreach end {ip in qp qn} {
        append runs "alter rfeedback$end resistance = 1e-3\n"
    }
    set stop [expr {$first_edge + ($read_settle + $read_clocks + 1) * $period}]
    foreach {name tone test trtol} [list read_tone $tone_v 0 $tone_trtol read_test 0 $test_v $test_trtol] {
        append runs "
* RUN $name
option $read_options trtol=$trtol
alter vread dc = $tone
alter vtest dc = $test
tran 10p $stop 0 $max_step
wrdata $name.wr v(v1ip) v(v1in) v(v1qp) v(v1qn)
destroy all
"
    }
    return $runs
}

# SEARCH STATES
# Each code is read at two operating points, straight and crossed switches, with the
# virtual grounds held and the DAC high. Every operating point of this circuit needs gmin
# stepping, which sets the bench's run time.
set searches ""
set corner_readings ""
foreach {label on off} [list s 1.8 0 c 0 1.8] {
    append searches "alter vlo1 dc = $on
alter vlo2 dc = $on
alter vlo3 dc = $off
alter vlo4 dc = $off
let code = 0
while code < 32
  alter vcode dc = \$&code
  op
  let i_${label}_room\[\$&code\] = 500*(i(vsearchip) - i(vsearchin))
  let q_${label}_room\[\$&code\] = 500*(i(vsearchqp) - i(vsearchqn))
  let readings = readings + 1
  destroy all
  let code = code + 1
end
"
}
foreach {label on off} [list s $vdd_corner 0 c 0 $vdd_corner] {
    append corner_readings "alter vlo1 dc = $on
alter vlo2 dc = $on
alter vlo3 dc = $off
alter vlo4 dc = $off
op
let i_${label}_corner = 500*(i(vsearchip) - i(vsearchin))
let q_${label}_corner = 500*(i(vsearchqp) - i(vsearchqn))
let readings = readings + 1
destroy all
"
}

# INPUT LINEARITY
# At the chosen code, straight switches, virtual grounds held: the input current against
# the differential input, for the cubic term that the model's two-tone test carries. Only
# the run without mismatch reads it, because the stretch row is read there alone. It is read
# at the corner's temperature and supply, where the select switches' on-resistance and its
# modulation are the corner's. Read at 27 C and 1.8 V, slow_cold's cubic term was 3.7
# times too small.
set linearity ""
if {$linearity_points ne ""} {
    set linearity "alter vcode dc = \$&chosen
alter vlo1 dc = $vdd_corner
alter vlo2 dc = $vdd_corner
alter vlo3 dc = 0
alter vlo4 dc = 0
let sweep_v = vector([llength $linearity_points])
let sweep_i = vector([llength $linearity_points])
let sweep_q = vector([llength $linearity_points])
"
    set index 0
    foreach input $linearity_points {
        append linearity "alter vinp dc = [expr {0.6 + $input / 2.0}]
alter vinn dc = [expr {0.6 - $input / 2.0}]
op
let sweep_v\[$index\] = $input
let sweep_i\[$index\] = 500*(i(vsearchip) - i(vsearchin))
let sweep_q\[$index\] = 500*(i(vsearchqp) - i(vsearchqn))
destroy all
"
        incr index
    }
    append linearity "alter vinp dc = [expr {0.6 + $vid / 2}]
alter vinn dc = [expr {0.6 - $vid / 2}]
let index = 0
while index < [llength $linearity_points]
  let point_v = sweep_v\[index\]
  let point_i = sweep_i\[index\]
  let point_q = sweep_q\[index\]
  echo \"sweep \$&point_v \$&point_i \$&point_q\"
  let index = index + 1
end
"
}

# SEARCH HOLDS OPENED FOR THE TRANSIENTS
set open_holds ""
foreach node {ip in qp qn v1ip v1in v1qp v1qn} {
    append open_holds "alter rsearch$node resistance = 1e12\n"
}

# PAIR BLOCKS
# The pair's analog blocks without their clocked parts, in the front end's order, with the
# integrators' wire loads. The loop-filter deck adds the comparators as the gm-Cs' loads.
# The code search holds the first three alone, which come first so that their devices draw
# the same mismatch as in the other decks.
proc input_blocks {} {
    return "* NETWORK, LO DRIVERS AND DACS
xnet inp inn vgip vgin vgqp vgqn gi2 gi4 gq1 gq3 daip dain daqp daqn trim0 trim1 trim2 trim3 trim4 vdd 0 network
xlo1 vdd 0 lo1 gq1 lo_driver
xlo2 vdd 0 lo2 gi2 lo_driver
xlo3 vdd 0 lo3 gq3 lo_driver
xlo4 vdd 0 lo4 gi4 lo_driver
xdaci vdd 0 outi outbi vrefp vrefn dain daip dac
xdacq vdd 0 outq outbq vrefp vrefn daqn daqp dac"
}

proc pair_blocks {{loads ""}} {
    return "[input_blocks]

* INTEGRATORS AND THEIR LOADS
xinti vdd 0 vgip vgin v1ip v1in ibias_ota_i integrator
xintq vdd 0 vgqp vgqn v1qp v1qn ibias_ota_q integrator
xgmci vdd 0 v1ip v1in v2ip v2in outi outbi ibias_gmc_i vrefp vrefn gmc
xgmcq vdd 0 v1qp v1qn v2qp v2qn outq outbq ibias_gmc_q vrefp vrefn gmc
${loads}xbias vdd 0 ibias_ota_i ibias_ota_q ibias_gmc_i ibias_gmc_q bias

* WIRING
cw_v1ip v1ip 0 10f
cw_v1in v1in 0 10f
cw_v1qp v1qp 0 10f
cw_v1qn v1qn 0 10f
cw_v2ip v2ip 0 5f
cw_v2in v2in 0 5f
cw_v2qp v2qp 0 5f
cw_v2qn v2qn 0 5f"
}

# SEARCH STATE
# Both runs hold the virtual grounds for their static readings, and make every vector that
# they fill before their first analysis.
set search_state "option reltol=1e-6 abstol=1e-15 vntol=1e-9
let chosen = 16
let readings = 0
let code = 0
let hold_i = 0
let hold_q = 0
let run_hold_i = 0
let run_hold_q = 0
let i_s_room = 0*vector(32)
let q_s_room = 0*vector(32)
let i_c_room = 0*vector(32)
let q_c_room = 0*vector(32)
let i_s_corner = 0
let q_s_corner = 0
let i_c_corner = 0
let q_c_corner = 0"

# DECKS
# The code search and the front end are two runs on one die. The kit draws mismatch per
# device in netlist order from the seed, and the search holds the front end's first blocks
# in the same order, so its network, LO drivers and DACs are those of the front end. The
# integrators stay out of the search, whose virtual grounds are held: without the gm-Cs'
# DAC2 on the references both paths' DAC currents read 0.05% higher together (slow, seed 1),
# and their ratio, which picks the code, moved by less than 1e-5. In between, the
# production trim picks its code on the model, and the front end is read at that code.
proc front_end_circuit {whole} {
    global root header netlist vid read_hz offset_hz first_edge half flat period feedback_gain feedback_pole_hz
    if {$whole} {
        set title "DAWIF front end with the LO running, static mismatch and input phases on one die"
        set integrators ".include $root/spice/integrator.spice\n"
        set blocks [pair_blocks]
        set servos "
* DC SERVOS
.include $root/benches/integrator_servos.inc
"
        set output_hold "vsearchv1 searchv1 0 1.05
rsearchv1ip v1ip searchv1 1
rsearchv1in v1in searchv1 1
rsearchv1qp v1qp searchv1 1
rsearchv1qn v1qn searchv1 1
"
        set dac_hold "
* DAC HOLD
* The transients start from an operating point with the DAC low, which the frozen servo
* keeps cancelling. At the first edge these sources take back the DAC's half of that
* current, so that a pattern of equal ones and zeros leaves only offsets to ramp.
vhold hold 0 dc 0 pulse(0 1 [expr {$first_edge - 1e-9}] 100p 100p 1 2)
gholdi vgip vgin hold 0 0
gholdq vgqp vgqn hold 0 0

* LINEAR FEEDBACK
* Bench only, for the LO-running readings: v1 through a pole at $feedback_pole_hz Hz and a gain of
* $feedback_gain onto the DAC resistors, about 1.8 MHz of loop bandwidth at typical, plus the test
* tone. The resistors to the DAC nodes stay open until the readings.
vtest test 0 dc 0
efilteri filteri_in 0 v1ip v1in 1
rfilteri filteri_in filteri 1k
cfilteri filteri 0 [expr {1.0 / (2 * 3.141592653589793 * 1e3 * $feedback_pole_hz)}]
efilterq filterq_in 0 v1qp v1qn 1
rfilterq filterq_in filterq 1k
cfilterq filterq 0 [expr {1.0 / (2 * 3.141592653589793 * 1e3 * $feedback_pole_hz)}]
bfeedbackip feedbackip 0 v = 0.6 - ($feedback_gain*v(filteri) + v(test)*sin(2*pi*$offset_hz*time))/2
bfeedbackin feedbackin 0 v = 0.6 + ($feedback_gain*v(filteri) + v(test)*sin(2*pi*$offset_hz*time))/2
bfeedbackqp feedbackqp 0 v = 0.6 - ($feedback_gain*v(filterq) + v(test)*sin(2*pi*$offset_hz*time))/2
bfeedbackqn feedbackqn 0 v = 0.6 + ($feedback_gain*v(filterq) + v(test)*sin(2*pi*$offset_hz*time))/2
rfeedbackip feedbackip daip 1e12
rfeedbackin feedbackin dain 1e12
rfeedbackqp feedbackqp daqp 1e12
rfeedbackqn feedbackqn daqn 1e12
"
    } else {
        set title "DAWIF trim code search on the front end's network, LO drivers and DACs"
        set integrators ""
        set blocks [input_blocks]
        set servos ""
        set output_hold ""
        set dac_hold ""
    }
    return "$title
.include $header
.include $netlist
${integrators}
* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vrefp vrefp_source 0 1.0
rrefp vrefp_source vrefp 20
vrefn vrefn_source 0 0.2
rrefn vrefn_source vrefn 20

* IF DRIVE
* Each side is its DC level plus the reading's tone, which starts at zero with the run.
vinp input_p 0 dc [expr {0.6 + $vid / 2}]
vinn input_n 0 dc [expr {0.6 - $vid / 2}]
vread read 0 dc 0
binp inp_source 0 v = v(input_p) + v(read)*sin(2*pi*$read_hz*time)
rinp inp_source inp 100
binn inn_source 0 v = v(input_n) - v(read)*sin(2*pi*$read_hz*time)
rinn inn_source inn 100

* LO PHASES
vlo1 lo1_source 0 dc 0 pulse(0 {vdd} [expr {$first_edge - 50e-12}] 100p 100p $flat [expr {2 * $period}])
rlo1 lo1_source lo1 50
vlo2 lo2_source 0 dc 0 pulse(0 {vdd} [expr {$first_edge + $half - 50e-12}] 100p 100p $flat [expr {2 * $period}])
rlo2 lo2_source lo2 50
vlo3 lo3_source 0 dc 0 pulse(0 {vdd} [expr {$first_edge + $period - 50e-12}] 100p 100p $flat [expr {2 * $period}])
rlo3 lo3_source lo3 50
vlo4 lo4_source 0 dc 0 pulse(0 {vdd} [expr {$first_edge + 3 * $half - 50e-12}] 100p 100p $flat [expr {2 * $period}])
rlo4 lo4_source lo4 50

* TRIM CODE
* One source holds the code, and each bit is the supply or zero.
vcode code 0 dc 16
btrim0 trim0_source 0 v = v(vdd)*(floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))
rtrim0 trim0_source trim0 50
btrim1 trim1_source 0 v = v(vdd)*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
rtrim1 trim1_source trim1 50
btrim2 trim2_source 0 v = v(vdd)*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
rtrim2 trim2_source trim2 50
btrim3 trim3_source 0 v = v(vdd)*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
rtrim3 trim3_source trim3 50
btrim4 trim4_source 0 v = v(vdd)*floor((v(code) + 0.5)/16)
rtrim4 trim4_source trim4 50

* DAC BITS
vouti outi_source 0 dc {vdd} pulse(0 {vdd} 1 100p 100p 1 2)
routi outi_source outi 50
voutbi outbi_source 0 dc 0 pulse({vdd} 0 1 100p 100p 1 2)
routbi outbi_source outbi 50
voutq outq_source 0 dc {vdd} pulse(0 {vdd} 1 100p 100p 1 2)
routq outq_source outq 50
voutbq outbq_source 0 dc 0 pulse({vdd} 0 1 100p 100p 1 2)
routbq outbq_source outbq 50

$blocks
cw_outi outi 0 5f
cw_outbi outbi 0 5f
cw_outq outq 0 5f
cw_outbq outbq 0 5f
cw_vrefp vrefp 0 40f
cw_vrefn vrefn 0 40f
$servos
* SEARCH HOLD
* For the static readings the virtual grounds are held at 0.6 V through 1 ohm. In the front
* end the integrator outputs are held at their common mode too, with the v1 servos off, so
* that the OTAs neither rail nor balance on their own gain, which left some operating
* points unsolved. The readings are scaled to the servo's units, volts of v1 for 1 mS of
* servo current. The transients open these resistors to 1 Tohm.
${output_hold}vsearchip searchip 0 0.6
rsearchip vgip searchip 1
vsearchin searchin 0 0.6
rsearchin vgin searchin 1
vsearchqp searchqp 0 0.6
rsearchqp vgqp searchqp 1
vsearchqn searchqn 0 0.6
rsearchqn vgqn searchqn 1
$dac_hold
"
}

# The circuit and the start of the control section, which both runs share, then the run's own.
proc write_front_end {deck whole control} {
    set handle [open $deck w]
    puts $handle "[front_end_circuit $whole].control
set num_threads=1
save i(vsearchip) i(vsearchin) i(vsearchqp) i(vsearchqn)

$control"
    close $handle
}

proc front_end_search_deck {deck} {
    global vid searches search_state
    write_front_end $deck 0 "* CODE SEARCH
* All 32 codes at 27 C and 1.8 V with the DAC high, straight and then crossed switches.
* Half the difference of a path's two readings is its input current and half the sum its
* DAC current, as in the trim bench. Readings are copied into vectors made before the
* first analysis, which the destroy after each one leaves in place.
$search_state
option temp=27
alter vsup dc = 1.8
alter vouti dc = 1.8
alter voutq dc = 1.8
alter voutbi dc = 0
alter voutbq dc = 0
$searches
let room_i = (i_s_room - i_c_room)/(i_s_room + i_c_room)
let room_q = (q_s_room - q_c_room)/(q_s_room + q_c_room)
let mismatch = 100*(room_q/room_i - 1)
let best = vecmin(abs(mismatch))
let chosen = vecmax((abs(mismatch) eq best)*vector(32))
let code = 0
while code < 32
  let static_i = room_i\[code\]/$vid
  let static_q = room_q\[code\]/$vid
  echo \"static_i_\$&code = \$&static_i\"
  echo \"static_q_\$&code = \$&static_q\"
  let code = code + 1
end
let room_dac_i_ua = 1e3*(i_s_room\[chosen\] + i_c_room\[chosen\])/2
let room_dac_q_ua = 1e3*(q_s_room\[chosen\] + q_c_room\[chosen\])/2
if readings eq 64
  print readings chosen room_dac_i_ua room_dac_q_ua
else
  echo \"ERROR: only \$&readings of 64 operating points were read\"
  quit 1
end
quit 0
.endc
.end
"
}

proc front_end_deck {deck code} {
    global vdd_corner temp_corner corner_readings linearity open_holds transients search_state rest_options
    write_front_end $deck 1 "* STATIC MISMATCH AT THE CORNER
* At the code that the production trim picked on the model, with the v1 servos off.
$search_state
alter gservoi gain = 0
alter gservoq gain = 0
let chosen = $code
option temp=$temp_corner
alter vsup dc = $vdd_corner
alter vsearchv1 dc = [expr {7.0 / 12.0 * $vdd_corner}]
alter vcode dc = $code
alter vouti dc = $vdd_corner
alter voutq dc = $vdd_corner
alter voutbi dc = 0
alter voutbq dc = 0
$corner_readings
let corner_i = (i_s_corner - i_c_corner)/(i_s_corner + i_c_corner)
let corner_q = (q_s_corner - q_c_corner)/(q_s_corner + q_c_corner)
let static_pct = abs(100*(corner_q/corner_i - 1))
let dac_i = (i_s_corner + i_c_corner)/2
let dac_q = (q_s_corner + q_c_corner)/2
let dac_i_ua = 1e3*dac_i
let dac_q_ua = 1e3*dac_q
if readings eq 2
  print readings chosen static_pct dac_i_ua dac_q_ua
else
  echo \"ERROR: only \$&readings of 2 operating points were read\"
  quit 1
end
$linearity

* TRANSIENT STATE
$open_holds
alter gservoi gain = 1m
alter gservoq gain = 1m
* The transients start from an operating point with the LO stopped, the DAC low and the IF
* at rest, and the hold sources then cancel the DAC's half of the frozen servo current.
alter vlo1 dc = 0
alter vlo2 dc = 0
alter vlo3 dc = 0
alter vlo4 dc = 0
alter vouti dc = 0
alter voutq dc = 0
alter voutbi dc = $vdd_corner
alter voutbq dc = $vdd_corner
alter vinp dc = 0.6
alter vinn dc = 0.6
let hold_i = 1m*dac_i
let hold_q = 1m*dac_q
option $rest_options
save v(v1ip) v(v1in) v(v1qp) v(v1qn)
set wr_singlescale
set wr_vecnames
$transients
[reading_runs]
quit 0
.endc
.end"
}

