.subckt dawif vdd vss inp inn lo1 lo2 lo3 lo4 clk vrefp vrefn trim0 trim1 trim2 trim3 trim4 outi outq

* INPUT NETWORK AND MIXER
xnetwork inp inn vgip vgin vgqp vgqn gi2 gi4 gq1 gq3 daip dain daqp daqn trim0 trim1 trim2 trim3 trim4 vdd vss network

* LO DRIVERS
xlo1 vdd vss lo1 gq1 lo_driver
xlo2 vdd vss lo2 gi2 lo_driver
xlo3 vdd vss lo3 gq3 lo_driver
xlo4 vdd vss lo4 gi4 lo_driver

* PATHS
xpathi vdd vss vgip vgin daip dain clk outi outbi vrefp vrefn ibias_ota_i ibias_gmc_i path
xpathq vdd vss vgqp vgqn daqp daqn clk outq outbq vrefp vrefn ibias_ota_q ibias_gmc_q path

* BIAS
xbias vdd vss ibias_ota_i ibias_ota_q ibias_gmc_i ibias_gmc_q bias

* WIRING
cw_clk clk vss 30f ; wire load
cw_vrefp vrefp vss 40f ; wire load
cw_vrefn vrefn vss 40f ; wire load
.ends
