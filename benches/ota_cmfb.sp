first-integrator OTA common-mode feedback loop gain
.include $ROOT/spice/integrator.spice
.param vcm=0.6 vid=0
.include $ROOT/benches/static_front_end.inc

* DACS, WIRED AS IN THE PATH, AND NETWORK
xdaci vdd 0 outi outbi vrefp vrefn dain daip dac
xdacq vdd 0 outq outbq vrefp vrefn daqn daqp dac
xnet inp inn vgip vgin vgqp vgqn gi2 gi4 gq1 gq3 daip dain daqp daqn trim0 trim1 trim2 trim3 trim4 vdd 0 network

* BIAS
xbias vdd 0 ibias_ota_i ibias_ota_q ibias_gmc_i ibias_gmc_q bias

* I INTEGRATOR, COMMON-MODE LOOP BROKEN AT THE SENSE INPUTS
* ota_core is the OTA with its sense inputs apart; ota ties them to its outputs.
xota vdd 0 vgip vgin v1p v1n sensep sensen ibias_ota_i ota_core
xfeedbackp vgip v1n 0 integrator_feedback
xfeedbackn vgin v1p 0 integrator_feedback
vbreakp sensep v1p dc 0 ac 0
vbreakn sensen v1n dc 0 ac 0
ibreakp 0 sensep dc 0 ac 0
ibreakn 0 sensen dc 0 ac 0

* Q PATH, SECOND INTEGRATORS AND DC SERVOS
.include $ROOT/benches/integrator_loads.inc

.control
save v(sensep) v(sensen) v(v1p) v(v1n) i(vbreakp) i(vbreakn)
op
let output_cm_v = (v(v1p) + v(v1n))/2
print output_cm_v

* VOLTAGE INJECTION
alter vbreakp acmag=1
alter vbreakn acmag=1
ac dec 20 10 10g

* CURRENT INJECTION
alter vbreakp acmag=0
alter vbreakn acmag=0
alter ibreakp acmag=1
alter ibreakn acmag=1
ac dec 20 10 10g

* MIDDLEBROOK'S DOUBLE INJECTION
* T is the return ratio of the common-mode loop, positive for negative feedback.
let tv = -(ac1.v(v1p) + ac1.v(v1n))/(ac1.v(sensep) + ac1.v(sensen))
let ireturn = i(vbreakp) + i(vbreakn)
let ti = ireturn/(2 - ireturn)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = abs(loop)
let loop_deg = 180/pi*cph(loop)

* FIGURES
meas ac unity when loop_mag=1 fall=last
meas ac phase_at_unity find loop_deg at=unity
let phase_margin_deg = 180 + phase_at_unity
let unity_mhz = unity/1e6
let dc_loop_gain_db = db(loop_mag[0])
print phase_margin_deg unity_mhz dc_loop_gain_db
.endc
.end
