* Q INTEGRATOR
xintq vdd 0 vgqp vgqn v1qp v1qn ibias_ota_q integrator

* SECOND INTEGRATORS
vbit bit_src 0 {vdd}
rbit bit_src bit 50
vbitb bitb_src 0 0
rbitb bitb_src bitb 50
xgmci vdd 0 v1p v1n v2p v2n bit bitb ibias_gmc_i vrefp vrefn gmc
xgmcq vdd 0 v1qp v1qn v2qp v2qn bit bitb ibias_gmc_q vrefp vrefn gmc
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
