* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vrefp vrefp_src 0 1.0
rrefp vrefp_src vrefp 20
vrefn vrefn_src 0 0.2
rrefn vrefn_src vrefn 20

* IF DRIVE
vinp inp_src 0 {vcm+vid/2}
rinp inp_src inp 100
vinn inn_src 0 {vcm-vid/2}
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

* DAC INPUTS HELD HIGH
vouti outi_src 0 {vdd}
routi outi_src outi 50
voutbi outbi_src 0 0
routbi outbi_src outbi 50
voutq outq_src 0 {vdd}
routq outq_src outq 50
voutbq outbq_src 0 0
routbq outbq_src outbq 50
