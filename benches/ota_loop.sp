first-integrator OTA differential loop gain
.include $ROOT/spice/integrator.spice
.param vcm=0.6 vid=0
.include $ROOT/benches/static_front_end.inc

* DACS, WIRED AS IN THE PATH, AND NETWORK
xdaci vdd 0 outi outbi vrefp vrefn dain daip dac
xdacq vdd 0 outq outbq vrefp vrefn daqn daqp dac
xnet inp inn vgip vgin vgqp vgqn gi2 gi4 gq1 gq3 daip dain daqp daqn trim0 trim1 trim2 trim3 trim4 vdd 0 network

* BIAS
xbias vdd 0 ibias_ota_i ibias_ota_q ibias_gmc_i ibias_gmc_q bias

* I INTEGRATOR, LOOP BROKEN AT THE OTA INPUTS
xota vdd 0 fp fn v1p v1n ibias_ota_i ota
xfeedbackp vgip v1n 0 integrator_feedback
xfeedbackn vgin v1p 0 integrator_feedback
vbreakp fp vgip dc 0 ac 0
vbreakn fn vgin dc 0 ac 0 180
ibreakp 0 fp dc 0 ac 0
ibreakn 0 fn dc 0 ac 0 180

* Q PATH, SECOND INTEGRATORS AND DC SERVOS
.include $ROOT/benches/integrator_loads.inc

.control
save v(fp) v(fn) v(vgip) v(vgin) v(v1p) v(v1n) i(vbreakp) i(vbreakn)
op
let output_cm_v = (v(v1p) + v(v1n))/2
let output_dm_v = v(v1p) - v(v1n)
let input_cm_v = (v(vgip) + v(vgin))/2
print output_cm_v output_dm_v input_cm_v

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
* T is the return ratio of the differential loop, positive for negative feedback.
let tv = -(ac1.v(vgip) - ac1.v(vgin))/(ac1.v(fp) - ac1.v(fn))
let ireturn = i(vbreakp) - i(vbreakn)
let ti = ireturn/(2 - ireturn)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = abs(loop)
let loop_deg = 180/pi*cph(loop)

* FIGURES
* gbw_mhz is the unity-gain frequency of the differential loop gain with the real load. The
* feedback factor is below 1, so the OTA's own gain-bandwidth is higher than this.
meas ac unity when loop_mag=1 fall=last
meas ac phase_at_unity find loop_deg at=unity
let phase_margin_deg = 180 + phase_at_unity
let gbw_mhz = unity/1e6

* C1 is open at DC, so the loop gain has a zero there. dc_loop_gain_db is the flat top of
* |T| between the OTA's pole and the network's corner, the gain that the integrator has in
* its band; ota_gain_db is the OTA's own differential gain at 10 Hz with its real load.
let dc_loop_gain_db = db(vecmax(loop_mag))
let ota_gain_db = db(abs((ac1.v(v1p) - ac1.v(v1n))/(ac1.v(fp) - ac1.v(fn))))[0]
print phase_margin_deg gbw_mhz dc_loop_gain_db ota_gain_db
.endc
.end
