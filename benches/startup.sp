bias start-up from a supply ramp
Vdd vdd 0 pwl(0 0 {ramp_us*1e-6} {vdd})
Xbias vdd 0 ota_i ota_q gmc_i gmc_q bias

* CONSUMER DIODES
Vsense ota_i ota_i_diode 0
XDOI ota_i_diode ota_i_diode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; as the ota's ibias diode
XDOQ ota_q ota_q 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XDGI gmc_i gmc_i 0 0 sky130_fd_pr__nfet_01v8 w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1 ; the gm-C's three 20/12 diode units
XDGQ gmc_q gmc_q 0 0 sky130_fd_pr__nfet_01v8 w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1

.tran 10n {ramp_us*1e-6+50e-6} 0 {ramp_us*2e-9+20e-9}
.save v(vdd) i(vsense)

.control
run

* FINAL CURRENT
let ibias = i(vsense)
let last = length(ibias) - 1
let final = ibias[last]
let bias_ua = final*1e6

* SETTLING AFTER 90% SUPPLY
let v90 = 0.9*v(vdd)[last]
meas tran t90 when v(vdd)=$&v90 rise=1
let outside = abs(ibias - final) gt 0.02*abs(final)
let t_outside = outside*time
let settle_us = (vecmax(t_outside) - t90)*1e6
if settle_us < 0
  let settle_us = 0
end

print bias_ua settle_us
.endc
.end
