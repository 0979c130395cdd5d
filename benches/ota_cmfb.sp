first-integrator OTA common-mode feedback loop gain
.include $ROOT/spice/integrator.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vrefp vrefp_src 0 1.0
rrefp vrefp_src vrefp 20
vrefn vrefn_src 0 0.2
rrefn vrefn_src vrefn 20

* IF DRIVE AT COMMON MODE
vinp inp_src 0 0.6
rinp inp_src inp 100
vinn inn_src 0 0.6
rinn inn_src inn 100

* LO HELD WITH THE STRAIGHT SWITCHES ON
vlo1 lo1_src 0 {vdd}
rlo1 lo1_src lo1 50
vlo2 lo2_src 0 {vdd}
rlo2 lo2_src lo2 50
vlo3 lo3_src 0 0
rlo3 lo3_src lo3 50
vlo4 lo4_src 0 0
rlo4 lo4_src lo4 50
xlo1 vdd 0 lo1 gq1 lo_driver
xlo2 vdd 0 lo2 gi2 lo_driver
xlo3 vdd 0 lo3 gq3 lo_driver
xlo4 vdd 0 lo4 gi4 lo_driver

* TRIM AT CODE 16
vtrim0 trim0_src 0 0
rtrim0 trim0_src trim0 50
vtrim1 trim1_src 0 0
rtrim1 trim1_src trim1 50
vtrim2 trim2_src 0 0
rtrim2 trim2_src trim2 50
vtrim3 trim3_src 0 0
rtrim3 trim3_src trim3 50
vtrim4 trim4_src 0 {vdd}
rtrim4 trim4_src trim4 50

* DACS HELD IN ONE STATE
vouti outi_src 0 {vdd}
routi outi_src outi 50
voutbi outbi_src 0 0
routbi outbi_src outbi 50
voutq outq_src 0 {vdd}
routq outq_src outq 50
voutbq outbq_src 0 0
routbq outbq_src outbq 50
xdaci vdd 0 outi outbi vrefp vrefn dain daip dac
xdacq vdd 0 outq outbq vrefp vrefn daqn daqp dac

* NETWORK AND BIAS
xnet inp inn vgip vgin vgqp vgqn gi2 gi4 gq1 gq3 daip dain daqp daqn trim0 trim1 trim2 trim3 trim4 vdd 0 network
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

* Q INTEGRATOR
xintq vdd 0 vgqp vgqn v1qp v1qn ibias_ota_q integrator

* SECOND INTEGRATORS
vbit bit_src 0 {vdd}
rbit bit_src bit 50
vbitb bitb_src 0 0
rbitb bitb_src bitb 50
xgmci vdd 0 v1p v1n v2p v2n bit bitb ibias_gmc_i gmc
xgmcq vdd 0 v1qp v1qn v2qp v2qn bit bitb ibias_gmc_q gmc
cw_v1p v1p 0 10f
cw_v1n v1n 0 10f
cw_v1qp v1qp 0 10f
cw_v1qn v1qn 0 10f
cw_v2p v2p 0 5f
cw_v2n v2n 0 5f
cw_v2qp v2qp 0 5f
cw_v2qn v2qn 0 5f

* DIFFERENTIAL DC SERVO
* The DAC currents would drive the open integrators into the rails, so differential
* servos pull them back out of the virtual grounds and the gm-C outputs. Their inductors
* leave them below 1 uHz, far under every frequency that is measured.
esensei dmi 0 v1p v1n 1
lsensei dmi dmi_slow 1meg
rsensei dmi_slow 0 1
gservoi vgip vgin dmi_slow 0 1m
esenseq dmq 0 v1qp v1qn 1
lsenseq dmq dmq_slow 1meg
rsenseq dmq_slow 0 1
gservoq vgqp vgqn dmq_slow 0 1m
esense2i dm2i 0 v2p v2n 1
lsense2i dm2i dm2i_slow 1meg
rsense2i dm2i_slow 0 1
gservo2i v2p v2n dm2i_slow 0 1m
esense2q dm2q 0 v2qp v2qn 1
lsense2q dm2q dm2q_slow 1meg
rsense2q dm2q_slow 0 1
gservo2q v2qp v2qn dm2q_slow 0 1m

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
