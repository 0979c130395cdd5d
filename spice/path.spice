.subckt path vdd vss vgp vgn dap dan clk out outb vrefp vrefn ibias_ota ibias_gmc

* FIRST INTEGRATOR
xintegrator vdd vss vgp vgn v1p v1n ibias_ota integrator

* SECOND INTEGRATOR AND QUANTIZER
xgmc vdd vss v1p v1n v2p v2n out outb ibias_gmc vrefp vrefn gmc
xcomparator vdd vss v2p v2n clk out outb comparator

* DAC1
* A high decision must pull charge out of vgp, so the DAC's vrefp side goes to vgn.
xdac vdd vss out outb vrefp vrefn dan dap dac

* WIRING
cw_v1p v1p vss 10f ; wire load
cw_v1n v1n vss 10f ; wire load
cw_v2p v2p vss 5f ; wire load
cw_v2n v2n vss 5f ; wire load
cw_out out vss 5f ; wire load
cw_outb outb vss 5f ; wire load
.ends
