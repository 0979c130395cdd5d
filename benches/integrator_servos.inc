* DC SERVOS
* The integrators have no DC feedback, so servos below 1 uHz pull their outputs back through
* the virtual grounds and hold the gm-C outputs. At an operating point the v1 servo current
* equals the network's current into the virtual ground.
esensei dmi 0 v1ip v1in 1
lsensei dmi dmi_slow 1meg
rsensei dmi_slow 0 1
gservoi vgip vgin dmi_slow 0 1m
esenseq dmq 0 v1qp v1qn 1
lsenseq dmq dmq_slow 1meg
rsenseq dmq_slow 0 1
gservoq vgqp vgqn dmq_slow 0 1m
esense2i dm2i 0 v2ip v2in 1
lsense2i dm2i dm2i_slow 1meg
rsense2i dm2i_slow 0 1
gservo2i v2ip v2in dm2i_slow 0 1m
esense2q dm2q 0 v2qp v2qn 1
lsense2q dm2q dm2q_slow 1meg
rsense2q dm2q_slow 0 1
gservo2q v2qp v2qn dm2q_slow 0 1m
