.subckt integrator vdd vss vgp vgn outp outn ibias
xota vdd vss vgp vgn outp outn ibias ota

* FEEDBACK
xfeedbackp vgp outn vss integrator_feedback
xfeedbackn vgn outp vss integrator_feedback
.ends

* One side's C1 with its nulling resistor, a subcircuit of its own so that the loop-gain
* benches can break the loop between it and the OTA.
.subckt integrator_feedback vg out vss
XC1 vg mid sky130_fd_pr__cap_mim_m3_1 w=34.5 l=34.5 ; 2.40 pF
XRZ mid out vss sky130_fd_pr__res_high_po w=1.41 l=9.6 ; 2.5 kohm, near 1/gm of the input pair
CMID mid vss 20f ; wire load
.ends
