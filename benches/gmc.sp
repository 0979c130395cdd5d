gm-C second integrator: I2/Gm and output range
.param vcm_in=1.05

* SUPPLIES, REFERENCES AND BIAS
Vdd vdd 0 {vdd}
Xbias vdd 0 0 0 ib_high ib_low bias
Vrefp vrefp_src 0 1.0
Rrefp vrefp_src vrefp 20
Vrefn vrefn_src 0 0.2
Rrefn vrefn_src vrefn 20

* INPUT
Vcm cm 0 {vcm_in}
Vid vid 0 0
Einp inp cm vid 0 0.5
Einn inn cm vid 0 -0.5

* HELD INSTANCES
* Outputs at vdd/2 plus and minus half of vod; DAC2 high in one instance, low in the other.
Vod vod 0 0
Vcmo cmo 0 {vdd/2}
Ehp hp cmo vod 0 0.5
Ehn hn cmo vod 0 -0.5
Vhp_high outp_high hp 0
Vhn_high outn_high hn 0
Vhp_low outp_low hp 0
Vhn_low outn_low hn 0
Xhigh vdd 0 inp inn outp_high outn_high vdd 0 ib_high vrefp vrefn gmc
Xlow vdd 0 inp inn outp_low outn_low 0 vdd ib_low vrefp vrefn gmc

.control
* GM AND I2 AT THE CENTRE
dc vid -5m 5m 5m
let idiff = (i(vhp_high) - i(vhn_high))/2
let gm = (idiff[2] - idiff[0])/0.01
let i2 = ((i(vhp_low) - i(vhn_low))[1] - (i(vhp_high) - i(vhn_high))[1])/4
set gm_value = "$&gm"
set i2_value = "$&i2"

* OUTPUT RANGE
* Gm from +-5 mV at each differential output voltage, DAC2 high. The range ends where
* Gm is 10% off its centre value on either side.
dc vid -5m 5m 5m vod -1.2 1.2 10m
let iout = (i(vhp_high) - i(vhn_high))/2
let points = length(iout)/3
let gm_out = vector(points)
let k = 0
while k < points
  let gm_out[k] = (iout[3*k + 2] - iout[3*k])/0.01
  let k = k + 1
end
let middle = (points - 1)/2
let gm_middle = gm_out[middle]
let k = 0
let inside = 1
while inside > 0.5
  let k = k + 1
  if middle + k >= points
    let inside = 0
  else
    if abs(gm_out[middle + k]/gm_middle - 1) > 0.1
      let inside = 0
    end
    if abs(gm_out[middle - k]/gm_middle - 1) > 0.1
      let inside = 0
    end
  end
end
let output_range_mv = (k - 1)*10
let output_cm = v(cmo)[0]
let output_low_v = output_cm - output_range_mv/2e3
let output_high_v = output_cm + output_range_mv/2e3

* FIGURES
let gm_us = $gm_value*1e6
let dac2_ua = $i2_value*1e6
let i2_over_gm_mv = $i2_value/$gm_value*1e3
echo "gm_us = $&gm_us"
echo "dac2_ua = $&dac2_ua"
echo "i2_over_gm_mv = $&i2_over_gm_mv"
echo "output_range_mv = $&output_range_mv"
echo "output_low_v = $&output_low_v"
echo "output_high_v = $&output_high_v"
.endc
.end
