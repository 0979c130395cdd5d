gm-C second integrator: CMFB loop gain and linear range
.include $ROOT/spice/integrator.spice
.param vcm_in=1.05

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd} ; loop instance alone, for its supply current
Xbias vdd 0 ib_integrator ib_loop ib_high ib_low bias
Vrefp vrefp_src 0 1.0
Rrefp vrefp_src vrefp 20
Vrefn vrefn_src 0 0.2
Rrefn vrefn_src vrefn 20

* LOOP INSTANCE
* Driven by the first integrator through its input resistors. A differential
* feedback with a 1000 s time constant sets the operating point of the two open
* integrators and is gone at the frequencies of interest.
Vvgcm vgcm 0 0.6
Efbraw fbraw 0 outn outp 10
Rfb fbraw fbf 1
Cfb fbf 0 1k
Vac fbac fbf dc 0 ac 0
Evgp vgp_src vgcm fbac 0 0.5
Evgn vgn_src vgcm fbac 0 -0.5
Rvgp vgp_src vgp 50k
Rvgn vgn_src vgn 50k
Xintegrator vdd 0 vgp vgn inp inn ib_integrator integrator
* DAC2 held high; the feedback then holds the input at I2/Gm.
Vbit bit 0 {vdd}
Xgmc vddl 0 inp inn outp outn bit 0 ib_loop vrefp vrefn gmc
Vclk clk 0 0
Xcomparator vdd 0 outp outn clk cout coutb comparator

* CMFB PROBE
* Across the resistor between the CMFB amplifier output (cmo) and the load gates (cmg).
Vprobe xgmc.cmg xgmc.cmo dc 0 ac 1
Iprobe 0 xgmc.cmg dc 0 ac 0

* HELD INSTANCES
* Outputs held at the comparator's common mode; DAC2 held high in one, low in the other.
Vcm cm 0 {vcm_in}
Vid vid 0 0
Einp2 inp2 cm vid 0 0.5
Einn2 inn2 cm vid 0 -0.5
Vhp_high hp_high 0 0.9
Vhn_high hn_high 0 0.9
Vhp_low hp_low 0 0.9
Vhn_low hn_low 0 0.9
Xhigh vdd 0 inp2 inn2 hp_high hn_high vdd 0 ib_high vrefp vrefn gmc
Xlow vdd 0 inp2 inn2 hp_low hn_low 0 vdd ib_low vrefp vrefn gmc

.control
* OPERATING POINT
op
let gmc_supply_ua = -i(vddl)*1e6
let out_cm = (v(outp) + v(outn))/2
let i2 = ((i(vhp_low) - i(vhn_low)) - (i(vhp_high) - i(vhn_high)))/4
set i2_value = "$&i2"
set supply_value = "$&gmc_supply_ua"
set out_cm_value = "$&out_cm"

* LINEAR RANGE
dc vid -0.6 0.6 5m
let idiff = (i(vhp_high) - i(vhn_high))/2
let gm = deriv(idiff)/deriv(v(vid))
let center = length(gm)/2 - 0.5
let gm0 = gm[center]
let deviation = abs(gm/gm0 - 1)
let k = 0
let inside = 1
while inside > 0.5
  let k = k + 1
  if center + k >= length(gm)
    let inside = 0
  else
    if deviation[center + k] > 0.1
      let inside = 0
    end
    if deviation[center - k] > 0.1
      let inside = 0
    end
  end
end
let linear_range_mv = (k - 1)*5
set gm0_value = "$&gm0"
set linear_value = "$&linear_range_mv"

* LOOP GAIN
* Middlebrook's double injection: voltage run, then current run.
ac dec 40 10 10g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 10g
let tv = -ac1.v(xgmc.cmo)/ac1.v(xgmc.cmg)
let ti = i(vprobe)/(1 - i(vprobe))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_hz when loop_mag=1 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
let phase_margin_deg = 180 + phase_at_unity
let unity_mhz = unity_hz/1e6
let dc_loop_db = db(loop_mag[0])
set pm_value = "$&phase_margin_deg"
set unity_value = "$&unity_mhz"
set dc_loop_value = "$&dc_loop_db"

* INTEGRATOR GAIN AND CAPACITANCE
alter iprobe acmag = 0
alter vac acmag = 1
ac dec 1 10 1meg
let response = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
let integrator_dc_db = db(response[0])
let c2eff = $gm0_value/(2*pi*1e6*response[length(response)-1])
set c2eff_value = "$&c2eff"
set integrator_value = "$&integrator_dc_db"

let k2_over_k1 = $i2_value/($gm0_value*0.0889)
let i2_over_gm_mv = $i2_value/$gm0_value*1e3
let gm_us = $gm0_value*1e6
let linear_range_mv = $linear_value

* FIGURES
let phase_margin_deg = $pm_value
let unity_mhz = $unity_value
let dc_loop_db = $dc_loop_value
let dac2_ua = $i2_value*1e6
let c2eff_ff = $c2eff_value*1e15
let dac2_step_mv = $i2_value*47.46e-9/$c2eff_value*1e3
let integrator_dc_db = $integrator_value
let gmc_supply_ua = $supply_value
let out_cm = $out_cm_value
print phase_margin_deg unity_mhz dc_loop_db linear_range_mv gm_us dac2_ua k2_over_k1 i2_over_gm_mv c2eff_ff dac2_step_mv integrator_dc_db gmc_supply_ua out_cm
.endc
.end
